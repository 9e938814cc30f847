import argparse
import datetime
import math
import os
import subprocess
import sys
import tomllib

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
for sub in ("benches", "model", "tools"):
    sys.path.insert(0, os.path.join(ROOT, sub))
import inl_bench  # noqa: E402
import measure as m  # noqa: E402
import post  # noqa: E402

CONFIG = "signoff/pomelo.toml"
CORNERS = "signoff/corners.toml"
CORNER = "tt"
RUNS = "build/plots"
PNGS = "docs/plots"
SAMPLES = 20

# the loop and inl runs hold two and twenty simulations, the others one
JOBS = {"settle": 1, "glitch": 1, "noise": 1, "loop": 2, "inl": 2}

# 800 x 500 px
FIGSIZE = (10, 6.25)
DPI = 80


class PlotError(Exception):
    """A run failed or its output cannot be plotted."""


# runs

def command(bench):
    return ["signoff", "sim", CONFIG, bench, "--corner", CORNER, "-j", str(JOBS[bench]), "--out", f"{RUNS}/{bench}"]


def simulate(bench):
    cmd = command(bench)
    print("$ " + " ".join(cmd), flush=True)
    r = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    print(r.stdout.rstrip())
    if r.returncode != 0:
        print(r.stderr.rstrip(), file=sys.stderr)
        raise PlotError(f"signoff sim {bench} failed (exit {r.returncode})")


def run_folder(bench, where):
    """The folder of one simulation of a run: spec/BENCH/WHERE (tt, tt_range_hi_1, tt_sample_3)."""
    d = os.path.join(ROOT, RUNS, bench, "spec", bench, where)
    if not os.path.isdir(d):
        raise m.MeasureError(f"no run folder {os.path.relpath(d, ROOT)}: run the bench first")
    return d


def corner_conditions(path, name):
    """(vdd, temp) of a corner of the project's corner file."""
    try:
        with open(path, "rb") as fh:
            corners = tomllib.load(fh).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise m.MeasureError(f"cannot read {path}: {err}") from None
    for c in corners:
        if c.get("name") == name:
            try:
                return float(c["vdd"]), float(c["temp"])
            except (KeyError, TypeError, ValueError):
                break
    raise m.MeasureError(f"{path}: no vdd and temp for corner {name}")


def project_cells(path):
    try:
        with open(path, "rb") as fh:
            cells = tomllib.load(fh)["library"]["cells"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as err:
        raise m.MeasureError(f"cannot read the cell list of {path}: {err}") from None
    if not cells:
        raise m.MeasureError(f"{path}: empty cell list")
    return list(cells)


def netlist_kinds(path, cells):
    """(extracted, schematic): the project's cells in a run's cells.spice, split by the line above each .subckt.

    signoff writes "* CELL, extracted by Magic" above an extracted cell and "* CELL" above a schematic one.
    """
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    with open(path) as fh:
        lines = fh.read().splitlines()
    extracted, schematic = [], []
    for k, line in enumerate(lines):
        words = line.split()
        if len(words) < 2 or words[0].lower() != ".subckt" or words[1] not in cells:
            continue
        label = lines[k - 1].strip() if k else ""
        if label == f"* {words[1]}, extracted by Magic":
            extracted.append(words[1])
        elif label == f"* {words[1]}":
            schematic.append(words[1])
        else:
            raise m.MeasureError(f"{path}: unparsed label {label!r} above cell {words[1]}")
    if not extracted and not schematic:
        raise m.MeasureError(f"{path}: none of the cells {cells}")
    return extracted, schematic


def signoff_netlist(path):
    """The netlist column of a run's spec/values.csv, signoff's own word for the run's netlist."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    with open(path) as fh:
        rows = [ln.strip().split(",") for ln in fh if ln.strip()]
    if len(rows) < 2 or "netlist" not in rows[0]:
        raise m.MeasureError(f"{path}: no netlist column or no rows")
    k = rows[0].index("netlist")
    labels = {r[k] for r in rows[1:] if len(r) == len(rows[0])}
    if len(labels) != 1 or len(rows) - 1 != sum(len(r) == len(rows[0]) for r in rows[1:]):
        raise m.MeasureError(f"{path}: garbled rows or more than one netlist label {sorted(labels)}")
    return labels.pop()


def run_date(path):
    """UTC date of a data file, the day its simulation ran."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing data file {path}")
    return datetime.datetime.fromtimestamp(os.path.getmtime(path), datetime.timezone.utc).date().isoformat()


def caption(bench, folder, data_file, source=""):
    """One or two lines naming the run: command, corner, date and netlist."""
    vdd, temp = corner_conditions(os.path.join(ROOT, CORNERS), CORNER)
    extracted, schematic = netlist_kinds(os.path.join(folder, "cells.spice"), project_cells(os.path.join(ROOT, CONFIG)))
    label = signoff_netlist(os.path.join(ROOT, RUNS, bench, "spec", "values.csv"))
    parts = []
    if extracted:
        parts.append(", ".join(extracted) + " extracted from layout (C only)")
    if schematic:
        parts.append(", ".join(schematic) + " schematic")
    return (f"make plots (tools/plots.py): {' '.join(command(bench))}, run {run_date(data_file)}, "
            f"corner {CORNER} ({vdd:g} V, {temp:g} C)\n"
            f"netlist: {'; '.join(parts)} (signoff: {label}){source}")


# figures from the runs

def single_ended(vcm, vod):
    """(OUTP, OUTN) from the differential and common-mode vectors."""
    vcm = np.asarray(vcm, dtype=float)
    vod = np.asarray(vod, dtype=float)
    return vcm + vod / 2, vcm - vod / 2


def step_data(d, vdd):
    """Full-scale step: vectors, finals, the two code edges and the two settling times (post.bench_settle)."""
    path = os.path.join(d, "settle.dat")
    t = m.read_table(path, ["vod", "vcm", "d9"])
    v_hi, v_lo = post.read_finals(os.path.join(d, "settle_final.txt"))
    t_rise = m.edge_time(t["scale"], t["d9"], vdd / 2, rising=True)
    t_fall = m.edge_time(t["scale"], t["d9"], vdd / 2, rising=False, after=t_rise)
    (_, rise_ns), (_, fall_ns) = post.bench_settle(d, vdd)
    outp, outn = single_ended(t["vcm"], t["vod"])
    return {"t": t["scale"], "vod": t["vod"], "outp": outp, "outn": outn, "edges": (t_rise, t_fall),
            "finals": (v_hi, v_lo), "settle_ns": (rise_ns, fall_ns), "file": path}


def glitch_data(d, vdd):
    """Every carry of the glitch run: vod against the DC value of each new code, and each edge's impulse and peak."""
    edges, t = post.glitch_edges(d, vdd)
    return {"t": t["scale"], "vod": t["vod"], "edges": edges, "figures": dict(post.bench_glitch(d, vdd)),
            "file": os.path.join(d, "glitch.dat")}


def noise_data(d):
    path = os.path.join(d, "noise.dat")
    t = m.read_table(path, ["vn"])
    return {"f": t["scale"], "vn": t["vn"], "vn_100k_nv": post.bench_noise(d)["vn_100k_nv"], "file": path}


def loop_phase_deg(loop):
    """Phase of a loop gain counted as m.crossover counts it: from 0 deg at DC, or from -180 deg when T < 0 there,
    so that the margin is 180 deg plus the phase at the crossover."""
    ph = m.unwrapped_phase_deg(loop)
    dc = m.dc_phase_deg(ph[0])
    ph = ph - dc
    if round(dc / 180.0) % 2:
        ph = ph - 180.0
    return ph


def loop_data(d):
    path = os.path.join(d, "loop.dat")
    t = m.read_table(path, post.columns("", ["va1", "vn1", "ia2"]))
    loop = m.middlebrook_loop_gain(m.complex_of(t, "va1"), m.complex_of(t, "vn1"), m.complex_of(t, "ia2"))
    fc, pm = m.crossover(t["scale"], loop)
    return {"f": t["scale"], "mag_db": 20 * np.log10(np.abs(loop)), "phase_deg": loop_phase_deg(loop), "fc": fc,
            "pm_deg": pm, "file": path}


def model_outputs(d):
    """The model's high-range output of every code (model_out.txt of an inl run)."""
    path = os.path.join(d, "model_out.txt")
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    try:
        return np.array(inl_bench.read_model_output(path))
    except (ValueError, IndexError):
        raise m.MeasureError(f"{path}: unparsed line") from None


def linearity_curves(outputs):
    """(inl, dnl) in LSB against the endpoint line: inl of codes 0..1023, dnl of the steps into codes 1..1023."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.shape != (1024,) or not np.all(np.isfinite(outputs)):
        raise m.MeasureError("linearity needs 1024 finite outputs, one per code")
    dev, _, lsb = m.endpoint_deviation_lsb({c: outputs[c] for c in range(1024)})
    inl = np.array([dev[c] for c in range(1024)])
    dnl = np.diff(outputs) / lsb - 1
    return inl, dnl


def linearity_data():
    """({sample: (inl, dnl)}, nominal (inl, dnl) or None) of the inl run's folders: every mismatch sample at the corner,
    and the corner without mismatch when a row without samples made signoff run it too."""
    d = os.path.join(ROOT, RUNS, "inl", "spec", "inl")
    want = [f"{CORNER}_sample_{k}" for k in range(1, SAMPLES + 1)]
    found = sorted(os.listdir(d)) if os.path.isdir(d) else []
    if sorted(want) != sorted(set(found) - {CORNER}):
        raise m.MeasureError(f"{os.path.relpath(d, ROOT)} holds {found or 'nothing'}, not the {SAMPLES} samples at "
                             f"{CORNER}: run the bench first")
    samples = {where: linearity_curves(model_outputs(run_folder("inl", where))) for where in want}
    nominal = linearity_curves(model_outputs(run_folder("inl", CORNER))) if CORNER in found else None
    return samples, nominal


# drawing

def figure(rows, cols):
    from plotting import plt
    plt.rcParams.update({"font.size": 8, "axes.titlesize": 9})
    fig, ax = plt.subplots(rows, cols, figsize=FIGSIZE, squeeze=False)
    return plt, fig, ax


def finish(plt, fig, title, text, name):
    fig.suptitle(title, fontsize=10)
    fig.text(0.005, 0.005, text, fontsize=6.5, va="bottom", ha="left", family="monospace")
    fig.tight_layout(rect=(0, 0.05, 1, 1))
    os.makedirs(os.path.join(ROOT, PNGS), exist_ok=True)
    path = os.path.join(ROOT, PNGS, name)
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    # a 256-colour palette keeps the dense linearity curves under 100 kB
    from PIL import Image
    with Image.open(path) as image:
        image.convert("RGB").quantize(colors=256).save(path, optimize=True)
    print(f"wrote {os.path.relpath(path, ROOT)} ({os.path.getsize(path) // 1024} kB)")


def plot_fs_step():
    d = run_folder("settle", CORNER)
    s = step_data(d, corner_conditions(os.path.join(ROOT, CORNERS), CORNER)[0])
    plt, fig, ax = figure(2, 2)
    band = post.SETTLE_TOL * 1e3
    labels = ("rising, code 0 -> 1023", "falling, code 1023 -> 0")
    for k, (t0, final, ts, label) in enumerate(zip(s["edges"], s["finals"], s["settle_ns"], labels)):
        sel = (s["t"] > t0 - 50e-9) & (s["t"] < t0 + 450e-9)
        tn = (s["t"][sel] - t0) * 1e9
        top = ax[0][k]
        top.plot(tn, s["outp"][sel], label="OUTP", lw=1)
        top.plot(tn, s["outn"][sel], label="OUTN", lw=1)
        top.plot(tn, s["vod"][sel], label="OUTP - OUTN", lw=1.2, color="k")
        top.set(ylabel="V", title=label, xlim=(tn[0], tn[-1]))
        top.legend(loc="center right", fontsize=7)
        bottom = ax[1][k]
        bottom.plot(tn, (s["vod"][sel] - final) * 1e3, lw=1, color="k")
        bottom.axhspan(-band, band, color="tab:green", alpha=0.2, label=f"+-{band:.1f} mV (0.05 %)")
        bottom.axvline(ts, color="tab:red", lw=0.8, ls="--", label=f"settled at {ts:.0f} ns")
        bottom.set(xlabel="time from the code edge (ns)", ylabel="OUTP - OUTN - final (mV)", ylim=(-8 * band, 8 * band),
                   xlim=(tn[0], tn[-1]))
        bottom.legend(loc="upper right", fontsize=7)
    for a in ax.flat:
        a.grid(alpha=0.3)
    finish(plt, fig, "Full-scale step, high range, 2 pF per output",
           caption("settle", d, s["file"]), "fs_step.png")
    return {"t_settle_rise_ns": s["settle_ns"][0], "t_settle_fall_ns": s["settle_ns"][1]}


def plot_glitch():
    d = run_folder("glitch", CORNER)
    g = glitch_data(d, corner_conditions(os.path.join(ROOT, CORNERS), CORNER)[0])
    plt, fig, ax = figure(2, 3)
    # rising carries on the top row, falling below, one column for each carry bit
    order = sorted(g["edges"], key=lambda e: (e["to"] < e["from"], min(e["to"], e["from"])))
    for a, e in zip([a for row in ax for a in row], order):
        sel = (g["t"] > e["t0"] - 10e-9) & (g["t"] < e["t0"] + 80e-9)
        tn = (g["t"][sel] - e["t0"]) * 1e9
        a.plot(tn, (g["vod"][sel] - e["final"]) * 1e3, lw=1.2, color="k")
        a.axvline(0, color="0.5", lw=0.8, ls=":")
        a.set(xlabel="time from the code edge (ns)", ylabel="OUTP - OUTN - final (mV)", xlim=(tn[0], tn[-1]),
              title=f"{e['from']} -> {e['to']}: {e['peak_mv']:.1f} mV, {e['impulse_nvs']:.2f} nV s")
        a.grid(alpha=0.3)
    finish(plt, fig, "Carry glitches, high range, 2 pF per output (impulse over each 5 us hold)",
           caption("glitch", d, g["file"]), "glitch.png")
    return g["figures"]


def plot_inl_dnl():
    curves, nominal = linearity_data()
    plt, fig, ax = figure(2, 1)
    codes = np.arange(1024)
    figures = {}
    for k, name in enumerate(("INL", "DNL")):
        worst_where = max(curves, key=lambda w: np.max(np.abs(curves[w][k])))
        worst = float(np.max(np.abs(curves[worst_where][k])))
        figures[f"{name.lower()}_worst_lsb"] = worst
        figures[f"{name.lower()}_worst_sample"] = worst_where
        a = ax[k][0]
        x = codes if k == 0 else codes[1:]
        every = np.array([c[k] for c in curves.values()])
        a.fill_between(x, every.min(axis=0), every.max(axis=0), color="tab:blue", alpha=0.35, lw=0,
                       label=f"envelope of the {len(curves)} mismatch samples")
        if nominal is None:
            a.plot(x, every.mean(axis=0), lw=0.6, color="k", label="mean of the samples")
        else:
            a.plot(x, nominal[k], lw=0.6, color="k", label=f"{CORNER} without mismatch")
            figures[f"{name.lower()}_nominal_lsb"] = float(np.max(np.abs(nominal[k])))
        a.plot(x, curves[worst_where][k], lw=0.5, color="tab:red", label=worst_where.replace("_", " "))
        a.set(ylabel=f"{name} (LSB)", xlim=(0, 1023),
              title=f"{name}: worst |{name}| over the samples {worst:.3f} LSB ({worst_where.replace('_', ' ')})")
        a.legend(loc="upper right", fontsize=7)
        a.grid(alpha=0.3)
    ax[1][0].set_xlabel("code (DNL: the step into the code)")
    d = run_folder("inl", f"{CORNER}_sample_1")
    finish(plt, fig, "INL and DNL, high range, endpoint line, every code",
           caption("inl", d, os.path.join(d, "model_out.txt"),
                   "; outputs from the model (model/pomelo_dac.sv) fed with each sample's simulated ladder voltages"),
           "inl_dnl.png")
    return figures


def plot_noise():
    d = run_folder("noise", CORNER)
    n = noise_data(d)
    plt, fig, ax = figure(1, 1)
    a = ax[0][0]
    a.loglog(n["f"], n["vn"] * 1e9, lw=1.2, color="k")
    a.plot([100e3], [n["vn_100k_nv"]], "o", color="tab:red", ms=5,
           label=f"{n['vn_100k_nv']:.1f} nV/rtHz at 100 kHz")
    a.set(xlabel="frequency (Hz)", ylabel="OUTP - OUTN noise density (nV/rtHz)", xlim=(n["f"][0], n["f"][-1]))
    # the curve spans about a decade: plain numbers on the minor ticks too
    from matplotlib.ticker import FuncFormatter
    a.yaxis.set_major_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
    a.yaxis.set_minor_formatter(FuncFormatter(lambda v, _: f"{v:g}"))
    a.legend(loc="upper right")
    a.grid(alpha=0.3, which="both")
    finish(plt, fig, "Differential output noise density, high range, code 512 (.noise)",
           caption("noise", d, n["file"]), "noise.png")
    return {"vn_100k_nv": n["vn_100k_nv"]}


def plot_loop():
    ranges = {"high range (+-0.8 V)": run_folder("loop", f"{CORNER}_range_hi_1"),
              "low range (+-0.4 V)": run_folder("loop", f"{CORNER}_range_hi_0")}
    data = {name: loop_data(d) for name, d in ranges.items()}
    plt, fig, ax = figure(2, 1)
    mag, phase = ax[0][0], ax[1][0]
    for (name, ld), color in zip(data.items(), ("tab:blue", "tab:orange")):
        mag.semilogx(ld["f"], ld["mag_db"], color=color, lw=1.2, label=name)
        phase.semilogx(ld["f"], ld["phase_deg"], color=color, lw=1.2,
                       label=f"{name}: crossover {ld['fc'] / 1e6:.1f} MHz, phase margin {ld['pm_deg']:.1f} deg")
        for a in (mag, phase):
            a.axvline(ld["fc"], color=color, lw=0.8, ls="--")
        phase.plot([ld["fc"]], [ld["pm_deg"] - 180], "o", color=color, ms=4)
    mag.axhline(0, color="0.4", lw=0.8)
    phase.axhline(-180, color="0.4", lw=0.8)
    mag.set(ylabel="|T| (dB)", title="Differential loop gain T at code 512 (double injection at the amplifier inputs)")
    phase.set(xlabel="frequency (Hz)", ylabel="phase of T (deg)", ylim=(-270, 30))
    phase.set_yticks(range(-270, 31, 45))
    for a in (mag, phase):
        a.set_xlim(data[next(iter(data))]["f"][0], data[next(iter(data))]["f"][-1])
        a.grid(alpha=0.3, which="both")
        a.legend(loc="lower left", fontsize=7)
    d = ranges["high range (+-0.8 V)"]
    finish(plt, fig, "Loop gain and phase, both ranges", caption("loop", d, os.path.join(d, "loop.dat")), "loop.png")
    return {f"{name}: {key}": (ld["fc"] / 1e6 if key == "fc_mhz" else ld["pm_deg"])
            for name, ld in data.items() for key in ("fc_mhz", "pm_deg")}


PLOTS = {"fs_step": ("settle", plot_fs_step), "glitch": ("glitch", plot_glitch), "inl_dnl": ("inl", plot_inl_dnl),
         "noise": ("noise", plot_noise), "loop": ("loop", plot_loop)}


def main(argv):
    parser = argparse.ArgumentParser(prog="plots.py")
    parser.add_argument("--no-run", action="store_true",
                        help="draw again from the runs already in build/plots (the caption keeps their date)")
    parser.add_argument("plots", nargs="*", metavar="PLOT", help=", ".join(PLOTS) + " (default: all)")
    args = parser.parse_args(argv[1:])
    unknown = [p for p in args.plots if p not in PLOTS]
    if unknown:
        parser.error(f"unknown plot {unknown[0]} (plots: {', '.join(PLOTS)})")
    try:
        for name in args.plots or list(PLOTS):
            bench, draw = PLOTS[name]
            if not args.no_run:
                simulate(bench)
            figures = draw()
            for key, value in figures.items():
                text = f"{value:.4g}" if isinstance(value, float) and math.isfinite(value) else str(value)
                print(f"{name}: {key} = {text}")
    except (m.MeasureError, PlotError) as err:
        print(f"plots.py: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
