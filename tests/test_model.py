import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "model"))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import inl_bench as ib  # noqa: E402
import measure as m  # noqa: E402

needs_icarus = pytest.mark.skipif(shutil.which("iverilog") is None, reason="Icarus missing")


def ideal_ladders(bow_lsb=0.0):
    """{code: (LP, LN)} of ideal ladders, with an optional bow of bow_lsb (high-range LSB) peaking at midscale."""
    lsb = 1.6 / 1023
    lad = {}
    for c in range(1024):
        diff = -0.8 + c * lsb + bow_lsb * lsb * 4 * c * (1023 - c) / 1023 ** 2
        lad[c] = (1.0 + diff / 2, 1.0 - diff / 2)
    return lad


def test_icarus_is_installed():
    # CI installs and runs the model; a missing simulator must fail, not skip silently
    assert shutil.which("iverilog") and shutil.which("vvp")


@needs_icarus
def test_model_reproduces_a_known_bow(tmp_path):
    out = ib.run_model(ib.model_parameters(ideal_ladders(0.4)), str(tmp_path))
    inl, _ = ib.linearity(out)
    assert inl == pytest.approx(0.4, abs=2e-3)
    assert out[0] == pytest.approx(-0.8, abs=1e-9) and out[1023] == pytest.approx(0.8, abs=1e-9)


@needs_icarus
def test_model_low_range_halves_the_output(tmp_path):
    params = ib.model_parameters(ideal_ladders())
    ppath = tmp_path / "p.txt"
    ppath.write_text("".join(f"{v:.12e}\n" for v in params))
    exe = str(tmp_path / "tb.vvp")
    import subprocess
    subprocess.run(["iverilog", "-g2012", "-o", exe, os.path.join(ROOT, "model", "pomelo_dac.sv"),
                    os.path.join(ROOT, "tb", "pomelo_static_tb.sv")], check=True)
    subprocess.run(["vvp", "-n", exe, f"+params={ppath}", f"+out={tmp_path / 'o.txt'}", "+range=0"], check=True)
    out = ib.read_model_output(str(tmp_path / "o.txt"))
    assert out[1023] == pytest.approx(0.4, abs=1e-9) and out[0] == pytest.approx(-0.4, abs=1e-9)


@needs_icarus
def test_model_refuses_a_short_parameter_file(tmp_path):
    params = ib.model_parameters(ideal_ladders())[:500]
    with pytest.raises(m.MeasureError):
        ib.run_model(params, str(tmp_path))


def test_superposition_error_of_a_linear_and_a_bowed_ladder():
    assert ib.superposition_error(ideal_ladders()) == pytest.approx(0, abs=1e-12)
    lsb = 1.6 / 1023
    # a bow is not a sum of bit steps: code 1023 under the sum of single bits differs by a known amount
    lad = ideal_ladders(1.0)
    err = ib.superposition_error(lad) / lsb
    bow = [4 * c * (1023 - c) / 1023 ** 2 for c in range(1024)]
    want = max(abs(bow[c] - sum(bow[1 << k] for k in range(10) if (c >> k) & 1)) for c in range(1024))
    assert err == pytest.approx(want, rel=1e-6) and err > 1


def test_linearity_dnl_of_a_missing_step():
    lsb = 1.6 / 1023
    out = [-0.8 + c * lsb for c in range(1024)]
    out = [v + (0.5 * lsb if c >= 512 else 0.0) for c, v in enumerate(out)]   # a +0.5 LSB jump at the MSB carry
    inl, dnl = ib.linearity(out)
    span = out[1023] - out[0]
    assert dnl == pytest.approx(0.5 * lsb / (span / 1023), rel=1e-3) and inl == pytest.approx(0.25, abs=2e-3)


def test_read_ladder_missing_garbled_and_incomplete(tmp_path):
    p = tmp_path / "ladder.txt"
    with pytest.raises(m.MeasureError):
        ib.read_ladder(str(p))
    p.write_text("".join(f"code {c} 1.0 1.0\n" for c in range(1024)).replace("code 7 1.0", "code 7 x"))
    with pytest.raises(m.MeasureError):
        ib.read_ladder(str(p))
    p.write_text("".join(f"code {c} 1.0 1.0\n" for c in range(1023)))
    with pytest.raises(m.MeasureError):
        ib.read_ladder(str(p))
    p.write_text("".join(f"code {c} 1.0 1.0\n" for c in range(1024)))
    assert len(ib.read_ladder(str(p))) == 1024


def test_read_model_output_incomplete(tmp_path):
    p = tmp_path / "o.txt"
    p.write_text("".join(f"{c} 0.0\n" for c in range(1000)))
    with pytest.raises(m.MeasureError):
        ib.read_model_output(str(p))
