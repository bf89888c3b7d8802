# The two-run form of the loop bench

The whole loop on transistors took 69.7 CPU minutes at tt, 54.8 at ss and over 90 at ff, and a landing CI of `.ci/run` with it did not finish within two hours. The loop bench now runs the two runs that the specification lets serve in place of one past 30 minutes a corner: a settling run on a behavioural ring, DAC filter, divider and detector fitted at the corner, and ten reference cycles on transistors started in lock. The whole transistor run stays as `make loop-full`.

## Ten cycles from the calibrated code were not in lock

The first form of the transistor run started at the calibrated code (91.173 at tt) with the filter preset from the calibration runs and the integrator live at the tracking gain (`signoff sim signoff/liemdll.toml loop --corner tt`, schematic). Its injected-edge errors were -76.95, -41.11, -33.50, -25.94, -22.26, -17.90, -13.79, -13.40, -11.82 and -7.95 ps, so the run was judged not locked.

The filter preset is forced on vn and vp at the start, but the ring is held for the first reference cycles, and while it is held the filter nodes move back towards the static values that the DAC sets. At the first injection vn was 3.1 mV above the preset (0.3837 V against 0.3806 V), and it then returned towards the running value of 0.381 V with a time constant of about five reference cycles, with the frozen calibration run at code 92 showing the same decay (-85.9 ps at its first injection, -10.1 ps at cycle 15, -5.8 ps at cycle 30). The ring's period moves by about 14 ps at the injected edge for each millivolt on vn at tt.

The transistor run now holds the integrator for 20 injected cycles at the calibrated code, which the frozen calibration run showed to be within 2 ps of its settled error, and then runs the ten cycles with the integrator live. The reference moves 20 ps later at the first of the ten, so that one decision of known sign is checked. The held operating point and this settling are bench matters. In the product the same drift follows every wake from standby, and the standby bench's wake count includes it (doc/notes/standby-wake.md).

## Calibration pair

The two calibration runs now start together, 2 and 4 codes above the free ring's estimate of the lock code, since the injected ring locked 1.3 to 1.9 codes above that estimate at every corner. Where the lower run reads less than 2 ps early, the half-code second trial of the earlier scheme follows it. At ss the lower run at code 112 read -1.73 ps, so ss runs three calibration runs.
