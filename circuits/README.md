# Circuits

Every block is one hand-written SPICE subcircuit in a file of the same name. Leaf blocks hold only kit devices (nmos_lvt, pmos_lvt) and ideal R and C. The parents ring.sp, divider.sp and mdll.sp instantiate the leaves, and the benches take the leaves' definitions from the sign-off netlist ($SIGNOFF_NETLIST), so a parent never includes a leaf file itself.

## Conventions

Each device gives its fin count and a short comment with the reason for its size. Sizes are in fins, and a longer gate is made by stacking devices.

Every local net of a subcircuit carries a capacitor of {wire_cap*cap_factor} to vss, the estimated wire load. Ideal resistors are scaled by {res_factor} and ideal capacitors by {cap_factor}. The corner header sets all three.

The model cards set no junction areas. Each source or drain is estimated as one fin pitch (27 nm) wide and one half contacted poly pitch (27 nm) long for every fin, so a device of n fins carries

| instance parameter | value |
|---|---|
| asej, adej | n × 7.29e-16 m² |
| psej, pdej | n × 5.4e-8 m |

Each subcircuit defines these per fin as local parameters (fin_area, fin_perimeter) and multiplies by the fin count on every device.

Logic levels are vss and vdd. A bus such as band[2:0] is written as separate ports band2 band1 band0, most significant first.

## Blocks

| block | ports | function |
|---|---|---|
| bias | vdd vss sleep nbias | beta-multiplier bias with CTAT part, start-up, power-down and a low-current keeper of nbias in standby |
| idac | vdd vss sleep relock nbias code6 … code0 vn vp | segmented current DAC (three thermometer and four binary bits) on a base current, code gated off in standby, RC low-pass with bypass switch |
| inj_mux | vdd vss fb ref_g sel selb n1 | two clocked inverters on n1, the first ring stage |
| starved_inv | vdd vss in out vn vp sleep | current-starved inverter with hysteresis, ring stages 2 and 3 |
| band_bank | vss node band2 band1 band0 | seven thermometer-decoded switched loads |
| refbuf | vdd vss vn vp sleep relock in ref_r ref_g | reference input buffer and a replica of the third ring stage driving the mux pin |
| pdbuf | vdd vss in out | matched buffer from a mux pin into the detector |
| bbpd | vdd vss clk d early | StrongARM bang-bang detector with SR latch |
| clkbuf | vdd vss sleep in out | tapered buffer from the ring tap to the prescaler, input gated in standby |
| prescaler | vdd vss clk mc rst out | E-TSPC 4/5 dual-modulus prescaler |
| swallow | vdd vss clk4 p2 p1 p0 s1 s0 rst mc tc div_out | P and S counters and modulus control |
| retime | vdd vss n1 tc ref inj_en rst sel selb miss | select retiming and window-miss flop |
| outbuf | vdd vss in out | output buffer into 20 fF |
