import os
import resource
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "model"))
import fit  # noqa: E402
import inl_bench  # noqa: E402
import measure as m  # noqa: E402
import post  # noqa: E402
import startup  # noqa: E402

# the amplifier step's edges (s) and how close its end must come back to its operating point (V)
SLEW_EDGES = (100e-9, 1.1e-6)
SLEW_RETURN = 1e-3
# 1 kHz sine, coherent: 13 cycles in 1024 samples
SINE_HZ = 1e3
SINE_SAMPLES = 1024
SINE_CYCLES = 13
# model time steps (ns): the step's is fine enough to time the settling; the sine is sampled only once settled
STEP_NS = 0.05
SINE_STEP_NS = 0.5

CONTROL_HEAD = """.control
set num_threads=1
set wr_singlescale
set wr_vecnames
"""

PROBES_CORE = """let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xdac.xamp.xcore.xota.x1)
let x2 = v(xdac.xamp.xcore.xota.x2)
let bpg1 = v(xdac.xamp.bpg1)
let bpg2 = v(xdac.xamp.bpg2)
let bng1 = v(xdac.xamp.bng1)
let bng2 = v(xdac.xamp.bng2)
"""

LOOP_DECK = """* pomelo-dac model: closed loop from the reference pins to the outputs, code 1023, range_hi {rng}
.include {header}
.include {netlist}
.include {buf}
.include {root}/benches/common/buffers.sp
.include {root}/benches/common/code_dc.sp
.include {root}/spice/amp.spice
.include {root}/spice/pomelo_core.spice
.include {root}/benches/common/nodeset_core.sp
.include {root}/benches/common/kick_core.sp
.param code=1023 rhi={rng}
vdd VDD 0 {{vdd}}
vrefp VREFP 0 1.4 ac 0.5
vrefn VREFN 0 0.6 ac 0.5 180
vcm_src VCM 0 0.9
ibias 0 IBIAS 10u
xdac VDD 0 VREFP VREFN VCM IBIAS D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 RANGE_HI OUTP OUTN pomelo_core
cloadp OUTP 0 2p
cloadn OUTN 0 2p
.save v(outp) v(outn) v(vrefp) v(vrefn) v(xdac.gp) v(xdac.gn) v(xdac.xamp.xcore.xota.x1) v(xdac.xamp.xcore.xota.x2) v(xdac.xamp.bpg1)
+ v(xdac.xamp.bpg2) v(xdac.xamp.bng1) v(xdac.xamp.bng2) v(xdac.xamp.xcore.vrefbp) v(xdac.xamp.xcore.vrefbn)
""" + CONTROL_HEAD + """op
""" + PROBES_CORE + """wrdata loop_op.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satamp = xdac.xamp.xcore
set satfile = sat_loop_op
{sat_write}ac dec 40 10k 1g
let h = (v(outp)-v(outn))/(v(vrefp)-v(vrefn))
let re_h = real(h)
let im_h = imag(h)
let a = (v(outp)-v(outn))/(v(xdac.gp)-v(xdac.gn))
let re_a = real(a)
let im_a = imag(a)
wrdata loop_ac.dat re_h im_h re_a im_a
tran 1n 0.45u
""" + PROBES_CORE + """wrdata kick.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
.endc
.end
"""

# the amplifier alone between 10 kOhm input and feedback resistors, 2 pF per output, driven from SP and SN
AMP_ALONE = """rinp SP INP 10k
rinn SN INN 10k
rfbp OUTN INP 10k
rfbn OUTP INN 10k
cloadp OUTP 0 2p
cloadn OUTN 0 2p
xamp VDD 0 IBIAS VCM INP INN OUTP OUTN amp
"""

SLEW_DECK = """* pomelo-dac model: whole-amplifier step, 10 kOhm input and feedback resistors, 2 pF per output
.include {header}
.include {netlist}
.include {root}/spice/amp.spice
vdd VDD 0 {{vdd}}
vcm_src VCM 0 0.9
ibias 0 IBIAS 10u
vsp SP 0 pwl(0 0.6 100n 0.6 100.1n 1.4 1.1u 1.4 1.1001u 0.6)
vsn SN 0 pwl(0 1.4 100n 1.4 100.1n 0.6 1.1u 0.6 1.1001u 1.4)
""" + AMP_ALONE + """.include {root}/benches/common/nodeset_amp.sp
.save v(outp) v(outn) v(sp) v(xamp.xcore.xota.x1) v(xamp.xcore.xota.x2) v(xamp.bpg1) v(xamp.bpg2) v(xamp.bng1)
+ v(xamp.bng2) v(xamp.xcore.vrefbp) v(xamp.xcore.vrefbn)
""" + CONTROL_HEAD + """op
let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let x1 = v(xamp.xcore.xota.x1)
let x2 = v(xamp.xcore.xota.x2)
let bpg1 = v(xamp.bpg1)
let bpg2 = v(xamp.bpg2)
let bng1 = v(xamp.bng1)
let bng2 = v(xamp.bng2)
wrdata slew_op.dat vod vcm x1 x2 bpg1 bpg2 bng1 bng2
set satamp = xamp.xcore
set satfile = sat_slew_op
{sat_write}tran 0.1n 2.1u 0 0.5n
let vod = v(outp)-v(outn)
let vcm = (v(outp)+v(outn))/2
let vsp = v(sp)
wrdata slew.dat vod vcm vsp
.endc
.end
"""


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)
    return path


def run_ngspice(workdir, deck):
    with open(os.path.join(workdir, "run.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck], cwd=workdir, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        raise m.MeasureError(f"ngspice failed in {workdir} (run.log)")


def env():
    e = {k: os.environ.get("SIGNOFF_" + k.upper()) for k in ("dir", "header", "netlist", "vdd")}
    if not all(e.values()):
        raise m.MeasureError("SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set")
    return e


def settle_deck(e, buf):
    """The settle bench's deck (benches/settle.sp) as it stands, with the corner's header, the leaf netlists and the
    kit buffer in front, so that the transistor step is exactly that bench's."""
    with open(os.path.join(ROOT, "benches", "settle.sp")) as fh:
        lines = fh.read().replace("$ROOT", ROOT).splitlines()
    head = [lines[0], f".include {e['header']}", f".include {e['netlist']}", f".include {buf}"]
    return "\n".join(head + lines[1:]) + "\n"


def run_all(jobs):
    """Each (folder, deck text) in turn on two workers: the longest first, one ngspice thread each."""
    from concurrent.futures import ThreadPoolExecutor

    def one(job):
        folder, text = job
        os.makedirs(folder, exist_ok=True)
        write(os.path.join(folder, "deck.sp"), text)
        run_ngspice(folder, "deck.sp")

    with ThreadPoolExecutor(max_workers=2) as pool:
        for result in [pool.submit(one, job) for job in jobs]:
            result.result()


def loop_parameters(folder):
    """Fitted loop of one range, its operating point proved by the kicked transient that starts from it."""
    post.proved_point(folder, "loop_op.dat", "kick.dat", midscale=False)
    t = m.read_table(os.path.join(folder, "loop_ac.dat"), ["re_h", "im_h", "re_a", "im_a"])
    params = fit.fit_loop(t["scale"], m.complex_of(t, "h"), m.complex_of(t, "a"))
    op = m.read_point(os.path.join(folder, "loop_op.dat"), ["vod", "vcm"])
    params.update(vod_v=op["vod"], vocm_v=op["vcm"])
    return params


def slew_parameter(folder):
    """Per-output slew (V/s): the mean of the two edges of vod, halved. The run must end where it began, at an
    operating point that holds the amplifier's devices in saturation."""
    t = m.read_table(os.path.join(folder, "slew.dat"), ["vod"])
    op = m.read_point(os.path.join(folder, "slew_op.dat"), post.KICK_NETS)
    post.held_point(post.sat_path(folder, "slew_op.dat"), op)
    if abs(t["vod"][-1] - op["vod"]) > SLEW_RETURN:
        raise m.MeasureError(f"the amplifier step ends {abs(t['vod'][-1] - op['vod']) * 1e3:.3g} mV from its "
                             "operating point")
    rise = fit.slew_rate(t["scale"], t["vod"], SLEW_EDGES[0], SLEW_EDGES[1])
    fall = fit.slew_rate(t["scale"], t["vod"], SLEW_EDGES[1], t["scale"][-1])
    return (rise + fall) / 4, rise / 2, fall / 2


def dynamics_text(slew, loops):
    rows = [("slew_v_per_us", slew * 1e-6)]
    for key, rng in (("hi", 1), ("lo", 0)):
        p = loops[rng]
        rows += [(f"fc_{key}_mhz", p["fc_hz"] * 1e-6), (f"tau_lead_{key}_ns", p["tau_lead_s"] * 1e9),
                 (f"tau_lag_{key}_ns", p["tau_lag_s"] * 1e9), (f"tau_out_{key}_ns", p["tau_out_s"] * 1e9),
                 (f"vocm_{key}_v", p["vocm_v"])]
    return "".join(f"{name} {value:.9g}\n" for name, value in rows)


def static_parameters(ladder, loops):
    """g of each range from its operating point at code 1023 over the ladders' LP - LN there; then the table."""
    diff = [ladder[c][0] - ladder[c][1] for c in range(1024)]
    return [loops[1]["vod_v"] / diff[1023], loops[0]["vod_v"] / diff[1023]] + diff


def compile_model(folder, step_ns=STEP_NS):
    exe = os.path.join(folder, f"model_tb_{step_ns:g}ns.vvp")
    r = subprocess.run(["iverilog", "-g2012", f"-Ppomelo_model_tb.STEP_NS={step_ns}", "-o", exe,
                        os.path.join(ROOT, "model", "pomelo_dac.sv"),
                        os.path.join(ROOT, "tb", "pomelo_model_tb.sv")], capture_output=True, text=True)
    if r.returncode != 0:
        raise m.MeasureError(f"the model does not compile: {r.stdout}{r.stderr}")
    return exe


def run_model(folder, exe, args):
    r = subprocess.run(["vvp", "-n", exe] + args, cwd=folder, capture_output=True, text=True)
    text = r.stdout + r.stderr
    if r.returncode != 0 or "FATAL" in text or "ERROR" in text:
        raise m.MeasureError(f"the model run failed: {text}")


def model_step(folder, exe, params_path, dynamics_path):
    """(rise, fall) settling times in s of the model's full-scale step, high range, each against the model's own DC
    value of its final code, in the settle bench's band."""
    out = os.path.join(folder, "model_step.dat")
    finals = os.path.join(folder, "model_finals.txt")
    run_model(folder, exe, [f"+params={params_path}", f"+dynamics={dynamics_path}", f"+out={out}",
                            f"+finals={finals}", "+mode=step", "+range=1"])
    return step_times(out, finals)


def step_times(out, finals):
    t = m.read_table(out, ["vod"])
    v = post.read_labelled(finals, ["final_1023", "final_0", "edge_rise", "edge_fall"])
    if not v["final_1023"] > v["final_0"]:
        raise m.MeasureError("the model's code 1023 does not sit above its code 0")
    rise = m.settling_time(t["scale"], t["vod"], v["edge_rise"], v["edge_fall"], v["final_1023"], post.SETTLE_TOL)
    fall = m.settling_time(t["scale"], t["vod"], v["edge_fall"], t["scale"][-1], v["final_0"], post.SETTLE_TOL)
    return rise, fall


def model_sine(folder, exe, params_path, dynamics_path):
    codes = fit.sine_codes(SINE_SAMPLES, SINE_CYCLES)
    codes_path = write(os.path.join(folder, "sine_codes.txt"), "".join(f"{c}\n" for c in codes))
    out = os.path.join(folder, "model_sine.txt")
    period_ns = SINE_CYCLES / (SINE_SAMPLES * SINE_HZ) * 1e9
    run_model(folder, exe, [f"+params={params_path}", f"+dynamics={dynamics_path}", f"+out={out}",
                            f"+codes={codes_path}", f"+period_ns={period_ns:.6f}", "+mode=sine", "+range=1"])
    return fit.sfdr_dbc(read_record(out, SINE_SAMPLES), SINE_CYCLES)


def read_record(path, count):
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    try:
        with open(path) as fh:
            values = [float(line) for line in fh if line.strip()]
    except ValueError:
        raise m.MeasureError(f"{path}: unparsed line") from None
    if len(values) != count:
        raise m.MeasureError(f"{path}: {len(values)} samples instead of {count}")
    return values


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def main():
    try:
        e = env()
    except m.MeasureError as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 2
    d = e["dir"]
    vdd = float(e["vdd"])
    folders = {name: os.path.join(d, name) for name in ("settle", "loop_hi", "loop_lo", "slew", "ladders")}
    try:
        buf = startup.kit_buffer(d)
        inc = dict(header=e["header"], netlist=e["netlist"], root=ROOT)
        sat = post.sat_write_text()
        jobs = [(folders["settle"], settle_deck(e, buf)),
                (folders["loop_hi"], LOOP_DECK.format(rng=1, buf=buf, sat_write=sat, **inc)),
                (folders["loop_lo"], LOOP_DECK.format(rng=0, buf=buf, sat_write=sat, **inc)),
                (folders["slew"], SLEW_DECK.format(sat_write=sat, **inc)),
                (folders["ladders"], inl_bench.DECK.format(header=e["header"], netlist=e["netlist"], vdd=e["vdd"],
                                                           bits=inl_bench.bit_sources(),
                                                           runs=inl_bench.runs(e["vdd"])))]
        run_all(jobs)

        loops = {1: loop_parameters(folders["loop_hi"]), 0: loop_parameters(folders["loop_lo"])}
        slew, slew_rise, slew_fall = slew_parameter(folders["slew"])
        ladder = inl_bench.read_ladder(os.path.join(folders["ladders"], "ladder.txt"))
        params_path = write(os.path.join(d, "model_params.txt"),
                            "".join(f"{v:.12e}\n" for v in static_parameters(ladder, loops)))
        dynamics_path = write(os.path.join(d, "model_dynamics.txt"), dynamics_text(slew, loops))

        t_model = model_step(d, compile_model(d), params_path, dynamics_path)
        t_transistors = [x * 1e-9 for _, x in post.bench_settle(folders["settle"], vdd)]
        tm, tt, err_pct = fit.settle_error_pct(t_model, t_transistors)
        sfdr = model_sine(d, compile_model(d, SINE_STEP_NS), params_path, dynamics_path)
    except (m.MeasureError, OSError) as err:
        print(f"model_bench: {err}", file=sys.stderr)
        return 1

    print(f"settle_err_pct = {err_pct:.4g}")
    print(f"t_model_ns = {tm * 1e9:.5g}")
    print(f"t_transistors_ns = {tt * 1e9:.5g}")
    print(f"t_model_rise_ns = {t_model[0] * 1e9:.5g}")
    print(f"t_model_fall_ns = {t_model[1] * 1e9:.5g}")
    print(f"t_transistors_rise_ns = {t_transistors[0] * 1e9:.5g}")
    print(f"t_transistors_fall_ns = {t_transistors[1] * 1e9:.5g}")
    print(f"sfdr_dbc = {sfdr:.4g}")
    print(f"slew_v_per_us = {slew * 1e-6:.5g}")
    print(f"slew_rise_v_per_us = {slew_rise * 1e-6:.5g}")
    print(f"slew_fall_v_per_us = {slew_fall * 1e-6:.5g}")
    for key, rng in (("hi", 1), ("lo", 0)):
        p = loops[rng]
        print(f"fc_{key}_mhz = {p['fc_hz'] * 1e-6:.5g}")
        print(f"tau_lead_{key}_ns = {p['tau_lead_s'] * 1e9:.5g}")
        print(f"tau_lag_{key}_ns = {p['tau_lag_s'] * 1e9:.5g}")
        print(f"tau_out_{key}_ns = {p['tau_out_s'] * 1e9:.5g}")
        print(f"vocm_{key}_v = {p['vocm_v']:.5g}")
    print(f"cpu_min = {cpu_seconds() / 60:.3g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
