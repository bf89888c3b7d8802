# Test cases

tuning_tt.csv, tuning_ss.csv and tuning_ff.csv are the tuning bench's tables (schematic) from `signoff sim signoff/liemdll.toml tuning --corner C` on the circuits of commit 4e64a0e, 2026-12-23, copied unchanged. The model's corner includes in model/ are generated from them.
