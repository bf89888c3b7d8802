* analog top of the multiplying DLL
.subckt mdll vdd vss ref sleep relock rst inj_en code6 code5 code4 code3 code2 code1 code0
+ band2 band1 band0 p2 p1 p0 s1 s0 ref_r early miss div_out clk_out

* bias and DAC
Xbias vdd vss sleep nbias bias
Xidac vdd vss sleep relock nbias code6 code5 code4 code3 code2 code1 code0 vn vp idac

* reference path, ungated; the mux's reference branch is cut by sel and selb
Xrefbuf vdd vss vn vp sleep relock ref ref_r ref_g refbuf
* band load of fb on ref_g, so the mux's two branches see one edge
Xband_ref vss ref_g band2 band1 band0 band_bank

* ring
Xring vdd vss ref_g sel selb vn vp band2 band1 band0 sleep n1 n2 fb ring

* detector, fed from both mux pins through matched buffers
Xpd_reference vdd vss ref_g pd_clock pdbuf
Xpd_feedback vdd vss fb pd_data pdbuf
Xbbpd vdd vss pd_clock pd_data early bbpd

* divider and select
Xdivider vdd vss sleep n2 p2 p1 p0 s1 s0 rst tc div_out divider
Xretime vdd vss n1 tc ref_r inj_en rst sel selb miss retime

* output
Xoutbuf vdd vss n2 clk_out outbuf

* wire loads
Cnbias nbias vss {wire_cap*cap_factor}
Cvn vn vss {wire_cap*cap_factor}
Cvp vp vss {wire_cap*cap_factor}
Cref_r ref_r vss {wire_cap*cap_factor}
Cref_g ref_g vss {wire_cap*cap_factor}
Csel sel vss {wire_cap*cap_factor}
Cselb selb vss {wire_cap*cap_factor}
Cn1 n1 vss {wire_cap*cap_factor}
Cn2 n2 vss {wire_cap*cap_factor}
Cfb fb vss {wire_cap*cap_factor}
Cpd_clock pd_clock vss {wire_cap*cap_factor}
Cpd_data pd_data vss {wire_cap*cap_factor}
Ctc tc vss {wire_cap*cap_factor}
.ends mdll
