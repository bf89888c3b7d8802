# Ring, bias and DAC

## Design

The ring has three inverting stages. The injection mux (inj_mux) drives n1, one starved inverter drives n2 from n1, and three copies of the same starved inverter in parallel drive fb from n2. One band bank loads n2 and one loads fb, so n1 stays light for the mux and fb carries half the band load besides the pin load (the mux data gates, the detector buffer and the wire). With both banks on n2, n2 never settled in a half period and the injected ring fell into a period-two instability (doc/notes/loop-period-two-instability.md). The reference reaches the mux pin ref_g through refbuf, which squares it, drives ref_r, and ends in a replica of stage 3 (three copies of the starved_inv devices) with the same pin load, so ref_g has the edge of fb. Stages 2 and 3 share the tuning.

The mux is one complex gate. Each of its two paths is a select device next to n1 and a data device made of three 16-fin devices in series, in the pull-down and in the pull-up. The pull-up of the reference path is switched by selb and that of the ring path by sel, which is the complement of the pull-down whenever sel and selb are complementary. With sel low the selb pmos is off, so the level of ref_g never reaches the pull-up that the ring sees. While a path is off, 2-fin clamps hold its node next to the select device at the rail, so an edge on the off path cannot kick n1 through the select device (doc/notes/ring-period-shift.md).

A starved inverter is a 42-fin starving pmos (gate vp), a 60-fin sleep pmos, a 30-fin and 24-fin inverter pair, a 44-fin starving nmos (gate vn), and an 8-fin hysteresis pair. The hysteresis devices, gated by the output, lift the source of the inverter nmos while the output is high and pull down that of the pmos while it is low. Without them the ring had a frequency floor once the band load grew (doc/notes/ring-n2-floor.md). They draw a static current through the starving device of the side that is off. Sleep opens the pull-up, and a one-fin nmos holds the output low. The sleep pmos is twice the inverter pmos, because its drop at high codes slowed the rise of n2 and pulled the duty at the slow corner below 45 %.

refbuf feeds the starving gates of its replica through 50 kΩ with 200 fF to vss, so the charge that each reference edge moves through the replica's starving devices stays off the ring's vn and vp. Its sleep gates take sleep through a local pair of inverters, because the replica's sleep pmos kicked the sleep net that the ring's stages share at every reference edge (doc/notes/ring-period-shift.md). The replica's input comes from an 8-fin inverter on ref_r.

The band bank switches seven capacitors between the node and floating plates, each plate tied to vss by an nmos network that conducts when the band is k or more. One copy sits on n2 and one on fb, so each carries half the load. Band 0 is the fastest and has every load off. The switches are 6 fins (9 for the three in series on the largest load), half the earlier size, because the off plates of both copies loaded n2 in band 0 and cost the top band.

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

Figures from `signoff sim signoff/liemdll.toml tuning --corner X` on commit 010b037, schematic, the crossings with `--at` (`--at temp=-40` sets the temperature of the run).

| figure | tt | ss | ff | ss, -40 °C | tt, R x1.2, C x1.15 | ff, 125 °C, 0.665 V | tt, R x0.8, C x0.85 |
|---|---|---|---|---|---|---|---|
| fmin_ghz | 2.266 | 2.438 | 2.407 | 1.411 | 1.571 | stopped, band 7 code 0 at 3.824 | stopped, band 7 code 0 at 3.309 |
| fmax_ghz | 7.659 | 5.834 | 9.647 | 6.390 | 7.194 | band 0 code 127 at 8.062 | band 0 code 127 at 8.136 |
| overlap_pct | 67.92 | 55.88 | 75.28 | 64.91 | 68.86 | | |
| duty_min_pct | 51.57 | 50.78 | 51.44 | 49.69 | 50.43 | | |
| duty_max_pct | 53.88 | 53.37 | 54.18 | 53.72 | 53.69 | | |
| drift_codes | 5.54 | 4.26 | 5.90 | 5.20 | 6.10 | | |
| period_shift_ps | 0.070 | 0.226 | 0.151 | 0.031 | 0.048 | | |
| pin_slope_mv_per_ps | 18.64 | 11.23 | 28.80 | 20.21 | 19.64 | | |

The two crossings marked stopped printed no figure: no band reached 3.1 GHz, so range_low fails there (doc/notes/ring-hot-fast-floor.md). The band ends are from the bench's log.

The bench takes about 4.5 minutes of wall time a corner with two processes.

At typical the bands run from 2.27 to 7.66 GHz. At code 0 each band is 1.10 to 1.16 times the next slower one. The DAC spans 1.42 times the frequency in band 0 and 2.25 times in band 7, much more than the ±11 % of the plan, because n2 is the only slow node and stage 2 is starved, so one code is 0.3 to 0.6 % of the frequency. The heavier bands span more, so at code 127 bands 2 and 3 and bands 4 and 5 nearly meet. The overlap never falls below 50 %. The loop is to be designed from these measured gains.

At 5.0 GHz at typical (band 3, code 40) the core draws 919 µA, of which the bias and DAC take about 108 µA, so the ring takes about 0.57 mW against its 0.4 mW share, most of it the static current of the hysteresis (doc/notes/ring-n2-floor.md). outbuf takes 114 µA.

The top band at ff reaches 9.65 GHz, so the divider must count to 10.6 GHz there.

Notes on the failures met on the way: ring-n2-floor.md (frequency floor with both banks on n2), ring-period-shift.md (the reference kicking the ring through the mux and the replica's shared nets), ring-duty-sleep-drop.md (duty falling with code at ss), ring-pin-slope.md (fb slope at the slow operating end, three attempts), loop-period-two-instability.md (the band bank on fb).
