"""The DC testbench: one transistor record of the modulator at a level, and at tt the model beside it."""

import argparse
import os
import pathlib
import re
import sys
import time

from dewkay import mod_dc_post, model, model_bench
from dewkay.model_bench import BENCHES, ROOT, BenchError, environment

RECORD_MINUTES = 70          # wall time-out of one record; with twelve jobs on eight cores records ran past 40 in a CI run of 2026-12-25
MODEL_CORNERS = ("tt",)        # the model's agreement is judged at typical
# Largest steps of the record's tran, in ps. ngspice can stop at one step length that makes its first Newton
# solve NaN and cannot back out of it (modulator notes, steps at VCM traced); a record that stops so runs
# once more at the next step, which changes the step lengths it tries.
TRAN_LINE = "\ntran 20p 2.65u 0.38u {}p\n"
LARGEST_STEPS_PS = (200, 190)
STOP = re.compile(r"timestep too small; time = (\S+),", re.IGNORECASE)


def template(largest_ps=LARGEST_STEPS_PS[0]):
    """benches/mod_dc.sp with its includes made absolute, since the deck runs in the bench folder, and this
    largest step."""
    text = (BENCHES / "mod_dc.sp").read_text()
    text = re.sub(r"(?im)^\.include\s+\.\./cells/dewkay\.spice\s*$", f'.include "{ROOT}/cells/dewkay.spice"', text)
    text = re.sub(r"(?im)^\.include\s+modulator\.spice\s*$", f'.include "{BENCHES}/modulator.spice"', text)
    return model_bench.changed(text, {TRAN_LINE.format(LARGEST_STEPS_PS[0]): TRAN_LINE.format(largest_ps)}, "mod_dc.sp")


def run_record(sim, level):
    """The record's deck at the first largest step, and at the next one if ngspice stopped on a step."""
    stops = {}
    for largest in LARGEST_STEPS_PS:
        try:
            got = sim.run("mod_dc", ["power_mw"], template=template(largest), params={"dcin": level},
                          minutes=RECORD_MINUTES)
            return got | {"largest_step_ps": largest}, stops
        except BenchError:
            log = (sim.folder / "mod_dc.log").read_text() if (sim.folder / "mod_dc.log").exists() else ""
            stop = STOP.search(log)
            if not stop or largest == LARGEST_STEPS_PS[-1]:
                raise
            (sim.folder / "mod_dc.log").rename(sim.folder / f"mod_dc_stopped_{largest}ps.log")
            stops[largest] = float(stop.group(1))
    raise BenchError("mod_dc: no largest step left")


def record(sim, level, folder=None):
    """Figures of the transistor record at this level: the deck's power and the post script's analysis.

    folder names a saved record of the same level, which is read in place of running the deck.
    """
    got, stops = {}, {}
    if folder is None:
        got, stops = run_record(sim, level)
        for largest, time in stops.items():
            got[f"stop_{largest}ps_us"] = time * 1e6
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
    for name in figures:
        if name.startswith("stop_"):
            print(f"note: ngspice stopped this record with a time step too small at {figures[name]:.6g} us at the largest "
                  f"step of {name.split('_')[1]}; the record was run again at {figures['largest_step_ps']:.0f} ps")
    if "dev_pct_fs" in figures:
        print("note: the model's block figures come from its own decks at this corner, none from the record")
        print("note: noise1_uv and noise2_uv are .noise estimates about one operating point, added to the model as "
              "seeded white noise of the same in-band power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
