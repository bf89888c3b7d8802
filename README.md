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

No gate stands in the reference path. The mux's reference branch, cut at both rails by sel and selb, is the gate, so the select reaches the mux two stage delays less its own clock-to-output delay before the reference. refbuf ends in a replica of the third ring stage, so ref_g has the edge of fb. Both band banks load n2 and the third stage is three copies of the starved inverter, to steepen the mux pins. The DAC is segmented into seven thermometer segments of 16 units and four binary bits, each one stack of sixteen series devices. In standby the ring is stopped with sel high and its starving off, the replica is starved off, the divider and retime are held in reset with the clock buffer's input gated, and the bias and DAC are off.

## Results

RESULTS_TABLE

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

benches/loop.py (bench loop) measures the blocks it needs at the corner before the loop runs. Free-running runs of bias, DAC, ring and its loads choose the band and estimate the code for 5.0 GHz, and a free-running run of the whole loop deck corrects that estimate. Two runs of the whole transistor loop with the integrator frozen, both on the fast side of lock, give the injected-edge error against code, and the calibrated lock code is where the line through them crosses zero. A run timed by the select stops the bench rather than give a false point. The lock run presets band and filter nodes, starts 2 codes fast of the calibrated code at 1 code a decision, holds the ring with sel high, releases it on a falling reference edge, moves the reference 40 ps late at the first framed injection, and runs until the gain has reached the tracking gain of 2^-6 code and 18 cycles more. Every analog block is transistors. The logic (rtl/) runs in ngspice through d_cosim with Icarus Verilog behind a transistor clock buffer on ref_r and a transistor gate on each of early, miss and div_out. The bench-only freeze and trace sit in the wrapper benches/liemdll_cosim.sv.

The loop counts as locked when, over the last 16 reference cycles, no miss is reported, the select reaches the mux before ref_g rises on every injected edge, every injected-edge error (the ring's own fb edge less the ref_g edge at the mux pins) is within 5 ps, the gain is the tracking gain and the code is within half a code of the calibrated lock code. The spur, duty and power are printed only from a locked run. The bench writes loop_cycles.csv (error, select margin, decision, miss, gain and codes of every cycle) and prints cpu_minutes.

LOOP_TABLE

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
