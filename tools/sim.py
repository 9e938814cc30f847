import os
import subprocess
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "benches"))
import measure as m  # noqa: E402


def run(bench):
    r = subprocess.run(["signoff", "sim", "signoff/pomelo.toml", bench, "--corner", "tt"], capture_output=True, text=True)
    print(r.stdout.strip())
    if r.returncode != 0:
        print(r.stderr.strip(), file=sys.stderr)
    return r.returncode


def plot_step():
    d = "build/signoff/pomelo.sim.settle/spec/settle/tt"
    t = m.read_table(os.path.join(d, "settle.dat"), ["vod", "d9"])
    from plotting import plt
    fig, ax = plt.subplots(1, 2, figsize=(9, 3.2))
    for a, (t0, label) in zip(ax, [(0.5e-6, "rising, code 0 -> 1023"), (3.0e-6, "falling, code 1023 -> 0")]):
        sel = (t["scale"] > t0 - 0.05e-6) & (t["scale"] < t0 + 0.5e-6)
        a.plot((t["scale"][sel] - t0) * 1e9, t["vod"][sel])
        a.set(xlabel="time from the code edge (ns)", ylabel="OUTP - OUTN (V)", title=label)
        a.grid(alpha=0.3)
    fig.suptitle("pomelo-dac full-scale step, high range, 2 pF per output, tt (amplifier cells extracted; make sim)",
                 fontsize=9)
    fig.tight_layout()
    os.makedirs("build/sim", exist_ok=True)
    fig.savefig("build/sim/step.png", dpi=80)
    print("wrote build/sim/step.png")


def main():
    status = run("settle") | run("func")
    if status == 0:
        plot_step()
    return status


if __name__ == "__main__":
    sys.exit(main())
