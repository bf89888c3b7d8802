.subckt retime vdd vss n1 tc ref inj_en rst sel selb miss
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* hold, set by rst and cleared on the first falling n1 after rst falls
Nrstb_p rst_b rst vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nrstb_n rst_b rst vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nn1b_p n1_b n1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum load on the ring
Nn1b_n n1_b n1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum load on the ring
Nhold_p1 hold_x n1_b hold_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nhold_p2 hold_c rst vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nhold_n1 hold_x rst vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nhold_p3 hold_y n1_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nhold_n2 hold_y hold_x hold_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nhold_n3 hold_e n1_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nhold_p4 hold_b hold_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nhold_n4 hold_b n1_b hold_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nhold_n5 hold_f hold_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nholdall_p1 holdall rst_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ nand, asserts at once with rst
Nholdall_p2 holdall hold_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ nand, released by the flip-flop
Nholdall_n1 holdall rst_b holdall_s vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nholdall_n2 holdall_s hold_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two

* tc sampled on every rising n1, for the edge detection
Ntcb_p tc_b tc vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ light load on the counter output
Ntcb_n tc_b tc vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ light load on the counter output
Nseen_p1 seen_x n1 seen_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nseen_p2 seen_c tc_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nseen_n1 seen_x tc_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nseen_p3 seen_y n1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nseen_n2 seen_y seen_x seen_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nseen_n3 seen_e n1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nseen_p4 seen seen_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nseen_n4 seen n1 seen_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nseen_n5 seen_f seen_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch

* tc gated by the injection enable, static; while inj_en is low arm stays low, so sel stays low and the ring
* runs free
Ntcen_p1 tcen_b tc vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ nand, the rising tc is the edge that counts
Ntcen_p2 tcen_b inj_en vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ nand, static control
Ntcen_n1 tcen_b tc tcen_s vss nmos_lvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ stack of two, tc next to the output
Ntcen_n2 tcen_s inj_en vss vss nmos_lvt nfin=3 asej={3*fin_area} adej={3*fin_area} psej={3*fin_perimeter} pdej={3*fin_perimeter} $ stack of two, static control

* arm, tc high now and low at the last rising n1; p-latch open while n1 is low
* At ss the rising tc comes about 165 ps after the rising n1 before the one that sets sel, so arm has about
* 25 ps of the n1 low phase to rise; the pull-up is a stack of three wide devices for that.
Narm_p1 arm n1 arm_c vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ clock device, next to the output
Narm_p2 arm_c tcen_b arm_m vdd pmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ stack of three
Narm_p3 arm_m seen vdd vdd pmos_lvt nfin=6 asej={6*fin_area} adej={6*fin_area} psej={6*fin_perimeter} pdej={6*fin_perimeter} $ stack of three, seen is settled a cycle ahead
Narm_n1 arm tcen_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down
Narm_n2 arm seen vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-down

* select, n-dynamic on n1; selb falls on the armed rising n1 and rises on the next falling n1, and sel
* follows it, so selb rises before sel falls
Nselb_p1 selb n1 selb_c vdd pmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ precharge, closes the window on the falling n1 before the fb fall that follows it
Nselb_p2 selb_c holdall vdd vdd pmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ as wide as the precharge device above it
Nselb_n1 selb n1 selb_e vss nmos_lvt nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter} $ evaluation, n1 next to the output, wide against the wider precharge
Nselb_n2 selb_e arm vss vss nmos_lvt nfin=14 asej={14*fin_area} adej={14*fin_area} psej={14*fin_perimeter} pdej={14*fin_perimeter} $ evaluation
Nselb_n3 selb_e sel vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ keeps selb low for the rest of the high phase
Nselb_n4 selb holdall vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds selb low
Nselb_p3 selb sel vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ weak keeper for the precharged level
Nsel_p sel selb vdd vdd pmos_lvt nfin=20 asej={20*fin_area} adej={20*fin_area} psej={20*fin_perimeter} pdej={20*fin_perimeter} $ rising sel opens the window, skewed for speed
Nsel_n sel selb vss vss nmos_lvt nfin=12 asej={12*fin_area} adej={12*fin_area} psej={12*fin_perimeter} pdej={12*fin_perimeter} $ falling sel closes the window, sized with the precharge for the closing margin

* reference delay into the miss flop
* In lock ref_r rises 20 ps after sel at tt, 0 ps at ss and 34 ps at ff at 5 GHz, and the flop reads ref_r
* as high up to 5 to 8 ps after sel, so ref_r is delayed by two stacked pairs (21 ps at tt). A reference then reads
* as a miss when it comes 35 ps (tt), 20 ps (ss) or 45 ps (ff) early, inside the select margin at each corner
* and never within 15 ps of lock; see doc/notes/divider-miss-flop.md.
Nlate1_pa ref_late1 ref late1_p vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay, minimum load on ref
Nlate1_pb late1_p ref vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate1_na ref_late1 ref late1_n vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate1_nb late1_n ref vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate2_pa ref_late ref_late1 late2_p vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate2_pb late2_p ref_late1 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate2_na ref_late ref_late1 late2_n vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay
Nlate2_nb late2_n ref_late1 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stacked pair for delay

* window miss, the delayed ref sampled on the rising sel
Nmissx_p1 miss_x sel miss_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch clock device, next to the output
Nmissx_p2 miss_c ref_late vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nmissx_n1 miss_x ref_late vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nmissy_p miss_y sel vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nmissy_n1 miss_y miss_x miss_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nmissy_n2 miss_e sel vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nmissb_p miss_b miss_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nmissb_n1 miss_b sel miss_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nmissb_n2 miss_f miss_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nmiss_p miss miss_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ output to the logic
Nmiss_n miss miss_b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ output to the logic

* wire loads
Cw_rst_b rst_b vss {wire_cap*cap_factor}
Cw_n1_b n1_b vss {wire_cap*cap_factor}
Cw_hold_x hold_x vss {wire_cap*cap_factor}
Cw_hold_c hold_c vss {wire_cap*cap_factor}
Cw_hold_y hold_y vss {wire_cap*cap_factor}
Cw_hold_e hold_e vss {wire_cap*cap_factor}
Cw_hold_b hold_b vss {wire_cap*cap_factor}
Cw_hold_f hold_f vss {wire_cap*cap_factor}
Cw_holdall holdall vss {wire_cap*cap_factor}
Cw_holdall_s holdall_s vss {wire_cap*cap_factor}
Cw_tc_b tc_b vss {wire_cap*cap_factor}
Cw_seen_x seen_x vss {wire_cap*cap_factor}
Cw_seen_c seen_c vss {wire_cap*cap_factor}
Cw_seen_y seen_y vss {wire_cap*cap_factor}
Cw_seen_e seen_e vss {wire_cap*cap_factor}
Cw_seen seen vss {wire_cap*cap_factor}
Cw_seen_f seen_f vss {wire_cap*cap_factor}
Cw_arm arm vss {wire_cap*cap_factor}
Cw_arm_c arm_c vss {wire_cap*cap_factor}
Cw_arm_m arm_m vss {wire_cap*cap_factor}
Cw_tcen_b tcen_b vss {wire_cap*cap_factor}
Cw_tcen_s tcen_s vss {wire_cap*cap_factor}
Cw_selb_c selb_c vss {wire_cap*cap_factor}
Cw_selb_e selb_e vss {wire_cap*cap_factor}
Cw_miss_x miss_x vss {wire_cap*cap_factor}
Cw_miss_c miss_c vss {wire_cap*cap_factor}
Cw_miss_y miss_y vss {wire_cap*cap_factor}
Cw_miss_e miss_e vss {wire_cap*cap_factor}
Cw_miss_b miss_b vss {wire_cap*cap_factor}
Cw_miss_f miss_f vss {wire_cap*cap_factor}
Cw_ref_late1 ref_late1 vss {wire_cap*cap_factor}
Cw_ref_late ref_late vss {wire_cap*cap_factor}
Cw_late1_p late1_p vss {wire_cap*cap_factor}
Cw_late1_n late1_n vss {wire_cap*cap_factor}
Cw_late2_p late2_p vss {wire_cap*cap_factor}
Cw_late2_n late2_n vss {wire_cap*cap_factor}
.ends retime
