"""doc/datasheet_table.py: min, typ and max over the corners, sources, and failing inputs."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import datasheet_table as dt  # noqa: E402

LIMITS = """
kind = "models"
[[spec]]
name = "noise"
figure = "nb.vn_mv"
max = 0.5
unit = "mV rms"
[[spec]]
name = "offset"
figure = "ob.vos_mv"
max = 2.0
unit = "mV"
samples = 30
statistic = "sigma"
[[spec]]
name = "gain"
figure = "gb.gain"
min = 1.0
max = 1.15
"""
CONFIG = """
include = "limits.toml"
[[cell]]
name = "comparator"
layout = "build/gds/comparator.gds"
[[bench]]
name = "nb"
deck = "benches/nb.sp"
[[bench]]
name = "ob"
deck = "benches/ob.sp"
[[bench]]
name = "gb"
deck = "benches/gb.sp"
"""
HEADER = "row,where,value,unit,netlist\n"
NOISE = {"tt": "0.24", "ss_cold": "0.18", "ss_hot": "0.27", "ff_hot": "0.43"}


@pytest.fixture
def project(tmp_path, monkeypatch):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "config.toml").write_text(CONFIG)
    (tmp_path / "spice").mkdir()
    (tmp_path / "benches").mkdir()
    (tmp_path / "spice" / "comparator.spice").write_text("* comparator\n.include preamp.spice\n")
    (tmp_path / "spice" / "preamp.spice").write_text("* preamp\n")
    (tmp_path / "spice" / "cdac.spice").write_text("* cdac\n")
    (tmp_path / "benches" / "nb.sp").write_text("* nb\n.include ../spice/comparator.spice\n")
    (tmp_path / "benches" / "ob.sp").write_text("* ob\n.include ../spice/comparator.spice\n")
    (tmp_path / "benches" / "gb.sp").write_text("* gb\n.include ../spice/cdac.spice\n")
    monkeypatch.chdir(tmp_path)
    return tmp_path


def write_csv(folder, lines):
    (folder / "run" / "spec").mkdir(parents=True, exist_ok=True)
    path = folder / "run" / "spec" / "values.csv"
    path.write_text(HEADER + "".join(line + "\n" for line in lines))
    return path


def table(project, lines):
    values = dt.read_values(write_csv(project, lines))
    specs, benches, drawn = dt.read_config("config.toml")
    return {line[0]: line for line in dt.summarise(values, specs, benches, drawn)}


@pytest.mark.parametrize("order", [list(NOISE), list(reversed(NOISE))])
def test_min_typ_max_in_both_orders(project, order):
    line = table(project, [f"noise,{c},{NOISE[c]},mV rms,configured" for c in order])["noise"]
    _, figure, unit, lo, typ, hi, limit, src, run = line
    assert (lo, typ, hi) == (0.18, 0.24, 0.43)
    assert (figure, unit, limit) == ("nb.vn_mv", "mV rms", "≤ 0.5")
    assert src == "extracted comparator"
    assert run.startswith("`nb` at ")


def test_typ_is_tt_not_the_first_corner(project):
    line = table(project, ["noise,ff_hot,0.43,mV rms,configured", "noise,tt,0.24,mV rms,configured"])["noise"]
    assert line[4] == 0.24


def test_no_tt_leaves_typ_empty(project):
    line = table(project, ["noise,ss_hot,0.27,mV rms,configured", "noise,ff_hot,0.43,mV rms,configured"])["noise"]
    assert (line[3], line[4], line[5]) == (0.27, None, 0.43)


def test_sample_statistic_and_sources(project):
    rows = table(project, ['offset,"tt, sigma of 30 samples",1.89,mV,configured',
                           "gain,tt,1.065,,configured", "gain,ss_cold,1.063,,configured"])
    assert rows["offset"][3:6] == (None, 1.89, None)
    assert "sigma of 30 samples" in rows["offset"][8]
    assert rows["gain"][6] == "≥ 1, ≤ 1.15"
    assert rows["gain"][7] == "schematic"       # the CDAC has no layout
    schematic = table(project, ["noise,tt,0.28,mV rms,schematic"])["noise"]
    assert schematic[7] == "schematic"


def test_corner_with_settings_is_its_own_corner_and_not_tt(project):
    # a row with `at` (the supply of its own): signoff's where is "CORNER vdd=V"
    line = table(project, ["noise,ff_hot vdd=1.08,0.61,mV rms,configured"])["noise"]
    assert (line[3], line[4], line[5]) == (0.61, None, 0.61)
    assert line[8] == "`nb` at ff_hot vdd=1.08"
    both = table(project, ["noise,tt vdd=1.08,0.3,mV rms,configured", "noise,tt,0.24,mV rms,configured"])["noise"]
    assert (both[3], both[4], both[5]) == (0.24, 0.24, 0.3)


@pytest.mark.parametrize("lines", [
    ["noise,tt,abc,mV rms,configured"],               # not a number
    ["noise,tt,nan,mV rms,configured"],               # not finite
    ["noise,tt,0.24,mV rms"],                         # a field short
    ["noise,tt,0.24,mV rms,extracted"],               # unknown netlist
    ["noise,tt at 1.0 V,0.24,mV rms,configured"],     # unknown where
    ["noise,ff_hot vdd=,0.24,mV rms,configured"],     # a setting without its value
    ["noise,ff_hot vdd=1.08V,0.24,mV rms,configured"],  # a setting with its unit
    ["unknown_row,tt,0.24,mV rms,configured"],        # row not in the configuration
    ["noise,tt,0.24,mV rms,configured", "noise,tt,0.25,mV rms,configured"],   # corner twice
    ["noise,tt,0.24,mV rms,configured", "noise,ss_hot,240,uV rms,configured"],  # two units
])
def test_garbled_input_fails(project, lines):
    with pytest.raises(dt.TableError):
        table(project, lines)


def test_empty_or_headerless_file_fails(project):
    path = write_csv(project, [])
    with pytest.raises(dt.TableError):
        dt.read_values(path)
    path.write_text("noise,tt,0.24,mV rms,configured\n")
    with pytest.raises(dt.TableError):
        dt.read_values(path)


def test_missing_file_fails(project):
    with pytest.raises(dt.TableError):
        dt.read_values(project / "nowhere" / "values.csv")
    with pytest.raises(dt.TableError):
        dt.read_config("nowhere.toml")


def test_main_writes_between_markers_and_fails_without_them(project):
    write_csv(project, [f"noise,{c},{v},mV rms,configured" for c, v in NOISE.items()])
    sheet = project / "sheet.md"
    sheet.write_text(f"# sheet\n{dt.BEGIN}\nSTALE\n{dt.END}\nafter\n")
    args = ["run", "--command", "signoff sim config.toml nb", "--config", "config.toml",
            "--datasheet", str(sheet), "--commit", "abc1234"]
    assert dt.main(args) == 0
    text = sheet.read_text()
    assert "STALE" not in text and text.endswith(f"{dt.END}\nafter\n")
    assert "| noise, `nb.vn_mv` | mV rms | 0.18 | 0.24 | 0.43 | ≤ 0.5 | extracted comparator |" in text
    assert "Rows not in this run: gain, offset." in text
    sheet.write_text("# sheet without markers\n")
    assert dt.main(args) == 1
    assert dt.main(["missing_run"] + args[1:]) == 1


# ---- sources from signoff's cells.spice and figures that no row judges ----

MODEL_CONFIG = """
include = "limits.toml"
[[cell]]
name = "comparator"
layout = "build/gds/comparator.gds"
[[bench]]
name = "model"
cell = ["comparator", "cdac"]
command = "python3 benches/model_bench.py"
[[bench]]
name = "conv7"
cell = ["comparator", "cdac"]
command = "python3 benches/conv7_run.py"
[[bench]]
name = "nb"
deck = "benches/nb.sp"
"""
CELLS = "* The cells of bench B\n* comparator, extracted by Magic\n.subckt comparator a b\n.ends\n* cdac\n"


def write_log(project, bench, corner, text, cells=CELLS, log="command.log"):
    folder = project / "run" / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / log).write_text(text)
    if cells is not None:
        (folder / "cells.spice").write_text(cells)


@pytest.fixture
def model_project(project):
    (project / "config.toml").write_text(MODEL_CONFIG)
    return project


def test_source_comes_from_the_runs_cells(model_project):
    _, benches, drawn = dt.read_config("config.toml")
    write_log(model_project, "conv7", "tt", "gain = 1.065\n")
    write_log(model_project, "model", "tt", "sfdr_db = 70.6\n")
    run = model_project / "run"
    # the netlist column says schematic for a command bench whose cells are extracted: cells.spice rules
    assert dt.source("conv7", {"schematic"}, benches, drawn, model_project, run) == "extracted comparator"
    assert dt.source("model", {"schematic"}, benches, drawn, model_project, run) == \
        "model; blocks extracted comparator"
    assert dt.source("conv7", set(), benches, drawn, model_project, run, "conv7.model_err_lsb").startswith("model")
    write_log(model_project, "conv7", "ss_hot", "gain = 1.063\n", cells="* The cells of bench B\n* comparator\n")
    with pytest.raises(dt.TableError):        # corners that simulated different netlists
        dt.source("conv7", set(), benches, drawn, model_project, run)


def test_command_bench_with_cells_and_no_cells_list_fails(model_project):
    _, benches, drawn = dt.read_config("config.toml")
    with pytest.raises(dt.TableError):
        dt.source("conv7", {"schematic"}, benches, drawn, model_project, model_project / "run")


def test_layout_netlist_is_read(project):
    # the drawn cells' own configurations (kind analog) write "layout"
    line = table(project, ["noise,tt,0.24,mV rms,layout", "noise,ss_hot,0.27,mV rms,layout"])["noise"]
    assert (line[3], line[4], line[5], line[7]) == (0.24, 0.24, 0.27, "extracted comparator")


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_figures_from_logs_min_typ_max(model_project, order):
    gains = {"tt": "1.06497", "ff_hot": "1.06830"}
    for corner in order:
        write_log(model_project, "conv7", corner, f"power_mw = 0.3\ngain = 9.9\ngain = {gains[corner]}\n"
                  "pvdda_mw = 0.25\npvref_mw = 0.04\npbias_mw = 0.003\noffset_lsb = -0.1\n")
    _, benches, drawn = dt.read_config("config.toml")
    lines = {line[1]: line for line in dt.figure_lines(model_project / "run", benches, drawn, model_project)}
    assert lines["conv7.gain"][3:6] == (1.06497, 1.06497, 1.0683)   # the last printed value counts
    assert lines["conv7.gain"][8] == "`conv7` at tt, ff_hot"
    assert "model.sfdr_db" not in lines                              # the model did not run


@pytest.mark.parametrize("text", ["power_mw = 0.3\n", "gain = 1.0x\n", "gain = inf\n"])
def test_figure_missing_or_garbled_in_a_log_fails(model_project, text):
    write_log(model_project, "conv7", "tt", text)
    with pytest.raises(dt.TableError):
        dt.bench_figures(model_project / "run", "conv7", "gain")


def test_corner_folder_without_a_log_fails(model_project):
    (model_project / "run" / "spec" / "conv7" / "tt").mkdir(parents=True)
    with pytest.raises(dt.TableError):
        dt.bench_figures(model_project / "run", "conv7", "gain")
