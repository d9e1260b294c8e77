"""The bench eq_residue's measurement, run in ngspice on known waveforms.

The lines after the bench's `* measurement` comment (to `.endc`) run on ideal sources standing in
for TOPP, TOPN, TRACK and EQ, timed as the bench drives them: EQ rises at 48.57 and 84.29 ns,
TRACK at 20, 55.71 and 91.43 ns. The plates' difference is `held` at each EQ rise, moves to the
residue `r` at the next TRACK rise and leaves it 1 ns later (a track starting), so a read at any
other instant gives another number. A missing tool fails; nothing is skipped.
"""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "eq_residue.sp"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
VDD = 1.2
T_TRACK = [20.0, 55.714, 91.429]    # ns, TRACK's rises
T_FALL = [34.286, 70.0]             # ns, TRACK's falls (the samples)
T_EQ = [48.571, 84.286]             # ns, EQ's rises; EQ falls as TRACK rises


def measurement():
    text = BENCH.read_text()
    start = text.index("* measurement")
    return text[start:text.index(".endc", start)]


def pwl(points):
    return " ".join(f"{t}n {v}" for t, v in points)


def pulses(rises, falls, end=95.0):
    pts = [(0, 0)]
    for n, r in enumerate(rises):
        pts += [(r - 0.025, 0), (r + 0.025, VDD)]
        if n < len(falls):
            pts += [(falls[n] - 0.025, VDD), (falls[n] + 0.025, 0)]
    return pwl(pts + [(end, pts[-1][1])])


def run(tmp_path, held, residues, track=T_TRACK, eq=T_EQ):
    """The measurement on plates that hold `held` (V) at each EQ rise and `residues` (V) at the
    TRACK rise after it; returns the figures printed and the log."""
    diff = [(0, 0), (T_TRACK[0] + 1, 0)]
    for n, (h, r) in enumerate(zip(held, residues)):
        diff += [(T_FALL[n], h), (T_EQ[n], h), (T_TRACK[n + 1], r), (T_TRACK[n + 1] + 1, 0.5)]
    diff.append((95, 0.5))
    topp = pwl([(t, 0.6 + d / 2) for t, d in diff])
    topn = pwl([(t, 0.6 - d / 2) for t, d in diff])
    eq_falls = [t for t in track if t > eq[0]]
    deck = "\n".join([
        "eq_residue measurement on known waveforms",
        f"vp topp 0 pwl({topp})",
        f"vn topn 0 pwl({topn})",
        f"vt trk 0 pwl({pulses(track, T_FALL)})",
        f"ve eq 0 pwl({pulses(eq, eq_falls)})",
        ".control",
        "set num_threads=1",
        "tran 0.01n 95n",
        measurement(),
        ".endc",
        ".end", ""])
    (tmp_path / "m.sp").write_text(deck)
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this test cannot run"
    done = subprocess.run([ngspice, "-b", "m.sp"], cwd=tmp_path, capture_output=True, text=True,
                          stdin=subprocess.DEVNULL, timeout=60)
    log = done.stdout + done.stderr
    found = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found, log


@pytest.mark.parametrize("residues,worst", [((0.040, -0.070), 70.0), ((-0.070, 0.040), 70.0),
                                            ((0.070, -0.040), 70.0), ((-0.040, 0.070), 70.0)])
def test_worst_of_both_reads_in_either_order_and_sign(tmp_path, residues, worst):
    f, log = run(tmp_path, (1.0, -1.1), residues)
    assert f["eq_residue_mv"] == pytest.approx(worst, abs=0.2), log[-2000:]
    assert f["held_fs_v"] == pytest.approx(1.0, abs=0.005)
    assert f["held_or_v"] == pytest.approx(-1.1, abs=0.005)


def test_read_as_track_rises_not_later(tmp_path):
    # 1 ns after each TRACK rise the difference is 500 mV: a read there would print 500
    f, log = run(tmp_path, (1.0, -1.1), (0.0, 0.002))
    assert f["eq_residue_mv"] == pytest.approx(2.0, abs=0.2), log[-2000:]


@pytest.mark.parametrize("track,eq", [(T_TRACK[:2], T_EQ), (T_TRACK, T_EQ[:1])])
def test_a_missing_edge_prints_no_figure(tmp_path, track, eq):
    f, log = run(tmp_path, (1.0, -1.1), (0.01, 0.01), track=track, eq=eq)
    assert "eq_residue_mv" not in f
    assert "ERROR" in log


@pytest.mark.parametrize("held", [(0.5, -1.1), (1.0, -0.9), (-1.0, 1.1)])
def test_plates_that_did_not_hold_the_samples_print_no_figure(tmp_path, held):
    f, log = run(tmp_path, held, (0.01, 0.01))
    assert "eq_residue_mv" not in f
    assert "ERROR" in log
