import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402

# a case still invalid at the end of its run prints T_STOP_US, over the 10 us limit
T_STOP_US = 12.0
# valid once vod stays within 0.05 % of the range's span of the reference point, vcm within CM_BAND of it and every
# inner net within NET_BAND. The reference is the range's operating point, proved by its own kicked transient and
# by outputs within the output_offset and output_cm_error rows, since a latch can be stable too.
SPAN = {1: post.SPAN_HIGH, 0: post.SPAN_HIGH / 2}
VOD_FRACTION = 0.05e-2
CM_BAND = 10e-3
NET_BAND = 50e-3
# a forced level this close to the net's working level is no wrong state, so the case is left out with a note
WRONG_STATE = 0.3
FORCE_TOL = 10e-3
NETS = ["vod", "vcm", "x1", "x2", "bpg1", "bpg2", "bng1", "bng2"]
# Stage-1 outputs of ota_main (net names in its schematic).
X_NETS = ("xamp.xota.X1", "xamp.xota.X2")

# A latch with both outputs at a rail is a stable state, and whether a supply ramp reaches it is a race. Each range
# therefore also restarts from forced states: a bench switch holds each named net at its rail through the operating
# point and opens within the first nanosecond. It is a switch and not an .ic because ngspice's last resort for an
# operating point, the transient one, drops the .ic (bp_low, high range, ff_cold) but keeps every source and switch.
CASES = {
    "ramp": None,
    "bp_low": ({"BPG1": 0, "BPG2": 0}),
    "bp_high": ({"BPG1": "vdd", "BPG2": "vdd"}),
    "bn_low": ({"BNG1": 0, "BNG2": 0}),
    "bn_high": ({"BNG1": "vdd", "BNG2": "vdd"}),
    "x_low": ({X_NETS[0]: 0, X_NETS[1]: 0}),
    "x_high": ({X_NETS[0]: "vdd", X_NETS[1]: "vdd"}),
    "x_pn": ({X_NETS[0]: "vdd", X_NETS[1]: 0}),
    "x_np": ({X_NETS[0]: 0, X_NETS[1]: "vdd"}),
    "out_low": ({"OUTP": 0, "OUTN": 0}),
    "out_high": ({"OUTP": "vdd", "OUTN": "vdd"}),
    "out_pn": ({"OUTP": "vdd", "OUTN": 0}),
    "out_np": ({"OUTP": 0, "OUTN": "vdd"}),
}

DECK = """* pomelo-dac startup, case {case}, range_hi {rng} (written by benches/startup.py)
.include {header}
.include {netlist}
.include {buf}
.param code=512 rhi={rng}
{supply}
vrefp_src refp_s 0 1.4
rrefp refp_s VREFP 1
crefp VREFP 0 100n
vrefn_src refn_s 0 0.6
rrefn refn_s VREFN 1
crefn VREFN 0 100n
vcm_src VCM 0 {vcm}
ibias 0 IBIAS 10u
{build}
{kicks}
{force}
.save v(outp) v(outn) v(xamp.xota.x1) v(xamp.xota.x2) v(bpg1) v(bpg2) v(bng1) v(bng2) v(xamp.vrefbp) v(xamp.vrefbn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

PROBES = """let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xamp.xota.x1)
let x2 = v(xamp.xota.x2)
let bpg1 = v(bpg1)
let bpg2 = v(bpg2)
let bng1 = v(bng1)
let bng2 = v(bng2)
"""

REF = """op
""" + PROBES + """wrdata ref.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satamp = xamp
set satfile = sat_ref
{sat_write}tran 1n 0.7u
""" + PROBES + """wrdata kick.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2"""

FORCE = """* forced nets: held through 0.01 ohm until the switches open at 0.6 ns
vfrc_on frc_on 0 pwl(0 1 1n 0)
.model frc_sw sw vt=0.5 vh=0.1 ron=0.01 roff=1e12
"""

TRAN = """tran 1n {stop}u 0 20n
""" + PROBES + """wrdata startup.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2"""


def kit_buffer(workdir):
    """A run-time copy of the kit's sky130_fd_sc_hd__buf_2 subcircuit (the benches' input buffers)."""
    src = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")
    text = open(src).read()
    mt = re.search(r"^\.subckt sky130_fd_sc_hd__buf_2 .*?^\.ends", text, re.M | re.S | re.I)
    if not mt:
        raise m.MeasureError("sky130_fd_sc_hd__buf_2 not found in the kit")
    path = os.path.join(workdir, "kit_buf_2.spice")
    with open(path, "w") as fh:
        fh.write(mt.group(0) + "\n")
    return path


BUILD = ["buffers.sp", "code_dc.sp", "loop_build.sp", "join_in.sp", "join_out.sp", "join_boost.sp"]


def build_text(guess):
    """The benches' common build, with $ROOT (which signoff fills in for decks) set to the project's root. The leaf
    netlists come from $SIGNOFF_NETLIST here, so the build's own include of them is left out; so is the starting
    guess for the DC solution unless asked for (the ramp starts from 0 V)."""
    parts = []
    for name in BUILD:
        with open(os.path.join(ROOT, "benches", "common", name)) as fh:
            text = "".join(ln for ln in fh if "leaves.sp" not in ln and (guess or "nodeset_loop.sp" not in ln))
        parts.append(text.replace("$ROOT", ROOT))
    return "".join(parts)


def write_deck(workdir, case, rng, env, buf):
    """The deck of one case (a transient), or with case None the reference deck of the range (an operating point
    with VDD steady and nothing forced)."""
    forced = CASES.get(case)
    if case == "ramp":
        supply = "vdd VDD 0 pwl(0 0 1u {vdd})"
    else:
        supply = "vdd VDD 0 {vdd}"
    force = ""
    if forced:
        force = FORCE + "".join(f"sfrc{k} {n} {'VDD' if v == 'vdd' else 0} frc_on 0 frc_sw\n"
                                for k, (n, v) in enumerate(forced.items()))
    analysis = REF.replace("{sat_write}", post.sat_write_text()) if case is None else TRAN.format(stop=T_STOP_US)
    kicks = ""
    if case is None:
        with open(os.path.join(ROOT, "benches", "common", "kick_loop.sp")) as fh:
            kicks = fh.read()
    text = DECK.format(case=case or "reference", rng=rng, header=env["header"], netlist=env["netlist"], buf=buf,
                       supply=supply, vcm=post.VCM_PIN, build=build_text(case != "ramp"), kicks=kicks, force=force,
                       analysis=analysis)
    path = os.path.join(workdir, f"startup_{case or 'reference'}_r{rng}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def reference(run_dir, config=post.CONFIG):
    """{net: value} of the range's DC operating point, proved to be the working point as every DC point of the
    benches is (post.proved_point): its kicked transient starts there and returns, the amplifier's devices are in
    saturation with the boosters' outputs at their references, and its outputs lie within the offset and output
    CM rows of config."""
    try:
        post.proved_point(run_dir, "ref.dat", "kick.dat", midscale=False)
        ref = m.read_point(os.path.join(run_dir, "ref.dat"), NETS)
        post.check_midscale(ref, config)
    except m.MeasureError as err:
        raise m.MeasureError(f"reference refused in {os.path.basename(run_dir)}: {err}") from None
    return ref


def forced_level(net, ref):
    """The working level of a forced net, from the reference."""
    key = net.lower().split(".")[-1]
    if key in ref:
        return ref[key]
    if key == "outp":
        return ref["vcm"] + ref["vod"] / 2
    if key == "outn":
        return ref["vcm"] - ref["vod"] / 2
    raise m.MeasureError(f"no reference level for the forced net {net}")


def is_wrong_state(case, ref, vdd):
    """Whether every forced net of the case starts at least WRONG_STATE from its working level."""
    return all(abs((vdd if v == "vdd" else v) - forced_level(n, ref)) >= WRONG_STATE for n, v in CASES[case].items())


def check_forced(run_dir, case, vdd):
    """Raise unless every forced net of the case starts at its rail: a case that starts at the working point would
    pass at once."""
    t = m.read_table(os.path.join(run_dir, "startup.dat"), NETS)
    start = {n: t[n][0] for n in NETS}
    for net, v in CASES[case].items():
        level, rail = forced_level(net, start), (vdd if v == "vdd" else v)
        if abs(level - rail) > FORCE_TOL:
            raise m.MeasureError(f"case {case}: {net} starts at {level:.3g} V, not at its forced {rail:g} V "
                                 f"(the operating point did not hold it)")


def vod_band(rng):
    return VOD_FRACTION * SPAN[rng]


def t_valid(run_dir, ref, rng):
    """Time (us) from which the run stays valid: vod within the range's band, vcm within CM_BAND, every inner net
    within NET_BAND."""
    t = m.read_table(os.path.join(run_dir, "startup.dat"), NETS)
    err = abs(t["vod"] - ref["vod"]) / vod_band(rng)
    err = m.np.maximum(err, abs(t["vcm"] - ref["vcm"]) / CM_BAND)
    for n in NETS[2:]:
        err = m.np.maximum(err, abs(t[n] - ref[n]) / NET_BAND)
    try:
        return m.settling_time(t["scale"], err, 0.0, t["scale"][-1], 0.0, 1.0) * 1e6
    except m.MeasureError as e:
        if "never settled" in str(e):
            print(f"startup: never valid within {T_STOP_US} us: {e}", file=sys.stderr)
            return T_STOP_US
        raise


def run_deck(run_dir, deck):
    with open(os.path.join(run_dir, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck], cwd=run_dir, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise m.MeasureError(f"ngspice failed in {run_dir}")


def main(argv):
    env = {k: os.environ.get("SIGNOFF_" + k.upper()) for k in ("dir", "header", "netlist", "vdd")}
    if not all(env.values()):
        print("startup: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    cases = argv[1].split(",") if len(argv) > 1 else list(CASES)
    unknown = [c for c in cases if c not in CASES]
    if unknown:
        print(f"startup: unknown case {unknown[0]}", file=sys.stderr)
        return 2
    results = {}
    try:
        buf = kit_buffer(env["dir"])
        for rng in (1, 0):
            ref_dir = os.path.join(env["dir"], f"reference_r{rng}")
            os.makedirs(ref_dir, exist_ok=True)
            run_deck(ref_dir, write_deck(ref_dir, None, rng, env, buf))
            ref = reference(ref_dir)
            for case in cases:
                if CASES[case] and not is_wrong_state(case, ref, float(env["vdd"])):
                    print(f"note: case {case} range {rng} left out: the forced level is within {WRONG_STATE} V of "
                          f"the working level at this corner")
                    continue
                run_dir = os.path.join(env["dir"], f"{case}_r{rng}")
                os.makedirs(run_dir, exist_ok=True)
                run_deck(run_dir, write_deck(run_dir, case, rng, env, buf))
                if CASES[case]:
                    check_forced(run_dir, case, float(env["vdd"]))
                results[(case, rng)] = t_valid(run_dir, ref, rng)
    except (m.MeasureError, OSError) as err:
        print(f"startup: {err}", file=sys.stderr)
        return 1
    for (case, rng), v in results.items():
        print(f"t_valid_us_{case}_r{rng} = {v:.4g}")
    print(f"t_valid_us = {max(results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
