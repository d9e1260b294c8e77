"""Tests of the logic flow's figure reader (flow/flow_figures.py) on logs written here."""
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_figures as ff  # noqa: E402

SLOW = """Warning: There is 1 unconstrained endpoint.
setup_slack_slow_ns = 0.0599
hold_slack_slow_ns = 0.4185
step_slack_slow_ns = -0.1250
clk_cmp_skew_slow_ns = -0.0070
"""
FAST = """setup_slack_fast_ns = 0.3097
hold_slack_fast_ns = 0.1773
step_slack_fast_ns = 0.3097
clk_cmp_skew_fast_ns = 0.0210
"""
POWER = "Annotated 53 pin activities.\nlogic_power_uw = 1115.57\n"
ROUTE = ("[INFO DRT-0199]   Number of violations = 6.\n"
         "[INFO DRT-0199]   Number of violations = 0.\n")


def work(tmp_path, slow=SLOW, fast=FAST, power=POWER, route=ROUTE):
    (tmp_path / "timing_slow.log").write_text(slow)
    (tmp_path / "timing_fast.log").write_text(fast)
    (tmp_path / "power.log").write_text(power)
    if route is not None:
        log = tmp_path / ff.ROUTE_LOG
        log.parent.mkdir(parents=True)
        log.write_text(route)
    return tmp_path


def test_known_logs(tmp_path):
    f = ff.figures(work(tmp_path))
    assert f["setup_slack_ns"] == 0.0599          # slow's setup, not fast's 0.3097
    assert f["hold_slack_ns"] == 0.1773           # fast's hold, not slow's 0.4185
    assert f["route_violations"] == 0
    assert f["clk_to_out_ns"] == pytest.approx(0.625)  # 0.5 - (-0.125): a late output
    assert f["clk_cmp_skew_ns"] == -0.0070        # sign kept
    assert f["logic_power_uw"] == 1115.57


def test_clk_to_out_sign():
    assert ff.clk_to_out(0.06) == pytest.approx(0.44)
    assert ff.clk_to_out(-0.06) == pytest.approx(0.56)


@pytest.mark.parametrize("counts, last", [((6, 0), 0), ((0, 6), 6)])
def test_route_takes_the_last_count(counts, last):
    text = "".join(f"[INFO DRT-0199]   Number of violations = {n}.\n" for n in counts)
    assert ff.route_violations(text) == last


def test_missing_route_line_fails(tmp_path):
    with pytest.raises(ValueError, match="DRT-0199"):
        ff.figures(work(tmp_path, route="[INFO DRT-0195] Start detail routing.\n"))


def test_missing_route_log_fails(tmp_path):
    with pytest.raises(OSError):
        ff.figures(work(tmp_path, route=None))


def test_garbled_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="garbled"):
        ff.figures(work(tmp_path, slow=SLOW.replace("0.0599", "nan")))
    with pytest.raises(ValueError, match="garbled"):
        ff.route_violations("[INFO DRT-0199]   Number of violations = many.\n")


def test_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="hold_slack_fast_ns"):
        ff.figures(work(tmp_path, fast=FAST.replace("hold_slack_fast_ns = 0.1773\n", "")))


def test_unread_workload_fails(tmp_path):
    with pytest.raises(ValueError, match="annotated 4 pins"):
        ff.figures(work(tmp_path, power="Annotated 4 pin activities.\nlogic_power_uw = 50\n"))
    other = tmp_path / "no_vcd"
    other.mkdir()
    with pytest.raises(ValueError, match="VCD"):
        ff.figures(work(other, power="logic_power_uw = 50\n"))


def test_script_exits_non_zero_on_missing_logs(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "flow" / "flow_figures.py"), str(tmp_path)],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "flow_figures" in run.stderr
