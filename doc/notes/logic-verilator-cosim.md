# Verilator behind d_cosim

The logic runs in ngspice's d_cosim built by Verilator by default, and by Icarus Verilog with LOGIC_SIMULATOR=icarus (`benches/cosim.py`, `make behavioural LOGIC_SIMULATOR=icarus`).

## Failure with the stock build

`ngspice vlnggen -- --timing -f verilator.args liemdll_cosim.v` (ngspice 45, Verilator 5.046) built a library whose first transient stopped with `free(): double free detected in tcache 2`. The backtrace ends in `VL_FOPEN_NN`, the wrapper's `$fopen` of the trace. The shim that vlnggen compiles (verilator_shim.cpp in ngspice's scripts) holds its VerilatedContext in a `std::unique_ptr` local to `Cosim_setup`, so the context is destroyed when the setup returns while the model still refers to it. Any use of the context after that runs on freed memory: opening a file, reading `$time`, and with `--timing` the shim's own `contextp->time(next)` at every step. Two smaller points came up on the way. Verilator sets VM_TIMING only when the design holds a timing construct, and without one the link asks for a verilated_timing.o that was never built. vlnggen names its output after the first argument ending in .v, and with .sv sources alone it wrote a library called `.so`.

## Fix

The bench builds the wrapper with the same Verilator options that vlnggen passes (`--cc --build --timing`, position-independent code, the ngspice headers installed beside vlnggen) and links it into a shared library with its own d_cosim entry points, benches/liemdll_cosim_verilator.cpp, which keep the context as long as the model and free both in the cleanup that d_cosim calls. The wrapper has one delayed statement, so that Verilator builds its timing support and d_cosim advances the logic's time, which the trace reads. The shim reports every output bit at the first step and each change after it, and hands back the time of an output change inside a step as vtime.

## Check

`python3 -m benches.loop_behavioural` (behavioural blocks, logic in d_cosim, 12 held edges and 56 after the release) printed locked = 1, final_code = 60.2656, settle_cycles = 4 with Verilator and locked = 1, final_code = 60.2969, settle_cycles = 4 with Icarus. The two cycle logs are the same in every decision and code up to cycle 40, with errors within 0.03 ps. At cycle 41 the error was -0.010 ps under Icarus and -0.072 ps under Verilator, the detector decided differently, and the runs went separate ways from there, both locked. tests/test_logic.py builds the logic with each simulator and runs the code-order check in ngspice with each.
