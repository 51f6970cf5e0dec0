"""Table of each row's worst figure at every corner, from a sign-off run's values.

    python3 -m measure.results signoff/parcel.toml build/signoff/parcel/spec/values.csv

Reads the rows and their limits from the configuration and the files it includes, and the
figures from the values that the run wrote (one line a row, place and value). Prints a Markdown
table; a corner that a row names but the run gave no figure for reads 'no figure'.
"""

import csv
import os
import sys
import tomllib


def rows_of(config):
    """Rows (name, min, max, unit, corners or None) of a configuration and its includes, in order."""
    data = tomllib.load(open(config, "rb"))
    rows, corners = [], []
    for name in ([data["include"]] if isinstance(data.get("include"), str) else data.get("include", [])):
        if not os.path.exists(name):
            raise SystemExit(f"results: cannot find the included file {name} (named from the project's root)")
        sub_rows, sub_corners = rows_of(name)
        rows += sub_rows
        corners += sub_corners
    corners += [corner["name"] for corner in data.get("corner", [])]
    for spec in data.get("spec", []):
        rows.append((spec["name"], spec.get("min"), spec.get("max"), spec.get("unit", ""),
                     spec.get("corners")))
    return rows, corners


def margin(value, low, high):
    """Distance inside the nearer limit (negative outside); a row with no limit is only recorded."""
    sides = [side for side in (value - low if low is not None else None,
                               high - value if high is not None else None) if side is not None]
    return min(sides) if sides else 0.0


def table(config, values):
    rows, corners = rows_of(config)
    figures = {}
    for line in csv.DictReader(open(values)):
        corner = line["where"].split()[0]
        figures.setdefault((line["row"], corner), []).append(float(line["value"]))
    out = ["| Row | Limit | " + " | ".join(corners) + " |",
           "|---|---|" + "---|" * len(corners)]
    for name, low, high, unit, named in rows:
        if low is None and high is None:
            limit = "recorded"
        elif low is None:
            limit = f"at most {high:g}"
        elif high is None:
            limit = f"at least {low:g}"
        else:
            limit = f"{low:g} to {high:g}"
        cells = []
        for corner in corners:
            if named is not None and corner not in named:
                cells.append("")
                continue
            found = figures.get((name, corner))
            if not found:
                cells.append("no figure")
                continue
            worst = min(found, key=lambda v: margin(v, low, high))
            mark = "" if margin(worst, low, high) >= 0 else " (missed)"
            cells.append(f"{worst:.4g}{mark}")
        out.append(f"| {name} | {limit} {unit} | " + " | ".join(cells) + " |")
    return "\n".join(out)


if __name__ == "__main__":
    print(table(sys.argv[1], sys.argv[2]))
