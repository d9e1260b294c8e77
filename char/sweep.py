#!/usr/bin/env python3
"""Sizing tables of the sg13_lv devices, from ngspice sweeps on the kit.

Writes char/tables/gmid_<dev>_<corner>.csv, ron_<dev>_<corner>.csv and inv_delay_<corner>.csv
(`make tables`), one thread a run, at the corners of signoff/opampfreesar.limits.toml. Their columns
and conditions are in doc/benches.md.
"""
import csv
import os
import pathlib
import subprocess
import sys
import tempfile

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
OUT = HERE / "tables"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice"
CORNERS = {  # name: (process, vdd, temp, passive corner) -- as in the locked limits
    "tt": ("tt", 1.2, 27, "typ"),
    "ss_cold": ("ss", 1.08, 0, "wcs"),
    "ss_hot": ("ss", 1.08, 105, "wcs"),
    "ff_hot": ("ff", 1.32, 105, "bcs"),
}
LENGTHS = [0.13, 0.18, 0.25, 0.35, 0.5, 1.0, 2.0]  # um
WIDTH = 5.0  # um
DEVICES = {"nmos": "sg13_lv_nmos", "pmos": "sg13_lv_pmos"}


def header(corner):
    process, _, temp, passive = CORNERS[corner]
    return (f".lib {KIT}/models/cornerMOSlv.lib mos_{process}\n"
            f".lib {KIT}/models/cornerRES.lib res_{passive}\n"
            f".lib {KIT}/models/cornerCAP.lib cap_{passive}\n"
            f".temp {temp}\n")


def ngspice(deck, folder):
    """Run one deck in batch mode on one thread; any error line fails the sweep."""
    init = folder / ".spiceinit"
    init.write_text("set num_threads=1\nset ng_nomodcheck\n" +
                    "".join(f"osdi {path}\n" for path in sorted((KIT / "osdi").glob("*.osdi"))))
    path = folder / "deck.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=600)
    bad = [line for line in done.stdout.splitlines() + done.stderr.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line]
    if done.returncode or bad:
        sys.exit(f"ngspice failed: {bad[:3]} (exit {done.returncode})")
    return done.stdout


def read(path, columns):
    """wrdata writes (scale, value) pairs per vector; keep the values."""
    data = np.loadtxt(path)
    return data[:, 1::2][:, :columns] if data.ndim == 2 else None


def gmid(dev, corner, folder):
    vdd = CORNERS[corner][1]
    sign = 1 if dev == "nmos" else -1
    lines, names = [header(corner)], []
    for n, length in enumerate(LENGTHS):
        # NMOS: source and bulk at 0, drain at 0.6 V. PMOS: source and bulk at vdd, drain at vdd - 0.6 V.
        if dev == "nmos":
            lines.append(f"vd{n} d{n} 0 0.6\nxm{n} d{n} g 0 0 {DEVICES[dev]} w={WIDTH}u l={length}u ng=1")
        else:
            lines.append(f"vd{n} d{n} 0 {vdd - 0.6}\nxm{n} d{n} g s s {DEVICES[dev]} w={WIDTH}u l={length}u ng=1")
        names.append(f"n.xm{n}.n{DEVICES[dev]}")
    lines.append(f"vs s 0 {vdd}\nvg g 0 0")
    saves = " ".join(f"@{name}[{p}]" for name in names for p in ("ids", "gm", "gds", "cgg", "vth"))
    lines.append(f".control\nsave {saves}\ndc vg 0 {vdd} 0.01\n"
                 f"wrdata {folder}/gmid.txt {saves}\n.endc\n.end\n")
    ngspice("* gm/id sweep\n" + "\n".join(lines), folder)
    data = read(folder / "gmid.txt", 5 * len(LENGTHS))
    vg = np.arange(len(data)) * 0.01
    rows = []
    for n, length in enumerate(LENGTHS):
        ids, gm, gds, cgg, vth = (np.abs(data[:, 5 * n + k]) for k in range(5))
        vgs = vg if dev == "nmos" else vdd - vg
        for k in range(len(vg)):
            if ids[k] < 1e-10 * WIDTH:
                continue
            rows.append([length, round(vgs[k], 3), ids[k] / WIDTH, gm[k] / ids[k], gm[k] / max(gds[k], 1e-15),
                         cgg[k] / WIDTH * 1e15, gm[k] / (2 * np.pi * cgg[k]) / 1e9, vth[k]])
    rows.sort(key=lambda r: (r[0], r[1]))
    write(OUT / f"gmid_{dev}_{corner}.csv",
          ["l_um", "vgs_v", "id_per_w_a_um", "gm_id_1_v", "gm_gds", "cgg_per_w_ff_um", "ft_ghz", "vth_v"], rows)


def ron(dev, corner, folder):
    """Switch at W = 1 um, L = 0.13 um, gate at the rail, 10 mV across it, source swept 0..vdd."""
    vdd = CORNERS[corner][1]
    gate = vdd if dev == "nmos" else 0
    bulk = "0" if dev == "nmos" else "vb"
    deck = (f"* switch resistance\n{header(corner)}vb vb 0 {vdd}\nvg g 0 {gate}\nvs s 0 0\n"
            f"vds d s 0.01\nxm d g s {bulk} {DEVICES[dev]} w=1u l=0.13u ng=1\n"
            f".control\ndc vs 0 {vdd - 0.01:.3f} 0.02\nlet r = 0.01/abs(i(vds))\nwrdata {folder}/ron.txt r\n.endc\n.end\n")
    ngspice(deck, folder)
    data = np.loadtxt(folder / "ron.txt")
    write(OUT / f"ron_{dev}_{corner}.csv", ["vsource_v", "ron_ohm_um"], [[round(v, 3), r] for v, r in data])


def inv_delay(corner, folder):
    vdd = CORNERS[corner][1]
    widths, loads = [0.5, 1, 2, 4, 8], [10, 50, 200, 1000]  # um, fF
    lines = [header(corner), f"vdd vdd 0 {vdd}",
             f"vin in 0 pulse(0 {vdd} 0.2n 50p 50p 9.95n 20n)"]
    meas = []
    for i, w in enumerate(widths):
        for j, c in enumerate(loads):
            k = f"{i}_{j}"
            lines.append(f"xn{k} o{k} in 0 0 sg13_lv_nmos w={w}u l=0.13u ng=1\n"
                         f"xp{k} o{k} in vdd vdd sg13_lv_pmos w={2 * w}u l=0.13u ng=1\nc{k} o{k} 0 {c}f")
            meas.append(f"meas tran f{k} trig v(in) val={vdd / 2} rise=1 targ v(o{k}) val={vdd / 2} fall=1\n"
                        f"meas tran r{k} trig v(in) val={vdd / 2} fall=1 targ v(o{k}) val={vdd / 2} rise=1\n"
                        f'echo "row {w} {c} $&f{k} $&r{k}"')
    deck = ("* inverter delay\n" + "\n".join(lines) + "\n.control\ntran 2p 20.2n\n" + "\n".join(meas) + "\n.endc\n.end\n")
    text = ngspice(deck, folder)
    rows = []
    for line in text.splitlines():
        if line.startswith("row "):
            w, c, f, r = map(float, line.split()[1:])
            rows.append([w, c, f * 1e12, r * 1e12, (f + r) / 2 * 1e12])
    if len(rows) != len(widths) * len(loads):
        sys.exit("inverter delay: a measure failed")
    write(OUT / f"inv_delay_{corner}.csv", ["wn_um", "cload_ff", "tphl_ps", "tplh_ps", "tpd_ps"], rows)


def write(path, head, rows):
    with open(path, "w", newline="") as handle:
        handle.write("# generated by char/sweep.py from ngspice runs on the kit; do not edit\n")
        out = csv.writer(handle)
        out.writerow(head)
        for row in rows:
            out.writerow([f"{x:.6g}" if isinstance(x, float) else x for x in row])


def main():
    if not (KIT / "models").is_dir():
        sys.exit(f"no ngspice models under {KIT}: set PDK_ROOT")
    OUT.mkdir(exist_ok=True)
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as tmp:
            folder = pathlib.Path(tmp)
            for dev in DEVICES:
                gmid(dev, corner, folder)
                ron(dev, corner, folder)
            inv_delay(corner, folder)
        print(f"tables written for {corner}")


if __name__ == "__main__":
    main()
