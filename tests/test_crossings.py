"""Tests of crossings/table.py, the table of the crossed-corner runs."""
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

import table  # noqa: E402

MAX_ROW = {"name": "cdac_settling", "figure": "cdac_settle.err_lsb", "max": 0.5, "unit": "LSB", "about": "settling | error"}
MIN_ROW = {"name": "ok_row", "figure": "cdac_settle.ok", "min": 1, "unit": "1 = right", "about": "right"}
HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def run_folder(tmp_path, log, rows_status):
    folder = tmp_path / "cdac_settle" / "x_sf"
    (folder / "spec" / "cdac_settle" / "x_sf").mkdir(parents=True)
    (folder / "spec" / "cdac_settle" / "x_sf" / "run.log").write_text(log)
    lines = "".join(f"| {about.replace('|', chr(92) + '|')} | x | 1 | u | x_sf | 1 | 1 | {status} |\n" for about, status in rows_status)
    (folder / "spec" / "table.md").write_text(HEADER + lines)
    return folder


def test_figures_reads_name_equals_number_and_keeps_the_first():
    text = "tb = 1.2e-07\nerr_lsb = 0.266\nnoise line\nerr_lsb = 9\nbad = nan\n  tau_ns=0.81\n"
    assert table.figures(text) == {"tb": 1.2e-07, "err_lsb": 0.266, "tau_ns": 0.81}


@pytest.mark.parametrize("value, expected", [(0.2, 0.3), (0.7, -0.2)])
def test_margin_of_a_max_row_has_its_sign(value, expected):
    assert table.margin(MAX_ROW, value) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(3, 2), (0, -1)])
def test_margin_of_a_min_row_has_its_sign(value, expected):
    assert table.margin(MIN_ROW, value) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [(1.1, 0.1), (1.9, 0.1), (1.2, 0.2), (1.8, 0.2)])
def test_margin_of_a_two_sided_row_is_the_nearer_side(value, expected):
    assert table.margin({"name": "gain", "min": 1.0, "max": 2.0}, value) == pytest.approx(expected)


def test_margin_without_a_limit_fails():
    with pytest.raises(table.TableError):
        table.margin({"name": "free"}, 1.0)


def test_a_met_row_passes_with_its_margin_and_a_missed_one_fails(tmp_path):
    folder = run_folder(tmp_path, "err_lsb = 0.266\nok = 0\n", [("settling | error", "met on the schematic"),
                                                                   ("right", "missed on the schematic")])
    lines, good = table.lines_for("cdac_settle", "x_sf", [MAX_ROW, MIN_ROW], folder)
    assert not good
    assert "| 0.266 LSB | pass (met on the schematic) | +0.234 |" in lines[0]
    assert "FAIL (missed on the schematic) | -1 |" in lines[1]


def test_signoffs_status_decides_not_the_margin(tmp_path):
    folder = run_folder(tmp_path, "err_lsb = 0.266\n", [("settling | error", "missed on the schematic")])
    lines, good = table.lines_for("cdac_settle", "x_sf", [MAX_ROW], folder)
    assert not good and "FAIL" in lines[0]


def test_a_post_scripts_figure_is_read(tmp_path):
    folder = run_folder(tmp_path, "lsb = 1.8\n", [("settling | error", "met on the schematic")])
    (folder / "spec" / "cdac_settle" / "x_sf" / "post.log").write_text("err_lsb = 0.1\n")
    lines, good = table.lines_for("cdac_settle", "x_sf", [MAX_ROW], folder)
    assert good and "| 0.1 LSB | pass" in lines[0]


def test_an_unmeasured_row_fails(tmp_path):
    folder = run_folder(tmp_path, "tau_ns = 0.8\n", [("settling | error", "not measured")])
    lines, good = table.lines_for("cdac_settle", "x_sf", [MAX_ROW], folder)
    assert not good and "FAIL: not measured" in lines[0]


def test_a_missing_run_fails(tmp_path):
    lines, good = table.lines_for("cdac_settle", "x_sf", [MAX_ROW], tmp_path / "nothing")
    assert not good and "no run" in lines[0]


def test_a_garbled_table_fails(tmp_path):
    folder = run_folder(tmp_path, "err_lsb = 0.1\n", [])
    (folder / "spec" / "table.md").write_text(HEADER + "| only | three | cells |\n")
    with pytest.raises(table.TableError):
        table.lines_for("cdac_settle", "x_sf", [MAX_ROW], folder)


def test_rows_of_other_benches_stretch_sample_and_at_rows_are_left_out(tmp_path):
    rows = [MAX_ROW, {"name": "other", "figure": "comp_delay.t_dec_ns", "max": 1.5},
            {"name": "s", "figure": "cdac_settle.err_lsb", "max": 1, "stretch": True},
            {"name": "m", "figure": "cdac_settle.err_lsb", "max": 1, "samples": 30},
            {"name": "v", "figure": "cdac_settle.err_lsb", "max": 1, "at": {"vdd": 1.08}}]
    folder = run_folder(tmp_path, "err_lsb = 0.1\n", [("settling | error", "met on the schematic")])
    lines, good = table.lines_for("cdac_settle", "x_sf", rows, folder)
    assert good and len([line for line in lines if "limit" not in line and "<=" in line]) == 1


def test_spec_rows_follow_includes(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "a.limits.toml").write_text('[[spec]]\nname = "one"\nfigure = "b.x"\nmax = 1\n')
    (tmp_path / "signoff" / "a.toml").write_text('include = "signoff/a.limits.toml"\n[[spec]]\nname = "two"\nfigure = "b.y"\nmin = 0\n')
    (tmp_path / "x.toml").write_text('include = "signoff/a.toml"\n')
    assert [row["name"] for row in table.spec_rows(tmp_path / "x.toml", tmp_path)] == ["one", "two"]


def test_an_unreadable_configuration_fails(tmp_path):
    (tmp_path / "x.toml").write_text("include = [unclosed\n")
    with pytest.raises(table.TableError):
        table.spec_rows(tmp_path / "x.toml", tmp_path)


# ---- benches/conv7_seeds.py, the table of conv7's mismatch runs ----

sys.path.insert(0, str(ROOT / "benches"))
import conv7_seeds  # noqa: E402

POST = "".join(f"code{n} = {c}\n" for n, c in enumerate([61, 233, 392, 512, 648, 822, 955], 1))


def test_seed_line_reads_codes_and_fit():
    text = conv7_seeds.line("tt_sample_3", "power_mw = 0.1721\n", POST + "gain = 1.05100\noffset_lsb = -0.0300\nmax_err_lsb = 0.4600\n")
    assert text == "| tt_sample_3 | 61 233 392 512 648 822 955 | 1.0510 | -0.03 | 0.46 | 0.172 |"


def test_seed_line_shows_a_stopped_fit_as_failed():
    text = conv7_seeds.line("tt_sample_2", "power_mw = 0.17\n", POST + "conv7_fit: fitted gain 0.9500 x 512 codes/V is outside 1.0..1.15\n")
    assert "failed: conv7_fit: fitted gain 0.9500" in text and "61 233" in text


def test_seed_line_without_post_log_is_not_run():
    assert "not run" in conv7_seeds.line("tt_sample_1", None, None)


def test_seed_line_with_garbled_codes_marks_them():
    text = conv7_seeds.line("tt", "", "code1 = x\ngarbage\n")
    assert text.startswith("| tt | ? ? ? ? ? ? ? | failed: garbage")
