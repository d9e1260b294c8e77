"""Tests of the project's own measurements: the conv7 fit, the CDAC DNL from weights, the SAR model."""
import pathlib
import sys

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import cdac_dnl  # noqa: E402
import conv7_fit  # noqa: E402
from model import sar  # noqa: E402

LEVELS = [-0.850, -0.517, -0.211, 0.0013, 0.263, 0.589, 0.843]


def codes_for(gain, levels=LEVELS, offset=0.0):
    return [int(np.floor(gain * 512 * v + 511.5 + offset + 0.5)) for v in levels]


# ---- conv7 fit (review R1) ----

@pytest.mark.parametrize("order", [1, -1])
def test_fit_gain_108_passes_in_both_orders(order):
    levels = LEVELS[::order]
    gain, offset, worst = conv7_fit.fit(levels, codes_for(1.08, levels))
    assert gain == pytest.approx(1.08, abs=0.002)   # not 2.16 or 0.54
    assert abs(offset) < 0.6
    assert worst <= 0.6


@pytest.mark.parametrize("bad", [0.90, 1.20])
@pytest.mark.parametrize("order", [1, -1])
def test_fit_gain_outside_window_fails_in_both_orders(bad, order):
    levels = LEVELS[::order]
    with pytest.raises(conv7_fit.FitError):
        conv7_fit.fit(levels, codes_for(bad, levels))


def test_fit_swapped_sign_fails():
    codes = codes_for(1.08, [-v for v in LEVELS])   # inputs wired the other way round
    with pytest.raises(conv7_fit.FitError):
        conv7_fit.fit(LEVELS, codes)


def test_fit_offset_has_its_sign():
    _, offset, _ = conv7_fit.fit(LEVELS, codes_for(1.08, offset=+5))
    assert offset == pytest.approx(5, abs=0.6)
    _, offset, _ = conv7_fit.fit(LEVELS, codes_for(1.08, offset=-5))
    assert offset == pytest.approx(-5, abs=0.6)


def test_fit_sees_one_wrong_code():
    codes = codes_for(1.08)
    codes[3] += 4                                     # one code 4 LSB off near mid-scale
    _, _, worst = conv7_fit.fit(LEVELS, codes)
    assert 2.5 < worst < 4.5


@pytest.mark.parametrize("levels,codes", [(LEVELS[:6], codes_for(1.08)), (LEVELS, codes_for(1.08)[:-1] + [float("nan")]),
                                          ([0.1] * 7, codes_for(1.08))])
def test_fit_garbled_input_fails(levels, codes):
    with pytest.raises(conv7_fit.FitError):
        conv7_fit.fit(levels, codes)


def wave(tmp_path, codes, levels, rows=2000):
    """A wrdata file as the deck writes it: EOC pulses every 100 ns with codes held after them."""
    t = np.linspace(0, 820e-9, rows)
    vdd = 1.2
    eoc = np.zeros_like(t)
    bits = np.zeros((10, t.size))
    vin = np.zeros_like(t)
    for n, (code, level) in enumerate(zip(codes, levels)):
        start = 100e-9 * n + 10e-9
        edge = start + 93e-9
        eoc[(t >= edge) & (t < edge + 7e-9)] = vdd
        vin[t >= start - 30e-9] = level
        for i in range(10):
            bits[i, t >= edge] = vdd * ((code >> i) & 1)
    cols = [eoc, *bits, np.full_like(t, vdd), vin]
    data = np.column_stack([c for col in cols for c in (t, col)])
    path = tmp_path / "conv7_wave.txt"
    np.savetxt(path, data)
    return path


def test_decode_reads_codes_and_levels(tmp_path):
    levels = [-0.95] + LEVELS
    codes = [0] + codes_for(1.08)
    got = conv7_fit.decode(*conv7_fit.read_wave(wave(tmp_path, codes, levels)))
    assert [c for _, c in got] == codes
    assert [lv for lv, _ in got] == pytest.approx(levels)


def test_read_wave_garbled_fails(tmp_path):
    path = tmp_path / "conv7_wave.txt"
    path.write_text("0 1 2\nnot numbers\n")
    with pytest.raises(conv7_fit.FitError):
        conv7_fit.read_wave(path)
    with pytest.raises(conv7_fit.FitError):
        conv7_fit.read_wave(tmp_path / "missing.txt")


# ---- SAR model and DNL from weights (review R2) ----

def test_model_ideal_codes():
    v = np.array([-600, -528.2, -510.7, -0.2, 0.2, 100.3, 510.4, 511.2, 600])
    codes = sar.convert(v, sar.ideal_weights())
    # DOUT = floor(v + 512) inside the range (the 511 -> 512 transition at 0), clamped outside
    assert list(codes) == [0, 0, 1, 511, 512, 612, 1022, 1023, 1023]


def test_model_corrects_early_errors():
    """A MSB or RS decision made on a residue seen 12 LSB short still ends within 1 LSB."""
    w = sar.ideal_weights()
    for v in np.linspace(-500, 500, 2001):
        ideal = sar.convert(v, w)[0]
        for short in (12, -12):
            r, dec = v, []
            for n, s in enumerate(sar.ORDER):
                seen = r - short if n < 2 else r
                bit = seen > 0
                r = r - w[s][0] if bit else r + w[s][1]
                dec.append(np.array([bit]))
            dec.append(np.array([r > 0]))
            assert abs(sar.code(dec)[0] - ideal) <= 1


def ideal_steps(scale=1.0, errors=None):
    """36 top-plate steps as the weights bench prints them, for unit weights of `scale` volts."""
    units = [128, 128, 64, 64, 32, 32, 16, 16, 8, 8, 4, 4, 2, 2, 1, 1, 1, 16]
    sign = [-1, 1] * 8 + [-1, 1]
    steps = [s * u * scale for s, u in zip(sign, units)] * 2  # one unit moves its top plate by 1 LSB
    for index, factor in (errors or {}).items():
        steps[index] *= factor
    return steps


def test_dnl_ideal_is_zero():
    dnl, lsb = sar.dnl(sar.weights_from_steps(ideal_steps(1.8e-3)))
    assert abs(dnl).max() < 0.05
    assert lsb == pytest.approx(1.8e-3, rel=0.01)


def test_dnl_square_128_half_is_caught():
    """Review R2: each 128-unit half 4.6 % low (one square of 128 units' area) -> missing codes near mid-scale."""
    errors = {i: 0.954 for i in (0, 1, 18, 19)}
    f = cdac_dnl.figures(ideal_steps(1.8e-3, errors))
    assert f["dnl_max_lsb"] > 0.5
    # the MSB weight in average code widths: 256 * 0.954 * (1.8 mV / the shrunken average width)
    assert f["w_k0_lsb"] == pytest.approx(256 * 0.954 * 1.8 / f["lsb_mv"], rel=0.002)
    assert f["w_k0_lsb"] < 252


@pytest.mark.parametrize("first,second", [(1.012, 0.995), (0.995, 1.012)])
def test_dnl_picks_the_worst_in_both_orders(first, second):
    """P's 64-unit halves and N's 16-unit halves each off by a different amount, in both orders:
    the figure is at least the worse of the two errors alone."""
    alone = [cdac_dnl.figures(ideal_steps(1.8e-3, e))["dnl_max_lsb"]
             for e in ({2: first, 3: first}, {24: second, 25: second})]
    both = cdac_dnl.figures(ideal_steps(1.8e-3, {2: first, 3: first, 24: second, 25: second}))["dnl_max_lsb"]
    assert max(alone) > 1.4 * min(alone)                   # the two cases really differ
    assert both >= max(alone) - 1e-9


def test_steps_of_wrong_sign_fail():
    steps = ideal_steps(1.8e-3)
    steps[0] = -steps[0]
    with pytest.raises(ValueError):
        sar.weights_from_steps(steps)


def test_read_steps_garbled_or_missing_fails():
    good = "\n".join(f"cdac_step {i} {s} 0" for i, s in enumerate(ideal_steps(1.8e-3)))
    assert len(cdac_dnl.read_steps(good)) == 36
    with pytest.raises(ValueError):
        cdac_dnl.read_steps("\n".join(good.splitlines()[:-1]))
    with pytest.raises(ValueError):
        cdac_dnl.read_steps(good + "\ncdac_step 3 nonsense")
    with pytest.raises(ValueError):
        cdac_dnl.read_steps(good + "\ncdac_step 3 0.1 0")


# ---- startup: first good conversion ----

import startup_check  # noqa: E402

A, B = 0.30, -0.41
CA, CB = 677, 280          # about 1.08 x 512 codes/V apart


@pytest.mark.parametrize("codes,expected", [
    ([CA, CB, CA, CB], 1),
    ([0, CB, CA, CB], 2),                # the first conversion after power-up is wrong
    ([CA, CB + 5, CA, CB], 3),           # a wrong second code moves the index past it
    ([CA + 1, CB - 1, CA, CB], 1),       # within 1 LSB is right
    ([CA - 2, CB, CA, CB], 2),           # 2 LSB off is wrong
    ([CA, CB - 2, CA, CB], 3),
])
def test_first_good(codes, expected):
    assert startup_check.first_good(list(zip([A, B, A, B], codes))) == expected


def test_first_good_needs_a_converting_gain():
    with pytest.raises(conv7_fit.FitError):
        startup_check.first_good(list(zip([A, B, A, B], [512] * 4)))
    with pytest.raises(conv7_fit.FitError):     # codes running the wrong way
        startup_check.first_good(list(zip([A, B, A, B], [CB, CA, CB, CA])))
    with pytest.raises(conv7_fit.FitError):     # twice the gain
        startup_check.first_good(list(zip([A, B, A, B], [CA + 400, CB - 400, CA + 400, CB - 400])))


def test_first_good_needs_two_levels():
    with pytest.raises(conv7_fit.FitError):
        startup_check.first_good(list(zip([A, A, A, A], [CA] * 4)))


@pytest.mark.parametrize("count", [3, 5])
def test_first_good_wrong_count_fails(count):
    levels, codes = [A, B, A, B, A][:count], [CA, CB, CA, CB, CA][:count]
    with pytest.raises(conv7_fit.FitError):
        startup_check.first_good(list(zip(levels, codes)))


@pytest.mark.parametrize("factor,sign", [(1.002, 1), (0.998, -1)])
def test_dnl_mid_has_the_sign_of_the_msb_error(factor, sign):
    """P's 128-unit halves 0.2 % off: the MSB step is 0.26 LSB off, and so is the mid-scale code."""
    f = cdac_dnl.figures(ideal_steps(1.8e-3, {0: factor, 1: factor}))
    assert f["dnl_mid_lsb"] == pytest.approx(sign * 0.256, abs=0.06)


# ---- conv7_run: simulations at once ----

import conv7_run  # noqa: E402


@pytest.mark.parametrize("text,jobs", [(None, 2), ("1", 1), ("2", 2), (" 3 ", 3)])
def test_conv7_simulations_at_once(text, jobs):
    assert conv7_run.simulations_at_once({} if text is None else {"MODEL_JOBS": text}) == jobs


@pytest.mark.parametrize("text", ["0", "-1", "", "two", "1.5"])
def test_conv7_simulations_at_once_garbled_fails(text):
    with pytest.raises(ValueError):
        conv7_run.simulations_at_once({"MODEL_JOBS": text})
