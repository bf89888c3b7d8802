# Test cases

tuning_tt.csv, tuning_ss.csv and tuning_ff.csv are the tuning bench's tables (schematic) from `signoff sim signoff/liemdll.toml tuning --corner C` on the circuits of commit 4e64a0e, 2026-12-23, copied unchanged. The model's corner includes in model/ are generated from them.

loop_cycles_tt.csv, loop_cycles_ss.csv and loop_cycles_ff.csv are the loop bench's loop_cycles.csv of its transistor run (schematic), tt and ss from the sign-off run of `.ci/run` on commit 022ca75 and ff from `signoff sim signoff/liemdll.toml loop --corner ff` on commit b91086a, 2026-12-24, with a first line naming the run. loop_agreement_C.csv holds the figures that the same run's model step run took (read back from its include and the model's build parameters), the free ring's frequencies at the codes on each side of the lock code (its blocks/ring_bB_cK runs) and the model_error_pct it printed. tests/test_loop_agreement.py runs the model against them.
