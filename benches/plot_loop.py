import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def main(table, image):
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise SystemExit(f"empty loop table {table}")
    cycles = range(len(rows))
    errors = [float(row["error_ps"]) for row in rows]
    codes = [float(row["integrator_code"]) for row in rows]

    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(6, 4.5), dpi=100)
    top.plot(cycles, errors, "o-", markersize=3)
    top.axhline(0, color="grey", linewidth=0.5)
    top.set_ylabel("injected-edge error (ps)")
    bottom.plot(cycles, codes, "o-", markersize=3, color="tab:red")
    bottom.set_ylabel("integrator code")
    bottom.set_xlabel("reference cycle after release")
    top.set_title("closed loop on transistors, tt, N = 20")
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: python3 -m benches.plot_loop LOOP_CYCLES_CSV PNG")
    main(Path(sys.argv[1]), Path(sys.argv[2]))
