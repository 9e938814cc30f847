import os
import sys
import tomllib

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402

CODES = os.path.join(ROOT, "benches", "func_typ.codes")
SPAN = {1: 1.6, 0: 0.8}


def locked(name):
    with open(os.path.join(ROOT, "signoff", "pomelo.limits.toml"), "rb") as fh:
        row = next(r for r in tomllib.load(fh)["spec"] if r["name"] == name)
    return row["min"], row["max"]


def record(d, stuck=None, tau=20e-9):
    """A func_typ record built from its code list: each hold settles with tau towards the ideal output of the range
    that the DAC is in, which is the listed range, or `stuck` for a range switch that never moves."""
    steps = post.read_codes(CODES)
    t = np.arange(0.0, sum(h for _, _, h in steps) + 1e-9, 2e-9)
    vod = np.zeros_like(t)
    t0, v0 = 0.0, 0.0
    for code, rng, hold in steps:
        target = (code - 511.5) / 1023 * SPAN[rng if stuck is None else stuck]
        sel = (t >= t0) & (t < t0 + hold + 1e-12)
        vod[sel] = target + (v0 - target) * np.exp(-(t[sel] - t0) / tau)
        t0, v0 = t0 + hold, target
    with open(os.path.join(d, "func_typ.dat"), "w") as fh:
        fh.write("time vod\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, vod)))


def test_the_long_run_reads_each_range_span(tmp_path):
    record(str(tmp_path))
    figs = dict(post.bench_func(str(tmp_path), "func_typ", CODES))
    assert figs["fs_hi_v"] == pytest.approx(1.6, rel=1e-6) and figs["fs_lo_v"] == pytest.approx(0.8, rel=1e-6)
    assert figs["max_dev_lsb"] < 1e-3
    lo, hi = locked("full_scale_high")
    assert lo <= figs["fs_hi_v"] <= hi
    lo, hi = locked("full_scale_low")
    assert lo <= figs["fs_lo_v"] <= hi


@pytest.mark.parametrize("stuck, row, figure, span", [(1, "full_scale_low", "fs_lo_v", 1.6),
                                                      (0, "full_scale_high", "fs_hi_v", 0.8)])
def test_a_stuck_range_switch_reads_the_other_span(tmp_path, stuck, row, figure, span):
    # every code still lies on its range's own endpoint line, so max_dev_lsb alone cannot see the fault
    record(str(tmp_path), stuck=stuck)
    figs = dict(post.bench_func(str(tmp_path), "func_typ", CODES))
    assert figs["max_dev_lsb"] < 1e-3
    assert figs[figure] == pytest.approx(span, rel=1e-6)
    lo, hi = locked(row)
    assert not lo <= figs[figure] <= hi


def test_a_run_without_both_ranges_fails(tmp_path):
    codes = tmp_path / "codes"
    codes.write_text("0 1 1.0\n1023 1 0.5\n512 1 0.5\n")
    t = np.arange(0.0, 2e-6, 2e-9)
    vod = np.where(t < 1e-6, -0.8, np.where(t < 1.5e-6, 0.8, 0.0))
    (tmp_path / "func_typ.dat").write_text("time vod\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, vod)))
    with pytest.raises(m.MeasureError, match="both ranges"):
        post.bench_func(str(tmp_path), "func_typ", str(codes))
    (tmp_path / "func_typ.dat").write_text("time vod\n0 0\n1e-6 garbled\n")
    with pytest.raises(m.MeasureError):
        post.bench_func(str(tmp_path), "func_typ", str(codes))
