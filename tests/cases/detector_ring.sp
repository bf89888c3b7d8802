* a ring with three stage 3 copies, and a stage 2 that must not be taken for one
.subckt ring vdd vss ref_g sel selb vn vp band2 band1 band0 sleep n1 n2 fb
Xmux vdd vss fb ref_g sel selb n1 inj_mux
Xstage2 vdd vss n1 n2 vn vp sleep starved_inv
Xstage3a vdd vss n2 fb vn vp sleep starved_inv
Xstage3b vdd vss n2 fb vn vp sleep starved_inv
Xband_a vss n2 band2 band1 band0 band_bank
Xstage3c vdd vss n2 fb vn vp sleep starved_inv
.ends ring

.subckt ring_without_stage3 vdd vss ref_g sel selb vn vp band2 band1 band0 sleep n1 n2 fb
.ends ring_without_stage3
