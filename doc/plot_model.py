#!/usr/bin/env python3
"""The datasheet's model plots from one run of the bench model at every corner.

    python3 doc/plot_model.py RUN_FOLDER COMMIT [--run TEXT] [--out DIR]

Loads params.json of each corner under RUN_FOLDER/spec/model/, finds the worst corner (the lowest
SNDR over the mismatch seeds at 4.90 MHz, -1 dBFS) and its seed, and writes the FFT of that record
(DIR/model_fft.png) and every seed's INL and DNL at that corner (DIR/model_inl_dnl.png). Prints each
corner's worst SNDR with the comparator's noise estimate and without it. Exits non-zero when a
corner's parameters or its cells' list are missing or garbled.
"""
import argparse
import pathlib
import sys
from dataclasses import replace

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]
import model_bench  # noqa: E402
from model import adc  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
EXTRACTED = ", extracted by Magic"


class PlotError(Exception):
    pass


def load_corners(run):
    """{corner: Params} of every corner; all four must be there."""
    params = {}
    for corner in CORNERS:
        path = pathlib.Path(run) / "spec" / "model" / corner / "params.json"
        try:
            params[corner] = model_bench.load(path)
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise PlotError(f"{path}: {error}") from None
    return params


def extracted_cells(run, corner):
    """Cells that the corner's block decks simulated as extractions (from signoff's cells.spice)."""
    path = pathlib.Path(run) / "spec" / "model" / corner / "cells.spice"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    names = [line[2:-len(EXTRACTED)] for line in path.read_text().splitlines()
             if line.startswith("* ") and line.endswith(EXTRACTED)]
    return sorted(names)


def worst_corner(sndr):
    """{corner: {seed: sndr_db}} -> (corner, seed, sndr_db) of the lowest SNDR of all."""
    if not sndr or any(not seeds for seeds in sndr.values()):
        raise PlotError("no SNDR to pick from")
    values = [(v, corner, seed) for corner, seeds in sndr.items() for seed, v in seeds.items()]
    if not all(np.isfinite(v) for v, _, _ in values):
        raise PlotError("an SNDR is not finite")
    v, corner, seed = min(values)
    return corner, seed, v


def sndr_table(params):
    return {corner: {seed: adc.spectrum(adc.sine_codes(p, seed), adc.FIN_CYCLES)[1] for seed in adc.SEEDS}
            for corner, p in params.items()}


def run_label(corner, run, commit, cells):
    blocks = ", ".join(cells) + " extracted" if cells else "every block schematic"
    return f"{run} at commit {commit}; {corner}; {blocks}"


def plot_fft(params, corner, seed, label, path, plt):
    db, sndr, sfdr, enob = adc.spectrum(adc.sine_codes(params, seed), adc.FIN_CYCLES)
    f = np.arange(db.size) * adc.FS / adc.N_FFT / 1e6
    fig, ax = plt.subplots(figsize=(6, 3.4), dpi=100)
    ax.plot(f[1:], db[1:], lw=0.6, color="tab:blue")
    ax.set_xlim(0, adc.FS / 2e6)
    ax.set_ylim(-130, 5)
    ax.set_xlabel("frequency, MHz (10 MS/s, 4096 points)")
    ax.set_ylabel("power per bin, dBc")
    ax.grid(alpha=0.3)
    fin = adc.FIN_CYCLES * adc.FS / adc.N_FFT / 1e6
    ax.text(0.02, 0.95, f"SNDR {sndr:.2f} dB\nSFDR {sfdr:.1f} dB\nENOB {enob:.2f} bit\n"
            f"{corner}, mismatch seed {seed}", transform=ax.transAxes, fontsize=8, va="top",
            bbox=dict(fc="white", ec="0.7"))
    ax.set_title(f"model: {fin:.2f} MHz, -1 dBFS sine at the worst corner and seed\n{label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return sndr, sfdr, enob


def plot_inl_dnl(params, corner, label, path, plt):
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.6), dpi=90, sharex=True)
    worst = [0.0, 0.0]
    for seed in adc.SEEDS:
        dnl, inl = adc.linearity(params, seed)
        top.plot(np.arange(1, 1023), dnl, lw=0.3, alpha=0.6)
        bottom.plot(np.arange(1, 1024), inl, lw=0.4, alpha=0.7)
        worst = [max(worst[0], np.abs(dnl).max()), max(worst[1], np.abs(inl).max())]
    dnl, inl = adc.linearity(params, None)
    top.plot(np.arange(1, 1023), dnl, lw=0.6, color="k")
    bottom.plot(np.arange(1, 1024), inl, lw=0.9, color="k", label="no mismatch")
    top.set_ylabel("DNL, LSB")
    bottom.set_ylabel("INL, LSB")
    bottom.set_xlabel("code (INL at the transition into it, end-point line)")
    for ax in (top, bottom):
        ax.grid(alpha=0.3)
    bottom.legend(fontsize=7, loc="lower right")
    top.set_title(f"model: DNL and INL, {len(adc.SEEDS)} mismatch seeds (thin), worst corner {corner}: "
                  f"|DNL| <= {worst[0]:.2f}, |INL| <= {worst[1]:.2f} LSB\n{label}", fontsize=7)
    fig.tight_layout()
    fig.savefig(path)
    plt.close(fig)
    return worst


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="folder of a model run at every corner (holds spec/model/CORNER/params.json)")
    ap.add_argument("commit", help="the commit that the run simulated, for the plots' titles")
    ap.add_argument("--run", dest="text", default="make spectrum", help="how the run was made, for the titles")
    ap.add_argument("--out", default="doc", help="folder of the PNGs")
    args = ap.parse_args(argv)
    try:
        params = load_corners(args.run)
        table = sndr_table(params)
        corner, seed, _ = worst_corner(table)
        label = run_label(corner, args.text, args.commit, extracted_cells(args.run, corner))
    except PlotError as error:
        print(f"ERROR: plot_model: {error}", file=sys.stderr)
        return 1
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    out = pathlib.Path(args.out)
    sndr, sfdr, enob = plot_fft(params[corner], corner, seed, label, out / "model_fft.png", plt)
    dnl, inl = plot_inl_dnl(params[corner], corner, label, out / "model_inl_dnl.png", plt)
    print("| corner | vn_mv (comp_noise) | in LSB at the compare | worst SNDR, dB | the same, noise off |")
    print("|---|---|---|---|---|")
    for c, p in params.items():
        quiet = min(adc.spectrum(adc.sine_codes(replace(p, vn=0.0), s), adc.FIN_CYCLES)[1] for s in adc.SEEDS)
        print(f"| {c} | {p.vn * 1e3:.3f} | {p.vn * p.conv_scale / p.lsb:.3f} | {min(table[c].values()):.2f} | {quiet:.2f} |")
    print(f"worst corner {corner}, seed {seed}: sndr_db {sndr:.2f}, sfdr_db {sfdr:.1f}, enob {enob:.2f}; "
          f"over the seeds there |dnl| <= {dnl:.3f}, |inl| <= {inl:.3f} LSB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
