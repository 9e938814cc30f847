import json
import os
import subprocess
import sys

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


def report(items, notes=()):
    return {"verdict": "OPEN", "checks": {"spec": {"status": "open", "items": items, "notes": list(notes)}}}


def run(tmp_path, values, rep, config=None):
    """The table written from OUT/spec/values.csv and OUT/report.json, as a signoff run leaves them."""
    (tmp_path / "spec").mkdir(exist_ok=True)
    (tmp_path / "spec" / "values.csv").write_text(values)
    if rep is not None:
        (tmp_path / "report.json").write_text(rep if isinstance(rep, str) else json.dumps(rep))
    args = [sys.executable, os.path.join(ROOT, "tools", "results_table.py"), str(tmp_path / "spec" / "values.csv")]
    return subprocess.run(args + ([str(config)] if config else []), cwd=ROOT, capture_output=True, text=True)


CONFIG = ('[[corner]]\nname = "hot"\n[[corner]]\nname = "cold"\n'
          '[[spec]]\nname = "gain"\nfigure = "a.b"\nmin = 90\nunit = "dB"\n'
          '[[spec]]\nname = "pm"\nfigure = "c.d"\nmin = 45\n'
          '[[spec]]\nname = "noise"\nfigure = "e.f"\nmax = 50\nstretch = true\n')
VALUES = ("row,where,value,unit,netlist\ngain,cold,95,dB,schematic\ngain,hot,88,dB,schematic\n"
          "gain,hot,120,dB,schematic\npm,hot,50,,schematic\nnoise,hot,63,,schematic\n")


def test_each_state_is_signoffs_own(tmp_path):
    # the states are the report's even where the values alone would say otherwise: the table judges nothing
    config = tmp_path / "x.toml"
    config.write_text(CONFIG)
    rep = report([{"name": "gain", "status": "pass", "text": ""},
                  {"name": "pm", "status": "fail", "pending": "margin work", "text": ""}],
                 ["stretch row noise, missed on the schematic: 63 (at most 50) at hot"])
    r = run(tmp_path, VALUES, rep, config)
    assert r.returncode == 0, r.stderr
    assert "| row | limit | hot | cold | from | state |" in r.stdout
    assert "| gain | >= 90 dB | 88 | 95 | schematic | met |" in r.stdout
    assert "| pm | >= 45 | 50 | - | schematic | pending (missed) |" in r.stdout
    assert "| noise | <= 50 | 63 | - | schematic | stretch: missed |" in r.stdout
    rep = report([{"name": "gain", "status": "fail", "text": ""}, {"name": "pm", "status": "pass", "text": ""}],
                 ["stretch row noise, met on the schematic: 63 (at most 50) at hot"])
    r = run(tmp_path, VALUES, rep, config)
    assert "| gain | >= 90 dB | 88 | 95 | schematic | missed |" in r.stdout
    assert "| pm | >= 45 | 50 | - | schematic | met |" in r.stdout
    assert "| noise | <= 50 | 63 | - | schematic | stretch: met |" in r.stdout


def test_a_missing_garbled_or_silent_report_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text(CONFIG)
    assert run(tmp_path, VALUES, None, config).returncode != 0
    assert run(tmp_path, VALUES, "{not json", config).returncode != 0
    assert run(tmp_path, VALUES, {"checks": {}}, config).returncode != 0
    whole = [{"name": "gain", "status": "pass", "text": ""}, {"name": "pm", "status": "pass", "text": ""}]
    stretch = ["stretch row noise, met on the schematic"]
    assert run(tmp_path, VALUES, report(whole, stretch), config).returncode == 0
    r = run(tmp_path, VALUES, report(whole[:1], stretch), config)           # pm has no state
    assert r.returncode != 0 and "pm" in r.stderr
    assert run(tmp_path, VALUES, report(whole), config).returncode != 0     # no note for the stretch row
    odd = [whole[0], {"name": "pm", "status": "maybe", "text": ""}]
    assert run(tmp_path, VALUES, report(odd, stretch), config).returncode != 0


def test_garbled_value_fails(tmp_path):
    config = tmp_path / "x.toml"
    config.write_text(CONFIG)
    whole = [{"name": "gain", "status": "pass", "text": ""}, {"name": "pm", "status": "pass", "text": ""}]
    r = run(tmp_path, "row,where,value,unit,netlist\ngain,hot,abc,dB,schematic\n",
            report(whole, ["stretch row noise, met"]), config)
    assert r.returncode != 0
