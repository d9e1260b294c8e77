#!/usr/bin/env python3
"""Command of the bench ramp (benches/model_ramp.toml, outside CI): 32 DC levels on transistors
around the major carries, each code against the model's.

The levels sit 0.3 LSB either side of the code transitions where D8 to D4 flip (at the nominal gain
of 1.065 x 512 codes/V). Four decks of eight levels (conv7's circuit and timing, each after one
over-range warm-up) and the model's block decks run in one pool of three processes; the model takes
its parameters from this run's block decks alone. Prints each level's codes and the largest
|model - transistor| difference (ramp_err_lsb). Exits non-zero when a simulation or a parse fails.
"""
import os
import pathlib
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
sys.path[:0] = [str(HERE), str(HERE.parent)]
import conv7_fit  # noqa: E402
import conv7_run  # noqa: E402
import model_blocks  # noqa: E402
from model import adc  # noqa: E402

GAIN = 1.065 * 512  # codes/V, for placing the levels only
CARRIES = [256, 512, 768, 128, 384, 640, 896, 192, 448, 704, 480, 544, 496, 528, 240, 272]
DECKS, JOBS = 4, 3


def levels():
    out = []
    for code in CARRIES:
        out += [(code - 512 + d) / GAIN for d in (-0.3, 0.3)]  # code c spans c - 0.5 .. c + 0.5 about 511.5 + GAIN v
    return out


def ramp_deck(folder, name, header, netlist, lv):
    """conv7's deck with its levels and run length replaced: warm-up at -0.95 V, then lv."""
    text = (HERE / "conv7.sp").read_text()
    top = f".include {header}\n.include {netlist}\n" + conv7_run.top_level()
    lines, skip = [], False
    for line in text.splitlines():
        if line.startswith(".include ../spice/sar_adc.spice"):
            lines.append(top)
        elif line.startswith(".param lv0"):
            lines.append(".param " + " ".join(f"lv{i}={v:.6f}" for i, v in enumerate([-0.95] + lv)))
        elif line.startswith(("vinp vps", "vinn vns")):
            sign = "+" if line.startswith("vinp") else "-"
            points = [f"0 {{vcm{sign}lv0/2}}"]
            for i in range(1, len(lv) + 1):
                t = 80.76 + 100 * (i - 1)
                points += [f"{t:.2f}n {{vcm{sign}lv{i - 1}/2}}", f"{t + 1:.2f}n {{vcm{sign}lv{i}/2}}"]
            lines.append(f"{line.split('pwl(')[0]}pwl({' '.join(points)})")
            skip = True
        elif skip and line.startswith("+"):
            continue
        elif line.startswith("tran 0.1n"):
            skip = False
            lines.append(f"tran 0.1n {12 + 100 * (len(lv) + 1)}n")
        elif line.startswith("wrdata conv7_residue"):
            continue
        else:
            skip = False if not line.startswith("+") else skip
            lines.append(line)
    path = pathlib.Path(folder) / f"{name}.sp"
    path.write_text("\n".join(lines).replace("conv7_wave.txt", f"{name}_wave.txt") + "\n")
    return path


def main():
    try:
        folder, header, netlist = model_blocks.signoff_env()
        lv = levels()
        parts = [lv[i::DECKS] for i in range(DECKS)]
        decks = {f"ramp{i}": ramp_deck(folder, f"ramp{i}", header, netlist, part) for i, part in enumerate(parts)}
        decks.update(model_blocks.write_decks(folder, header, netlist))
        with ThreadPoolExecutor(max_workers=JOBS) as pool:
            futures = {name: pool.submit(model_blocks.run_deck, path) for name, path in decks.items()}
            outputs = {name: f.result() for name, f in futures.items()}
        params = model_blocks.params(outputs, netlist, float(os.environ["SIGNOFF_TEMP"]))
        rows = []
        for i, part in enumerate(parts):
            conversions = conv7_fit.decode(*conv7_fit.read_wave(folder / f"ramp{i}_wave.txt"))
            if len(conversions) != len(part) + 1:
                raise conv7_fit.FitError(f"ramp{i}: {len(conversions)} conversions ended, expected {len(part) + 1}")
            rows += conversions[1:]
    except (model_blocks.BlockError, conv7_fit.FitError, OSError, ValueError) as error:
        sys.exit(f"ramp: {error}")
    rows.sort()
    level_v, codes = (list(x) for x in zip(*rows))
    model_codes = adc.convert(params, adc.sample(params, level_v))
    for v, c, m in zip(level_v, codes, model_codes):
        print(f"ramp {v:+.5f} V: transistors {c}, model {m}, difference {int(m) - c:+d}")
    diff = [abs(int(m) - c) for m, c in zip(model_codes, codes)]
    print(f"ramp_err_lsb = {max(diff)}")
    print(f"ramp_levels_off = {sum(d > 0 for d in diff)}")
    print(f"ramp_levels_off_by_more_than_1 = {sum(d > 1 for d in diff)}")


if __name__ == "__main__":
    main()
