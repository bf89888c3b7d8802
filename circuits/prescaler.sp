.subckt prescaler vdd vss clk mc rst out
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* reset release, sampled on a rising clk so that counting starts on the next falling clk
Nrstb_p rst_b rst vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nrstb_n rst_b rst vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ slow control input
Nsync_p1 sync_x clk sync_c vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum load on the clock, next to the output
Nsync_p2 sync_c rst vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, slow input
Nsync_n1 sync_x rst vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum, slow input
Nsync_p3 sync_y clk vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ precharge
Nsync_n2 sync_y sync_x sync_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum
Nsync_n3 sync_e clk vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum load on the clock
Nsync_p4 sync_b sync_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum
Nsync_n4 sync_b clk sync_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum load on the clock, next to the output
Nsync_n5 sync_f sync_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ minimum
Nreset_p1 reset rst_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the clock gate and the reset devices
Nreset_p2 reset sync_b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ drives the clock gate and the reset devices
Nreset_n1 reset rst_b reset_m vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nreset_n2 reset_m sync_b vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nresetb_p reset_b reset vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one reset device to drive
Nresetb_n reset_b reset vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ one reset device to drive

* clock gate, full rate
Nclock_p1 clock_m reset vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, twice the pull-down
Nclock_p2 clock clk clock_m vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ series pull-up, clk next to the output
Nclock_n1 clock clk vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ pull-down of a three-device load
Nclock_n2 clock reset vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the clock low in reset

* divide by two, TSPC, full rate
Ntoggle_p1 toggle_x clock toggle_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch, settles within half an input period
Ntoggle_p2 toggle_c clk2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch data device, fed back from the buffer
Ntoggle_n1 toggle_x clk2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ fed back after the buffer, so toggle_x holds until toggle_y has fallen
Ntoggle_p3 toggle_y clock vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-dynamic precharge within half a period
Ntoggle_n2 toggle_y toggle_x toggle_e vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-dynamic evaluation
Ntoggle_n3 toggle_e clock vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-dynamic clock foot
Ntoggle_p4 half toggle_y vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch, drives the half-rate buffer
Ntoggle_n4 half clock toggle_f vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch clock device, next to the output
Ntoggle_n5 toggle_f toggle_y vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch
Ntoggle_n6 half reset vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ reset, the latch is off while the clock is held low

* half-rate clock buffer
Nhalfb_p half_b half vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ first stage, light load on the toggle
Nhalfb_n half_b half vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ first stage
Nclk2_p clk2 half_b vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives three flip-flops and the output merge
Nclk2_n clk2 half_b vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives three flip-flops and the output merge

* states ABC run 110, 000 and back to 110 while mc is low (divide by 4), or 110, 000, 010, 100, 001 while
* mc is high (divide by 5); mc is read only in 000 and 100, and every unused state leads into the loop

* next state A = not(A or (not B and not C and mc)), static logic at half rate
Nag_p1 ag_m a vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ series with the group of three
Nag_p2 ag b_n ag_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ parallel group
Nag_p3 ag c_b ag_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ parallel group
Nag_p4 ag mc ag_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ parallel group
Nag_n1 ag a vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ single pull-down branch
Nag_n2 ag b_n ag_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Nag_n3 ag_s1 c_b ag_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Nag_n4 ag_s2 mc vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Nad_p a_d ag vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data, inverted
Nad_n a_d ag vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data, inverted

* flip-flop A, TSPC, a = not a_d sampled on the rising clk2
Na_p1 a_x clk2 a_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch clock device, next to the output
Na_p2 a_c a_d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch
Na_n1 a_x a_d vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Na_p3 a_y clk2 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Na_n2 a_y a_x a_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Na_n3 a_e clk2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Na_p4 a a_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Na_n4 a clk2 a_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Na_n5 a_f a_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Na_n6 a reset vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ reset to state 000

* next state B = not(B or (A and mc))
Nbg_p1 bg_m b vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ stack of two
Nbg_p2 bg a bg_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ parallel pair
Nbg_p3 bg mc bg_m vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ parallel pair
Nbg_n1 bg b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ single pull-down branch
Nbg_n2 bg a bg_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nbg_n3 bg_s1 mc vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of two
Nbd_p b_d bg vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data, inverted
Nbd_n b_d bg vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data, inverted

* flip-flop B
Nb_p1 b_x clk2 b_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch clock device, next to the output
Nb_p2 b_c b_d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch
Nb_n1 b_x b_d vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nb_p3 b_y clk2 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nb_n2 b_y b_x b_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nb_n3 b_e clk2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nb_p4 b b_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nb_n4 b clk2 b_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nb_n5 b_f b_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nb_n6 b reset vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ reset to state 000
Nbn_p b_n b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for A and C
Nbn_n b_n b vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ complement for A and C

* next state C = A and not B and mc, kept inverted as c_b
Ncg_p1 cg a vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-up
Ncg_p2 cg b_n vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-up
Ncg_p3 cg mc vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ parallel pull-up
Ncg_n1 cg a cg_s1 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Ncg_n2 cg_s1 b_n cg_s2 vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Ncg_n3 cg_s2 mc vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ stack of three
Ncd_p c_d cg vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data
Ncd_n c_d cg vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ flip-flop data

* flip-flop C
Nc_p1 c_x clk2 c_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch clock device, next to the output
Nc_p2 c_c c_d vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch
Nc_n1 c_x c_d vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-latch
Nc_p3 c_y clk2 vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic precharge
Nc_n2 c_y c_x c_e vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic evaluation
Nc_n3 c_e clk2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-dynamic clock foot
Nc_p4 c_b c_y vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nc_n4 c_b clk2 c_f vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch clock device, next to the output
Nc_n5 c_f c_y vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ n-latch
Nc_p5 c_b reset_b vdd vdd pmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ reset to state 000

* output merge at full rate, A while clk2 is high (fo-n chain), B while clk2 is low (fo-p chain)
Nslot_p1 slot a_y vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch on the shared node
Nslot_n1 slot clk2 slot_e vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch clock device, next to the shared node
Nslot_n2 slot_e a_y vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ n-latch on the shared node
Nbp_n1 b_p clk2 vss vss nmos_lvt nfin=1 asej={1*fin_area} adej={1*fin_area} psej={1*fin_perimeter} pdej={1*fin_perimeter} $ p-dynamic discharge
Nbp_p1 bp_c clk2 vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-dynamic clock device
Nbp_p2 b_p b bp_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-dynamic evaluation
Nslot_p2 slot clk2 slot_c vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch clock device, next to the shared node
Nslot_p3 slot_c b_p vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch on the shared node
Nslot_n3 slot b_p vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ p-latch on the shared node

* output buffer into the counters
Noutb_p out_b slot vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the merge node
Noutb_n out_b slot vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ light load on the merge node
Nout_p out out_b vdd vdd pmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the counter clock buffer
Nout_n out out_b vss vss nmos_lvt nfin=4 asej={4*fin_area} adej={4*fin_area} psej={4*fin_perimeter} pdej={4*fin_perimeter} $ drives the counter clock buffer

* wire loads
Cw_rst_b rst_b vss {wire_cap*cap_factor}
Cw_sync_c sync_c vss {wire_cap*cap_factor}
Cw_sync_x sync_x vss {wire_cap*cap_factor}
Cw_sync_y sync_y vss {wire_cap*cap_factor}
Cw_sync_e sync_e vss {wire_cap*cap_factor}
Cw_sync_b sync_b vss {wire_cap*cap_factor}
Cw_sync_f sync_f vss {wire_cap*cap_factor}
Cw_reset_m reset_m vss {wire_cap*cap_factor}
Cw_reset reset vss {wire_cap*cap_factor}
Cw_reset_b reset_b vss {wire_cap*cap_factor}
Cw_clock_m clock_m vss {wire_cap*cap_factor}
Cw_clock clock vss {wire_cap*cap_factor}
Cw_toggle_c toggle_c vss {wire_cap*cap_factor}
Cw_toggle_x toggle_x vss {wire_cap*cap_factor}
Cw_toggle_y toggle_y vss {wire_cap*cap_factor}
Cw_toggle_e toggle_e vss {wire_cap*cap_factor}
Cw_toggle_f toggle_f vss {wire_cap*cap_factor}
Cw_half half vss {wire_cap*cap_factor}
Cw_half_b half_b vss {wire_cap*cap_factor}
Cw_clk2 clk2 vss {wire_cap*cap_factor}
Cw_ag_m ag_m vss {wire_cap*cap_factor}
Cw_ag ag vss {wire_cap*cap_factor}
Cw_ag_s1 ag_s1 vss {wire_cap*cap_factor}
Cw_ag_s2 ag_s2 vss {wire_cap*cap_factor}
Cw_a_d a_d vss {wire_cap*cap_factor}
Cw_a_c a_c vss {wire_cap*cap_factor}
Cw_a_x a_x vss {wire_cap*cap_factor}
Cw_a_y a_y vss {wire_cap*cap_factor}
Cw_a_e a_e vss {wire_cap*cap_factor}
Cw_a a vss {wire_cap*cap_factor}
Cw_a_f a_f vss {wire_cap*cap_factor}
Cw_bg_m bg_m vss {wire_cap*cap_factor}
Cw_bg bg vss {wire_cap*cap_factor}
Cw_bg_s1 bg_s1 vss {wire_cap*cap_factor}
Cw_b_d b_d vss {wire_cap*cap_factor}
Cw_b_c b_c vss {wire_cap*cap_factor}
Cw_b_x b_x vss {wire_cap*cap_factor}
Cw_b_y b_y vss {wire_cap*cap_factor}
Cw_b_e b_e vss {wire_cap*cap_factor}
Cw_b b vss {wire_cap*cap_factor}
Cw_b_f b_f vss {wire_cap*cap_factor}
Cw_b_n b_n vss {wire_cap*cap_factor}
Cw_cg cg vss {wire_cap*cap_factor}
Cw_cg_s1 cg_s1 vss {wire_cap*cap_factor}
Cw_cg_s2 cg_s2 vss {wire_cap*cap_factor}
Cw_c_d c_d vss {wire_cap*cap_factor}
Cw_c_c c_c vss {wire_cap*cap_factor}
Cw_c_x c_x vss {wire_cap*cap_factor}
Cw_c_y c_y vss {wire_cap*cap_factor}
Cw_c_e c_e vss {wire_cap*cap_factor}
Cw_c_b c_b vss {wire_cap*cap_factor}
Cw_c_f c_f vss {wire_cap*cap_factor}
Cw_slot_e slot_e vss {wire_cap*cap_factor}
Cw_b_p b_p vss {wire_cap*cap_factor}
Cw_bp_c bp_c vss {wire_cap*cap_factor}
Cw_slot_c slot_c vss {wire_cap*cap_factor}
Cw_slot slot vss {wire_cap*cap_factor}
Cw_out_b out_b vss {wire_cap*cap_factor}
.ends prescaler
