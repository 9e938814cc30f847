import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import post  # noqa: E402
from test_saturation import TRIODE_CASE, cells, write_sat  # noqa: E402

CODES = os.path.join(ROOT, "benches", "glitch.codes")
LSB = 1.6 / 1023
INNER = [0.9, 0.7, 0.7, 0.35, 0.35, 1.1, 1.1]     # vcm x1 x2 bpg1 bpg2 bng1 bng2 at every DC point
DT = 1e-9
# the buffers' outputs cross VDD/2 half a sample after the code changes at their inputs, and the output moves a
# sample after that
BUFFER = 0.5e-9
RESPONSE = 1e-9


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


def glitch_run(d, kicks, filler_kick=50e-3, stop=None, inner_off=0.0, settled=None, first_kick=20e-3,
               first_off=0.0, sat=None):
    """The glitch run of benches/glitch.codes: each step settles with 10 ns to its code's ideal output, and each
    carry kicks the output the wrong way by kicks[(from, to)] (V), decaying with 20 ns; the steps of 128 codes kick
    by filler_kick, which no row judges. inner_off moves x1 by that much at the end of the run. settled[code] (V)
    moves the level where a code's holds settle away from its DC point. The first hold is kicked by first_kick
    (decaying with 20 ns from 0.1 us), and first_off moves x1 by that much over its last 0.1 us. sat[code] gives a
    code's device listing (healthy otherwise)."""
    steps = post.read_codes(CODES)
    starts = np.cumsum([0.0] + [h for _, _, h in steps])
    t = np.arange(0.0, (stop or starts[-1]) + DT / 2, DT)
    level = {c: (c - 511.5) * LSB for c, _, _ in steps}
    held = {c: level[c] + (settled or {}).get(c, 0.0) for c in level}
    vod = np.full_like(t, held[steps[0][0]])
    vod[t >= 0.1e-6] += first_kick * np.exp(-(t[t >= 0.1e-6] - 0.1e-6) / 20e-9)
    for k in range(1, len(steps)):
        prev, code = steps[k - 1][0], steps[k][0]
        sel = t >= starts[k] + RESPONSE
        x = t[sel] - starts[k] - RESPONSE
        kick = kicks[(prev, code)] if abs(code - prev) == 1 else filler_kick
        vod[sel] = (held[code] + (held[prev] - held[code]) * np.exp(-x / 10e-9)
                    - np.sign(code - prev) * kick * np.exp(-x / 20e-9))
    digital = {}
    for b in (7, 8, 9):
        bit = np.zeros_like(t)
        for k, (code, _, _) in enumerate(steps):
            bit[t >= starts[k] + BUFFER] = 1.8 * ((code >> b) & 1)
        digital[b] = bit
    x1 = np.where(t > t[-1] - 20e-9, INNER[1] + inner_off, INNER[1])
    x1[(t > starts[1] - 0.1e-6) & (t < starts[1])] += first_off
    rows = np.column_stack([t, vod, np.full_like(t, INNER[0]), x1] + [np.full_like(t, v) for v in INNER[2:]])
    write(os.path.join(d, "glitch.dat"), "time " + " ".join(post.KICK_NETS) + "\n"
          + "".join(" ".join(f"{v:.9e}" for v in r) + "\n" for r in rows))
    write(os.path.join(d, "glitch_bits.dat"), "time d7 d8 d9\n" + "".join(
        f"{a:.9e} {b:.3f} {c:.3f} {e:.3f}\n" for a, b, c, e in zip(t, digital[7], digital[8], digital[9])))
    for c in {c for c, _, _ in steps}:
        write(os.path.join(d, f"glitch_op{c}.dat"), "vdd " + " ".join(post.KICK_NETS) + "\n"
              + " ".join(f"{v:.9e}" for v in [1.8, level[c]] + INNER) + "\n")
        write_sat(os.path.join(d, f"sat_glitch_op{c}"), **(sat or {}).get(c, {}))


CARRIES = [(127, 128), (128, 127), (255, 256), (256, 255), (511, 512), (512, 511)]


def area(kick):
    # |err| = kick e^-t/20ns + 1 LSB e^-t/10ns while both have one sign
    return (kick * 20e-9 + LSB * 10e-9) * 1e9


@pytest.mark.parametrize("worst", CARRIES)
def test_every_carry_is_measured_and_the_worst_taken(tmp_path, worst):
    kicks = {c: 2e-3 + 0.5e-3 * k for k, c in enumerate(CARRIES)}
    kicks[worst] = 12e-3
    glitch_run(str(tmp_path), kicks)
    figs = dict(post.bench_glitch(str(tmp_path), vdd=1.8))
    assert figs["impulse_nvs"] == pytest.approx(area(12e-3), rel=0.02)
    assert figs["peak_mv"] == pytest.approx((12e-3 + LSB) * 1e3, rel=0.02)
    for c in CARRIES:
        assert figs[f"impulse_{c[0]}_{c[1]}_nvs"] == pytest.approx(area(kicks[c]), rel=0.02)
        assert figs[f"peak_{c[0]}_{c[1]}_mv"] == pytest.approx((kicks[c] + LSB) * 1e3, rel=0.02)


def test_the_long_steps_between_carries_are_not_judged(tmp_path):
    glitch_run(str(tmp_path), {c: 3e-3 for c in CARRIES}, filler_kick=0.3)
    figs = dict(post.bench_glitch(str(tmp_path), vdd=1.8))
    assert figs["impulse_nvs"] == pytest.approx(area(3e-3), rel=0.02)
    assert not any("255_511" in k or "127_255" in k for k in figs)


def test_the_glitch_run_refuses_broken_records(tmp_path):
    d = str(tmp_path)
    kicks = {c: 3e-3 for c in CARRIES}
    glitch_run(d, kicks)
    os.rename(os.path.join(d, "glitch_op255.dat"), os.path.join(d, "x.dat"))
    with pytest.raises(m.MeasureError, match="missing"):
        post.bench_glitch(d, vdd=1.8)
    os.rename(os.path.join(d, "glitch_op256.dat"), os.path.join(d, "glitch_op255.dat"))
    os.rename(os.path.join(d, "x.dat"), os.path.join(d, "glitch_op256.dat"))
    with pytest.raises(m.MeasureError, match="polarity"):
        post.bench_glitch(d, vdd=1.8)
    glitch_run(d, kicks, inner_off=30e-3)
    with pytest.raises(m.MeasureError, match="x1 ends its hold"):
        post.bench_glitch(d, vdd=1.8)
    glitch_run(d, kicks, stop=30e-6)
    with pytest.raises(m.MeasureError, match="before its last hold ends"):
        post.bench_glitch(d, vdd=1.8)
    glitch_run(d, kicks)
    os.remove(os.path.join(d, "glitch_bits.dat"))
    with pytest.raises(m.MeasureError, match="missing"):
        post.bench_glitch(d, vdd=1.8)


def test_each_final_is_the_level_its_hold_settles_to(tmp_path):
    # code 256's holds settle 0.3 mV above its DC point, inside the window, so each of its carries steps 1 LSB
    # + 0.3 mV and gains 0.3 mV x 10 ns; 255 -> 256 is taken against the level its hold settles to, where against the
    # DC point it would gain 0.3 mV x 5 us = 1.5 nV s
    glitch_run(str(tmp_path), {c: 3e-3 for c in CARRIES}, settled={256: 0.3e-3})
    edges = {(e["from"], e["to"]): e for e in post.glitch_edges(str(tmp_path), 1.8)[0]}
    assert edges[(255, 256)]["final"] - edges[(255, 256)]["dc"] == pytest.approx(0.3e-3, abs=1e-6)
    for c in ((255, 256), (256, 255)):
        assert edges[c]["impulse_nvs"] == pytest.approx(area(3e-3) + 0.3e-3 * 10e-9 * 1e9, rel=0.02)
        assert edges[c]["peak_mv"] == pytest.approx(3 + LSB * 1e3 + 0.3, rel=0.02)
    assert edges[(511, 512)]["impulse_nvs"] == pytest.approx(area(3e-3), rel=0.02)


@pytest.mark.parametrize("off", [0.45e-3, -0.45e-3])
def test_a_hold_that_settles_away_from_its_dc_point_is_refused(tmp_path, off):
    glitch_run(str(tmp_path), {c: 3e-3 for c in CARRIES}, settled={511: off})
    with pytest.raises(m.MeasureError, match=f"the hold of code 511 settles {off * 1e3:.3g} mV from its DC point"):
        post.bench_glitch(str(tmp_path), vdd=1.8)


def test_the_first_hold_is_kicked_and_must_return(tmp_path):
    d = str(tmp_path)
    glitch_run(d, {c: 3e-3 for c in CARRIES}, first_kick=0.3, first_off=5e-3)
    assert dict(post.bench_glitch(d, vdd=1.8))["impulse_nvs"] == pytest.approx(area(3e-3), rel=0.02)
    glitch_run(d, {c: 3e-3 for c in CARRIES}, first_off=12e-3)
    with pytest.raises(m.MeasureError, match="not the working point: x1 moved 12 mV after the kicks"):
        post.bench_glitch(d, vdd=1.8)
    # the run must start at the first code's DC point
    glitch_run(d, {c: 3e-3 for c in CARRIES})
    write(os.path.join(d, "glitch_op127.dat"), "vdd " + " ".join(post.KICK_NETS) + "\n"
          + " ".join(f"{v:.9e}" for v in [1.8, (127 - 511.5) * LSB + 2e-3] + INNER) + "\n")
    with pytest.raises(m.MeasureError, match="does not start at the DC point of code 127 \\(vod"):
        post.bench_glitch(d, vdd=1.8)


def test_a_latched_dc_point_is_refused(tmp_path):
    # every DC point at a latch reads 0 nV s against a run that sits there too; its listing refuses it
    d = str(tmp_path)
    glitch_run(d, {c: 3e-3 for c in CARRIES}, sat={512: {"devices": cells(TRIODE_CASE)}})
    with pytest.raises(m.MeasureError, match="out of saturation"):
        post.bench_glitch(d, vdd=1.8)
    glitch_run(d, {c: 3e-3 for c in CARRIES}, sat={255: {"vrefbn": 1.25}})
    with pytest.raises(m.MeasureError, match="bng1/bng2 is -150 mV from VREFBN"):
        post.bench_glitch(d, vdd=1.8)
    glitch_run(d, {c: 3e-3 for c in CARRIES})
    os.remove(os.path.join(d, "sat_glitch_op128"))
    with pytest.raises(m.MeasureError, match="missing device listing"):
        post.bench_glitch(d, vdd=1.8)
