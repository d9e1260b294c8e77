#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics from one signoff run folder.

    python3 doc/datasheet_table.py RUN_FOLDER --command "signoff sim ..." [--config CONFIG] [--datasheet FILE]

Reads RUN_FOLDER/spec/values.csv (left by `signoff sim --out` and `signoff run`) and the rows of the
configuration, and gives each row its least value over the corners, its value at tt and its
greatest, with its limit, its source and the run. The table replaces what stands between the two
markers in the datasheet. Exits non-zero on a missing or garbled input.
"""
import argparse
import csv
import math
import pathlib
import re
import subprocess
import sys
import tomllib

BEGIN = "<!-- datasheet_table begin -->"
END = "<!-- datasheet_table end -->"
COLUMNS = ["row, `figure`", "unit", "min", "typ (tt)", "max", "limit", "source", "run"]
SAMPLED = re.compile(r"^(\w+), (sigma|mean|3sigma|sigma/mean) of (\d+) samples$")
CORNER = re.compile(r"^\w+$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)


class TableError(Exception):
    pass


def read_values(path):
    """values.csv -> [(row, where, value, unit, netlist)]."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as f:
        reader = csv.reader(f)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: header {header} is not row,where,value,unit,netlist")
        out = []
        for n, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path}:{n}: {len(fields)} fields, expected 5")
            row, where, value, unit, netlist = fields
            try:
                number = float(value)
            except ValueError:
                raise TableError(f"{path}:{n}: value {value!r} is not a number") from None
            if not math.isfinite(number):
                raise TableError(f"{path}:{n}: value {value!r} is not finite")
            if netlist not in ("configured", "schematic"):
                raise TableError(f"{path}:{n}: netlist {netlist!r} is neither configured nor schematic")
            if not (CORNER.match(where) or SAMPLED.match(where)):
                raise TableError(f"{path}:{n}: where {where!r} is neither a corner nor a sample statistic")
            out.append((row, where, number, unit, netlist))
    if not out:
        raise TableError(f"{path}: no rows")
    return out


def read_config(path):
    """The configuration and its includes -> (specs by name, benches by name, cells with a layout)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such configuration")
    specs, benches, drawn, seen = {}, {}, set(), set()

    def load(p):
        if p in seen:
            return
        seen.add(p)
        try:
            data = tomllib.loads(p.read_text())
        except (OSError, tomllib.TOMLDecodeError) as err:
            raise TableError(f"{p}: {err}") from None
        includes = data.get("include", [])
        for inc in [includes] if isinstance(includes, str) else includes:
            load(pathlib.Path(inc))
        for spec in data.get("spec", []):
            specs[spec["name"]] = spec
        for bench in data.get("bench", []):
            benches[bench["name"]] = bench
        for cell in data.get("cell", []):
            if "layout" in cell:
                drawn.add(cell["name"])

    load(path)
    return specs, benches, drawn


def deck_cells(deck, root):
    """Cells that a deck includes, through the levels above the leaves (sar_adc)."""
    cells, todo, done = set(), [root / deck], set()
    while todo:
        f = todo.pop()
        if f in done or not f.is_file():
            continue
        done.add(f)
        for inc in INCLUDE.findall(f.read_text()):
            target = (f.parent / inc).resolve()
            cells.add(target.stem)
            todo.append(target)
    return cells


def source(bench_name, netlists, benches, drawn, root):
    bench = benches.get(bench_name)
    if bench is None:
        raise TableError(f"bench {bench_name} is not in the configuration")
    if bench_name == "model":
        return "model"
    if "deck" not in bench:
        return "command bench"
    if netlists == {"schematic"}:
        return "schematic"
    if netlists != {"configured"}:
        return "mixed: " + ", ".join(sorted(netlists))
    layouts = sorted(deck_cells(pathlib.Path(bench["deck"]), root) & drawn)
    return "extracted " + ", ".join(layouts) if layouts else "schematic"


def fmt(x):
    return "—" if x is None else f"{x:.4g}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"≥ {spec['min']:g}")
    if "max" in spec:
        parts.append(f"≤ {spec['max']:g}")
    text = ", ".join(parts) or "—"
    return text + " (stretch)" if spec.get("stretch") else text


def summarise(values, specs, benches, drawn, root="."):
    """One line a row: (name, figure, unit, min, typ, max, limit, source, where)."""
    root = pathlib.Path(root)
    by_row = {}
    for row, where, value, unit, netlist in values:
        by_row.setdefault(row, []).append((where, value, unit, netlist))
    lines = []
    for row, entries in by_row.items():
        spec = specs.get(row)
        if spec is None:
            raise TableError(f"row {row} is not in the configuration")
        units = {e[2] for e in entries}
        if len(units) != 1:
            raise TableError(f"row {row}: more than one unit {sorted(units)}")
        unit = units.pop()
        corners = [(w, v) for w, v, _, _ in entries if CORNER.match(w)]
        sampled = [(SAMPLED.match(w), v) for w, v, _, _ in entries if SAMPLED.match(w)]
        if len({w for w, _ in corners}) != len(corners):
            raise TableError(f"row {row}: a corner appears twice")
        bench_name = spec["figure"].split(".")[0]
        src = source(bench_name, {e[3] for e in entries}, benches, drawn, root)
        if corners:
            vals = [v for _, v in corners]
            typ = dict(corners).get("tt")
            where = ", ".join(w for w, _ in corners)
            lines.append((row, spec["figure"], unit, min(vals), typ, max(vals),
                          limit_text(spec), src, f"`{bench_name}` at {where}"))
        for m, v in sampled:
            lines.append((row, spec["figure"], unit, None, v, None,
                          limit_text(spec), src,
                          f"`{bench_name}` at {m.group(1)}: {m.group(2)} of {m.group(3)} samples"))
    return lines


def render(lines, command, commit, missing):
    out = [f"From `{command}` at commit {commit}; typ is the tt value (a sample row's statistic).", "",
           "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for name, figure, unit, lo, typ, hi, limit, src, run in lines:
        out.append(f"| {name}, `{figure}` | {unit} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} | {limit} | {src} | {run} |")
    if missing:
        out += ["", "Rows not in this run: " + ", ".join(sorted(missing)) + "."]
    return "\n".join(out)


def splice(text, table):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise TableError(f"the datasheet needs one {BEGIN} line followed by one {END} line")
    head, rest = text.split(BEGIN)
    _, tail = rest.split(END)
    return f"{head}{BEGIN}\n{table}\n{END}{tail}"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="run folder holding spec/values.csv")
    ap.add_argument("--command", required=True, help="the command that made the run")
    ap.add_argument("--config", default="signoff/opampfreesar.toml")
    ap.add_argument("--datasheet", default="doc/datasheet.md")
    ap.add_argument("--commit", help="default: git rev-parse --short HEAD")
    args = ap.parse_args(argv)
    try:
        values = read_values(pathlib.Path(args.run) / "spec" / "values.csv")
        specs, benches, drawn = read_config(args.config)
        lines = summarise(values, specs, benches, drawn)
        commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                               text=True, check=True).stdout.strip()
        missing = set(specs) - {line[0] for line in lines}
        sheet = pathlib.Path(args.datasheet)
        if not sheet.is_file():
            raise TableError(f"{sheet}: no such file")
        sheet.write_text(splice(sheet.read_text(), render(lines, args.command, commit, missing)))
    except (TableError, KeyError, subprocess.CalledProcessError) as err:
        print(f"ERROR: datasheet_table: {err}", file=sys.stderr)
        return 1
    print(f"{args.datasheet}: {len(lines)} rows from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
