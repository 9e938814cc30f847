import math
import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402
from test_saturation import write_sat  # noqa: E402

F = np.logspace(3, 10, 701)


def known_loop(gm=1e-3, ro=100e3, co=1e-12, rf=10e3, rg=10e3, cin=0.5e-12):
    """Probe runs on a VCCS amplifier (input gate cin) inside a resistive divider, solved by nodal analysis, and the
    analytic return ratio of the VCCS: T = gm * Zo * Zg / (Rf + Zg)."""
    va1, vn1, ia2 = [], [], []
    for f in F:
        s = 2j * math.pi * f
        # unknowns vo, vn, va, j (j: current from a through the probe source to n)
        def solve(vi, iinj):
            a = np.array([[1 / ro + s * co + 1 / rf, -1 / rf, gm, 0],
                          [-1 / rf, 1 / rf + 1 / rg, 0, -1],
                          [0, 0, s * cin, 1],
                          [0, -1, 1, 0]], dtype=complex)
            b = np.array([0, iinj, 0, vi], dtype=complex)
            return np.linalg.solve(a, b)
        x1 = solve(1, 0)
        x2 = solve(0, 1)
        va1.append(x1[2])
        vn1.append(x1[1])
        ia2.append(-x2[3])
    s = 2j * np.pi * F
    zg = 1 / (1 / rg + s * cin)
    zo = 1 / (1 / ro + s * co + 1 / (rf + zg))
    return np.array(va1), np.array(vn1), np.array(ia2), gm * zo * zg / (rf + zg)


def test_middlebrook_matches_the_analytic_return_ratio():
    va1, vn1, ia2, t_true = known_loop()
    t = m.middlebrook_loop_gain(va1, vn1, ia2)
    assert np.allclose(t, t_true, rtol=1e-6, atol=1e-9)


def test_middlebrook_is_not_the_voltage_ratio_alone():
    # with a 0.5 pF gate on a 5 kOhm node, voltage injection alone is off by far more than 10 % near crossover
    va1, vn1, ia2, t_true = known_loop()
    k = np.argmin(abs(abs(t_true) - 1))
    assert abs(-vn1[k] / va1[k] - t_true[k]) > 0.1 * abs(t_true[k])


def test_middlebrook_refuses_a_probe_outside_the_loop():
    with pytest.raises(m.MeasureError):
        m.middlebrook_loop_gain([0, 0, 0], [1, 1, 1], [0.5, 0.5, 0.5])


def one_pole(a0, fp):
    return a0 / (1 + 1j * F / fp)


def test_crossover_single_pole():
    fc, pm = m.crossover(F, one_pole(1000, 1e4))
    assert fc == pytest.approx(1e4 * math.sqrt(1000 ** 2 - 1), rel=2e-3)
    assert pm == pytest.approx(180 - math.degrees(math.atan(fc / 1e4)), abs=0.1)


def test_crossover_two_poles_and_a_factor_of_two():
    t = one_pole(1000, 1e4) / (1 + 1j * F / 2e7)
    fc, pm = m.crossover(F, t)
    # analytic: |T(fc)| = 1 solved on a fine grid
    ff = np.logspace(6, 8, 200001)
    tt = 1000 / (1 + 1j * ff / 1e4) / (1 + 1j * ff / 2e7)
    k = np.argmin(abs(abs(tt) - 1))
    assert fc == pytest.approx(ff[k], rel=2e-3)
    assert pm == pytest.approx(180 + math.degrees(np.angle(tt[k])), abs=0.3)
    fc2, pm2 = m.crossover(F, 2 * t)
    assert fc2 > 1.3 * fc and pm2 < pm - 5


def test_crossover_sign_of_the_loop_matters():
    # positive feedback at DC (T = -A) must not read as a healthy margin
    _, pm = m.crossover(F, one_pole(1000, 1e4))
    _, pm_neg = m.crossover(F, -one_pole(1000, 1e4))
    assert pm == pytest.approx(90, abs=1)
    assert pm_neg == pytest.approx(-90, abs=1)      # a latch, never a margin that passes
    _, pm_neg2 = m.crossover(F, -one_pole(1000, 1e4) / (1 + 1j * F / 1e8))
    assert pm_neg2 < 0


def test_crossover_undecided_cases_fail():
    with pytest.raises(m.MeasureError):
        m.crossover(F, 0.5 * np.ones_like(F))
    with pytest.raises(m.MeasureError):
        m.crossover(F, 10 * np.ones_like(F))
    with pytest.raises(m.MeasureError):
        m.crossover(F[::-1], one_pole(1000, 1e4)[::-1])


def test_open_loop_gain_ugf_and_p2():
    f = np.logspace(0, 10, 1001)
    a0, p1, p2 = 10 ** (110 / 20), 100.0, 150e6
    a = a0 / (1 + 1j * f / p1) / (1 + 1j * f / p2)
    gain_db, ugf, p2m = m.open_loop(f, a)
    assert gain_db == pytest.approx(110, abs=0.01)
    ff = np.logspace(6, 9, 300001)
    aa = a0 / (1 + 1j * ff / p1) / (1 + 1j * ff / p2)
    assert ugf == pytest.approx(ff[np.argmin(abs(abs(aa) - 1))], rel=3e-3)
    # phase 135 deg below its DC value: atan(f/p1) + atan(f/p2) = 135 deg
    drop = np.degrees(np.arctan(ff / p1) + np.arctan(ff / p2))
    assert p2m == pytest.approx(ff[np.argmin(abs(drop - 135))], rel=3e-3)
    _, _, p2half = m.open_loop(f, a0 / (1 + 1j * f / p1) / (1 + 1j * f / (p2 / 2)))
    assert p2half == pytest.approx(p2m / 2, rel=0.02)


def test_open_loop_p2_with_the_sweep_two_decades_below_the_dominant_pole():
    # a 145 dB amplifier has its dominant pole near 1 Hz; swept from 0.01 Hz, p2 is where the second pole adds its
    # 45 deg (phase -135 deg from DC)
    f = np.logspace(-2, 10, 1201)
    a = 10 ** (145 / 20) / (1 + 1j * f / 1.0) / (1 + 1j * f / 150e6)
    _, _, p2 = m.open_loop(f, a)
    assert p2 == pytest.approx(150e6, rel=0.01)


def test_a_sweep_that_starts_above_the_dominant_pole_is_refused():
    # dominant pole 500x below the first point plus a small lag: the first phase is -89.9 deg less the lag, and a
    # 0.2 deg rotation would move the assumed DC phase by 180 deg (p2 and the loop's sign both hinge on it)
    f = np.logspace(3, 10, 701)
    for lag_hz in (20e9, 5e9):
        a = 1e6 / (1 + 1j * f / 2.0) / (1 + 1j * f / lag_hz) / (1 + 1j * f / 150e6)
        with pytest.raises(m.MeasureError, match="too close to a pole"):
            m.open_loop(f, a)
        with pytest.raises(m.MeasureError, match="too close to a pole"):
            m.crossover(f, a / 1e3)


def test_a_positive_feedback_loop_with_a_low_doublet_is_not_passed():
    # T < 0 at DC with a small doublet below the first decade: counted from -180 deg, its margin is not positive
    f = np.logspace(-2, 10, 1201)
    t = -1e4 / (1 + 1j * f / 10.0) * (1 + 1j * f / 1e3) / (1 + 1j * f / 1.1e3) / (1 + 1j * f / 1e8)
    _, pm = m.crossover(f, t)
    assert pm <= 0
    _, pm_neg = m.crossover(f, -t)
    assert pm_neg > 80


def test_open_loop_p2_where_a_zero_turns_the_phase_back():
    # a feed-forward path (as through a Miller capacitor) adds zeros that stop the phase short of -135 deg and turn
    # it back to 0 at high frequency; p2 is then the phase's lowest point
    f = np.logspace(-2, 10, 2401)
    a = 1e7 / (1 + 1j * f / 1.0) / (1 + 1j * f / 50e6) + 0.04
    ph = np.degrees(np.unwrap(np.angle(a)))
    assert ph.min() > -135
    _, _, p2 = m.open_loop(f, a)
    assert p2 == pytest.approx(f[np.argmin(ph)], rel=0.01)
    with pytest.raises(m.MeasureError):      # a phase still falling at the sweep's end decides nothing
        m.open_loop(f[:1730], a[:1730])


def test_open_loop_inverted_amplifier_is_not_mistaken():
    f = np.logspace(0, 10, 1001)
    a = 1e5 / (1 + 1j * f / 100) / (1 + 1j * f / 150e6)
    g1, u1, q1 = m.open_loop(f, a)
    g2, u2, q2 = m.open_loop(f, -a)   # the drop is counted from the DC phase, so p2 is the same
    assert (g1, u1) == pytest.approx((g2, u2)) and q2 == pytest.approx(q1, rel=1e-6)


def exp_step(t, t0, v0, v1, tau):
    return np.where(t < t0, v0, v1 + (v0 - v1) * np.exp(-(t - t0) / tau))


def test_settling_time_rising_and_falling():
    t = np.linspace(0, 5e-6, 50001)
    tau = 20e-9
    up = exp_step(t, 1e-6, -0.8, 0.8, tau)
    ts = m.settling_time(t, up, 1e-6, 4e-6, 0.8, 0.8e-3)
    assert ts == pytest.approx(tau * math.log(1.6 / 0.8e-3), rel=2e-3)
    down = exp_step(t, 1e-6, 0.8, -0.8, 2 * tau)
    ts2 = m.settling_time(t, down, 1e-6, 4e-6, -0.8, 0.8e-3)
    assert ts2 == pytest.approx(2 * ts, rel=3e-3)


def test_settling_time_counts_the_last_exit_and_never_settled_fails():
    t = np.linspace(0, 2e-6, 20001)
    v = 0.8 + 0.01 * np.exp(-t / 50e-9) * np.cos(2 * np.pi * 20e6 * t)   # ringing about the final value
    ts = m.settling_time(t, v, 0.0, 2e-6, 0.8, 0.8e-3)
    env = 50e-9 * math.log(0.01 / 0.8e-3)
    assert env - 30e-9 < ts <= env
    with pytest.raises(m.MeasureError):
        m.settling_time(t, v + 0.002, 0.0, 2e-6, 0.8, 0.8e-3)   # a 2 mV offset never enters the band


def test_edge_time_direction():
    t = np.linspace(0, 10, 1001)
    d = np.where((t > 2) & (t < 6), 1.8, 0.0)
    assert m.edge_time(t, d, 0.9, rising=True) == pytest.approx(2, abs=0.011)
    assert m.edge_time(t, d, 0.9, rising=False) == pytest.approx(6, abs=0.011)
    with pytest.raises(m.MeasureError):
        m.edge_time(t, d, 0.9, rising=True, after=3)


def test_endpoint_deviation_and_inl():
    codes = np.arange(1024)
    lsb = 1.6 / 1023
    bow = 0.75 * lsb * 4 * codes * (1023 - codes) / 1023 ** 2   # 0.75 LSB peak at midscale
    v = -0.8 + codes * lsb + bow
    assert m.inl_lsb(v) == pytest.approx(0.75, abs=1e-3)
    assert m.inl_lsb(v - 2 * bow) == pytest.approx(0.75, abs=1e-3)   # sign of the bow does not matter
    dev, span, got_lsb = m.endpoint_deviation_lsb({0: v[0], 1023: v[1023], 512: v[512]})
    assert span == pytest.approx(1.6) and got_lsb == pytest.approx(lsb)
    assert dev[512] == pytest.approx(0.75, abs=1e-3)


def test_linearity_inputs_that_must_fail():
    with pytest.raises(m.MeasureError):
        m.inl_lsb(np.zeros(1000))
    with pytest.raises(m.MeasureError):
        m.endpoint_deviation_lsb({0: 0.8, 1023: -0.8})       # inverted polarity
    with pytest.raises(m.MeasureError):
        m.endpoint_deviation_lsb({0: 0.0, 512: 0.1})          # an endpoint missing


def test_worst_in_both_orders():
    assert m.worst([0.2, -0.7]) == -0.7
    assert m.worst([-0.7, 0.2]) == -0.7
    assert m.worst([3.0, 1.0], key=lambda x: x) == 3.0
    assert m.worst([1.0, 3.0], key=lambda x: x) == 3.0
    with pytest.raises(m.MeasureError):
        m.worst([])


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


@pytest.mark.parametrize("text, column", [
    (None, "a"),                                   # missing file
    ("time a\n0 1\n1 x\n2 3\n", "a"),           # garbled number
    ("time a\n0 1\n1 2\n2 3\n", "b"),           # no such column
    ("time a\n0 1\n", "a"),                      # one row only
    ("time a\n0 1\n1 2 5\n2 3\n", "a"),         # a row longer than the header
])
def test_read_table_refuses_bad_input(tmp_path, text, column):
    path = tmp_path / "t.dat"
    if text is not None:
        write(path, text)
    with pytest.raises(m.MeasureError):
        m.read_table(str(path), [column])


INNER = [0.9, 0.7, 0.7, 0.35, 0.35, 1.1, 1.1]     # vcm x1 x2 bpg1 bpg2 bng1 bng2 at both DC points


def settle_files(d, tau_r, tau_f, v_hi=0.799, v_lo=-0.8, x1_end=0.7):
    t = np.linspace(0, 5.5e-6, 55001)
    d9 = np.where((t >= 0.5e-6) & (t < 3e-6), 1.8, 0.0)
    vod = np.where(t < 3e-6, exp_step(t, 0.5e-6, v_lo, v_hi, tau_r), exp_step(t, 3e-6, v_hi, v_lo, tau_f))
    x1 = np.where(t < 3e-6, 0.7, exp_step(t, 3e-6, 0.7, x1_end, 20e-9))
    write(os.path.join(d, "settle.dat"), "time vod d9 vcm x1 x2 bpg1 bpg2 bng1 bng2\n" + "".join(
        f"{a:.9e} {b:.9e} {c:.3f} 0.9 {e:.9e} 0.7 0.35 0.35 1.1 1.1\n" for a, b, c, e in zip(t, vod, d9, x1)))
    write(os.path.join(d, "settle_final.txt"), f"{v_hi} {v_lo}\n")
    header = "outp vod vcm x1 x2 bpg1 bpg2 bng1 bng2\n"
    for name, v in (("settle_op1023.dat", v_hi), ("settle_op0.dat", v_lo)):
        write(os.path.join(d, name), header + " ".join(f"{x:.9e}" for x in [0.0, v] + INNER) + "\n")
        write_sat(os.path.join(d, "sat_" + name[:-4]))


def test_post_settle_refuses_a_final_that_an_inner_net_leaves(tmp_path):
    # outputs settle, but a stage-1 output runs 50 mV away from its DC point after the falling step
    settle_files(str(tmp_path), 10e-9, 25e-9, x1_end=0.75)
    with pytest.raises(m.MeasureError, match="x1 ends its hold"):
        post.bench_settle(str(tmp_path), vdd=1.8)


def test_post_settle_rising_then_falling(tmp_path):
    settle_files(str(tmp_path), 10e-9, 25e-9)
    figs = post.bench_settle(str(tmp_path), vdd=1.8)
    assert [n for n, _ in figs] == ["t_settle_ns", "t_settle_ns"]
    assert figs[0][1] == pytest.approx(10 * math.log(1.599 / 0.8e-3), rel=0.01)
    assert figs[1][1] == pytest.approx(25 * math.log(1.599 / 0.8e-3), rel=0.01)


def test_post_settle_against_the_wrong_final_fails(tmp_path):
    settle_files(str(tmp_path), 10e-9, 25e-9)
    write(os.path.join(str(tmp_path), "settle_final.txt"), "0.801 -0.8\n")   # 2 mV off the true final value
    with pytest.raises(m.MeasureError):
        post.bench_settle(str(tmp_path), vdd=1.8)
    write(os.path.join(str(tmp_path), "settle_final.txt"), "-0.8 0.799\n")   # swapped
    with pytest.raises(m.MeasureError):
        post.bench_settle(str(tmp_path), vdd=1.8)


def test_post_func_reads_each_range_against_its_own_line(tmp_path):
    codes = tmp_path / "f.codes"
    write(codes, "0 1 1\n1023 1 1\n512 1 1\n512 0 1\n0 0 1\n1023 0 1\n512 0 1\n")
    lsb_h, lsb_l = 1.6 / 1023, 0.8 / 1023
    level = {(0, 1): -0.8, (1023, 1): 0.8, (512, 1): -0.8 + 512 * lsb_h + 0.3 * lsb_h,
             (0, 0): -0.4, (1023, 0): 0.4}
    level[(512, 0)] = -0.4 + 512 * lsb_l - 0.6 * lsb_l
    steps = [(0, 1), (1023, 1), (512, 1), (512, 0), (0, 0), (1023, 0), (512, 0)]
    t = np.linspace(0, 7e-6, 7001)
    vod = np.array([level[steps[min(int(x / 1e-6), 6)]] for x in t])
    write(tmp_path / "func.dat", "time vod\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, vod)))
    figs = dict(post.bench_func(str(tmp_path), "func", str(codes)))
    assert figs["max_dev_lsb"] == pytest.approx(0.6, abs=0.01)
    assert figs["fs_hi_v"] == pytest.approx(1.6) and figs["fs_lo_v"] == pytest.approx(0.8)


def test_post_command_fails_on_a_missing_run(tmp_path):
    r = subprocess.run([sys.executable, os.path.join(ROOT, "benches", "post.py"), "loop", str(tmp_path)],
                       capture_output=True, text=True)
    assert r.returncode == 1 and "=" not in r.stdout


def test_density_at_interpolates_in_log_log_and_refuses_outside():
    f = np.logspace(3, 7, 41)
    v = 50e-9 * np.sqrt(1 + 1e5 / f)        # flicker corner at 100 kHz: sqrt(2) x 50 nV there
    assert m.density_at(f, v, 1e5) == pytest.approx(50e-9 * math.sqrt(2), rel=1e-9)
    assert m.density_at(f, v, 1.5e5) == pytest.approx(50e-9 * math.sqrt(1 + 1 / 1.5), rel=0.01)
    with pytest.raises(m.MeasureError):
        m.density_at(f, v, 1e8)
    with pytest.raises(m.MeasureError):
        m.density_at(f, -v, 1e5)


def openloop_file(d, a, f, moved=0.0):
    write(os.path.join(d, "openloop.dat"),
          "frequency re_a im_a\n" + "".join(f"{x:.9e} {v.real:.9e} {v.imag:.9e}\n" for x, v in zip(f, a)))
    kick_file(d, moved)


def kick_file(d, moved, net="bng1", kick="kick.dat", op="op"):
    """A kicked transient whose named net ends `moved` volts from where it started; the others return. The operating
    point that it starts from is written beside it."""
    names = post.KICK_NETS
    start = [0.0, 0.9, 0.7, 0.7, 0.35, 0.35, 1.1, 1.1]
    end = [v + (moved if n == net else 1e-6) for n, v in zip(names, start)]
    rows = [[0.0] + start, [1e-6] + start, [2e-6] + end]
    write(os.path.join(d, kick),
          "time " + " ".join(names) + "\n" + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in rows))
    write(os.path.join(d, op), " ".join(names) + "\n" + " ".join(f"{x:.9e}" for x in start) + "\n")
    write_sat(os.path.join(d, "sat_" + op.removesuffix(".dat")))


def test_working_point_window_and_its_worst_net(tmp_path):
    kick_file(str(tmp_path), 0.4e-3)                       # bng1 (10 mV window) back within 0.4 mV
    assert post.working_point(str(tmp_path)) == pytest.approx(0.4e-3, rel=1e-3)
    kick_file(str(tmp_path), 6e-3, net="x2")               # an inner net 6 mV off is inside its window
    assert post.working_point(str(tmp_path)) == pytest.approx(6e-3, rel=1e-3)
    kick_file(str(tmp_path), -20e-3, net="x2")
    with pytest.raises(m.MeasureError, match="x2 moved 20 mV"):
        post.working_point(str(tmp_path))
    kick_file(str(tmp_path), 2e-3, net="vcm")              # the output common mode has 1 mV
    with pytest.raises(m.MeasureError, match="vcm moved 2 mV"):
        post.working_point(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "kick.dat"))
    with pytest.raises(m.MeasureError, match="missing"):
        post.working_point(str(tmp_path))


def test_the_worst_net_is_judged_against_its_own_window():
    t = {"scale": np.array([0.0, 1.0]), "a": np.array([0.0, 5e-3]), "b": np.array([0.0, 0.9e-3])}
    ratio, name, dev = m.kick_deviation(t, ["a", "b"], {"a": 10e-3, "b": 1e-3})
    assert name == "b" and ratio == pytest.approx(0.9) and dev == pytest.approx(0.9e-3)
    ratio, name, _ = m.kick_deviation(t, ["b", "a"], {"a": 10e-3, "b": 1e-3})
    assert name == "b"


def test_post_openloop_refuses_a_point_it_cannot_rebuild(tmp_path):
    # the kicks moved the outputs and there is no run deck to measure the settled state with: no figure
    f = np.logspace(-2, 9, 551)
    openloop_file(str(tmp_path), 10 ** (145 / 20) / (1 + 1j * f / 1.0) / (1 + 1j * f / 150e6), f, moved=0.5)
    with pytest.raises(m.MeasureError, match="settled state"):
        post.bench_openloop(str(tmp_path))


def test_settled_deck_drops_the_kicks_and_sets_every_node():
    run = "* t\n.nodeset v(old)=1\nx1 a b sub\nikbn 0 BNO1 dc 0 pulse(0 1u 100n)\nikout 0 OUTP dc 0\nikbpx 0 q 1\n.control\nop\n.endc\n.end\n"
    ic = "* state\n.ic v(a) = 1\n.ic v(xamp.x1) = 0.25\n"
    deck = post.settled_deck(run, ic, ".control\nac\n.endc\n.end\n")
    assert "ikbn" not in deck and "ikout" not in deck and "ikbpx 0 q 1" in deck
    assert ".nodeset v(a) = 1" in deck and "v(old)" not in deck and ".nodeset v(xamp.x1) = 0.25" in deck
    assert deck.count(".control") == 1 and "\nac\n" in deck
    with pytest.raises(m.MeasureError):
        post.settled_deck(run.replace(".control", "*"), ic, ".control\n.endc\n")
    with pytest.raises(m.MeasureError):
        post.settled_deck(run, "* nothing\n", ".control\n.endc\n")


def test_post_openloop_prints_the_gain_even_when_the_amplifier_is_dead(tmp_path):
    f = np.logspace(-2, 9, 551)
    openloop_file(str(tmp_path), 10 ** (145 / 20) / (1 + 1j * f / 1.0) / (1 + 1j * f / 150e6), f)
    figs = post.bench_openloop(str(tmp_path))
    assert figs["gain_db"] == pytest.approx(145 - 3.01, abs=0.05)
    assert figs["p2_mhz"] == pytest.approx(150, rel=0.01)
    openloop_file(str(tmp_path), 0.3 / (1 + 1j * f / 1e3), f)          # below 0 dB everywhere
    figs = post.bench_openloop(str(tmp_path))
    assert figs == {"gain_db": pytest.approx(20 * math.log10(0.3), abs=0.01)}


# the booster window (benches/post.py bench_boost)
def boost_file(d, beta_hi, beta_lo):
    """Ideal probe data (current injection at a node of infinite impedance, so T = Tv) for: the main loop
    T = A beta in each range with A = 1e7 / (1 + jf/1 Hz) / (1 + jf/300 MHz); booster loops of 1000 with poles at
    50 kHz (P) and 30 kHz (N), so UGFs of 50 and 30 MHz; booster CM loops of 100 with a pole at 100 kHz."""
    f = np.logspace(-2, 10, 1201)
    a = 1e7 / (1 + 1j * f / 1.0) / (1 + 1j * f / 300e6)
    loops = {"hi_": a * beta_hi, "lo_": a * beta_lo, "bp_": 1e3 / (1 + 1j * f / 50e3),
             "bn_": 1e3 / (1 + 1j * f / 30e3), "pc_": 100 / (1 + 1j * f / 100e3), "nc_": 100 / (1 + 1j * f / 100e3)}
    cols = {}
    for key, t in loops.items():
        cols[key + "va"] = np.ones_like(t)
        cols[key + "vn"] = -t
        cols[key + "ia"] = np.full_like(t, 1e-9)
    cols["hi_vo"] = a
    names = post.columns("hi_", ["va", "vn", "vo", "ia"]) + sum(
        (post.columns(k, ["va", "vn", "ia"]) for k in ("lo_", "bp_", "bn_", "pc_", "nc_")), [])
    values = {f"{p}_{k}": getattr(v, "real" if p == "re" else "imag") for k, v in cols.items() for p in ("re", "im")}
    write(os.path.join(d, "boost.dat"), "frequency " + " ".join(names) + "\n" + "".join(
        " ".join(f"{x:.9e}" for x in [f[i]] + [values[n][i] for n in names]) + "\n" for i in range(f.size)))
    for rng in ("hi", "lo"):
        kick_file(d, 0.0, kick=f"kick_{rng}", op=f"op_{rng}")


def test_boost_window_takes_the_faster_range_in_either_order(tmp_path):
    for beta_hi, beta_lo in ((0.5, 2 / 3), (2 / 3, 0.5)):
        boost_file(str(tmp_path), beta_hi, beta_lo)
        figs = post.bench_boost(str(tmp_path))
        fc_worst = 1e7 * max(beta_hi, beta_lo)
        assert figs["fc_hi_mhz"] == pytest.approx(1e7 * beta_hi / 1e6, rel=0.01)
        assert figs["fc_lo_mhz"] == pytest.approx(1e7 * beta_lo / 1e6, rel=0.01)
        assert figs["ugf_p_mhz"] == pytest.approx(50, rel=0.01) and figs["ugf_n_mhz"] == pytest.approx(30, rel=0.01)
        assert figs["ugf_fc_p"] == pytest.approx(50e6 / fc_worst, rel=0.01)
        assert figs["ugf_fc_n"] == pytest.approx(30e6 / fc_worst, rel=0.01)
        assert figs["p2_mhz"] == pytest.approx(300, rel=0.02)
        assert figs["p2_ugf_p"] == pytest.approx(6.0, rel=0.02) and figs["p2_ugf_n"] == pytest.approx(10.0, rel=0.02)
        assert figs["pm_p_deg"] == pytest.approx(90, abs=0.5) and figs["cmpm_n_deg"] == pytest.approx(90.6, abs=0.3)
