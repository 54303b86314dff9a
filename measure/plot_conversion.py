#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_conversion.py  waveforms of one conversion of a ramp run
# ------------------------------------------------------------------------------

import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).parent))
import ramp  # noqa: E402


def main(folder, output, index, title=None):
    record = ramp.read_record(pathlib.Path(folder) / "ramp.txt")
    time = record["time"]
    clock = ramp.signal(record, "clks")
    half = clock.max() / 2
    falls = ramp.crossings(time, clock, half, rising=False)
    start = falls[index]
    window = (time > start - 55e-9) & (time < start + 152e-9)
    shown = (time[window] - start) * 1e9

    figure, axes = plt.subplots(4, 1, figsize=(7, 7), sharex=True, gridspec_kw={"height_ratios": [2, 1.2, 1.2, 1]})
    axes[0].plot(shown, ramp.signal(record, "topp")[window], label="topp")
    axes[0].plot(shown, ramp.signal(record, "topn")[window], label="topn")
    axes[0].set_ylabel("top plates (V)")
    for name, axis in (("clks", 1), ("clka", 1), ("clkb", 1), ("written", 2), ("done", 2), ("eoc", 2)):
        axes[axis].plot(shown, ramp.signal(record, name)[window], label=name)
    axes[1].set_ylabel("clocks (V)")
    axes[2].set_ylabel("control (V)")
    difference = (ramp.signal(record, "topp") - ramp.signal(record, "topn"))[window]
    axes[3].plot(shown, difference * 1e3)
    axes[3].set_ylim(-80, 80)
    axes[3].set_ylabel("topp - topn (mV)")
    axes[3].set_xlabel("time from clks falling (ns)")
    for axis in axes:
        axis.grid(alpha=0.3)
        if axis.get_legend_handles_labels()[0]:
            axis.legend(loc="upper right", fontsize=7, ncol=3)
    figure.suptitle(f"{title or pathlib.Path(folder).name}, conversion {index}", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4, 5):
        raise SystemExit("usage: plot_conversion.py RUN_FOLDER OUTPUT.png [INDEX [TITLE]]")
    main(sys.argv[1], sys.argv[2], int(sys.argv[3]) if len(sys.argv) >= 4 else 20,
         sys.argv[4] if len(sys.argv) == 5 else None)
