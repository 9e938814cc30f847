import csv
import sys
import tomllib
from collections import defaultdict

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]


def rows_of(path):
    with open(path, "rb") as fh:
        return tomllib.load(fh).get("spec", [])


def worst(row, values):
    """The value nearest its limit: the largest against a lone max, the smallest against a lone min, and against a
    band the one nearest (or furthest past) either bound."""
    if "min" in row and "max" in row:
        return min(values, key=lambda v: min(v - row["min"], row["max"] - v))
    if "max" in row:
        return max(values)
    return min(values)


def holds(row, v):
    return ("min" not in row or v >= row["min"]) and ("max" not in row or v <= row["max"])


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}") + unit


def main(argv):
    values_path = argv[1] if len(argv) > 1 else "build/signoff/config_pomelo/spec/values.csv"
    corners = CORNERS
    empty = "no value: part not built (pending)"
    if len(argv) > 2:
        empty = "no value from the run"
        with open(argv[2], "rb") as fh:
            config = tomllib.load(fh)
        rows = config.get("spec", [])
        corners = [c["name"] for c in config.get("corner", [])] or CORNERS
    else:
        rows = rows_of("signoff/pomelo.limits.toml") + rows_of("signoff/pomelo.toml")
    vals = defaultdict(lambda: defaultdict(list))
    kinds = defaultdict(set)
    with open(values_path) as fh:
        for rec in csv.DictReader(fh):
            corner = rec["where"].split()[0].split("_range")[0].split("_sample")[0]
            try:
                vals[rec["row"]][corner].append(float(rec["value"]))
            except ValueError:
                raise SystemExit(f"{values_path}: unreadable value {rec['value']!r} in row {rec['row']}")
            kinds[rec["row"]].add(rec["netlist"])
    out = ["| row | limit | " + " | ".join(corners) + " | from | state |",
           "|---|---|" + "---|" * len(corners) + "---|---|"]
    for row in rows:
        name = row["name"]
        cells, states = [], []
        for corner in corners:
            got = vals[name].get(corner)
            if got:
                v = worst(row, got)
                cells.append(f"{v:.6g}")
                states.append(holds(row, v))
            else:
                cells.append("-")
        if not states:
            state = empty
        elif row.get("stretch"):
            state = "stretch: " + ("met" if all(states) else "missed")
        else:
            state = "met" if all(states) else "missed"
        src = ", ".join(sorted(kinds[name])) or "-"
        out.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {src} | {state} |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
