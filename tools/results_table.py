import csv
import json
import os
import re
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


def report_states(path):
    """{row: state} from signoff's report.json: each row's item as signoff judged it (met or missed, marked pending
    where the pending list holds it), and each stretch row from the note that signoff writes for it."""
    if not os.path.isfile(path):
        raise SystemExit(f"missing signoff's report {path}")
    try:
        with open(path) as fh:
            spec = json.load(fh)["checks"]["spec"]
        items, notes = spec["items"], spec.get("notes", [])
    except (ValueError, KeyError, TypeError) as err:
        raise SystemExit(f"{path}: no spec check in the report ({err})") from None
    states = {}
    for item in items:
        try:
            name, status = item["name"], item["status"]
        except (KeyError, TypeError):
            raise SystemExit(f"{path}: unreadable spec item {item!r}") from None
        if status not in ("pass", "fail"):
            raise SystemExit(f"{path}: unknown status {status!r} of row {name}")
        if "pending" in item:
            states[name] = f"pending ({'met' if status == 'pass' else 'missed'})"
        else:
            states[name] = "met" if status == "pass" else "missed"
    for note in notes:
        mt = re.match(r"stretch row (\S+), (met|missed)\b", note)
        if mt:
            states[mt.group(1)] = f"stretch: {mt.group(2)}"
    return states


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    return (f">= {row['min']:g}" if "min" in row else f"<= {row['max']:g}") + unit


def main(argv):
    values_path = argv[1] if len(argv) > 1 else "build/signoff/config_pomelo/spec/values.csv"
    # the report lies two levels above the values (OUT/spec/values.csv, OUT/report.json)
    states = report_states(os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(values_path))), "report.json"))
    corners = CORNERS
    if len(argv) > 2:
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
        if name not in states:
            raise SystemExit(f"row {name} has no state in signoff's report")
        cells = []
        for corner in corners:
            got = vals[name].get(corner)
            cells.append(f"{worst(row, got):.6g}" if got else "-")
        src = ", ".join(sorted(kinds[name])) or "-"
        out.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells) + f" | {src} | {states[name]} |")
    print("\n".join(out))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
