"""Tests of benches/offset_stats.py, the statistics of `make offset-200`."""
import math
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import offset_stats  # noqa: E402


def write_run(folder, values, text=None):
    for k, v in enumerate(values, start=1):
        run = folder / f"tt_sample_{k}"
        run.mkdir(parents=True)
        (run / "run.log").write_text(text(k, v) if text else f"note: something\nvos_mv = {v}\n")
    return folder


# ---- chi-square quantiles and the interval of sigma ----

@pytest.mark.parametrize("p, dof, table", [
    (0.025, 29, 16.047), (0.975, 29, 45.722), (0.05, 29, 17.708),
    (0.025, 10, 3.247), (0.975, 10, 20.483), (0.5, 1, 0.4549),
])
def test_chi2_ppf_against_the_table(p, dof, table):
    assert offset_stats.chi2_ppf(p, dof) == pytest.approx(table, rel=2e-4)


def test_sigma_interval_of_review_r22():
    # the review's figures for 1.89 mV over 30 samples: 1.50-2.54 mV, one-sided bound 2.42 mV
    lo, hi, upper = offset_stats.sigma_interval(1.89, 30)
    assert lo == pytest.approx(1.505, abs=0.002)
    assert hi == pytest.approx(2.541, abs=0.002)
    assert upper == pytest.approx(2.419, abs=0.002)
    assert lo < 1.89 < upper < hi


def test_sigma_interval_scales_with_sigma():
    a = offset_stats.sigma_interval(1.0, 200)
    b = offset_stats.sigma_interval(2.0, 200)
    assert b == pytest.approx(tuple(2 * v for v in a))
    assert 0.90 < a[0] < 0.92 and 1.09 < a[1] < 1.12      # narrow for 199 degrees of freedom


@pytest.mark.parametrize("p, dof", [(0.0, 10), (1.0, 10), (0.5, 0)])
def test_chi2_ppf_refuses_bad_arguments(p, dof):
    with pytest.raises(ValueError):
        offset_stats.chi2_ppf(p, dof)


# ---- Anderson-Darling ----

@pytest.mark.parametrize("a2s, p", [(0.631, 0.100), (0.752, 0.05), (0.873, 0.025), (1.035, 0.010),
                                     (0.5, None), (0.3, None), (0.1, None)])
def test_ad_p_value_at_the_tabulated_points(a2s, p):
    # 0.631, 0.752, 0.873, 1.035: the 10, 5, 2.5 and 1 % points of A*2 with mean and sigma estimated
    got = offset_stats.ad_p_value(a2s)
    if p is None:
        assert 0.1 < got < 1
    else:
        assert got == pytest.approx(p, rel=0.1)


def test_ad_p_value_falls_with_the_statistic_across_its_pieces():
    grid = np.linspace(0.05, 3.0, 300)
    p = [offset_stats.ad_p_value(a) for a in grid]
    assert all(b <= a + 0.01 for a, b in zip(p, p[1:]))
    assert p[0] > 0.9 and p[-1] < 1e-4


def test_ad_statistic_uses_stephens_factor():
    x = np.random.default_rng(1).normal(size=50)
    a2, a2s, p = offset_stats.anderson_darling(x)
    assert a2s == pytest.approx(a2 * (1 + 0.75 / 50 + 2.25 / 50 ** 2))
    assert p == offset_stats.ad_p_value(a2s)


def test_ad_accepts_normal_quantiles_and_rejects_uniform_and_skewed():
    n = 200
    u = (np.arange(1, n + 1) - 0.5) / n
    normal = np.array([math.sqrt(2) * _erfinv(2 * q - 1) for q in u])
    _, a2s, p = offset_stats.anderson_darling(normal)
    assert a2s < 0.2 and p > 0.5
    _, a2s, p = offset_stats.anderson_darling(u)                 # uniform
    assert a2s > 1.5 and p < 0.01
    _, a2s, p = offset_stats.anderson_darling(-np.log(1 - u))    # exponential
    assert p < 1e-6
    # one gross outlier among normal values is found in either order of the data
    bad = normal.copy()
    bad[0] = 12.0
    assert offset_stats.anderson_darling(bad)[2] < 0.05
    assert offset_stats.anderson_darling(bad[::-1])[2] < 0.05


def test_ad_seeded_normal_sample_passes_and_sign_does_not_matter():
    x = np.random.default_rng(7).normal(1.0, 1.3, size=200)
    a = offset_stats.anderson_darling(x)
    b = offset_stats.anderson_darling(-x)
    assert a[2] > 0.05
    assert a == pytest.approx(b)


def _erfinv(y):
    lo, hi = -6.0, 6.0
    for _ in range(100):
        mid = (lo + hi) / 2
        if math.erf(mid) < y:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


# ---- reading the runs ----

def test_reads_samples_in_numeric_order(tmp_path):
    values = [0.5, -1.25, 2.0, 3.0, -0.75, 1.0, 0.0, 4.0, -2.0, 1.5, 0.25]
    write_run(tmp_path, values)
    got = offset_stats.read_samples(tmp_path, len(values))
    assert list(got) == values          # sample_10 after sample_9, not after sample_1
    assert got.std(ddof=1) == pytest.approx(np.std(values, ddof=1))


def test_report_known_sigma(tmp_path):
    values = [-1.0, 1.0] * 50           # sample sigma sqrt(100/99)
    write_run(tmp_path, values)
    text = offset_stats.report(offset_stats.read_samples(tmp_path, 100))
    assert f"sigma_mv = {math.sqrt(100 / 99):.4f}" in text
    assert "mean_mv = 0.0000" in text
    assert "samples = 100" in text


@pytest.mark.parametrize("case", ["missing_log", "no_figure", "garbled", "two_figures", "nan", "count"])
def test_missing_or_garbled_input_fails(tmp_path, case):
    values = [0.1 * k for k in range(10)]
    texts = {
        "no_figure": lambda k, v: "ERROR: the offset search did not close\n" if k == 4 else f"vos_mv = {v}\n",
        "garbled": lambda k, v: "vos_mv = 1.2.3\n" if k == 4 else f"vos_mv = {v}\n",
        "two_figures": lambda k, v: f"vos_mv = {v}\nvos_mv = {v}\n" if k == 4 else f"vos_mv = {v}\n",
        "nan": lambda k, v: "vos_mv = nan\n" if k == 4 else f"vos_mv = {v}\n",
    }
    write_run(tmp_path, values, texts.get(case))
    if case == "missing_log":
        (tmp_path / "tt_sample_4" / "run.log").unlink()
    expected = 11 if case == "count" else 10
    with pytest.raises(ValueError):
        offset_stats.read_samples(tmp_path, expected)
    assert offset_stats.main(["offset_stats.py", str(tmp_path), str(expected)]) == 1


def test_missing_folder_fails(tmp_path):
    assert offset_stats.main(["offset_stats.py", str(tmp_path / "none"), "200"]) == 1
