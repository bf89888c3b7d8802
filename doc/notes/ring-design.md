# Ring, bias and DAC

## Design

The ring has three inverting stages. The injection mux (inj_mux) drives n1, a starved inverter drives n2 from n1, and a second one drives fb from n2. A band bank loads n2 and another loads fb. The reference reaches the mux through refgate, a NAND of ref_r and sel, and a replica starved inverter with its own band bank, so ref_g arrives with the edge rate of fb.

The mux is one complex gate. Each of its two paths is a select device next to n1 and a data device made of three 28-fin devices in series, in the pull-down and in the pull-up. The pull-up of the reference path is switched by selb and that of the ring path by sel, which is the complement of the pull-down whenever sel and selb are complementary. With sel low the selb pmos is off, so the level of ref_g never reaches the pull-up that the ring sees. Both select devices sit next to n1, so n1 never sees the inner nodes of the reference stacks.

A starved inverter is a 30-fin starving pmos (gate vp), a 30-fin sleep pmos, a 30-fin and 24-fin inverter pair and a 30-fin starving nmos (gate vn). Sleep opens the pull-up, and a one-fin nmos holds the output low. Starving is light: the DAC diodes are 7 fins against the 30-fin starving devices, and vn moves from 0.34 to 0.39 V over the code at typical.

The band bank switches seven capacitors between the node and floating plates, each plate tied to vss by an nmos network that conducts when the band is k or more. Band 0 is the fastest and has every load off. The capacitors were fitted from free-running runs at typical for about the same frequency ratio from band to band.

| load | on when | network from plate to vss | capacitor (fF, times cap_factor) |
|---|---|---|---|
| 1 | band2 or band1 or band0 | three in parallel | 3.27 |
| 2 | band2 or band1 | two in parallel | 2.37 |
| 3 | band2 or (band1 and band0) | one, parallel to a pair in series | 5.67 |
| 4 | band2 | one | 0.60 |
| 5 | band2 and (band1 or band0) | band2, then a parallel pair | 7.61 |
| 6 | band2 and band1 | two in series | 6.65 |
| 7 | band2 and band1 and band0 | three in series | 18.15 |

Load 4 is small because the half-on networks of loads 5 to 7 already load the node from band 4 on.

The DAC current is (100 + code) units. A unit is one fin of an nmos mirror of nbias with a series switch, and the bias output diode is 21 such units, so a unit is a 21st of the bias current. The sum flows through a 7-fin pmos diode, whose copy feeds a 7-fin nmos diode. Each diode voltage reaches the ring through 20 kΩ and 0.8 pF (a pole at 10 MHz, both scaled with the corner), and a transmission gate across each resistor closes while relock is high. Sleep pulls vp and the pmos diode to vdd, vn and the nmos diode to vss, and opens the base and code mirrors.

The bias mixes a PTAT current from a weak-inversion beta multiplier (unit diode 2 fins, 16-fin device over R1 of 25 kΩ) with a CTAT current from a Vgs/R loop (an 8-fin sense device over R3 of 190 kΩ). Pmos copies of 4 fins (PTAT) and 5 fins (CTAT) sum into the output diode. A NAND of sensed copies of both currents kicks both loops while either is off. Once both run, only the two sensed copies (a quarter of the PTAT current and half the CTAT current, each into 1 MΩ) remain. Sleep turns off every branch.

outbuf is four inverters into the 20 fF load, with a first stage of 3 nmos and 2 pmos fins, whose low threshold on the slow n2 edge sets the duty near 50 %. refbuf is two inverters, and refgate a NAND of 16-fin nmos and 12-fin pmos devices with ref_r next to the output.

## Tuning bench

`python3 -m benches.tuning` (bench tuning) runs bias, DAC, ring and output buffer through sim/ring.py, with sel low, selb high and ref_g low. n1 drives the retime block, n2 the clock buffer (loaded by the prescaler) and the output buffer into 20 fF, and fb a pdbuf. The code and band are static sources. The ring is held by its own sleep input in the operating point and released at 10 ps, so that every floating band plate starts where a running ring keeps it. Each point runs two settling cycles and three measured ones at a 1 ps step.

The bench measures both ends of every band, then points inside bands near 3.1, 4.0 and 4.9 GHz. It repeats the points near 3.1 and 4.9 GHz 20 °C away from the corner temperature (both ways at tt, 105 °C at ss, -20 °C at ff), and runs the point near 4.9 GHz once more for 6 ns with ref_g driven at 250 MHz through 500 Ω with 20 ps edges and loaded as in the top.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency of the measured points at the corner temperature |
| overlap_pct | least overlap of adjacent bands, the top of the slower band less the bottom of the faster, over the wider of the two spans |
| duty_min_pct, duty_max_pct | worst cycle duty at the outbuf output over the points between 3.0 and 5.0 GHz |
| drift_codes | frequency change over 20 °C at a fixed code, over the local DAC step from a parabola through codes 0, the point and 127 |
| mux_period_shift_ps | mean ring period with ref_g high less that with ref_g low, sel low, periods at least 300 ps after a ref_g edge |

The bench writes tuning.csv (every point, with duty, vn, vp and the core and outbuf currents) to $SIGNOFF_DIR. doc/plots/tuning_tt.png is drawn from the tt CSV by `python3 -m benches.plot_tuning CSV PNG`.

## Results

Figures from `signoff sim signoff/liemdll.toml tuning --corner X`, schematic.

| figure | tt | ss | ff |
|---|---|---|---|
| fmin_ghz | 1.864 | 1.544 | 2.524 |
| fmax_ghz | 7.444 | 5.660 | 9.588 |
| overlap_pct | 52.8 | 42.6 | 53.7 |
| duty_min_pct | 49.28 | 49.18 | 49.73 |
| duty_max_pct | 52.70 | 52.45 | 52.13 |
| drift_codes | 3.65 | 2.52 | 4.08 |
| mux_period_shift_ps | 0.016 | 0.044 | 0.016 |
| CPU time of the bench (s) | 267 | 319 | 231 |

At 5.0 GHz at typical (band 2, code 41) the core draws 273 µA, of which the bias and DAC take 108 µA with the ring held asleep, so the ring takes about 0.12 mW, the bias and DAC 0.075 mW and outbuf 0.079 mW (113 µA). With bias, DAC and ring all asleep the core draws 0.03 µA at typical.

A scratch run of the band 0 top and band 7 bottom at the crossings of the corners (ss devices at -40 °C and ff devices at 125 °C and 0.665 V, and ss and ff devices with the passives of the other corner) gave 6.01 to 8.09 GHz at the top and 1.16 to 2.79 GHz at the bottom.
