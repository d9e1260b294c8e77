"""doc/plot_model.py: the worst corner and seed, the cells' list, and failing inputs."""
import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))
import plot_model as pm  # noqa: E402
from model import adc  # noqa: E402


@pytest.mark.parametrize("order", [["tt", "ff_hot"], ["ff_hot", "tt"]])
def test_worst_corner_in_both_orders(order):
    sndr = {"tt": {1: 60.1, 2: 59.9}, "ff_hot": {1: 59.2, 2: 59.5}}
    assert pm.worst_corner({c: sndr[c] for c in order}) == ("ff_hot", 1, 59.2)


@pytest.mark.parametrize("sndr", [{}, {"tt": {}}, {"tt": {1: float("nan")}}])
def test_worst_corner_of_nothing_fails(sndr):
    with pytest.raises(pm.PlotError):
        pm.worst_corner(sndr)


def write_corner(run, corner, params=True, cells="* bootsw, extracted by Magic\n* cdac\n"):
    folder = run / "spec" / "model" / corner
    folder.mkdir(parents=True)
    p = adc.ideal_params()
    if params is True:
        d = {k: getattr(p, k) for k in ("weights", "held", "lag", "settle", "vos", "vn", "c_track", "c_conv",
                                        "temp_k", "sigma_unit", "info")}
        (folder / "params.json").write_text(json.dumps(d))
    elif params:
        (folder / "params.json").write_text(params)
    if cells is not None:
        (folder / "cells.spice").write_text("* The cells of bench model\n" + cells)


def test_extracted_cells_are_read_from_signoffs_list(tmp_path):
    write_corner(tmp_path, "tt", cells="* comparator, extracted by Magic\n* cdac\n* bootsw, extracted by Magic\n")
    assert pm.extracted_cells(tmp_path, "tt") == ["bootsw", "comparator"]


def test_missing_cells_list_fails(tmp_path):
    write_corner(tmp_path, "tt", cells=None)
    with pytest.raises(pm.PlotError):
        pm.extracted_cells(tmp_path, "tt")


def test_all_four_corners_load_and_a_missing_or_garbled_one_fails(tmp_path):
    for corner in pm.CORNERS:
        write_corner(tmp_path, corner)
    assert set(pm.load_corners(tmp_path)) == set(pm.CORNERS)
    (tmp_path / "spec" / "model" / "ss_hot" / "params.json").write_text("{\"weights\": ")
    with pytest.raises(pm.PlotError):
        pm.load_corners(tmp_path)
    (tmp_path / "spec" / "model" / "ss_hot" / "params.json").unlink()
    with pytest.raises(pm.PlotError):
        pm.load_corners(tmp_path)


def test_main_fails_on_a_missing_run(tmp_path):
    assert pm.main([str(tmp_path / "nowhere"), "abc1234", "--out", str(tmp_path)]) == 1
