import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import post  # noqa: E402
from test_measure import F, known_loop  # noqa: E402
from test_saturation import write_sat  # noqa: E402

NETS = post.KICK_NETS
START = [2.46e-6, 0.8934, 0.6964, 0.6964, 0.3943, 0.3943, 1.0871, 1.0871]

# the loop bench's kicked transient with booster_n wired straight (tt, high range), a few of its samples typed in:
# the kicks into BNG1 and X1 throw the N-side cascode gates to the rails and vod to +1.69 V, where it stays
LATCHED = [
    (0.0, START),
    (55.4e-9, [4.44e-4, 0.8935, 0.6962, 0.6967, 0.3942, 0.3943, 1.0959, 1.0822]),
    (95.4e-9, [0.2208, 0.7797, 0.6918, 0.7320, 0.3592, 0.4263, 1.6991, 0.3793]),
    (237.4e-9, [1.4899, 0.7883, 0.6504, 0.8319, 0.3323, 0.4547, 1.7969, 0.0824]),
    (441.4e-9, [1.6145, 0.8155, 0.6585, 1.6348, 0.4576, 0.3469, 1.7960, 0.0820]),
    (601.4e-9, [1.6885, 0.8516, 0.6448, 1.6833, 0.5420, 0.2140, 1.7965, 0.0821]),
    (641.4e-9, [1.6861, 0.8504, 0.6458, 1.6833, 0.5422, 0.2121, 1.7965, 0.0821]),
    (681.4e-9, [1.6850, 0.8499, 0.6460, 1.6834, 0.5423, 0.2112, 1.7965, 0.0821]),
    (700.0e-9, [1.6848, 0.8498, 0.6460, 1.6834, 0.5423, 0.2111, 1.7965, 0.0821]),
]


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


def write_kick(d, rows, stem="kick", op_stem="op", op=None, **sat):
    """A kicked transient, the operating point it should start from, and that point's device listing (healthy
    unless sat says otherwise)."""
    write(os.path.join(d, stem), "time " + " ".join(NETS) + "\n"
          + "".join(" ".join(f"{x:.9e}" for x in [t] + v) + "\n" for t, v in rows))
    write(os.path.join(d, op_stem), "vdd " + " ".join(NETS) + "\n"
          + " ".join(f"{x:.9e}" for x in [1.8] + (op or rows[0][1])) + "\n")
    write_sat(os.path.join(d, f"sat_{op_stem}"), **sat)


def returning(tail_bump=0.0, net="vod", t_bump=650e-9):
    """A kicked transient that leaves and comes back; `net` is off by tail_bump at t_bump."""
    times = [0.0, 60e-9, 200e-9, 400e-9, 550e-9, t_bump, 690e-9, 700e-9]
    rows = []
    for t in times:
        v = list(START)
        if 50e-9 < t < 400e-9:
            v = [x + 0.02 for x in v]
        if t == t_bump:
            v[NETS.index(net)] += tail_bump
        rows.append((t, v))
    return rows


def loop_run(d, kick_rows):
    va1, vn1, ia2, _ = known_loop()
    vo1 = 2 * vn1
    cols = {"va1": va1, "vn1": vn1, "vo1": vo1, "ia2": ia2}
    names = [f"{p}_{s}" for s in ("va1", "vn1", "vo1", "ia2") for p in ("re", "im")]
    write(os.path.join(d, "loop.dat"), "frequency " + " ".join(names) + "\n" + "".join(
        " ".join(f"{x:.9e}" for x in [F[i]] + [getattr(cols[n[3:]][i], "real" if n[:2] == "re" else "imag")
                                              for n in names]) + "\n" for i in range(F.size)))
    write_kick(d, kick_rows)


def test_the_kick_check_judges_the_whole_tail_not_the_last_sample():
    # vod 3 mV off 50 ns before the end and back at the last sample: refused; the same bump 150 ns before the end,
    # outside the tail, is part of the kicks and passes
    def table(rows):
        t = np.array([r[0] for r in rows])
        return {"scale": t, **{n: np.array([r[1][k] for r in rows]) for k, n in enumerate(NETS)}}
    with pytest.raises(m.MeasureError, match="vod moved 3 mV"):
        m.check_working_point(table(returning(3e-3, t_bump=650e-9)), NETS, post.KICK_WINDOW)
    assert m.check_working_point(table(returning(3e-3, t_bump=550e-9 - 1e-12)), NETS, post.KICK_WINDOW) < 1e-3
    # a bump of either sign inside the tail, on an inner net with its 10 mV window
    with pytest.raises(m.MeasureError, match="bng2 moved 12 mV"):
        m.check_working_point(table(returning(-12e-3, net="bng2")), NETS, post.KICK_WINDOW)
    assert m.check_working_point(table(returning(6e-3, net="bng2")), NETS, post.KICK_WINDOW) == pytest.approx(6e-3)


def test_the_loop_reader_measures_a_proved_point(tmp_path):
    loop_run(str(tmp_path), returning())
    figs = post.bench_loop(str(tmp_path))
    _, _, _, t = known_loop()
    fc, pm = m.crossover(F, t)
    assert figs["pm_deg"] == pytest.approx(pm, abs=0.05) and figs["fc_mhz"] == pytest.approx(fc / 1e6, rel=1e-3)


def test_the_loop_reader_refuses_a_latched_kick_record(tmp_path):
    loop_run(str(tmp_path), LATCHED)
    with pytest.raises(m.MeasureError, match="not the working point: vod moved 1.69e\\+03 mV"):
        post.bench_loop(str(tmp_path))


def test_the_loop_reader_refuses_a_kick_from_another_point(tmp_path):
    loop_run(str(tmp_path), returning())
    write_kick(str(tmp_path), returning(), op=[START[0], START[1] + 0.2] + START[2:])
    with pytest.raises(m.MeasureError, match="does not start at the analysis's operating point \\(vcm"):
        post.bench_loop(str(tmp_path))


def test_the_loop_reader_fails_without_its_records(tmp_path):
    loop_run(str(tmp_path), returning())
    os.remove(os.path.join(str(tmp_path), "op"))
    with pytest.raises(m.MeasureError, match="missing"):
        post.bench_loop(str(tmp_path))
    loop_run(str(tmp_path), returning())
    write(os.path.join(str(tmp_path), "kick"), "time vod\n0 1\n1e-6 x\n")
    with pytest.raises(m.MeasureError):
        post.bench_loop(str(tmp_path))


def test_the_common_mode_and_noise_readers_refuse_a_latched_point(tmp_path):
    d = str(tmp_path)
    write_kick(d, LATCHED)
    write(os.path.join(d, "cmloop.dat"), "frequency re_va1 im_va1 re_vn1 im_vn1 re_ia2 im_ia2\n"
          + "".join(f"{f:.6e} 1 0 -10 0 0.1 0\n" for f in F))
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_cmloop(d)
    write(os.path.join(d, "noise.dat"), "frequency vn\n1e3 1e-7\n1e5 6e-8\n1e7 5e-8\n")
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_noise(d)
    write_kick(d, returning())
    assert post.bench_noise(d)["vn_100k_nv"] == pytest.approx(60.0)


def test_the_booster_reader_needs_both_ranges_proved(tmp_path):
    d = str(tmp_path)
    write_kick(d, returning(), "kick_hi", "op_hi")
    write_kick(d, LATCHED, "kick_lo", "op_lo")
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_boost(d)
    write_kick(d, returning(), "kick_lo", "op_lo")
    write_kick(d, LATCHED, "kick_hi", "op_hi")
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_boost(d)


def supply_run(d, idd, stop=3e-6, kick_rows=None):
    t = np.linspace(0, stop, 301)
    write(os.path.join(d, "supply.dat"), "time idd\n" + "".join(f"{a:.9e} {b:.9e}\n" for a, b in zip(t, idd(t))))
    write_kick(d, kick_rows or [(x * stop / 0.7e-6, v) for x, v in returning()])


def test_the_supply_reader_averages_the_idle_window(tmp_path):
    d = str(tmp_path)
    # 1.2 mA while the kicks settle, then 0.95 mA with a 0.1 mA ripple that averages out over the window
    supply_run(d, lambda t: np.where(t < 2e-6, 1.2e-3, 0.95e-3 + 0.1e-3 * np.sin(2 * np.pi * (t - 2e-6) / 0.5e-6)))
    assert post.bench_supply(d)["idd_ma"] == pytest.approx(0.95, rel=2e-3)
    supply_run(d, lambda t: np.full_like(t, 0.48e-3))
    assert post.bench_supply(d)["idd_ma"] == pytest.approx(0.48, rel=1e-6)


def test_the_supply_reader_refuses_a_latched_point_a_short_run_and_a_missing_record(tmp_path):
    d = str(tmp_path)
    supply_run(d, lambda t: np.full_like(t, 0.9e-3), kick_rows=[(t * 3e-6 / 0.7e-6, v) for t, v in LATCHED])
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_supply(d)
    supply_run(d, lambda t: np.full_like(t, 0.9e-3), stop=2.5e-6)
    with pytest.raises(m.MeasureError, match="before the idle window ends"):
        post.bench_supply(d)
    supply_run(d, lambda t: np.full_like(t, -0.9e-3))
    with pytest.raises(m.MeasureError, match="not positive"):
        post.bench_supply(d)
    os.remove(os.path.join(d, "supply.dat"))
    with pytest.raises(m.MeasureError, match="missing"):
        post.bench_supply(d)
    # its kicked transient must start at the deck's operating point, which must be held
    supply_run(d, lambda t: np.full_like(t, 0.9e-3))
    write_kick(d, returning(), op=[START[0] + 5e-3] + START[1:])
    with pytest.raises(m.MeasureError, match="does not start at the analysis's operating point \\(vod"):
        post.bench_supply(d)
    supply_run(d, lambda t: np.full_like(t, 0.9e-3))
    write_kick(d, returning(), vrefbn=0.95)
    with pytest.raises(m.MeasureError, match="bng1/bng2 is 137.1 mV from VREFBN"):
        post.bench_supply(d)


# the cmloop bench's operating point with booster_n wired straight at ss_cold (ngspice's transient operating point):
# already latched, and stable, so its kicked transient returns to it
LATCHED_STABLE = [1.6731, 0.8422, 0.6252, 1.6135, 0.3529, 0.0652, 1.7045, 0.0654]


def test_a_stable_latch_is_not_the_working_point(tmp_path):
    d = str(tmp_path)
    rows = [(t, [x + (0.3e-3 if 50e-9 < t < 400e-9 else 0.0) for x in LATCHED_STABLE])
            for t in (0.0, 100e-9, 300e-9, 650e-9, 700e-9)]
    # even with a listing in saturation and the boosters' references where their outputs sit, the midscale bounds
    # refuse it
    write_kick(d, rows, vrefbp=0.209, vrefbn=0.885)
    assert m.check_working_point(m.read_table(os.path.join(d, "kick"), NETS), NETS, post.KICK_WINDOW) < 1e-3
    write(os.path.join(d, "cmloop.dat"), "frequency re_va1 im_va1 re_vn1 im_vn1 re_ia2 im_ia2\n"
          + "".join(f"{f:.6e} 1 0 -10 0 0.1 0\n" for f in F))
    with pytest.raises(m.MeasureError, match="vod 1673 mV at code 512"):
        post.bench_cmloop(d)


@pytest.mark.parametrize("vod, vcm, ok", [(9e-3, 0.9, True), (-9e-3, 0.9, True), (11e-3, 0.9, False),
                                          (-11e-3, 0.9, False), (0.0, 0.876, True), (0.0, 0.924, True),
                                          (0.0, 0.874, False), (0.0, 0.926, False)])
def test_the_midscale_point_is_held_to_the_offset_and_cm_rows(vod, vcm, ok):
    point = {"vod": vod, "vcm": vcm}
    if ok:
        post.check_midscale(point)
    else:
        with pytest.raises(m.MeasureError, match="not the working point"):
            post.check_midscale(point)


def test_the_midscale_check_fails_without_its_rows(tmp_path):
    config = tmp_path / "x.toml"
    offset = '[[spec]]\nname = "output_offset"\nmin = -10\nmax = 10\nunit = "mV"\n'
    cm = '[[spec]]\nname = "output_cm_error"\nmin = -25\nmax = 25\nunit = "mV"\n'
    config.write_text(offset + cm)
    post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(config))
    config.write_text(offset)
    with pytest.raises(m.MeasureError, match="0 rows named output_cm_error"):
        post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(config))
    config.write_text(offset + offset + cm)
    with pytest.raises(m.MeasureError, match="2 rows named output_offset"):
        post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(config))
    for bad in ('min = -10\n', 'min = "-10"\nmax = 10\n', 'min = 10\nmax = -10\n'):
        config.write_text(f'[[spec]]\nname = "output_offset"\n{bad}unit = "mV"\n' + cm)
        with pytest.raises(m.MeasureError, match="no numeric min below its max"):
            post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(config))
    config.write_text(offset.replace('"mV"', '"V"') + cm)
    with pytest.raises(m.MeasureError, match="not mV"):
        post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(config))
    with pytest.raises(m.MeasureError, match="cannot read"):
        post.check_midscale({"vod": 0.0, "vcm": 0.9}, str(tmp_path / "none.toml"))


def ratio_run(d, values, latched=None):
    write(os.path.join(d, "ratio_points.txt"), "".join(f"{k} {v:.9e}\n" for k, v in values.items()))
    for p in ("h0", "h1023", "l1023", "l0"):
        write_kick(d, LATCHED if p == latched else returning(), f"kick_{p}", f"op_{p}")


def test_the_ratio_reader_takes_each_span_on_proved_points(tmp_path):
    d = str(tmp_path)
    ratio_run(d, {"h0": -0.799, "h1023": 0.801, "l1023": 0.4, "l0": -0.4})
    figs = post.bench_ratio(d)
    assert figs["fs_hi_v"] == pytest.approx(1.6) and figs["fs_lo_v"] == pytest.approx(0.8)
    assert figs["fs_ratio"] == pytest.approx(2.0)
    ratio_run(d, {"h0": -0.8, "h1023": 0.8, "l1023": 0.402, "l0": -0.4})
    assert post.bench_ratio(d)["fs_ratio"] == pytest.approx(1.6 / 0.802)
    for p in ("h0", "l0"):
        ratio_run(d, {"h0": -0.8, "h1023": 0.8, "l1023": 0.4, "l0": -0.4}, latched=p)
        with pytest.raises(m.MeasureError, match="not the working point"):
            post.bench_ratio(d)
    ratio_run(d, {"h0": 0.8, "h1023": -0.8, "l1023": 0.4, "l0": -0.4})
    with pytest.raises(m.MeasureError, match="not positive"):
        post.bench_ratio(d)
    ratio_run(d, {"h0": -0.8, "h1023": 0.8, "l1023": 0.4})
    with pytest.raises(m.MeasureError, match="no value for l0"):
        post.bench_ratio(d)


def headroom_run(d, rows, latched=None):
    write(os.path.join(d, "headroom.txt"), "".join(f"{c} {n} {v}\n" for c, n, v in rows))
    for code in (512, 0, 1023):
        write_kick(d, LATCHED if code == latched else returning(), f"kick_{code}", f"op_{code}")


ROWS = [(512, "xota.xmt", 120.0), (512, "xbn.xml1", 75.5), (0, "xota.xmt", 118.0), (0, "xbn.xml1", 61.2),
        (1023, "xota.xmt", 119.0), (1023, "xbn.xml1", 88.0)]


def test_the_headroom_reader_takes_the_least_margin_on_proved_points(tmp_path):
    d = str(tmp_path)
    headroom_run(d, ROWS)
    assert post.bench_headroom(d) == {"margin_mv": 61.2}
    headroom_run(d, ROWS[::-1])
    assert post.bench_headroom(d) == {"margin_mv": 61.2}
    for code in (512, 1023):
        headroom_run(d, ROWS, latched=code)
        with pytest.raises(m.MeasureError, match="not the working point"):
            post.bench_headroom(d)
    headroom_run(d, ROWS)
    write_kick(d, [(t, LATCHED_STABLE) for t in (0.0, 700e-9)], "kick_512", "op_512", vrefbp=0.209, vrefbn=0.885)
    with pytest.raises(m.MeasureError, match="vod 1673 mV at code 512"):
        post.bench_headroom(d)
    headroom_run(d, ROWS[:4])
    with pytest.raises(m.MeasureError, match="a code missing"):
        post.bench_headroom(d)
    headroom_run(d, ROWS + [(0, "xota.xmt", 10.0)])
    with pytest.raises(m.MeasureError, match="devices repeated"):
        post.bench_headroom(d)
    headroom_run(d, ROWS)
    write(os.path.join(d, "headroom.txt"), "512 xota.xmt nan-ish\n")
    with pytest.raises(m.MeasureError, match="unparsed"):
        post.bench_headroom(d)


def test_the_offset_reader_reads_its_point_once_proved(tmp_path):
    d = str(tmp_path)
    write_kick(d, returning())
    write(os.path.join(d, "offset_op.dat"), "vod vcm_err vlad\n4.2e-3 -1.93e-2 1e-6\n")
    assert post.bench_offset(d) == {"offset_mv": pytest.approx(4.2), "cm_err_mv": pytest.approx(-19.3)}
    write_kick(d, LATCHED)
    with pytest.raises(m.MeasureError, match="not the working point"):
        post.bench_offset(d)


def test_openloop_measures_again_where_a_latched_kick_settles(tmp_path, monkeypatch):
    # the deck writes its kicked transient as "kick"; the second ngspice run (faked here) finds the latched state
    d = str(tmp_path)
    f = np.logspace(-2, 9, 111)
    a = 2e7 / (1 + 1j * f)        # 146 dB at the unstable equilibrium, which must not be the figure
    write(os.path.join(d, "openloop.dat"), "frequency re_a im_a\n"
          + "".join(f"{x:.9e} {v.real:.9e} {v.imag:.9e}\n" for x, v in zip(f, a)))
    write_kick(d, LATCHED)
    write(os.path.join(d, "run.sp"), "* t\nx1 a b sub\nikbn 0 BNO1 dc 0 pulse(0 1u 50n)\n.control\nop\n.endc\n.end\n")
    write(os.path.join(d, "settled.ic"), ".ic v(a) = 1\n")
    end = LATCHED[-1][1]

    def fake_ngspice(args, cwd, stdout, stderr):
        deck = open(os.path.join(cwd, "settled.sp")).read()
        assert args[-1] == "settled.sp" and ".nodeset v(a) = 1" in deck
        assert "set satfile = sat_settled_op\n" in deck and "show m : vds vdsat id l w > $satfile" in deck
        write(os.path.join(cwd, "settled_op.dat"), " ".join(NETS) + "\n" + " ".join(f"{v:.9e}" for v in end) + "\n")
        write_sat(os.path.join(cwd, "sat_settled_op"), vrefbp=0.38, vrefbn=0.94)
        write(os.path.join(cwd, "openloop_settled.dat"), "frequency re_a im_a\n"
              + "".join(f"{x:.9e} 1.78e-2 0\n" for x in f))
        return type("done", (), {"returncode": 0})()

    monkeypatch.setattr(post.subprocess, "run", fake_ngspice)
    figs = post.bench_openloop(d)
    assert figs["gain_db"] == pytest.approx(20 * np.log10(1.78e-2), abs=0.01)


def test_every_dc_reader_refuses_a_point_out_of_saturation(tmp_path):
    # the listing of booster_n's swapped CMFB pair at ff_cold behind a kicked transient that returns (a stable latch)
    from test_saturation import TRIODE_CASE, cells
    d = str(tmp_path)
    loop_run(d, returning())
    assert post.bench_loop(d)["pm_deg"] > 0
    write_sat(os.path.join(d, "sat_op"), cells(TRIODE_CASE))
    with pytest.raises(m.MeasureError, match="7 devices of the amplifier are out of saturation"):
        post.bench_loop(d)
    ratio_run(d, {"h0": -0.8, "h1023": 0.8, "l1023": 0.4, "l0": -0.4})
    write_sat(os.path.join(d, "sat_op_l1023"), cells(TRIODE_CASE))
    with pytest.raises(m.MeasureError, match="out of saturation"):
        post.bench_ratio(d)
    write_kick(d, returning())
    write(os.path.join(d, "offset_op.dat"), "vod vcm_err vlad\n4.2e-3 -1.93e-2 1e-6\n")
    os.remove(os.path.join(d, "sat_op"))
    with pytest.raises(m.MeasureError, match="missing device listing"):
        post.bench_offset(d)


def test_openloop_reads_the_gain_where_a_stable_latch_sits(tmp_path, monkeypatch, capsys):
    # a DC point that its kicks do not leave but whose devices are out of saturation: the gain is read again about
    # the state the kicked transient ends in (the same latch), and that failing figure is printed, with a note
    from test_saturation import TRIODE_CASE, cells
    d = str(tmp_path)
    f = np.logspace(-2, 9, 111)
    write(os.path.join(d, "openloop.dat"), "frequency re_a im_a\n"
          + "".join(f"{x:.9e} 1e7 0\n" for x in f))
    write_kick(d, [(t, LATCHED[-1][1]) for t in (0.0, 700e-9)], devices=cells(TRIODE_CASE), vrefbp=0.38,
               vrefbn=0.94)
    write(os.path.join(d, "run.sp"), "* t\nx1 a b sub\n.control\nop\n.endc\n.end\n")
    write(os.path.join(d, "settled.ic"), ".ic v(a) = 1\n")

    def fake_ngspice(args, cwd, stdout, stderr):
        write(os.path.join(cwd, "settled_op.dat"), " ".join(NETS) + "\n"
              + " ".join(f"{v:.9e}" for v in LATCHED[-1][1]) + "\n")
        write_sat(os.path.join(cwd, "sat_settled_op"), cells(TRIODE_CASE), vrefbp=0.38, vrefbn=0.94)
        write(os.path.join(cwd, "openloop_settled.dat"), "frequency re_a im_a\n"
              + "".join(f"{x:.9e} 1.78e-2 0\n" for x in f))
        return type("done", (), {"returncode": 0})()

    monkeypatch.setattr(post.subprocess, "run", fake_ngspice)
    assert post.bench_openloop(d)["gain_db"] == pytest.approx(20 * np.log10(1.78e-2), abs=0.01)
    out = capsys.readouterr().out
    assert "not the working point (sat_op): 7 devices" in out
    assert "at the settled state, not the working point (sat_settled_op): 7 devices" in out
