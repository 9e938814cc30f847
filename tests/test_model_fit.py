import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import fit  # noqa: E402
import measure as m  # noqa: E402
import model_bench as mb  # noqa: E402
from test_saturation import write_sat  # noqa: E402

LOOP_HI = {"gain": 1.0, "fc_hz": 18e6, "tau_lead_s": 3e-9, "tau_lag_s": 9e-9, "tau_out_s": 1.5e-9}


def ramp(slope, v0=-0.8, v1=0.8, t_edge=100e-9, tau=5e-9):
    """A slewing edge from v0 to v1 at `slope` V/s that ends in an exponential tail."""
    t = np.arange(0, 2e-6, 0.1e-9)
    span = v1 - v0
    t_lin = 0.9 * abs(span) / slope
    x = np.where(t < t_edge, 0.0, np.minimum((t - t_edge) * slope / abs(span), 0.9))
    tail = t > t_edge + t_lin
    x[tail] = 1 - 0.1 * np.exp(-(t[tail] - t_edge - t_lin) / tau)
    return t, v0 + span * x


def loop_sweep(params, f=None):
    f = np.logspace(4, 9, 201) if f is None else f
    h = params["gain"] * fit.closed_loop_response(params, f)
    wu = 2 * np.pi * params["fc_hz"] * (1 + params["gain"])
    a = -wu / (2j * np.pi * f) / (1 + 2j * np.pi * f * params["tau_out_s"])
    return f, h, a


# ---- slew

def test_slew_rate_of_a_known_ramp_both_edges():
    t, v = ramp(19e6)
    assert fit.slew_rate(t, v, 100e-9, 1.9e-6) == pytest.approx(19e6, rel=2e-3)
    t, v = ramp(9.5e6, v0=0.8, v1=-0.8)
    assert fit.slew_rate(t, v, 100e-9, 1.9e-6) == pytest.approx(9.5e6, rel=2e-3)


def test_slew_rate_refuses_a_small_step_and_a_window_outside_the_run():
    t, v = ramp(19e6, v0=0.0, v1=0.05)
    with pytest.raises(m.MeasureError):
        fit.slew_rate(t, v, 100e-9, 1.9e-6)
    t, v = ramp(19e6)
    with pytest.raises(m.MeasureError):
        fit.slew_rate(t, v, 100e-9, 5e-6)


def test_slew_parameter_halves_the_differential_rate(tmp_path):
    t, v = ramp(20e6)
    back = v[::-1]
    tt = np.concatenate([t, t + 2e-6])
    vv = np.concatenate([v, back])
    with open(tmp_path / "slew.dat", "w") as fh:
        fh.write("time vod\n" + "".join(f"{a:.6e} {b:.9e}\n" for a, b in zip(tt, vv)))
    nets = "vod vcm x1 x2 bpg1 bpg2 bng1 bng2\n"
    (tmp_path / "slew_op.dat").write_text(nets + "-8.0e-01 0.9 0.7 0.7 0.39 0.39 1.09 1.09\n")
    write_sat(str(tmp_path / "sat_slew_op"), amp="m.xamp.xcore")
    mean, rise, fall = mb.slew_parameter(str(tmp_path))
    assert rise == pytest.approx(10e6, rel=5e-3) and mean == pytest.approx(10e6, rel=5e-3)
    (tmp_path / "slew_op.dat").write_text(nets + "-7.9e-01 0.9 0.7 0.7 0.39 0.39 1.09 1.09\n")
    with pytest.raises(m.MeasureError):
        mb.slew_parameter(str(tmp_path))
    # its operating point must hold the amplifier's devices in saturation
    (tmp_path / "slew_op.dat").write_text(nets + "-8.0e-01 0.9 0.7 0.7 0.39 0.39 1.09 1.09\n")
    write_sat(str(tmp_path / "sat_slew_op"), amp="m.xamp.xcore", vrefbn=1.25)
    with pytest.raises(m.MeasureError, match="from VREFBN"):
        mb.slew_parameter(str(tmp_path))


# ---- loop fit

def test_integrator_gain_of_a_known_amplifier_either_sign():
    f = np.logspace(4, 9, 201)
    wu = 2 * np.pi * 36e6
    a = wu / (2j * np.pi * f) / (1 + 2j * np.pi * f / (2 * np.pi * 150e6))
    assert fit.integrator_gain(f, a) == pytest.approx(wu, rel=2e-3)
    assert fit.integrator_gain(f, -a) == pytest.approx(wu, rel=2e-3)
    with pytest.raises(m.MeasureError):
        fit.integrator_gain(f, np.full(f.size, 20.0 + 0j))
    with pytest.raises(m.MeasureError):
        fit.integrator_gain(f, a / 1e3)


@pytest.mark.parametrize("params", [
    LOOP_HI,
    {"gain": 0.5, "fc_hz": 24e6, "tau_lead_s": 2e-9, "tau_lag_s": 7e-9, "tau_out_s": 2e-9},
])
def test_fit_loop_recovers_known_time_constants(params):
    f, h, a = loop_sweep(params)
    got = fit.fit_loop(f, h, a)
    for key, value in params.items():
        assert got[key] == pytest.approx(value, rel=1e-2), key


def test_fit_loop_refuses_a_negative_lead_and_complex_lags():
    with pytest.raises(m.MeasureError):
        fit.loop_time_constants(2 * np.pi * 18e6, 5e-9, 1e-16, 1e-25)
    with pytest.raises(m.MeasureError):
        fit.loop_time_constants(2 * np.pi * 18e6, 12e-9, 1e-17, 5e-25)


def test_fit_loop_refuses_garbled_sweeps():
    f, h, a = loop_sweep(LOOP_HI)
    with pytest.raises(m.MeasureError):
        fit.fit_loop(f[:5], h[:5], a[:5])
    bad = h.copy()
    bad[40] = np.nan
    with pytest.raises(m.MeasureError):
        fit.fit_loop(f, bad, a)
    with pytest.raises(m.MeasureError):
        fit.fit_loop(f[::-1], h[::-1], a[::-1])


# ---- settling comparison

def test_settle_error_takes_the_worse_edge_in_both_orders():
    for model_times, transistor_times in (([120e-9, 130e-9], [140e-9, 150e-9]),
                                          ([130e-9, 120e-9], [150e-9, 140e-9])):
        tm, tt, err = fit.settle_error_pct(model_times, transistor_times)
        assert (tm, tt) == (120e-9, 140e-9)
        assert err == pytest.approx(100 * 20 / 140, rel=1e-9)
    # a model slower than the transistors is off by as much
    assert fit.settle_error_pct([170e-9], [150e-9])[2] == pytest.approx(100 * 20 / 150, rel=1e-9)


def test_settle_error_opposite_edges_do_not_cancel():
    # each set's longer edge is 150 ns, but each edge is 50 ns off
    tm, tt, err = fit.settle_error_pct([150e-9, 100e-9], [100e-9, 150e-9])
    assert (tm, tt) == (150e-9, 100e-9) and err == pytest.approx(50.0, rel=1e-9)
    tm, tt, err = fit.settle_error_pct([100e-9, 150e-9], [150e-9, 100e-9])
    assert (tm, tt) == (150e-9, 100e-9) and err == pytest.approx(50.0, rel=1e-9)


def test_settle_error_refuses_missing_or_meaningless_times():
    with pytest.raises(m.MeasureError):
        fit.settle_error_pct([], [150e-9])
    with pytest.raises(m.MeasureError):
        fit.settle_error_pct([130e-9], [150e-9, 140e-9])
    with pytest.raises(m.MeasureError):
        fit.settle_error_pct([130e-9], [0.0])
    with pytest.raises(m.MeasureError):
        fit.settle_error_pct([float("nan")], [150e-9])


# ---- spectrum

def test_sine_codes_are_full_scale_and_coherent():
    codes = fit.sine_codes(2048, 13)
    assert len(codes) == 2048 and min(codes) == 0 and max(codes) == 1023
    with pytest.raises(m.MeasureError):
        fit.sine_codes(2048, 16)


def test_sfdr_of_known_spurs_in_both_orders():
    n, c = 2048, 13
    k = np.arange(n)
    tone = np.sin(2 * np.pi * c * k / n)
    second = np.sin(2 * np.pi * 2 * c * k / n)
    third = np.sin(2 * np.pi * 3 * c * k / n)
    assert fit.sfdr_dbc(tone + 10 ** (-70 / 20) * second + 10 ** (-80 / 20) * third, c) == pytest.approx(70, abs=0.01)
    assert fit.sfdr_dbc(tone + 10 ** (-80 / 20) * second + 10 ** (-60 / 20) * third, c) == pytest.approx(60, abs=0.01)


def test_sfdr_refuses_a_garbled_record():
    n, c = 2048, 13
    tone = np.sin(2 * np.pi * c * np.arange(n) / n)
    with pytest.raises(m.MeasureError):
        fit.sfdr_dbc(tone[:8], c)
    bad = tone.copy()
    bad[3] = np.nan
    with pytest.raises(m.MeasureError):
        fit.sfdr_dbc(bad, c)
    with pytest.raises(m.MeasureError):
        fit.sfdr_dbc(0.001 * tone + np.sin(2 * np.pi * 100 * np.arange(n) / n), c)


def test_read_record_missing_garbled_and_short(tmp_path):
    p = tmp_path / "r.txt"
    with pytest.raises(m.MeasureError):
        mb.read_record(str(p), 4)
    p.write_text("0.1\n0.2\nx\n0.4\n")
    with pytest.raises(m.MeasureError):
        mb.read_record(str(p), 4)
    p.write_text("0.1\n0.2\n0.3\n")
    with pytest.raises(m.MeasureError):
        mb.read_record(str(p), 4)


# ---- the model in Icarus

def ideal_static(tmp_path):
    values = [1.0, 0.5] + [-0.8 + 1.6 * c / 1024 for c in range(1024)]
    path = tmp_path / "p.txt"
    path.write_text("".join(f"{v:.12e}\n" for v in values))
    return str(path)


def dynamics_file(tmp_path, slew_v_per_us, params=LOOP_HI, drop=None, extra=""):
    rows = [("slew_v_per_us", slew_v_per_us)]
    for key in ("hi", "lo"):
        rows += [(f"fc_{key}_mhz", params["fc_hz"] * 1e-6), (f"tau_lead_{key}_ns", params["tau_lead_s"] * 1e9),
                 (f"tau_lag_{key}_ns", params["tau_lag_s"] * 1e9), (f"tau_out_{key}_ns", params["tau_out_s"] * 1e9),
                 (f"vocm_{key}_v", 0.88 if key == "hi" else 0.87)]
    path = tmp_path / "dyn.txt"
    path.write_text("".join(f"{n} {v:.9g}\n" for n, v in rows if n != drop) + extra)
    return str(path)


def run_step(tmp_path, dynamics):
    exe = mb.compile_model(str(tmp_path))
    mb.run_model(str(tmp_path), exe, [f"+params={ideal_static(tmp_path)}", f"+dynamics={dynamics}",
                                      f"+out={tmp_path / 'step.dat'}", f"+finals={tmp_path / 'finals.txt'}",
                                      "+mode=step", "+range=1"])
    return m.read_table(str(tmp_path / "step.dat"), ["vod", "vocm"])


def linear_step(params, t):
    """Unit step response of the fitted closed loop, from its state-space form."""
    wc = 2 * np.pi * params["fc_hz"]
    tl, tg, to = params["tau_lead_s"], params["tau_lag_s"], params["tau_out_s"]
    a = [to * tg / wc, (to + tg) / wc, tl + 1 / wc, 1.0]
    poles = np.roots(a)
    # y(t) = 1 + sum r_k exp(p_k t), residues of 1/(s D(s)) at the poles
    deriv = np.polyder(a)
    y = np.ones_like(t, dtype=complex)
    for p in poles:
        y += np.exp(p * t) / (p * np.polyval(deriv, p))
    return y.real


needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus missing")


@needs_icarus
def test_model_small_signal_step_follows_its_equations(tmp_path):
    t = run_step(tmp_path, dynamics_file(tmp_path, 1e6))
    edge = mb.post.read_labelled(str(tmp_path / "finals.txt"), ["edge_rise"])["edge_rise"]
    sel = (t["scale"] > edge) & (t["scale"] < edge + 400e-9)
    span = 1.6 * 1023 / 1024
    want = -0.8 + span * linear_step(LOOP_HI, t["scale"][sel] - edge)
    assert np.max(np.abs(t["vod"][sel] - want)) < 2e-3 * span


@needs_icarus
def test_model_slews_at_twice_the_per_output_rate(tmp_path):
    t = run_step(tmp_path, dynamics_file(tmp_path, 5.0))
    assert fit.slew_rate(t["scale"], t["vod"], 501e-9, 2.9e-6) == pytest.approx(10e6, rel=0.01)
    assert t["vocm"][-1] == pytest.approx(0.88)
    rise, fall = mb.step_times(str(tmp_path / "step.dat"), str(tmp_path / "finals.txt"))
    assert 160e-9 < rise < 260e-9 and fall == pytest.approx(rise, rel=0.01)


@needs_icarus
@pytest.mark.parametrize("drop, extra", [("tau_lag_hi_ns", ""), (None, "tau_lead_hi_ns 3\n"), (None, "gbw_mhz 36\n"),
                                         (None, "slew_v_per_us x\n")])
def test_model_refuses_a_garbled_dynamics_file(tmp_path, drop, extra):
    with pytest.raises(m.MeasureError):
        run_step(tmp_path, dynamics_file(tmp_path, 9.5, drop=drop, extra=extra))


@needs_icarus
def test_model_without_dynamics_still_follows_the_code_at_once(tmp_path):
    import inl_bench as ib
    lad = {c: (1.0 + (-0.8 + 1.6 * c / 1023) / 2, 1.0 - (-0.8 + 1.6 * c / 1023) / 2) for c in range(1024)}
    out = ib.run_model(ib.model_parameters(lad), str(tmp_path))
    assert out[1023] == pytest.approx(0.8, abs=1e-9) and out[512] == pytest.approx(-0.8 + 1.6 * 512 / 1023, abs=1e-9)

