"""Tests of the SAR logic (rtl/sar_logic.sv) and of its d_cosim view (spice/sar_logic.spice).

1. The Icarus bench tests/logic/tb_sar_logic.sv passes (no failure, no unknown output), and it
   reports a planted wrong expectation (+perturb_expected, which moves the expected code, not the
   design) as a failure of every code check, and a clk_cmp that is not clk (the tree is ideal in
   simulation) as a failure at every clock edge. With +vcd it writes the flow's power workload.
2. A d_cosim smoke run in ngspice (tests/cases/cosim_smoke.sp): track high for 2 of 14 clocks,
   every output 0.5 ns (+-0.1 ns) after CLK's falling edge, and a fixed cmp pattern giving the
   codes 707, 316 and 1023 on dout's pins. The vvp file is built by the Makefile's rule in a
   temporary folder. A vvp file that cannot be loaded must fail the same checks.
A missing tool (iverilog, vvp, ngspice, make) fails these tests; nothing is skipped.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = [ROOT / "rtl" / "sar_logic.sv", ROOT / "rtl" / "sar_cosim.sv"]
BENCH = ROOT / "tests" / "logic" / "tb_sar_logic.sv"
SMOKE = ROOT / "tests" / "cases" / "cosim_smoke.sp"
SUBCKT = ROOT / "spice" / "sar_logic.spice"

VDD = 1.2
T_CLK_NS = 1e3 / 140.0
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


def tool(name):
    """Path of a tool; a missing one fails the test (it must not pass or skip)."""
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this test cannot run"
    return path


def figures(text, required):
    """name = number lines of a run's output as a dict; every required name must be there."""
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in required if n not in found]
    if missing:
        raise ValueError(f"missing figures: {', '.join(missing)}")
    return found


# ---------------------------------------------------------------------------- Icarus bench

BENCH_FIGURES = ["checks", "conversions", "expected_misses", "unknown_outputs", "failures"]


def run_bench(tmp_path, *plusargs, sources=None, required=BENCH_FIGURES):
    """Compile and run the bench; returns (exit code, output, figures)."""
    sources = RTL + [BENCH] if sources is None else sources
    vvp_file = tmp_path / "tb_sar_logic.vvp"
    comp = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-o", str(vvp_file), "-s", "tb_sar_logic"]
        + [str(s) for s in sources],
        capture_output=True, text=True, timeout=120)
    if comp.returncode != 0 or not vvp_file.exists():
        raise RuntimeError(f"iverilog failed:\n{comp.stdout}{comp.stderr}")
    run = subprocess.run([tool("vvp"), "-n", str(vvp_file)] + list(plusargs),
                         capture_output=True, text=True, timeout=600, cwd=tmp_path)
    out = run.stdout + run.stderr
    return run.returncode, out, figures(out, required)


def test_bench_passes(tmp_path):
    rc, out, f = run_bench(tmp_path)
    assert rc == 0, out[-3000:]
    assert f["failures"] == 0, out[-3000:]
    assert f["unknown_outputs"] == 0
    # every section ran: 14 points, 1729 sweep, 2122 edge, 1000 random, 1 after reset (ideal);
    # 482 MSB, 482 RS, 1000 random (errors); 1 expected miss
    assert f["conversions"] == 6831
    assert f["expected_misses"] == 1
    assert "expected miss: vin 18 with a 20-LSB MSB error gives 527, ideal 529" in out
    assert f["checks"] > 700000


def test_bench_reports_planted_expectation(tmp_path):
    # +2 on every expected code is outside both tolerances (0 ideal, 1 with injected errors), so
    # each of the 6830 code checks fails; the design is untouched.
    rc, out, f = run_bench(tmp_path, "+perturb_expected=2")
    assert rc == 0   # a completed run: its failures are the figure that fails the row
    assert f["failures"] == f["conversions"] - f["expected_misses"] == 6830
    assert f["unknown_outputs"] == 0


def test_bench_reports_a_wrong_clk_cmp(tmp_path):
    # clk_cmp inverted: the comparator would evaluate on the logic's edge; every clk_cmp check fails
    rtl = RTL[0].read_text()
    assert "assign clk_cmp = clk;" in rtl
    bad = tmp_path / "sar_logic.sv"
    bad.write_text(rtl.replace("assign clk_cmp = clk;", "assign clk_cmp = ~clk;"))
    rc, out, f = run_bench(tmp_path, sources=[bad, RTL[1], BENCH])
    assert rc == 0
    assert f["failures"] > 2 * 6831 * 14 * 0.9, out[-2000:]   # two edges a clock
    assert "clk_cmp = 0 with clk = 0" not in out
    assert "clk_cmp = 1 with clk = 0" in out


def test_bench_writes_the_workload(tmp_path):
    # +vcd: the flow's power workload, the logic over the 1000 random conversions, then a stop
    vcd = tmp_path / "w.vcd"
    rc, out, f = run_bench(tmp_path, f"+vcd={vcd}", required=["failures", "vcd_conversions"])
    assert rc == 0, out[-2000:]
    assert f["failures"] == 0 and f["vcd_conversions"] == 1000
    head = vcd.read_text()[:20000]
    for port in ["clk", "clk_cmp", "cmp", "rst_n", "ctl", "track", "eq", "dout", "eoc"]:
        assert f" {port} " in head, port
    assert "$scope module dut $end" in head


def test_bench_fails_without_the_design(tmp_path):
    with pytest.raises(RuntimeError, match="iverilog failed"):
        run_bench(tmp_path, sources=[RTL[1], BENCH])  # sar_logic.sv missing


def test_figures_rejects_garbled_output():
    assert figures("failures = 0\nunknown_outputs = 3\n", ["failures"])["unknown_outputs"] == 3
    with pytest.raises(ValueError, match="failures"):
        figures("failures: 0\nFATAL\n", ["failures"])


# ---------------------------------------------------------------------------- d_cosim smoke run

DELAYS = ["dly_track_rise", "dly_eq_fall", "dly_track_fall", "dly_ctl0_fall", "dly_ctl19_rise",
          "dly_ctl17_rise", "dly_ctl15_rise", "dly_ctl32_fall", "dly_ctl16_fall", "dly_eoc_rise",
          "dly_dout9_rise", "dly_dout0_rise", "dly_eoc_fall", "dly_ctl1_rise", "dly_ctl18_fall",
          "dly_ctl35_rise", "dly_ctl34_fall"]
LEVEL_SETS = {"v_pre": 0, "v0": 707, "v1": 316, "v2": 1023}  # dout before the first F13, after each
SMOKE_FIGURES = (["track_high", "track_period"] + DELAYS
                 + [f"{s}_dout{k}" for s in LEVEL_SETS for k in range(10)])


def run_smoke(tmp_path, vvp_path=None, timeout=300):
    """Build the vvp by the Makefile's rule, run the smoke deck; returns (exit code, log)."""
    (tmp_path / "rtl").mkdir()
    for src in RTL:
        shutil.copy(src, tmp_path / "rtl" / src.name)
    make = subprocess.run([tool("make"), "-f", str(ROOT / "Makefile"), "-C", str(tmp_path),
                           "build/sar_logic.vvp"], capture_output=True, text=True, timeout=120)
    assert make.returncode == 0 and (tmp_path / "build" / "sar_logic.vvp").exists(), \
        make.stdout + make.stderr
    subckt = SUBCKT.read_text()
    assert "$ROOT/build/sar_logic.vvp" in subckt
    if vvp_path is not None:
        subckt = subckt.replace("$ROOT/build/sar_logic.vvp", vvp_path)
    (tmp_path / "sar_logic.spice").write_text(subckt.replace("$ROOT", str(tmp_path)))
    shutil.copy(SMOKE, tmp_path / SMOKE.name)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    # A time-out counts as a failed run (rc None): with a vvp file it cannot load, ngspice 45
    # sometimes hangs instead of running on with the outputs at 0.
    out, err = tmp_path / "ngspice.out", tmp_path / "ngspice.err"
    with open(out, "w") as fo, open(err, "w") as fe:
        try:
            rc = subprocess.run([tool("ngspice"), "-b", SMOKE.name], stdin=subprocess.DEVNULL,
                                stdout=fo, stderr=fe, timeout=timeout, cwd=tmp_path).returncode
        except subprocess.TimeoutExpired:
            rc = None
    return rc, out.read_text() + err.read_text()


def check_smoke(rc, log):
    """Raise AssertionError unless the run shows the sequence, the timing and the codes."""
    assert rc == 0, log[-3000:]
    bad = [l for l in log.splitlines() if re.search(r"\berror\b|failed", l, re.IGNORECASE)]
    assert not bad, "\n".join(bad[:20])
    try:
        f = figures(log, SMOKE_FIGURES)
    except ValueError as e:
        raise AssertionError(str(e)) from e
    # track high for 2 of 14 clocks
    assert abs(f["track_high"] - 2 * T_CLK_NS) < 0.02, f["track_high"]
    assert abs(f["track_period"] - 14 * T_CLK_NS) < 0.02, f["track_period"]
    # 0.5 ns +- 0.1 ns from CLK's falling edge (50 %) to each output (50 %)
    late = {n: f[n] for n in DELAYS if not 0.4 <= f[n] <= 0.6}
    assert not late, late
    # dout: rail levels only, and the expected codes
    for s, code in LEVEL_SETS.items():
        levels = [f[f"{s}_dout{k}"] for k in range(10)]
        assert all(min(abs(v), abs(v - VDD)) < 0.01 for v in levels), (s, levels)
        got = sum(1 << k for k, v in enumerate(levels) if v > VDD / 2)
        assert got == code, f"{s}: dout {got}, expected {code}"
    return f


def test_cosim_smoke(tmp_path):
    rc, log = run_smoke(tmp_path)
    f = check_smoke(rc, log)
    print({n: f[n] for n in ["track_high", "track_period"] + DELAYS})


def test_cosim_smoke_fails_without_vvp(tmp_path):
    # d_cosim does not stop on a vvp file it cannot load: the run goes on with the outputs at 0
    # (or hangs: a good run takes about 3 s, so 30 s is a time-out), and the checks must catch it.
    # 30 s, not less: a run that goes on with the outputs at 0 must end inside it on a loaded
    # machine, so that the checks catch the outputs and not only the time-out.
    rc, log = run_smoke(tmp_path, vvp_path=str(tmp_path / "build" / "missing.vvp"), timeout=30)
    with pytest.raises(AssertionError):
        check_smoke(rc, log)
