import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import datasheet_table as dt  # noqa: E402

ROWS = [{"name": "settling", "max": 250, "unit": "ns"}, {"name": "phase_margin", "min": 60, "unit": "deg"},
        {"name": "inl", "max": 1, "unit": "LSB"}]


def values(tmp_path, lines, name="values.csv"):
    p = tmp_path / name
    p.write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return str(p)


def line_of(text, label):
    return next(ln for ln in text.splitlines() if ln.startswith(f"| {label} |"))


@pytest.fixture
def only_three(monkeypatch):
    monkeypatch.setattr(dt, "TABLE", [("settling", "Settling", "c", "n"), ("phase_margin", "PM", "c", "n"),
                                      ("inl", "INL", "c", "n")])


def test_min_typ_max_over_corners_and_samples(tmp_path, only_three):
    vals = dt.read_values([values(tmp_path, [
        "settling,tt,144.5,ns,schematic", "settling,tt,141.3,ns,schematic", "settling,ss_hot,152.3,ns,schematic",
        "settling,ff_cold,120.0,ns,schematic",
        "phase_margin,tt range_hi=1,74.2,deg,schematic", "phase_margin,tt range_hi=0,75.5,deg,schematic",
        "phase_margin,ff_cold range_hi=1,71.8,deg,schematic",
        "inl,tt sample 1,0.30,LSB,schematic", "inl,tt sample 2,0.39,LSB,schematic"])])
    text = dt.table(ROWS, vals)
    # typ is the worse of the two values at tt (the slower step), min and max span every corner
    assert line_of(text, "Settling").split(" | ")[2:5] == ["120", "144.5", "152.3"]
    # against a minimum the worse value at tt is the smaller
    assert line_of(text, "PM").split(" | ")[2:5] == ["71.8", "74.2", "75.5"]
    # samples are not typical values
    assert line_of(text, "INL").split(" | ")[2:5] == ["0.3", "-", "0.39"]


def test_worst_at_tt_in_both_orders(tmp_path, only_three):
    a = dt.table(ROWS, dt.read_values([values(tmp_path, ["settling,tt,141.3,ns,s", "settling,tt,144.5,ns,s"])]))
    b = dt.table(ROWS, dt.read_values([values(tmp_path, ["settling,tt,144.5,ns,s", "settling,tt,141.3,ns,s"])]))
    assert line_of(a, "Settling").split(" | ")[3] == line_of(b, "Settling").split(" | ")[3] == "144.5"


def test_a_row_with_no_value_says_not_run(tmp_path, only_three):
    text = dt.table(ROWS, dt.read_values([values(tmp_path, ["settling,tt,144.5,ns,s"])]))
    assert line_of(text, "INL").endswith("| not run |")


def test_garbled_value_and_missing_columns_fail(tmp_path):
    with pytest.raises(SystemExit):
        dt.read_values([values(tmp_path, ["settling,tt,fast,ns,s"])])
    bad = tmp_path / "bad.csv"
    bad.write_text("name,value\nsettling,1\n")
    with pytest.raises(SystemExit):
        dt.read_values([str(bad)])
    with pytest.raises(FileNotFoundError):
        dt.read_values([str(tmp_path / "missing.csv")])


def test_unknown_row_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(dt, "TABLE", [("no_such_row", "x", "c", "n")])
    with pytest.raises(SystemExit):
        dt.table(ROWS, dt.read_values([values(tmp_path, ["settling,tt,1,ns,s"])]))


def test_the_table_replaces_exactly_the_marked_section(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    doc = tmp_path / "ds.md"
    doc.write_text(f"# x\n\n{dt.BEGIN}\nstale table\n{dt.END}\n\nafter\n")
    v = values(tmp_path, ["settling,tt,144.5,ns,schematic"])
    assert dt.main(["x", str(doc), v]) == 0
    text = doc.read_text()
    assert "stale table" not in text and text.endswith("\n\nafter\n") and "| Full-scale settling to 0.05 % |" in text
    doc.write_text("# no markers\n")
    with pytest.raises(SystemExit):
        dt.main(["x", str(doc), v])
