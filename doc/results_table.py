"""Writes the README's table of results from the values.csv of a signoff run.

usage: python3 doc/results_table.py build/signoff/ebedge/spec/values.csv "run description"
"""

import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
START, END = "<!-- results: written by doc/results_table.py -->", "<!-- end of results -->"


def rows():
    limits = tomllib.loads((ROOT / "signoff" / "ebedge.limits.toml").read_text())
    return limits["spec"]


def cell(found):
    if not found:
        return "not run"
    values = [float(value) for value, _ in found]
    worst, least = max(values), min(values)
    netlist = {source for _, source in found}
    text = f"{least:.4g}..{worst:.4g}" if len(values) > 1 else f"{worst:.4g}"
    return text + ("" if netlist == {"schematic"} else f" ({', '.join(sorted(netlist))})")


def table(path, run):
    measured = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            where = record["where"].split()[0]
            measured.setdefault((record["row"], where), []).append((record["value"], record["netlist"]))
    lines = [START, "", f"## Results", "",
             f"Figures from {run}. They come from the schematic sensors with extracted kit cells "
             "(sky130_fd_sc_hd layouts with their junctions and wire capacitance), never from an "
             "extracted sensor layout, which does not exist yet. A range gives the least and greatest "
             "of the mismatch samples. Rows that are open stand in `signoff/pending`.", "",
             "| Row | Limit | " + " | ".join(CORNERS) + " |", "|---|---|" + "---|" * len(CORNERS)]
    for row in rows():
        limit = " and ".join(f"{word} {row[key]:g}" for key, word in (("min", "at least"), ("max", "at most")) if key in row)
        unit = row.get("unit", "")
        corners = row.get("corners", CORNERS)
        cells = [cell(measured.get((row["name"], corner))) if corner in corners else "" for corner in CORNERS]
        lines.append(f"| {row['name']} | {limit} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(lines + ["", END])


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        sys.exit(f"{readme} has no results markers")
    new = re.sub(re.escape(START) + ".*?" + re.escape(END), lambda _: table(sys.argv[1], sys.argv[2]), text, flags=re.S)
    readme.write_text(new)


if __name__ == "__main__":
    main()
