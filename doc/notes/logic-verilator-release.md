# Integrator freeze under Verilator

The loop bench's transistor run holds the integrator for its first 24 injected cycles and then checks, from the logic's trace, that it decided in every cycle from the 25th on. In the sign-off run of `.ci/run` on 2026-12-23 (schematic) the check stopped the bench at tt, ss and ff with "the integrator ran at cycles [26, ..., 34], not from cycle 25", the first run with the logic built by Verilator for d_cosim.

The wrapper held the integrator by forcing its enable net low and released the net on a falling reference edge. Icarus Verilog shows a released net at once, so the next rising edge took a decision. Verilator shows a released net only when the net's own driver next changes, which came one reference edge later, so the integrator was held 25 cycles.

The wrapper now forces the sequencer's settled flop instead. A released flop keeps its forced value until its next clock edge in both simulators, so it is let go one edge earlier and the first decision falls on the same edge as before. tests/rtl/liemdll_freeze_tb.sv, run by tests/test_logic.py under both simulators, checks that the first decision comes 27 edges after the edge that raised run, and it fails with the old wrapper under Verilator.
