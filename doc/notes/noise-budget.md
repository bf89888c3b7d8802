# Random-jitter budget

The specification's random-jitter row (at most 4 ps rms from 1 to 125 MHz at typical) is an estimate, since ngspice has no periodic noise analysis and its devices are silent in transient. model/noise_budget.py makes it at one corner from the schematic: impulse sensitivities from charge kicks in transient, device noise from .noise at frozen points of the cycle, and the MDLL's injection shaping of the two. It reads $SIGNOFF_HEADER and $SIGNOFF_NETLIST, works in $SIGNOFF_DIR, runs at most two simulations at once and exits non-zero when a run fails or a measurement cannot be made. The model bench is meant to call `budget()` at its corner, and `python3 -m model.noise_budget` runs it alone under `signoff sim`.

## Method

**Operating point.** The free-running tuning deck (bias, DAC, ring with both band banks, reference buffer held low with sel low, retime, clock buffer and prescaler, output buffer into 20 fF, both detector buffers) is run at 5.0 GHz. The band follows the plan's rule, the slowest band above 5.0 GHz at code 112, found by bisection, and the code follows the tuning bench's power law of the DAC current, refined twice, the code nearest 5.0 GHz being kept. A caller may pass the band and code instead.

**Ring core.** The kick and frozen-bias decks hold the starving gates at the operating point's mean vn and vp behind the DAC's own output filter (20 kΩ and 0.8 pF), and leave out the bias, the DAC and the prescaler, which cost three quarters of the transient's time. The core runs within 0.1 % (tt, ss) and 0.22 % (ff) of the full deck's frequency, and the run fails beyond 1 %.

**Impulse sensitivity.** 24 charge kicks (triangles 2 ps wide) land in one transient, two cycles apart and 1/24 of a period later in the cycle each time, on one node per run: n1, n2, fb, and psupply and nhead of the first copy of stage 2 and of stage 3 (the other copies are alike by symmetry). Each kick carries 1 % of the node's charge swing C vdd, C coming from ac at 1 GHz with the other ring nodes held. An unkicked run with the same breakpoints is the reference. The lasting delay of each kick is the mean delay of the six ring crossings in the cycle before the next kick, one cycle after it, against the same crossings of the reference run; it stays flat from half a cycle on, and the last one holds through six further cycles. The time step is 2 ps, at which two runs scatter by 6 to 9 fs against shifts up to 0.6 ps at tt and 0.9 ps at ss (2 fs at a 1 ps step). A second n1 run at half the charge gives 1.005 (tt), 1.004 (ss) and 1.002 (ff) of the full run's delay per unit charge, so the kicks are linear. Gamma(x) = -2π f0 q_max Δt/Δq with q_max = C vdd.

**Device noise.** At the 24 kick phases the unkicked run's voltages on n1, n2, fb and every copy's psupply and nhead are held by DC sources (the loads, which reach these nodes by their gates alone, are left out). At each point .noise (SPARSE, not KLU) gives every device's contribution to the current into each sensed node, flicker at 1 MHz and white at 1 GHz, above the 16 MHz pole of the replica's gate filters. A device feeds the held node it shows at, or, when its channel lies between two held nodes, the difference of their sensitivities. Each device's white noise adds as the cycle mean of h(x)^2 S(x), and its flicker coherently as the square of the cycle mean of h(x) sqrt(S(x)), h being the delay per unit charge; in Gamma this is Hajimiri's white term with the effective Gamma_rms and flicker term with the effective Gamma_dc. The same points give, by ac, the current that a volt on vn or vp drives into each held node.

**Bias and DAC.** The cycle mean of h times those currents is the ring's timing rate for a volt on each starving gate. It predicts the free-running frequency step of one code from the vn and vp of two nearby codes of the operating-point search to within 0.2 % (tt), 2 % (ss) and 2 % (ff), a check of the sensitivities' scale and sign. .noise of bias and DAC alone, with the output the weighted sum of vn and vp, gives the correlated rate noise.

**Reference path, mux and detector.** With sel held high and the reference at 3.3 GHz, one transient kicks the reference buffer's nodes, n1 and the clock-side detector buffer at 5 ps steps, one kick per reference edge, from 25 ps before each node switches until the read crossing (n1 falling, or the detector buffer's output rising) has passed. Frozen-bias .noise at the same points gives the per-edge timing variance of each device, sum of h^2 S/2 over the edge, and its flicker. The replica's first copy counts three times.

**Injection.** The ring's timing x[n] is reset every N = 20 cycles by the share beta of the error at the injected edge: u[k] = G(z) (r[k] - x[kN]) with G = beta / (1 - (1 - beta) z^-1), y[n] = x[n] + u[k]. The time-averaged spectrum is S_x (1 - 2 Re(G P_N/N)) + |G P_N/N|^2 (sum of the N images of S_x + S_r), with P_N the transfer of a value held for N cycles. Ring, bias and DAC noise take the first term, the reference path and mux the second. The detector's noise passes the frequency loop's low-pass and moves the ring's edges in proportion across each reference period. The tests check the shaping against hand results at N = 1, 20 and 200 and against a simulated loop at beta = 0.5.

The spectra by source go to noise_spectra.csv and noise_spectra.png, the Gamma of each node to isf.csv, and `jitter_rms_ps` with each source's share to stdout.

## Results

Model estimate from the schematic, BSIM-CMG default noise parameters, beta = 1, N = 20, 1 to 125 MHz. Each row comes from `signoff sim` with a configuration whose `model` bench runs `python3 -m model.noise_budget`, kept outside signoff/ since the model bench is not built yet. tt ran on commit 0da3294. ss ran on 188f8b2 with the lower-case labels of 0da3294, and ff with its later check of the code step as well, neither of which moves a figure. doc/plots/noise_tt.png is the tt plot.

| figure (ps rms) | tt | ss | ff |
|---|---|---|---|
| band, code, frequency | 2, 90, 5.002 GHz | 0, 109, 4.999 GHz | 4, 100, 4.999 GHz |
| ring thermal | 0.440 | 0.594 | 0.335 |
| ring flicker | 0.038 | 0.039 | 0.033 |
| bias and DAC | 1.241 | 0.569 | 1.790 |
| reference path | 0.083 | 0.138 | 0.054 |
| mux | 0.049 | 0.069 | 0.034 |
| detector | 0.005 | 0.007 | 0.003 |
| total (jitter_rms_ps) | **1.321** | 0.837 | 1.823 |
| CPU minutes | 8.11 | 8.32 | 8.14 |

The limit is 4 ps at tt. The free-running ring's cycle jitter from white noise is 0.191 ps (tt), 0.258 ps (ss) and 0.146 ps (ff), against the plan's 0.4 ps. At tt Gamma_rms and Gamma_dc are 1.26 and +0.16 on n1, 1.36 and -0.18 on n2 and 0.94 and -0.10 on fb, and under 0.12 on the internal nodes. Of the ring's own noise at tt the mux carries 49 % of the white and 41 % of the flicker, stage 2 30 % and 40 %, stage 3 21 % and 19 %, the band switches nothing.

The largest source at every corner but ss is the bias, through the DAC. The DAC copies its current to all five starving stages at a gain of about six, so its noise moves the ring's frequency coherently, and the 10 MHz filter passes it below 10 MHz, where the injection does not take frequency noise out. At 1 MHz the bias gives 87 % of that rate noise (tt), the DAC's filter resistors 10 % and the DAC's devices 3 %. The free-running ring reaches -63 dBc/Hz at 1 MHz at tt, 20 dB above its own devices. A quieter bias or a lower filter pole would cut the largest share.

The CPU time splits into the operating point (about 2 minutes), nine ring transients, the driven-edge pair and the frozen-bias decks; about 6 minutes remain when the caller passes the band and code.

## Assumptions and limits

- The ASAP7 model cards set no noise parameters, so every figure uses the BSIM-CMG defaults: NOIA = 6.25e39, NOIB = 3.125e24, NOIC = 8.75e7, EF = 1, EM = 4.1e7, read by showmod and printed with the result.
- The results above take beta = 1, each injection replacing the ring's edge outright. model/injection_runs.py now measures beta from the injected ring's return map, 1.277 at tt, and with it the tt estimate falls to 1.276 ps (doc/notes/injection-strength.md).
- The results above pass the detector's noise through the loop at the specification's ceiling of 5 MHz, and `budget()` and `shape()` now take the bandwidth as an input. Only the two detector buffers are counted, and the sense amplifier's own noise is not modelled.
- The frequency loop's tracking of low-frequency ring and bias noise within its bandwidth is left out, which overstates those shares slightly.
- The reference source is taken as noiseless, and supply noise and the delta-sigma dither are not random jitter here.
- The frozen-bias points hold their nodes at DC, so the noise of a node is that of its devices at the cycle's voltages, and stack nodes between held nodes (the mux stacks, phead) settle to DC. The white noise is read at 1 GHz and the flicker at 1 MHz.
- The driven-edge deck runs the reference at 3.3 GHz with sel held high, where the loop has 250 MHz and a sel pulse, and its windows start 25 ps before each node switches; charge on n1 before the select opens belongs to the ring.
- 24 kicks a cycle resolve the smooth ISFs of this ring; a ring with sharper edges would need more.
