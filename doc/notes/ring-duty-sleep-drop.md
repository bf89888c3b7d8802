# Duty falling with code at the slow corner

On commit 1179d45 the tuning bench at ss gave duty_min_pct = 44.96 (limit 45), at band 7, code 127 (3.76 GHz), schematic. Over the points between 3.0 and 5.0 GHz the duty fell with the code at every corner, from about 51 to 53 % at code 0 to 45 to 47 % at code 127, so the spread between the slow corner's top codes and the fast corner's bottom codes (53.73 % at ff) left almost no room in the 45 to 55 % window.

The pull-up of a starved stage has three devices in series (starving, sleep, inverter) against two in the pull-down. At high codes the starving current is largest and the drop across the 30-fin sleep pmos grew, most at 0.665 V, so n2 rose more slowly than it fell and its high time shrank. A wider starving pmos moved the duty at every code alike (47 fins gave 46.1 % at ss band 7 code 127 but 55.3 % at ff band 5 code 0). Doubling the sleep pmos to 60 fins removed most of the code dependence, and the starving pmos went back to 42 fins against the nmos's 44 to centre it. Scratch runs of the free-running ring, schematic:

| point | sleep 30, starving 44/44 | sleep 60, starving 42/44 |
|---|---|---|
| ss band 7 code 127 | 45.0 % | 51.3 % |
| ss band 3 code 0 | | 53.2 % |
| ff band 5 code 0 | 53.7 % | 53.4 % |
| ff band 2 code 127 | | 49.4 % |
| tt band 4 code 0 | | 53.4 % |
| tt band 7 code 127 | | 50.2 % |

The wider sleep pmos also made the top band faster, 5.83 GHz at ss band 0 code 127 against 5.60.
