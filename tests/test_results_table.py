import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import results_table as rt  # noqa: E402


def test_worst_against_a_max_and_a_min_in_both_orders():
    assert rt.worst({"max": 250}, [176.0, 230.0]) == 230.0
    assert rt.worst({"max": 250}, [230.0, 176.0]) == 230.0
    assert rt.worst({"min": 60}, [98.5, 85.4]) == 85.4
    assert rt.worst({"min": 60}, [85.4, 98.5]) == 85.4
    band = {"min": 1.998, "max": 2.002}
    assert rt.worst(band, [1.9995, 2.0012]) == 2.0012          # nearer the upper bound
    assert rt.worst(band, [2.0012, 1.9995]) == 2.0012
    assert rt.worst(band, [1.9985, 2.0012]) == 1.9985          # nearer the lower bound
    assert rt.worst(band, [2.0030, 1.9985]) == 2.0030          # past a bound beats any value inside


def test_holds_at_both_bounds():
    row = {"min": 1.998, "max": 2.002}
    assert rt.holds(row, 1.999) and not rt.holds(row, 2.003) and not rt.holds(row, 1.997)


def run(tmp_path, text):
    p = tmp_path / "values.csv"
    p.write_text(text)
    return subprocess.run([sys.executable, os.path.join(ROOT, "tools", "results_table.py"), str(p)],
                          cwd=ROOT, capture_output=True, text=True)


def test_table_marks_met_missed_and_unbuilt(tmp_path):
    r = run(tmp_path, "row,where,value,unit,netlist\n"
                      "settling,tt,176,ns,schematic\nsettling,ss_hot,260,ns,schematic\n"
                      "phase_margin,tt range_hi=0,87.5,deg,schematic\nphase_margin,tt range_hi=1,91.6,deg,schematic\n")
    assert r.returncode == 0
    lines = {ln.split("|")[1].strip(): ln for ln in r.stdout.splitlines() if ln.startswith("| ")}
    assert "| 176 | 260 |" in lines["settling"] and lines["settling"].endswith("| missed |")
    assert "| 87.5 |" in lines["phase_margin"] and lines["phase_margin"].endswith("| met |")
    assert "not built" in lines["model_settling"]


def test_garbled_value_fails(tmp_path):
    r = run(tmp_path, "row,where,value,unit,netlist\nsettling,tt,abc,ns,schematic\n")
    assert r.returncode != 0


def test_a_configuration_of_its_own_sets_the_corners_and_rows(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text('[[corner]]\nname = "hot"\n[[corner]]\nname = "cold"\n'
                      '[[spec]]\nname = "gain"\nfigure = "a.b"\nmin = 90\nunit = "dB"\n')
    values = tmp_path / "values.csv"
    values.write_text("row,where,value,unit,netlist\ngain,cold,95,dB,schematic\ngain,hot,88,dB,schematic\n"
                      "gain,hot,120,dB,schematic\n")
    config.write_text(config.read_text() + '[[spec]]\nname = "pm"\nfigure = "c.d"\nmin = 45\n')
    out = subprocess.run([sys.executable, os.path.join(ROOT, "tools", "results_table.py"), str(values), str(config)],
                         capture_output=True, text=True, check=True).stdout
    assert "| row | limit | hot | cold | from | state |" in out
    assert "| gain | >= 90 dB | 88 | 95 | schematic | missed |" in out
    assert "| pm | >= 45 | - | - | - | no value from the run |" in out

