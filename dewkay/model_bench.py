import argparse
import dataclasses
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from dewkay import int1_offset_post, mod_dc_post, model

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
DECK_MINUTES = 10
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|interrupted due to error|"
                   r"no such vector|measure.*failed", re.IGNORECASE | re.MULTILINE)


class BenchError(Exception):
    """A block simulation that failed or left a figure missing or garbled."""


# FIGURES

def figures(text, names, deck="deck"):
    """The values printed as 'name = number' for every one of names; any missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        name, sep, value = line.partition(" = ")
        if sep and name.strip() in names:
            try:
                number = float(value.strip())
            except ValueError:
                raise BenchError(f"{deck}: cannot read '{line.strip()}'") from None
            if not math.isfinite(number):
                raise BenchError(f"{deck}: {name.strip()} is {value.strip()}")
            found[name.strip()] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"{deck}: no figure for {', '.join(missing)}")
    return found


def check_log(text, deck):
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise BenchError(f"{deck}: {errors[0]}")


# DECKS

def is_extracted(netlist_text):
    """True when int1 comes from the layout, whose inner nets are flattened (xota.nul becomes xota_nul)."""
    body = netlist_text[netlist_text.lower().find(".subckt int1"):]
    return "xota_" in body[:body.lower().find(".ends")].lower()


def compose(template, header, netlist, params=None, replace=None):
    """The template deck with the corner's header and netlist after its title, and parameters before .end."""
    lines = template.rstrip().splitlines()
    title, body = lines[0], lines[1:]
    if not body or body[-1].strip().lower() != ".end":
        raise BenchError(f"template '{title}' does not end with .end")
    text = "\n".join(body[:-1])
    for old, new in (replace or {}).items():
        text = text.replace(old, new)
    extra = [f".param {name}={value}" for name, value in (params or {}).items()]
    return "\n".join([title, f'.include "{header}"', f'.include "{netlist}"', text, *extra, ".end", ""])


class Simulator:
    """Runs the model's decks in one folder, one ngspice thread each."""

    def __init__(self, folder, header, netlist):
        self.folder = pathlib.Path(folder)
        self.header = pathlib.Path(header)
        self.netlist = pathlib.Path(netlist)
        self.extracted = is_extracted(self.netlist.read_text())
        self.seconds = {}
        self.spent = 0.0

    def run(self, name, names, template=None, params=None, replace=None, minutes=DECK_MINUTES):
        start = time.process_time()
        template = template if template is not None else (BENCHES / f"{name}.sp").read_text()
        if self.extracted:
            replace = {"xdut.xota.nul": "xdut.xota_nul", **(replace or {})}
        (self.folder / f"{name}.sp").write_text(compose(template, self.header, self.netlist, params, replace))
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=self.folder, capture_output=True, text=True,
                                  timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            raise BenchError(f"{name}: no result within {minutes} minutes") from None
        log = done.stdout + done.stderr
        (self.folder / f"{name}.log").write_text(log)
        if done.returncode != 0:
            raise BenchError(f"{name}: ngspice exit code {done.returncode}")
        check_log(log, name)
        self.seconds[name] = time.process_time() - start + self._children()
        return figures(done.stdout, names, name)

    def _children(self):
        """CPU seconds of the ngspice runs finished since the last call."""
        used = os.times().children_user + os.times().children_system
        spent, self.spent = used - self.spent, used
        return spent


# BLOCK PARAMETERS

# The model's nulling residual comes from the int1_offset deck itself, with the records' trtol and a longer largest step.
OFFSET_CHANGES = {"int1_offset.": "model_offset.", "\ntran 10p 1u 0 100p\n": "\noption trtol=10\ntran 10p 1u 0 300p\n"}


def changed(text, changes, deck):
    """text with each old string of changes replaced by its new one; an old string that is missing fails."""
    for old, new in changes.items():
        if old not in text:
            raise BenchError(f"{deck} no longer holds '{old.strip()}'")
        text = text.replace(old, new)
    return text


def offset_template():
    return changed((BENCHES / "int1_offset.sp").read_text(), OFFSET_CHANGES, "int1_offset.sp")


def block_parameters(sim, vdd, seed, residual=False):
    """Every figure of the model from its block decks, and the parameters built from them.

    The nulling residual is a DC error and leaves the in-band figures alone, so its deck, the longest
    of them, runs only for the DC transfer.
    """
    got = {}
    got |= sim.run("model_int1", ["gain1_db", "ugb1_mhz", "pm1_deg", "noise1_uv"])
    got |= sim.run("model_int2", ["gain2_db", "ugb2_mhz", "pm2_deg", "noise2_uv"])
    got |= sim.run("model_rfb", [f"rfb1_{k}_ohm" for k in range(model.PATHS)] + ["rin_ohm", "c1_farad"])
    got |= sim.run("model_comp_offset", [f"offset{k}_mv" for k in range(model.PATHS)])
    got |= sim.run("model_comp_delay", [f"{name}{k}_ps" for k in range(model.PATHS) for name in ("delay", "tau")],
                   params={f"offset{k}": f"{got[f'offset{k}_mv'] * 1e-3:.6g}" for k in range(model.PATHS)})
    got |= sim.run("model_windows", [f"{name}{k}_ps" for k in range(model.PATHS)
                                      for name in ("wn", "wp", "one", "zero", "lead")])
    got["residual_pct_fs"] = 0.0
    if residual:
        sim.run("model_offset", [], template=offset_template())
        try:
            offset = int1_offset_post.analyse(mod_dc_post.read_table(sim.folder / "model_offset.txt"),
                                              mod_dc_post.read_values(sim.folder / "model_offset.values"))
        except mod_dc_post.ReadError as error:
            raise BenchError(f"model_offset: {error}") from None
        got["residual_pct_fs"] = float(offset["offset_pct_fs"])
        got["nul_step_mv"] = float(offset["nul_step_mv"])

    return parameters_from(got, vdd, seed), got


def parameters_from(got, vdd, seed):
    """The model's parameters from the block figures of one corner and draw."""
    paths = range(model.PATHS)
    parameters = model.Parameters(
        vdd=vdd, seed=seed,
        gain1_db=got["gain1_db"], ugb1_mhz=got["ugb1_mhz"], pm1_deg=got["pm1_deg"],
        gain2_db=got["gain2_db"], ugb2_mhz=got["ugb2_mhz"], pm2_deg=got["pm2_deg"],
        rfb1=tuple(got[f"rfb1_{k}_ohm"] for k in paths),
        one_ps=tuple(got[f"one{k}_ps"] for k in paths),
        zero_ps=tuple(got[f"zero{k}_ps"] for k in paths),
        lead_ps=tuple(got[f"lead{k}_ps"] for k in paths),
        offset_mv=tuple(got[f"offset{k}_mv"] for k in paths),
        delay_ps=tuple(got[f"delay{k}_ps"] for k in paths),
        tau_ps=tuple(got[f"tau{k}_ps"] for k in paths),
        residual_pct_fs=got["residual_pct_fs"],
        noise1_uv=got["noise1_uv"], noise2_uv=got["noise2_uv"])
    return model.scaled(parameters, got["rin_ohm"], got["c1_farad"])


def printed(parameters):
    """name = value lines of every model parameter, in the units the model takes them."""
    lines = []
    for field in dataclasses.fields(parameters):
        value = getattr(parameters, field.name)
        unit = {"rin": 1e-3, "rin2": 1e-3, "rfb2": 1e-3, "rz": 1e-3, "c1": 1e12, "c2": 1e12, "cz": 1e12}
        if field.name == "rfb1":
            lines += [f"param_rfb1_{k}_kohm = {r * 1e-3:.6g}" for k, r in enumerate(value)]
        elif isinstance(value, tuple):
            lines += [f"param_{field.name[:-3]}{k}{field.name[-3:]} = {v:.6g}" for k, v in enumerate(value)]
        elif field.name in unit:
            suffix = "_kohm" if unit[field.name] < 1 else "_pf"
            lines.append(f"param_{field.name}{suffix} = {value * unit[field.name]:.6g}")
        else:
            lines.append(f"param_{field.name} = {value:.6g}")
    return lines


# MAIN

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    return value


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m dewkay.model_bench").parse_args(argv)
    try:
        folder = pathlib.Path(environment("SIGNOFF_DIR"))
        sim = Simulator(folder, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        vdd = float(environment("SIGNOFF_VDD"))
        seed = int(os.environ.get("SIGNOFF_SEED") or 0)
        parameters, got = block_parameters(sim, vdd, seed or 1)
        lines = [f"{name} = {value:.6g}" for name, value in got.items()] + printed(parameters)
        result = model.tone_figures(parameters)
        lines += [f"{name} = {value:.6g}" for name, value in result.items()]
    except (BenchError, ValueError, RuntimeError, OSError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1
    lines += [f"cpu_{name}_s = {seconds:.3g}" for name, seconds in sim.seconds.items()]
    lines.append(f"cpu_total_s = {time.process_time() + sim.spent:.3g}")
    print("\n".join(lines))
    print("note: the nulling residual is left at 0 here, since a DC error does not enter the in-band figures; "
          "the mod_dc testbench simulates it at tt")
    print("note: noise1_uv and noise2_uv are .noise estimates about one operating point, added to the model as "
          "seeded white noise of the same in-band power")
    return 0


if __name__ == "__main__":
    sys.exit(main())
