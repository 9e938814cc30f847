import csv
import os
import re
import sys
from collections import defaultdict

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from results_table import limit_text, rows_of, worst  # noqa: E402

BEGIN = "<!-- electrical characteristics: written by tools/datasheet_table.py -->"
END = "<!-- end of electrical characteristics -->"

AMP = "extracted amplifier"
SCH = "schematic"
MODEL = "model"
RTL = "RTL in Icarus"
ROUTED = "routed gates"

# row, parameter, conditions, netlist
TABLE = [
    ("ota_dc_gain", "Open-loop DC gain of the amplifier", "code 512, high range, real load", AMP),
    ("phase_margin", "Loop phase margin", "code 512, both ranges", AMP),
    ("cm_phase_margin", "Common-mode loop phase margin", "code 512, high range", AMP),
    ("booster_p_phase_margin", "booster_p loop phase margin", "code 512", AMP),
    ("booster_n_phase_margin", "booster_n loop phase margin", "code 512", AMP),
    ("settling", "Full-scale settling to 0.05 %", "0 -> 1023 -> 0, high range, 2 pF per output", AMP),
    ("glitch_impulse", "Carry glitch impulse", "127 <-> 128, 255 <-> 256, 511 <-> 512, high range", AMP),
    ("glitch_peak", "Carry glitch peak", "127 <-> 128, 255 <-> 256, 511 <-> 512, high range", AMP),
    ("noise", "Output noise density", "100 kHz, code 512, high range (.noise)", AMP),
    ("full_scale_high", "Full scale, high range", "OUTP - OUTN, code 1023 minus code 0", AMP),
    ("full_scale_low", "Full scale, low range", "OUTP - OUTN, code 1023 minus code 0", AMP),
    ("fs_ratio", "Ratio of the two full scales", "corners", AMP),
    ("fs_ratio_mismatch", "Ratio of the two full scales", "20 mismatch samples, tt", AMP),
    ("inl", "INL, high range", "20 mismatch samples, tt, endpoint line", SCH + " ladders, " + MODEL),
    ("inl_corners", "INL, high range", "corners, no mismatch", SCH + " ladders, " + MODEL),
    ("function", "Settled deviation from the endpoint line", "short code sequence, both ranges", AMP),
    ("function_mismatch", "Settled deviation from the endpoint line", "10 mismatch samples, tt", AMP),
    ("function_typ", "Settled deviation, with the sequencer", "long code sequence, range changes, tt", AMP),
    ("function_typ_fs_high", "Full scale, high range, with the sequencer", "long code sequence, tt", AMP),
    ("function_typ_fs_low", "Full scale, low range, with the sequencer", "long code sequence, tt", AMP),
    ("output_offset", "Output offset", "code 512, high range, 20 mismatch samples at tt and at ss_cold", AMP),
    ("output_cm_error", "Output common mode against VCM", "code 512, 20 mismatch samples at tt and at ss_cold", AMP),
    ("supply_current", "Supply current (VDD)", "tt, either range", AMP),
    ("startup", "Start-up to valid output", "supply ramp and forced states, both ranges", AMP),
    ("startup_mismatch", "Restart from latch states", "4 mismatch samples, tt", AMP),
    ("headroom", "Least VDS - Vdsat of the amplifier", "codes 0, 512, 1023", SCH),
    ("headroom_mismatch", "Least VDS - Vdsat of the amplifier", "20 mismatch samples at each corner", SCH),
    ("model_settling", "Model against transistors, settling", "tt, high range", MODEL + " and " + AMP),
    ("sfdr", "SFDR, 1 kHz full-scale sine", "model", MODEL),
    ("logic_bench_failures", "Sequencer bench: failed checks", "RTL around the model", RTL),
    ("logic_bench_checks", "Sequencer bench: checks made", "RTL around the model", RTL),
    ("logic_reset", "Output bits unknown after reset", "RTL", RTL),
    ("flow_drc", "Routing DRC violations", "stock flow", ROUTED),
    ("flow_antenna", "Antenna violations", "stock flow", ROUTED),
    ("setup_slack_slow", "Setup slack, slow", "ss, 1.60 V, 100 C, 5 % derate", ROUTED),
    ("setup_slack_fast", "Setup slack, fast", "ff, 1.95 V, -40 C, 5 % derate", ROUTED),
    ("hold_slack_slow", "Hold slack, slow", "ss, 1.60 V, 100 C, 5 % derate", ROUTED),
    ("hold_slack_fast", "Hold slack, fast", "ff, 1.95 V, -40 C, 5 % derate", ROUTED),
]


def read_values(paths):
    """{row: {"typ": [values at tt], "all": [every value]}} from signoff's values.csv files."""
    vals = defaultdict(lambda: {"typ": [], "all": []})
    for path in paths:
        with open(path) as fh:
            reader = csv.DictReader(fh)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise SystemExit(f"{path}: not a values file (columns row, where, value)")
            for rec in reader:
                try:
                    v = float(rec["value"])
                except (TypeError, ValueError):
                    raise SystemExit(f"{path}: unreadable value {rec['value']!r} in row {rec['row']}")
                where = rec["where"].split()
                vals[rec["row"]]["all"].append(v)
                # "tt", "tt range_hi=1" and the like are typical; "tt sample 3" is a mismatch sample
                if where and where[0] == "tt" and "sample" not in where:
                    vals[rec["row"]]["typ"].append(v)
    return vals


def table(rows, vals):
    by_name = {r["name"]: r for r in rows}
    out = ["| parameter | conditions | min | typ | max | unit | limit | netlist |",
           "|---|---|---|---|---|---|---|---|"]
    for name, label, cond, netlist in TABLE:
        row = by_name.get(name)
        if row is None:
            raise SystemExit(f"row {name} is in no configuration")
        got = vals.get(name)
        unit = row.get("unit", "")
        if not got or not got["all"]:
            out.append(f"| {label} | {cond} | - | - | - | {unit} | {limit_text(row)} | not run |")
            continue
        typ = f"{worst(row, got['typ']):.6g}" if got["typ"] else "-"
        out.append(f"| {label} | {cond} | {min(got['all']):.6g} | {typ} | {max(got['all']):.6g} | {unit} | "
                   f"{limit_text(row)} | {netlist} |")
    return "\n".join(out)


def main(argv):
    if len(argv) < 3:
        print("usage: datasheet_table.py DATASHEET VALUES_CSV [VALUES_CSV ...]", file=sys.stderr)
        return 2
    rows = rows_of("signoff/pomelo.limits.toml") + rows_of("signoff/pomelo.toml") + rows_of("signoff/schematic.toml")
    text = table(rows, read_values(argv[2:]))
    with open(argv[1]) as fh:
        doc = fh.read()
    pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.S)
    if len(pattern.findall(doc)) != 1:
        raise SystemExit(f"{argv[1]}: expected one table between the markers")
    doc = pattern.sub(lambda _: BEGIN + "\n" + text + "\n" + END, doc)
    with open(argv[1], "w") as fh:
        fh.write(doc)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
