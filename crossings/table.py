#!/usr/bin/env python3
"""Collects the crossed-corner runs of `make crossings` into one markdown table.

    python3 crossings/table.py CONFIG RUNS_FOLDER [COMMIT]      (from the project's root)

For each run (RUNS_FOLDER/BENCH/CROSSING) it lists every row whose figure the bench prints: value,
limit, signoff's status and margin, then the figures no row reads. A run without a log, or a row
that signoff did not measure, counts as a failure and the script exits 1.
"""
import pathlib
import re
import sys
import tomllib

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# Figures without a row that a reader of the table needs beside the rows (margins, the LSB).
EXTRA = {
    "cdac_settle": ["cmp_memory_lsb", "pedestal_lsb", "err_half_lsb", "tau_ns", "lsb_mv", "hold_drift_mv_ns"],
    "bootsw_stress": ["ron_ohm", "boot_start_v"],
    "comp_delay": ["recovery_out_mv"],
    "cdac_weights": ["lsb_mv"],
    "preamp_qin": ["qin_lin_ff"],
    "comp_noise": ["cin_ff", "pole_mhz"],
    "eq_leak": ["eq_leak_na", "held_diff_v"],
}


class TableError(Exception):
    """The configuration or a run cannot be read."""


def spec_rows(config, root):
    """[[spec]] rows of a configuration and of everything it includes (paths relative to root), in order."""
    rows, seen = [], set()

    def read(path):
        path = pathlib.Path(path)
        if path in seen:
            return
        seen.add(path)
        try:
            data = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise TableError(f"cannot read {path}: {error}") from error
        for include in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            read(root / include)
        rows.extend(data.get("spec", []))

    read(config)
    return rows


def figures(log_text):
    """{name: first value} of the `name = number` lines that a run printed."""
    found = {}
    for line in log_text.splitlines():
        match = LINE.match(line)
        if match and match[1] not in found:
            found[match[1]] = float(match[2])
    return found


def statuses(table_md):
    """{about text: status} from signoff's spec/table.md of one run."""
    found = {}
    for line in table_md.splitlines()[2:]:
        cells = [cell.strip() for cell in re.split(r"(?<!\\)\|", line)[1:-1]]
        if len(cells) != 8:
            raise TableError(f"unexpected line in table.md: {line!r}")
        found[cells[0].replace(r"\|", "|")] = cells[7]
    return found


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f">= {row['min']:g}")
    if "max" in row:
        words.append(f"<= {row['max']:g}")
    return ", ".join(words)


def margin(row, value):
    """Distance inside the row's limit (negative outside): the smaller of value - min and max - value."""
    sides = []
    if "min" in row:
        sides.append(value - row["min"])
    if "max" in row:
        sides.append(row["max"] - value)
    if not sides:
        raise TableError(f"row {row.get('name')} has no limit")
    return min(sides)


def lines_for(bench, crossing, rows, folder):
    """Table lines of one run, and whether every row of it was met."""
    run = folder / "spec" / bench / crossing / "run.log"
    table = folder / "spec" / "table.md"
    if not run.is_file() or not table.is_file():
        return [f"| {bench} | {crossing} | (no run) | | | FAIL: no log or table.md in {folder} | |"], False
    post = run.with_name("post.log")  # a bench's post script prints its figures there
    printed = figures(run.read_text(errors="replace") + "\n" + (post.read_text(errors="replace") if post.is_file() else ""))
    status = statuses(table.read_text())
    out, good = [], True
    for row in rows:
        source, _, name = row.get("figure", "").rpartition(".")
        # A row with `at` (a supply or temperature of its own) is judged on a run of its own, whose
        # log is not the crossing's: left out rather than shown with the crossing's value.
        if source != bench or row.get("stretch") or row.get("samples") or row.get("at"):
            continue
        said = status.get(row.get("about") or row["name"])
        if name not in printed or said is None or not said.startswith(("met", "missed")):
            out.append(f"| {bench} | {crossing} | {row['name']} ({name}) | {limit_text(row)} | | FAIL: {said or 'no status'} | |")
            good = False
            continue
        value = printed[name]
        met = said.startswith("met")
        good &= met
        out.append(f"| {bench} | {crossing} | {row['name']} ({name}) | {limit_text(row)} | {value:.4g} {row.get('unit', '')} | "
                   f"{'pass' if met else 'FAIL'} ({said}) | {margin(row, value):+.4g} |")
    for name in EXTRA.get(bench, []):
        if name in printed:
            out.append(f"| {bench} | {crossing} | {name} | | {printed[name]:.4g} | measured | |")
    return out, good


def main(argv):
    if len(argv) not in (3, 4):
        raise SystemExit(__doc__)
    config, folder = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    commit = argv[3] if len(argv) == 4 else "unknown"
    rows = spec_rows(config, pathlib.Path.cwd())
    runs = sorted({(path.parent.name, path.name) for path in folder.glob("*/*") if path.is_dir()})
    if not runs:
        raise SystemExit(f"no runs under {folder}")
    out = [f"Crossed corners (drawn blocks extracted; signoff's status says \"on the schematic\" where the bench also holds a block not drawn, the CDAC), `make crossings` (`signoff sim {config} BENCH --corner CROSSING --samples 0`), "
           f"tree at commit {commit}.", "",
           "| bench | crossing | figure | limit | value | status (signoff's) | margin |", "|---|---|---|---|---|---|---|"]
    every = True
    for bench, crossing in runs:
        lines, good = lines_for(bench, crossing, rows, folder / bench / crossing)
        out += lines
        every &= good
    print("\n".join(out))
    return 0 if every else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
