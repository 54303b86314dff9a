#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_codes.py  codes against input of one ramp run
# ------------------------------------------------------------------------------

import csv
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(folder, output, title=None):
    rows = list(csv.DictReader(open(pathlib.Path(folder) / "codes.csv")))
    if not rows:
        raise SystemExit(f"{folder}/codes.csv holds no conversion")
    inputs = np.array([float(row["input_v"]) for row in rows])
    codes = np.array([float(row["code"]) for row in rows])
    gain, offset = np.polyfit(inputs, codes, 1)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6, 5), sharex=True, gridspec_kw={"height_ratios": [2, 1]})
    upper.plot(inputs, codes, "o", markersize=4, label="output code")
    upper.plot(inputs, gain * inputs + offset, "-", linewidth=0.8, label=f"best fit, full scale {512 / gain:.4f} V")
    upper.set_ylabel("code")
    upper.legend(loc="upper left", fontsize=8)
    upper.grid(alpha=0.3)
    lower.plot(inputs, codes - (gain * inputs + offset), "o-", markersize=3)
    lower.axhline(2, color="red", linewidth=0.6)
    lower.axhline(-2, color="red", linewidth=0.6)
    lower.set_ylabel("error (LSB)")
    lower.set_xlabel("differential input (V)")
    lower.grid(alpha=0.3)
    figure.suptitle(title or pathlib.Path(folder).name, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_codes.py RUN_FOLDER OUTPUT.png [TITLE]")
    main(*sys.argv[1:])
