# Control logic and behavioural loop

## Logic

liemdll_ctrl is clocked by the conditioned reference ref_r, its APB port included. The README's section on the logic gives its sequence and registers. From the handoff it holds the divider and retime in reset for two cycles, releases them on a falling reference edge, and then runs the integrator and the modulator. The bang-bang decision for reference edge k settles a few tens of picoseconds after ref_g rises, so it is sampled at edge k+1. The decision sampled at the first edge after the release belongs to the edge that released the ring, which was not a framed injection, and the integrator ignores it.

| port | direction | function |
|---|---|---|
| clk | in | ref_r through a clock buffer |
| rst_n | in | asynchronous reset, active low |
| standby | in | standby request of the island's power manager |
| early | in | detector decision: the ring's own edge came before the reference |
| miss | in | the reference was already high when the select opened |
| div_out | in | divider output, counted in its own clock domain |
| psel, penable, pwrite, paddr[5:0], pwdata[31:0] | in | APB |
| prdata[31:0], pready, pslverr | out | APB |
| code[6:0] | out | DAC code from the modulator |
| band[2:0], p[2:0], s[1:0] | out | band and divider setting |
| inj_en | out | injection enable, from the handoff on |
| relock | out | filter bypass, high in the bias start and calibration and while the step is a quarter code or more (gain index 5 or lower) |
| run | out | divider and retime reset release, on a falling reference edge |
| sleep | out | standby of bias, DAC, ring and replica |
| lock | out | lock status |

The integrator (liemdll_integrator) keeps a 15-bit code, 7 integer and 8 fractional bits, and saturates at 0 and at 127 with all fraction bits set. A late decision raises the code and an early one lowers it. A miss counts as late. The step is 2^(3 - g) codes for gain index g, from 8 codes at index 0 to the tracking gain of 2^-6 code at index 9. The index rises by one at every reversal of the decision and stops at 9. The first decision after a preset is never a reversal. A load input sets code and gain index, and both reset to 0.

The modulator (liemdll_dsm) is a second-order error-feedback modulator at the reference rate. Its output stays within two codes of its input and is clipped to 0 and 127. It takes the integrator's next code, so the DAC code moves at the same edge that samples the decision. Its enable input turns it off, and then its output is the input rounded to the nearest code with the error registers cleared. It runs only in the handoff and in tracking.

While the step is a quarter code or more (gain index 0 to 5), the modulator is off, relock bypasses the filter resistor, and the integrator acts only on every second decision. The decision read at the edge after a code change was made by the ring on the old code, and taking it would step twice. From gain index 6 on, every decision counts and the modulator runs. tests/rtl/liemdll_logic_tb.sv checks the skipped decisions, the rounded DAC code and the bypass at each coarse gain, and fails if either rule is taken out.

## Co-simulation

benches/cosim.py holds the set-up that the transistor bench can reuse. `compile_logic(folder, parameters, trace, simulator)` builds the files of rtl/ (cosim.SOURCES) and the bench wrapper benches/liemdll_cosim.sv with the wrapper's parameters, by Verilator into a shared library (the default, see logic-verilator-cosim.md) or by Icarus into a vvp file (`simulator="icarus"` or LOGIC_SIMULATOR=icarus). The bench-only controls live in the wrapper, never in rtl/. After reset the wrapper writes DIVIDER, OVERRIDE and TIMING and then CONTROL with enable and override, so the logic starts the bias, hands off and tracks at the preset band, code and gain. The writes, the sequencer's start and the handoff take 11 rising edges and the wake count fills the rest of HOLD_CYCLES (12 to 266), so run rises on the falling edge after rising edge HOLD_CYCLES from the reset release. Until the handoff raises inj_en the wrapper shows the deck the held levels of the old preset logic: the preset code, rounded before the first edge and then dithered by a modulator of its own below a quarter code a decision, band, P and S, relock at gain index 5 or lower, run low and inj_en low, so that the writes and the logic's sleep and bias start never reach the DAC and its filter. FREEZE holds the integrator by a hierarchical force on its enable, TRACE names the trace file, and done rises once the gain has been at the tracking gain for DONE_CYCLES edges, so the bench can stop the run there. rtl/ alone lints clean under `verilator --lint-only -Wall`. `logic_lines(compiled, vdd, nodes)` returns the SPICE lines: the d_cosim model (the library, or simulation="ivlng" with the vvp file, 10 ps output delay), the instance and its adc_bridge and dac_bridge with 10 ps edges, thresholds at vdd/2. The wrapper liemdll_cosim has one input and one output vector, most significant bit first:

| vector | bits |
|---|---|
| input | ref_r rst_n early miss div_out |
| output | code6 … code0 band2 band1 band0 p2 p1 p0 s1 s0 relock run hold inj_en done |

`check_log(log)` must be called on the ngspice log, because ngspice runs on without the logic when vvp fails. With a trace file the wrapper writes one line at every rising edge of ref_r: the inputs as sampled, the integrator code and gain index before the edge updates them (zero until the override is loaded), the DAC code, relock, run and inj_en as the deck sees them, and whether the integrator acts on the decision at that edge (decide).

## Behavioural loop

benches/loop_behavioural.py closes the loop at N = 20 from a 250 MHz reference with the real logic in d_cosim. The analog blocks are behavioural subcircuits written by Python functions, whose parameters (the Blocks class) are the ones a fit to block benches would set.

| subcircuit | model |
|---|---|
| ring_model | cycle count integrating f = f0 (1 + 0.0017 (code − 60.3)) with f0 = 5.0 GHz. A track and hold restarts the count at each rising edge of ref_g, and the output stalls low a quarter cycle before the Nth edge until the reference replaces it. |
| dac_model | binary DAC of 4 mV a code into a 15.9 kΩ and 1 pF filter (10 MHz), scaled by res_factor and cap_factor, with a bypass switch driven by relock |
| refgate_model | ref_g = ref_r AND sel |
| divider_model | one-hot count of ring edges with a 15 ps delay. sel opens on the falling edge after edge N−1 and closes on the injected edge, and a flop on the rising select reports a miss. |
| detector_model | flop with a 20 ps delay, clocked by ref_g, that samples whether the ring's free-running Nth edge has passed |

The reference has 10 ps edges through 50 Ω. The logic releases the ring on the falling edge after the twelfth rising edge, and the reference steps 25 ps late at the fourth edge after the release. The preset is code 60.5 at gain index 9 with the filter node at the same code, and the run lasts 67 reference cycles, 56 edges after the release. The time step is at most 5 ps, and 0.25 ps within 50 ps of every reference edge, which sets the detector's resolution. Gear integration damps the track and hold nodes.

The error of a cycle is the ring's free-running Nth edge less the reference edge, (N − n)/f, where n is the number of ring cycles counted between two injections. It is negative when the ring's edge came first. The loop counts as locked when, over the last 16 cycles, every error is within 3 ps, both decisions appear with no run longer than 8, and the integer part of the integrator code spans at most 2. settle_cycles is the first cycle after the release from which every error stays within 3 ps. The bench prints locked, final_code, settle_cycles (only if settled) and cpu_seconds, and writes loop_behavioural_cycles.csv (cycle, decision, code, gain index, error in ps) to $SIGNOFF_DIR or build/loop_behavioural/. `--gain` and `--cycles` change the initial gain index and the length of the run.

The divider model releases its hold at the first rising reference edge after run rises, as the retime block does, and run leaves the logic on a falling edge (logic-release-edge.md). The default run (behavioural model, logic in d_cosim) prints locked = 1, final_code = 60.2656, settle_cycles = 4 and about 18 CPU seconds with Verilator, compilation included, and locked = 1, final_code = 60.2969, settle_cycles = 4 and about 13 CPU seconds with Icarus. Before the logic took its presets through the registers, with four held cycles, the same run printed the Icarus figures. The decisions and codes of its first 14 cycles are the same now and the errors of its first ten differ by up to 0.92 ps, because the logic's modulator starts at the handoff and no longer runs from reset. The gain schedule from index 0 is slower, see logic-gain-schedule.md.
