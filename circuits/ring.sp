* both band banks sit on n2, so n1 stays light for the mux and fb carries only the pin load
.subckt ring vdd vss ref_g sel selb vn vp band2 band1 band0 sleep n1 n2 fb
Xmux vdd vss fb ref_g sel selb n1 inj_mux
Xstage2 vdd vss n1 n2 vn vp sleep starved_inv
Xstage3a vdd vss n2 fb vn vp sleep starved_inv
Xstage3b vdd vss n2 fb vn vp sleep starved_inv
Xstage3c vdd vss n2 fb vn vp sleep starved_inv
Xband_a vss n2 band2 band1 band0 band_bank
Xband_b vss n2 band2 band1 band0 band_bank
.ends ring
