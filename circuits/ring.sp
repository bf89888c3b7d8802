* One band bank on n2 and one on fb. With both on n2, n2 was the one slow node and never settled within a
* half period, so an injected edge that came before the ring's own reversed it from a level that held the error
* of the cycle before, and the injected-edge error alternated and grew (doc/notes/loop-period-two-instability.md).
* n1 stays light for the mux.
.subckt ring vdd vss ref_g sel selb vn vp band2 band1 band0 sleep n1 n2 fb
Xmux vdd vss fb ref_g sel selb n1 inj_mux
* Stage 2 is two copies, so n2 settles within the two stage delays before the injected n1 edge reverses it, and the
* doubled load on n1 gives n2 and fb more time
Xstage2a vdd vss n1 n2 vn vp sleep starved_inv
Xstage2b vdd vss n1 n2 vn vp sleep starved_inv
Xstage3a vdd vss n2 fb vn vp sleep starved_inv
Xstage3b vdd vss n2 fb vn vp sleep starved_inv
Xstage3c vdd vss n2 fb vn vp sleep starved_inv
Xband_a vss n2 band2 band1 band0 band_bank
Xband_b vss fb band2 band1 band0 band_bank
.ends ring
