#!/usr/bin/env python3
"""Draws doc/conv7.png, the datasheet's main curves, from one run of the bench conv7.

    signoff sim signoff/opampfreesar.toml conv7 --corner tt      (or: make conv7)
    python3 doc/plot_conv7.py [RUN_FOLDER]

Left: the seven codes' errors after the fitted gain and offset. Right: the top-plate residue through
one conversion (level 5) with each decision and the RS step. Needs matplotlib (not CI).
"""
import pathlib
import sys

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "benches"))
import conv7_fit  # noqa: E402

DEFAULT = HERE.parent / "build/signoff/opampfreesar.sim.conv7/spec/conv7/tt"
TCLK = 1 / 140e6


def main():
    folder = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else DEFAULT
    conversions = conv7_fit.decode(*conv7_fit.read_wave(folder / "conv7_wave.txt"))
    levels, codes = map(np.array, zip(*conversions[1:]))
    gain, offset, worst = conv7_fit.fit(levels, codes)
    a, b = np.polyfit(levels, codes, 1)
    data = np.loadtxt(folder / "conv7_residue.txt")
    t, (topp, topn, cmp, track, eq, clk, vref) = data[:, 0], data[:, 1::2].T

    fig, (left, right) = plt.subplots(1, 2, figsize=(10, 3.6), gridspec_kw={"width_ratios": [1, 2]})
    left.bar(range(1, 8), codes - (a * levels + b), color="tab:blue")
    left.axhline(2, color="tab:red", lw=0.8, ls="--")
    left.axhline(-2, color="tab:red", lw=0.8, ls="--")
    left.set_xticks(range(1, 8), [f"{v:+.2f}" for v in levels], rotation=45, fontsize=7)
    left.set_xlabel("input (V, differential)")
    left.set_ylabel("code error after fit (LSB)")
    left.set_title(f"conv7, tt: gain {gain:.3f} x 512 codes/V, worst {worst:.2f} LSB", fontsize=8)
    left.set_ylim(-2.5, 2.5)

    # conversion 5: its EOC edge is the 6th; its F0 is 13 clocks before the edge, minus the delay
    edges = np.nonzero((conv7_fit.read_wave(folder / "conv7_wave.txt")[1][:-1] < 0.6) &
                       (conv7_fit.read_wave(folder / "conv7_wave.txt")[1][1:] >= 0.6))[0]
    t_eoc = t[edges[5] + 1] if len(t) > edges[5] + 1 else t[-1]
    start, stop = t_eoc - 14 * TCLK, t_eoc + 0.5 * TCLK
    window = (t >= start) & (t <= stop)
    lsb = 1 / (gain * 512)
    residue = (topp - topn)[window] / lsb
    tw = (t[window] - start) * 1e9
    right.plot(tw, residue, color="tab:blue", lw=1, label="TOPP - TOPN (LSB)")
    right.set_yscale("symlog", linthresh=2)
    right.axhline(0, color="k", lw=0.5)
    right.fill_between(tw, -600, 600, where=track[window] > 0.6, color="tab:green", alpha=0.15, label="TRACK")
    right.fill_between(tw, -600, 600, where=eq[window] > 0.6, color="tab:orange", alpha=0.2, label="EQ")
    # decisions: the comparator's level at each falling CLK edge
    falls = np.nonzero((clk[window][:-1] > 0.6) & (clk[window][1:] <= 0.6))[0]
    for n, i in enumerate(falls):
        right.annotate("1" if cmp[window][i] > 0.6 else "0", (tw[i], 300), fontsize=7, ha="center")
    right.set_ylim(-600, 600)
    right.set_xlabel("time in the conversion of level 5 (ns)")
    right.set_title("residue through one conversion (decisions at the capture edges)", fontsize=8)
    right.legend(fontsize=7, loc="lower right")
    fig.tight_layout()
    out = HERE / "conv7.png"
    fig.savefig(out, dpi=90)
    print(f"wrote {out}")


if __name__ == "__main__":
    main()
