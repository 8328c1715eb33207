"""Print a markdown table of a study's spec/values.csv: one line a row, one column a corner or sample.

usage: python3 scripts/study_table.py VALUES_CSV
"""

import csv
import sys


def read(path):
    rows, places = {}, []
    with open(path, newline="") as handle:
        for entry in csv.DictReader(handle):
            if not {"row", "where", "value"} <= set(entry):
                raise SystemExit(f"{path}: not a values.csv of the sign-off tool")
            rows.setdefault((entry["row"], entry.get("unit", "")), {})[entry["where"]] = float(entry["value"])
            if entry["where"] not in places:
                places.append(entry["where"])
    if not rows:
        raise SystemExit(f"{path} holds no rows")
    return rows, places


def render(rows, places):
    lines = ["| Row | Unit | " + " | ".join(places) + " |", "|---|---|" + "---|" * len(places)]
    for (name, unit), values in rows.items():
        lines.append(f"| {name} | {unit} | " + " | ".join(f"{values[place]:.4g}" if place in values else "" for place in places) + " |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit(__doc__)
    print(render(*read(sys.argv[1])))
