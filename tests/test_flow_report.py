import os
import re
import shutil
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import report as fr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def reverse_paths(text):
    """The same report with the paths of each section in the opposite order."""
    out = []
    for chunk in re.split(r"(?m)^(setup|hold|check_setup)\n", text):
        if chunk.lstrip().startswith("Startpoint:"):
            body, _, summary = chunk.rpartition("worst slack")
            paths = [p for p in re.split(r"(?m)^(?=Startpoint:)", body) if p.strip()]
            chunk = "".join(reversed(paths)) + "worst slack" + summary
        elif chunk in ("setup", "hold", "check_setup"):
            chunk += "\n"
        out.append(chunk)
    return "".join(out)


# routing DRC
def test_drc_known():
    assert fr.route_drc(case("flow_route.log"), case("flow_route_drc.rpt")) == 2


def test_drc_clean_route():
    log = case("flow_route.log").replace("Number of violations = 2.", "Number of violations = 0.")
    assert fr.route_drc(log, "") == 0


@pytest.mark.parametrize("log, drc", [
    (lambda: case("flow_route.log"), lambda: ""),               # report lists fewer than the log counts
    (lambda: "", lambda: case("flow_route_drc.rpt")),           # no count at all
    (lambda: case("flow_route.log").replace("= 2.", "= 2x."), lambda: case("flow_route_drc.rpt")),
])
def test_drc_refused(log, drc):
    with pytest.raises(fr.ReportError):
        fr.route_drc(log(), drc())


# antenna
def test_antenna_last_check_counts():
    assert fr.antenna(case("flow_route.log")) == 3
    swapped = case("flow_route.log").replace("Found 1 net", "Found 9 net").replace("Found 1 pin", "Found 9 pin")
    assert fr.antenna(swapped) == 3


@pytest.mark.parametrize("edit", [
    lambda t: "\n".join(l for l in t.splitlines() if "ANT-" not in l),
    lambda t: "\n".join(l for l in t.splitlines() if "ANT-0001" not in l),
    lambda t: t.replace("Found 3 net violations.", "Found three net violations."),
    lambda t: t.replace("Found 3 net violations.", "Found 0 net violations."),   # nets and pins disagree
])
def test_antenna_refused(edit):
    with pytest.raises(fr.ReportError):
        fr.antenna(edit(case("flow_route.log")))


# timing
def test_timing_known():
    assert fr.timing(case("flow_sta_slow.rpt"), "slow") == {"setup": 12.3012, "hold": 0.2104}
    assert fr.timing(case("flow_sta_fast.rpt"), "fast") == {"setup": -0.1203, "hold": 0.0911}


def test_timing_worst_in_both_orders():
    for name, corner in (("flow_sta_slow.rpt", "slow"), ("flow_sta_fast.rpt", "fast")):
        text = case(name)
        reversed_text = reverse_paths(text)
        assert reversed_text != text
        assert fr.timing(reversed_text, corner) == fr.timing(text, corner)


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("worst slack max 12.3012", "worst slack max 37.4600"),   # summary is not the worst path
    lambda t: t.replace("worst slack min 0.2104", "worst slack min 0.8500"),
    lambda t: t.replace("12.30   slack (MET)", "12.3O   slack (MET)"),
    lambda t: t.replace("12.30   slack (MET)", "12.30   slack (VIOLATED)"),
    lambda t: t.replace("hold\n", ""),
    lambda t: t.replace("check_setup\n", "check_setup\nWarning: There is 1 unconstrained endpoint.\n"),
    lambda t: t.replace("worst slack max 12.3012\n", ""),
    lambda t: t.replace("ss_100C_1v60", "ff_n40C_1v95"),
    lambda t: t.replace("corner slow", "corner fast"),
    lambda t: t[: len(t) // 2],
    lambda t: "[ERROR STA-0164] cannot read 6_final.spef\n" + t,
    lambda t: "",
])
def test_timing_refused(edit):
    with pytest.raises(fr.ReportError):
        fr.timing(edit(case("flow_sta_slow.rpt")), "slow")


# derate
def test_derate_kept():
    fr.derate(case("flow_final.sdc"))


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("set_timing_derate -late 1.0500\n", ""),
    lambda t: t.replace("-early 0.9500", "-early 0.9000"),
    lambda t: t.replace("-late 1.0500", "-late 1.05x"),
])
def test_derate_refused(edit):
    with pytest.raises(fr.ReportError):
        fr.derate(edit(case("flow_final.sdc")))


# a whole folder
def fake_folder(path):
    stage = os.path.join(*fr.STAGE.split("/"))
    for part, name, target in (("logs", "flow_route.log", "5_2_route.log"),
                               ("reports", "flow_route_drc.rpt", "5_route_drc.rpt"),
                               ("results", "flow_final.sdc", "6_final.sdc")):
        os.makedirs(path / part / stage, exist_ok=True)
        shutil.copy(os.path.join(CASES, name), path / part / stage / target)
    shutil.copy(os.path.join(CASES, "flow_sta_slow.rpt"), path / "sta_slow.rpt")
    shutil.copy(os.path.join(CASES, "flow_sta_fast.rpt"), path / "sta_fast.rpt")
    (path / "sources.sha256").write_text(fr.source_hashes(ROOT))


def test_folder_figures(tmp_path):
    fake_folder(tmp_path)
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines() == [
        "drc_violations = 2", "antenna_violations = 3",
        "setup_slack_slow_ns = 12.3012", "setup_slack_fast_ns = -0.1203",
        "hold_slack_slow_ns = 0.2104", "hold_slack_fast_ns = 0.0911"]


def test_folder_of_other_rtl_refused(tmp_path):
    fake_folder(tmp_path)
    hashes = (tmp_path / "sources.sha256").read_text().splitlines()
    hashes[0] = "0" * 64 + "  rtl/pomelo_seq.sv"
    (tmp_path / "sources.sha256").write_text("\n".join(hashes) + "\n")
    with pytest.raises(fr.ReportError):
        fr.figures(tmp_path)


@pytest.mark.parametrize("missing", ["sources.sha256", "sta_fast.rpt", "sta_slow.rpt",
                                     "logs", "reports", "results"])
def test_folder_missing_part_refused(tmp_path, missing):
    fake_folder(tmp_path)
    target = tmp_path / missing
    shutil.rmtree(target) if target.is_dir() else target.unlink()
    result = subprocess.run([sys.executable, os.path.join(ROOT, "flow", "report.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert result.stdout == ""


# gate netlist for ngspice
sys.path.insert(0, os.path.join(ROOT, "flow"))
import gates_spice as gs  # noqa: E402


def gates(verilog=None):
    return gs.convert(verilog if verilog is not None else case("flow_gates.v"),
                      case("flow_gates_kit.spice"), case("flow_gates.lib"))


def test_gates_known():
    text, count, left_out = gates()
    lines = text.splitlines()
    ports = ("VDD VSS clk rst_n " + " ".join(f"code_in_{i}" for i in range(9, -1, -1)) + " range_in "
             + " ".join(f"code_out_{i}" for i in range(9, -1, -1)) + " range_hi busy")
    assert f".subckt pomelo_seq {ports}" in lines
    # pins in the kit's .subckt order, supplies on VDD and VSS, an assign joins two nets
    assert "Xrange_hi__DFFE_PN0P_ clk range_in rst_sync_1 VSS VSS VDD VDD range_hi sky130_fd_sc_hd__dfrtp_1" in lines
    assert "X_03_ _01_ VSS VSS VDD VDD rst_sync_1 sky130_fd_sc_hd__inv_1" in lines
    assert "X_04_ VSS VSS VDD VDD busy nc__04__LO sky130_fd_sc_hd__conb_1" in lines
    assert count == 4
    assert left_out == {"sky130_fd_sc_hd__fill_1": 1}
    assert not any(line.startswith("XFILLER") for line in lines)
    assert text.count(".subckt sky130_fd_sc_hd__") == 3


@pytest.mark.parametrize("edit", [
    lambda t: t.replace("    .D(range_in),\n", ""),                            # input left open
    lambda t: t.replace("sky130_fd_sc_hd__inv_1 _02_", "sky130_fd_sc_hd__inv_2 _02_"),   # cell not in the kit
    lambda t: t.replace(".A(rst_n)", ".B(rst_n)"),                             # pin the cell does not have
    lambda t: t.replace(".D(range_in)", ".D(1'b0)"),                           # constant in place of a tie cell
    lambda t: t.replace(" input rst_n;\n", ""),                                # port missing
    lambda t: t.replace("module pomelo_seq", "module other"),
    lambda t: t.replace(" assign \\rst_sync[1]  = _05_;", " assign code_out[0] = code_in[0];"),
    lambda t: t.replace(" wire _01_;\n", " wire _01_;\n always @(posedge clk) x <= 1;\n"),   # unread statement
])
def test_gates_refused(edit):
    with pytest.raises(gs.NetlistError):
        gates(edit(case("flow_gates.v")))


def test_gates_undriven_net_refused():
    with pytest.raises(gs.NetlistError, match="nothing drives"):
        gates(case("flow_gates.v").replace(" assign \\rst_sync[1]  = _05_;\n", ""))
