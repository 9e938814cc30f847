import os
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tb"))
import seq_run as sr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


# output parsing
def test_bench_output_read():
    text = ("FAIL cycle 12: code passes while idle (code_out 5 range_hi 0 busy 0)\n"
            "FAIL cycle 40: range set to the registered request (code_out 512 range_hi 1 busy 1)\n"
            "failures = 2\nchecks = 1593\nseq_bench done\n")
    assert sr.parse_output(text, "bench") == {"failures": 2, "checks": 1593}


def test_reset_output_read():
    text = "unknown output bit 11 (x) at 6000 ns\nx_outputs = 1\nseq_reset done\n"
    assert sr.parse_output(text, "reset") == {"x_outputs": 1}
    assert sr.parse_output("x_outputs = 0\nseq_reset done\n", "reset") == {"x_outputs": 0}


@pytest.mark.parametrize("text", [
    "",                                                        # nothing
    "failures = 0\nchecks = 120\n",                            # stopped before the end marker
    "failures = 0\nseq_bench done\n",                          # checks missing
    "failures = 0\nchecks = 12O\nseq_bench done\n",            # garbled number
    "failures = 0\nchecks = 120\nchecks = 120\nseq_bench done\n",
    "failures = 0\nchecks = 120\nseq_bench time-out at cycle 4000\n",
    "warning: something\nfailures = 0\nchecks = 120\nseq_bench done\n",
    "failures = 1\nchecks = 120\nseq_bench done\n",            # count without its detail line
    "FAIL cycle 3: x (code_out 1 range_hi 0 busy 0)\nfailures = 0\nchecks = 120\nseq_bench done\n",
    "failures = 0\nchecks = 120\nseq_bench done\nfailures = 0\n",
    "failures = -1\nchecks = 120\nseq_bench done\n",
])
def test_bench_output_refused(text):
    with pytest.raises(sr.RunError):
        sr.parse_output(text, "bench")


def test_reset_output_refused():
    with pytest.raises(sr.RunError):
        sr.parse_output("x_outputs = 0\n", "reset")
    with pytest.raises(sr.RunError):
        sr.parse_output("failures = 0\nchecks = 120\nseq_reset done\n", "reset")
    with pytest.raises(sr.RunError):
        sr.parse_output("x_outputs = 0\nx_outputs = 0\nseq_reset done\n", "reset")


# whole runs in Icarus
def run_cli(*args):
    return subprocess.run([sys.executable, os.path.join(ROOT, "tb", "seq_run.py"), *args],
                          capture_output=True, text=True, cwd=ROOT)


def test_icarus_is_installed():
    assert shutil.which("iverilog") and shutil.which("vvp")


def test_reset_test_counts_an_unknown_output(tmp_path):
    result = run_cli("reset", "--rtl", os.path.join(CASES, "seq_busy_unreset.sv"), "--work", str(tmp_path))
    assert result.returncode == 0
    assert result.stdout.split("\n")[0] == "x_outputs = 1"


def test_compile_error_prints_no_figure(tmp_path):
    broken = tmp_path / "broken.sv"
    broken.write_text("module pomelo_seq(input logic clk; endmodule\n")
    result = run_cli("bench", "--rtl", str(broken), "--work", str(tmp_path))
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_missing_rtl_prints_no_figure(tmp_path):
    result = run_cli("reset", "--rtl", str(tmp_path / "none.sv"), "--work", str(tmp_path))
    assert result.returncode != 0
    assert result.stdout == ""
