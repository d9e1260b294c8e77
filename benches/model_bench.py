#!/usr/bin/env python3
"""Command of the bench model: block simulations at the corner, then the converter's model.

Runs the block decks of benches/model_blocks.py in $SIGNOFF_DIR (two at once), builds the model's
parameters from them, and prints the model's figures as `name = number`: the worst over the
mismatch seeds of SNDR, SFDR, ENOB, INL and DNL, the held sample's third harmonic below the signal
(hd3_sample_db, no mismatch or noise), and the share of injected early-decision errors corrected. Writes params.json beside the runs (for make spectrum). Exits non-zero when a
simulation or a parse fails.
"""
import json
import os
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
import model_blocks  # noqa: E402
from model import adc  # noqa: E402


def dump(params, path):
    d = {k: getattr(params, k) for k in ("weights", "held", "lag", "settle", "vos", "vn", "c_track", "c_conv",
                                         "temp_k", "sigma_unit", "info")}
    path.write_text(json.dumps(d, indent=1, default=float))


def load(path):
    d = json.loads(pathlib.Path(path).read_text())
    d["weights"] = {k: tuple(v) for k, v in d["weights"].items()}
    d["settle"] = {k: tuple(v) for k, v in d["settle"].items()}
    return adc.Params(**{k: (tuple(v) if k in ("held", "lag") else v) for k, v in d.items()})


def print_params(p):
    """The parameters, as figures of the bench (no row judges them)."""
    lsb = p.lsb
    print(f"lsb_mv = {lsb * 1e3:.5f}")
    print(f"gain = {p.held[1] / lsb / 512:.5f}")
    print(f"c_track_ff = {p.c_track * 1e15:.2f}")
    print(f"c_conv_ff = {p.c_conv * 1e15:.2f}")
    print(f"held_pedestal_lsb = {p.held[0] / lsb:.4f}")
    print(f"held_curvature_lsb = {(p.held[2] * 0.95 ** 2) / lsb:.4f}")
    print(f"held_cubic_lsb = {(p.held[3] * 0.95 ** 3) / lsb:.4f}")
    print(f"lag_ps = {p.lag[0] * 1e12:.2f}")
    print(f"lag_spread_ps = {(p.lag[2] * 0.6 ** 2) * 1e12:.3f}")
    for s in ("k0", "rs", "k1", "k2"):
        print(f"settle_{s}_lsb = {p.settle[s][0] / lsb:.4f}")
    print(f"vos_mv = {p.vos * 1e3:.4f}")
    print(f"vn_mv = {p.vn * 1e3:.4f}")
    print(f"sigma_unit_pct = {p.sigma_unit * 100:.3f}")
    print(f"preamp_gain = {p.info['preamp_gain']:.3f}")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise model_blocks.BlockError("SIGNOFF_DIR is not set")
        # MODEL_JOBS: simulations at once (default 2), for runs beside others on a shared machine
        params = model_blocks.simulate(pathlib.Path(folder), int(os.environ.get("MODEL_JOBS", "2")))
    except (model_blocks.BlockError, OSError, ValueError) as error:
        sys.exit(f"model: {error}")
    dump(params, pathlib.Path(folder) / "params.json")
    print_params(params)
    for name, value in adc.figures(params).items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
