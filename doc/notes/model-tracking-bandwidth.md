# Tracking bandwidth over 5 MHz

## Failure

The model bench finds the tracking loop's −3 dB frequency at 9.85 MHz at tt, 9.27 MHz at ss and 7.91 MHz at ff against the specification's 5 MHz (`signoff sim signoff/liemdll.toml model`, model, 2026-12-23; method in doc/notes/model-bench.md). The worst point is N = 16 at tt and ss and N = 12 at ff, where the band search's code lies low in its band and the ring moves most per code.

| corner | σ (ps) | worst point | loop gain a cycle | −3 dB at 2^-6 (MHz) | at the 5.0 GHz point (MHz) |
|---|---|---|---|---|---|
| tt | 1.321 | N = 16, band 3 code 59 | 0.154 | 9.85 | 6.53 |
| ss | 0.837 | N = 16, band 1 code 56 | 0.163 | 9.27 | 3.46 |
| ff | 1.823 | N = 12, band 7 code 86 | 0.117 | 7.91 | 4.88 |

## Cause

The plan sized the tracking step of 2^-6 code for the bandwidth, but at the estimated random jitter of 0.8 to 1.8 ps the bang-bang detector's linearised gain, sqrt(2/π)/σ, is large: a code moves the framed edge by 9 to 12 ps, so one decision corrects 15 % of a code error. A first-order loop with that gain would sit at 6.1 to 6.5 MHz, and the two cycles from a decision to the next decision on its effect, with the DAC filter's 11 to 22 ns, peak the closed loop and push the −3 dB point further out.

## Fix

Not made. The linearised loop with the step halved (2^-7 code, gain index 10) gives 4.83 MHz at tt, 5.18 at ss and 3.11 at ff, and with 2^-8 code 1.95, 2.23 and 1.33 MHz (model/bandwidth.py at the same points). A smaller tracking step changes the integrator, the run-length test of loss of lock (128 equal decisions) and the loop bench's settling, so it belongs to the logic and the loop together. The figure is an upper estimate, since the modulator's dither and the framed edge's accumulated jitter widen the noise at the detector and are left out; a simulation of the model with a noise source would tell how much.
