"""Rows table of doc/datasheet.md from the values that a signoff run of signoff/dewkay.toml leaves."""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_cold", "ff_hot")
BEGIN = "<!-- rows: written by python3 -m dewkay.datasheet -->"
END = "<!-- end of rows -->"

# SOURCE OF EACH BENCH OR FIGURE
# Benches that hold int1 simulate its extracted layout; the rest of the circuit is schematic.
SOURCE = {
    "mod_dc": "extracted int1, schematic rest",
    "int1_ac": "extracted int1",
    "int1_offset": "extracted int1",
    "int1_noise": "extracted int1, .noise estimate",
    "clkgen_windows": "schematic, extracted int1 as load",
    "int2_ac": "schematic",
    "bias_startup": "schematic",
    "comp_delay": "schematic",
    "comp_offset": "schematic",
    "model": "model, block figures of the same corner and draw",
    "mod_dc.dev_pct_fs": "model against extracted int1 and schematic rest",
    "dec_bench": "RTL in Icarus",
    "dec_reset": "RTL in Icarus",
    "dec_flow": "OpenROAD flow",
}


def rows(config):
    """Every [[spec]] row of the configuration and its included limits, in file order."""
    settings = tomllib.loads(config.read_text())
    found = []
    include = settings.get("include")
    if include:
        found += rows(ROOT / include)
    return found + settings.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']}")
    if "max" in row:
        parts.append(f"at most {row['max']}")
    return ", ".join(parts)


def corner_of(where):
    name = where.replace(",", " ").split()[0] if where else ""
    return name.split("_sample")[0] if name.startswith(CORNERS) else name


def figure_text(values):
    """A corner's figures: the value, the range of levels, or the range of samples."""
    if not values:
        return ""
    numbers = sorted(float(v) for v in values)
    if len(numbers) == 1:
        return f"{numbers[0]:.4g}"
    return f"{numbers[0]:.4g} to {numbers[-1]:.4g} ({len(numbers)})"


def table(config, values_csv, run):
    by_row = {}
    with open(values_csv, newline="") as handle:
        for record in csv.DictReader(handle):
            by_row.setdefault(record["row"], {}).setdefault(corner_of(record["where"]), []).append(record["value"])
    lines = [f"Figures of {run}. A range gives the least and greatest over the DC levels or mismatch draws, with their count.", "",
             "| row | limit | unit | tt | ss_cold | ff_hot | source |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        bench = row["figure"].split(".")[0]
        found = by_row.get(row["name"], {})
        cells = [figure_text(found.get(corner, [])) for corner in CORNERS]
        stretch = " (stretch)" if row.get("stretch") else ""
        lines.append(f"| {row['name']}{stretch} | {limit_text(row)} | {row.get('unit', '')} | "
                     + " | ".join(cells) + f" | {SOURCE.get(row['figure'], SOURCE.get(bench, bench))} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", help="spec/values.csv of the run")
    parser.add_argument("--run", required=True, help="words naming the run, for the table's first line")
    parser.add_argument("--config", default=str(ROOT / "signoff" / "dewkay.toml"))
    parser.add_argument("--datasheet", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args(argv)
    path = pathlib.Path(args.datasheet)
    text = path.read_text()
    if BEGIN not in text or END not in text:
        print(f"{path} has no rows markers", file=sys.stderr)
        return 1
    body = table(pathlib.Path(args.config), args.values, args.run)
    text = re.sub(re.escape(BEGIN) + ".*?" + re.escape(END), lambda _: f"{BEGIN}\n{body}\n{END}", text, flags=re.S)
    path.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
