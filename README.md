# liemdll

liemdll is a multiplying delay-locked loop for the clock generator of a system on chip with power-gated islands. It multiplies a 250 MHz reference by an integer N from 12 to 20 and delivers 3.0 to 5.0 GHz. A three-stage ring of an injection mux and two current-starved inverters has its Nth edge replaced by the reference edge every reference cycle. The select that frames that edge comes from a pulse-swallow divider, an E-TSPC 4/5 dual-modulus prescaler followed by P and S counters (N = 4P + S). A bang-bang detector compares the ring's own edge with the reference at the two mux pins, and a digital integrator with a scheduled gain and a second-order delta-sigma modulator tunes the ring through a 7-bit current DAC, a 3-bit band bank setting the range. The design is pre-layout, on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % from -40 to 125 °C. Circuits are hand-written SPICE for ngspice, and the logic is SystemVerilog.

## Block diagram

```
 ref --[refbuf: input buffer, replica of stage 3]--ref_g--------------------------+
          |                                                                     v
          ref_r              +------------- fb ------------------------------[inj_mux]--n1--[starved_inv]--n2--[starved_inv x3]--fb
          |                  |                                                 ^ sel, selb                |  2 x [band_bank]
          |            [pdbuf] [pdbuf] <- ref_g                                [retime] <- n1, tc, ref_r, inj_en, rst --> miss
          |                 \   /                                                ^ tc                        +--[outbuf]--> clk_out (20 fF)
          |                 [bbpd] --> early                                     |                           +--[clkbuf]--[prescaler 4/5]--[swallow P, S]--> tc, div_out
          v
   liemdll_ctrl (clock ref_r through a clock buffer) <-- early, miss, div_out
     code[6:0] --> [idac] --vn, vp--> starved stages      [bias] --nbias--> [idac]
     band[2:0], p, s, relock, run (rst of divider and retime), inj_en, sleep
```

No gate stands in the reference path. The mux's reference branch, cut at both rails by sel and selb, is the gate, so the select reaches the mux two stage delays less its own clock-to-output delay before the reference. refbuf ends in a replica of the third ring stage, so ref_g has the edge of fb. One band bank loads n2 and one fb, stage 2 is two copies of the starved inverter and the third stage three, and the band switches are wide, so that every ring node settles before an injected edge reverses it (doc/notes/loop-period-two-instability.md). The DAC is segmented into seven thermometer segments of 16 units and four binary bits, each one stack of sixteen series devices. In standby the ring is stopped with sel high and its starving off, the replica is starved off, the divider and retime are held in reset with the clock buffer's input gated, and the bias and DAC are off.

## Results

Every figure is from the schematic, since nothing is drawn. Each comes from `signoff sim signoff/liemdll.toml BENCH --corner C` on the present design, run on 2026-12-22 on the commit that last changed that bench or a circuit it includes. The sign-off run of `make test` prints them all again for the landed design. Figures that miss a limit stand in signoff/pending. The figures of earlier rings are kept in doc/notes/.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 3.0 | 1.438 | 1.185 | 1.839 | tuning |
| highest frequency (GHz) | at least 5.0 | 6.738 | 5.082 | 8.469 | tuning |
| least band overlap (% of a span) | at least 10 | 55.2 | 37.64 | 64.59 | tuning |
| free-running duty into 20 fF, 3.0 to 5.0 GHz (%) | 45 to 55 | 49.1 to 53.8 | 50.60 to 53.59 | 49.49 to 53.37 | tuning |
| drift at a fixed code over 20 °C (codes) | budget 8 | 1.63 | 6.29 | 2.80 | tuning |
| period shift with the reference toggling, sel low (ps) | budget 0.3 | 0.03 | 0.182 | 0.055 | tuning |
| fb pin slope, worst of the points near 3 and 5 GHz (mV/ps) | target 25 | 8.61 | 8.37 | 8.69 | tuning |
| prescaler highest input frequency, modulus loop closed (GHz) | at least 5.0 | 28.128 | 19.426 | 40.863 | prescaler |
| wrong division ratios, N = 12 to 20 and ring-clocked | 0 | 0 | 0 | 0 | divider |
| select margin at 5 GHz (ps) | budget 15 | 37.7 | 29.9 | 47.4 | divider |
| static phase error, mean plus 3 sigma (ps) | at most 2 | 6.170 | 12.977 | 6.137 | mismatch |
| detector offset, signed mean over 20 samples (ps) | | -3.845 | -9.577 | +3.266 | mismatch |
| detector offset without mismatch, larger end (ps) | budget 0.3 | -3.452 | -8.956 | +3.508 | mismatch |
| DAC step sigma and worst step over 20 seeds (LSB) | 0.3, above 0 | 0.153, +0.49 | 0.143, +0.56 | 0.165, +0.43 | mismatch |
| standby current (µA) | stretch 10 at tt | 1.0117 | 3.99 | 1.08 | standby |
| wake from standby (reference cycles) | relock budget 4 | 10 | 15 | 7 | standby |
| closed loop locked at 5.0 GHz | 1 | 1 | 0 | no figure | loop |
| worst injected-edge error over the last 16 cycles (ps) | 5 | -2.63 | -1.48 | no figure | loop |
| code less the calibrated lock code at the end | within 0.5 | 0.157 | 0.532 | no figure | loop |
| reference spur (dBc) | at most -30 | -28.01 | no figure | no figure | loop |
| duty in lock (%) | 45 to 55 | 50.26 to 53.11 | no figure | no figure | loop |
| power in lock (mW) | at most 6 at tt | 1.652 | | | loop |

The standby figures at tt come from the sign-off run of `.ci/run` on 2026-12-22, where the standby bench runs at tt alone (doc/notes/standby-wake.md). The tt loop run locked, and its lock transient is in doc/plots/lock_tt.png. doc/plots/lock_ss.png shows the ss run, which did not lock. The ss loop run met every lock condition but the code, which ended 0.532 codes above its calibration and was still climbing at the tracking gain, because the loop settles where the detector flips (about -1 to -1.5 ps at ss) and the ss ring moves only 2.5 ps a code. The ff loop run reached the tracking gain at cycle 31 with its code 0.03 to 0.13 below the calibration, but `signoff sim` stopped it at its 90-minute limit at cycle 42 on a machine running eight simulations, so it printed nothing. doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png show the bands of the present ring, drawn by benches/plot_tuning.py, as `make plots` draws them, from the tuning tables of a sign-off run of `.ci/run` on 2026-12-22.

## Running

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop at tt in the two-run form, a settling run on the model and ten cycles on transistors, printing its figures (CORNER=ss or ff for the others) |
| `make loop-full` | the whole closed loop on transistors at one corner, 55 to 100 CPU minutes, outside CI |
| `make test` | what CI runs: builds the logic, runs the unit tests, then `signoff run signoff/liemdll.toml` whole, then prints signoff/pending |
| `make tuning`, `make prescaler`, `make divider`, `make mismatch`, `make standby` | one bench at one corner (CORNER=tt by default) |
| `make behavioural` | the closed loop with behavioural blocks and the real logic in co-simulation |
| `make plots` | the tuning and lock plots from the last sign-off run's tables |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the corners of signoff/liemdll.limits.toml and holds every figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. .ci/run installs the Python packages, checks for ngspice, Icarus Verilog, Verilator and signoff, and calls `make test`.

## Closed-loop bench

The whole loop on transistors takes 55 to 100 CPU minutes a corner, over the 30 minutes after which the specification lets two runs serve in its place. The loop bench (benches/loop.py) therefore runs in the two-run form. The whole transistor run stays as `make loop-full`, outside CI, and its results are recorded below.

The bench first measures the blocks it needs at the corner. Free-running runs of bias, DAC, ring and its loads choose the band by the plan's rule (the slowest band above 5.0 GHz at code 112) and estimate the code for 5.0 GHz. Two runs of the whole transistor loop with the integrator frozen, 2 and 4 codes above that estimate and run at once, give the injected-edge error against code. The calibrated lock code is where the line through them crosses zero, and its slope is the code gain of the injected ring. Each run lasts 36 reference cycles and is read over its last four. A run timed by the select is no point, and the upper one must be early. If the select timed the lower one, a second trial runs half a code fast of the lock code that the upper one predicts, and if the upper one is not early it moves up 4 codes, at most twice. The settled filter voltages of the two runs give the filter preset at the lock code.

| run | blocks | start | length | figures |
|---|---|---|---|---|
| settling run (model) | behavioural ring at 5.0 GHz at the calibrated code with the calibration's code gain, behavioural DAC filter, divider and detector, the real logic | 2 codes fast of the calibrated code at 1 code a decision, the reference 40 ps late at the first framed injection | 96 reference cycles | model_locked, model_worst_error_ps, model_code_offset, model_tracking_cycle, model_settle_cycles |
| ten cycles (schematic) | every analog block as transistors, the real logic | the calibrated code and filter preset at the tracking gain, the reference 40 ps late at the first framed injection, the integrator held for 24 injected cycles | 10 injected cycles with the integrator live | count_errors, right_corrections, wrong_corrections, worst_error_ps, select_margin_ps, code_offset, and in lock ref_spur_dbc, duty_min_pct, duty_max_pct, power_mw |

The settling run counts as locked when, over its last 16 reference cycles, no miss is reported, the select rises before the reference on every injected edge, every injected-edge error is within 5 ps, the gain is the tracking gain and the code is within half a code of the calibrated lock code. The transistor run holds its integrator for 24 injected cycles, because the held ring leaves the filter nodes about 3 mV off their running values and they take some 20 cycles to return (doc/notes/loop-two-run-form.md). Of the ten cycles that follow, the first eight are held to the same lock checks as the settling run, the reference moves 20 ps later at the ninth, and the decision and integrator step that follow must have the sign of the error wherever it lies beyond 10 ps. Every one of the ten must hold 20 rising output edges between two injected edges. The bench prints locked = 1 only when both runs pass, and the spur, duty and power, over the eight cycles in lock, only then. It writes loop_cycles.csv (error, select margin, decision, miss, gain and codes of each transistor cycle, the held ones first) and settling_cycles.csv, and prints cpu_minutes.

The model's detector has no offset. The transistor detector's systematic offset, which held the whole transistor run at ss half a code from the calibrated code, enters neither run (signoff/pending, plan:systematic-offset).

Every analog block in the transistor runs is transistors. The logic (rtl/) runs in ngspice through d_cosim with Icarus Verilog behind a transistor clock buffer on ref_r and a transistor gate on each of early, miss and div_out. The bench-only freeze and trace sit in the wrapper benches/liemdll_cosim.sv.

The whole transistor run (`make loop-full CORNER=C`) presets band and filter nodes, starts 2 codes fast of the calibrated code at 1 code a decision, holds the ring with sel high, releases it on a falling reference edge, moves the reference 40 ps late at the first framed injection, and runs until the gain has reached the tracking gain of 2^-6 code and 18 cycles more. It is judged by the lock checks above over its last 16 cycles.

Whole transistor runs of the present ring, recorded outside CI (schematic). They ran as the loop bench before the two-run form, whose whole run is now `make loop-full`. Its calibration then placed the second trial half a code fast of the first trial's prediction rather than running a pair at once.

| corner | locked | worst error of the last 16 cycles (ps) | code less calibration | spur (dBc) | duty in lock (%) | power (mW) | CPU minutes | run |
|---|---|---|---|---|---|---|---|---|
| tt | 1 | -2.63 | 0.157 | -28.01 | 50.26 to 53.11 | 1.652 | 69.7 | `signoff sim signoff/liemdll.toml loop --corner tt`, 2026-12-22 |
| ss | 0 | -1.48 | 0.532 | | | | 54.8 | the same at ss, 2026-12-22; the code check alone failed |
| ff | 1 | -4.44 | -0.171 | -31.67 | 49.90 to 52.54 | 2.436 | 82.85 | the same at ff on commit 76beb24, 2026-12-22 and 23; the lock run stopped on its time step once and ran again at reltol 5e-4 |

At ss the code ended 0.532 codes above its calibration and was still climbing at the tracking gain, because the loop settles where the detector flips (about -1 to -1.5 ps at ss) and the ss ring moves only 2.5 ps a code. The calibration pair of the two-run form puts the ss lock code at 111.388 where the earlier calibration put it at 111.034, since the error against code is not a straight line there, and the whole run has not been repeated with it.

## Layout

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; circuits/README.md gives the conventions (wire loads, junction areas, ports) |
| rtl/ | the loop logic: integrator with gain schedule, delta-sigma modulator and control top |
| benches/ | bench scripts, the co-simulation wrapper, the behavioural loop and the plot generators |
| sim/ | ngspice runner and the measurements (edges, frequency, duty, spur, power, lock) |
| model/ | the random-jitter budget: charge-kick sensitivities, frozen-bias .noise and the injection shaping (doc/notes/noise-budget.md) |
| tests/ | unit tests of the measurements and the logic, test cases and planted faults |
| doc/ | the design review, design notes and failure notes, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
