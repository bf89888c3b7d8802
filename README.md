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

Every figure is from the schematic (nothing is drawn). Each was printed by `signoff sim signoff/liemdll.toml BENCH --corner C` during the rework, on the circuits named in the last column, and the sign-off run of `make test` prints them all again for the landed design. "Previous ring" in the last column is the ring before the present one, with one band bank on n2 and one on fb, a single stage 2 and 6-fin band switches. The present ring, with stage 2 doubled and band switches six times wider, has so far been run on the tuning bench at every corner, the loop bench at tt, the standby bench at ss and ff and the prescaler bench at every corner, all on 2026-12-22, shown in the rows marked "present ring". The tt runs of tuning and loop were made on the commit that made the change, and the others on 1c21778 as `signoff sim signoff/liemdll.toml BENCH --corner C`. The prescaler bench does not include the ring, and its present-ring figures equal those of the sign-off run of the landed design. Figures that miss a limit stand in signoff/pending.

| figure | limit | tt | ss | ff | bench, circuits |
|---|---|---|---|---|---|
| lowest frequency (GHz), present ring | at most 3.0 | 1.438 | 1.185 | 1.839 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| highest frequency (GHz), present ring | at least 5.0 | 6.738 | 5.082 | 8.469 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| least band overlap (% of a span), present ring | at least 10 | 55.2 | 37.64 | 64.59 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| free-running duty, present ring (%) | 45 to 55 | 49.1 to 53.8 | 50.60 to 53.59 | 49.49 to 53.37 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| drift at a fixed code over 20 °C, present ring (codes) | budget 8 | 1.63 | 6.29 | 2.80 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| period shift with the reference toggling, sel low, present ring (ps) | budget 0.3 | 0.03 | 0.182 | 0.055 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| fb pin slope, worst of the points near 3 and 5 GHz, present ring (mV/ps) | target 25 | 8.61 | 8.37 | 8.69 | tuning, present ring; ss and ff from `signoff sim signoff/liemdll.toml tuning --corner ss` and `--corner ff` |
| lowest frequency (GHz) | at most 3.0 | 2.013 | 1.881 | 2.071 | tuning, previous ring |
| highest frequency (GHz) | at least 5.0 | 7.763 | 5.884 | 9.634 | tuning, previous ring |
| least band overlap (% of a span) | at least 10 | 58.8 | 36.5 | 68.9 | tuning, previous ring |
| free-running duty into 20 fF, 3.0 to 5.0 GHz (%) | 45 to 55 | 47.65 to 52.67 | 48.32 to 53.70 | 48.78 to 52.55 | tuning, previous ring |
| drift at a fixed code over 20 °C (codes) | budget 8 | 3.07 | 1.01 | 4.12 | tuning, previous ring |
| period shift with the reference toggling, sel low (ps) | budget 0.3 | 0.030 | 0.194 | 0.072 | tuning, previous ring |
| fb pin slope near 5 GHz and near 3 GHz (mV/ps) | target 25 | 16.4, 7.7 | 18.6, 7.1 | 16.5, 6.7 | tuning, previous ring |
| prescaler highest input frequency, modulus loop closed (GHz), present ring | at least 5.0 | 28.128 | 19.426 | 40.863 | prescaler, present ring; `signoff sim signoff/liemdll.toml prescaler --corner tt`, `ss` and `ff` |
| prescaler highest input frequency, modulus loop closed (GHz) | at least 5.0 | 28.1 | 19.4 | 40.9 | prescaler, sign-off run of the landed design |
| wrong division ratios, N = 12 to 20 and ring-clocked, present ring | 0 | 0 | 0 | 0 | divider, present ring |
| select margin at 5 GHz (ps), present ring | budget 15 | 37.7 | 29.9 | 47.4 | divider, present ring |
| wrong division ratios, N = 12 to 20 and ring-clocked | 0 | 0 | 0 | no figure, the bench stops at an operating point | divider, both banks on n2 |
| select margin at 5 GHz (ps) | budget 15 | 40.4 | 28.2 | 51.4 (select runs) | divider, both banks on n2 |
| static phase error, mean plus 3 sigma (ps), present ring | at most 2 | 6.170 | 12.977 | 6.137 | mismatch, present ring |
| detector offset, signed mean over 20 samples (ps), present ring | | -3.845 | -9.577 | +3.266 | mismatch, present ring |
| detector offset without mismatch, larger end (ps), present ring | budget 0.3 | -3.452 | -8.956 | +3.508 | mismatch, present ring |
| DAC step sigma and worst step over 20 seeds (LSB), present ring | 0.3, above 0 | 0.153, +0.49 | 0.143, +0.56 | 0.165, +0.43 | mismatch, present ring |
| static phase error, mean plus 3 sigma (ps) | at most 2 | 6.89 | | | mismatch, both banks on n2; the previous ring stopped the bench at every corner |
| DAC step sigma and worst step over 20 seeds (LSB) | 0.3, above 0 | 0.153, +0.49 | 0.143, +0.56 | 0.165, +0.43 | benches/dac.py, landed DAC |
| standby current (µA), present ring | stretch 10 | not run | 3.99 | 1.08 | standby, present ring; ss and ff from `signoff sim signoff/liemdll.toml standby --corner ss` and `--corner ff` |
| wake from standby (reference cycles), present ring | relock budget 4 | not run | 15 | 7 | standby, present ring; ss and ff from `signoff sim signoff/liemdll.toml standby --corner ss` and `--corner ff` |
| standby current (µA) | stretch 10 | 2.17 | 4.62 | 2.27 | standby; tt from the sign-off run of the landed design, ss and ff on the binary DAC and both banks on n2 |
| wake from standby (reference cycles) | relock budget 4 | 20 | 28 | 13 | standby, as the row above |
| closed loop locked at 5.0 GHz | 1 | 0 | not run | not run | loop, present ring |
| worst injected-edge error over the last 16 cycles (ps) | 5 | -2.94 | not run | not run | loop, present ring |

On the present ring the tt lock run reached the tracking gain at cycle 14 with no miss, every injection timed by the reference (least select margin 42.6 ps) and every error within 2.94 ps, but settled at code 91.30 against a calibrated 89.36, so it fails the code check alone. Its two calibration trials lay half a code apart, which made the calibrated code poor. No spur, duty or power figure is printed from an unlocked run. At ss the present ring reaches 5.0 GHz only near the top of band 0 (4.973 GHz at code 104, 5.082 GHz at code 127, tuning bench), against 5.884 GHz on the previous ring, and its drift over 20 °C there is 6.29 codes of the budget of 8. doc/plots/tuning_tt.png, tuning_ss.png and tuning_ff.png show the bands of the ring with both banks on n2, and doc/plots/lock_tt.png the unlocked tt lock run of the previous ring (`python3 -m benches.plot_loop TABLE PNG tt` on its loop_cycles.csv).

## Running

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at tt, printing its figures (CORNER=ss or ff for the others) |
| `make test` | what CI runs: builds the logic, runs the unit tests, then `signoff run signoff/liemdll.toml` whole, then prints signoff/pending |
| `make tuning`, `make prescaler`, `make divider`, `make mismatch`, `make standby` | one bench at one corner (CORNER=tt by default) |
| `make behavioural` | the closed loop with behavioural blocks and the real logic in co-simulation |
| `make plots` | the tuning and lock plots from the last sign-off run's tables |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the corners of signoff/liemdll.limits.toml and holds every figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. .ci/run installs the Python packages, checks for ngspice, Icarus Verilog, Verilator and signoff, and calls `make test`.

## Closed-loop bench

benches/loop.py (bench loop) measures the blocks it needs at the corner before the loop runs. Free-running runs of bias, DAC, ring and its loads choose the band by the plan's rule (the slowest band above 5.0 GHz at code 112) and estimate the code for 5.0 GHz. Two runs of the whole transistor loop with the integrator frozen, both on the fast side of lock, give the injected-edge error against code, and the calibrated lock code is where the line through them crosses zero. A first trial timed by the select, or not early, moves up 4 codes, at most three times. A second trial timed by the select stops the bench rather than give a false point. The lock run presets band and filter nodes, starts 2 codes fast of the calibrated code at 1 code a decision, holds the ring with sel high, releases it on a falling reference edge, moves the reference 40 ps late at the first framed injection, and runs until the gain has reached the tracking gain of 2^-6 code and 18 cycles more. Every analog block is transistors. The logic (rtl/) runs in ngspice through d_cosim with Icarus Verilog behind a transistor clock buffer on ref_r and a transistor gate on each of early, miss and div_out. The bench-only freeze and trace sit in the wrapper benches/liemdll_cosim.sv.

The loop counts as locked when, over the last 16 reference cycles, no miss is reported, the select reaches the mux before ref_g rises on every injected edge, every injected-edge error (the ring's own fb edge less the ref_g edge at the mux pins) is within 5 ps, the gain is the tracking gain and the code is within half a code of the calibrated lock code. The spur, duty and power are printed only from a locked run. The bench writes loop_cycles.csv (error, select margin, decision, miss, gain and codes of every cycle) and prints cpu_minutes.

CPU minutes of the loop bench (schematic, one process a corner):

| corner | CPU minutes | run |
|---|---|---|
| tt | 34.0 | present ring: lock run of 31 cycles after two calibration runs, not locked on the code check |
| tt | 48.4 | previous ring: lock run of 37 cycles after two calibration runs, not locked |
| ss | 14.5 until it stopped | previous ring, sign-off run: the first calibration trial, at code 114, was timed by the select |
| ff | 16.1 until it stopped | previous ring, sign-off run: the ring ran so slow in the loop that the calibration code came to 146, past the top of the band |

Both tt runs are over the 30 minutes after which the specification asks for two runs in place of one, the settling run with a behavioural ring and divider and ten transistor cycles started in lock. That form is not built.

## Layout

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; circuits/README.md gives the conventions (wire loads, junction areas, ports) |
| rtl/ | the loop logic: integrator with gain schedule, delta-sigma modulator and control top |
| benches/ | bench scripts, the co-simulation wrapper, the behavioural loop and the plot generators |
| sim/ | ngspice runner and the measurements (edges, frequency, duty, spur, power, lock) |
| tests/ | unit tests of the measurements and the logic, test cases and planted faults |
| doc/ | the design review, design notes and failure notes, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
