import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WINDOW_CYCLES = 16
FROZEN_CYCLES = 24
IN_LOCK_CYCLES = 8


def read_table(path, keys):
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"empty table {path}")
    missing = [key for key in keys if key not in rows[0]]
    if missing:
        raise SystemExit(f"{path} lacks " + ", ".join(missing))
    return {key: [float(row[key]) for row in rows] for key in keys}


def main(folder, image, corner):
    model = read_table(folder / "settling_cycles.csv", ("cycle", "error_ps", "code"))
    transistor = read_table(folder / "loop_cycles.csv", ("error_ps", "integrator_code", "select_margin_ps"))

    figure, axes = plt.subplots(2, 2, sharex="col", figsize=(8, 5.5), dpi=100)
    (model_error, transistor_error), (model_code, transistor_code) = axes

    # settling run on the model
    model_error.plot(model["cycle"], model["error_ps"], "o-", markersize=2)
    model_code.plot(model["cycle"], model["code"], "o-", markersize=2, color="tab:red")
    model_error.set_title("settling run (model)", fontsize=9)
    model_code.set_xlabel("reference cycle from the phase step")
    end = model["cycle"][-1]
    for axis in (model_error, model_code):
        axis.axvspan(end - WINDOW_CYCLES + 0.5, end + 0.5, color="grey", alpha=0.12)

    # ten cycles on transistors after the frozen ones
    cycles = range(1, len(transistor["error_ps"]) + 1)
    transistor_error.plot(cycles, transistor["error_ps"], "o-", markersize=3, label="injected-edge error")
    transistor_error.plot(cycles, transistor["select_margin_ps"], ".", markersize=3, color="tab:green",
                          label="select margin")
    transistor_code.plot(cycles, transistor["integrator_code"], "o-", markersize=3, color="tab:red")
    transistor_error.set_title("transistors (schematic), held, then ten live", fontsize=9)
    transistor_error.legend(fontsize=7, loc="upper right")
    transistor_code.set_xlabel("injected cycle")
    for axis in (transistor_error, transistor_code):
        axis.axvspan(FROZEN_CYCLES + 0.5, FROZEN_CYCLES + IN_LOCK_CYCLES + 0.5, color="grey", alpha=0.12)
        axis.axvline(FROZEN_CYCLES + 0.5, color="grey", linewidth=0.5)

    for axis in (model_error, transistor_error):
        axis.axhline(0, color="grey", linewidth=0.5)
        for limit in (-5, 5):
            axis.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
        axis.set_ylabel("ps")
    for axis in (model_code, transistor_code):
        axis.set_ylabel("integrator code")
    figure.suptitle(f"closed loop, N = 20, {corner}; shaded: lock window", fontsize=9)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m benches.plot_loop LOOP_FOLDER PNG CORNER")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
