"""The DC testbench: one transistor record of the modulator at a level, and at tt the model beside it."""

import argparse
import os
import pathlib
import re
import sys
import time

from dewkay import mod_dc_post, model, model_bench
from dewkay.model_bench import BENCHES, ROOT, BenchError, environment

RECORD_MINUTES = 40
MODEL_CORNERS = ("tt",)        # the model's agreement is judged at typical


def template():
    """benches/mod_dc.sp with its includes made absolute, since the deck runs in the bench folder."""
    text = (BENCHES / "mod_dc.sp").read_text()
    text = re.sub(r"(?im)^\.include\s+\.\./cells/dewkay\.spice\s*$", f'.include "{ROOT}/cells/dewkay.spice"', text)
    return re.sub(r"(?im)^\.include\s+modulator\.spice\s*$", f'.include "{BENCHES}/modulator.spice"', text)


def record(sim, level, folder=None):
    """Figures of the transistor record at this level: the deck's power and the post script's analysis.

    folder names a saved record of the same level, which is read in place of running the deck.
    """
    got = {}
    if folder is None:
        got = sim.run("mod_dc", ["power_mw"], template=template(), params={"dcin": level}, minutes=RECORD_MINUTES)
    folder = pathlib.Path(folder or sim.folder)
    try:
        values = mod_dc_post.read_values(folder / "mod_dc.values")
        if abs(values["dcin"] - level) > 1e-9:
            raise BenchError(f"the mod_dc record is at {values['dcin']}, not {level}")
        return got | mod_dc_post.analyse(mod_dc_post.read_table(folder / "mod_dc.txt"), values)
    except (mod_dc_post.ReadError, KeyError) as error:
        raise BenchError(f"mod_dc: {error}") from None


def agreement(sim, vdd, seed, level, transistor_mean):
    """The model at the same level on block figures of its own run, against the record's mean."""
    parameters, got = model_bench.block_parameters(sim, vdd, seed, residual=True)
    modelled = model.dc_mean(parameters, level)
    return got | {"model_mean": modelled, "dev_pct_fs": 100 * abs(2 * (modelled - transistor_mean))}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m dewkay.mod_dc")
    parser.add_argument("--record", help="folder of a saved mod_dc record at the same level, read in place of running it")
    saved = parser.parse_args(argv).record
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        sim = model_bench.Simulator(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        level = float(environment("SIGNOFF_DCIN"))
        figures = record(sim, level, saved)
        if environment("SIGNOFF_CORNER") in MODEL_CORNERS:
            vdd = float(environment("SIGNOFF_VDD"))
            seed = int(os.environ.get("SIGNOFF_SEED") or 0)
            figures |= agreement(sim, vdd, seed or 1, level, figures["bit_mean"])
    except (BenchError, ValueError, RuntimeError, OSError) as error:
        print(f"mod_dc: {error}", file=sys.stderr)
        return 1
    lines = [f"{name} = {value:.6g}" for name, value in figures.items()]
    lines += [f"cpu_{name}_s = {seconds:.3g}" for name, seconds in sim.seconds.items()]
    lines.append(f"cpu_total_s = {time.process_time() + sim.spent:.3g}")
    print("\n".join(lines))
    if "dev_pct_fs" in figures:
        print("note: the model's block figures come from its own decks at this corner, none from the record")
        print("note: noise1_uv and noise2_uv are .noise estimates about one operating point, added to the model as "
              "seeded white noise of the same in-band power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
