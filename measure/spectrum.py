#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# spectrum.py  SNDR, SNR, SFDR and ENOB of a coherent record
# ------------------------------------------------------------------------------

import argparse
import math
import pathlib
import sys

import numpy as np

HARMONICS = 9      # 2nd to 9th, folded into the first Nyquist zone


class Garbled(Exception):
    """The record can't be read as a coherent sine record."""


# ==============================================================================
# Record
# ==============================================================================

def read_codes(path):
    """Codes of a record file: one conversion a line, the code in the last column.

    A conversion that raised no eoc is written as -1 and fails the record, like any line that is not a number.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise Garbled(f"{path}: no such file")
    codes = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            code = int(words[-1])
        except ValueError:
            raise Garbled(f"{path} line {number}: '{line}' ends in no code") from None
        if code < 0:
            raise Garbled(f"{path} line {number}: the conversion raised no eoc")
        codes.append(code)
    if not codes:
        raise Garbled(f"{path}: no conversion")
    return np.array(codes, dtype=float)


def fold(bin_number, count):
    """The bin in 0..count/2 where a tone of bin_number cycles per record appears."""
    bin_number %= count
    return count - bin_number if bin_number > count // 2 else bin_number


# ==============================================================================
# Figures
# ==============================================================================

def analyse(codes, cycles, harmonics=HARMONICS):
    """Figures of a record holding exactly `cycles` periods of a sine, with no window.

    The tone must fall in one bin, so cycles and the record length must share no factor. Powers are one-sided, with
    the DC bin left out. The harmonics are folded back, and one that lands on the tone or on DC is not counted.
    """
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 16 or not np.all(np.isfinite(codes)):
        raise Garbled(f"a record of {count} values, or one that is not finite")
    if not 0 < cycles < count / 2 or math.gcd(int(cycles), count) != 1:
        raise Garbled(f"{cycles} cycles in {count} samples is no coherent record with one tone bin")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[1:(count + 1) // 2] *= 2
    power[0] = 0.0
    signal = power[cycles]
    if signal <= 0:
        raise Garbled("the record holds no tone at its bin")

    harmonic_bins = sorted({fold(order * cycles, count) for order in range(2, harmonics + 1)} - {0, cycles})
    total = power.sum()
    distortion = sum(power[index] for index in harmonic_bins)
    noise_and_distortion = total - signal
    noise = noise_and_distortion - distortion
    spurs = np.delete(power, [0, cycles])
    results = {
        "sndr_db": 10 * math.log10(signal / noise_and_distortion),
        "snr_db": 10 * math.log10(signal / noise),
        "sfdr_db": 10 * math.log10(signal / spurs.max()),
        "thd_db": 10 * math.log10(distortion / signal) if distortion > 0 else -math.inf,
    }
    results["enob_bits"] = (results["sndr_db"] - 1.76) / 6.02
    results["spur_bin"] = int(np.delete(np.arange(len(power)), [0, cycles])[spurs.argmax()])
    return results


def main(argv=None):
    parser = argparse.ArgumentParser(description="SNDR, SNR, SFDR and ENOB of a coherent record.")
    parser.add_argument("record", help="one conversion a line, the code last")
    parser.add_argument("--cycles", type=int, required=True, help="sine periods in the record")
    args = parser.parse_args(argv)
    try:
        results = analyse(read_codes(args.record), args.cycles)
    except Garbled as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
