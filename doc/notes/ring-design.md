# Ring, bias and DAC

## Design

The ring has three inverting stages. The injection mux (inj_mux) drives n1, one starved inverter drives n2 from n1, and three copies of the same starved inverter in parallel drive fb from n2. Both band banks load n2, so n1 stays light for the mux and fb carries only the pin load: the mux data gates, the detector buffer and the wire. The reference reaches the mux pin ref_g through refbuf, which squares it, drives ref_r, and ends in a replica of stage 3 (three copies of the starved_inv devices) with the same pin load, so ref_g has the edge of fb. Stage 2 carries the tuning, since n2 is the only slow node.

The mux is one complex gate. Each of its two paths is a select device next to n1 and a data device made of three 16-fin devices in series, in the pull-down and in the pull-up. The pull-up of the reference path is switched by selb and that of the ring path by sel, which is the complement of the pull-down whenever sel and selb are complementary. With sel low the selb pmos is off, so the level of ref_g never reaches the pull-up that the ring sees. While a path is off, 2-fin clamps hold its node next to the select device at the rail, so an edge on the off path cannot kick n1 through the select device (doc/notes/ring-period-shift.md).

A starved inverter is a 42-fin starving pmos (gate vp), a 60-fin sleep pmos, a 30-fin and 24-fin inverter pair, a 44-fin starving nmos (gate vn), and an 8-fin hysteresis pair. The hysteresis devices, gated by the output, lift the source of the inverter nmos while the output is high and pull down that of the pmos while it is low. Without them the ring had a frequency floor once the band load grew (doc/notes/ring-n2-floor.md). They draw a static current through the starving device of the side that is off. Sleep opens the pull-up, and a one-fin nmos holds the output low. The sleep pmos is twice the inverter pmos, because its drop at high codes slowed the rise of n2 and pulled the duty at the slow corner below 45 %.

refbuf feeds the starving gates of its replica through 50 kΩ with 200 fF to vss, so the charge that each reference edge moves through the replica's starving devices stays off the ring's vn and vp. The replica's input comes from an 8-fin inverter on ref_r.

The band bank switches seven capacitors between the node and floating plates, each plate tied to vss by an nmos network that conducts when the band is k or more. The bank sits twice on n2, so each copy carries half the load. Band 0 is the fastest and has every load off. The switches are 6 fins (9 for the three in series on the largest load), half the earlier size, because the off plates of both copies loaded n2 in band 0 and cost the top band.

| load | on when | network from plate to vss | capacitor per copy (fF, times cap_factor) |
|---|---|---|---|
| 1 | band2 or band1 or band0 | three in parallel | 9.16 |
| 2 | band2 or band1 | two in parallel | 6.64 |
| 3 | band2 or (band1 and band0) | one, parallel to a pair in series | 15.88 |
| 4 | band2 | one | 1.68 |
| 5 | band2 and (band1 or band0) | band2, then a parallel pair | 21.31 |
| 6 | band2 and band1 | two in series | 18.62 |
| 7 | band2 and band1 and band0 | three in series | 50.82 |

The capacitors are 2.8 times those of the earlier ring, which were fitted for an equal frequency ratio from band to band. Load 4 is small because the half-on networks of loads 5 to 7 already load the node from band 4 on.

The DAC current is (100 + code) units. A unit is one fin of an nmos mirror of nbias with a series switch, and the bias output diode is 21 such units, so a unit is a 21st of the bias current. The sum flows through a 7-fin pmos diode, whose copy feeds a 7-fin nmos diode. Each diode voltage reaches the ring through 20 kΩ and 0.8 pF (a pole at 10 MHz, both scaled with the corner), and a transmission gate across each resistor closes while relock is high. Sleep pulls vp and the pmos diode to vdd, vn and the nmos diode to vss, and opens the base and code mirrors.

The bias mixes a PTAT current from a weak-inversion beta multiplier (unit diode 2 fins, 16-fin device over R1 of 25 kΩ) with a CTAT current from a Vgs/R loop (an 8-fin sense device over R3 of 190 kΩ). Pmos copies of 4 fins (PTAT) and 5 fins (CTAT) sum into the output diode. A NAND of sensed copies of both currents kicks both loops while either is off. Once both run, only the two sensed copies (a quarter of the PTAT current and half the CTAT current, each into 1 MΩ) remain. Sleep turns off every branch.

outbuf is four inverters into the 20 fF load, with a first stage of 2 nmos and 2 pmos fins, whose threshold sits near the middle of the swing of n2.

## Tuning bench

`python3 -m benches.tuning` (bench tuning) runs bias, DAC, refbuf, ring and output buffer through sim/ring.py, with sel low and selb high. n1 drives the retime block, n2 the clock buffer (loaded by the prescaler) and the output buffer into 20 fF, and each mux pin a pdbuf. The reference enters refbuf through 500 Ω, held low or as a 250 MHz clock with 20 ps edges, and ref_r also drives the retime block's reference input, as in circuits/mdll.sp. The code and band are static sources. The ring is held by its own sleep input in the operating point and released at 10 ps, so that every floating band plate starts where a running ring keeps it. Each free-running point runs two settling cycles and three measured ones at a 1 ps step.

The bench measures both ends of every band, then points inside bands near 3.1, 4.0 and 4.9 GHz, each code guessed from a power of the DAC current and corrected once from the measured point. It repeats the points near 3.1 and 4.9 GHz (the operating band ends) 20 °C away from the corner temperature (both ways at tt, inward at ss and ff), and runs both for 6 ns twice, with the reference toggling and held.

| figure | meaning |
|---|---|
| fmin_ghz, fmax_ghz | lowest and highest frequency of the measured points at the corner temperature |
| overlap_pct | least overlap of adjacent bands, the top of the slower band less the bottom of the faster, over the wider of the two spans |
| duty_min_pct, duty_max_pct | worst cycle duty at the outbuf output over the points between 3.0 and 5.0 GHz |
| drift_codes | frequency change over 20 °C at a fixed code, over the local DAC step from a parabola through codes 0, the point and 127 |
| period_shift_ps | largest change of one ring period from its run's mean, against the same cycle of the run with the reference held, every cycle counted, worst of the two operating band ends |
| pin_slope_mv_per_ps | least 20 to 80 % rising slope of fb (both runs) and ref_g (toggling run) at the two operating band ends |

The bench writes tuning.csv (every point, with duty, vn, vp and the core and outbuf currents) to $SIGNOFF_DIR. doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png are drawn from the CSVs by `python3 -m benches.plot_tuning CSV PNG`.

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
