import os
import subprocess
import sys

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
LENGTHS = [0.15, 0.5, 1.0, 2.0]
W = 10.0
OUT = "build/gmid"

DECK = """* gm/Id sweep ({dev}, L = {l} um), written by tools/gmid.py
.lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
vd d 0 {vd}
vg g 0 0
vs s 0 {vs}
xm d g s s sky130_fd_pr__{dev} L={l} W={w} nf=1 ad={ad} as={ad} pd={pd} ps={pd}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save all @m.xm.msky130_fd_pr__{dev}[gm] @m.xm.msky130_fd_pr__{dev}[gds] @m.xm.msky130_fd_pr__{dev}[cgg] @m.xm.msky130_fd_pr__{dev}[id]
dc vg {v0} {v1} {dv}
let id = abs(@m.xm.msky130_fd_pr__{dev}[id])
let gm = @m.xm.msky130_fd_pr__{dev}[gm]
let gds = @m.xm.msky130_fd_pr__{dev}[gds]
let cgg = @m.xm.msky130_fd_pr__{dev}[cgg]
wrdata {out} id gm gds cgg
.endc
.end
"""


def sweep(dev, l):
    os.makedirs(OUT, exist_ok=True)
    raw = os.path.join(OUT, f"{dev}_L{l}.raw.txt")
    if dev == "nfet_01v8":   # source at 0, drain at 0.6 V, gate 0.2..1.8 V
        args = dict(vd=0.6, vs=0.0, v0=0.2, v1=1.8, dv=0.01)
    else:                    # source at 1.8 V, drain at 1.2 V, gate 1.6..0 V (VSG 0.2..1.8 V)
        args = dict(vd=1.2, vs=1.8, v0=1.6, v1=0.0, dv=-0.01)
    deck = DECK.format(dev=dev, l=l, w=W, ad=W * 0.29, pd=2 * (W + 0.29), pdk=PDK, out=raw, **args)
    path = os.path.join(OUT, f"{dev}_L{l}.sp")
    with open(path, "w") as fh:
        fh.write(deck)
    subprocess.run(["ngspice", "-b", path], check=True, capture_output=True)
    rows = []
    with open(raw) as fh:
        next(fh)
        for line in fh:
            vg, idd, gm, gds, cgg = (float(x) for x in line.split())
            vgs = vg if dev == "nfet_01v8" else 1.8 - vg
            if idd <= 0 or gm <= 0:
                continue
            rows.append((vgs, idd / W, gm / idd, gm / gds, gm / (2 * 3.141592653589793 * abs(cgg))))
    csv = os.path.join(OUT, f"{dev.split('_')[0]}_L{l}.csv")
    with open(csv, "w") as fh:
        fh.write("vgs,id_per_w,gm_id,gm_gds,ft\n")
        fh.writelines(f"{a:.3f},{b:.5e},{c:.4f},{d:.4f},{e:.5e}\n" for a, b, c, d, e in rows)
    return rows


def plot(data):
    from plotting import plt
    fig, ax = plt.subplots(1, 3, figsize=(11, 3.4))
    for (dev, l), rows in data.items():
        ls = "-" if dev.startswith("n") else "--"
        lab = f"{dev.split('_')[0]} L={l}"
        sel = [r for r in rows if 3 < r[2] < 28]
        ax[0].semilogx([r[1] * 1e6 for r in sel], [r[2] for r in sel], ls, label=lab)
        ax[1].plot([r[2] for r in sel], [r[3] for r in sel], ls, label=lab)
        ax[2].semilogy([r[2] for r in sel], [r[4] for r in sel], ls, label=lab)
    ax[0].set(xlabel="Id/W (uA/um)", ylabel="gm/Id (1/V)")
    ax[1].set(xlabel="gm/Id (1/V)", ylabel="gm/gds")
    ax[2].set(xlabel="gm/Id (1/V)", ylabel="fT (Hz)")
    for a in ax:
        a.grid(True, which="both", alpha=0.3)
    ax[0].legend(fontsize=6)
    fig.suptitle("SKY130 nfet_01v8 / pfet_01v8, tt, 27 C, |VDS| = 0.6 V (schematic, tools/gmid.py)", fontsize=9)
    fig.tight_layout()
    os.makedirs("docs/plots", exist_ok=True)
    fig.savefig("docs/plots/gmid.png", dpi=80)


def main():
    data = {}
    for dev in ("nfet_01v8", "pfet_01v8"):
        for l in LENGTHS:
            data[(dev, l)] = sweep(dev, l)
    plot(data)
    return 0


if __name__ == "__main__":
    sys.exit(main())
