"""Tests of clk_cmp's skew measurement (flow/balance.tcl) in OpenROAD, on a netlist written here.

Two falling-edge registers (an inverter each before a rising-edge flip-flop) and clk_cmp's port
buffer hang on one clock buffer; set_assigned_delay fixes every delay, so the registers' mean
latency is known (0.1 + (d1 + d2) / 2) and the skew is the port buffer's delay minus (d1 + d2) / 2.
A missing tree and a port without clk_cmp must fail. A missing tool fails; nothing is skipped.
"""
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

NETLIST = """module t (clk, d, clk_cmp, q1, q2);
  input clk, d;
  output clk_cmp, q1, q2;
  wire n, m1, m2;
  sg13g2_buf_1 ub (.A(clk), .X(n));
  sg13g2_inv_1 u1 (.A(n), .Y(m1));
  sg13g2_inv_1 u2 (.A(n), .Y(m2));
  sg13g2_dfrbpq_1 f1 (.CLK(m1), .D(d), .RESET_B(d), .Q(q1));
  sg13g2_dfrbpq_1 f2 (.CLK(m2), .D(d), .RESET_B(d), .Q(q2));
  sg13g2_buf_1 uc (.A(n), .X(clk_cmp));
endmodule
"""


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH: this test cannot run"
    return path


def clock_arrival():
    """signoff's SDC helpers, beside its bin folder (as flow/logic_flow.sh finds them)."""
    path = Path(os.path.realpath(tool("signoff"))).parent.parent / "sdc.tcl"
    assert path.exists(), f"missing {path}"
    return path


def skew(tmp_path, d1, d2, dc, propagated=True, generated=True, at="port"):
    platform = Path(os.environ["FLOW_HOME"]) / "platforms" / "ihp-sg13g2"
    (tmp_path / "t.v").write_text(NETLIST)
    lines = [
        "define_corners slow",
        f"read_liberty -corner slow {platform}/lib/sg13g2_stdcell_slow_1p08V_125C.lib",
        f"read_lef {platform}/lef/sg13g2_tech.lef",
        f"read_lef {platform}/lef/sg13g2_stdcell.lef",
        "read_verilog t.v", "link_design t",
        "create_clock -name clk -period 7.0 [get_ports clk]",
    ]
    if generated:
        lines.append("create_generated_clock -name clk_cmp -source [get_ports clk] -divide_by 1 "
                     "[get_ports clk_cmp]")
    if propagated:
        lines.append("set_propagated_clock [all_clocks]")
    for inst, pins, delay in [("ub", "A X", 0.1), ("u1", "A Y", d1), ("u2", "A Y", d2),
                              ("uc", "A X", dc)]:
        a, y = pins.split()
        lines.append(f"set_assigned_delay -cell -from {inst}/{a} -to {inst}/{y} {delay}")
    lines += [f"source {clock_arrival()}", f"source {ROOT / 'flow' / 'balance.tcl'}",
              f'puts "skew = [sar_clk_cmp_skew slow {at}]"']
    (tmp_path / "t.tcl").write_text("\n".join(lines) + "\n")
    run = subprocess.run([tool("openroad"), "-exit", "-no_init", "-no_splash", "t.tcl"],
                         capture_output=True, text=True, timeout=120, cwd=tmp_path)
    out = run.stdout + run.stderr
    m = re.search(r"^skew = (\S+)$", out, re.MULTILINE)
    if run.returncode != 0 or not m or "Error" in out:
        raise RuntimeError(out[-2000:])
    return float(m.group(1))


@pytest.mark.parametrize("at", ["port", "driver"])
def test_balanced_port_reads_zero(tmp_path, at):
    assert skew(tmp_path, 0.05, 0.35, 0.20, at=at) == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("d1, d2", [(0.05, 0.35), (0.35, 0.05)])
def test_early_port_is_negative_in_both_orders(tmp_path, d1, d2):
    # mean of 0.15 and 0.45 is 0.30; the port at 0.15: -0.15 (not -0.30: the mean, not the worst)
    assert skew(tmp_path, d1, d2, 0.05) == pytest.approx(-0.15, abs=1e-6)


def test_late_port_is_positive(tmp_path):
    assert skew(tmp_path, 0.05, 0.35, 0.35, at="driver") == pytest.approx(0.15, abs=1e-6)


def test_no_tree_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no clock tree"):
        skew(tmp_path, 0.05, 0.35, 0.20, propagated=False)


def test_port_without_clk_cmp_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no rising edge of clk_cmp"):
        skew(tmp_path, 0.05, 0.35, 0.20, generated=False)
