import math
import os
import re
import subprocess
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402

SPAN_HIGH = 1.6          # V, high-range span that the settling band refers to
SETTLE_TOL = 0.0005 * SPAN_HIGH   # 0.05 % of the span: 0.8 mV
KICK_NETS = ["vod", "vcm", "x1", "x2", "bpg1", "bpg2", "bng1", "bng2"]
SETTLED_TOL = 50e-3
# A working point returns to within microvolts of itself after the kicks; a latch runs off by hundreds of mV. The
# inner nets get 10 mV because a transient operating point (-40 C) leaves the high-gain stage-1 outputs up to about
# 2 mV from where the circuit settles.
KICK_WINDOW = {"vod": 1e-3, "vcm": 1e-3, "x1": 10e-3, "x2": 10e-3, "bpg1": 10e-3, "bpg2": 10e-3, "bng1": 10e-3,
               "bng2": 10e-3}


def data_path(d, stem):
    """A file that wrdata wrote under a name set in the deck (with or without .dat)."""
    return os.path.join(d, stem if os.path.isfile(os.path.join(d, stem)) else f"{stem}.dat")


def working_point(d, stem="kick"):
    """Refuse a DC figure unless the kicked transient of its deck returned to the operating point."""
    t = m.read_table(data_path(d, stem), KICK_NETS)
    return m.check_working_point(t, KICK_NETS, KICK_WINDOW)


VCM_PIN = 0.9   # V, the benches' VCM source
CONFIG = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "signoff", "pomelo.toml")


def row_limits(name, config=CONFIG, unit="mV"):
    """(min, max) of the one project row of signoff/pomelo.toml with that name, which must be in `unit`."""
    try:
        with open(config, "rb") as fh:
            rows = [r for r in tomllib.load(fh).get("spec", []) if r.get("name") == name]
    except (OSError, tomllib.TOMLDecodeError) as err:
        raise m.MeasureError(f"cannot read {config}: {err}") from None
    if len(rows) != 1:
        raise m.MeasureError(f"{config}: {len(rows)} rows named {name}, not one")
    row = rows[0]
    lo, hi = row.get("min"), row.get("max")
    if not all(isinstance(x, (int, float)) and not isinstance(x, bool) for x in (lo, hi)) or not lo < hi:
        raise m.MeasureError(f"{config}: row {name} has no numeric min below its max")
    if row.get("unit") != unit:
        raise m.MeasureError(f"{config}: row {name} is in {row.get('unit')!r}, not {unit}")
    return float(lo), float(hi)


def check_midscale(point, config=CONFIG):
    """Refuse a code-512 point whose vod or output common mode lies outside the output_offset and output_cm_error
    rows' limits. A latch can be stable, so a kicked transient alone does not show that a point is the working one:
    at -40 C ngspice's transient operating point can land straight in the latched state and stay there."""
    lo, hi = row_limits("output_offset", config)
    if not lo <= point["vod"] * 1e3 <= hi:
        raise m.MeasureError(f"not the working point: vod {point['vod'] * 1e3:.4g} mV at code 512 lies outside "
                             f"output_offset's {lo:g} to {hi:g} mV")
    lo, hi = row_limits("output_cm_error", config)
    err = (point["vcm"] - VCM_PIN) * 1e3
    if not lo <= err <= hi:
        raise m.MeasureError(f"not the working point: the output common mode is {err:.4g} mV from VCM, outside "
                             f"output_cm_error's {lo:g} to {hi:g} mV")


# The kit's devices (tt, L = 0.5 and 1, gm/Id 9 to 23) reach an intrinsic gain gm/gds of about 10 at
# VDS - Vdsat = 25 mV; at 0 mV it is 2 to 6, and 25 mV lower about 1. Below this margin a device no longer works as
# the current source, cascode or gain device that the design makes of it.
SAT_MARGIN = 25e-3
# devices of each amp_core cell in its schematic; an extracted cell lists at least as many (one per finger)
AMP_CELLS = {"xota": 17, "xbp": 17, "xbn": 19, "xcm": 11, "xbias": 15}
# A dummy has drain and source on one net, so it carries no current and reads a VDS of zero, or a few uV where a
# transient operating point (-40 C) leaves its internal drain and source nodes apart; a biased device of the
# amplifier carries at least 1 uA. Only a drawn cell has dummies, and an extracted cell lists more devices than its
# schematic (one per finger), so a cell listed with its schematic's count may have none: a dead branch there is no
# dummy.
DUMMY_VDS = 1e-3
DUMMY_ID = 1e-12
DUMMIES_DRAWN = {"xota": 2, "xbp": 2, "xbn": 2, "xcm": 6, "xbias": 0}
# The devices that work in triode by design, each with its own VDS window. bias_casc's MNC0 (MPC0) is the drop that
# the VBN (VBP) sinks see under their cascodes, 0.20 to 0.31 V over the corners: below 0.15 V a sink leaves
# saturation, above 0.40 V its cascode does. A branch without its current reads near 0 V.
TRIODE = {"xbias.xmnc0": (0.15, 0.40), "xbias.xmpc0": (0.15, 0.40)}
# Triode devices of the drawn cells, whose extracted names are renumbered, found by cell and drawn L and W (m): each
# entry's (cell, L, W) must match exactly one device of the listing, whose |VDS| must lie in its window.
# cmfb_main's MD (1/1, gate on VDD) degenerates the error pair and carries only the pair's imbalance: under 2 mV at
# the corners, where a fully steered pair drops its 10 uA tail current across MD's 3 to 10 kOhm.
TRIODE_DRAWN = {"xcm.md": ("xcm", 1e-6, 1e-6, (0.0, 25e-3))}
SAME_SIZE = 1e-3     # relative, on L and W
# Each booster's CMFB holds its output common mode within tens of mV of its reference (25 mV at ss_cold). Its sense
# pairs (gm/Id 16) are fully steered at about 150 mV, beyond which the loop has lost control; a swapped pair puts the
# outputs at a rail.
BOOSTER_CM = 0.1
BOOSTERS = (("bpg1", "bpg2", "vrefbp"), ("bng1", "bng2", "vrefbn"))
SAME_VALUE = 2e-5    # relative: the listing and the named lines print six digits


def amp_cell(name, amplifier):
    """The amp_core cell (a key of AMP_CELLS) of a listed device, from its cut name."""
    head = name[len(amplifier) + 1:].split(".")[0]
    cells = [c for c in AMP_CELLS if c == head or (head and len(name) <= 21 and c.startswith(head))]
    if len(cells) != 1:
        raise m.MeasureError(f"device {name} is in no known cell of the amplifier")
    return cells[0]


def held_point(path, op):
    """Refuse the operating point written to path by benches/common/sat_write.sp unless every device of the
    amplifier that the design puts in saturation has |VDS| - |Vdsat| of at least SAT_MARGIN, every device of TRIODE
    lies within its own bound, and each booster's output common mode (op's BPG/BNG) lies within BOOSTER_CM of its
    reference. Returns the least margin (V) and the device that has it."""
    labels, listing, named = m.read_device_points(path)
    where = os.path.basename(path)
    amp = labels["amplifier"]
    devices = [r for r in listing if r[0].startswith(amp + ".")]
    cells = [amp_cell(r[0], amp) for r in devices]
    counts = {c: cells.count(c) for c in AMP_CELLS}
    for cell, least in AMP_CELLS.items():
        if counts[cell] < least:
            raise m.MeasureError(f"{path}: {counts[cell]} devices of {cell} under {amp}, not at least {least}")
    for key, bound in TRIODE.items():
        rows = [r for r in named if r[0].startswith(f"{amp}.{key}.")]
        if len(rows) != 1:
            raise m.MeasureError(f"{path}: the triode device {amp}.{key} is not written by full name once")
        full = rows[0]
        same = [k for k, r in enumerate(devices) if cells[k] == key.split(".")[0]
                and all(abs(a - b) <= SAME_VALUE * max(abs(a), abs(b)) + 1e-15 for a, b in zip(r[1:], full[1:]))]
        if not same:
            raise m.MeasureError(f"{path}: the triode device {full[0]} is not in the listing")
        devices.pop(same[0])
        cells.pop(same[0])
        vds = abs(full[1])
        if not bound[0] <= vds <= bound[1]:
            raise m.MeasureError(f"not the working point ({where}): the triode device {full[0]} has VDS "
                                 f"{vds * 1e3:.4g} mV, outside {bound[0] * 1e3:g} to {bound[1] * 1e3:g} mV")
    for key, (cell, length, width, bound) in TRIODE_DRAWN.items():
        if any(r[4] is None for r in devices):
            raise m.MeasureError(f"{path}: the listing has no L and W rows, which the triode device {key} needs")
        same = [k for k, r in enumerate(devices) if cells[k] == cell and abs(r[4] - length) <= SAME_SIZE * length
                and abs(r[5] - width) <= SAME_SIZE * width]
        if len(same) != 1:
            raise m.MeasureError(f"{path}: {len(same)} devices of {cell} are {width * 1e6:g}/{length * 1e6:g}, where the "
                                 f"triode device {key} is one")
        full = devices.pop(same[0])
        cells.pop(same[0])
        vds = abs(full[1])
        if not bound[0] <= vds <= bound[1]:
            raise m.MeasureError(f"not the working point ({where}): the triode device {key} has VDS {vds * 1e3:.4g} mV, "
                                 f"outside {bound[0] * 1e3:g} to {bound[1] * 1e3:g} mV")
    dummies = [r for r in devices if abs(r[1]) < DUMMY_VDS and abs(r[3]) < DUMMY_ID]
    for cell, least in AMP_CELLS.items():
        idle = sum(1 for r, c in zip(devices, cells) if c == cell and r in dummies)
        drawn = DUMMIES_DRAWN[cell] if counts[cell] > least else 0
        if idle > drawn:
            raise m.MeasureError(f"not the working point ({where}): {idle} devices of {cell} carry no current, more "
                                 f"than the {drawn} dummies drawn")
    margins = sorted((abs(r[1]) - abs(r[2]), r) for r in devices if r not in dummies)
    if not margins:
        raise m.MeasureError(f"{path}: no biased device of the amplifier")
    least, worst = margins[0]
    if least < SAT_MARGIN:
        below = sum(1 for x, _ in margins if x < SAT_MARGIN)
        raise m.MeasureError(f"not the working point ({where}): {below} devices of the amplifier are out of "
                             f"saturation, the worst {worst[0]} with VDS {worst[1]:.4g} V and Vdsat {worst[2]:.4g} V "
                             f"({least * 1e3:.4g} mV against {SAT_MARGIN * 1e3:g} mV)")
    for p, n, ref in BOOSTERS:
        err = (op[p] + op[n]) / 2 - labels[ref]
        if not abs(err) <= BOOSTER_CM:
            raise m.MeasureError(f"not the working point ({where}): the output common mode of {p[:2]}g1/{p[:2]}g2 "
                                 f"is {err * 1e3:.4g} mV from {ref.upper()}, outside +-{BOOSTER_CM * 1e3:g} mV")
    return least, worst[0]


def sat_path(d, op_stem):
    """The device listing written at the operating point op_stem (sat_ before its name, without .dat)."""
    stem = op_stem[:-4] if op_stem.endswith(".dat") else op_stem
    return data_path(d, f"sat_{stem}")


def proved_point(d, op_stem="op", kick_stem="kick", midscale=True):
    """Refuse a figure read about the operating point written as op_stem unless the kicked transient kick_stem
    starts at that same point and returns to it, the point holds the amplifier's devices in saturation and its
    boosters' outputs at their references (held_point), and, at code 512, its outputs are where the circuit works."""
    op = m.read_point(data_path(d, op_stem), KICK_NETS)
    t = m.read_table(data_path(d, kick_stem), KICK_NETS)
    for n in KICK_NETS:
        if abs(t[n][0] - op[n]) > KICK_WINDOW[n]:
            raise m.MeasureError(f"the kicked transient does not start at the analysis's operating point ({n} "
                                 f"{t[n][0]:.4g} V against {op[n]:.4g} V)")
    dev = m.check_working_point(t, KICK_NETS, KICK_WINDOW)
    held_point(sat_path(d, op_stem), op)
    if midscale:
        check_midscale(op)
    return dev


def middlebrook_from(table, prefix):
    """Loop gain T from the columns PREFIX_va/vn (voltage run) and PREFIX_ia (current run)."""
    def c(stem):
        return m.complex_of(table, f"{prefix}{stem}")
    return m.middlebrook_loop_gain(c("va"), c("vn"), c("ia"))


def columns(prefix, stems):
    return [f"{part}_{prefix}{s}" for s in stems for part in ("re", "im")]


SETTLED_CONTROL = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vod = v(aoutp)-v(aoutn)
let vcm = (v(aoutp)+v(aoutn))/2
let x1 = v(xamp.xota.x1)
let x2 = v(xamp.xota.x2)
let bpg1 = v(bpg1)
let bpg2 = v(bpg2)
let bng1 = v(bng1)
let bng2 = v(bng2)
wrdata settled_op.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satamp = xamp
set satfile = sat_settled_op
{sat_write}ac dec 50 0.01 2g
let a = (v(aoutp)-v(aoutn))/(v(ainp)-v(ainn))
let re_a = real(a)
let im_a = imag(a)
wrdata openloop_settled.dat re_a im_a
.endc
.end
"""


def sat_write_text():
    """benches/common/sat_write.sp, for a deck that post.py writes itself."""
    path = os.path.join(os.path.dirname(os.path.abspath(__file__)), "common", "sat_write.sp")
    try:
        with open(path) as fh:
            return fh.read()
    except OSError as err:
        raise m.MeasureError(f"cannot read {path}: {err}") from None


def settled_deck(run_text, ic_text, control):
    """The run's deck with its kicks removed, its control replaced, and a .nodeset at every node's value from the
    end of the kicked transient (wrnodev's .ic lines), so that the operating point is the state the circuit
    settled in."""
    # the starting guess's block (benches/common/guess.sp) only reads the temperature for its nodesets, dropped here
    run_text = re.sub(r"^\.control[ \t]*\nalterparam guess_temp\b.*?^\.endc\b[^\n]*\n", "", run_text,
                      flags=re.M | re.S | re.I)
    parts = re.split(r"^\.control\b", run_text, flags=re.M | re.I)
    if len(parts) != 2:
        raise m.MeasureError("the run's deck does not hold exactly one .control block")
    netlist = [ln for ln in parts[0].splitlines()
               if not re.match(r"ik(bn|bp|x|out)\s", ln, re.I) and not re.match(r"\.nodeset\b", ln, re.I)]
    nodesets = [re.sub(r"^\.ic\b", ".nodeset", ln) for ln in ic_text.splitlines() if ln.startswith(".ic ")]
    if not nodesets:
        raise m.MeasureError("the settled state holds no node")
    return "\n".join(netlist + nodesets) + "\n" + control


def rerun_settled(d):
    """Open-loop gain about the state that the kicked transient ended in (a second ngspice run in the run folder)."""
    try:
        run_text = open(os.path.join(d, "run.sp")).read()
        ic_text = open(os.path.join(d, "settled.ic")).read()
    except OSError as err:
        raise m.MeasureError(f"cannot rebuild the deck at the settled state: {err}") from None
    path = os.path.join(d, "settled.sp")
    with open(path, "w") as fh:
        fh.write(settled_deck(run_text, ic_text, SETTLED_CONTROL.replace("{sat_write}", sat_write_text())))
    with open(os.path.join(d, "settled.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", "settled.sp"], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise m.MeasureError("ngspice failed on the deck at the settled state (settled.log)")
    kick = m.read_table(data_path(d, "kick"), KICK_NETS)
    op = m.read_point(os.path.join(d, "settled_op.dat"), KICK_NETS)
    # a latch may still creep by a few mV at the transient's end; what matters is that the new point is that state
    # and not the equilibrium it ran from, which lies hundreds of mV away
    for n in KICK_NETS:
        if abs(op[n] - kick[n][-1]) > SETTLED_TOL:
            raise m.MeasureError(f"the operating point at the settled state is not where the transient ended ({n})")
    # The settled state is where the circuit sits, so its gain is the figure even when its devices are out of
    # saturation: a latch reads a gain far below the row's limit, and a refusal here would hide that failing figure.
    try:
        held_point(sat_path(d, "settled_op"), op)
    except m.MeasureError as err:
        print(f"note: at the settled state, {err}")
    return m.read_table(os.path.join(d, "openloop_settled.dat"), ["re_a", "im_a"])


def bench_openloop(d):
    """gain_db (judged) is |A| at 1 Hz (the sweep starts two decades lower) and is always decided; gbw_mhz and p2_mhz (judged by no row here; the boost
    bench judges p2) are printed when the sweep decides them, and a note says so when it does not.

    When the kicked transient or the device listing shows that the DC solution is not the working point, the gain is
    measured again about the state the circuit settled in, which is what the amplifier does on silicon."""
    t = m.read_table(os.path.join(d, "openloop.dat"), ["re_a", "im_a"])
    try:
        proved_point(d, midscale=False)
    except m.MeasureError as err:
        if "not the working point" not in str(err):
            raise
        print(f"note: {err}; gain measured about the state the circuit settled in")
        t = rerun_settled(d)
    a = m.complex_of(t, "a")
    out = {"gain_db": 20 * math.log10(m.magnitude_at(t["scale"], a, 1.0))}
    try:
        _, ugf, p2 = m.open_loop(t["scale"], a)
        out.update({"gbw_mhz": ugf / 1e6, "p2_mhz": p2 / 1e6})
    except m.MeasureError as err:
        print(f"note: gbw_mhz and p2_mhz not measured: {err}")
    return out


def bench_offset(d):
    # the offset and CM error are this bench's own figures, so its point is held to the kicks alone
    proved_point(d, midscale=False)
    p = m.read_point(os.path.join(d, "offset_op.dat"), ["vod", "vcm_err"])
    return {"offset_mv": p["vod"] * 1e3, "cm_err_mv": p["vcm_err"] * 1e3}


def read_labelled(path, labels):
    """{label: value} from lines "LABEL VALUE"; every label must be there once."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    out = {}
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words:
                continue
            if len(words) != 2 or words[0] in out:
                raise m.MeasureError(f"{path}: unparsed or repeated line {line.strip()!r}")
            try:
                out[words[0]] = float(words[1])
            except ValueError:
                raise m.MeasureError(f"{path}: unparsed value in {line.strip()!r}") from None
    missing = [x for x in labels if x not in out]
    if missing:
        raise m.MeasureError(f"{path}: no value for {missing[0]}")
    return out


def bench_ratio(d):
    points = ("h0", "h1023", "l1023", "l0")
    for p in points:
        proved_point(d, f"op_{p}", f"kick_{p}", midscale=False)
    v = read_labelled(os.path.join(d, "ratio_points.txt"), points)
    fs_hi = v["h1023"] - v["h0"]
    fs_lo = v["l1023"] - v["l0"]
    if not (fs_hi > 0 and fs_lo > 0):
        raise m.MeasureError(f"a span is not positive (high {fs_hi:.4g} V, low {fs_lo:.4g} V)")
    return {"fs_hi_v": fs_hi, "fs_lo_v": fs_lo, "fs_ratio": fs_hi / fs_lo}


def bench_headroom(d):
    """margin_mv: the least VDS - Vdsat over every device and code of headroom.txt ("CODE DEVICE MARGIN_MV")."""
    for code in (512, 0, 1023):
        proved_point(d, f"op_{code}", f"kick_{code}", midscale=code == 512)
    path = os.path.join(d, "headroom.txt")
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    rows = []
    with open(path) as fh:
        for line in fh:
            words = line.split()
            if not words:
                continue
            try:
                rows.append((int(words[0]), words[1], float(words[2])))
            except (ValueError, IndexError):
                raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    if len({(c, n) for c, n, _ in rows}) != len(rows) or len({c for c, _, _ in rows}) != 3:
        raise m.MeasureError(f"{path}: devices repeated or a code missing")
    code, name, least = min(rows, key=lambda r: r[2])
    print(f"note: least margin {least:.1f} mV at {name}, code {code}")
    return {"margin_mv": least}


def bench_loop(d):
    proved_point(d)
    t = m.read_table(os.path.join(d, "loop.dat"), columns("", ["va1", "vn1", "vo1", "ia2"]))
    loop = m.middlebrook_loop_gain(m.complex_of(t, "va1"), m.complex_of(t, "vn1"), m.complex_of(t, "ia2"))
    fc, pm = m.crossover(t["scale"], loop)
    out = {"pm_deg": pm, "fc_mhz": fc / 1e6}
    beta = m.complex_of(t, "vn1") / m.complex_of(t, "vo1")
    try:
        out["f_in_mhz"] = m.minus3db_frequency(t["scale"], beta) / 1e6
    except m.MeasureError:
        print(f"note: the feedback factor stays within 3 dB up to {t['scale'][-1] / 1e6:.0f} MHz; f_in not printed")
    return out


def bench_cmloop(d):
    proved_point(d)
    t = m.read_table(os.path.join(d, "cmloop.dat"), columns("", ["va1", "vn1", "ia2"]))
    loop = m.middlebrook_loop_gain(m.complex_of(t, "va1"), m.complex_of(t, "vn1"), m.complex_of(t, "ia2"))
    fc, pm = m.crossover(t["scale"], loop)
    return {"pm_deg": pm, "f_cm_mhz": fc / 1e6}


def bench_boost(d):
    """Every loop of the run is measured on its own: a loop that cannot be measured leaves out its own figures
    (and the ratios built on them), with a note, and the others are still printed. Nothing is printed unless the
    operating points of both ranges are proved by their kicked transients."""
    proved_point(d, "op_hi", "kick_hi")
    proved_point(d, "op_lo", "kick_lo")
    names = (columns("hi_", ["va", "vn", "vo", "ia"]) + columns("lo_", ["va", "vn", "ia"])
             + columns("bp_", ["va", "vn", "ia"]) + columns("bn_", ["va", "vn", "ia"])
             + columns("pc_", ["va", "vn", "ia"]) + columns("nc_", ["va", "vn", "ia"]))
    t = m.read_table(os.path.join(d, "boost.dat"), names)
    f = t["scale"]
    got = {}

    def attempt(key, fn):
        try:
            got[key] = fn()
        except m.MeasureError as err:
            print(f"note: {key} not measured: {err}")

    attempt("hi", lambda: m.crossover(f, middlebrook_from(t, "hi_")))
    attempt("lo", lambda: m.crossover(f, middlebrook_from(t, "lo_")))
    attempt("p2", lambda: m.open_loop(f, m.complex_of(t, "hi_vo") / m.complex_of(t, "hi_va"))[2])
    for key in ("bp", "bn", "pc", "nc"):
        attempt(key, lambda key=key: m.crossover(f, middlebrook_from(t, key + "_")))
    out = {}
    if "hi" in got:
        out["fc_hi_mhz"] = got["hi"][0] / 1e6
    if "lo" in got:
        out["fc_lo_mhz"] = got["lo"][0] / 1e6
    if "p2" in got:
        out["p2_mhz"] = got["p2"] / 1e6
    for key, side in (("bp", "p"), ("bn", "n")):
        if key in got:
            ugf, pm = got[key]
            out[f"pm_{side}_deg"] = pm
            out[f"ugf_{side}_mhz"] = ugf / 1e6
            if "hi" in got and "lo" in got:
                out[f"ugf_fc_{side}"] = ugf / max(got["hi"][0], got["lo"][0])
            if "p2" in got:
                out[f"p2_ugf_{side}"] = got["p2"] / ugf
    for key, side in (("pc", "p"), ("nc", "n")):
        if key in got:
            out[f"cmpm_{side}_deg"] = got[key][1]
            out[f"cm_ugf_{side}_mhz"] = got[key][0] / 1e6
    if not out:
        raise m.MeasureError("no loop of the run could be measured")
    return out


def bench_noise(d):
    proved_point(d)
    t = m.read_table(os.path.join(d, "noise.dat"), ["vn"])
    return {"vn_100k_nv": m.density_at(t["scale"], t["vn"], 100e3) * 1e9}


SUPPLY_WINDOW = (2e-6, 3e-6)   # s: idle, well after the last kick


def bench_supply(d):
    """idd_ma: the mean of the VDD source's current over the idle window, once the kicked transient around it has
    returned to the deck's operating point, which must be the working point at code 512."""
    proved_point(d)
    t = m.read_table(os.path.join(d, "supply.dat"), ["idd"])
    if t["scale"][-1] < SUPPLY_WINDOW[1] * (1 - 1e-6):
        raise m.MeasureError(f"the run stops at {t['scale'][-1]:.3g} s, before the idle window ends")
    idd = m.window_mean(t["scale"], t["idd"], *SUPPLY_WINDOW)
    if not idd > 0:
        raise m.MeasureError(f"the supply current {idd:.3g} A is not positive")
    return {"idd_ma": idd * 1e3}


def read_finals(path):
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    with open(path) as fh:
        words = fh.read().split()
    try:
        vals = [float(w) for w in words]
    except ValueError:
        raise m.MeasureError(f"{path}: unparsed final values") from None
    if len(vals) != 2:
        raise m.MeasureError(f"{path}: expected two final values")
    return vals


def bench_settle(d, vdd=None):
    t = m.read_table(os.path.join(d, "settle.dat"), ["vod", "d9"])
    v_hi, v_lo = read_finals(os.path.join(d, "settle_final.txt"))
    if not v_hi > v_lo:
        raise m.MeasureError("code 1023 does not sit above code 0: polarity is wrong")
    time, vod, d9 = t["scale"], t["vod"], t["d9"]
    vdd = float(os.environ.get("SIGNOFF_VDD", "0")) if vdd is None else vdd
    if not vdd > 0:
        raise m.MeasureError("SIGNOFF_VDD is not set")
    t_rise = m.edge_time(time, d9, vdd / 2, rising=True)
    t_fall = m.edge_time(time, d9, vdd / 2, rising=False, after=t_rise)
    rise = m.settling_time(time, vod, t_rise, t_fall, v_hi, SETTLE_TOL)
    fall = m.settling_time(time, vod, t_fall, time[-1], v_lo, SETTLE_TOL)
    # each final is a DC point: the step itself is the kick, and every probed net must end its hold there
    full = m.read_table(os.path.join(d, "settle.dat"), KICK_NETS)
    for name, t_end in (("settle_op1023.dat", t_fall - 5e-9), ("settle_op0.dat", time[-1])):
        op = m.read_point(os.path.join(d, name), KICK_NETS)
        held_point(sat_path(d, name), op)
        for n in KICK_NETS:
            v_end = float(m.np.interp(t_end, time, full[n]))
            if abs(v_end - op[n]) > KICK_WINDOW[n]:
                raise m.MeasureError(f"not the working point: {n} ends its hold {abs(v_end - op[n]) * 1e3:.3g} mV "
                                     f"from the DC point of {name}")
    return [("t_settle_ns", rise * 1e9), ("t_settle_ns", fall * 1e9)]


GLITCH_CODES = "benches/glitch.codes"
# A hold's final is the mean of vod over its last FINAL_SPAN. It must lie within FINAL_WINDOW of its code's DC point:
# a transient operating point sits up to about 120 uV from where the circuit settles, while a hold that settles onto
# another level by half the 0.8 mV settling band or more is not at that code's working point.
FINAL_SPAN = 0.5e-6
FINAL_WINDOW = 0.4e-3


def glitch_edges(d, vdd, codes_path=GLITCH_CODES):
    """Each carry of the glitch run (a step of one code in benches/glitch.codes): its edge (the carry bit crossing
    VDD/2), its final (the level its hold settles to), and the area and peak of |vod - final| over the whole hold.
    The run's first hold must start at the first code's DC point and return to it after its kicks; each final must
    agree with its code's DC point, which must be held (held_point), and each hold's end must find every probed net
    at that point."""
    steps = read_codes(codes_path)
    t = m.read_table(os.path.join(d, "glitch.dat"), KICK_NETS)
    time = t["scale"]
    starts = list(m.np.cumsum([0.0] + [h for _, _, h in steps]))
    carries = [k for k in range(1, len(steps)) if abs(steps[k][0] - steps[k - 1][0]) == 1]
    if not carries:
        raise m.MeasureError(f"{codes_path}: no step of one code")
    bit_of = {k: (steps[k][0] ^ steps[k - 1][0]).bit_length() - 1 for k in carries}
    bits = m.read_table(os.path.join(d, "glitch_bits.dat"), sorted({f"d{b}" for b in bit_of.values()}))
    if bits["scale"].shape != time.shape or m.np.any(bits["scale"] != time):
        raise m.MeasureError("glitch_bits.dat and glitch.dat are not on the same time points")
    if time[-1] < starts[-1] * (1 - 1e-6):
        raise m.MeasureError(f"the run stops at {time[-1]:.4g} s, before its last hold ends at {starts[-1]:.4g} s")
    op = {}

    def dc_point(code):
        if code not in op:
            name = f"glitch_op{code}.dat"
            op[code] = m.read_point(os.path.join(d, name), KICK_NETS)
            held_point(sat_path(d, name), op[code])
        return op[code]

    # the first hold, kicked, proves the point that the run starts from
    first = dc_point(steps[0][0])
    hold = time < starts[1] - 5e-9
    if m.np.count_nonzero(hold) < 2:
        raise m.MeasureError("the first hold holds no samples")
    for n in KICK_NETS:
        if abs(t[n][0] - first[n]) > KICK_WINDOW[n]:
            raise m.MeasureError(f"the run does not start at the DC point of code {steps[0][0]} ({n} {t[n][0]:.4g} V "
                                 f"against {first[n]:.4g} V)")
    m.check_working_point({n: v[hold] for n, v in t.items()}, KICK_NETS, KICK_WINDOW)
    edges = []
    for k in carries:
        prev, code = steps[k - 1][0], steps[k][0]
        dc_point(prev)
        dc_point(code)
        if not (op[code]["vod"] - op[prev]["vod"]) * (code - prev) > 0:
            raise m.MeasureError(f"code {max(code, prev)} does not sit above code {min(code, prev)}: polarity is wrong")
        b = bit_of[k]
        rising = bool((code >> b) & 1)
        t0 = m.edge_time(time, bits[f"d{b}"], vdd / 2, rising=rising, after=starts[k] - 50e-9)
        t1 = starts[k + 1] if k + 1 < len(steps) else time[-1]
        if not t0 < t1 - FINAL_SPAN:
            raise m.MeasureError(f"the carry {prev} -> {code} has no edge of d{b} before its hold's last "
                                 f"{FINAL_SPAN * 1e6:g} us")
        t_check = t1 - 5e-9 if k + 1 < len(steps) else t1
        final = m.window_mean(time, t["vod"], t_check - FINAL_SPAN, t_check)
        if not abs(final - op[code]["vod"]) <= FINAL_WINDOW:
            raise m.MeasureError(f"not the working point: the hold of code {code} settles "
                                 f"{(final - op[code]['vod']) * 1e3:.3g} mV from its DC point (window "
                                 f"{FINAL_WINDOW * 1e3:g} mV)")
        area, peak = m.glitch(time, t["vod"], t0, t1, final)
        for n in KICK_NETS:
            v_end = float(m.np.interp(t_check, time, t[n]))
            if abs(v_end - op[code][n]) > KICK_WINDOW[n]:
                raise m.MeasureError(f"not the working point: {n} ends its hold {abs(v_end - op[code][n]) * 1e3:.3g} "
                                     f"mV from the DC point of code {code}")
        edges.append({"from": prev, "to": code, "t0": t0, "final": final, "dc": op[code]["vod"],
                      "impulse_nvs": area * 1e9, "peak_mv": peak * 1e3})
    return edges, t


def bench_glitch(d, vdd=None, codes_path=GLITCH_CODES):
    """Worst impulse (nV s) and peak (mV) over every carry of the run, and each carry's own."""
    vdd = float(os.environ.get("SIGNOFF_VDD", "0")) if vdd is None else vdd
    if not vdd > 0:
        raise m.MeasureError("SIGNOFF_VDD is not set")
    edges, _ = glitch_edges(d, vdd, codes_path)
    out = [("impulse_nvs", max(e["impulse_nvs"] for e in edges)), ("peak_mv", max(e["peak_mv"] for e in edges))]
    for e in edges:
        out += [(f"impulse_{e['from']}_{e['to']}_nvs", e["impulse_nvs"]), (f"peak_{e['from']}_{e['to']}_mv", e["peak_mv"])]
    return out


def read_codes(path):
    steps = []
    with open(path) as fh:
        for line in fh:
            line = line.split("#")[0].strip()
            if line:
                code, rng, hold = line.split()
                steps.append((int(code), int(rng), float(hold) * 1e-6))
    if not steps:
        raise m.MeasureError(f"{path}: no steps")
    return steps


def sequence_values(d, name, codes_path):
    """{range: {code: OUTP-OUTN sampled 10 ns before the end of its hold}}; repeated codes must agree in
    their first sample only (the first time each code is held in a range is the one judged)."""
    t = m.read_table(os.path.join(d, f"{name}.dat"), ["vod"])
    steps = read_codes(codes_path)
    time, vod = t["scale"], t["vod"]
    t_end = 0.0
    out = {0: {}, 1: {}}
    for code, rng, hold in steps:
        t_end += hold
        ts = t_end - 10e-9
        if ts > time[-1]:
            raise m.MeasureError(f"{name}: the run stops before the step ending at {t_end:.3g} s")
        out[rng].setdefault(code, float(m.np.interp(ts, time, vod)))
    return out


def bench_func(d, name="func", codes_path="benches/func.codes"):
    vals = sequence_values(d, name, codes_path)
    devs = []
    spans = {}
    for rng in (1, 0):
        if not vals[rng]:
            continue
        dev, span, _ = m.endpoint_deviation_lsb(vals[rng])
        spans[rng] = span
        devs.extend(dev.values())
    if not devs:
        raise m.MeasureError(f"{name}: no codes")
    if 0 not in spans or 1 not in spans:
        raise m.MeasureError(f"{name} needs codes 0 and 1023 in both ranges")
    # each range is judged against its own endpoint line, so only its span shows which range it ran in
    return [("max_dev_lsb", abs(m.worst(devs))), ("fs_hi_v", spans[1]), ("fs_lo_v", spans[0])]


def bench_func_typ(d):
    return bench_func(d, "func_typ", "benches/func_typ.codes")


BENCHES = {"glitch": bench_glitch, "offset": bench_offset, "ratio": bench_ratio, "headroom": bench_headroom, "openloop": bench_openloop, "loop": bench_loop, "cmloop": bench_cmloop, "boost": bench_boost,
           "noise": bench_noise, "supply": bench_supply, "settle": bench_settle, "func": bench_func, "func_typ": bench_func_typ}


def main(argv):
    if len(argv) < 2 or argv[1] not in BENCHES:
        print(f"usage: post.py {{{','.join(BENCHES)}}} [RUN_DIR]", file=sys.stderr)
        return 2
    d = argv[2] if len(argv) > 2 else os.environ.get("SIGNOFF_DIR", "")
    if not d or not os.path.isdir(d):
        print("post.py: no run folder (give RUN_DIR or set SIGNOFF_DIR)", file=sys.stderr)
        return 2
    try:
        figs = BENCHES[argv[1]](d)
    except m.MeasureError as err:
        print(f"post.py {argv[1]}: cannot measure: {err}", file=sys.stderr)
        return 1
    log = os.path.join(d, "run.log")
    if os.path.isfile(log) and "Transient op started" in open(log, errors="replace").read():
        print("note: an operating point of this run was found by ngspice's transient op (gmin and source stepping "
              "failed); the kicked transients show whether each is the working point")
    items = figs.items() if isinstance(figs, dict) else figs
    for name, value in items:
        if not math.isfinite(value):
            print(f"post.py {argv[1]}: {name} is not finite", file=sys.stderr)
            return 1
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
