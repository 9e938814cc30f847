"""pomelo-dac startup bench (a signoff command bench; one run per corner).

Design review R4: a latch with both outputs at a rail is a stable state, and on a supply ramp whether it is reached is
a race, so a single ramp can pass while the latch exists. This bench therefore runs, in each range, at code 512:
  ramp                 VDD ramps 0 -> vdd in 1 us (references and IBIAS present);
  and restarts from forced states, VDD steady: the transient's initial operating point holds the named nets at a
  rail (.ic), then releases them at t = 0:
  bp_low, bp_high      both booster_p outputs (the PMOS cascode gates) at VSS / at VDD
  bn_low, bn_high      both booster_n outputs (the NMOS cascode gates) at VSS / at VDD
  x_low, x_high        both stage-1 outputs of ota_main at VSS / at VDD
  out_low, out_high    both main outputs at VSS / at VDD
A run is valid from the moment OUTP - OUTN stays within 0.05 % of the 1.6 V span (0.8 mV) and the output common mode
within 10 mV of their values in the DC operating point of the same code and range (a deck of its own, VDD steady,
nothing forced), which must itself be a working state (output common mode within 30 mV of VCM and OUTP - OUTN within 20 mV of the ideal 0 V). Prints t_valid_us (the
worst case) and t_valid_us_CASE_rR for each case. A case still invalid at the end of its 12 us run prints 12 (over the
10 us limit). The whole DAC is built from the leaf cells here ($SIGNOFF_NETLIST) so that these nets are reachable.
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

T_STOP_US = 12.0
VCM = 0.9
# Stage-1 outputs of ota_main (net names in its schematic).
X_NETS = ("xamp.xota.X1", "xamp.xota.X2")

CASES = {
    "ramp": None,
    "bp_low": ({"BPG1": 0, "BPG2": 0}),
    "bp_high": ({"BPG1": "vdd", "BPG2": "vdd"}),
    "bn_low": ({"BNG1": 0, "BNG2": 0}),
    "bn_high": ({"BNG1": "vdd", "BNG2": "vdd"}),
    "x_low": ({X_NETS[0]: 0, X_NETS[1]: 0}),
    "x_high": ({X_NETS[0]: "vdd", X_NETS[1]: "vdd"}),
    "out_low": ({"OUTP": 0, "OUTN": 0}),
    "out_high": ({"OUTP": "vdd", "OUTN": "vdd"}),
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
vcm_src VCM 0 0.9
ibias 0 IBIAS 10u
{build}
{ic}
.save v(outp) v(outn)
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{analysis}
.endc
.end
"""

REF = """op
let vod0 = v(outp)-v(outn)
let vcm0 = (v(outp)+v(outn))/2
echo "$&vod0 $&vcm0" > ref.txt"""

TRAN = """tran 1n {stop}u 0 5n
let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
wrdata startup.dat vod vcm"""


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


def build_text():
    """The benches' common build, with $ROOT (which signoff fills in for decks) set to the project's root."""
    parts = []
    for name in BUILD:
        with open(os.path.join(ROOT, "benches", "common", name)) as fh:
            parts.append(fh.read().replace("$ROOT", ROOT))
    return "".join(parts)


def write_deck(workdir, case, rng, env, buf):
    """The deck of one case (a transient), or with case None the reference deck of the range (an operating point
    with VDD steady and nothing forced)."""
    vdd = env["vdd"]
    forced = CASES.get(case)
    if case == "ramp":
        supply = "vdd VDD 0 pwl(0 0 1u {vdd})"
    else:
        supply = "vdd VDD 0 {vdd}"
    ic = ""
    if forced:
        ic = ".ic " + " ".join(f"v({n})={vdd if v == 'vdd' else v}" for n, v in forced.items())
    analysis = REF if case is None else TRAN.format(stop=T_STOP_US)
    text = DECK.format(case=case or "reference", rng=rng, header=env["header"], netlist=env["netlist"], buf=buf,
                       supply=supply, build=build_text(), ic=ic, analysis=analysis)
    path = os.path.join(workdir, f"startup_{case or 'reference'}_r{rng}.sp")
    with open(path, "w") as fh:
        fh.write(text)
    return path


def reference(run_dir):
    """(vod, vcm) of the range's DC operating point, which must be a working state."""
    path = os.path.join(run_dir, "ref.txt")
    if not os.path.isfile(path):
        raise m.MeasureError("reference operating point missing")
    ref = open(path).read().split()
    if len(ref) != 2:
        raise m.MeasureError("reference operating point unreadable")
    vod0, vcm0 = (float(x) for x in ref)
    if abs(vcm0 - VCM) > 0.03 or abs(vod0) > 0.02:
        raise m.MeasureError(f"the DC operating point is not a working state (vod {vod0:.4f} V, cm {vcm0:.4f} V)")
    return vod0, vcm0


def t_valid(run_dir, vod0, vcm0):
    t = m.read_table(os.path.join(run_dir, "startup.dat"), ["vod", "vcm"])
    err = m.np.maximum(abs(t["vod"] - vod0) / 0.8e-3, abs(t["vcm"] - vcm0) / 10e-3)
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


def main():
    env = {k: os.environ.get("SIGNOFF_" + k.upper()) for k in ("dir", "header", "netlist", "vdd")}
    if not all(env.values()):
        print("startup: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    results = {}
    try:
        buf = kit_buffer(env["dir"])
        for rng in (1, 0):
            ref_dir = os.path.join(env["dir"], f"reference_r{rng}")
            os.makedirs(ref_dir, exist_ok=True)
            run_deck(ref_dir, write_deck(ref_dir, None, rng, env, buf))
            vod0, vcm0 = reference(ref_dir)
            for case in CASES:
                run_dir = os.path.join(env["dir"], f"{case}_r{rng}")
                os.makedirs(run_dir, exist_ok=True)
                run_deck(run_dir, write_deck(run_dir, case, rng, env, buf))
                results[(case, rng)] = t_valid(run_dir, vod0, vcm0)
    except (m.MeasureError, OSError) as err:
        print(f"startup: {err}", file=sys.stderr)
        return 1
    for (case, rng), v in results.items():
        print(f"t_valid_us_{case}_r{rng} = {v:.4g}")
    print(f"t_valid_us = {max(results.values()):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
