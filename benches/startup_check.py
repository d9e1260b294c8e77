#!/usr/bin/env python3
"""Post script of startup and startup_stuck: the first conversion from which every code is right.

Reads startup_wave.txt from $SIGNOFF_DIR and decodes the four conversions (A B A B). A code is
right within 1 LSB of its level's settled (last) code, so conversions 1 and 2, the rows', are each
judged against a later one; the two settled codes must lie as far apart as a gain of 1.00-1.15 x
512 codes/V gives, else it fails. Prints first_good (1-based) and code1 .. code4.
"""
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from conv7_fit import GAIN_WINDOW, FitError, decode, read_wave  # noqa: E402

CONVERSIONS = 4


def first_good(conversions, window=GAIN_WINDOW):
    """conversions: [(level V, code)] in order, two distinct levels. -> 1-based index."""
    if len(conversions) != CONVERSIONS:
        raise FitError(f"{len(conversions)} conversions ended (EOC), expected {CONVERSIONS}")
    settled = {}
    for level, code in conversions:
        settled[round(level, 3)] = code
    if len(settled) != 2:
        raise FitError(f"expected two input levels, read {sorted(settled)}")
    (la, ca), (lb, cb) = sorted(settled.items())
    gain = (cb - ca) / (lb - la) / 512
    if not window[0] <= gain <= window[1]:
        raise FitError(f"settled codes {ca} at {la} V and {cb} at {lb} V give a gain of {gain:.3f} x 512 codes/V")
    right = [abs(code - settled[round(level, 3)]) <= 1 for level, code in conversions]
    index = len(right)
    while index > 0 and right[index - 1]:
        index -= 1
    return index + 1


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise FitError("SIGNOFF_DIR is not set")
        conversions = decode(*read_wave(pathlib.Path(folder) / "startup_wave.txt"))
        for n, (level, code) in enumerate(conversions, 1):
            print(f"code{n} = {code}")
        print(f"first_good = {first_good(conversions)}")
    except FitError as error:
        sys.exit(f"startup_check: {error}")


if __name__ == "__main__":
    main()
