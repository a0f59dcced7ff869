"""The model against the transistor tone records of make tone, on the same tone and analysis."""

import argparse
import math
import pathlib
import re
import sys

import numpy as np

from dewkay import model, model_bench, tone

PHASES = 10
HARMONIC_TOLERANCE_DB = 3.0
AMPLITUDE = 0.5                # fractions of FS, as make tone drives it


class CompareError(Exception):
    """A missing or unreadable record or log."""


def read_log(path):
    """name = number lines of a model bench run."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    got = {}
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if match:
            try:
                got[match.group(1)] = float(match.group(2))
            except ValueError:
                raise CompareError(f"{path}: cannot read '{line.strip()}'") from None
    if "param_vdd" not in got:
        raise CompareError(f"{path} holds no model parameters")
    return got


def read_transistor(path, corner):
    """Figures of one corner from the output of make tone."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise CompareError(f"{path} is missing")
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0] == corner:
            pairs = re.findall(r"(\w+) = (\S+)", line)
            figures = {name: float(value) for name, value in pairs}
            if not {"sndr_db", "hd2_dbc", "hd3_dbc"} <= figures.keys():
                raise CompareError(f"{path}: the {corner} line lacks a figure")
            return figures
    raise CompareError(f"{path} has no line for {corner}")


def model_phases(parameters, phases=PHASES, noise=False):
    """Figures of the model over records of make tone's length, one a tone phase."""
    return [figures for _, figures in model.tone_phases(parameters, tone.DECISIONS, tone.TONE_BIN, phases,
                                                         dbfs=20 * math.log10(AMPLITUDE), noise=noise)]


def compare(transistor, rows, tolerance=HARMONIC_TOLERANCE_DB):
    """Spread of the model against one transistor record; harmonics as power means over the phases."""
    if not rows:
        raise CompareError("no model records")
    sndr = np.array([row["sndr_db"] for row in rows])
    result = dict(model_sndr_mean=float(sndr.mean()), model_sndr_sd=float(sndr.std(ddof=1)) if len(sndr) > 1 else 0.0,
                  model_sndr_min=float(sndr.min()), model_sndr_max=float(sndr.max()))
    for name in ("hd2_dbc", "hd3_dbc"):
        result[f"model_{name}"] = float(10 * np.log10(np.mean([10 ** (row[name] / 10) for row in rows])))
        result[f"{name}_gap"] = transistor[name] - result[f"model_{name}"]
    result["sndr_in_spread"] = float(result["model_sndr_min"] <= transistor["sndr_db"] <= result["model_sndr_max"])
    result["harmonics_agree"] = float(all(abs(result[f"{name}_gap"]) <= tolerance for name in ("hd2_dbc", "hd3_dbc")))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--tone", default="build/tone.txt", help="output of make tone")
    parser.add_argument("--log", nargs=2, action="append", metavar=("CORNER", "COMMAND_LOG"), required=True,
                        help="command.log of a model bench run at that corner on the same circuit")
    args = parser.parse_args(argv)
    try:
        for corner, log in args.log:
            got = read_log(log)
            parameters = model_bench.parameters_from(got, got["param_vdd"], 1)
            transistor = read_transistor(args.tone, corner)
            result = compare(transistor, model_phases(parameters))
            print(f"{corner} transistor sndr_db = {transistor['sndr_db']:.1f} hd2_dbc = {transistor['hd2_dbc']:.1f} "
                  f"hd3_dbc = {transistor['hd3_dbc']:.1f}")
            print(f"{corner} model " + " ".join(f"{name} = {value:.2f}" for name, value in result.items()))
    except (CompareError, model_bench.BenchError, KeyError, ValueError, RuntimeError, tone.ToneError) as error:
        print(f"tone_compare: {error}", file=sys.stderr)
        return 1
    print(f"note: the model runs without noise over {PHASES} tone phases of {tone.DECISIONS} decisions each, "
          "since the transistor record has no device noise")
    return 0


if __name__ == "__main__":
    sys.exit(main())
