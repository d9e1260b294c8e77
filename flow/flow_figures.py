"""flow_figures: the logic flow's figures, read from its logs.

Reads the sign-off sessions' logs (timing_slow.log, timing_fast.log, power.log) and the stock flow's
detailed-routing log in the work folder, and prints name = number lines: setup slack at slow, hold
slack at fast, the routing violations of the last DRT-0199 line, clk_cmp's skew and the clock-to-
output against clk_cmp. A missing log, figure or count, or a garbled one, exits non-zero.
"""
import re
import sys
from pathlib import Path

STEP_BUDGET_NS = 0.5    # T/2 - 3.071 ns: clk_cmp's edge to ctl, track and eq (flow/sar_logic.sdc)
PORTS = 53              # ports of sar_logic, each annotated from the workload's VCD
ROUTE_LOG = "logs/ihp-sg13g2/sar_logic/base/5_2_route.log"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figure(text, name):
    """The last `name = number` of a log; a missing or garbled one raises ValueError."""
    values = []
    for line in text.splitlines():
        if re.match(rf"^{re.escape(name)}\s*=", line):
            m = re.match(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", line)
            if not m:
                raise ValueError(f"garbled figure line: {line!r}")
            values.append(float(m.group(1)))
    if not values:
        raise ValueError(f"no figure {name}")
    return values[-1]


def route_violations(text):
    """The count of the last DRT-0199 line (detailed routing's last iteration)."""
    counts = []
    for line in text.splitlines():
        if "DRT-0199" in line:
            m = re.search(r"Number of violations = (\d+)\.?\s*$", line)
            if not m:
                raise ValueError(f"garbled DRT-0199 line: {line!r}")
            counts.append(int(m.group(1)))
    if not counts:
        raise ValueError("no DRT-0199 line: detailed routing did not report")
    return counts[-1]


def annotated_pins(text):
    """Pins annotated from the VCD; fewer than the block's ports raises ValueError."""
    m = re.search(r"^Annotated (\d+) pin activities\.$", text, re.MULTILINE)
    if not m:
        raise ValueError("no VCD annotation line: the workload was not read")
    if int(m.group(1)) < PORTS:
        raise ValueError(f"the VCD annotated {m.group(1)} pins, not the {PORTS} ports")
    return int(m.group(1))


def clk_to_out(step_slack_ns):
    """Latest step output after clk_cmp's edge, from the worst slack of ctl, track and eq."""
    return STEP_BUDGET_NS - step_slack_ns


def figures(work):
    work = Path(work)
    slow = (work / "timing_slow.log").read_text()
    fast = (work / "timing_fast.log").read_text()
    power = (work / "power.log").read_text()
    annotated_pins(power)
    return {
        "setup_slack_ns": figure(slow, "setup_slack_slow_ns"),
        "hold_slack_ns": figure(fast, "hold_slack_fast_ns"),
        "route_violations": route_violations((work / ROUTE_LOG).read_text()),
        "clk_to_out_ns": clk_to_out(figure(slow, "step_slack_slow_ns")),
        "clk_cmp_skew_ns": figure(slow, "clk_cmp_skew_slow_ns"),
        "clk_cmp_skew_fast_ns": figure(fast, "clk_cmp_skew_fast_ns"),
        "setup_slack_fast_ns": figure(fast, "setup_slack_fast_ns"),
        "hold_slack_slow_ns": figure(slow, "hold_slack_slow_ns"),
        "logic_power_uw": figure(power, "logic_power_uw"),
    }


def main(argv):
    if len(argv) != 2:
        sys.exit("usage: flow_figures.py WORK")
    try:
        found = figures(argv[1])
    except (OSError, ValueError) as e:
        sys.exit(f"flow_figures: {e}")
    for name, value in found.items():
        print(f"{name} = {value:g}" if name == "route_violations" else f"{name} = {value:.4f}")


if __name__ == "__main__":
    main(sys.argv)
