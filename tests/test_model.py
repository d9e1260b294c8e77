"""Tests of the converter's model and of the parsing of its block simulations."""
import pathlib
import sys
from dataclasses import replace

import numpy as np
import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import model_blocks  # noqa: E402
from model import adc, sar  # noqa: E402

IDEAL = adc.ideal_params()
LSB = IDEAL.lsb


def sndr(params, **kw):
    return adc.spectrum(adc.sine_codes(params, None, noise=False, **kw))[1]


# ---- spectrum and the ideal quantiser ----

def test_ideal_quantiser_sndr_at_minus_1_dbfs():
    assert sndr(IDEAL) == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.15)   # 60.96 dB


def test_spectrum_of_a_known_harmonic():
    n, c = 4096, 2007
    t = np.arange(n)
    x = 400 * np.sin(2 * np.pi * c * t / n) + 4 * np.sin(2 * np.pi * 3 * c * t / n)   # -40 dBc
    _, s, f, enob = adc.spectrum(x, c)
    assert s == pytest.approx(40.0, abs=0.01) and f == pytest.approx(40.0, abs=0.01)
    assert enob == pytest.approx((40.0 - 1.76) / 6.02, abs=0.01)


def test_spectrum_of_a_garbled_record_fails():
    with pytest.raises(ValueError):
        adc.spectrum(np.ones(4096), 2007)
    with pytest.raises(ValueError):
        adc.spectrum(np.arange(8.0), 2007)


# ---- weights and the RS step ----

def test_weight_off_by_a_factor_of_2_is_caught():
    w = dict(IDEAL.weights)
    w["k1"] = (2 * w["k1"][0], 2 * w["k1"][1])
    assert sndr(replace(IDEAL, weights=w)) < 45
    dnl, _ = adc.linearity(replace(IDEAL, weights=w))
    assert np.abs(dnl).max() > 10


def test_swapped_sign_of_the_rs_step_is_caught():
    w = dict(IDEAL.weights)
    w["rs"] = (-w["rs"][0], -w["rs"][1])
    assert sndr(replace(IDEAL, weights=w)) < 40


def test_half_lsb_error_of_the_msb_shows_in_the_dnl():
    w = dict(IDEAL.weights)
    w["k0"] = (w["k0"][0] + 0.5 * LSB, w["k0"][1])
    dnl, inl = adc.linearity(replace(IDEAL, weights=w))
    assert np.abs(dnl).max() == pytest.approx(0.5, abs=0.05)
    assert np.abs(inl).max() == pytest.approx(0.25, abs=0.05)


def test_mismatch_spread_follows_the_unit_sigma():
    p = replace(IDEAL, sigma_unit=0.004)
    rel = np.array([adc.with_mismatch(p, s).weights["k0"][0] / LSB / 256 - 1 for s in range(400)])
    assert rel.std() == pytest.approx(0.004 / np.sqrt(128) / np.sqrt(2), rel=0.15)
    assert adc.with_mismatch(p, 3).weights == adc.with_mismatch(p, 3).weights


# ---- sampling ----

def test_held_sample_lags_a_rising_input():
    p = replace(IDEAL, lag=(1e-9,))
    assert adc.sample(p, 0.1, 1e7) == pytest.approx(0.1 - 0.01)


# ---- the held sample's third harmonic (hd3_sample_db) ----

A_SINE = 1.0 * 10 ** (-1 / 20)                      # -1 dBFS of 2.0 Vpp: 0.891 V peak, differential
W_SINE = 2 * np.pi * adc.FIN_CYCLES / adc.N_FFT * adc.FS


def cubic_hd3_db(a3, a=A_SINE):
    """a v + a3 v^3 of a sine: a3 a^3 / 4 at 3 f, a + 3 a3 a^3 / 4 at f."""
    return 20 * np.log10(abs(a + 3 * a3 * a ** 3 / 4) / abs(a3 * a ** 3 / 4))


def test_hd3_of_a_known_cubic():
    a3 = -6.58e-4                                   # ss_cold's fitted cubic before the switch was mended
    p = replace(IDEAL, held=(0.0, 1.0, 0.0, a3), lag=(0.0, 0.0, 0.0))
    assert adc.hd3_sample_db(p) == pytest.approx(cubic_hd3_db(a3), abs=0.01)   # 77.67 dB
    assert adc.hd3_sample_db(p) == pytest.approx(77.67, abs=0.02)


def test_hd3_of_a_known_lag_term():
    # tau(v) = t2 v^2: t2 a^3 w sin^2 cos holds t2 a^3 w / 4 at 3 f (in quadrature with the signal)
    t2 = 8.54e-11
    p = replace(IDEAL, held=(0.0, 1.0, 0.0, 0.0), lag=(0.0, 0.0, t2))
    expected = 20 * np.log10(A_SINE / (t2 * A_SINE ** 3 * W_SINE / 4))
    assert adc.hd3_sample_db(p) == pytest.approx(expected, abs=0.01)            # 65.6 dB


def test_hd3_of_cubic_and_lag_adds_in_quadrature():
    a3, t2 = -6.58e-4, 8.54e-11
    p = replace(IDEAL, held=(0.0, 1.0, 0.0, a3), lag=(0.0, 0.0, t2))
    h3 = np.hypot(a3 * A_SINE ** 3 / 4, t2 * A_SINE ** 3 * W_SINE / 4)
    expected = 20 * np.log10((A_SINE + 3 * a3 * A_SINE ** 3 / 4) / h3)
    assert adc.hd3_sample_db(p) == pytest.approx(expected, abs=0.02)
    assert adc.hd3_sample_db(p) == pytest.approx(65.37, abs=0.05)


def test_hd3_factor_2_in_the_cubic_moves_6_db():
    one = adc.hd3_sample_db(replace(IDEAL, held=(0.0, 1.0, 0.0, -6.58e-4), lag=(0.0, 0.0, 0.0)))
    two = adc.hd3_sample_db(replace(IDEAL, held=(0.0, 1.0, 0.0, -2 * 6.58e-4), lag=(0.0, 0.0, 0.0)))
    assert one - two == pytest.approx(20 * np.log10(2), abs=0.02)


def test_hd3_is_dB_below_the_signal_and_falls_as_the_harmonic_grows():
    small = adc.hd3_sample_db(replace(IDEAL, held=(0.0, 1.0, 0.0, -1e-4), lag=(0.0, 0.0, 0.0)))
    large = adc.hd3_sample_db(replace(IDEAL, held=(0.0, 1.0, 0.0, -1e-2), lag=(0.0, 0.0, 0.0)))
    assert small > large > 0                         # positive, and smaller for a larger cubic


def test_hd3_ignores_the_even_terms_and_the_constant_lag():
    base = adc.hd3_sample_db(replace(IDEAL, held=(0.0, 1.0, 0.0, -6.58e-4), lag=(0.0, 0.0, 0.0)))
    even = adc.hd3_sample_db(replace(IDEAL, held=(4e-5, 1.0, -2.7e-5, -6.58e-4), lag=(9.7e-10, -3.6e-12, 0.0)))
    assert even == pytest.approx(base, abs=0.05)


def test_harmonic_db_reads_the_folded_bin():
    n, c = adc.N_FFT, adc.FIN_CYCLES
    k = np.arange(n)
    x = np.sin(2 * np.pi * c * k / n) + 10 ** (-70 / 20) * np.sin(2 * np.pi * 3 * c * k / n + 0.4)
    assert adc.harmonic_db(x, c, 3) == pytest.approx(70.0, abs=0.01)     # 3 x 2007 folds to bin 1925
    assert adc.harmonic_db(-x, c, 3) == pytest.approx(70.0, abs=0.01)
    assert adc.harmonic_db(x, c, 5) > 250                                 # no fifth harmonic


@pytest.mark.parametrize("held,lag", [((0.0, 1.0, 0.0), (0.0, 0.0, 0.0)),          # cubic missing
                                      ((0.0, 1.0, 0.0, -6e-4), (0.0, 0.0)),         # lag's square missing
                                      ((0.0, 1.0, 0.0, float("nan")), (0.0, 0.0, 0.0)),
                                      ((0.0, 1.0, 0.0, -6e-4), (0.0, float("inf"), 0.0)),
                                      ((0.0, -1.0, 0.0, -6e-4), (0.0, 0.0, 0.0))])  # inputs swapped
def test_hd3_of_missing_or_garbled_parameters_fails(held, lag):
    with pytest.raises(ValueError):
        adc.hd3_sample_db(replace(IDEAL, held=held, lag=lag))


def test_harmonic_db_of_a_garbled_record_fails():
    with pytest.raises(ValueError):
        adc.harmonic_db(np.full(4096, np.nan), adc.FIN_CYCLES, 3)
    with pytest.raises(ValueError):
        adc.harmonic_db(np.zeros(4096), adc.FIN_CYCLES, 3)


# ---- early-decision errors (RS redundancy) ----

@pytest.mark.parametrize("sign", [1, -1])
def test_msb_shortfall_of_10_lsb_is_corrected_and_20_is_not(sign):
    r0 = sign * np.arange(0.25, 19.9, 0.5) * LSB
    clean = adc.convert(IDEAL, r0)
    ten = adc.convert(IDEAL, r0, shortfall=(0, np.full(r0.shape, 10 * LSB)))
    twenty = adc.convert(IDEAL, r0, shortfall=(0, np.full(r0.shape, 20 * LSB)))
    assert np.all(np.abs(ten - clean) <= 1)
    assert np.any(np.abs(twenty - clean) > 1)


def test_rs_shortfall_of_10_lsb_is_corrected():
    r0 = 256 * LSB + np.arange(-9.75, 0, 0.5) * LSB   # residue after the MSB step just below 0
    clean = adc.convert(IDEAL, r0)
    ten = adc.convert(IDEAL, r0, shortfall=(1, np.full(r0.shape, 10 * LSB)))
    assert np.all(np.abs(ten - clean) <= 1)


def test_corrected_pct_of_the_ideal_converter():
    assert adc.corrected_pct(IDEAL, count=2000) == 100.0


def test_settling_residue_is_taken_against_the_step():
    # r0 = 122.3: D9 = 1, RS 0, D8 = 0 and k1's up step leaves +10.3 LSB; a residue of -20 LSB left
    # by that up step (short, on the side it came from) makes D7 = 0: the code falls by about 20
    p = replace(IDEAL, settle={**IDEAL.settle, "k1": (-20 * LSB, 0.0, 0.0)})
    r0 = np.array([122.3]) * LSB
    assert adc.convert(p, r0)[0] - adc.convert(IDEAL, r0)[0] < -5


# ---- picking the worst over seeds ----

@pytest.mark.parametrize("order", [1, -1])
def test_worst_over_seeds_in_both_orders(order):
    rows = [(1, 58.0, 70.0, 9.3, 0.4, 0.2), (2, 56.5, 72.0, 9.1, 0.6, 0.1), (3, 57.0, 69.0, 9.2, 0.3, 0.3)][::order]
    out = adc.worst(rows)
    assert out == {"sndr_db": 56.5, "sfdr_db": 69.0, "enob": 9.1, "inl_max_lsb": 0.6, "dnl_max_lsb": 0.3,
                   "sndr_worst_seed": 2}


def test_worst_of_garbled_rows_fails():
    with pytest.raises(ValueError):
        adc.worst([(1, float("nan"), 70, 9, 0.1, 0.1)])
    with pytest.raises(ValueError):
        adc.worst([(1, 60, 70)])


# ---- block results ----

def fake_outputs(steps=None, sample=None):
    """Block outputs of an ideal converter of 1.86 mV steps, as the decks print them."""
    lsb = 1.86e-3
    sa, v = {}, 0.0
    for b, step in enumerate(sar.ORDER):
        w = sar.IDEAL[step] * lsb
        sa[f"t{2 * b}"], sa[f"t{2 * b + 1}"] = v, v - w
    sa[f"t{2 * len(sar.ORDER)}"] = v
    sa.update(ct0=0.0, ct1=-2 * 10e-15 / 5.3e-12)
    sa.update({f"h{j}": x - s * 20e-12 for j, (x, s) in enumerate(model_blocks.SAMPLES)})
    st = dict(cc0=0.0, cc1=2 * 10e-15 / 5.45e-12, o_lsb_before=0.01, o_lsb_after=0.01 - 4 * lsb)
    for s in model_blocks.SETTLED:
        st.update({f"o_{s}_0": -0.004, f"o_{s}_1": -0.001, f"o_{s}_2": 0.0, f"o_{s}_3": 0.0})
    st.update(steps or {})
    sa.update(sample or {})
    return {"model_steps": "\n".join(f"mblk {k} {x}" for k, x in st.items()),
            "model_sample": "\n".join(f"mblk {k} {x}" for k, x in sa.items()),
            "model_noise": "vn_mv = 0.25\ncin_ff = 255", "model_offset": "vos_mv = 0.1"}


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt cdac topp topn\nxc1 topp b cap_cmim w=2.5u l=2.5u\n.ends cdac\n")
    return path


def test_params_from_block_results(netlist):
    p = model_blocks.params(fake_outputs(), netlist, 27.0)
    assert p.weights["k0"][0] == pytest.approx(256 * 1.86e-3)
    assert p.c_track == pytest.approx(5.3e-12) and p.c_conv == pytest.approx(5.45e-12)
    assert p.lag[0] == pytest.approx(20e-12, rel=1e-3) and p.held[1] == pytest.approx(1.0)
    assert p.settle["k0"][0] == pytest.approx(-0.004 / 4)   # preamp gain 4 per track-unit volt
    assert p.sigma_unit == pytest.approx(0.004)
    assert p.vos == pytest.approx(1e-4) and p.vn == pytest.approx(2.5e-4)


def codes_only(out):
    """The three decks of write_decks(codes_only=True): DC samples h0..h6, no noise deck."""
    n = len(model_blocks.STATIC)
    keep = [l for l in out["model_sample"].splitlines() if not (l.startswith("mblk h") and int(l.split()[1][1:]) >= n)]
    return {"model_steps": out["model_steps"], "model_sample": "\n".join(keep), "model_offset": out["model_offset"]}


def test_codes_only_params_as_the_full_ones(netlist):
    """conv7's decks: everything that noiseless codes of DC levels use equals the full set's."""
    full = model_blocks.params(fake_outputs(), netlist, 27.0)
    short = model_blocks.params(codes_only(fake_outputs()), netlist, 27.0, codes_only=True)
    assert model_blocks.STATIC == model_blocks.SAMPLES[:len(model_blocks.STATIC)]
    assert all(d == 0.0 for _, d in model_blocks.STATIC) and len(model_blocks.STATIC) == 7
    assert short.weights == full.weights and short.settle == full.settle
    assert short.held == pytest.approx(full.held) and short.vos == full.vos
    assert short.c_track == full.c_track and short.c_conv == full.c_conv
    assert short.lag == (0.0,) and short.vn == 0.0
    levels = [-0.85, -0.517, -0.211, 0.0013, 0.263, 0.589, 0.843]
    assert list(adc.convert(short, adc.sample(short, levels))) == list(adc.convert(full, adc.sample(full, levels)))


def test_codes_only_missing_dc_sample_fails(netlist):
    out = codes_only(fake_outputs())
    out["model_sample"] = "\n".join(l for l in out["model_sample"].splitlines() if not l.startswith("mblk h6 "))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.params(out, netlist, 27.0, codes_only=True)


def test_codes_only_decks(tmp_path):
    """write_decks(codes_only=True): no noise deck, and a sample deck of the seven DC slots alone."""
    (tmp_path / "cells.spice").write_text(".subckt comparator a b\nxlat_x a b nm\n.ends\n")
    (tmp_path / "f").mkdir()
    (tmp_path / "s").mkdir()
    full = model_blocks.write_decks(tmp_path / "f", "h.spice", tmp_path / "cells.spice")
    short = model_blocks.write_decks(tmp_path / "s", "h.spice", tmp_path / "cells.spice", codes_only=True)
    assert sorted(full) == ["model_noise", "model_offset", "model_sample", "model_steps"]
    assert sorted(short) == ["model_offset", "model_sample", "model_steps"]
    count = lambda path: sum(1 for l in path.read_text().splitlines() if l.startswith("meas tran h"))
    assert count(full["model_sample"]) == 11 and count(short["model_sample"]) == 7
    assert full["model_steps"].read_text() == short["model_steps"].read_text()


def test_missing_block_result_fails(netlist):
    out = fake_outputs()
    out["model_sample"] = "\n".join(l for l in out["model_sample"].splitlines() if not l.startswith("mblk t5 "))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.params(out, netlist, 27.0)


@pytest.mark.parametrize("bad", ["mblk t5", "mblk t5 1e9", "mblk t5 nan", "mblk t5 x y"])
def test_garbled_block_result_fails(netlist, bad):
    out = fake_outputs()
    out["model_sample"] += "\n" + bad
    with pytest.raises((model_blocks.BlockError, ValueError)):
        model_blocks.params(out, netlist, 27.0)


def test_swapped_drive_in_block_results_fails(netlist):
    with pytest.raises(model_blocks.BlockError):
        model_blocks.params(fake_outputs(sample={"t1": 0.5}), netlist, 27.0)


def test_missing_comparator_figure_fails(netlist):
    out = fake_outputs()
    out["model_noise"] = "cin_ff = 255"
    with pytest.raises(model_blocks.BlockError):
        model_blocks.params(out, netlist, 27.0)


# ---- parameters written for make spectrum ----

def test_params_round_trip(tmp_path):
    import model_bench
    p = replace(IDEAL, info={"preamp_gain": 4.0})
    model_bench.dump(p, tmp_path / "params.json")
    q = model_bench.load(tmp_path / "params.json")
    assert q.weights == p.weights and q.held == p.held and q.settle == p.settle


def test_spectrum_table_without_a_corner_fails(tmp_path):
    import model_spectrum
    with pytest.raises(OSError):
        model_spectrum.table(tmp_path)
