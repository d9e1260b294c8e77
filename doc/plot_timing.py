#!/usr/bin/env python3
"""Draws doc/timing.png, one conversion of the SAR logic, from a VCD of its Icarus bench.

    python3 doc/plot_timing.py [OUT.png]

Runs tests/logic/tb_sar_logic.sv in Icarus with a second top module that dumps the logic's ports,
takes the first conversion after reset from the VCD, and draws CLK, TRACK, EQ, the comparator's
decision, the steps and EOC against the falling edges F0..F14. Needs matplotlib (not CI).
"""
import pathlib
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["rtl/sar_logic.sv", "rtl/sar_cosim.sv", "tests/logic/tb_sar_logic.sv"]
SIGNALS = ["clk", "rst_n", "cmp", "track", "eq", "eoc", "ctl", "dout"]
DUMP = """`timescale 1ns / 1ps
module dump_vcd;
  string path;
  initial begin
    if (!$value$plusargs("vcd=%s", path)) $fatal(1, "dump_vcd: no +vcd=FILE");
    $dumpfile(path);
    $dumpvars(1, tb_sar_logic.dut);
    #600 $dumpoff;
  end
endmodule
"""
# decision read at the rising edge after F(n), step taken at F(n+1)
COMPARES = ["D9", "RS", "D8", "D7", "D6", "D5", "D4", "D3", "D2", "D1", "D0"]
STEPS = {3: "±256", 4: "±16", 5: "±128", 6: "±64", 7: "±32", 8: "±16", 9: "±8", 10: "±4", 11: "±2",
         12: "±1", 13: "DONE"}


class VcdError(Exception):
    pass


def read_vcd(text, names):
    """Changes of the named signals (first declaration of each name): {name: [(t_ns, value str)]}."""
    ids, scale, t, out = {}, None, 0.0, {n: [] for n in names}
    tokens = iter(text.split("\n"))
    for line in tokens:
        s = line.strip()
        if s.startswith("$timescale"):
            body = s if "$end" in s else s + " " + next(tokens).strip()
            unit = body.replace("$timescale", "").replace("$end", "").strip()
            scale = {"1ps": 1e-3, "10ps": 1e-2, "100ps": 0.1, "1ns": 1.0}.get(unit.replace(" ", ""))
        elif s.startswith("$var"):
            f = s.split()
            if f[4] in out and f[4] not in ids.values():
                ids[f[3]] = f[4]
        elif s.startswith("#"):
            t = int(s[1:]) * (scale or 0)
        elif s and s[0] in "01xz" and s[1:] in ids:
            out[ids[s[1:]]].append((t, s[0]))
        elif s.startswith("b"):
            value, code = s[1:].split()
            if code in ids:
                out[ids[code]].append((t, value))
    if scale is None:
        raise VcdError("no $timescale in the VCD")
    missing = [n for n in names if not out[n]]
    if missing:
        raise VcdError(f"no changes of {missing} in the VCD")
    return out


def value_at(changes, t):
    v = changes[0][1]
    for tc, vc in changes:
        if tc > t:
            break
        v = vc
    return v


def first_conversion(w):
    """Time of F0 of the first conversion after reset: the first rise of track with rst_n high."""
    for t, v in w["track"]:
        if v == "1" and value_at(w["rst_n"], t) == "1":
            return t
    raise VcdError("track never rises after reset")


def run_bench(folder):
    folder = pathlib.Path(folder)
    (folder / "dump.sv").write_text(DUMP)
    vvp, vcd = folder / "tb.vvp", folder / "logic.vcd"
    subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_sar_logic", "-s", "dump_vcd",
                    *[str(ROOT / s) for s in SOURCES], str(folder / "dump.sv")], check=True)
    bench = subprocess.run(["vvp", "-n", str(vvp), f"+vcd={vcd}"], capture_output=True, text=True)
    if bench.returncode != 0 or "failures = 0" not in bench.stdout:
        raise VcdError("the logic bench failed:\n" + bench.stdout[-2000:])
    return vcd.read_text()


def draw(w, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    f0 = first_conversion(w)
    tclk = 1000.0 / 140.0
    t0, t1 = f0 - 0.6 * tclk, f0 + 14.6 * tclk
    rows = ["CLK", "TRACK", "EQ", "CMP", "EOC"]
    keys = ["clk", "track", "eq", "cmp", "eoc"]
    fig, ax = plt.subplots(figsize=(11, 3.6), dpi=100)
    for i, (label, key) in enumerate(zip(rows, keys)):
        y0 = (len(rows) - 1 - i) * 1.5
        ts, ys = [t0], [int(value_at(w[key], t0) == "1")]
        for t, v in w[key]:
            if t0 < t < t1:
                ts += [t, t]
                ys += [ys[-1], int(v == "1")]
        ts.append(t1)
        ys.append(ys[-1])
        ax.plot([t - f0 for t in ts], [y0 + 0.9 * y for y in ys], color="black", lw=1)
        ax.text(t0 - f0 - 0.3, y0 + 0.4, label, ha="right", va="center", fontsize=9)
    y_clk = (len(rows) - 1) * 1.5
    for n in range(15):
        tf = n * tclk
        ax.axvline(tf, color="0.85", lw=0.6, zorder=0)
        ax.text(tf, y_clk + 1.25, f"F{n}", ha="center", fontsize=7)
        if n in STEPS:
            ax.text(tf, -0.75, STEPS[n], ha="center", fontsize=7, color="tab:blue")
    for k, name in enumerate(COMPARES):
        ax.text((k + 2.5) * tclk, y_clk + 0.95, name, ha="center", fontsize=7, color="tab:red")
    ax.text(13 * tclk, -1.25, "dout, eoc", ha="center", fontsize=7, color="tab:blue")
    ax.text(-0.6 * tclk, -0.75, "steps:", ha="left", fontsize=7, color="tab:blue")
    ax.set_xlim(t0 - f0 - 4.5, t1 - f0)
    ax.set_ylim(-1.5, y_clk + 1.6)
    ax.set_yticks([])
    ax.set_xlabel("time from F0, ns (140 MHz; falling edges F0..F14, compares on the rising edges)")
    for side in ("left", "right", "top"):
        ax.spines[side].set_visible(False)
    fig.tight_layout()
    fig.savefig(out)


def main():
    out = pathlib.Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "doc" / "timing.png"
    try:
        with tempfile.TemporaryDirectory() as tmp:
            waves = read_vcd(run_bench(tmp), SIGNALS)
        draw(waves, out)
    except (VcdError, subprocess.CalledProcessError, OSError) as err:
        print(f"ERROR: plot_timing: {err}", file=sys.stderr)
        return 1
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
