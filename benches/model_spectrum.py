#!/usr/bin/env python3
"""SNDR against input frequency from the model, at each corner of one `signoff sim ... model` run.

Reads params.json of every corner under RUN/spec/model/ (written there by benches/model_bench.py
from that run's block simulations), and writes a Markdown table of the worst SNDR over the mismatch
seeds at coherent frequencies, and a plot if matplotlib is there. Exits non-zero when a corner's
parameters are missing or garbled.
"""
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
import model_bench  # noqa: E402
from model import adc  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CYCLES = (31, 253, 509, 1021, 1531, 2007)  # odd bins of the 4096-point record: 76 kHz .. 4.90 MHz


def table(run):
    rows = {}
    for corner in CORNERS:
        path = pathlib.Path(run) / "spec" / "model" / corner / "params.json"
        params = model_bench.load(path)
        rows[corner] = [min(adc.spectrum(adc.sine_codes(params, seed, c), c)[1] for seed in adc.SEEDS)
                        for c in CYCLES]
    return rows


def main():
    if len(sys.argv) != 4:
        sys.exit("usage: model_spectrum.py RUN_FOLDER PNG RUN_TEXT (the run and its commit, for the title)")
    try:
        rows = table(sys.argv[1])
    except (OSError, ValueError, KeyError, TypeError) as error:
        sys.exit(f"model_spectrum: {error}")
    fins = [c * adc.FS / adc.N_FFT / 1e6 for c in CYCLES]
    print("| fin, MHz | " + " | ".join(CORNERS) + " |")
    print("|---|" + "---|" * len(CORNERS))
    for i, f in enumerate(fins):
        print(f"| {f:.3f} | " + " | ".join(f"{rows[c][i]:.2f}" for c in CORNERS) + " |")
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("note: no matplotlib, no plot")
        return
    fig, ax = plt.subplots(figsize=(5, 3.2), dpi=100)
    for c in CORNERS:
        ax.plot(fins, rows[c], marker="o", label=c)
    ax.axhline(55, color="k", lw=0.8, ls="--", label="limit 55 dB")
    ax.set_xlabel("input frequency, MHz (-1 dBFS, 10 MS/s)")
    ax.set_ylabel("SNDR, dB (worst of 10 seeds)")
    ax.set_title(f"model ({sys.argv[3]}): block parameters per corner,\n"
                 "comparator and switches extracted", fontsize=8)
    ax.grid(alpha=0.3)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
