import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

WINDOW_CYCLES = 16


def main(table, image, corner):
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"empty loop table {table}")
    cycles = range(1, len(rows) + 1)
    column = {key: [float(row[key]) for row in rows] for key in ("error_ps", "integrator_code", "gain",
                                                                 "select_margin_ps")}

    figure, axes = plt.subplots(3, 1, sharex=True, figsize=(6.5, 6), dpi=100)
    errors, codes, gains = axes
    errors.plot(cycles, column["error_ps"], "o-", markersize=3, label="injected-edge error")
    errors.plot(cycles, column["select_margin_ps"], ".", markersize=3, color="tab:green", label="select margin")
    errors.axhline(0, color="grey", linewidth=0.5)
    for limit in (-5, 5):
        errors.axhline(limit, color="grey", linewidth=0.5, linestyle="--")
    errors.set_ylabel("ps")
    errors.legend(fontsize=7, loc="lower right")
    codes.plot(cycles, column["integrator_code"], "o-", markersize=3, color="tab:red")
    codes.set_ylabel("integrator code")
    gains.step(cycles, column["gain"], where="mid", color="tab:purple")
    gains.set_ylabel("gain index")
    gains.set_xlabel("reference cycle of the lock run")
    title = f"closed loop on transistors (schematic), N = 20\n{corner}"
    if len(rows) >= WINDOW_CYCLES:
        for axis in axes:
            axis.axvspan(len(rows) - WINDOW_CYCLES + 0.5, len(rows) + 0.5, color="grey", alpha=0.12)
        title += "; shaded: lock window"
    errors.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        raise SystemExit("usage: python3 -m benches.plot_loop LOOP_CYCLES_CSV PNG CORNER")
    main(Path(sys.argv[1]), Path(sys.argv[2]), sys.argv[3])
