#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BENCHES = {
    "bench": {
        "top": "seq_bench",
        "sources": ["tb/seq_bench.sv", "model/pomelo_dac.sv"],
        "figures": ("failures", "checks"),
        "detail": re.compile(r"^FAIL cycle \d+: .+$"),
        "detail_figure": "failures",
    },
    "reset": {
        "top": "seq_reset",
        "sources": ["tb/seq_reset.sv"],
        "figures": ("x_outputs",),
        "detail": re.compile(r"^unknown output bit \d+ \([xz]\) at \d+ ns$"),
        "detail_figure": "x_outputs",
    },
}


class RunError(Exception):
    pass


def parse_output(text, kind):
    """Figures of one run's output. Every line must be a figure, a detail line or the end marker;
    each figure appears once, the end marker last, and the detail lines agree with their count."""
    bench = BENCHES[kind]
    figures = {}
    details = 0
    done = False
    for line in text.splitlines():
        line = line.rstrip()
        if done:
            raise RunError(f"line after the end marker: {line!r}")
        if line == f"{bench['top']} done":
            done = True
            continue
        if bench["detail"].match(line):
            details += 1
            continue
        match = re.fullmatch(r"(\w+) = (\d+)", line)
        if match and match.group(1) in bench["figures"]:
            name = match.group(1)
            if name in figures:
                raise RunError(f"{name} printed twice")
            figures[name] = int(match.group(2))
            continue
        raise RunError(f"unread line: {line!r}")
    if not done:
        raise RunError(f"no '{bench['top']} done' line: the run stopped early")
    missing = [name for name in bench["figures"] if name not in figures]
    if missing:
        raise RunError(f"missing figures: {', '.join(missing)}")
    if details != figures[bench["detail_figure"]]:
        raise RunError(f"{bench['detail_figure']} = {figures[bench['detail_figure']]} "
                       f"but {details} detail lines")
    return figures


def run(kind, rtl, work):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise RunError(f"missing tool: {tool}")
    bench = BENCHES[kind]
    sources = [str(ROOT / source) for source in bench["sources"]] + [str(Path(rtl).resolve())]
    for source in sources:
        if not Path(source).is_file():
            raise RunError(f"missing source: {source}")
    image = Path(work) / f"{bench['top']}.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-s", bench["top"], "-o", str(image), *sources],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise RunError(f"iverilog failed:\n{compiled.stderr}{compiled.stdout}")

    # vvp -n: a $stop ends the run instead of waiting for input
    ran = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=work)
    if ran.returncode != 0:
        raise RunError(f"vvp exited with {ran.returncode}:\n{ran.stdout}{ran.stderr}")
    if ran.stderr.strip():
        raise RunError(f"vvp wrote to stderr:\n{ran.stderr}")
    return ran.stdout, parse_output(ran.stdout, kind)


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Run a sequencer bench in Icarus and print its figures; any error prints none.")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--rtl", default=str(ROOT / "rtl/pomelo_seq.sv"))
    parser.add_argument("--work", help="folder for the compiled image (default $SIGNOFF_DIR or a temporary one)")
    args = parser.parse_args(argv)

    work = args.work or os.environ.get("SIGNOFF_DIR")
    try:
        if work:
            Path(work).mkdir(parents=True, exist_ok=True)
            text, figures = run(args.kind, args.rtl, work)
        else:
            with tempfile.TemporaryDirectory(prefix="seq_run_") as tmp:
                text, figures = run(args.kind, args.rtl, tmp)
    except RunError as error:
        print(f"seq_run {args.kind}: {error}", file=sys.stderr)
        return 1

    for line in text.splitlines():
        if not re.fullmatch(r"\w+ = \d+", line) and not line.endswith(" done"):
            print(line, file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
