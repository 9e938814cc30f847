import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402

CODES = list(range(1024))

DECK = """* pomelo-dac inl: DC runs of the two ladders on shared references (written by model/inl_bench.py)
.include {header}
.include {netlist}
vdd VDD 0 {vdd}
vrefp_src refp_s 0 1.4
rrefp refp_s VREFP 1
vrefn_src refn_s 0 0.6
rrefn refn_s VREFN 1
{bits}
xlp VDD 0 VREFP VREFN D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LP r2r_ladder
xln VDD 0 VREFN VREFP D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 LN r2r_ladder
.control
set num_threads=1
set numdgt=12
{runs}
.endc
.end
"""


# at DC a kit buffer's output sits at its rail, so the D inputs come from DC sources at the rails
def bit_sources():
    return "\n".join(f"vd{k} D{k} 0 dc 0" for k in range(10))


def runs(vdd):
    """Every code in turn: alter only the bits that change, then an operating point and one line of output."""
    out = []
    prev = None
    for c in CODES:
        for k in range(10):
            bit = (c >> k) & 1
            if prev is None or bit != (prev >> k) & 1:
                out.append(f"alter @vd{k}[dc]={vdd if bit else 0}")
        out += ["op", "let vlp = v(lp)", "let vln = v(ln)", f"echo \"code {c} $&vlp $&vln\" >> ladder.txt",
                "destroy all"]
        prev = c
    return "\n".join(out)


def read_ladder(path):
    """{code: (lp, ln)} from the deck's echo lines; every code of CODES must be there once."""
    if not os.path.isfile(path):
        raise m.MeasureError(f"missing {path}")
    got = {}
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if len(w) != 4 or w[0] != "code":
                raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}")
            try:
                got[int(w[1])] = (float(w[2]), float(w[3]))
            except ValueError:
                raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}") from None
    if sorted(got) != sorted(CODES):
        raise m.MeasureError(f"{path}: codes {sorted(got)} instead of {CODES}")
    return got


def model_parameters(lad):
    """The model's 1026 parameters: g_hi g_lo (ideal range gains: INL does not depend on them), then LP - LN of each
    code."""
    return [1.0, 0.5] + [lad[c][0] - lad[c][1] for c in range(1024)]


def superposition_error(lad):
    """Worst |(LP - LN)(code) - ((LP - LN)(0) + sum of its single bits' steps)| over all codes, in volts: how wrong a
    model of bit weights would be, since the drop across the references' source resistance depends on the whole
    code."""
    diff = {c: lad[c][0] - lad[c][1] for c in range(1024)}
    step = [diff[1 << k] - diff[0] for k in range(10)]
    return max(abs(diff[c] - diff[0] - sum(step[k] for k in range(10) if (c >> k) & 1)) for c in range(1024))


def run_model(params, workdir):
    ppath = os.path.join(workdir, "model_params.txt")
    with open(ppath, "w") as fh:
        fh.write("".join(f"{v:.12e}\n" for v in params))
    exe = os.path.join(workdir, "static_tb.vvp")
    subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "model", "pomelo_dac.sv"),
                    os.path.join(ROOT, "tb", "pomelo_static_tb.sv")], check=True, capture_output=True)
    opath = os.path.join(workdir, "model_out.txt")
    r = subprocess.run(["vvp", "-n", exe, f"+params={ppath}", f"+out={opath}", "+range=1"],
                       capture_output=True, text=True)
    if r.returncode != 0 or "FATAL" in r.stdout + r.stderr or "ERROR" in r.stdout + r.stderr:
        raise m.MeasureError(f"model run failed: {r.stdout}{r.stderr}")
    return read_model_output(opath)


def read_model_output(path):
    vals = {}
    with open(path) as fh:
        for line in fh:
            w = line.split()
            if len(w) != 2:
                raise m.MeasureError(f"{path}: unparsed line {line.strip()!r}")
            vals[int(w[0])] = float(w[1])
    if sorted(vals) != list(range(1024)):
        raise m.MeasureError(f"{path}: not every code is there")
    return [vals[c] for c in range(1024)]


def linearity(outputs):
    inl = m.inl_lsb(outputs)
    lsb = (outputs[1023] - outputs[0]) / 1023
    dnl = max(abs((outputs[c + 1] - outputs[c]) / lsb - 1) for c in range(1023))
    return inl, dnl


def main():
    d = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not (d and header and netlist and vdd):
        print("inl_bench: SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD must be set", file=sys.stderr)
        return 2
    deck = os.path.join(d, "inl_ladders.sp")
    with open(deck, "w") as fh:
        fh.write(DECK.format(header=header, netlist=netlist, vdd=vdd, bits=bit_sources(), runs=runs(vdd)))
    lpath = os.path.join(d, "ladder.txt")
    if os.path.exists(lpath):
        os.remove(lpath)
    with open(os.path.join(d, "inl_ladders.log"), "w") as log:
        r = subprocess.run(["ngspice", "-b", deck], cwd=d, stdout=log, stderr=subprocess.STDOUT)
    if r.returncode != 0:
        print(f"inl_bench: ngspice failed (exit {r.returncode}); see inl_ladders.log", file=sys.stderr)
        return 1
    try:
        lad = read_ladder(lpath)
        params = model_parameters(lad)
        outputs = run_model(params, d)
        inl, dnl = linearity(outputs)
        lsb = (outputs[1023] - outputs[0]) / 1023
        superposition = superposition_error(lad) / lsb
    except (m.MeasureError, subprocess.CalledProcessError) as err:
        print(f"inl_bench: {err}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {inl:.6g}")
    print(f"dnl_lsb = {dnl:.6g}")
    print(f"superposition_lsb = {superposition:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
