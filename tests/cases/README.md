# Test cases

tuning_tt.csv, tuning_ss.csv and tuning_ff.csv are the tuning bench's tables (schematic) from the sign-off run of CI on commit 691168d, 2026-12-23, copied unchanged. The model's corner includes in model/ are generated from them.
