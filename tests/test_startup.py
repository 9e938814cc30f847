import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure as m  # noqa: E402
import startup  # noqa: E402
from test_saturation import TRIODE_CASE, cells, write_sat  # noqa: E402

REF = {"vod": 0.0004, "vcm": 0.9, "x1": 0.7, "x2": 0.7, "bpg1": 0.35, "bpg2": 0.35, "bng1": 1.1, "bng2": 1.1}


def write(path, text):
    with open(path, "w") as fh:
        fh.write(text)


def reference_files(d, moved=0.0, start=None, sat=None, **ref):
    """The reference's operating point, its device listing and its kicked transient, which starts at `start` (the
    point itself unless given) and ends with x2 moved."""
    ref = dict(REF, **ref)
    write(os.path.join(d, "ref.dat"),
          " ".join(startup.NETS) + "\n" + " ".join(f"{ref[n]:.9e}" for n in startup.NETS) + "\n")
    write_sat(os.path.join(d, "sat_ref"), **(sat or {"amp": "m.xamp", "vrefbp": 0.36, "vrefbn": 1.09}))
    first = dict(ref, **(start or {}))
    rows = [[0.0] + [first[n] for n in startup.NETS],
            [1e-6] + [first[n] + (moved if n == "x2" else 0.0) for n in startup.NETS]]
    write(os.path.join(d, "kick.dat"), "time " + " ".join(startup.NETS) + "\n"
          + "".join(" ".join(f"{x:.9e}" for x in r) + "\n" for r in rows))


def table_file(d, t, cols):
    write(os.path.join(d, "startup.dat"), "time " + " ".join(startup.NETS) + "\n" + "".join(
        " ".join(f"{x:.9e}" for x in [t[k]] + [cols[n][k] for n in startup.NETS]) + "\n" for k in range(t.size)))


def trajectory_file(d, t_bpg_us, t_vod_us, t_end_us=12.0):
    """bpg1 returns from 0 V to its level by t_bpg_us (linear), vod from 0.4 V by t_vod_us; the rest sit at theirs."""
    t = np.linspace(0, t_end_us * 1e-6, 12001)
    bpg1 = np.clip(t / (t_bpg_us * 1e-6), 0, 1) * REF["bpg1"]
    vod = REF["vod"] + 0.4 * np.clip(1 - t / (t_vod_us * 1e-6), 0, 1)
    cols = {n: np.full_like(t, REF[n]) for n in startup.NETS}
    cols["bpg1"], cols["vod"] = bpg1, vod
    table_file(d, t, cols)


def tail_file(d, net, start, t_zero_us, final=0.0, t_end_us=12.0):
    """net falls linearly from start above its reference level to final above it at t_zero_us; the others sit still."""
    t = np.linspace(0, t_end_us * 1e-6, 12001)
    cols = {n: np.full_like(t, REF[n]) for n in startup.NETS}
    cols[net] = REF[net] + final + (start - final) * np.clip(1 - t / (t_zero_us * 1e-6), 0, 1)
    table_file(d, t, cols)


def test_startup_is_valid_only_when_the_inner_nets_are_back(tmp_path):
    # the outputs settle at 1 us but a cascode gate is still 50 mV off until (1 - 50/350) * 4 us = 3.43 us
    trajectory_file(str(tmp_path), 4.0, 1.0)
    assert startup.t_valid(str(tmp_path), REF, 1) == pytest.approx(4.0 * (1 - 0.05 / 0.35), rel=0.01)
    trajectory_file(str(tmp_path), 0.5, 2.0)          # now the outputs are the later ones: 2 us less 0.8 mV of 0.4 V
    assert startup.t_valid(str(tmp_path), REF, 1) == pytest.approx(2.0 * (1 - 0.8e-3 / 0.4), rel=0.01)


def test_startup_never_valid_reads_the_run_length(tmp_path):
    trajectory_file(str(tmp_path), 20.0, 1.0)
    assert startup.t_valid(str(tmp_path), REF, 1) == startup.T_STOP_US


def test_startup_reference_must_be_the_working_point(tmp_path):
    reference_files(str(tmp_path))
    assert startup.reference(str(tmp_path)) == pytest.approx(REF)
    reference_files(str(tmp_path), moved=0.3)          # a kicked stage-1 output runs off: no reference
    with pytest.raises(m.MeasureError, match="not the working point"):
        startup.reference(str(tmp_path))
    write(os.path.join(str(tmp_path), "ref.dat"), "vod vcm\n0.1 0.9\n")
    with pytest.raises(m.MeasureError):
        startup.reference(str(tmp_path))


def test_the_reference_kick_starts_at_the_reference(tmp_path):
    # a kicked transient from another state (here 0.2 V higher on BNG1) proves nothing about the reference
    reference_files(str(tmp_path), start={"bng1": REF["bng1"] + 0.2})
    with pytest.raises(m.MeasureError, match="reference refused in .*does not start at the analysis's operating "
                                             "point \\(bng1"):
        startup.reference(str(tmp_path))


def test_a_latched_reference_is_refused(tmp_path):
    # booster_n's CMFB pair swapped at ff_cold: BNG1/BNG2 at 1.7725 V, a stable latch that the kicks do not leave;
    # its outputs alone lie within the offset and output CM rows
    latched = {"bng1": 1.7725, "bng2": 1.7725}
    reference_files(str(tmp_path), sat={"amp": "m.xamp", "vrefbp": 0.36, "vrefbn": 1.01925}, **latched)
    with pytest.raises(m.MeasureError, match="reference refused in .*bng1/bng2 is 753.2 mV from VREFBN"):
        startup.reference(str(tmp_path))
    reference_files(str(tmp_path), sat={"amp": "m.xamp", "devices": cells(TRIODE_CASE), "vrefbp": 0.36,
                                        "vrefbn": 1.7725})
    with pytest.raises(m.MeasureError, match="reference refused in .*7 devices of the amplifier are out of "
                                             "saturation"):
        startup.reference(str(tmp_path))
    reference_files(str(tmp_path))
    os.remove(os.path.join(str(tmp_path), "sat_ref"))
    with pytest.raises(m.MeasureError, match="reference refused in .*missing device listing"):
        startup.reference(str(tmp_path))


def test_startup_leaves_out_a_forced_level_that_is_no_wrong_state():
    ref = dict(REF, bpg1=0.22, bpg2=0.22)
    assert not startup.is_wrong_state("bp_low", ref, 1.71)      # 0 V is only 0.22 V from the working level
    assert startup.is_wrong_state("bp_high", ref, 1.71)
    assert startup.is_wrong_state("out_low", REF, 1.8) and startup.is_wrong_state("x_high", REF, 1.8)


# bands by range
def test_vod_band_is_0_05_percent_of_each_range_span(tmp_path):
    assert startup.vod_band(1) == pytest.approx(0.8e-3) and startup.vod_band(0) == pytest.approx(0.4e-3)
    # vod falls from 1.6 mV off at t = 0 to its level at 8 us: 0.8 mV off at 4 us, 0.4 mV off at 6 us
    tail_file(str(tmp_path), "vod", 1.6e-3, 8.0)
    assert startup.t_valid(str(tmp_path), REF, 1) == pytest.approx(4.0, rel=0.01)
    assert startup.t_valid(str(tmp_path), REF, 0) == pytest.approx(6.0, rel=0.01)


def test_a_vod_tail_between_the_bands_passes_only_the_high_range(tmp_path):
    tail_file(str(tmp_path), "vod", 0.4, 1.0, final=0.6e-3)
    assert startup.t_valid(str(tmp_path), REF, 1) == pytest.approx(1.0 * (1 - 0.2e-3 / 0.3994), rel=0.01)
    assert startup.t_valid(str(tmp_path), REF, 0) == startup.T_STOP_US
    tail_file(str(tmp_path), "vod", 0.4, 1.0, final=-0.6e-3)
    assert startup.t_valid(str(tmp_path), REF, 0) == startup.T_STOP_US


@pytest.mark.parametrize("rng", [1, 0])
def test_output_cm_band_is_10_mv(tmp_path, rng):
    # vcm falls from 40 mV off to its level at 8 us: 10 mV off at 6 us (a 20 mV band would read 4 us, 5 mV 7 us)
    tail_file(str(tmp_path), "vcm", 40e-3, 8.0)
    assert startup.t_valid(str(tmp_path), REF, rng) == pytest.approx(6.0, rel=0.01)
    for off, valid in ((20e-3, False), (-20e-3, False), (5e-3, True), (-5e-3, True)):
        tail_file(str(tmp_path), "vcm", off, 1.0, final=off)
        assert (startup.t_valid(str(tmp_path), REF, rng) == 0.0) is valid
        assert (startup.t_valid(str(tmp_path), REF, rng) == startup.T_STOP_US) is not valid


# reference against the offset and CM rows
@pytest.mark.parametrize("vod, vcm", [(15e-3, 0.9), (-15e-3, 0.9), (0.0, 0.93), (0.0, 0.87)])
def test_a_reference_off_the_output_rows_is_refused(tmp_path, vod, vcm):
    reference_files(str(tmp_path), vod=vod, vcm=vcm)
    with pytest.raises(m.MeasureError, match="reference refused in .*output_(offset|cm_error)"):
        startup.reference(str(tmp_path))


@pytest.mark.parametrize("vod, vcm", [(5e-3, 0.88), (-5e-3, 0.92)])
def test_a_reference_within_the_output_rows_is_accepted(tmp_path, vod, vcm):
    reference_files(str(tmp_path), vod=vod, vcm=vcm)
    assert startup.reference(str(tmp_path))["vod"] == pytest.approx(vod)


ROWS = """[[spec]]
name = "output_cm_error"
min = -25
max = 25
unit = "mV"

[[spec]]
name = "output_offset"
min = -10
max = 10
unit = "mV"
"""


def test_the_reference_is_held_to_the_rows_of_its_configuration(tmp_path):
    reference_files(str(tmp_path), vod=5e-3, vcm=0.88)
    config = tmp_path / "config.toml"
    write(config, ROWS)
    startup.reference(str(tmp_path), str(config))
    write(config, ROWS.replace("max = 10", "max = 4"))
    with pytest.raises(m.MeasureError, match="output_offset"):
        startup.reference(str(tmp_path), str(config))
    write(config, ROWS.replace("min = -25", "min = -15"))
    with pytest.raises(m.MeasureError, match="output_cm_error"):
        startup.reference(str(tmp_path), str(config))


@pytest.mark.parametrize("text", [
    None,                                                      # no file
    ROWS.replace("min = -25", "min = -25 mV"),                 # not TOML
    ROWS.replace('"output_offset"', '"offset"'),               # no offset row
    ROWS.replace('"output_cm_error"', '"cm_error"'),           # no CM row
    ROWS.replace("max = 25\n", ""),                            # no max
    ROWS.replace("min = -10", 'min = "ten"'),                  # not a number
    "[library]\n",                                             # no rows at all
])
def test_a_missing_or_garbled_limits_row_fails(tmp_path, text):
    reference_files(str(tmp_path))
    config = tmp_path / "config.toml"
    if text is not None:
        write(config, text)
    with pytest.raises(m.MeasureError, match="reference refused.*(cannot read|rows named|no numeric min)"):
        startup.reference(str(tmp_path), str(config))


# differential latch states
def test_the_split_cases_force_both_directions():
    x1, x2 = startup.X_NETS
    assert startup.CASES["x_pn"] == {x1: "vdd", x2: 0} and startup.CASES["x_np"] == {x1: 0, x2: "vdd"}
    assert startup.CASES["out_pn"] == {"OUTP": "vdd", "OUTN": 0}
    assert startup.CASES["out_np"] == {"OUTP": 0, "OUTN": "vdd"}


@pytest.mark.parametrize("case", ["x_pn", "x_np", "out_pn", "out_np"])
@pytest.mark.parametrize("vdd", [1.71, 1.8, 1.89])
def test_the_split_cases_are_wrong_states(case, vdd):
    assert startup.is_wrong_state(case, REF, vdd)
    assert not startup.is_wrong_state(case, dict(REF, vcm=vdd - 0.2, x1=vdd - 0.2, x2=vdd - 0.2), vdd)


def test_the_split_deck_holds_one_rail_each_and_the_reference_sets_vcm(tmp_path):
    env = {"vdd": "1.8", "header": "header.spice", "netlist": "cells.spice"}
    text = open(startup.write_deck(str(tmp_path), "out_np", 0, env, "buf.spice")).read()
    assert "sfrc0 OUTP 0 frc_on 0 frc_sw\n" in text and "sfrc1 OUTN VDD frc_on 0 frc_sw\n" in text
    text = open(startup.write_deck(str(tmp_path), None, 1, env, "buf.spice")).read()
    assert "vcm_src VCM 0 0.9\n" in text and "frc" not in text
    # the reference writes its device listing at its own operating point, before its kicked transient
    listing = text.index("show m : vds vdsat id l w > $satfile")
    assert text.index("\nop\n") < text.index("set satfile = sat_ref\n") < listing < text.index("tran 1n 0.7u")
    assert "set satamp = xamp\n" in text and "v(xamp.vrefbp) v(xamp.vrefbn)" in text


# forced start
def start_file(d, **start):
    t = np.linspace(0, 1e-6, 11)
    cols = {n: np.full_like(t, REF[n]) for n in startup.NETS}
    for n, v in start.items():
        cols[n][0] = v
    table_file(d, t, cols)


def test_a_forced_case_must_start_at_its_rails(tmp_path):
    start_file(str(tmp_path), bpg1=0.0, bpg2=0.0)
    startup.check_forced(str(tmp_path), "bp_low", 1.8)
    start_file(str(tmp_path), bpg1=0.0, bpg2=0.394)          # one net not held
    with pytest.raises(m.MeasureError, match="BPG2 starts at 0.394 V"):
        startup.check_forced(str(tmp_path), "bp_low", 1.8)


@pytest.mark.parametrize("vod, held", [(1.8, True), (1.7, False), (-1.8, False)])
def test_a_forced_output_start_is_read_from_vod_and_vcm(tmp_path, vod, held):
    start_file(str(tmp_path), vod=vod, vcm=0.9)
    if held:
        startup.check_forced(str(tmp_path), "out_pn", 1.8)
    else:
        with pytest.raises(m.MeasureError, match="OUTP starts"):
            startup.check_forced(str(tmp_path), "out_pn", 1.8)
