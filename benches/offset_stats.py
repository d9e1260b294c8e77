#!/usr/bin/env python3
"""Statistics of a long mismatch run of comp_offset (`make offset-200`).

    python3 benches/offset_stats.py RUN_FOLDER N

RUN_FOLDER holds one folder a mismatch sample (tt_sample_1 ... tt_sample_N), each with the run.log
of benches/comp_offset.sp, which prints `vos_mv = X`. Prints the number of samples, the mean, the
sample sigma (n - 1), its 95 % interval from the chi-square distribution with n - 1 degrees of
freedom, the one-sided 95 % upper bound, and the Anderson-Darling test of normality with mean and
sigma estimated from the data (Stephens' modified statistic A*2 and its p-value, as given in
D'Agostino and Stephens (eds.), "Goodness-of-Fit Techniques", 1986, chapter 4). Exits 1 unless exactly N samples each
printed one number.
"""
import math
import pathlib
import re
import sys

import numpy as np

VOS = re.compile(r"^vos_mv = (\S+)\s*$", re.M)


def read_samples(folder, expected):
    """The vos_mv of each sample folder, in sample order; raises ValueError on a missing or
    garbled figure, or a count other than expected."""
    runs = sorted((p for p in pathlib.Path(folder).glob("*_sample_*") if p.is_dir()),
                  key=lambda p: int(p.name.rsplit("_", 1)[1]))
    if len(runs) != expected:
        raise ValueError(f"{len(runs)} sample folders under {folder}, expected {expected}")
    values = []
    for run in runs:
        log = run / "run.log"
        if not log.is_file():
            raise ValueError(f"{run.name}: no run.log")
        found = VOS.findall(log.read_text(errors="replace"))
        if len(found) != 1:
            raise ValueError(f"{run.name}: {len(found)} lines 'vos_mv = ...', expected one")
        try:
            value = float(found[0])
        except ValueError:
            raise ValueError(f"{run.name}: vos_mv '{found[0]}' is not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"{run.name}: vos_mv '{found[0]}' is not finite")
        values.append(value)
    return np.array(values)


def gammainc_lower(a, x):
    """Regularized lower incomplete gamma P(a, x): series below a + 1, continued fraction above."""
    if x <= 0:
        return 0.0
    lg = math.lgamma(a)
    if x < a + 1:
        term = total = 1.0 / a
        n = a
        for _ in range(10000):
            n += 1
            term *= x / n
            total += term
            if abs(term) < abs(total) * 1e-15:
                break
        return total * math.exp(-x + a * math.log(x) - lg)
    b = x + 1 - a
    c = 1e300
    d = 1 / b
    h = d
    for i in range(1, 10000):
        an = -i * (i - a)
        b += 2
        d = an * d + b
        d = 1e-300 if abs(d) < 1e-300 else d
        c = b + an / c
        c = 1e-300 if abs(c) < 1e-300 else c
        d = 1 / d
        h *= d * c
        if abs(d * c - 1) < 1e-15:
            break
    return 1 - math.exp(-x + a * math.log(x) - lg) * h


def chi2_ppf(p, dof):
    """Quantile of the chi-square distribution: the x with P(dof/2, x/2) = p (bisection)."""
    if not 0 < p < 1 or dof <= 0:
        raise ValueError("chi2_ppf needs 0 < p < 1 and dof > 0")
    lo, hi = 0.0, max(10.0, 10.0 * dof)
    while gammainc_lower(dof / 2, hi / 2) < p:
        hi *= 2
    for _ in range(200):
        mid = (lo + hi) / 2
        if gammainc_lower(dof / 2, mid / 2) < p:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def sigma_interval(s, n, level=0.95):
    """Two-sided interval of the true sigma and the one-sided upper bound, from a sample sigma s of
    n values (chi-square with n - 1 degrees of freedom)."""
    dof = n - 1
    tail = (1 - level) / 2
    lo = s * math.sqrt(dof / chi2_ppf(1 - tail, dof))
    hi = s * math.sqrt(dof / chi2_ppf(tail, dof))
    upper = s * math.sqrt(dof / chi2_ppf(1 - level, dof))
    return lo, hi, upper


def anderson_darling(x):
    """Anderson-Darling test of normality, mean and sigma estimated: (A2, A*2, p-value)."""
    x = np.sort(np.asarray(x, dtype=float))
    n = len(x)
    if n < 8:
        raise ValueError("the normality test needs at least 8 values")
    s = x.std(ddof=1)
    if not s > 0:
        raise ValueError("the values do not vary")
    z = (x - x.mean()) / s
    cdf = np.array([0.5 * math.erfc(-v / math.sqrt(2)) for v in z])
    cdf = np.clip(cdf, 1e-300, 1 - 1e-16)
    i = np.arange(1, n + 1)
    a2 = -n - np.sum((2 * i - 1) * (np.log(cdf) + np.log(1 - cdf[::-1]))) / n
    a2s = a2 * (1 + 0.75 / n + 2.25 / n ** 2)
    return float(a2), float(a2s), ad_p_value(a2s)


def ad_p_value(a2s):
    """p-value of Stephens' modified statistic A*2 (mean and sigma estimated)."""
    if a2s >= 0.6:
        p = math.exp(1.2937 - 5.709 * a2s + 0.0186 * a2s ** 2)
    elif a2s >= 0.34:
        p = math.exp(0.9177 - 4.279 * a2s - 1.38 * a2s ** 2)
    elif a2s >= 0.2:
        p = 1 - math.exp(-8.318 + 42.796 * a2s - 59.938 * a2s ** 2)
    else:
        p = 1 - math.exp(-13.436 + 101.14 * a2s - 223.73 * a2s ** 2)
    return min(max(p, 0.0), 1.0)


def report(values):
    n = len(values)
    s = float(values.std(ddof=1))
    lo, hi, upper = sigma_interval(s, n)
    a2, a2s, p = anderson_darling(values)
    lines = [
        f"samples = {n}",
        f"mean_mv = {values.mean():.4f}",
        f"sigma_mv = {s:.4f}",
        f"sigma_lo95_mv = {lo:.4f}",
        f"sigma_hi95_mv = {hi:.4f}",
        f"sigma_upper95_mv = {upper:.4f}",
        f"ad_a2 = {a2:.4f}",
        f"ad_a2_star = {a2s:.4f}",
        f"ad_p = {p:.4f}",
        "normality: " + ("not rejected at 5 %" if p >= 0.05 else "rejected at 5 %"),
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    try:
        values = read_samples(argv[1], int(argv[2]))
    except ValueError as err:
        print(f"ERROR: {err}", file=sys.stderr)
        return 1
    print(report(values))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
