"""The converter's model: sampling, CDAC weights with mismatch, comparator and per-step settling.

Every quantity is a differential top-plate voltage referred to the top plates' capacitance while
tracking (charge / C_track), in which the sampled charge, the steps and the residue add directly;
figures measured while converting are scaled by C_conv / C_track. The equations are listed in
doc/design_notes.md (section "Model").
"""
from dataclasses import dataclass, field, replace

import numpy as np

from model import sar

K_BOLTZMANN = 1.380649e-23
FS = 10e6             # Hz, conversion rate
N_FFT = 4096
FIN_CYCLES = 2007     # 2007/4096 x 10 MHz = 4.90 MHz
FULL_SCALE_VPP = 2.0  # differential; dBFS is of this
SEEDS = range(1, 11)  # the fixed mismatch seeds


@dataclass
class Params:
    """Block parameters at one corner (volts in track units, seconds, farads, kelvin)."""
    weights: dict                 # step -> (down, up), settled, ORDER of sar.py
    held: tuple                   # held(v) = sum held[k] v^k: pedestal, gain, curvature (dv/dt = 0)
    lag: tuple                    # tau(v) = sum lag[k] v^k: the held sample is v(t_s - tau(v))
    settle: dict                  # step -> residue left at the 1st, 2nd, 3rd compare after an "up" step
    vos: float = 0.0              # comparator offset at its input (converting), untrimmed
    vn: float = 0.0               # comparator input-referred noise, rms (converting)
    c_track: float = 5.3e-12      # top plate capacitance per side while tracking
    c_conv: float = 5.45e-12      # the same while converting
    temp_k: float = 300.15
    sigma_unit: float = 0.0       # relative sigma of one unit capacitor (kit matching)
    info: dict = field(default_factory=dict)

    @property
    def lsb(self):
        """Average weight of one code, in track-unit volts."""
        return sum(sum(self.weights[s]) / 2 for s in ("k0", "k1", "k2", "k3", "k4", "k5", "k6", "k7", "lsb")) / 511

    @property
    def conv_scale(self):
        """Converting volts -> track units."""
        return self.c_conv / self.c_track


def ideal_params(lsb=FULL_SCALE_VPP / 1024):
    """An ideal 10-bit converter of the nominal full scale."""
    weights = {s: (w * lsb, w * lsb) for s, w in sar.IDEAL.items()}
    return Params(weights=weights, held=(0.0, 1.0), lag=(0.0,), settle={s: (0.0, 0.0, 0.0) for s in sar.ORDER},
                  c_track=1.0, c_conv=1.0)


def poly(coefficients, v):
    return sum(c * np.asarray(v, dtype=float) ** k for k, c in enumerate(coefficients))


def with_mismatch(params, seed):
    """The weights with a random error on each group of unit capacitors (seed fixed).

    A group of N units has a relative sigma of sigma_unit / sqrt(N); a split bit's down step is P's
    a half plus N's b half, its up step P's b half plus N's a half, each half its own draw."""
    rng = np.random.default_rng(seed)
    out = {}
    for s, (down, up) in params.weights.items():
        units = sar.IDEAL[s] // 2 if s.startswith("k") else sar.IDEAL[s]
        sigma = params.sigma_unit / np.sqrt(units)
        if s.startswith("k"):
            down *= 1 + sigma * rng.standard_normal(2).mean()
            up *= 1 + sigma * rng.standard_normal(2).mean()
        else:
            down *= 1 + sigma * rng.standard_normal()
            up *= 1 + sigma * rng.standard_normal()
        out[s] = (down, up)
    return replace(params, weights=out)


def sample(params, v, dvdt=0.0, rng=None):
    """Held residue of inputs v (V, differential) moving at dvdt (V/s) at the sampling instant.

    r0 = held(v) - tau(v) * dv/dt + kT/C noise of both sides."""
    v = np.asarray(v, dtype=float)
    r0 = poly(params.held, v) - poly(params.lag, v) * dvdt
    if rng is not None:
        r0 = r0 + np.sqrt(2 * K_BOLTZMANN * params.temp_k / params.c_track) * rng.standard_normal(v.shape)
    return r0


def convert(params, r0, rng=None, shortfall=None):
    """Codes of held residues r0 (track units).

    Compare j sees r_j + offset + noise + the residue that earlier steps leave at it:
    sum over the steps i < j of dir_i * settle[step_i][j - i - 1] (dir = +1 up, -1 down).
    shortfall = (compare index 0 or 1, array of volts): an early-decision error injected there,
    moving the seen residue toward the side it came from."""
    r = np.array(r0, dtype=float, ndmin=1)
    vos, vn = params.vos * params.conv_scale, params.vn * params.conv_scale
    taken, decisions = [], []
    for j in range(len(sar.ORDER) + 1):
        seen = r - vos
        for i, (step, direction) in enumerate(taken):
            left = params.settle[step]
            if j - i - 1 < len(left):
                seen = seen + direction * left[j - i - 1]
        if shortfall is not None and shortfall[0] == j:
            # compare 0: toward the track's start (0 after EQ); compare 1: back toward the MSB's side
            toward = -np.sign(r) if j == 0 else taken[0][1] * -1.0
            seen = seen + toward * shortfall[1]
        if rng is not None and vn > 0:
            seen = seen + vn * rng.standard_normal(r.shape)
        bit = seen > 0
        decisions.append(bit)
        if j < len(sar.ORDER):
            step = sar.ORDER[j]
            down, up = params.weights[step]
            r = np.where(bit, r - down, r + up)
            taken.append((step, np.where(bit, -1.0, 1.0)))
    return sar.code(decisions)


def sine_codes(params, seed=None, fin_cycles=FIN_CYCLES, dbfs=-1.0, n=N_FFT, noise=True):
    """Codes of a coherent sine (n points, fin_cycles cycles) with the mismatch of seed (None: none)."""
    p = with_mismatch(params, seed) if seed is not None else params
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (dbfs / 20)
    t = np.arange(n) / FS
    w = 2 * np.pi * fin_cycles / n * FS
    rng = np.random.default_rng(1000 + (seed or 0)) if noise else None
    r0 = sample(p, amplitude * np.sin(w * t), amplitude * w * np.cos(w * t), rng)
    return convert(p, r0, rng)


def spectrum(codes, fin_cycles=FIN_CYCLES):
    """(power per bin relative to the signal, in dB; sndr_db, sfdr_db, enob) of a coherent record."""
    codes = np.asarray(codes, dtype=float)
    if codes.ndim != 1 or codes.size < 16 or not 0 < fin_cycles < codes.size // 2:
        raise ValueError("need a 1-D record and a signal bin inside it")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    signal = power[fin_cycles]
    rest = power.copy()
    rest[fin_cycles] = 0.0
    if signal <= 0 or rest.sum() <= 0:
        raise ValueError("no signal or no error in the record")
    sndr = 10 * np.log10(signal / rest.sum())
    sfdr = 10 * np.log10(signal / rest.max())
    return 10 * np.log10(np.maximum(power, 1e-30) / signal), sndr, sfdr, (sndr - 1.76) / 6.02


def held_sine(params, fin_cycles=FIN_CYCLES, dbfs=-1.0, n=N_FFT):
    """Held samples of a coherent sine (n points, fin_cycles cycles), without mismatch or noise:
    r0 = h(v) - tau(v) dv/dt, as sample() takes them."""
    amplitude = FULL_SCALE_VPP / 2 * 10 ** (dbfs / 20)
    w = 2 * np.pi * fin_cycles / n * FS
    t = np.arange(n) / FS
    return sample(params, amplitude * np.sin(w * t), amplitude * w * np.cos(w * t))


def harmonic_db(record, fin_cycles, order):
    """How far harmonic `order` of a coherent record lies below its signal, in dB (positive when
    below). The harmonic's bin is order * fin_cycles folded into the first Nyquist zone."""
    record = np.asarray(record, dtype=float)
    n = record.size
    if record.ndim != 1 or n < 16 or not np.all(np.isfinite(record)) or not 0 < fin_cycles < n // 2:
        raise ValueError("need a finite 1-D record and a signal bin inside it")
    k = (order * fin_cycles) % n
    k = min(k, n - k)
    if order < 2 or k in (0, fin_cycles):
        raise ValueError(f"harmonic {order} of bin {fin_cycles} falls on the signal or on DC")
    spectrum_ = np.abs(np.fft.rfft(record - record.mean()))
    if spectrum_[fin_cycles] <= 0:
        raise ValueError("no signal in the record")
    return float(20 * np.log10(spectrum_[fin_cycles] / max(spectrum_[k], 1e-300)))


def hd3_sample_db(params):
    """Third harmonic of the held sample below the signal, dB, at 4.90 MHz, -1 dBFS (no mismatch, no
    noise): the fitted held(v) cubic and lag(v) quadratic of sample(), through a coherent FFT."""
    held, lag = np.asarray(params.held, dtype=float), np.asarray(params.lag, dtype=float)
    if held.shape != (4,) or lag.shape != (3,) or not (np.all(np.isfinite(held)) and np.all(np.isfinite(lag))):
        raise ValueError(f"need the fitted held (4 terms) and lag (3 terms), got {params.held} and {params.lag}")
    if not held[1] > 0:
        raise ValueError(f"the held sample's gain is not positive ({held[1]}): inputs swapped?")
    return harmonic_db(held_sine(params), FIN_CYCLES, 3)


def linearity(params, seed=None, points_per_lsb=16):
    """(DNL, INL) of the inner codes 1..1022 from a fine noiseless ramp, end-point line, in LSB."""
    p = with_mismatch(params, seed) if seed is not None else params
    span = (sum(max(w) for w in p.weights.values()) + 4 * p.lsb) / p.held[1]
    v = np.arange(-span, span, p.lsb / p.held[1] / points_per_lsb)
    codes = convert(p, sample(p, v))
    if codes.min() > 0 or codes.max() < 1023:
        raise ValueError("the ramp does not reach both ends of the code range")
    # transition k: the first input with code >= k (codes may be non-monotonic: take the first)
    top = np.maximum.accumulate(codes)
    transitions = v[np.searchsorted(top, np.arange(1, 1024), side="left")]
    lsb = (transitions[-1] - transitions[0]) / 1022
    dnl = np.diff(transitions) / lsb - 1
    inl = (transitions - transitions[0]) / lsb - np.arange(1023)
    return dnl, inl


def corrected_pct(params, count=10000, max_lsb=12.0, seed=7):
    """Share of injected early-decision errors (MSB or RS compare, 0..max_lsb LSB) that leave the code
    within 1 LSB of the code without the error (no noise, no mismatch)."""
    rng = np.random.default_rng(seed)
    amplitude = FULL_SCALE_VPP / 2 * 0.9
    v = rng.uniform(-amplitude, amplitude, count)
    where = rng.integers(0, 2, count)
    size = rng.uniform(0, max_lsb, count) * params.lsb
    r0 = sample(params, v)
    clean = convert(params, r0)
    hit = np.zeros(count, dtype=bool)
    for j in (0, 1):
        sel = where == j
        codes = convert(params, r0[sel], shortfall=(j, size[sel]))
        hit[sel] = np.abs(codes - clean[sel]) <= 1
    return float(100.0 * hit.mean())


def worst(rows):
    """rows of (seed, sndr, sfdr, enob, inl, dnl) -> the worst of each figure and the SNDR's seed."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 6 or not np.all(np.isfinite(rows)):
        raise ValueError("need finite rows of (seed, sndr, sfdr, enob, inl, dnl)")
    out = {"sndr_db": rows[:, 1].min(), "sfdr_db": rows[:, 2].min(), "enob": rows[:, 3].min(),
           "inl_max_lsb": rows[:, 4].max(), "dnl_max_lsb": rows[:, 5].max()}
    out = {k: float(v) for k, v in out.items()}
    out["sndr_worst_seed"] = int(rows[rows[:, 1].argmin(), 0])
    return out


def seed_row(params, seed):
    _, sndr, sfdr, enob = spectrum(sine_codes(params, seed))
    dnl, inl = linearity(params, seed)
    return seed, sndr, sfdr, enob, float(np.abs(inl).max()), float(np.abs(dnl).max())


def figures(params, seeds=SEEDS):
    """The model bench's figures: the worst over the mismatch seeds, the nominal SNDR, the held
    sample's third harmonic (hd3_sample_db), early errors."""
    out = worst([seed_row(params, seed) for seed in seeds])
    out["sndr_nominal_db"] = float(spectrum(sine_codes(params, None))[1])
    out["hd3_sample_db"] = hd3_sample_db(params)
    out["corrected_pct"] = corrected_pct(params)
    return out


def sndr_vs_fin(params, fin_cycles=(31, 253, 509, 1021, 1531, 2007), seed=None):
    """[(fin in Hz, sndr_db)] at coherent bins (odd cycle counts of the 4096-point record)."""
    return [(c * FS / N_FFT, spectrum(sine_codes(params, seed, c), c)[1]) for c in fin_cycles]
