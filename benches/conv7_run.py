#!/usr/bin/env python3
"""Command of the bench conv7: the seven conversions on transistors, and the model's codes beside them.

Runs benches/conv7.sp (on signoff's header and netlist, with the logic and the top level) as one
ngspice process and the model's block decks one after the other (those that noiseless codes of DC
levels need: the DC samples without the ramps, no noise deck), beside it (MODEL_JOBS 2, the
default) or after it (MODEL_JOBS=1, as `make check` sets it: one simulation a bench, so that the
configurations' jobs never outnumber the cores); then prints conv7's figures (benches/conv7_fit.py)
and model_err_lsb, the largest |model code - transistor code| over the seven levels, the model
taking its parameters from this run's block simulations alone.
Exits non-zero when a simulation, the fit or a parse fails.
"""
import os
import pathlib
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path[:0] = [str(HERE), str(ROOT)]
import conv7_fit  # noqa: E402
import model_blocks  # noqa: E402
from model import adc  # noqa: E402


def top_level():
    """The logic (its vvp under $ROOT) and the top-level subcircuit, without their cells' includes."""
    logic = (ROOT / "spice" / "sar_logic.spice").read_text().replace("$ROOT", str(ROOT))
    top = (ROOT / "spice" / "sar_adc.spice").read_text()
    top = "\n".join(line for line in top.splitlines() if not line.lower().startswith(".include"))
    return logic + "\n" + top + "\n"


def conv7_deck(folder, header, netlist):
    text = (HERE / "conv7.sp").read_text()
    include = ".include ../spice/sar_adc.spice\n"
    if include not in text:
        raise model_blocks.BlockError("benches/conv7.sp: its include of the top level is not where it was")
    path = pathlib.Path(folder) / "conv7.sp"
    path.write_text(text.replace(include, f".include {header}\n.include {netlist}\n" + top_level()))
    return path


def simulations_at_once(env=os.environ):
    """MODEL_JOBS (default 2): 1 runs the block decks after the deck, 2 beside it."""
    text = env.get("MODEL_JOBS", "2")
    if not text.strip().isdigit() or int(text) < 1:
        raise ValueError(f"MODEL_JOBS={text!r}: a whole number of simulations, at least 1")
    return int(text)


def main():
    try:
        folder, header, netlist = model_blocks.signoff_env()
        deck = conv7_deck(folder, header, netlist)
        blocks = model_blocks.write_decks(folder, header, netlist, codes_only=True)
        with ThreadPoolExecutor(max_workers=min(simulations_at_once(), 2)) as pool:
            main_run = pool.submit(model_blocks.run_deck, deck)
            block_runs = pool.submit(lambda: {name: model_blocks.run_deck(path) for name, path in blocks.items()})
            log = main_run.result()
            outputs = block_runs.result()
        params = model_blocks.params(outputs, netlist, float(os.environ["SIGNOFF_TEMP"]), codes_only=True)
        for line in log.splitlines():
            if re.match(r"^(power_mw|pvdda_mw|pvref_mw|pbias_mw)\s*=", line):
                print(line)
        conversions = conv7_fit.decode(*conv7_fit.read_wave(folder / "conv7_wave.txt"))
        if len(conversions) != conv7_fit.CONVERSIONS:
            raise conv7_fit.FitError(f"{len(conversions)} conversions ended (EOC), expected {conv7_fit.CONVERSIONS}")
        levels, codes = zip(*conversions[1:])
        model_codes = adc.convert(params, adc.sample(params, levels))
        for n, (level, code, mcode) in enumerate(zip(levels, codes, model_codes), 1):
            print(f"conv7 level {n}: {level:+.4f} V -> code {code}, model {mcode}")
            print(f"code{n} = {code}")
            print(f"model_code{n} = {mcode}")
        if any(code in (0, 1023) for code in codes):
            raise conv7_fit.FitError("a code of the seven levels is clamped")
        gain, offset, worst = conv7_fit.fit(levels, codes)
    except (model_blocks.BlockError, conv7_fit.FitError, OSError, ValueError) as error:
        sys.exit(f"conv7: {error}")
    print(f"gain = {gain:.5f}")
    print(f"offset_lsb = {offset:.4f}")
    print(f"max_err_lsb = {worst:.4f}")
    print(f"model_err_lsb = {max(abs(int(m) - c) for m, c in zip(model_codes, codes))}")


if __name__ == "__main__":
    main()
