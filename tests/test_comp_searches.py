"""The searches of benches/comp_offset.sp and benches/comp_delay.sp on a stand-in comparator.

The decks' .control code runs in ngspice unchanged; only the comparator, the kit's MOS and cap_cmim
are replaced by ideal stand-ins: the comparator samples sign(v(inp) - v(inn) - VOS) for about
0.25 ns after each rising CLK edge and holds it on q (qb its complement). With a known VOS each
search has a known answer:
- comp_offset: vos_mv is the middle of the 4.88 uV cell of the -20..+20 mV grid holding VOS;
- comp_delay: recovery_min_lsb is the upper end of the 2/1024 LSB cell holding -VOS/LSB, or up to
  four cells above it (the overload step's tail at R7 through the input RC; the frame
  decides R7 at -1/4 LSB right when VOS > -1/4 LSB, and the search starts from there; else it runs
  the whole -2..0 LSB), meta_in_uv is VOS to 10 nV (the frame's R8 at 0 V sets the first end on
  either side);
- a switching point outside a search's window prints ERROR and no figure.
A missing ngspice fails these tests; nothing is skipped.
"""
import math
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
LSB = 1.81e-3
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")

STUBS = """* stand-ins for the comparator, the kit's MOS and cap_cmim
.param vdd=1.2 vref=1.0 vcm=0.6
.option reltol=1e-4 method=gear
.subckt comparator inp inn clk ibias track q qb vdd vss
bd dec vss v = v(vdd)*0.5*(1 + tanh((v(inp) - v(inn) - ({vos}))*2e9))
bdb decb vss v = v(vdd) - v(dec)
rd clk clkd 1k
cd clkd vss 0.3p
s1 dec hold clk clkd swc
s2 decb holdb clk clkd swc
.model swc sw vt=0.6 vh=0 ron=50 roff=1e15
ch hold vss 1p
chb holdb vss 1p
bq qi vss v = v(hold)
bqb qbi vss v = v(holdb)
rq qi q 100
rqb qbi qb 100
rop vdd outp 10k
ron outp vss 10k
ron2 vdd outn 10k
ron3 outn vss 10k
rload vdd vss 10k
.ends comparator
.subckt sg13_lv_nmos d g s b w=1u l=1u ng=1
r1 d s 1e9
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=1u ng=1
r1 d s 1e9
.ends sg13_lv_pmos
.subckt cap_cmim a b w=1u l=1u
c1 a b {1.5e-3*w*l}
.ends cap_cmim
"""


def run(tmp_path, bench, vos, edit=None):
    """Runs benches/BENCH.sp on the stand-ins with offset vos (V), its text first passed through
    edit if given; returns (figures, log)."""
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH: this test cannot run"
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    assert ".include ../spice/comparator.spice\n" in text
    text = text.replace(".include ../spice/comparator.spice\n", "")
    if edit:
        text = edit(text)
    (tmp_path / "benches").mkdir(exist_ok=True)
    shutil.copy(ROOT / "benches" / "comp_delay_frame.inc", tmp_path / "benches")
    (tmp_path / "deck.sp").write_text(f"* {bench} on stand-ins\n.param vos={vos!r}\n" + STUBS + text)
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    proc = subprocess.run([ngspice, "-b", "deck.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=600, stdin=subprocess.DEVNULL)
    log = proc.stdout + proc.stderr
    assert proc.returncode == 0, log[-3000:]
    figures = {}
    for line in log.splitlines():
        m = FIGURE.match(line)
        if m:
            figures[m.group(1)] = float(m.group(2))
    return figures, log


def errors(log):
    return [l for l in log.splitlines() if l.startswith("ERROR")]


def offset_cell(vos):
    """Middle of the cell of the -20..+20 mV grid (13 halvings) that holds vos, in mV."""
    step = 40e-3 / 2 ** 13
    k = math.floor((vos + 20e-3) / step)
    return (-20e-3 + (k + 0.5) * step) * 1e3


def test_comp_offset_known_answers(tmp_path):
    for vos in (1.2345e-3, -3.21e-3):
        f, log = run(tmp_path, "comp_offset", vos)
        assert not errors(log), errors(log)
        assert abs(f["vos_mv"] - offset_cell(vos)) < 1e-6, (vos, f["vos_mv"])
        assert abs(f["vos_mv"] - vos * 1e3) <= 40 / 2 ** 14 + 1e-9


def test_comp_offset_outside_window_fails(tmp_path):
    f, log = run(tmp_path, "comp_offset", 25e-3)
    assert "vos_mv" not in f
    assert any("did not close" in l for l in errors(log)), log[-2000:]


def recovery_cell(vos):
    """Upper end of the 2/1024 LSB cell holding -vos/LSB: R7's residue -x LSB is right when -x*LSB < vos."""
    return math.ceil(-vos / LSB * 512) / 512


def test_comp_delay_known_answers(tmp_path):
    # -0.1 mV: the frame's R7 at -1/4 LSB is right, the search starts at 0..1/4 LSB, R8 below 0 V;
    # -0.6 mV: R7 at -1/4 LSB is wrong, the whole -2..0 LSB is searched
    # transients: the frame, 7 or 10 recovery trials, 21 metastable trials, the metastable frame
    for vos, ok, runs in ((-0.1e-3, 1, 30), (-0.6e-3, 0, 33)):
        f, log = run(tmp_path, "comp_delay", vos)
        assert not errors(log), errors(log)
        assert f["recovery_ok"] == ok
        assert log.count("No. of Data Rows") == runs, log.count("No. of Data Rows")
        # the +128 LSB step's tail through 50 ohm into 5.4 pF is still a few uV at R7: the search
        # ends up to four cells (7.8 uV) above the ideal one, never below
        shift = f["recovery_min_lsb"] - recovery_cell(vos)
        assert -1e-6 < shift < 4 / 512 + 1e-6, (vos, f["recovery_min_lsb"])
        assert abs(f["meta_in_uv"] - vos * 1e6) < 0.01, (vos, f["meta_in_uv"])


def test_comp_delay_positive_side_and_open_search(tmp_path):
    # +0.05 mV: R8's switching input above 0 V (the frame sets the lower end); every R7 residue of
    # 0..2 LSB is decided right, so the recovery search never moves its lower end and must fail
    f, log = run(tmp_path, "comp_delay", 0.05e-3)
    assert "recovery_min_lsb" not in f
    assert any("recovery margin search did not close" in l for l in errors(log)), errors(log)
    assert abs(f["meta_in_uv"] - 50.0) < 0.01, f["meta_in_uv"]


def test_comp_delay_meta_outside_window_fails(tmp_path):
    f, log = run(tmp_path, "comp_delay", -2.5e-3)
    assert "meta_in_uv" not in f
    assert any("metastable search did not close" in l for l in errors(log)), errors(log)


def no_frame_start(text):
    """comp_delay.sp with both searches started from their whole windows, as before the frame's
    decisions were used."""
    for old, new in (("set rec_right = $&rec_right", "set rec_right = 0"), ("set side8 = $&side8", "set side8 = 0")):
        assert old in text
        text = text.replace(old, new)
    return text


def test_comp_delay_frame_start_same_windows(tmp_path):
    # started from the frame's decisions, both searches close on the windows of the whole searches
    for vos in (-0.1e-3, -0.1035e-3, 0.02e-3):  # two ends one cell apart: an odd one among them
        f, log = run(tmp_path, "comp_delay", vos)
        g, log_full = run(tmp_path, "comp_delay", vos, no_frame_start)
        assert log_full.count("No. of Data Rows") == 1 + 10 + 22 + 1
        assert f["meta_in_uv"] == g["meta_in_uv"], (f["meta_in_uv"], g["meta_in_uv"])
        assert f.get("recovery_min_lsb") == g.get("recovery_min_lsb")
    assert f["meta_in_uv"] > 0 and "recovery_min_lsb" not in f  # +0.02 mV: above 0 V, margin open
