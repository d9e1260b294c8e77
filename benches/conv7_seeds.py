#!/usr/bin/env python3
"""Table of the mismatch runs of conv7 (`make conv7-mismatch`), one line a run.

    python3 benches/conv7_seeds.py build/conv7-mismatch/spec/conv7

Reads each run folder's command.log (the output of benches/conv7_run.py); a folder without it is
listed as not run. Exits 1 if no run folder is found.
"""
import pathlib
import re
import sys

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?\d[\d.]*(?:[eE][-+]?\d+)?)\s*$", re.M)


def figures(text):
    found = {}
    for name, value in FIGURE.findall(text):
        found.setdefault(name, float(value))
    return found


def line(name, run_log, post_log):
    """One markdown table line for a run, from the texts of its two logs (None: file missing)."""
    if post_log is None:
        return f"| {name} | not run (no command.log) | | | | |"
    got = figures(post_log) | figures(run_log or "")
    codes = [got.get(f"code{n}") for n in range(1, 8)]
    shown = " ".join("?" if code is None else str(int(code)) for code in codes)
    if all(key in got for key in ("gain", "offset_lsb", "max_err_lsb")):
        power = f"{got['power_mw']:.3f}" if "power_mw" in got else "?"
        return f"| {name} | {shown} | {got['gain']:.4f} | {got['offset_lsb']:+.2f} | {got['max_err_lsb']:.2f} | {power} |"
    reason = next((text for text in reversed(post_log.strip().splitlines()) if text.strip()), "no output")
    return f"| {name} | {shown} | failed: {reason.strip()} | | | |"


def main(argv):
    if len(argv) != 2:
        raise SystemExit(__doc__)
    folders = sorted((path for path in pathlib.Path(argv[1]).glob("*") if path.is_dir()),
                     key=lambda path: (len(path.name), path.name))
    if not folders:
        raise SystemExit(f"no runs under {argv[1]}")
    print("| run | codes of the seven levels | gain (x 512 codes/V) | offset (LSB) | worst error (LSB) | power (mW) |")
    print("|---|---|---|---|---|---|")
    for folder in folders:
        log = folder / "command.log"
        print(line(folder.name, None, log.read_text(errors="replace") if log.is_file() else None))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
