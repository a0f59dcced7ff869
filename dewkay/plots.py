"""Plots of the datasheet from the run folders of a signoff run."""

import argparse
import dataclasses
import pathlib
import re
import sys

import numpy as np
from scipy.signal.windows import hann

from dewkay import mod_dc_post, model, model_bench

CORNERS = ("tt", "ss_cold", "ff_hot")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def printed_values(path):
    """The name = number lines of a run's log."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        match = VALUE.match(line)
        if match:
            try:
                values[match.group(1)] = float(match.group(2))
            except ValueError:
                pass
    return values


def figure(rows=1, height=3.2):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(rows, 1, figsize=(7, height * rows), squeeze=False)
    return plt, fig, axes[:, 0]


# MODEL SPECTRUM

def spectrum(run_log, out, title):
    got = printed_values(run_log)
    parameters = model_bench.parameters_from(got, got["param_vdd"], int(got["param_seed"]))
    count = model.TONE_DECISIONS
    record = model.simulate(parameters, model.tone_input(count))
    bits = 2.0 * record.bits[model.TONE_SETTLE:] - 1
    window = hann(count, sym=False)
    power = np.abs(np.fft.rfft(bits * window)) ** 2
    full = np.sum(window) ** 2 / 4      # a full-scale sine reads 0 dBFS
    frequency = np.arange(len(power)) * 400e6 / count
    figures = model.tone_figures(parameters)
    plt, fig, (axis,) = figure()
    axis.semilogx(frequency[1:] / 1e6, 10 * np.log10(power[1:] / full + 1e-20), linewidth=0.5)
    axis.axvline(3.125, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (MHz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-160, 5)
    axis.set_title(f"{title}: SNDR {figures['sndr_db']:.1f} dB, SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


# DC TRANSFER

def transfer(mod_dc_folder, out, title):
    levels = np.round(np.arange(-0.8, 0.81, 0.1), 2)
    sweep = [100 * (2 * model.dc_mean(model.TYPICAL, level, decisions=16384) - 1 - level) for level in levels]
    plt, fig, (axis,) = figure()
    axis.plot(levels, sweep, "-", label="model at tt, 16384 decisions a level")
    for corner, marker in zip(CORNERS, ("o", "^", "v")):
        points = []
        for folder in sorted(pathlib.Path(mod_dc_folder).glob(f"{corner}_dcin_*")):
            got = printed_values(folder / "command.log")
            if "bit_mean" in got:
                level = float(folder.name.split("dcin_")[1])
                points.append((level, 100 * (2 * got["bit_mean"] - 1 - level), 100 * (2 * got.get("model_mean", np.nan) - 1 - level)))
        if points:
            points = np.array(sorted(points))
            axis.plot(points[:, 0], points[:, 1], marker, fillstyle="full" if corner == "tt" else "none",
                      label=f"transistors, {corner}, 768 decisions (mod_dc)")
            if corner == "tt":
                axis.plot(points[:, 0], points[:, 2], "x", label="model, same record length (mod_dc)")
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("DC input (FS)")
    axis.set_ylabel("bitstream mean error (% FS)")
    axis.set_title(title, fontsize=9)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


# OTA1 GAIN WITH ITS INTEGRATOR LOAD

def opamp_gain(int1_ac_folder, out, title):
    plt, fig, axes = figure(2, 2.6)
    for corner in CORNERS:
        path = pathlib.Path(int1_ac_folder) / corner / "int1_open_gain.txt"
        data = np.loadtxt(path)
        axes[0].semilogx(data[:, 0], data[:, 1], label=corner)
        axes[1].semilogx(data[:, 0], data[:, 3], label=corner)
    axes[0].set_ylabel("|A| (dB)")
    axes[1].set_ylabel("phase (deg)")
    axes[1].set_xlabel("frequency (Hz)")
    axes[0].axhline(0, color="grey", linewidth=0.5)
    axes[0].legend(fontsize=7)
    axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


# BITSTREAM AND INTEGRATORS

def bitstream(record_folder, out, title, span=(1.0e-6, 1.2e-6)):
    table = mod_dc_post.read_table(pathlib.Path(record_folder) / "mod_dc.txt")
    values = mod_dc_post.read_values(pathlib.Path(record_folder) / "mod_dc.values")
    vdd, time = values["vdd"], table["time"]
    inside = (time >= span[0]) & (time <= span[1])
    plt, fig, axes = figure(2, 2.4)
    for k in range(mod_dc_post.PATHS):
        middles = mod_dc_post.window_middles(time, table[f"w{k}"], vdd, *span)
        bits = mod_dc_post.read_bits(time, table[f"bit{k}"], middles, vdd)
        axes[0].vlines(middles * 1e6, 0, 2 * bits - 1, linewidth=1.2, color=f"C{k}", label=f"path {k}")
    axes[0].set_ylabel("decision")
    axes[0].legend(fontsize=7, ncol=4)
    axes[1].plot(time[inside] * 1e6, 1e3 * (table["out1"] - table["vcm"])[inside], label="OUT1 - VCM")
    axes[1].plot(time[inside] * 1e6, 1e3 * (table["out2"] - table["vcm"])[inside], label="OUT2 - VCM")
    axes[1].set_ylabel("mV")
    axes[1].set_xlabel("time (us)")
    axes[1].legend(fontsize=7)
    axes[0].set_title(title, fontsize=9)
    fig.tight_layout()
    fig.savefig(out, dpi=80)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--spec", default="build/signoff/dewkay/spec", help="spec folder of the signoff run")
    parser.add_argument("--int1-ac", default="build/signoff/plots_int1_ac/spec/int1_ac")
    parser.add_argument("--run", required=True, help="words naming the run, for the titles")
    parser.add_argument("--worst", default="ss_cold_sample_1", help="model run folder of the worst corner and draw")
    parser.add_argument("--out", default="doc/plots")
    args = parser.parse_args(argv)
    spec, out = pathlib.Path(args.spec), pathlib.Path(args.out)
    spectrum(spec / "model" / args.worst / "command.log", out / "model_spectrum.png",
             f"model, {args.worst.replace('_', ' ')}, {args.run}")
    transfer(spec / "mod_dc", out / "dc_transfer.png", f"DC transfer, {args.run}")
    opamp_gain(args.int1_ac, out / "int1_opamp_gain.png",
               "ota1 gain with its integrator load, loop broken at its input, extracted int1 (int1_ac)")
    bitstream(spec / "mod_dc" / "tt_dcin_0.5", out / "bitstream.png",
              f"decisions and integrator outputs at tt, +0.5 FS, extracted int1 (mod_dc, {args.run})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
