import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import guess  # noqa: E402
import measure as m  # noqa: E402
import post  # noqa: E402

CORNERS = [dict(name="tt", process="tt", vdd=1.8, temp=27),
           dict(name="ss_hot", process="ss", vdd=1.71, temp=125, res="high", cap="high"),
           dict(name="ss_cold", process="ss", vdd=1.71, temp=-40, res="high", cap="high"),
           dict(name="ff_cold", process="ff", vdd=1.89, temp=-40, res="low", cap="low")]


def level(corner, rng, code, net):
    """A distinct, curved level for every corner, range and net, so that a wrong pick or a wrong segment shows."""
    i, j = [c["name"] for c in CORNERS].index(corner), list(guess.NETS).index(net)
    return 0.2 * i + 0.05 * rng + 0.001 * j + 1e-4 * code + 1e-7 * code ** 2


def tables():
    dac = {c["name"]: {rng: {code: {r: level(c["name"], rng, code, r) for r in guess.NETS} for code in guess.CODES}
                       for rng in (1, 0)} for c in CORNERS}
    amp = {c["name"]: {r: 1.0 + level(c["name"], 0, 0, r) for r, n in guess.ALONE.items() if n} for c in CORNERS}
    return dac, amp


def evaluate(tmp_path, temp, vdd, exprs, params=""):
    """Values of parameter expressions in ngspice under the generated include, as a deck at (temp, vdd) sees them."""
    dac, amp = tables()
    inc = tmp_path / "guess.sp"
    inc.write_text(guess.include_text(CORNERS, dac, amp, "0123456789abcdef"))
    lines = ["* guess test", f".temp {temp}", f".param vdd={vdd} {params}", f".include {inc}"]
    for k, e in enumerate(exprs):
        lines += [f"r{k} n{k} 0 1meg", f"c{k} n{k} 0 1p", f".ic v(n{k})={{{e}}}"]
    lines += [".control", "tran 1p 2p uic"] + [f"let a{k} = v(n{k})[0]\necho \"value {k} $&a{k}\"" for k in
                                               range(len(exprs))] + [".endc", ".end"]
    deck = tmp_path / "t.sp"
    deck.write_text("\n".join(lines) + "\n")
    r = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                       env=guess.ngspice_env(str(tmp_path / "init")))
    got = {}
    for ln in r.stdout.splitlines():
        w = ln.split()
        if len(w) == 3 and w[0] == "value":
            got[int(w[1])] = float(w[2])
    assert r.returncode == 0 and len(got) == len(exprs), r.stdout + r.stderr
    return [got[k] for k in range(len(exprs))]


@pytest.mark.parametrize("corner", CORNERS, ids=lambda c: c["name"])
def test_each_locked_corner_gets_its_own_levels(tmp_path, corner):
    n = corner["name"]
    got = evaluate(tmp_path, corner["temp"], corner["vdd"],
                   ["guess_xota_x1(0, 1)", "guess_bpg2(1023, 0)", "guess_xota_x2(384, 1)", "guess_outn(900, 0)",
                    "guess_amp_bng1", "guess_w_tt + guess_w_ss_hot + guess_w_ss_cold + guess_w_ff_cold",
                    "guess_bit(1023, 9) + 2*guess_bit(512, 8) + 4*guess_bit(5, 2)"])
    # between two codes of the table the guess is the line through them
    mid = (level(n, 1, 256, "xota_x2") + level(n, 1, 512, "xota_x2")) / 2
    late = level(n, 0, 768, "outn") + (level(n, 0, 1023, "outn") - level(n, 0, 768, "outn")) * (900 - 768) / 255
    want = [level(n, 1, 0, "xota_x1"), level(n, 0, 1023, "bpg2"), mid, late, 1.0 + level(n, 0, 0, "bng1"), 1.0, 5.0]
    assert got == pytest.approx(want, abs=2e-4)


def test_a_crossing_takes_the_nearest_locked_corner(tmp_path):
    # 1.71 V at 125 C is ss_hot's; 1.89 V at -30 C lies nearest ff_cold, 1.8 V at 60 C nearest tt (27 C, 1.8 V)
    got = evaluate(tmp_path, 125, 1.71, ["guess_xota_x1(512, 1)"])
    assert got[0] == pytest.approx(level("ss_hot", 1, 512, "xota_x1"), abs=2e-4)
    got = evaluate(tmp_path, -30, 1.89, ["guess_xota_x1(512, 1)"])
    assert got[0] == pytest.approx(level("ff_cold", 1, 512, "xota_x1"), abs=2e-4)
    got = evaluate(tmp_path, 60, 1.8, ["guess_xota_x1(512, 1)", "guess_w_tt"])
    assert got == pytest.approx([level("tt", 1, 512, "xota_x1"), 1.0], abs=2e-4)


def test_an_incomplete_table_writes_no_include():
    dac, amp = tables()
    del dac["ss_cold"][0][768]["vbnc"]
    with pytest.raises(m.MeasureError, match="ss_cold"):
        guess.include_text(CORNERS, dac, amp, "0123456789abcdef")
    dac, amp = tables()
    del amp["ff_cold"]
    with pytest.raises(m.MeasureError, match="ff_cold"):
        guess.include_text(CORNERS, dac, amp, "0123456789abcdef")


def test_the_state_is_read_at_the_end_of_each_hold():
    t = np.linspace(0, 10e-6, 1001)
    table = {"scale": t}
    table.update({r: t * 1e5 for r in guess.NETS})
    states = guess.states_at(table, [3.0, 5.0, 10.0], guess.NETS)
    assert [states[k]["xota_x1"] for k in range(3)] == pytest.approx([0.3, 0.5, 1.0])
    with pytest.raises(m.MeasureError, match="does not reach"):
        guess.states_at(table, [3.0, 12.0], guess.NETS)


def test_a_dc_point_away_from_the_transient_is_refused():
    start = {r: 0.5 for r in guess.NETS}
    near = dict(start, xota_x1=0.51, bpg2=0.49)
    guess.check_near(near, start, "t")
    guess.check_near(start, near, "t")
    far = dict(start, bng1=0.53)
    with pytest.raises(m.MeasureError, match="bng1"):
        guess.check_near(far, start, "t")
    with pytest.raises(m.MeasureError, match="bng1"):
        guess.check_near(start, far, "t")


def test_the_corner_table_must_be_whole(tmp_path):
    path = tmp_path / "corners.toml"
    path.write_text('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\n')
    with pytest.raises(m.MeasureError, match="temp"):
        guess.read_corners(str(path))
    path.write_text("# nothing\n")
    with pytest.raises(m.MeasureError, match="corner"):
        guess.read_corners(str(path))


def test_model_cards_follow_the_corner():
    text = guess.model_lines(CORNERS[2])
    assert "parameters_fet_ss.spice" in text and "parameters_res_high.spice" in text
    assert "res_high__cap_high.spice" in text and "res_nom" not in text
    assert ".temp -40\n" in text and ".param vdd=1.71\n" in text
    assert "res_nom" in guess.model_lines(CORNERS[0])
    with pytest.raises(m.MeasureError, match="no section"):
        guess.model_lines(dict(CORNERS[0], process="xx"))


def test_settled_deck_drops_the_guess_block():
    run = ("* t\n.param guess_temp=27\n.control\nalterparam guess_temp = $temp\nreset\n.endc\n"
           ".nodeset v(a)={guess_xota_x1(code, rhi)}\nx1 a b sub\n.control\nop\n.endc\n.end\n")
    deck = post.settled_deck(run, ".ic v(a) = 0.7\n", ".control\nac\n.endc\n.end\n")
    assert deck.count(".control") == 1 and "alterparam" not in deck and "x1 a b sub" in deck
    assert ".nodeset v(a) = 0.7" in deck and "guess_xota_x1" not in deck
    with pytest.raises(m.MeasureError, match="one .control"):
        post.settled_deck(run.replace("guess_temp = $temp", "code = 0"), ".ic v(a) = 0.7\n", ".control\n.endc\n")


def test_a_change_in_any_source_makes_the_include_stale(tmp_path):
    for name in guess.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"* {name}\n")
    inc = tmp_path / "guess.sp"
    dac, amp = tables()
    inc.write_text(guess.include_text(CORNERS, dac, amp, guess.digest(str(tmp_path))))
    assert guess.stale(str(inc), str(tmp_path)) is None
    (tmp_path / "xschem/bias_casc.sch").write_text("* bias_casc, L=2\n")
    assert "other sources" in guess.stale(str(inc), str(tmp_path))
    inc.write_text("* hand-written\n")
    assert "records no sources" in guess.stale(str(inc), str(tmp_path))
    inc.unlink()
    assert "no " in guess.stale(str(inc), str(tmp_path))


def test_logic_levels_follow_the_code_and_range(tmp_path):
    logic = dict(guess.logic_nets("core"))
    nets = ["d0", "d1", "d2", "xdac.xlp.d1_0", "xdac.xlp.dt0", "xdac.xln.db2", "xdac.xln.dt1", "range_hi",
            "xdac.xfb.rh", "xdac.xfb.rhb"]
    got = evaluate(tmp_path, 27, 1.8, [logic[n] for n in nets], params="code=5 rhi=0")
    assert got == pytest.approx([1.8, 0, 1.8, 0, 1.8, 0, 0, 0, 0, 1.8], abs=1e-6)


def test_each_family_names_every_net_once():
    core = guess.nodeset_text("core", "0123456789abcdef")
    loop = guess.nodeset_text("loop", "0123456789abcdef")
    alone = guess.nodeset_text("amp", "0123456789abcdef")
    for text in (core, loop, alone):
        nets = [ln.split(")")[0][len(".nodeset v("):] for ln in text.splitlines() if ln.startswith(".nodeset")]
        assert len(nets) == len(set(nets)) and ".include guess.sp" in text
    assert ".nodeset v(xdac.xamp.xcore.vrefbn)={guess_vrefbn(code, rhi)}" in core
    assert ".nodeset v(aoutp)={guess_outp(code, rhi)}" in loop and ".nodeset v(bpcmi)={guess_bpcm(code, rhi)}" in loop
    assert ".nodeset v(xamp.vbpc)={guess_vbpc(code, rhi)}" in loop and ".nodeset v(xlp.db9)=" in loop
    assert ".nodeset v(xamp.xcore.xota.x1)={guess_amp_xota_x1}" in alone and ".nodeset v(inn)={guess_amp_gn}" in alone
    assert "xfb" not in alone and "code" not in alone
