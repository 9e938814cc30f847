import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import plots  # noqa: E402

CELLS_CASE = os.path.join(ROOT, "tests", "cases", "plots_cells.spice")
LSB = 1.6 / 1023


def write_table(path, names, rows):
    with open(path, "w") as fh:
        fh.write(" ".join(names) + "\n")
        for r in rows:
            fh.write(" ".join(f"{x:.12e}" for x in r) + "\n")


# run description

def test_netlist_kinds_split_extracted_from_schematic():
    cells = ["r2r_ladder", "fb_network", "ota_main", "bias_casc"]
    extracted, schematic = plots.netlist_kinds(CELLS_CASE, cells)
    # the kit's buffer is not a project cell; bias_casc is not in the run
    assert extracted == ["ota_main"] and schematic == ["r2r_ladder", "fb_network"]


def test_netlist_kinds_refuses_missing_unlabelled_and_foreign(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        plots.netlist_kinds(str(tmp_path / "cells.spice"), ["ota_main"])
    bad = tmp_path / "bad.spice"
    bad.write_text("* The cells of bench x\n.subckt ota_main A B\n.ends\n")
    with pytest.raises(m.MeasureError, match="unparsed label"):
        plots.netlist_kinds(str(bad), ["ota_main"])
    with pytest.raises(m.MeasureError, match="none of the cells"):
        plots.netlist_kinds(CELLS_CASE, ["cmfb_main"])


def test_signoff_netlist_label(tmp_path):
    csv = tmp_path / "values.csv"
    csv.write_text("row,where,value,unit,netlist\nsettling,tt,122.1,ns,schematic\nsettling,tt,121.3,ns,schematic\n")
    assert plots.signoff_netlist(str(csv)) == "schematic"
    csv.write_text("row,where,value,unit,netlist\nsettling,tt,122.1,ns,schematic\nsettling,tt,121.3,ns,layout\n")
    with pytest.raises(m.MeasureError, match="more than one"):
        plots.signoff_netlist(str(csv))
    csv.write_text("row,where,value,unit,netlist\nsettling,tt,122.1\n")
    with pytest.raises(m.MeasureError, match="garbled"):
        plots.signoff_netlist(str(csv))
    csv.write_text("row,where,value,unit\nsettling,tt,122.1,ns\n")
    with pytest.raises(m.MeasureError, match="no netlist column"):
        plots.signoff_netlist(str(csv))
    csv.write_text("")
    with pytest.raises(m.MeasureError):
        plots.signoff_netlist(str(csv))
    with pytest.raises(m.MeasureError, match="missing"):
        plots.signoff_netlist(str(tmp_path / "none.csv"))


def test_corner_conditions_of_tt_and_of_an_unknown_corner(tmp_path):
    assert plots.corner_conditions(os.path.join(ROOT, plots.CORNERS), "tt") == (1.8, 27.0)
    with pytest.raises(m.MeasureError, match="no vdd"):
        plots.corner_conditions(os.path.join(ROOT, plots.CORNERS), "xx")
    bad = tmp_path / "corners.toml"
    bad.write_text("[[corner]\nname = ")
    with pytest.raises(m.MeasureError, match="cannot read"):
        plots.corner_conditions(str(bad), "tt")


def test_caption_names_command_corner_date_and_netlist(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    folder = tmp_path / "settle" / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(open(CELLS_CASE).read())
    (tmp_path / "settle" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ns,tt,1,ns,schematic\n")
    data = folder / "settle.dat"
    data.write_text("x\n")
    os.utime(data, (1797854400, 1797854400))   # 2026-12-21 12:00 UTC
    text = plots.caption("settle", str(folder), str(data))
    assert f"signoff sim signoff/pomelo.toml settle --corner tt -j 1 --out {tmp_path}/settle" in text
    assert "run 2026-12-21" in text and "corner tt (1.8 V, 27 C)" in text
    assert "ota_main extracted from layout" in text and "r2r_ladder, fb_network schematic" in text
    assert "(signoff: schematic)" in text


def test_run_folder_and_date_of_a_missing_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    with pytest.raises(m.MeasureError, match="no run folder"):
        plots.run_folder("settle", "tt")
    with pytest.raises(m.MeasureError, match="missing"):
        plots.run_date(str(tmp_path / "settle.dat"))


# curves

def test_single_ended_outputs_around_the_common_mode():
    outp, outn = plots.single_ended([0.9, 0.9], [0.8, -0.8])
    assert outp == pytest.approx([1.3, 0.5]) and outn == pytest.approx([0.5, 1.3])


def test_linearity_curves_of_a_bow_and_a_carry_jump():
    codes = np.arange(1024)
    bow = 0.5 * 4 * codes * (1023 - codes) / 1023 ** 2
    inl, dnl = plots.linearity_curves(-0.8 + (codes + bow) * LSB)
    assert inl.shape == (1024,) and dnl.shape == (1023,)
    assert inl[511] == pytest.approx(0.5, abs=1e-3) and inl[0] == pytest.approx(0) and inl[1023] == pytest.approx(0)
    assert np.max(np.abs(dnl)) < 0.01

    # +0.5 LSB at the MSB carry: the step into code 512 is 1.5 LSB wide, less the endpoint line's share
    out = -0.8 + codes * LSB + np.where(codes >= 512, 0.5 * LSB, 0.0)
    inl, dnl = plots.linearity_curves(out)
    lsb = (out[1023] - out[0]) / 1023
    assert dnl[511] == pytest.approx(1.5 * LSB / lsb - 1, rel=1e-9) and dnl[511] == pytest.approx(0.5, abs=1e-3)
    assert dnl[0] == pytest.approx(LSB / lsb - 1, rel=1e-9) and dnl[0] < 0
    assert inl[512] == pytest.approx(0.25, abs=2e-3) and inl[511] == pytest.approx(-0.25, abs=2e-3)


def test_linearity_curves_refuse_a_short_or_falling_curve():
    with pytest.raises(m.MeasureError):
        plots.linearity_curves(np.zeros(1000))
    with pytest.raises(m.MeasureError, match="span"):
        plots.linearity_curves(0.8 - np.arange(1024) * LSB)


def test_model_outputs_missing_garbled_and_short(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        plots.model_outputs(str(tmp_path))
    path = tmp_path / "model_out.txt"
    path.write_text("".join(f"{c} {c * LSB:.9e}\n" for c in range(1024)))
    assert plots.model_outputs(str(tmp_path))[1023] == pytest.approx(1.6)
    path.write_text("0 0.1\n1 x\n")
    with pytest.raises(m.MeasureError):
        plots.model_outputs(str(tmp_path))
    path.write_text("".join(f"{c} {c * LSB:.9e}\n" for c in range(1000)))
    with pytest.raises(m.MeasureError):
        plots.model_outputs(str(tmp_path))
    path.write_text("")
    with pytest.raises(m.MeasureError):
        plots.model_outputs(str(tmp_path))


F = np.logspace(-2, math.log10(2e9), 560)


def write_probe(path, loop):
    """Probe runs whose return ratio is loop: with Tv = Ti = X, T = (X - 1)/2."""
    x = 2 * loop + 1
    va1, vn1, ia2 = np.ones_like(x), -x, 1 / (1 + x)
    names = ["frequency"] + plots.post.columns("", ["va1", "vn1", "ia2"])
    rows = np.column_stack([F, va1.real, va1.imag, vn1.real, vn1.imag, ia2.real, ia2.imag])
    write_table(path, names, rows)


def two_pole(f, a0=1e4, p1=1e3, p2=20e6):
    s = 1j * f
    return a0 / ((1 + s / p1) * (1 + s / p2))


def test_loop_data_of_a_two_pole_loop(tmp_path):
    write_probe(tmp_path / "loop.dat", two_pole(F))
    ld = plots.loop_data(str(tmp_path))
    lo, hi = 1e5, 1e9
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_pole(mid)) > 1 else (lo, mid)
    fc = lo
    pm = 180 - math.degrees(math.atan(fc / 1e3) + math.atan(fc / 20e6))
    assert ld["fc"] == pytest.approx(fc, rel=0.01) and ld["pm_deg"] == pytest.approx(pm, abs=0.5)
    assert 40 < pm < 70
    assert ld["mag_db"][0] == pytest.approx(80, abs=0.01)
    assert ld["phase_deg"][0] == pytest.approx(0, abs=0.1) and ld["phase_deg"][-1] == pytest.approx(-180, abs=5)
    assert 180 + np.interp(math.log10(ld["fc"]), np.log10(F), ld["phase_deg"]) == pytest.approx(ld["pm_deg"], abs=0.5)


def test_loop_phase_of_a_positive_feedback_loop_counts_from_minus_180():
    ph = plots.loop_phase_deg(-two_pole(F))
    assert ph[0] == pytest.approx(-180, abs=0.1)


def test_loop_data_missing_empty_and_garbled(tmp_path):
    with pytest.raises(m.MeasureError, match="missing"):
        plots.loop_data(str(tmp_path))
    path = tmp_path / "loop.dat"
    path.write_text("")
    with pytest.raises(m.MeasureError):
        plots.loop_data(str(tmp_path))
    write_probe(path, two_pole(F))
    text = path.read_text().replace("re_ia2", "re_ib2")
    path.write_text(text)
    with pytest.raises(m.MeasureError, match="no column re_ia2"):
        plots.loop_data(str(tmp_path))
    lines = text.replace("re_ib2", "re_ia2").splitlines()
    lines[5] = lines[5].replace("e", "#", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(m.MeasureError, match="unparsed"):
        plots.loop_data(str(tmp_path))


def test_step_data_refuses_a_run_without_the_common_mode(tmp_path):
    write_table(tmp_path / "settle.dat", ["time", "vod", "d9"], [[0, -0.8, 0], [1e-9, -0.8, 0], [2e-9, 0.8, 1.8]])
    with pytest.raises(m.MeasureError, match="no column vcm"):
        plots.step_data(str(tmp_path), 1.8)


def write_inl_run(root, folders, bow_lsb=0.0):
    codes = np.arange(1024)
    out = -0.8 + (codes + bow_lsb * 4 * codes * (1023 - codes) / 1023 ** 2) * LSB
    for where in folders:
        d = root / "inl" / "spec" / "inl" / where
        d.mkdir(parents=True)
        (d / "model_out.txt").write_text("".join(f"{c} {v:.12e}\n" for c, v in zip(codes, out)))


def test_linearity_data_with_and_without_the_nominal_run(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    write_inl_run(tmp_path, [f"tt_sample_{k}" for k in range(1, 21)], bow_lsb=0.3)
    samples, nominal = plots.linearity_data()
    assert len(samples) == 20 and nominal is None
    assert samples["tt_sample_20"][0][511] == pytest.approx(0.3, abs=1e-3)
    write_inl_run(tmp_path, ["tt"])
    samples, nominal = plots.linearity_data()
    assert len(samples) == 20 and np.max(np.abs(nominal[0])) == pytest.approx(0, abs=1e-9)


def test_linearity_data_refuses_a_missing_sample(tmp_path, monkeypatch):
    monkeypatch.setattr(plots, "RUNS", str(tmp_path))
    write_inl_run(tmp_path, [f"tt_sample_{k}" for k in range(1, 20)])
    with pytest.raises(m.MeasureError, match="not the 20 samples"):
        plots.linearity_data()
