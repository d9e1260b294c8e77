"""Block simulations behind the converter's model: their decks, runs and parameters.

Writes four decks into a run folder on signoff's header and netlist: the CDAC with the comparator
stepping each bit (weights with the preamp cut off, settling of DAC and preamp together while
converting, both top-plate capacitances by charge injection), the switches sampling DC levels and
ramps onto the CDAC, and the comparator benches comp_noise and comp_offset. Runs them at most two
at once, and turns their printed lines into model.adc.Params; any failed run or unparsed line
raises BlockError.
"""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from model import adc, sar  # noqa: E402

TCLK = 7.142857      # ns
TF0 = 30.0           # ns: first falling CLK edge F0
TCO = 0.526          # ns: CLK fall to the logic's outputs (d_cosim 0.5 ns, bridge, half an edge)
I_INJ, T_INJ = 2e-6, 5.0   # A, ns: charge injected to measure the top plates' capacitance
SETTLED = ["k0", "rs", "k1", "k2", "k3"]  # steps whose settling is simulated
SLOPE = 2 * np.pi * 4.9e6 * 0.891  # V/s: the -1 dBFS sine's steepest slope at 4.9 MHz
SAMPLES = [(v, 0.0) for v in (-0.95, -0.6, -0.25, 0.0, 0.25, 0.6, 0.95)] + \
          [(0.0, SLOPE), (0.0, -SLOPE), (-0.6, 0.75 * SLOPE), (0.6, 0.75 * SLOPE)]
STATIC = [(v, d) for v, d in SAMPLES if d == 0.0]  # the DC levels alone: all that the codes of DC levels need
SLOT = 5             # clocks a sample: TRACK 2, preamp on 1, hold 1, EQ 1
LINE = re.compile(r"^mblk\s+(\w+)\s+(\S+)\s*$")


class BlockError(RuntimeError):
    pass


def F(n):
    return TF0 + n * TCLK


def R(n):
    return F(n) + TCLK / 2


def level(name, start, edges):
    """A 0/VDD logic source through 50 ohm: start level (0/1), toggled at F(n) + tco for n in edges."""
    points, value = [f"0 {{vdd*{start}}}"], start
    for n in sorted(edges):
        t = F(n) + TCO - 0.025
        points += [f"{t:.4f}n {{vdd*{value}}}", f"{t + 0.05:.4f}n {{vdd*{1 - value}}}"]
        value = 1 - value
    return [f"v{name} {name}s 0 pwl({' '.join(points)})", f"r{name} {name}s {name} 50"]


COMMON = [
    ".option rshunt=1e12",
    "vdd vdds 0 {vdd}", "rdd vdds vdd 0.2",
    "vref vrefs 0 {vref}", "rref vrefs vref 50",
    "iib 0 ibias dc 10u", "rib ibias 0 1meg", "cib ibias 0 1p",
]
LOADS = [  # the logic's input inverter on each comparator output
    "xlqn ql q 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1", "xlqp ql q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
    "xlbn qbl qb 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1", "xlbp qbl qb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1",
    ".ic v(q)=0 v(qb)={vdd}",
]


def ctl_index(step, event):
    """Controls that make a step's down or up event (sar.py's groups; P 0..17, N 18..35)."""
    if step.startswith("k"):
        k = int(step[1:])
        return [2 * k, 18 + 2 * k + 1] if event == "down" else [2 * k + 1, 18 + 2 * k]
    if step == "rs":
        return [35] if event == "down" else [17]
    return [16] if event == "down" else [34]


START = [1, 0] * 8 + [1, 0]


def pulse(t0, amps):
    """A current source's PWL: amps for T_INJ from t0 (ns)."""
    return (f"0 0 {t0:.4f}n 0 {t0 + 0.05:.4f}n {amps} {t0 + T_INJ:.4f}n {amps} "
            f"{t0 + T_INJ + 0.05:.4f}n 0")


def meas(lines, name, vec, t):
    lines.extend([f"let {name} = 1e9", f"meas tran {name} find {vec} at={t:.4f}n", f'echo "mblk {name} $&{name}"'])


def steps_deck(header, netlist):
    """CDAC + comparator converting + both switches (off), CLK running: charge injected (C_conv);
    then for each step in SETTLED, down, two clocks of overload, up, and the preamp's output at
    the next three compares and three clocks later; last, the LSB's down step (the preamp's gain)."""
    toggles = {i: [] for i in range(36)}
    m0 = 6
    for c, step in enumerate(SETTLED):
        m = m0 + 6 * c
        for i in ctl_index(step, "down"):
            toggles[i].append(m)
        for i in ctl_index(step, "up"):
            toggles[i].append(m + 2)
    m_lsb = m0 + 6 * len(SETTLED)
    for i in ctl_index("lsb", "down"):
        toggles[i].append(m_lsb)
    lines = ["* model_steps: CDAC steps with the comparator (written by benches/model_blocks.py)",
             f".include {header}", f".include {netlist}", *COMMON,
             f"vclk clks 0 pulse(0 {{vdd}} {F(0) - TCLK / 2 - 0.05:.4f}n 100p 100p {TCLK / 2 - 0.1:.4f}n {TCLK}n)",
             "rclk clks clk 50",
             "vin vins 0 {vcm}", "rinp vins vinp 50", "rinn vins vinn 50",
             "vtrk trks 0 0", "rtrk trks track 50", "veq eqs 0 0", "req eqs eq 50", "vctk ctrk 0 0",
             "rtp topp vcms 1g", "rtn topn vcms 1g", "vcm vcms 0 {vcm}",
             f"iinj topp topn pwl({pulse(F(2) + TCO, -I_INJ)})"]
    for i in range(36):
        lines += level(f"ctl{i}", START[i % 18], toggles[i])
    lines += ["xswp vinp topp track vdd 0 bootsw", "xswn vinn topn track vdd 0 bootsw",
              "xdac topp topn " + " ".join(f"ctl{i}" for i in range(36)) + " eq vref vdd 0 cdac",
              "xcmp topp topn clk ibias ctrk q qb vdd 0 comparator", *LOADS,
              ".nodeset v(topp)={vcm} v(topn)={vcm}",
              ".control", "save topp topn xcmp.outp xcmp.outn",
              f"tran 0.1n {F(m_lsb + 4):.3f}n",
              "let vt = v(topp) - v(topn)", "let vo = v(xcmp.outp) - v(xcmp.outn)"]
    meas(lines, "cc0", "vt", F(2) + TCO - 0.1)
    meas(lines, "cc1", "vt", F(4) + TCO - 0.1)
    for c, step in enumerate(SETTLED):
        m = m0 + 6 * c
        for j, n in enumerate((m + 2, m + 3, m + 4, m + 5)):
            meas(lines, f"o_{step}_{j}", "vo", R(n))
    meas(lines, "o_lsb_before", "vo", R(m_lsb - 1))
    meas(lines, "o_lsb_after", "vo", R(m_lsb + 3))
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_deck(header, netlist, samples=SAMPLES):
    """CLK low. Both switches sample each of samples (level, slope) onto the CDAC in its start state;
    the preamp turns on as TRACK falls, as in the converter, and is cut off again one clock later, so
    that the held difference, read a clock after that, is the held charge over C_track. Then, preamp
    cut off and plates equalized, each step's down event and its up event one clock apart (the
    weights), all controls back to the start state, and charge injected (C_track)."""
    n_slots = len(samples)
    track_edges, eq_edges, ctrk_edges, t_s, t_read = [], [], [], [], []
    for j in range(n_slots):
        base = SLOT * j
        eq_edges += [base, base + 1]
        track_edges += [base + 1, base + 3]
        ctrk_edges += [base + 3, base + 4]
        t_s.append(F(base + 3) + TCO)
        t_read.append(F(base + 5) + TCO - 0.1)
    e0 = SLOT * n_slots + 2   # first weight event
    eq_edges += [e0 - 2, e0 - 1]
    toggles = {i: [] for i in range(36)}
    for b, step in enumerate(sar.ORDER):
        for e, event in enumerate(("down", "up")):
            for i in ctl_index(step, event):
                toggles[i].append(e0 + 2 * b + e)
    back = e0 + 2 * len(sar.ORDER)
    for i in range(36):
        toggles[i].append(back)
    pos, neg = ["0 {vcm}"], ["0 {vcm}"]
    for (v, s), t in zip(samples, t_s):
        for t_pt, v_pt in ((t - 15.0, v - s * 15e-9), (t + 1.0, v + s * 1e-9)):
            pos.append(f"{t_pt:.4f}n {{vcm+{v_pt / 2:.6f}}}")
            neg.append(f"{t_pt:.4f}n {{vcm-{v_pt / 2:.6f}}}")
    lines = ["* model_sample: the switches' held samples and the CDAC's weights (written by benches/model_blocks.py)",
             f".include {header}", f".include {netlist}", *COMMON,
             "vclk clk 0 0",
             *level("track", 0, track_edges), *level("eq", 0, eq_edges),
             *level("ctrk", 1, ctrk_edges),
             f"vinp vps 0 pwl({' '.join(pos)})", f"vinn vns 0 pwl({' '.join(neg)})",
             "rinp vps vinp 50", "rinn vns vinn 50",
             f"iinj topp topn pwl({pulse(F(back + 1) + TCO, -I_INJ)})",
             "xswp vinp topp track vdd 0 bootsw", "xswn vinn topn track vdd 0 bootsw",
             "xdac topp topn " + " ".join(f"ctl{i}" for i in range(36)) + " eq vref vdd 0 cdac",
             "xcmp topp topn clk ibias ctrk q qb vdd 0 comparator", *LOADS]
    for i in range(36):
        lines += level(f"ctl{i}", START[i % 18], toggles[i])
    # Step limit 0.3 ns: CLK is held and the plates mostly hold; against a 0.05 ns limit every read
    # is within 14 uV at 0.3 ns as at 0.1 ns (1 ns: 105 uV), in 0.7 of the time (doc/design_notes.md).
    lines += [".control", "save topp topn",
              f"tran 0.1n {F(back + 3):.3f}n 0 0.3n",
              "let vt = v(topp) - v(topn)"]
    for j, t in enumerate(t_read):
        meas(lines, f"h{j}", "vt", t)
    for b in range(2 * len(sar.ORDER) + 1):
        meas(lines, f"t{b}", "vt", F(e0 + b) + TCO - 0.1)
    meas(lines, "ct0", "vt", F(back + 1) + TCO - 0.1)
    meas(lines, "ct1", "vt", F(back + 3) - 0.1)
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def bench_deck(path, header, netlist, extracted, latch):
    """A comparator bench of benches/ on signoff's header and netlist (as signoff itself runs it)."""
    text = pathlib.Path(path).read_text()
    include = f".include {header}\n.include {netlist}\n" + (f".include {ROOT / 'spice' / 'latch.spice'}\n" if latch else "")
    if ".include ../spice/comparator.spice" not in text:
        raise BlockError(f"{path}: its include of the comparator is not where it was")
    text = text.replace(".include ../spice/comparator.spice\n", include)
    if extracted:  # the extracted cell's inner nets are flat: xdut.xlat.sn -> xdut.xlat_sn
        text = re.sub(r"\bxdut\.(x\w+)\.(\w+)", r"xdut.\1_\2", text)
    return text


def write_decks(folder, header, netlist, codes_only=False):
    """The block decks in folder. codes_only (conv7's model_err_lsb: noiseless codes of DC levels): the
    sample deck holds the DC levels alone (no ramps, so no lag) and the noise deck is left out."""
    folder = pathlib.Path(folder)
    cells = pathlib.Path(netlist).read_text()
    comparator = cells[cells.lower().index(".subckt comparator"):]
    extracted = "xlat_" in comparator[:comparator.lower().index(".ends")]
    latch = not re.search(r"^\.subckt\s+latch\b", cells, re.M | re.I)
    decks = {"model_steps": steps_deck(header, netlist),
             "model_sample": sample_deck(header, netlist, STATIC if codes_only else SAMPLES),
             "model_noise": bench_deck(ROOT / "benches" / "comp_noise.sp", header, netlist, extracted, latch),
             "model_offset": bench_deck(ROOT / "benches" / "comp_offset.sp", header, netlist, extracted, False)}
    if codes_only:
        del decks["model_noise"]
    paths = {}
    for name, text in decks.items():
        paths[name] = folder / f"{name}.sp"
        paths[name].write_text(text)
    return paths


def run_deck(path):
    """Runs one deck in its folder (ngspice, batch); returns its output, or raises BlockError."""
    log = path.with_suffix(".log")
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0 or re.search(r"^\s*(ERROR|Error)\b|simulation\(s\) aborted|Timestep too small", text, re.M | re.I):
        raise BlockError(f"{path.name}: ngspice failed (exit {status}); see {log}")
    return text


def run_all(paths, jobs=2):
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {name: pool.submit(run_deck, path) for name, path in paths.items()}
        return {name: f.result() for name, f in futures.items()}


def values(text, pattern=LINE):
    out = {}
    for line in text.splitlines():
        if line.startswith("mblk"):
            match = pattern.match(line)
            if not match:
                raise BlockError(f"unparsed line: {line!r}")
            value = float(match[2])
            if not np.isfinite(value) or abs(value) >= 1e8:
                raise BlockError(f"measure {match[1]} found nothing")
            out[match[1]] = value
    return out


def figure(text, name):
    """The last `name = number` that a comparator bench echoed."""
    found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
    if not found:
        raise BlockError(f"no {name} in the comparator bench's output")
    return float(found[-1])


def unit_sigma(netlist):
    """Relative sigma of one CDAC unit capacitor: the kit's 1 %/sqrt(area in um2), from the netlist."""
    cells = pathlib.Path(netlist).read_text()
    start = cells.lower().index(".subckt cdac")
    cdac = cells[start:cells.lower().index(".ends", start)]
    sizes = re.findall(r"cap_cmim\s+w=([\d.]+)u\s+l=([\d.]+)u", cdac)
    if not sizes:
        raise BlockError("no cap_cmim unit in the CDAC's netlist")
    w, l = (float(x) for x in min(sizes, key=lambda s: float(s[0]) * float(s[1])))
    return 0.01 / np.sqrt(w * l)


def params(outputs, netlist, temp_c, codes_only=False):
    """model.adc.Params from the four decks' outputs; codes_only: from write_decks(codes_only=True)'s
    three, with no lag and no noise (what noiseless codes of DC levels use is the same)."""
    samples = STATIC if codes_only else SAMPLES
    st, sa = values(outputs["model_steps"]), values(outputs["model_sample"])
    need_st = ["cc0", "cc1", "o_lsb_before", "o_lsb_after"] + [f"o_{s}_{j}" for s in SETTLED for j in range(4)]
    need_sa = [f"h{j}" for j in range(len(samples))] + [f"t{b}" for b in range(2 * len(sar.ORDER) + 1)] + ["ct0", "ct1"]
    missing = [k for k in need_st if k not in st] + [k for k in need_sa if k not in sa]
    if missing:
        raise BlockError(f"block results missing: {', '.join(missing)}")
    weights = {}
    for b, step in enumerate(sar.ORDER):
        before, mid, after = sa[f"t{2 * b}"], sa[f"t{2 * b + 1}"], sa[f"t{2 * b + 2}"]
        weights[step] = (before - mid, after - mid)
    bad = [s for s, (d, u) in weights.items() if not (d > 0 and u > 0)]
    if bad:
        raise BlockError(f"steps of the wrong sign (a swapped drive?): {', '.join(bad)}")
    # C = Q / dV per side; the differential voltage moves by 2 dV
    q = I_INJ * T_INJ * 1e-9
    c_track = 2 * q / abs(sa["ct1"] - sa["ct0"])
    c_conv = 2 * q / abs(st["cc1"] - st["cc0"])
    # the preamp's differential output per track-unit volt, near balance
    gain = (st["o_lsb_before"] - st["o_lsb_after"]) / weights["lsb"][0]
    if not gain > 0:
        raise BlockError(f"the preamp's gain from the LSB step is not positive ({gain})")
    settle = {s: tuple((st[f"o_{s}_{j}"] - st[f"o_{s}_3"]) / gain for j in range(3)) for s in SETTLED}
    for s in ("k4", "k5", "k6", "k7", "lsb"):  # small steps: the 32-unit step's residue in proportion
        settle[s] = tuple(e * sar.IDEAL[s] / sar.IDEAL["k3"] for e in settle["k3"])
    v = np.array([x for x, _ in samples])
    s = np.array([y for _, y in samples])
    h = np.array([sa[f"h{j}"] for j in range(len(samples))])
    static = s == 0
    held = np.polynomial.polynomial.polyfit(v[static], h[static], 3)
    if codes_only:
        lag = np.zeros(1)
    else:
        lagged = ~static
        delay = -(h[lagged] - np.polynomial.polynomial.polyval(v[lagged], held)) / s[lagged]
        lag = np.polynomial.polynomial.polyfit(v[lagged], delay, 2)
    p = adc.Params(weights=weights, held=tuple(held), lag=tuple(lag), settle=settle,
                   vos=figure(outputs["model_offset"], "vos_mv") * 1e-3,
                   vn=0.0 if codes_only else figure(outputs["model_noise"], "vn_mv") * 1e-3,
                   c_track=c_track, c_conv=c_conv, temp_k=temp_c + 273.15, sigma_unit=unit_sigma(netlist))
    p.info = {"preamp_gain": gain / (c_conv / c_track),
              "held_fit_rms_lsb": float(np.sqrt(np.mean((np.polynomial.polynomial.polyval(v[static], held) - h[static]) ** 2)) / p.lsb)}
    if not codes_only:
        p.info["cin_conv_ff"] = figure(outputs["model_noise"], "cin_ff")
    return p


def signoff_env():
    """(run folder, header, netlist) of a command bench; BlockError outside signoff."""
    folder, header, netlist = (os.environ.get(k) for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"))
    if not (folder and header and netlist and os.environ.get("SIGNOFF_TEMP")):
        raise BlockError("SIGNOFF_DIR, _HEADER, _NETLIST and _TEMP must be set (run by signoff)")
    return pathlib.Path(folder), header, netlist


def simulate(folder, jobs=2):
    """Writes and runs the block decks in folder on signoff's header and netlist; returns Params."""
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    temp = os.environ.get("SIGNOFF_TEMP")
    if not (header and netlist and temp):
        raise BlockError("SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_TEMP must be set (run by signoff)")
    paths = write_decks(folder, header, netlist)
    return params(run_all(paths, jobs), netlist, float(temp))
