"""Modulator at typical on a DC input and a short tone, with a plot of the bitstream and integrators."""

import argparse
import concurrent.futures
import pathlib
import re
import time

import numpy as np

from dewkay import kit, mod_dc_post

ROOT = pathlib.Path(__file__).resolve().parent.parent
CELLS = ("bias", "ota1", "ota2", "int1", "int2", "comparator", "refdrv", "dff", "dff_light", "clkgen", "dewkay")


def deck(bench, corner, params):
    """A bench with the corner header and the cell netlists, as the sign-off tool assembles it."""
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    body = []
    for line in lines[1:]:
        include = re.match(r"\.include\s+(\S+)", line, re.I)
        if not include:
            body.append(line)
        elif not include.group(1).startswith("../cells/"):
            body.extend((ROOT / "benches" / include.group(1)).read_text().splitlines())
    include = [f".include {ROOT / 'cells' / (cell + '.spice')}" for cell in CELLS]
    extra = [f".param {name}={value}" for name, value in {"rvcm": 50, **params}.items()]
    return "\n".join([lines[0], kit.header(corner), *extra, *include, *body, ""])


def bitstream(table, vdd):
    """The four latched bits read in the middle of their windows, merged in time order."""
    times, bits = [], []
    for k in range(4):
        middles = mod_dc_post.window_middles(table["time"], table[f"w{k}"], vdd, 0, np.inf)
        times.append(middles)
        bits.append(mod_dc_post.read_bits(table["time"], table[f"bit{k}"], middles, vdd))
    times, bits = np.concatenate(times), np.concatenate(bits)
    order = np.argsort(times)
    return times[order], bits[order]


def plot(table, vdd, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time_us = table["time"] * 1e6
    times, bits = bitstream(table, vdd)
    figure, axes = plt.subplots(3, 1, figsize=(8, 6), sharex=True)
    axes[0].plot(time_us, table["vin"] - table["vcm"], label="VIN - VCM")
    window = 32
    mean = np.convolve(2 * bits - 1, np.ones(window) / window, mode="same") * vdd / 4
    axes[0].plot(times * 1e6, mean, label=f"bitstream, {window}-bit mean x FS")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=8)
    axes[1].step(times * 1e6, bits, where="post", linewidth=0.5)
    axes[1].set_ylabel("bit")
    axes[2].plot(time_us, table["out1"] - table["vcm"], label="OUT1 - VCM")
    axes[2].plot(time_us, table["out2"] - table["vcm"], label="OUT2 - VCM")
    axes[2].set_ylabel("V")
    axes[2].set_xlabel("time (us)")
    axes[2].legend(loc="upper right", fontsize=8)
    figure.suptitle("Dewkay schematic at tt, 1.5625 MHz tone at half of full scale (make demo)")
    figure.tight_layout()
    figure.savefig(path, dpi=80)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--dcin", type=float, default=0.25)
    parser.add_argument("--work", default="build/demo")
    parser.add_argument("--plot", default="build/demo/tone.png")
    args = parser.parse_args()
    work = pathlib.Path(args.work)
    jobs = {"mod_dc": (work / "dc", {"dcin": args.dcin}), "mod_tone": (work / "tone", {"amplitude": 0.5, "ftone": 1.5625e6, "tstop": 1.68e-6})}
    start = time.monotonic()
    print(f"running {', '.join(jobs)} at {args.corner}, about 14 minutes", flush=True)
    logs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        futures = {pool.submit(kit.run, folder, deck(name, args.corner, params)): name
                   for name, (folder, params) in jobs.items()}
        for future in concurrent.futures.as_completed(futures):
            logs[futures[future]] = future.result()
            print(f"{futures[future]} done after {(time.monotonic() - start) / 60:.1f} min", flush=True)

    for line in logs["mod_dc"].splitlines():
        if line.startswith("power_mw"):
            print(line)
    dc = work / "dc"
    result = mod_dc_post.analyse(mod_dc_post.read_table(dc / "mod_dc.txt"), mod_dc_post.read_values(dc / "mod_dc.values"))
    print(f"DC input {args.dcin:+} FS at {args.corner}:")
    for name, value in result.items():
        print(f"{name} = {value:.6g}")

    vdd = kit.CORNERS[args.corner]["vdd"]
    plot(mod_dc_post.read_table(work / "tone" / "mod_tone.txt"), vdd, args.plot)
    print(f"plot written to {args.plot}")


if __name__ == "__main__":
    main()
