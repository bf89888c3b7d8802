# Model lock at ss with the detector's offset

With the mismatch bench's offset at the 5.0 GHz end at ss (-8.96 ps, no mismatch), the present logic closed around the model settles with the ring's own edge 9.1 ps ahead of the reference and its code 2.38 above the code at which the error is zero, so the lock test fails on the 5 ps error and the half-code limit (`python3 -m model.lock --corner ss`, model, 2026-12-23). The loop holds where the detector flips, and the ss ring moves only about 3.8 ps a code at band 0 code 109.5.

The cause is the detector's systematic offset (signoff/pending, plan:systematic-offset), not the loop. The same run with the offset set to 0 locks with a worst error of +0.40 ps and the code 0.08 from the lock code, and with -1.5 ps, about where the transistor loop at ss settled, it locks with -1.82 ps and +0.44 code. The mismatch bench's -8.96 ps is the offset taken against the n1 edge of a cycle without a window, while the transistor loop's -1.5 ps was read at the pins in lock, so the model takes the larger figure until the two are reconciled or the offset is mended. No fix has been made.
