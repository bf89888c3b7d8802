# Speed and code gain at the slow corner

On the ring of the corners work the slow corner reached 5.0 GHz only at the top of band 0, where the DAC law is flat. The free-running ring deck of the tuning bench (sim/ring.py, schematic, ss, band 0) gave these frequencies:

| code | 64 | 80 | 96 | 112 | 127 |
|---|---|---|---|---|---|
| GHz | 4.703 | 4.826 | 4.927 | 5.013 | 5.081 |

A code moved the ring by 0.12 % at code 96 and 0.09 % at the top. The DAC's current there is 100 base units plus the code, so a code is only 0.5 % of the current, and the 16-high unit stacks lose saturation as vp falls to 0.23 V. With every starving device held fully on the same deck ran at 6.13 GHz, so the ring itself had room and the starving current and the loads set the top.

## Changes tried

Each row is one change on that ring, run on the same deck at ss, band 0 (schematic, 2026-12-23). The code gain is the mean over the interval named.

| change | code 48 | code 64 | code 96 | code 127 | code gain |
|---|---|---|---|---|---|
| none | | 4.703 | 4.927 | 5.081 | 0.12 %, 80 to 96 |
| DAC diodes and starving devices twice as wide (vp higher at the same current) | 4.972 | 5.152 | 5.423 | 5.611 | 0.23 %, 48 to 64 |
| starving devices 1.5 times as wide | 5.398 | 5.509 | 5.673 | 5.784 | 0.13 %, 48 to 64 |
| band switches sized to their loads | 5.062 | 5.226 | 5.473 | 5.640 | 0.20 %, 48 to 64 |
| the first and the third together | 5.533 | | 6.025 | 6.230 | 0.18 %, 48 to 96 |
| both, with the DAC base cut from 100 to 60 units | 4.812 | | 5.635 | 5.952 | 0.33 %, 48 to 96 |

Wider switches than a load's time constant needs only add junction load while they are off, and every switch of loads 1 to 4 was 36 fins where 4 to 18 give the same 5 ps. That alone gave 10 % at band 0. Wider starving devices alone only move the ring further up its flat top. Wider diodes keep vp high enough for the stacks, and a smaller base gives each code a larger share of the current, so together they straighten the law.

The pmos starving device went to 76 fins rather than 84, since at 84 the free-running duty reached 54.71 % at band 0 code 16 at ss (tuning bench). At 76 the same point gave 53.1 % and code 60 ran at 4.948 GHz.

## Too much gain at tt and ff

With the base at 60 units the tuning bench met every row at every corner (fmax 7.31, 5.80 and 8.72 GHz at tt, ss and ff, 5.56 GHz at ss with every wire load doubled), but a code then moved the ring by 0.73 % at tt and 0.76 % at ff near 5 GHz. The logic bench (`python3 -m benches.logic`, model with those tuning tables) failed seven cases. Calibration, which ends at the lowest code that counts fast, ended 0.56 to 0.73 % above the target against the 0.5 % that the bench allows, and at ff the dither of one code left the injected edge 5.4 to 5.9 ps from the detector's flip in lock.

The base sets the share of the current that one code moves, so it trades the gain at tt and ff against the gain at ss. Free-running runs on the same deck (schematic, 2026-12-23):

| base | tt, band 2, code 64 to 96 | ss, band 1 at code 96 | ss, gain at the lock code |
|---|---|---|---|
| 80 units | 4.742 to 5.335 GHz, 0.40 to 0.33 % a code | 4.863 GHz, so band 0 is chosen | 0.24 % (band 0, code 64 to 80) |
| 100 units | 5.133 to 5.623 GHz, 0.31 to 0.25 % a code | 5.023 GHz, so band 1 is chosen | 0.16 % (band 1, code 80 to 96) |

At 90 units the tuning bench met every row, but the logic bench still failed eight cases at ff, where the calibration's one-code step was 0.45 % and a first step of 4 codes after the handoff took the code past lock. The design keeps the base at 100 units, as before. With the wider diodes and the smaller switch loads ss still chooses band 0 at code 96, and the logic bench passes at every corner (`python3 -m benches.logic`, model with the present ring's tuning tables, 0 failures), once its first step is the largest of 4, 2 and 1 codes below the worst drift.

## Present ring

| figure | tt | ss | ss, wire loads doubled | ff |
|---|---|---|---|---|
| lowest frequency (GHz) | 1.4455 | 1.2267 | 1.2156 | 1.8392 |
| highest frequency (GHz) | 7.8794 | 6.0839 | 5.8387 | 9.6972 |
| least band overlap (%) | 58.18 | 43.5 | 44.8 | 65.92 |
| free-running duty (%) | 47.57 to 52.44 | 48.44 to 53.02 | 48.5 to 52.91 | 47.58 to 51.23 |
| drift over 20 °C (codes) | 2.56 | 0.71 | 0.45 | 3.58 |
| fb pin slope (mV/ps) | 7.68 | 7.36 | 7.43 | 8.13 |

Each column is `signoff sim signoff/liemdll.toml tuning --corner C` on commit 4e64a0e (schematic, 2026-12-23), the doubled column with `--at wire_cap=0.3e-15`. That run also printed the plan's lock point at ss with doubled wire loads: band 0, code 37.4, 0.31 % a code, 89.6 codes above it. The lock points of the other columns come from the sign-off run, since the bench printed them only after these runs.
