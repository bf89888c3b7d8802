# Detector and select figures of the model from short runs

model/detector_runs.py measures the four detector and select figures of the model's include at the 5.0 GHz end of the corner, from runs of the ring, the reference path, the retime block and the detector alone. `measure(corner, folder, log)` returns them in ps with the simulators' CPU minutes, and `python3 -m model.detector_runs` runs it alone in the environment that `signoff sim` gives a bench and prints them. The deck, the band end, the flip search and the clock-to-early run are those of the mismatch bench, moved into sim/detector.py unchanged, so that the model can use them without importing a bench. The two stage delays and the select delay are the divider bench's functions, moved into sim/measure.py. In this state the model bench does not call it yet, and the committed includes still hold the figures typed in the Makefile.

| figure | include parameter | definition |
|---|---|---|
| detector_offset_ps | DetectorOffset | the phase step that the injection leaves on the ring at the detector's flip without mismatch, the mismatch bench's fast_nominal_offset_ps |
| detector_delay_ps | DetectorDelay | rising pd_clock to rising early at mid-supply, with the latch preset late and the ring's edge 10 ps early of the flip, the mismatch bench's clock_to_early_ps |
| detector_aperture_ps | DetectorAperture | the width in pin skew (fb less ref_g at mid-supply) about the flip within which early settles more than 10 ps later than it does 10 ps from the flip on the same side |
| select_margin_ps | SelectMargin | two stage delays of the free ring (rising n1 to the next rising fb, median over the cycles from falling n1 edge 2) less the delay from the rising n1 that sets the select to the rising sel in the whole run at the flip, the divider bench's retime_margin_ps |

The offset is positive when the injection pulls the ring earlier, so that the loop locks with the ring's own edge behind the reference. The model samples fb at the reference edge plus DetectorOffset and locks where its own edge less the reference equals it, so a positive DetectorOffset also puts the ring's own edge behind the reference. The earlier bench's -3.45 ps at tt was the ring's own n1 edge less the injected one, with the same sign.

## Aperture

A noiseless run decides the right way at every skew, and the logic reads early a reference period after the clock, so no skew within reach of a bisection makes a decision come too late. The mismatch bench's preset search at tt found both presets flipping within 0.000244 ps, with early 62.78 ps after the clock at the closest skew, and that floor is what the include held. The measured aperture marks instead the skews at which the amplifier starts from an imbalance so small that its regeneration takes 10 ps longer than at 10 ps from the flip, about a third of the clock-to-early delay at tt. The model draws its decisions there at random.

Each side is searched with the latch preset against that side's decision, from the end of the flip's bracket where the nominal search found the other decision, out to 10 ps beyond the flip, in 12 geometric steps. A run of the other decision counts as inside, so the search does not depend on where in its 0.0625 ps bracket the flip lies. The edge's pin skew is interpolated between the runs of its last bracket, and half the pin skews' spans over both brackets is logged as the figure's resolution. The late side resolves 5.5 to 10.5 ps more slowly than the early side 10 ps from the flip (early falling against rising), so each side's threshold is taken from its own far run.

## Runs

| stage | runs | what it gives |
|---|---|---|
| bias | 4 to 6 DC operating points | starving gate voltages at each code tried |
| ring frequency | 7 to 9 free rings | the band and code that calibration keeps for 5.0 GHz at the trial code of 88 |
| free run and its restart | 2 | the ring's own edges, the reference path's delay, tc's timing, the two stage delays |
| start-up | 3 | the nominal start and one with each latch preset |
| decision | 8 | the flip by bisection over ±4 ps in 7 steps (0.0625 ps) |
| whole | 1 | the phase step, the window's times and the setting n1 edge at the middle of the last step |
| preset | 26 | clock to early 10 ps on either side and the two aperture searches |

## Figures

From `python3 -m model.detector_runs` on commit 06e0965 (schematic, 2026-12-24), with the header and netlist that `signoff sim signoff/liemdll.toml standby --corner C` wrote (that run was stopped once it had written them) and the corner's supply, temperature and spreads, one corner at a time with two simulators beside other workers' simulations.

| corner | 5.0 GHz end | detector_offset_ps | detector_delay_ps | detector_aperture_ps | select_margin_ps | flip pin skew | simulator CPU minutes |
|---|---|---|---|---|---|---|---|
| tt | band 2 code 58, 5.0042 GHz | -0.1781 | 30.1355 | 0.039017 (±0.000142) | 40.6209 | +0.5871 ps | 1.64 |
| ss | band 0 code 26, 5.0139 GHz | +4.7337 | 41.7425 | 0.211896 (±0.000292) | 30.5683 | +0.6347 ps | 1.32 |
| ff | band 4 code 85, 5.0008 GHz | -1.2256 | 22.4039 | 0.002965 (±0.000097) | 50.2110 | +0.4013 ps | 1.60 |

The whole process, Python included, took 1.65, 1.32 and 1.60 CPU minutes (`time`), within the 5 minutes a corner that the model bench's block runs allow for these figures. The free rings of the band search are the largest stage (0.52 to 0.76 minutes), then the preset runs (0.41 to 0.46).

The two stage delays were 62.78, 60.68 and 67.03 ps and the select delay 22.16, 30.12 and 16.82 ps. The aperture's edges lie at pin skews of +0.5951 and +0.6341 ps at tt, +0.5050 and +0.7169 ps at ss, and +0.3849 and +0.3879 ps at ff.

## Against the earlier figures

| figure | corner | typed in the Makefile | earlier bench | these runs |
|---|---|---|---|---|
| detector offset (ps) | tt | -3.45 | -0.1778 | -0.1781 |
| | ss | -8.96 | +5.1658 | +4.7337 |
| | ff | +0.36 | -1.2263 | -1.2256 |
| clock to early (ps) | tt | 29.94 | 30.14 | 30.1355 |
| | ss | 41.69 | 41.77 | 41.7425 |
| | ff | 22.25 | 22.40 | 22.4039 |
| aperture (ps) | tt, ss, ff | 0.000244 | 0.000244 at tt (the bisection's floor) | 0.039017, 0.211896, 0.002965 |
| select margin (ps) | tt | 37.7 | 38.5 | 40.6209 |
| | ss | 29.9 | 25.8 | 30.5683 |
| | ff | 47.4 | 47.5 | 50.2110 |

The earlier offsets and clock-to-early delays are the mismatch bench's on commit 237b5f5 (`signoff sim`, schematic), the select margins the divider bench's on commit 0cfc52f, and the typed figures come from the benches before the retime block and the present ring (doc/notes/detector-bench-present-ring.md, doc/notes/divider-window-close.md).

At tt and ff the offset and the delay agree with the mismatch bench within 0.0007 ps and 0.005 ps, since the runs are the same. At ss the mismatch bench ran with the trial code at 96, where ss keeps band 1, and these runs keep band 0 at code 26 with the present trial code of 88. A scratch run of this module at ss with the trial code set to 96 kept band 1 code 94 (5.0033 GHz) and gave an offset of +5.1741 ps, a clock to early of 41.7653 ps, an aperture of 0.206017 ps and a select margin of 28.7766 ps in 1.25 CPU minutes, so the offset follows the band and code, and the select margin moves by 1.8 ps between the two bands.

The select margin is 2.1, 4.8 and 2.7 ps above the divider bench's. The divider bench sets its ring 1 to 6 % above 5.0 GHz, which shortens the two stage delays, and takes tc from the swallow counter, which on an earlier front end came about 49 ps before the setting n1 edge at ss (doc/notes/divider-retime-margin.md), against 0.3 of a period (about 60 ps) here. It also chooses its own band, the slowest whose top code reaches 5.05 GHz. These runs hold the ring within 0.3 % of 5.0 GHz, where the model applies the figure. How much of the difference each cause makes was not run.
