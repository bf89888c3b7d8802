# Frequency floor back at fast, hot and low supply

The crossing of fast devices with 125 °C and 0.665 V (`signoff sim signoff/liemdll.toml tuning --corner ff --at temp=125 --at vdd=0.665`, commit 010b037, schematic) stopped with "no band reaches 3.1 GHz". The band ends it measured:

| band | code 0 (GHz) | code 127 (GHz) |
|---|---|---|
| 0 | 6.371 | 8.062 |
| 1 | 5.702 | 7.352 |
| 2 | 5.203 | 6.776 |
| 3 | 5.027 | 6.791 |
| 4 | 4.497 | 6.116 |
| 5 | 4.339 | 6.166 |
| 6 | 4.031 | 6.000 |
| 7 | 3.824 | 5.947 |

So range_low (3.0 GHz at most) fails at this crossing, by 0.82 GHz. The slow bands crowd together and n2 swings only from 0.24 to 0.41 V at band 7, code 0: the hysteresis of the starved stages is too narrow there, and the floor of doc/notes/ring-n2-floor.md returns. At the three sign-off corners and the slow, cold crossing the lowest band reaches 1.4 to 2.4 GHz.

A scratch run with 12-fin hysteresis devices instead of 8 brought band 7, code 0 at this crossing down to 2.88 GHz, but the top band at ss fell to 5.37 GHz, below the 5.5 GHz that the plan's 10 % margin asks for. Both at once need more hysteresis without the loss of speed, for instance a wider starving pair with 10 to 12-fin hysteresis and the band loads refitted. That change and its full set of runs did not fit in this session, so the front end stays at 8 fins.

The crossing of typical devices with small passives (`--at res_factor=0.8 --at cap_factor=0.85`) stopped the same way, with band 7, code 0 at 3.309 GHz and band 6 at 3.607 GHz. The band loads are 15 % smaller and the bias current larger, and the slow bands already crowd (1.09 from band 6 to band 7). A scratch run with 25 % more band capacitance gave only 3.07 GHz there (band 7, code 0), so more capacitance alone does not reach 3.0 GHz. The fix is the same as for the hot crossing: wider hysteresis with the speed of the top band kept.

`--at temp=125,vdd=0.665` does not set two parameters: signoff reads the comma as a sweep of temp and rejects it ("at.temp takes numbers"), and `--at res_factor=1.2,cap_factor=1.15` ran res_factor at 1.2 and at the text "cap_factor=1.15". A repeated `--at` works: `--at temp=125 --at vdd=0.665`.
