"""gm/ID and delay tables of the kit's sg13_lv devices and the project's flip-flop at the design corners."""

import argparse
import pathlib

import numpy as np

from dewkay import kit

LENGTHS = (0.13, 0.25, 0.5, 1.0, 2.0)   # um
WIDTH = 5.0                              # um, one finger
GM_ID = (6, 8, 10, 12, 14, 16, 18, 20, 22, 24)


def device_lines(kind, vds_node):
    lines = []
    for i, length in enumerate(LENGTHS):
        area = WIDTH * 0.29
        lines.append(f"xm{i} d{i} g 0 0 sg13_lv_{kind} w={WIDTH}u l={length}u ng=1 "
                     f"as={area}p ad={area}p ps={2 * (WIDTH + 0.29)}u pd={2 * (WIDTH + 0.29)}u")
        lines.append(f"vd{i} d{i} 0 {vds_node}")
    return lines


def sweep(kind, corner, folder):
    """Operating point of each length against VGS at |VDS| = vdd/2, sources grounded."""
    vdd = kit.CORNERS[corner]["vdd"]
    sign = 1 if kind == "nmos" else -1
    names = []
    for i in range(len(LENGTHS)):
        device = f"@n.xm{i}.nsg13_lv_{kind}"
        names += [f"{device}[{p}]" for p in ("ids", "gm", "gds", "cgg", "vdss")]
    deck = "\n".join([
        f"* {kind} sweep",
        kit.header(corner),
        *device_lines(kind, sign * vdd / 2),
        "vg g 0 0",
        ".control",
        "save " + " ".join(names),
        f"dc vg 0 {sign * vdd} {sign * 0.005}",
        "wrdata sweep.txt " + " ".join(names),
        ".endc",
        ".end",
        "",
    ])
    kit.run(folder, deck)
    data = np.loadtxt(pathlib.Path(folder) / "sweep.txt")
    vgs = np.abs(data[:, 0])
    columns = data[:, 1::2]
    rows = {}
    for i, length in enumerate(LENGTHS):
        ids, gm, gds, cgg, vdss = (np.abs(columns[:, 5 * i + k]) for k in range(5))
        rows[length] = dict(vgs=vgs, ids=ids, gm=gm, gds=gds, cgg=cgg, vdss=vdss)
    return rows


def table(kind, corner, rows):
    out = [f"### {kind}, {corner} (|VDS| = vdd/2, W = {WIDTH} um)", "",
           "| L um | gm/ID 1/V | ID/W uA/um | gm/gds | fT GHz | VDsat mV | VGS mV |",
           "|---|---|---|---|---|---|---|"]
    for length, r in rows.items():
        valid = r["ids"] > 1e-10
        ratio = r["gm"][valid] / r["ids"][valid]
        order = np.argsort(ratio)
        for target in GM_ID:
            if not ratio.min() <= target <= ratio.max():
                continue
            at = {key: np.interp(target, ratio[order], value[valid][order]) for key, value in r.items()}
            ft = at["gm"] / (2 * np.pi * at["cgg"]) / 1e9
            out.append(f"| {length} | {target} | {1e6 * at['ids'] / WIDTH:.3g} | {at['gm'] / at['gds']:.0f} | "
                       f"{ft:.2f} | {1e3 * at['vdss']:.0f} | {1e3 * at['vgs']:.0f} |")
    return "\n".join(out) + "\n"


def measures_ps(log, keys):
    """Measure results in seconds from an ngspice log, in ps; a measure not found is left out."""
    values = {}
    for line in log.splitlines():
        for key in keys:
            if line.strip().startswith(key) and "=" in line:
                values[key] = float(line.split("=")[1].split()[0]) * 1e12
    return values


def inverter_delay(corner, folder):
    """Fan-out-of-4 delay of a minimum-length inverter (Wn = 1 um, Wp = 2 um), rise and fall."""
    def inverter(name, a, y, scale):
        wn, wp = scale * 1.0, scale * 2.0
        return [f"xn{name} {y} {a} 0 0 sg13_lv_nmos w={wn}u l=0.13u as={wn * 0.29}p ad={wn * 0.29}p "
                f"ps={2 * (wn + 0.29)}u pd={2 * (wn + 0.29)}u",
                f"xp{name} {y} {a} vdd vdd sg13_lv_pmos w={wp}u l=0.13u as={wp * 0.29}p ad={wp * 0.29}p "
                f"ps={2 * (wp + 0.29)}u pd={2 * (wp + 0.29)}u"]
    lines = ["* inverter fo4", kit.header(corner), "vdd vdd 0 {vdd}",
             "vin in 0 pulse(0 {vdd} 0.2n 30p 30p 1n 2n)"]
    lines += inverter("0", "in", "a", 1) + inverter("1", "a", "b", 1) + inverter("2", "b", "c", 4)
    lines += inverter("3", "c", "d", 16)
    lines += [".tran 1p 4n",
              ".meas tran fall_ps trig v(a) val='vdd/2' rise=1 targ v(b) val='vdd/2' fall=1",
              ".meas tran rise_ps trig v(a) val='vdd/2' fall=1 targ v(b) val='vdd/2' rise=1",
              ".end", ""]
    values = measures_ps(kit.run(folder, "\n".join(lines)), ("fall_ps", "rise_ps"))
    if len(values) != 2:
        raise RuntimeError(f"inverter delay not measured at {corner}")
    return values


def flipflop_delay(corner, folder):
    """Clock to Q and QB of the project's dff into 30 fF, rising and falling data."""
    cell = pathlib.Path(__file__).resolve().parent.parent / "cells" / "dff.spice"
    lines = ["* dff clock to output", kit.header(corner), f".include {cell}",
             "vdd vdd 0 {vdd}",
             "vck ck 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)",
             "vd d 0 pulse(0 {vdd} 0.2n 50p 50p 4.95n 10n)",
             "x1 vdd 0 ck d q qb dff",
             "cq q 0 30f", "cqb qb 0 30f",
             ".tran 1p 14n",
             # the power-up state is unknown, so the edges at 6 ns (D low) and 11 ns (D high) are timed
             ".meas tran q_fall_ps trig v(ck) val='vdd/2' rise=2 targ v(q) val='vdd/2' fall=1 td=5n",
             ".meas tran qb_rise_ps trig v(ck) val='vdd/2' rise=2 targ v(qb) val='vdd/2' rise=1 td=5n",
             ".meas tran q_rise_ps trig v(ck) val='vdd/2' rise=3 targ v(q) val='vdd/2' rise=1 td=10n",
             ".meas tran qb_fall_ps trig v(ck) val='vdd/2' rise=3 targ v(qb) val='vdd/2' fall=1 td=10n",
             ".end", ""]
    keys = ("q_rise_ps", "qb_fall_ps", "q_fall_ps", "qb_rise_ps")
    values = measures_ps(kit.run(folder, "\n".join(lines)), keys)
    if len(values) != len(keys) or not all(0 < v < 1000 for v in values.values()):
        raise RuntimeError(f"flip-flop delay not measured at {corner}: {values}")
    return values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="doc/sizing")
    parser.add_argument("--work", default="build/sizing")
    args = parser.parse_args()
    out = pathlib.Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    note = "Generated by `make tables` (python3 -m dewkay.sizing) from the kit's models. Do not edit.\n\n"
    for kind in ("nmos", "pmos"):
        text = note
        for corner in kit.CORNERS:
            text += table(kind, corner, sweep(kind, corner, f"{args.work}/{kind}_{corner}")) + "\n"
        (out / f"{kind}.md").write_text(text)
    text = note + "| corner | FO4 fall ps | FO4 rise ps |\n|---|---|---|\n"
    for corner in kit.CORNERS:
        d = inverter_delay(corner, f"{args.work}/inverter_{corner}")
        text += f"| {corner} | {d['fall_ps']:.1f} | {d['rise_ps']:.1f} |\n"
    text += "\n| corner | dff CK to Q rise ps | CK to QB fall ps | CK to Q fall ps | CK to QB rise ps |\n"
    text += "|---|---|---|---|---|\n"
    for corner in kit.CORNERS:
        d = flipflop_delay(corner, f"{args.work}/dff_{corner}")
        text += f"| {corner} | " + " | ".join(f"{d[k]:.1f}" for k in ("q_rise_ps", "qb_fall_ps", "q_fall_ps", "qb_rise_ps")) + " |\n"
    (out / "delay.md").write_text(text)


if __name__ == "__main__":
    main()
