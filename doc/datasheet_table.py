#!/usr/bin/env python3
"""Writes the datasheet's table of electrical characteristics from one signoff run folder.

    python3 doc/datasheet_table.py RUN_FOLDER --command "signoff sim ..." [--config CONFIG]
        [--also RUN CONFIG ...] [--datasheet FILE]

Reads RUN_FOLDER/spec/values.csv (left by `signoff sim --out` and `signoff run`) and the rows of the
configuration, and gives each row its least value over the corners, its value at tt and its
greatest, with its limit, its source and the run; figures that no row judges (FIGURES) are read from
the benches' logs of the same run. A source names the blocks that signoff's cells.spice of the run
lists as extracted. The table replaces what stands between the two markers in the datasheet. Exits
non-zero on a missing or garbled input.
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
# a corner, alone or with the settings of a row's `at` (signoff writes "ff_hot vdd=1.08")
CORNER = re.compile(r"^\w+( \w+=-?\d+(\.\d+)?)*$")
ORDER = ["tt", "ss_cold", "ss_hot", "ff_hot"]  # the locked corners, in the table's order
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.M | re.I)
NETLISTS = ("configured", "schematic", "layout")
EXTRACTED = ", extracted by Magic"
# figures that no row judges: bench, figure, unit, what it is
FIGURES = [
    ("model", "sndr_nominal_db", "dB", "SNDR without mismatch, 4.90 MHz, -1 dBFS"),
    ("model", "sfdr_db", "dB", "SFDR, worst of the mismatch seeds"),
    ("model", "enob", "bit", "ENOB, worst of the mismatch seeds"),
    ("model", "inl_max_lsb", "LSB", "largest INL magnitude, worst of the mismatch seeds"),
    ("model", "dnl_max_lsb", "LSB", "largest DNL magnitude, worst of the mismatch seeds"),
    ("model", "gain", "x 512 codes/V", "model's gain"),
    ("conv7", "gain", "x 512 codes/V", "fitted gain"),
    ("conv7", "offset_lsb", "LSB", "fitted offset"),
    ("conv7", "pvdda_mw", "mW", "power from VDDA"),
    ("conv7", "pvref_mw", "mW", "power from VREF"),
    ("conv7", "pbias_mw", "mW", "power from IBIAS"),
    ("logic_flow", "logic_power_uw", "µW", "logic's power, typical Liberty, the logic bench's activity"),
    ("logic_flow", "clk_to_out_ns", "ns", "clk_cmp to the slowest step output, slow"),
]
# benches whose figures are the model's
MODEL_FIGURES = {"model", "conv7.model_err_lsb"}
# command benches without cells
TOOLS = {"logic_bench": "RTL in Icarus", "logic_flow": "routed logic, Liberty"}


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
            if netlist not in NETLISTS:
                raise TableError(f"{path}:{n}: netlist {netlist!r} is not one of {', '.join(NETLISTS)}")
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


def run_cells(run, bench_name):
    """Cells of a bench's runs from signoff's cells.spice: (extracted, all), or None without a list."""
    lists = set()
    for path in sorted((pathlib.Path(run) / "spec" / bench_name).glob("*/cells.spice")):
        names = [line[2:] for line in path.read_text().splitlines()
                 if line.startswith("* ") and not line.startswith("* The cells of")]
        lists.add(tuple(sorted(names)))
    if not lists:
        return None
    if len(lists) != 1:
        raise TableError(f"bench {bench_name}: its runs simulated different cells {sorted(lists)}")
    names = lists.pop()
    extracted = {n[:-len(EXTRACTED)] for n in names if n.endswith(EXTRACTED)}
    return extracted, {n.removesuffix(EXTRACTED) for n in names}


def source(bench_name, netlists, benches, drawn, root, run=None, figure=None):
    bench = benches.get(bench_name)
    if bench is None:
        raise TableError(f"bench {bench_name} is not in the configuration")
    cells = run_cells(run, bench_name) if run is not None else None
    if cells is not None:
        blocks = "extracted " + ", ".join(sorted(cells[0])) if cells[0] else "schematic"
    elif "deck" in bench:
        if netlists == {"schematic"}:
            blocks = "schematic"
        elif netlists - {"configured", "layout"}:
            blocks = "mixed: " + ", ".join(sorted(netlists))
        else:
            layouts = sorted(deck_cells(pathlib.Path(bench["deck"]), root) & drawn)
            blocks = "extracted " + ", ".join(layouts) if layouts else "schematic"
    elif "cell" in bench:
        raise TableError(f"bench {bench_name}: no cells.spice in its run to tell its netlists")
    else:
        return TOOLS.get(bench_name, "command bench")
    if bench_name in MODEL_FIGURES or figure in MODEL_FIGURES:
        return f"model; blocks {blocks}"
    return blocks


def bench_figures(run, bench_name, figure):
    """{corner: value} of `figure = number` in each corner's log of a bench; {} if the bench did not run."""
    out = {}
    folder = pathlib.Path(run) / "spec" / bench_name
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)\s*$", re.M)
    found_dirs = sorted(folder.glob("*"), key=lambda p: (ORDER.index(p.name) if p.name in ORDER else len(ORDER), p.name))
    for corner in found_dirs if folder.is_dir() else []:
        if not corner.is_dir() or "_sample_" in corner.name:
            continue
        logs = [corner / name for name in ("command.log", "run.log") if (corner / name).is_file()]
        if not logs:
            raise TableError(f"{corner}: no command.log or run.log")
        found = pattern.findall(logs[0].read_text())
        if not found:
            raise TableError(f"{logs[0]}: no line '{figure} = ...'")
        try:
            value = float(found[-1])
        except ValueError:
            raise TableError(f"{logs[0]}: {figure} = {found[-1]!r} is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{logs[0]}: {figure} is not finite")
        out[corner.name] = value
    return out


def figure_lines(run, benches, drawn, root="."):
    """Lines of the figures that no row judges, like summarise's; those of a bench not run are left out."""
    lines = []
    for bench_name, figure, unit, about in FIGURES:
        values = bench_figures(run, bench_name, figure)
        if not values:
            continue
        src = source(bench_name, set(), benches, drawn, pathlib.Path(root), run, f"{bench_name}.{figure}")
        lines.append((about, f"{bench_name}.{figure}", unit, min(values.values()), values.get("tt"),
                      max(values.values()), "—", src, f"`{bench_name}` at {', '.join(values)}"))
    return lines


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


def summarise(values, specs, benches, drawn, root=".", run=None):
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
        src = source(bench_name, {e[3] for e in entries}, benches, drawn, root, run, spec["figure"])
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


def render(lines, command, commit, missing, figures=()):
    out = [f"From `{command}` at commit {commit}; typ is the tt value (a sample row's statistic).", "",
           "| " + " | ".join(COLUMNS) + " |", "|" + "---|" * len(COLUMNS)]
    for name, figure, unit, lo, typ, hi, limit, src, run in lines:
        out.append(f"| {name}, `{figure}` | {unit} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} | {limit} | {src} | {run} |")
    if missing:
        out += ["", "Rows not in this run: " + ", ".join(sorted(missing)) + "."]
    if figures:
        out += ["", "Figures of the same run that no row judges:", "",
                "| figure | " + " | ".join(c for c in COLUMNS[1:] if c != "limit") + " |", "|" + "---|" * (len(COLUMNS) - 1)]
        for name, figure, unit, lo, typ, hi, _, src, run in figures:
            out.append(f"| {name}, `{figure}` | {unit} | {fmt(lo)} | {fmt(typ)} | {fmt(hi)} | {src} | {run} |")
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
    ap.add_argument("--also", nargs=2, action="append", default=[], metavar=("RUN", "CONFIG"),
                    help="the rows of another configuration's run folder (the drawn cells' own)")
    ap.add_argument("--datasheet", default="doc/datasheet.md")
    ap.add_argument("--commit", help="default: git rev-parse --short HEAD")
    args = ap.parse_args(argv)
    try:
        lines, figures, missing = [], [], set()
        for run, config in [(args.run, args.config)] + [tuple(pair) for pair in args.also]:
            values = read_values(pathlib.Path(run) / "spec" / "values.csv")
            specs, benches, drawn = read_config(config)
            these = summarise(values, specs, benches, drawn, run=run)
            if config != args.config:
                name = pathlib.Path(config).stem
                these = [line[:8] + (f"{line[8]} ({name})",) for line in these]
            else:
                missing |= set(specs)
                figures += figure_lines(run, benches, drawn)
            lines += these
        missing -= {line[0] for line in lines}
        commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                                               text=True, check=True).stdout.strip()
        sheet = pathlib.Path(args.datasheet)
        if not sheet.is_file():
            raise TableError(f"{sheet}: no such file")
        sheet.write_text(splice(sheet.read_text(), render(lines, args.command, commit, missing, figures)))
    except (TableError, KeyError, subprocess.CalledProcessError) as err:
        print(f"ERROR: datasheet_table: {err}", file=sys.stderr)
        return 1
    print(f"{args.datasheet}: {len(lines)} rows and {len(figures)} other figures from {args.run}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
