#!/usr/bin/env python3
"""Fit of conv7: the seven codes, the fitted gain and offset, the worst error (doc/benches.md).

Reads conv7_wave.txt from $SIGNOFF_DIR; a fitted gain outside 1.00 .. 1.15, a clamped code, a
missing or extra conversion or a garbled file exits non-zero.
"""
import os
import pathlib
import sys

import numpy as np

GAIN_WINDOW = (1.00, 1.15)  # x 512 codes/V (review R1)
CONVERSIONS = 8             # the warm-up and the seven levels
LEVEL_BEFORE_EOC = 80e-9    # s: inside the conversion's hold, long after its sampling instant
CODE_AFTER_EOC = 2e-9       # s


class FitError(ValueError):
    pass


def fit(levels, codes, window=GAIN_WINDOW):
    """(gain in 512 codes/V, offset in LSB, worst |error| in LSB) of codes against levels (V)."""
    levels, codes = np.asarray(levels, dtype=float), np.asarray(codes, dtype=float)
    if levels.shape != codes.shape or levels.size < 3 or not (np.all(np.isfinite(levels)) and np.all(np.isfinite(codes))):
        raise FitError(f"need matching finite levels and codes, at least 3 (got {levels.size} and {codes.size})")
    if np.ptp(levels) <= 0:
        raise FitError("the levels do not spread")
    a, b = np.polyfit(levels, codes, 1)
    gain = a / 512
    if not window[0] <= gain <= window[1]:
        raise FitError(f"fitted gain {gain:.4f} x 512 codes/V is outside {window[0]}..{window[1]}")
    return gain, b - 511.5, float(np.max(np.abs(codes - (a * levels + b))))


def read_wave(path):
    """(time, eoc, dout bits [10 x n], vdd, vin) from a wrdata file of 13 vectors."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise FitError(f"cannot read {path}: {error}") from None
    if data.shape[1] != 26 or data.shape[0] < 100:
        raise FitError(f"{path}: expected 26 columns (13 time/value pairs), got {data.shape}")
    time, values = data[:, 0], data[:, 1::2]
    if not np.all(np.diff(time) >= 0):
        raise FitError(f"{path}: time is not monotonic")
    return time, values[:, 0], values[:, 1:11].T, values[:, 11], values[:, 12]


def decode(time, eoc, bits, vdd, vin):
    """[(level, code)] of each conversion, in order."""
    half = vdd / 2
    high = eoc > half
    edges = np.nonzero(~high[:-1] & high[1:])[0] + 1
    out = []
    for edge in edges:
        t = time[edge]
        at = np.searchsorted(time, t + CODE_AFTER_EOC)
        before = np.searchsorted(time, t - LEVEL_BEFORE_EOC)
        if at >= len(time) or t - LEVEL_BEFORE_EOC < time[0]:
            raise FitError(f"EOC edge at {t * 1e9:.2f} ns leaves no room to read its code or level")
        levels = bits[:, at]
        if np.any(np.abs(levels - half[at]) < 0.3 * vdd[at]):
            raise FitError(f"a DOUT bit is between levels 2 ns after EOC at {t * 1e9:.2f} ns")
        code = int(sum(1 << i for i in range(10) if levels[i] > half[at]))
        out.append((float(vin[before]), code))
    return out


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise FitError("SIGNOFF_DIR is not set")
        conversions = decode(*read_wave(pathlib.Path(folder) / "conv7_wave.txt"))
        if len(conversions) != CONVERSIONS:
            raise FitError(f"{len(conversions)} conversions ended (EOC), expected {CONVERSIONS}")
        levels, codes = zip(*conversions[1:])
        for n, (level, code) in enumerate(zip(levels, codes), 1):
            print(f"conv7 level {n}: {level:+.4f} V -> code {code}")
            print(f"code{n} = {code}")
        if any(code in (0, 1023) for code in codes):
            raise FitError("a code of the seven levels is clamped")
        gain, offset, worst = fit(levels, codes)
    except FitError as error:
        sys.exit(f"conv7_fit: {error}")
    print(f"gain = {gain:.5f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"max_err_lsb = {worst:.4f}")


if __name__ == "__main__":
    main()
