"""int1_ac: ota1's open-loop gain with its integrator load, and the return ratio of the integrator loop.

The op-amp's gain is taken with the loop broken at ota1's input (benches/int1_open.sp). int1_open is int1
with the input pair gate and the nulling path's sense resistor moved from S1 to a port of their own, SG, so
that the current C1 carries from S1 into OUT1 counts as load and not as gain. It is derived from the netlist
that signoff supplies, schematic or extracted. The integrator's own loop is taken closed (benches/int1_ac.sp).

    dc_gain_db, ugb_mhz   ota1 with the loop broken, at 1 kHz and where |A| = 1
    pm_deg                the lesser of the broken loop's margin (pm_open_deg) and the return ratio's (pm_loop_deg)
"""

import argparse
import re
import sys
import time

from dewkay.model_bench import BENCHES, BenchError, Simulator, environment

PORT = "SG"
TIE_MV = 1.0      # SG and OUT1 are one DC node through the inductors; more apart is a failed operating point
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
CELL_INCLUDE = re.compile(r"(?im)^\.include\s+(\.\./cells/\S+)\s*\n")


def subckt(text, name):
    """The lines of one .subckt, from its header to its .ends, with '+' continuations joined."""
    joined = re.sub(r"\n\+", " ", text)
    found = re.search(rf"(?ims)^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", joined)
    if not found:
        raise BenchError(f"the netlist holds no subcircuit {name}")
    return found.group(0).splitlines()


def open_int1(text):
    """The subcircuit int1_open: int1 with ota1's input moved from S1 to the port SG.

    In the schematic ota1 is an instance, and its INN moves. In the extracted netlist it is flattened
    (nets xota_*): the MOS gates on S1 (the input pair) and the rppd from S1 to an xota_ net (the sense
    resistor) move. C1, Rin, the four Rfb1 and the wiring on S1 stay.
    """
    lines = subckt(text, "int1")
    header = lines[0].split()
    if "S1" not in [port.upper() for port in header[2:]]:
        raise BenchError("int1 has no port S1")
    ota_ports = [port.upper() for port in subckt(text, "ota1")[0].split()[2:]] if re.search(
        r"(?im)^\.subckt\s+ota1\s", text) else []
    flattened = not any(re.sub(r"\s\$.*", "", line).split()[-1:] == ["ota1"] for line in lines[1:])
    out, moved = [" ".join([".subckt", "int1_open", *header[2:], PORT])], {"instance": 0, "gate": 0, "sense": 0}
    for line in lines[1:]:
        tokens = re.sub(r"\s\$.*", "", line).split()
        if tokens and tokens[0][0].lower() == "x":
            nodes = [token for token in tokens[1:] if "=" not in token]
            model = nodes[-1].lower() if nodes else ""
            if model == "ota1" and ota_ports:
                inn = 1 + ota_ports.index("INN")
                if tokens[inn].upper() == "S1":
                    tokens[inn] = PORT
                    moved["instance"] += 1
            elif flattened and model in MOS and tokens[2].upper() == "S1":
                tokens[2] = PORT
                moved["gate"] += 1
            elif flattened and model == "rppd":
                ends = [tokens[1].upper(), tokens[2].upper()]
                if "S1" in ends and ends[1 - ends.index("S1")].startswith("XOTA_"):
                    tokens[1 + ends.index("S1")] = PORT
                    moved["sense"] += 1
            if tokens != re.sub(r"\s\$.*", "", line).split():
                line = " ".join(tokens)
        out.append(line)
    if moved["instance"] != 1 and not (moved["gate"] >= 1 and moved["sense"] == 1 and moved["instance"] == 0):
        raise BenchError(f"ota1's input was not found on S1 in int1 (moved: {moved})")
    return "\n".join(out) + "\n"


def deck(name, netlist_text):
    """A bench deck with benches/int1_held.spice written into it.

    held includes the bias cell from cells/. Where the run's netlist has the bias cell (a configuration
    that lists it), that include goes; otherwise it is made absolute, as signoff keeps a deck's includes
    of cells that a configuration does not list.
    """
    held = (BENCHES / "int1_held.spice").read_text()
    found = CELL_INCLUDE.search(held)
    if not found:
        raise BenchError("int1_held.spice no longer includes the bias cell")
    listed = re.search(r"(?im)^\.subckt\s+bias\s", netlist_text)
    held = held.replace(found.group(0), "" if listed else f'.include "{BENCHES / found.group(1)}"\n')
    text = (BENCHES / f"{name}.sp").read_text()
    marker = ".include int1_held.spice\n"
    if marker not in text:
        raise BenchError(f"{name}.sp does not include int1_held.spice")
    return text.replace(marker, held)


def main(argv=None):
    argparse.ArgumentParser(prog="python3 -m dewkay.int1_ac").parse_args(argv)
    try:
        sim = Simulator(environment("SIGNOFF_DIR"), environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
        netlist = sim.netlist.read_text()
        (sim.folder / "int1_open.spice").write_text(
            "* int1 with ota1's input on SG, written by dewkay/int1_ac.py from the netlist of this run\n"
            + open_int1(netlist))
        got = sim.run("int1_open", ["tie_mv", "dc_gain_db", "ugb_mhz", "pm_open_deg"],
                      template=deck("int1_open", netlist))
        if got.pop("tie_mv") > TIE_MV:
            raise BenchError("int1_open: the operating point left SG away from OUT1 (see int1_open.log)")
        got |= sim.run("int1_ac", ["supply_ua", "pm_loop_deg", "ugb_loop_mhz"], template=deck("int1_ac", netlist))
    except (BenchError, ValueError, OSError) as error:
        print(f"int1_ac: {error}", file=sys.stderr)
        return 1
    got["pm_deg"] = min(got["pm_open_deg"], got["pm_loop_deg"])
    lines = [f"{name} = {value:.6g}" for name, value in got.items()]
    lines.append(f"cpu_total_s = {time.process_time() + sim.spent:.3g}")
    print("\n".join(lines))
    print(f"note: int1 is {'extracted' if sim.extracted else 'the schematic'} in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main())
