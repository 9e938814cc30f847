#!/usr/bin/env python3
import argparse
import hashlib
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAGE = "sky130hd/pomelo_seq/base"

# files whose hashes flow/run.sh stores beside the run
SOURCES = ["rtl/pomelo_seq.sv", "flow/run.sh", "flow/config.mk.in", "flow/constraint.sdc", "flow/sta.tcl"]

LIBERTY = {"slow": "sky130_fd_sc_hd__ss_", "fast": "sky130_fd_sc_hd__ff_"}
DERATE = {"early": 0.95, "late": 1.05}
NUMBER = r"-?\d+(?:\.\d+)?"


class ReportError(Exception):
    pass


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


def keyed_lines(text, key, pattern):
    """Values of every line holding key; each such line must match pattern in full."""
    values = []
    for line in text.splitlines():
        if key in line:
            match = re.fullmatch(pattern, line.strip())
            if not match:
                raise ReportError(f"unread line: {line.strip()!r}")
            values.append(match.groups())
    return values


def route_drc(log, drc_report):
    """Violations after the last detailed-routing iteration; the DRC report must list as many."""
    counts = keyed_lines(log, "Number of violations", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
    if not counts:
        raise ReportError("the routing log has no violation count")
    count = int(counts[-1][0])
    listed = sum(1 for line in drc_report.splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"routing log counts {count} violations, its DRC report lists {listed}")
    return count


def antenna(log):
    """Nets that break the antenna rule, from the last check_antennas of the routing step."""
    nets = keyed_lines(log, "net violations", r"\[INFO ANT-0002\] Found (\d+) net violations\.")
    pins = keyed_lines(log, "pin violations", r"\[INFO ANT-0001\] Found (\d+) pin violations\.")
    if not nets or not pins:
        raise ReportError("the routing log has no antenna check")
    net_count, pin_count = int(nets[-1][0]), int(pins[-1][0])
    if (net_count == 0) != (pin_count == 0):
        raise ReportError(f"antenna check counts {net_count} nets but {pin_count} pins")
    return net_count


def timing(text, corner):
    """Worst setup and hold slack (ns) of one corner's report from flow/sta.tcl."""
    lines = text.splitlines()
    for line in lines:
        if line.startswith(("Error", "[ERROR", "[WARNING", "Warning")):
            raise ReportError(f"{corner}: {line.strip()}")
    if len(lines) < 2 or lines[0].strip() != f"corner {corner}":
        raise ReportError(f"report does not begin with 'corner {corner}'")
    liberty = re.fullmatch(r"liberty (\S+\.lib)", lines[1].strip())
    if not liberty or not liberty.group(1).startswith(LIBERTY[corner]):
        raise ReportError(f"{corner}: wrong or missing Liberty line {lines[1].strip()!r}")

    markers = ["setup", "hold", "check_setup", "end"]
    places = []
    for marker in markers:
        found = [i for i, line in enumerate(lines) if line.strip() == marker]
        if len(found) != 1:
            raise ReportError(f"{corner}: section '{marker}' found {len(found)} times")
        places.append(found[0])
    if places != sorted(places):
        raise ReportError(f"{corner}: sections out of order")
    if any(line.strip() for line in lines[places[2] + 1:places[3]]):
        raise ReportError(f"{corner}: check_setup reports problems")

    result = {}
    for name, kind, first, last in (("setup", "max", places[0], places[1]), ("hold", "min", places[1], places[2])):
        paths, worst = [], []
        for line in lines[first + 1:last]:
            if "slack" not in line:
                continue
            path = re.fullmatch(rf"({NUMBER})\s+slack \((MET|VIOLATED)\)", line.strip())
            summary = re.fullmatch(rf"worst slack {kind} ({NUMBER})", line.strip())
            if path:
                value = float(path.group(1))
                if (value < 0) != (path.group(2) == "VIOLATED"):
                    raise ReportError(f"{corner} {name}: slack {value} marked {path.group(2)}")
                paths.append(value)
            elif summary:
                worst.append(float(summary.group(1)))
            else:
                raise ReportError(f"{corner} {name}: unread line {line.strip()!r}")
        if not paths:
            raise ReportError(f"{corner} {name}: no path reported")
        if len(worst) != 1:
            raise ReportError(f"{corner} {name}: {len(worst)} worst-slack lines")
        # paths are printed to 10 ps, the summary to 0.1 ps
        if abs(min(paths) - worst[0]) > 0.0051:
            raise ReportError(f"{corner} {name}: worst path {min(paths)} ns against summary {worst[0]} ns")
        result[name] = worst[0]
    return result


def derate(sdc):
    """The run's final SDC must keep the early and late derates."""
    for edge, factor in DERATE.items():
        found = keyed_lines(sdc, f"set_timing_derate -{edge}", rf"set_timing_derate -{edge} ({NUMBER})")
        if not found or abs(float(found[-1][0]) - factor) > 1e-6:
            raise ReportError(f"final SDC has no {edge} derate of {factor}")


def source_hashes(root):
    lines = []
    for name in SOURCES:
        digest = hashlib.sha256(read(Path(root) / name).encode()).hexdigest()
        lines.append(f"{digest}  {name}")
    return "\n".join(lines) + "\n"


def figures(folder, root=ROOT):
    folder = Path(folder)
    stored = read(folder / "sources.sha256")
    if stored != source_hashes(root):
        raise ReportError(f"{folder} was made from other sources than these; run flow/run.sh again")

    log = read(folder / "logs" / STAGE / "5_2_route.log")
    drc_report = read(folder / "reports" / STAGE / "5_route_drc.rpt")
    derate(read(folder / "results" / STAGE / "6_final.sdc"))
    slow = timing(read(folder / "sta_slow.rpt"), "slow")
    fast = timing(read(folder / "sta_fast.rpt"), "fast")
    return {
        "drc_violations": route_drc(log, drc_report),
        "antenna_violations": antenna(log),
        "setup_slack_slow_ns": slow["setup"],
        "setup_slack_fast_ns": fast["setup"],
        "hold_slack_slow_ns": slow["hold"],
        "hold_slack_fast_ns": fast["hold"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of a flow/run.sh folder; any error prints none.")
    parser.add_argument("folder", nargs="?", default=str(ROOT / "build/flow"))
    parser.add_argument("--hashes", action="store_true", help="print the source hashes that a run stores")
    args = parser.parse_args(argv)
    try:
        if args.hashes:
            sys.stdout.write(source_hashes(ROOT))
            return 0
        values = figures(args.folder)
    except ReportError as error:
        print(f"flow report: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
