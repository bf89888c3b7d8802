.subckt inj_mux vdd vss fb ref_g sel selb n1
.param fin_area=7.29e-16 fin_perimeter=5.4e-8

* ring path, on while selb is high and sel is low
* Each data device is three in series. The long gate matches the two paths, and the low gain that it gives
* keeps the ring out of a small-swing mode at the heavy bands, which a mux of wide single devices falls into.
Nnfbsel n1 selb xnfb vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ select next to n1, so n1 never sees the stack below
Nnfb1 xnfb fb xnfb1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ fall drive, top third of a long gate
Nnfb2 xnfb1 fb xnfb2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ fall drive, middle third of a long gate
Nnfb3 xnfb2 fb vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ fall drive, bottom third of a long gate
Npfbsel n1 sel xpfb vdd pmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ select next to n1
Npfb1 xpfb fb xpfb1 vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ rise drive, bottom third of a long gate
Npfb2 xpfb1 fb xpfb2 vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ rise drive, middle third of a long gate
Npfb3 xpfb2 fb vdd vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ rise drive, top third of a long gate

* reference path, the same devices, on while sel is high and selb is low
* The pull-up is the complement of the pull-down only while sel and selb are complementary. With sel low the
* selb pmos is off, so the reference level cannot change the pull-up that the ring sees.
Nnrefsel n1 sel xnref vss nmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ matches the ring-path select
Nnref1 xnref ref_g xnref1 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring fall drive
Nnref2 xnref1 ref_g xnref2 vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring fall drive
Nnref3 xnref2 ref_g vss vss nmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring fall drive
Nprefsel n1 selb xpref vdd pmos_lvt nfin=24 asej={24*fin_area} adej={24*fin_area} psej={24*fin_perimeter} pdej={24*fin_perimeter} $ matches the ring-path select
Npref1 xpref ref_g xpref1 vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring rise drive
Npref2 xpref1 ref_g xpref2 vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring rise drive
Npref3 xpref2 ref_g vdd vdd pmos_lvt nfin=16 asej={16*fin_area} adej={16*fin_area} psej={16*fin_perimeter} pdej={16*fin_perimeter} $ matches the ring rise drive

* inner clamps
* While a branch is off, its node next to the select device is held at the rail, so a data edge on the off
* branch cannot step that node and kick n1 through the select device. selb leads sel at both ends of the
* window, so a clamp and its select device are never on together while n1 is in the opposite state.
Nnfbclamp xnfb sel vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the ring branch's nmos node low during the window
Npfbclamp xpfb selb vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the ring branch's pmos node high during the window
Nnrefclamp xnref selb vss vss nmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the reference branch's nmos node low outside the window
Nprefclamp xpref sel vdd vdd pmos_lvt nfin=2 asej={2*fin_area} adej={2*fin_area} psej={2*fin_perimeter} pdej={2*fin_perimeter} $ holds the reference branch's pmos node high outside the window

* wire loads
Cw1 xnfb vss {wire_cap*cap_factor}
Cw2 xnfb1 vss {wire_cap*cap_factor}
Cw3 xnfb2 vss {wire_cap*cap_factor}
Cw4 xpfb vss {wire_cap*cap_factor}
Cw5 xpfb1 vss {wire_cap*cap_factor}
Cw6 xpfb2 vss {wire_cap*cap_factor}
Cw7 xnref vss {wire_cap*cap_factor}
Cw8 xnref1 vss {wire_cap*cap_factor}
Cw9 xnref2 vss {wire_cap*cap_factor}
Cw10 xpref vss {wire_cap*cap_factor}
Cw11 xpref1 vss {wire_cap*cap_factor}
Cw12 xpref2 vss {wire_cap*cap_factor}
.ends inj_mux
