# Loop and detector stops on the ring with one band bank on fb

The sign-off run of the landed design (schematic, ring with one band bank on n2 and one on fb) stopped these benches before their figures.

| bench, corner | what was seen | cause as far as known | fix |
|---|---|---|---|
| loop, tt | locked = 0, worst injected-edge error 22.2 ps, every other lock condition met | the period-two cycle of doc/notes/loop-period-two-instability.md | open |
| loop, ss | the first calibration trial, at code 114, was timed by the select | the first framed cycle after the restart comes late (doc/notes/divider-start-count.md), and at ss the trial lies too close to lock to recover | open; calibration trials that wait out the first framed cycle are the next step |
| loop, ff | the calibration code came to 146, past the top of the band | the ring free in the loop ran far slower than on the tuning bench at the same code, so the in-loop estimate moved far up | open; not analysed |
| mismatch, tt | a pin edge the bench waits for never crosses 0.56 V | fb at band 7 swung only from 0.08 to 0.58 V, and in a window run the injected edge turned it round at 0.49 V | gone on the present ring, whose fb swings from rail to rail (doc/notes/detector-bench-present-ring.md) |
| mismatch, ss | the bench's check finds fb swinging only 0.10 to 0.53 V | the band search tried band 7, whose fb lost its swing | gone on the present ring; a later stop there, a flip outside the search window, is fixed by centring the search with a window run (doc/notes/detector-bench-present-ring.md) |
| mismatch, ff | the bias operating point of the deck fails | the segmented DAC's stacks need the shunt that benches/dac.py uses | the bias deck carries the same 1 Gohm shunt |

Each stands in signoff/pending under the row it leaves unmeasured.
