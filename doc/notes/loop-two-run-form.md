# The two-run form of the loop bench

The whole loop on transistors took 69.7 CPU minutes at tt, 54.8 at ss and over 90 at ff, and a landing CI of `.ci/run` with it did not finish within two hours. The loop bench now runs the two runs that the specification lets serve in place of one past 30 minutes a corner: a settling run on a behavioural ring, DAC filter, divider and detector fitted at the corner, and ten reference cycles on transistors started in lock. The whole transistor run stays as `make loop-full`.

## Ten cycles from the calibrated code were not in lock

The first form of the transistor run started at the calibrated code (91.173 at tt) with the filter preset from the calibration runs and the integrator live at the tracking gain (`signoff sim signoff/liemdll.toml loop --corner tt`, schematic). Its injected-edge errors were -76.95, -41.11, -33.50, -25.94, -22.26, -17.90, -13.79, -13.40, -11.82 and -7.95 ps, so the run was judged not locked.

The filter preset is forced on vn and vp at the start, but the ring is held for the first reference cycles, and while it is held the filter nodes move back towards the static values that the DAC sets. At the first injection vn was 3.1 mV above the preset (0.3837 V against 0.3806 V), and it then returned towards the running value of 0.381 V with a time constant of about five reference cycles, with the frozen calibration run at code 92 showing the same decay (-85.9 ps at its first injection, -10.1 ps at cycle 15, -5.8 ps at cycle 30). The ring's period moves by about 14 ps at the injected edge for each millivolt on vn at tt.

The transistor run now holds the integrator for 24 injected cycles at the calibrated code and then runs the ten cycles with the integrator live. Held for 20 cycles at tt, the last held errors were -2.84, -3.15 ps and so on, within 2 ps of the settled error, but at ff they still moved between -1.46 and -5.44 ps with the dithered DAC code, hence 24. The held operating point and this settling are bench matters. In the product the same drift follows every wake from standby, and the standby bench's wake count includes it (doc/notes/standby-wake.md).

## The check step rings

The correction of known sign comes from a reference 20 ps later at one cycle. Put at the first of the ten, it gave -21.31 ps there and then +2.39 and -5.01 ps at tt (-23.87, +4.28, -5.49 ps at ff), so the third cycle failed the 5 ps lock check, although the cycles after it stayed between -2.8 and -0.2 ps. The injected ring takes two cycles to forget a phase step (doc/notes/loop-period-two-instability.md). The first eight of the ten are now judged in lock, the step comes at the ninth, and its decision shows in the code at the tenth. Read again over those cycles, the tt run (held for 20 cycles, transistor cycles only, from the calibration of `signoff sim signoff/liemdll.toml loop --corner tt`) was in lock with a worst error of -2.96 ps, the step read -21.23 ps, early, and lowered the code, every cycle held 20 output edges, and the spur over the eight cycles was -28.78 dBc.

## Calibration pair

The two calibration runs now start together, 2 and 4 codes above the free ring's estimate of the lock code, since the injected ring locked 1.3 to 1.9 codes above that estimate at every corner. Where the lower run reads less than 2 ps early, the half-code second trial of the earlier scheme follows it. At ss the lower run at code 112 read -1.73 ps, less than 2 ps early, which the first form of the pair took for a failed trial and followed with a third run. A run that the select did not time measures its error on either side of lock, so only the upper run must now be early, and ss calibrates from the pair (111.388, where the earlier three-run calibration gave 111.034).
