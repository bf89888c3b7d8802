# liemdll

liemdll is a multiplying delay-locked loop for the clock generator of a system on chip with power-gated islands. It multiplies a 250 MHz reference by an integer N from 12 to 20 and delivers 3.0 to 5.0 GHz. A three-stage ring of an injection mux and two current-starved inverters has its Nth edge replaced by the reference edge every reference cycle. The select that frames that edge comes from a pulse-swallow divider, an E-TSPC 4/5 dual-modulus prescaler followed by P and S counters (N = 4P + S). A bang-bang detector compares the ring's own edge with the reference at the two mux pins, and a digital integrator with a scheduled gain and a second-order delta-sigma modulator tunes the ring through a 7-bit current DAC, a 3-bit band bank setting the range. The design is pre-layout, on the ASAP7 low-threshold FinFET models at 0.7 V ±5 % from -40 to 125 °C. Circuits are hand-written SPICE for ngspice, and the logic is SystemVerilog.

## Block diagram

```
 ref --[refbuf]--ref_r--[refgate: NAND with sel]--[replica starved stage + band bank]--ref_g--+
                   |                                                                         |
                   |                        +---- fb ----------------------------------+     v
                   |                        |                                          +--[inj_mux]--n1--[starved_inv]--n2--[starved_inv]--fb
                   |                        |                                                 ^ sel, selb   |  [band_bank]       [band_bank]
                   |                 [pdbuf]  [pdbuf] <- ref_g                                 |            |
                   |                     \    /                                            [retime] <- n1, tc, ref_r --> miss
                   |                     [bbpd] --> early                                      ^ tc         |
                   v                                                                           |            +--[outbuf]--> clk_out (20 fF)
             liemdll_ctrl (clock ref_r) <-- early, miss, div_out                              |            |
               code[6:0] --> [idac] --vn, vp--> starved stages      [bias] --nbias--> [idac]   |            +--[clkbuf]--[prescaler 4/5]--[swallow P, S]--> tc, div_out
               band[2:0], p, s, relock, hold
```

The reference is gated by sel before the replica stage, so that the replica, loaded like the ring's own fb node, drives the mux pin. The detector takes clock and data from the two mux pins through identical buffers.

## Results

Every figure is from the schematic (no layout is drawn) and was printed by its bench in the sign-off run of `make test` (`signoff run signoff/liemdll.toml`) from a fresh clone. `signoff sim signoff/liemdll.toml BENCH --corner CORNER` prints the same figures for one bench and corner. The lock criterion and the loop bench are described below.

| figure | limit | tt | ss | ff | bench |
|---|---|---|---|---|---|
| lowest frequency (GHz) | at most 3.0 | 1.86 | 1.54 | 2.52 | tuning |
| highest frequency (GHz) | at least 5.0 | 7.44 | 5.66 | 9.59 | tuning |
| least band overlap (% of a span) | at least 10 | 52.8 | 42.6 | 53.7 | tuning |
| free-running duty into 20 fF, 3.0 to 5.0 GHz (%) | 45 to 55 | 49.3 to 52.7 | 49.2 to 52.5 | 49.7 to 52.1 | tuning |
| drift at a fixed code over 20 °C (codes) | budget 8 | 3.65 | 2.52 | 4.08 | tuning |
| period shift with the reference level, sel low (ps) | budget 0.3 | 0.016 | 0.044 | 0.016 | tuning |
| prescaler highest input frequency (GHz) | at least 5.0 | 28.5 | 20.1 | 34.6 | prescaler |
| wrong division ratios, N = 12 to 20 and ring-clocked | 0 | 0 | 0 | 0 | divider |
| select margin at 5 GHz (ps) | budget 15 | 0.0 | -19.8 | 8.1 | divider |
| detector offset with no mismatch (ps) | budget 0.3 | -0.65 | -0.59 | 0.68 | mismatch |
| static phase error, mean plus 3 sigma (ps) | at most 2 | 10.9 | 11.6 | 10.4 | mismatch |
| closed loop locked at 5.0 GHz | 1 | 1 | no figure | no figure | loop |
| reference spur at 5.0 GHz (dBc) | at most -30 | -35.9 | | | loop |
| locked duty into 20 fF (%) | 45 to 55 | 49.8 to 51.1 | | | loop |
| supply power at 5.0 GHz (mW) | at most 6 | 0.37 | | | loop |

At tt the loop settled at code 95.29 in band 3 (preset 95.24). At ss and ff the loop bench stops before the lock run, so it prints no loop figure there (see below). Figures that miss a limit are listed in signoff/pending with their reasons. doc/plots/tuning_tt.png shows the eight bands at tt and doc/plots/lock_tt.png the lock transient of the sign-off run at tt, both drawn from the benches' own output files (`python3 -m benches.plot_tuning` and `python3 -m benches.plot_loop`).

## Running

| command | what it does |
|---|---|
| `make loop` | the main job: the closed loop on transistors at tt, printing its figures (CORNER=ss or ff for the others) |
| `make test` | what CI runs: builds the logic, runs the unit tests, then `signoff run signoff/liemdll.toml` whole, then prints signoff/pending |
| `make tuning`, `make prescaler`, `make divider`, `make mismatch` | one bench at one corner (CORNER=tt by default) |
| `make behavioural` | the closed loop with behavioural blocks and the real logic in co-simulation |

`signoff` is the project's sign-off tool and must be installed. It runs the benches at the corners of signoff/liemdll.limits.toml and holds every figure to the specification. Only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which CI prints. .ci/run installs the Python packages, checks for ngspice, Icarus Verilog, Verilator and signoff, and calls `make test`.

## Closed-loop bench

benches/loop.py (bench loop) measures the blocks it needs at the corner before the loop runs. Free-running runs of bias, DAC, ring and its loads choose the band and estimate the code for 5.0 GHz. Two runs of the whole transistor loop with the integrator frozen give the injected-edge error against code, the first a few codes above the estimate where the ring must be early, the second half a code above the lock point that the first predicts, and the lock code is where the line through them crosses zero. Those runs also give the filter node voltages of a running ring. The lock run then presets band, code and filter nodes, holds the ring with sel high for two reference cycles, releases it on a reference edge, moves the reference 25 ps late five cycles later, and runs 16 cycles to settle and 16 to measure. Every analog block is transistors, and the logic (rtl/) runs in ngspice through d_cosim with Icarus Verilog. The deck starts from the operating point of the held loop and integrates with Gear's method (doc/notes/loop-operating-point.md, doc/notes/loop-trap-timestep.md).

The loop counts as locked when, over the last 16 reference cycles, every injected-edge error (the ring's own fb edge less the ref_g edge at the mux pins) is within 5 ps, both decisions occur with no run of more than 8 equal ones, and the integrator code spans at most 2 codes. The spur is the larger reference sideband of clk_out against the carrier over those 16 cycles, the duty is the worst cycle of clk_out, and the power is the mean supply power of the IP over the same window. The bench also prints settle_cycles, final_code, preset_code and cpu_minutes.

CPU minutes are those of the loop bench in the sign-off run of `make test` from a fresh clone (schematic).

| corner | CPU minutes | note |
|---|---|---|
| tt | 19.4 | locked; free-running runs, two calibration runs of 18 cycles and the lock run of 39 cycles |
| ss | about 11 until it stopped | the calibration runs gave the same error at two codes, because the select opens after the reference (select margin -19.8 ps) and the ring injects itself |
| ff | about 5 until it stopped | the first calibration run stopped on a time step of 5e-24 s at 28.6 ns |

A complete run at ss or ff is expected to take about as long as at tt, under 30 minutes, since it runs the same number of cycles; that has not been measured. A corner that needs more moves to the two-run form, in which the behavioural settling run of benches/loop_behavioural.py, fitted to that corner's block runs, settles the loop, and ten transistor cycles started in lock show the count and the sign of the correction.

## Layout

| folder | contents |
|---|---|
| circuits/ | one subcircuit a file; circuits/README.md gives the conventions (wire loads, junction areas, ports) |
| rtl/ | the loop logic: integrator with gain schedule, delta-sigma modulator, control top and co-simulation wrapper |
| benches/ | bench scripts, the behavioural loop and the plot generators |
| sim/ | ngspice runner and the measurements (edges, frequency, duty, spur, power, lock) |
| tests/ | unit tests of the measurements and the logic, test cases and planted faults |
| doc/ | the design review, design notes and failure notes, plots |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
