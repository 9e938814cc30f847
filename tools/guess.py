import hashlib
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import startup  # noqa: E402
sys.path.insert(0, os.path.join(ROOT, "model"))
import model_bench  # noqa: E402

COMMON = os.path.join(ROOT, "benches", "common")
OUT = os.path.join(COMMON, "guess.sp")
WORK = os.path.join(ROOT, "build", "guess")
CORNERS = os.path.join(ROOT, "signoff", "corners.toml")
# what the DC points depend on; each generated file records their digest, and --check compares it
SOURCES = ["xschem/r2r_ladder.sch", "xschem/fb_network.sch", "xschem/ota_main.sch", "xschem/booster_p.sch",
           "xschem/booster_n.sch", "xschem/cmfb_main.sch", "xschem/bias_casc.sch", "spice/amp.spice",
           "spice/pomelo_core.spice", "signoff/corners.toml", "benches/common/leaves.sp",
           "benches/common/buffers.sp", "benches/common/code_dc.sp", "benches/common/supplies.sp", "tools/guess.py"]

# codes at which the DC solution is found; the guess is piecewise linear in code between them
CODES = (0, 256, 512, 768, 1023)
# supply ramp, first hold (start-up), then each later code's hold (us)
RAMP_US = 1.0
FIRST_HOLD_US = 4.0
HOLD_US = 2.0
# corner distance: temperature and supply scaled by the span of the locked corners
TEMP_SCALE = 165.0
VDD_SCALE = 0.18
# the transient's end of a hold must lie this close to the DC point that Newton finds from it (V)
TRAN_TOL = 20e-3

# The nets of the guess, as named in a deck on pomelo_core (instance xdac): every amp_core net, the stage-1 outputs,
# cmfb_main's diode nodes DA and DB, the ladders' outputs and the network's taps, and the logic levels (below).
# Without DA and DB, which start at 0 V otherwise, Newton fails even from the exact levels of the rest (tt, code 0,
# low range; ff_cold). The extracted netlists of the drawn cells name these nets as their schematics do.
AMP_NETS = (["xdac.xamp.xcore.xota.x1", "xdac.xamp.xcore.xota.x2", "xdac.xamp.xcore.xcm.da", "xdac.xamp.xcore.xcm.db"]
            + ["xdac.xamp.xcore." + n for n in ("bps1", "bps2", "bns1", "bns2", "cmc1", "cmc2", "vbn", "vbnc", "vbp",
                                                "vbpc", "vrefbp", "vrefbn")]
            + ["xdac.xamp." + n for n in ("bpg1", "bpg2", "bng1", "bng2", "bpcm", "bncm")]
            + ["outp", "outn", "xdac.gp", "xdac.gn"])
DAC_NETS = AMP_NETS + ["xdac.lp", "xdac.ln"] + ["xdac.xfb." + n for n in ("tp", "bp", "tn", "bn")]


def role(net):
    """The short name of a net in the guess's functions."""
    for prefix in ("xdac.xamp.xcore.", "xdac.xamp.", "xdac."):
        if net.startswith(prefix):
            net = net[len(prefix):]
            break
    return net.replace(".", "_")


def loop_net(net):
    """The net in a deck built by loop_build.sp, where amp_core is xamp and each loop is cut at the top level."""
    special = {"outp": "aoutp", "outn": "aoutn", "xdac.xamp.bpcm": "bpcmi", "xdac.xamp.bncm": "bncmi"}
    if net in special:
        return special[net]
    for prefix, new in (("xdac.xamp.xcore.", "xamp."), ("xdac.xamp.", ""), ("xdac.", "")):
        if net.startswith(prefix):
            return new + net[len(prefix):]
    return net


def alone_net(net):
    """The net in the model's amplifier-alone deck (amp as xamp), or None where the deck has no such net."""
    if net in ("outp", "outn"):
        return net
    if net in ("xdac.gp", "xdac.gn"):
        return {"xdac.gp": "inp", "xdac.gn": "inn"}[net]
    if net.startswith("xdac.xamp."):
        return "xamp." + net[len("xdac."):].split(".", 1)[1]
    return None


NETS = {role(n): n for n in DAC_NETS}
ALONE = {role(n): alone_net(n) for n in AMP_NETS}


def logic_nets(family):
    """(net, expression) of every logic level of a deck of the family, from the parameters code and rhi: the
    buffers' outputs, each ladder's three inverters per bit (D, d1 = not D, dt = D, db = not D) and the network's
    range inverters."""
    top = {"core": "xdac.", "loop": ""}[family]
    out = [(f"d{k}", f"vdd*guess_bit(code, {k})") for k in range(10)] + [("range_hi", "vdd*rhi")]
    for ladder in ("xlp", "xln"):
        for k in range(10):
            out += [(f"{top}{ladder}.d1_{k}", f"vdd*(1 - guess_bit(code, {k}))"),
                    (f"{top}{ladder}.dt{k}", f"vdd*guess_bit(code, {k})"),
                    (f"{top}{ladder}.db{k}", f"vdd*(1 - guess_bit(code, {k}))")]
    return out + [(f"{top}xfb.rh", "vdd*rhi"), (f"{top}xfb.rhb", "vdd*(1 - rhi)")]


DAC = """{leaves}.include {root}/spice/amp.spice
.include {root}/spice/pomelo_core.spice
.include {buf}
.include {root}/benches/common/buffers.sp
{supplies}xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
"""

# the model's amplifier-alone step deck at its first level
AMP = """{leaves}.include {root}/spice/amp.spice
{supplies}vsp SP 0 0.6
vsn SN 0 1.4
""" + model_bench.AMP_ALONE

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""


def leaves():
    """The benches' leaf netlists, with $ROOT (which signoff fills in for decks) set to the project's root."""
    with open(os.path.join(ROOT, "benches", "common", "leaves.sp")) as fh:
        return fh.read().replace("$ROOT", ROOT)


def supplies(vdd_line):
    """The benches' supplies, references and bias, with the supply source's line given."""
    with open(os.path.join(ROOT, "benches", "common", "supplies.sp")) as fh:
        text = fh.read()
    if not re.search(r"^vdd VDD 0 \{vdd\}$", text, re.M):
        raise m.MeasureError("benches/common/supplies.sp has no line 'vdd VDD 0 {vdd}' to ramp")
    return re.sub(r"^vdd VDD 0 \{vdd\}$", vdd_line, text, flags=re.M)


def digest(root=ROOT):
    h = hashlib.sha256()
    for name in SOURCES:
        with open(os.path.join(root, name), "rb") as fh:
            h.update(name.encode() + b"\0" + fh.read() + b"\0")
    return h.hexdigest()[:16]


def stale(path=OUT, root=ROOT):
    """None when the include at path was generated from the sources as they stand, else the reason."""
    try:
        with open(path) as fh:
            head = fh.read(2000)
    except OSError:
        return f"no {os.path.relpath(path, root)}"
    found = re.search(r"^\* sources ([0-9a-f]{16})$", head, re.M)
    if not found:
        return f"{os.path.relpath(path, root)} records no sources"
    if found.group(1) != digest(root):
        return f"{os.path.relpath(path, root)} was generated from other sources"
    return None


def read_corners(path=CORNERS):
    with open(path, "rb") as fh:
        table = tomllib.load(fh)
    corners = table.get("corner")
    if not corners:
        raise m.MeasureError(f"{path}: no [[corner]]")
    for c in corners:
        missing = [k for k in ("name", "process", "vdd", "temp") if k not in c]
        if missing:
            raise m.MeasureError(f"{path}: corner {c.get('name', '?')} has no {missing[0]}")
    return corners


def model_lines(corner):
    """The kit's model cards for a corner: the process section of sky130.lib.spice with its passives moved to the
    corner's res and cap (the kit pairs its passive corners with typical transistors only)."""
    lib = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    with open(lib) as fh:
        found = re.search(rf"^\.lib {corner['process']}[ \t]*$(.*?)^\.endl", fh.read(), re.S | re.M)
    if not found:
        raise m.MeasureError(f"no section {corner['process']} in {lib}")
    lines = []
    for line in found.group(1).splitlines():
        if line.startswith(".include "):
            lines.append(f".include {os.path.join(os.path.dirname(lib), line.split()[1])}")
        elif line.startswith("."):
            lines.append(line)
    text = "\n".join(lines)
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if res != "typ":
        text = text.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
        text = text.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
    return text + f"\n.temp {corner['temp']}\n.param vdd={corner['vdd']}\n"


def bits_pwl(codes):
    """PWL sources of the buffers' inputs: zero, up with the supply, then each code held in turn."""
    times = hold_ends(codes)[:-1]
    lines = []
    for k in range(10):
        levels = [(c >> k) & 1 for c in codes]
        pts = [(0.0, 0), (RAMP_US, levels[0])]
        for t, a, b in zip(times, levels, levels[1:]):
            if a != b:
                pts += [(t, a), (t + 1e-3, b)]
        lines.append(f"vdi{k} DI{k} 0 pwl(" + " ".join(f"{t:.4f}u {{vdd*{v}}}" for t, v in pts) + ")")
    return "\n".join(lines) + "\n"


def hold_ends(codes):
    """End of each code's hold (us)."""
    return [RAMP_US + FIRST_HOLD_US + HOLD_US * k for k in range(len(codes))]


def circuit(buf, vdd_line, amp):
    return (AMP if amp else DAC).format(root=ROOT, buf=buf, leaves=leaves(), supplies=supplies(vdd_line))


def deck_nets(amp):
    """{role: net} of a generator deck: the DAC's, or the amplifier-alone deck's."""
    return {r: n for r, n in ALONE.items() if n} if amp else NETS


def probes(nets):
    return "".join(f"let {r} = v({n})\n" for r, n in nets.items()), " ".join(nets)


def tran_deck(corner, rng, codes, buf, amp=False):
    name = "amplifier alone" if amp else f"range_hi {rng}, codes {' '.join(map(str, codes))}"
    nets = deck_nets(amp)
    out = [f"* pomelo-dac starting guess, {corner['name']}, {name}: supply ramp (written by tools/guess.py)",
           model_lines(corner), circuit(buf, f"vdd VDD 0 pwl(0 0 {RAMP_US}u {{vdd}})", amp)]
    if not amp:
        out.append(bits_pwl(codes))
        out.append(f"vdir DIR 0 pwl(0 0 {RAMP_US}u {{vdd*{rng}}})\n")
    out.append(".save " + " ".join(f"v({n})" for n in nets.values()) + "\n")
    lets, names = probes(nets)
    out.append(CONTROL_HEAD + f"tran 2n {hold_ends(codes)[-1]:.4f}u 0 20n\n" + lets + f"wrdata tran.dat {names}\n"
               ".endc\n.end\n")
    return "\n".join(out)


def op_deck(corner, rng, starts, buf, amp=False):
    """Operating points, each from the transient's state at its code as .nodeset on every net of the guess, the
    logic levels included, as the benches will set them."""
    nets = deck_nets(amp)
    out = [f"* pomelo-dac starting guess, {corner['name']}, operating points (written by tools/guess.py)",
           model_lines(corner), circuit(buf, "vdd VDD 0 {vdd}", amp)]
    if not amp:
        out.append(f".include {ROOT}/benches/common/code_dc.sp\n.param code=0 rhi={rng}\n{BIT_FUNC}\n")
        out += [f".nodeset v({n})={{{e}}}" for n, e in logic_nets("core")]
    out.append(".param " + " ".join(f"g_{r}=0" for r in nets) + "\n")
    out += [f".nodeset v({n})={{g_{r}}}" for r, n in nets.items()]
    out.append(".save " + " ".join(f"v({n})" for n in nets.values()) + "\n")
    lets, names = probes(nets)
    ctl = [CONTROL_HEAD]
    for code, start in starts.items():
        ctl.append("" if amp else f"alterparam code={code}\n")
        ctl += [f"alterparam g_{r}={start[r]:.6f}\n" for r in nets]
        ctl += ["reset\nop\n", lets, f"wrdata op_{code}.dat {names}\n"]
    out.append("".join(ctl) + ".endc\n.end\n")
    return "\n".join(out)


def ngspice_env(folder):
    """The environment of an ngspice run with the start-up file that every bench run has: one thread, and the
    HSPICE compatibility that the kit's models are written for, without which the DC points move by tens of mV."""
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, ".spiceinit"), "w") as fh:
        fh.write("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    return dict(os.environ, SPICE_USERINIT_DIR=folder)


def run(folder, name, text):
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, name + ".sp"), "w") as fh:
        fh.write(text)
    with open(os.path.join(folder, name + ".log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                           env=ngspice_env(WORK))
    with open(os.path.join(folder, name + ".log")) as fh:
        text = fh.read()
    if r.returncode != 0 or re.search(r"^\s*(Error|ERROR)\b", text, re.M):
        raise m.MeasureError(f"ngspice failed in {folder} ({name}.log)")
    # ngspice only warns about a nodeset on a net that a cell no longer has, and the benches would lose that net
    if "Nodeset on non-existent node" in text:
        raise m.MeasureError(f"a net of the guess does not exist ({folder}/{name}.log)")
    return text


def states_at(table, ends_us, nets):
    """{k: {role: value}} of the transient at the end of each hold (the last sample not after it)."""
    out = {}
    for k, t_end in enumerate(ends_us):
        i = int(m.np.searchsorted(table["scale"], t_end * 1e-6 * (1 + 1e-9), side="right")) - 1
        if i < 0 or table["scale"][-1] < t_end * 1e-6 * (1 - 1e-6):
            raise m.MeasureError(f"the transient does not reach {t_end} us")
        out[k] = {r: float(table[r][i]) for r in nets}
    return out


def solve(corner, rng, buf, amp=False):
    """{code: {role: DC value}} at one corner and range (the amplifier alone: {0: ...}), with the number of
    operating points for which ngspice fell back to its transient operating point."""
    codes = [0] if amp else list(CODES)
    nets = deck_nets(amp)
    folder = os.path.join(WORK, corner["name"], "amp" if amp else f"r{rng}")
    run(folder, "tran", tran_deck(corner, rng, codes, buf, amp))
    table = m.read_table(os.path.join(folder, "tran.dat"), list(nets))
    starts = dict(zip(codes, states_at(table, hold_ends(codes), nets).values()))
    log = run(folder, "op", op_deck(corner, rng, starts, buf, amp))
    points = {c: m.read_point(os.path.join(folder, f"op_{c}.dat"), list(nets)) for c in codes}
    for c in codes:
        check_near(points[c], starts[c], f"{corner['name']} {os.path.basename(folder)} code {c}")
    return points, log.count("Transient op started")


def check_near(point, start, what):
    """Raise unless the DC point lies within TRAN_TOL of the transient's state it started from: Newton may have left
    for another solution, or the hold was too short."""
    far = max(start, key=lambda r: abs(point[r] - start[r]))
    if abs(point[far] - start[far]) > TRAN_TOL:
        raise m.MeasureError(f"{what}: the DC point lies {abs(point[far] - start[far]) * 1e3:.3g} mV from the "
                             f"transient's end at {far}")


def offset(value):
    return f"- {value:g}" if value >= 0 else f"+ {-value:g}"


def weights(corners):
    """Parameter lines that pick the nearest locked corner in (temperature, supply); ties go to the earlier one."""
    lines = []
    for c in corners:
        lines.append(f".param guess_d_{c['name']}={{pow((guess_temp {offset(c['temp'])})/{TEMP_SCALE:g}, 2)"
                     f" + pow((vdd {offset(c['vdd'])})/{VDD_SCALE:g}, 2)}}")
    for i, c in enumerate(corners):
        conds = [f"guess_d_{c['name']} < guess_d_{o['name']}" for o in corners[:i]]
        conds += [f"guess_d_{c['name']} <= guess_d_{o['name']}" for o in corners[i + 1:]]
        lines.append(f".param guess_w_{c['name']}={{" + " &&\n+ ".join(conds or ["1"]) + " ? 1 : 0}")
    return lines


def line_func():
    """.func guess_line(c, y0, ...): piecewise linear in c through (CODES[k], yk), in min and max only, since ngspice
    does not expand a .func call inside a conditional."""
    args = ", ".join(f"y{k}" for k in range(len(CODES)))
    terms = ["y0"]
    for k in range(1, len(CODES)):
        lo, span = CODES[k - 1], CODES[k] - CODES[k - 1]
        seg = f"min(c, {span})" if lo == 0 else f"min(max(c - {lo}, 0), {span})"
        terms.append(f"(y{k} - y{k - 1})*{seg}/{span}")
    rows = [" + ".join(terms[i:i + 3]) for i in range(0, len(terms), 3)]
    return f".func guess_line(c, {args}) {{" + "\n+ + ".join(rows) + "}"


def line_call(values):
    return "guess_line(c, " + ", ".join(f"{v:.4f}" for v in values) + ")"


BIT_FUNC = ".func guess_bit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}"

GENERATED = "* GENERATED by tools/guess.py (`make guesses`): edit the generator, not this file"


def include_text(corners, dac, amp, sources):
    """guess.sp. dac: {corner: {rng: {code: {role: v}}}}, amp: {corner: {role: v}}; every corner, range, code and
    net must be there."""
    names = [c["name"] for c in corners]
    alone = [r for r, n in ALONE.items() if n]
    for n in names:
        tables = [dac.get(n, {}).get(rng, {}).get(c, {}) for rng in (1, 0) for c in CODES]
        if any(r not in t for t in tables for r in NETS) or any(r not in amp.get(n, {}) for r in alone):
            raise m.MeasureError(f"the DC points of corner {n} are incomplete")
    out = [GENERATED,
           "* DC levels of the amplifier's nets at each locked corner, from the schematic cells: a supply ramp, then",
           f"* Newton from its end, at codes {' '.join(map(str, CODES))} in both ranges. A deck takes the nearest "
           "corner in",
           "* temperature and supply, and a line in code between those codes.",
           f"* sources {sources}",
           ".param guess_temp=27",
           "* ngspice knows the temperature only inside .control; a reset re-evaluates the parameters below",
           ".control",
           "alterparam guess_temp = $temp",
           "reset",
           ".endc"]
    out += weights(corners)
    out.append(BIT_FUNC)
    out.append("* amplifier alone, the model's step deck at its first level")
    for r in alone:
        out.append(f".param guess_amp_{r}={{" + " + ".join(f"guess_w_{n}*{amp[n][r]:.4f}" for n in names) + "}")
    out.append("* the DAC, of code c and range_hi h")
    out.append(line_func())
    for r in NETS:
        parts = [f"guess_w_{n}*(h*{line_call([dac[n][1][c][r] for c in CODES])}\n"
                 f"+ + (1 - h)*{line_call([dac[n][0][c][r] for c in CODES])})" for n in names]
        out.append(f".func guess_{r}(c, h) {{" + "\n+ + ".join(parts) + "}")
    return "\n".join(out) + "\n"


NODESET_HEADS = {
    "core": "* starting guess for decks on pomelo_core, at the deck's corner, code and range_hi (parameters code and rhi)",
    "loop": "* starting guess for decks built by loop_build.sp, at the deck's corner, code and range_hi (parameters code "
            "and rhi)",
    "amp": "* starting guess for the model's amplifier-alone step deck, at the deck's corner",
}


def nodeset_text(family, sources):
    """nodeset_core.sp, nodeset_loop.sp or nodeset_amp.sp: the guess on each net as that family of decks names it."""
    out = [GENERATED, NODESET_HEADS[family], f"* sources {sources}", ".include guess.sp"]
    if family == "amp":
        out += [f".nodeset v({n})={{guess_amp_{r}}}" for r, n in ALONE.items() if n]
    else:
        name = (lambda n: n) if family == "core" else loop_net
        out += [f".nodeset v({name(n)})={{guess_{r}(code, rhi)}}" for r, n in NETS.items()]
        out += [f".nodeset v({n})={{{e}}}" for n, e in logic_nets(family)]
    return "\n".join(out) + "\n"


def outputs(corners, dac, amp, sources):
    """{path: text} of every generated include."""
    out = {OUT: include_text(corners, dac, amp, sources)}
    for family in NODESET_HEADS:
        out[os.path.join(COMMON, f"nodeset_{family}.sp")] = nodeset_text(family, sources)
    return out


def main(argv):
    if "--check" in argv:
        reasons = [r for r in (stale(p) for p in [OUT] + [os.path.join(COMMON, f"nodeset_{f}.sp")
                                                          for f in NODESET_HEADS]) if r]
        if reasons:
            print(f"stale starting guess (run make guesses): {'; '.join(reasons)}")
            return 1
        return 0
    dac, amp = {}, {}
    try:
        corners = read_corners()
        os.makedirs(WORK, exist_ok=True)
        buf = startup.kit_buffer(WORK)
        jobs = [(c, rng, False) for c in corners for rng in (1, 0)] + [(c, 0, True) for c in corners]
        with ThreadPoolExecutor(max_workers=2) as pool:
            results = list(pool.map(lambda j: solve(j[0], j[1], buf, j[2]), jobs))
        for (c, rng, alone), (points, fell) in zip(jobs, results):
            if fell:
                print(f"note: {c['name']} {'amplifier alone' if alone else f'range_hi {rng}'}: {fell} operating "
                      "points fell back to the transient one")
            if alone:
                amp[c["name"]] = points[0]
            else:
                dac.setdefault(c["name"], {})[rng] = points
        texts = outputs(corners, dac, amp, digest())
    except (m.MeasureError, OSError) as err:
        print(f"guess: {err}", file=sys.stderr)
        return 1
    for path, text in texts.items():
        with open(path, "w") as fh:
            fh.write(text)
        print(f"wrote {os.path.relpath(path, ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
