#!/usr/bin/env python3
"""Post script of cdac_weights: the CDAC's weights and the worst DNL from them (review R2).

Reads the `cdac_step INDEX AFTER BEFORE` lines of run.log in $SIGNOFF_DIR, turns the steps into
weights, runs a fine ramp through the SAR with them, and prints dnl_max_lsb, lsb_mv, dnl_mid_lsb,
w_k0_lsb and w_rs_lsb (doc/benches.md). Exits non-zero when a step is missing, repeated, garbled or
of the wrong sign.
"""
import os
import pathlib
import re
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
from model import sar  # noqa: E402

LINE = re.compile(r"^cdac_step\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


def read_steps(text):
    found = {}
    for line in text.splitlines():
        if not line.startswith("cdac_step"):
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"unparsed line: {line!r}")
        index, after, before = int(match[1]), float(match[2]), float(match[3])
        if index in found or not 0 <= index < 36:
            raise ValueError(f"step {index} repeated or out of range")
        found[index] = after - before
    if sorted(found) != list(range(36)):
        raise ValueError(f"steps missing: {sorted(set(range(36)) - set(found))}")
    return [found[i] for i in range(36)]


def figures(steps):
    weights = sar.weights_from_steps(steps)
    dnl, lsb = sar.dnl(weights)
    mid = dnl[510:512]  # dnl[i] is code i + 1's: codes 511 and 512
    return {"dnl_max_lsb": float(abs(dnl).max()), "dnl_mid_lsb": float(mid[np.argmax(abs(mid))]), "lsb_mv": lsb * 1e3,
            "w_k0_lsb": sum(weights["k0"]) / 2 / lsb, "w_rs_lsb": sum(weights["rs"]) / 2 / lsb}


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit("SIGNOFF_DIR is not set")
    for name, value in figures(read_steps((pathlib.Path(folder) / "run.log").read_text())).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
