#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  spectrum and histogram linearity of one model run
# ------------------------------------------------------------------------------

import argparse
import pathlib
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import linearity  # noqa: E402
import spectrum   # noqa: E402

RATE_MHZ = 5.0


def plot_spectrum(codes, cycles, title, output):
    results = spectrum.analyse(codes, cycles)
    count = len(codes)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    frequency = np.arange(len(power)) * RATE_MHZ / count
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])

    figure, axes = plt.subplots(figsize=(6, 3.4))
    axes.plot(frequency[1:], level[1:], linewidth=0.5)
    axes.set_ylim(-130, 5)
    axes.set_xlim(0, RATE_MHZ / 2)
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("power (dBc)")
    axes.grid(alpha=0.3)
    axes.text(0.02, 0.04, f"SNDR {results['sndr_db']:.2f} dB, SFDR {results['sfdr_db']:.1f} dB, "
              f"ENOB {results['enob_bits']:.2f} bits, {count} samples", transform=axes.transAxes, fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def plot_linearity(codes, title, output):
    results = linearity.analyse(codes)
    figure, (upper, middle, lower) = plt.subplots(3, 1, figsize=(6, 6), sharex=True)
    upper.plot(np.arange(len(results["hits"])), results["hits"], linewidth=0.5)
    upper.set_ylim(0, 1.5 * results["hits"][1:-1].max())
    upper.set_ylabel("hits (end codes clipped)")
    middle.plot(np.arange(1, len(results["dnl"]) + 1), results["dnl"], linewidth=0.5)
    middle.set_ylabel("DNL (LSB)")
    lower.plot(np.arange(1, len(results["inl"]) + 1), results["inl"], linewidth=0.5)
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("code")
    for axes in (upper, middle, lower):
        axes.grid(alpha=0.3)
    middle.text(0.02, 0.06, f"worst {results['dnl_lsb']:.2f} LSB at code {results['dnl_code']}",
                transform=middle.transAxes, fontsize=8)
    lower.text(0.02, 0.06, f"worst {results['inl_lsb']:.2f} LSB at code {results['inl_code']}, "
               f"{len(codes)} samples", transform=lower.transAxes, fontsize=8)
    figure.suptitle(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=90)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Spectrum and histogram linearity of a model run.")
    parser.add_argument("folder", help="folder of benches/model.py --histogram")
    parser.add_argument("output", help="folder of the pictures")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in sine5.txt")
    parser.add_argument("--title", default="", help="run named on both pictures")
    parser.add_argument("--suffix", default="tt", help="end of the picture names")
    args = parser.parse_args(argv)
    folder, output = pathlib.Path(args.folder), pathlib.Path(args.output)
    try:
        sine = spectrum.read_codes(folder / "sine5.txt")
        histogram = spectrum.read_codes(folder / "histogram.txt")
        plot_spectrum(sine, args.cycles, args.title, output / f"model_spectrum_{args.suffix}.png")
        plot_linearity(histogram, args.title, output / f"model_linearity_{args.suffix}.png")
    except spectrum.Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
