import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import measure as m  # noqa: E402
import post  # noqa: E402

AMP = "m.xdac.xamp.xcore"
MNC0 = ("xbias.xmnc0.msky130_fd_pr__nfet_01v8", 0.242584, 0.397783, 9.70557e-06)
MPC0 = ("xbias.xmpc0.msky130_fd_pr__pfet_01v8", 0.251118, 0.331838, 9.55663e-06)
# a few devices of the offset bench at tt (amplifier cells extracted, code 512), as ngspice's listing gives them
HEALTHY = {
    "xbp": [(-0.256182, 0.192062, 5.35676e-06), (1.14302, 0.137992, 4.84903e-06), (-0.394182, 0.080364, 4.84903e-06)],
    "xbn": [(0.248323, 0.176061, 1.88946e-05), (-0.259355, 0.18031, 4.6514e-06), (1.11832, 0.0863582, 2.39796e-06)],
    "xcm": [(1.03916, 0.169835, 8.93877e-06), (-0.343284, 0.0539954, 1.0605e-06), (0.75994, 0.201098, 1.20836e-05)],
    "xota": [(-0.257626, 0.176977, 9.4062e-06), (0.285548, 0.179, 9.12838e-06), (1.25564, 0.0581349, 4.5642e-06)],
    "xbias": [(1.37464, 0.459107, 9.55865e-06), (0.402378, 0.18025, 9.55866e-06), (0.705394, 0.176744, 9.69127e-06)],
}
DUMMY = (2.18947e-285, 0.0412181, 0.0)
# one of ota_main's dummies after a transient operating point (glitch bench, code 256, ff_cold)
DUMMY_COLD = (1.85015e-06, 0.0323001, 1.53259e-20)

# booster_n's CMFB pair swapped, schematic, offset bench at ff_cold (ngspice's transient operating point, which its
# kicked transient does not leave): BNG1/BNG2 at 1.7725 V against VREFBN at 1.0193 V, booster_n's CMFB and cascodes
# and the N-side cascodes of ota_main in triode
TRIODE_CASE = {
    "xota": [(0.023397, 0.211964, 0.000111383), (0.0233972, 0.211963, 0.000111383)],
    "xbn": [(0.013463, 0.343325, 9.58134e-06), (0.0134631, 0.343324, 9.58134e-06), (0.0310203, 0.255103, 1.09104e-05),
            (0.0839324, 0.210199, 1.09104e-05), (0.0909363, 0.149802, 1.42601e-05)],
}
# cmfb_main's sense pair swapped, schematic, offset bench at tt: both outputs at 1.7718 V and stage 1's outputs at
# 88 mV, a stable latch; vod reads -0.45 uV
CMFB_CASE = {
    "xcm": [(0.00164541, 0.430815, 1.76959e-05)],
    "xota": [(0.0253062, 0.289376, 0.000110301), (0.0606723, 0.273296, 0.00010583), (0.0279606, 0.177062, 3.85742e-05),
             (0.0608463, 0.178996, 4.4711e-06)],
}
TRIODE_OP = dict(vod=1.56e-5, vcm=0.9007, x1=0.7145, x2=0.7145, bpg1=0.44498, bpg2=0.44498, bng1=1.77255, bng2=1.77255)


# cmfb_main's degeneration MD (1/1) at its working point: no drop, only the pair's imbalance through it
MD = (8.0e-4, 0.6012, 2.1e-7, 1e-6, 1e-6)


def cells(extra=None, md=True):
    """Every cell with as many devices as its schematic, at a healthy point, plus extra[cell] rows; cmfb_main's last
    device is MD unless md is false."""
    out = {}
    for cell, least in post.AMP_CELLS.items():
        rows = [HEALTHY[cell][k % len(HEALTHY[cell])] for k in range(least)]
        if cell == "xbias":
            rows = rows[:least - 2] + [MNC0[1:], MPC0[1:]]
        if cell == "xcm" and md:
            rows = rows[:least - 1] + [MD]
        out[cell] = rows + list((extra or {}).get(cell, []))
    return out


def listing(devices, amp=AMP, geometry=False):
    """ngspice's `show m : vds vdsat id` text for {cell: [(vds, vdsat, id)]}, names cut to 21 characters and 17
    devices a block; with geometry, `show m : vds vdsat id l w`, rows (vds, vdsat, id, l, w) or 1/2 um where a row
    has no size."""
    flat = [(f"{amp}.{cell}.x{k}.msky130_fd_pr__nfet_01v8"[:21], tuple(row) + (1e-6, 2e-6)[len(row) - 3:])
            for cell, rows in devices.items() for k, row in enumerate(rows)]
    rows = (("        vds", 0), ("      vdsat", 1), ("         id", 2))
    if geometry:
        rows += (("          l", 3), ("          w", 4))
    text = ""
    for k in range(0, len(flat), 17):
        part = flat[k:k + 17]
        text += " BSIM4v5: Berkeley Short Channel IGFET Model-4\n"
        text += "     device " + " ".join(n for n, _ in part) + "\n"
        text += "      model " + " ".join(n[2:] for n, _ in part) + "\n"
        for label, j in rows:
            text += label + " " + " ".join(f"{r[j]:.6g}" for _, r in part) + "\n"
        text += "\n"
    return text


def write_sat(path, devices=None, amp=AMP, vrefbp=0.40, vrefbn=1.09, named=(MNC0, MPC0), geometry=True):
    """A device listing as benches/common/sat_write.sp writes it."""
    text = listing(cells() if devices is None else devices, amp, geometry)
    text += f"amplifier {amp}\nvrefbp {vrefbp}\nvrefbn {vrefbn}\n"
    text += "".join(f"named {amp}.{n} {vds:.6g} {vdsat:.6g} {i:.6E}\n" for n, vds, vdsat, i in named)
    with open(path, "w") as fh:
        fh.write(text)


OP = {"vod": 2.46e-6, "vcm": 0.8934, "x1": 0.6964, "x2": 0.6964, "bpg1": 0.3943, "bpg2": 0.3943, "bng1": 1.0871,
      "bng2": 1.0871}


def test_a_healthy_point_is_held_and_its_least_margin_found(tmp_path):
    path = str(tmp_path / "sat_op")
    write_sat(path)
    least, name = post.held_point(path, OP)
    assert least == pytest.approx(0.256182 - 0.192062, abs=1e-6) and name == "m.xdac.xamp.xcore.xbp"
    # the loop benches' amplifier is xamp, whose names keep the device
    write_sat(path, amp="m.xamp")
    assert post.held_point(path, OP)[1].startswith("m.xamp.xbp.")


def test_the_triode_case_is_refused(tmp_path):
    path = str(tmp_path / "sat_op")
    write_sat(path, cells(TRIODE_CASE), vrefbp=0.457138, vrefbn=1.01925)
    with pytest.raises(m.MeasureError, match=r"7 devices of the amplifier are out of saturation, the worst "
                                             r"m.xdac.xamp.xcore.xbn with VDS 0.01346 V and Vdsat 0.3433 V "
                                             r"\(-329.9 mV against 25 mV\)"):
        post.held_point(path, TRIODE_OP)
    write_sat(path, cells(CMFB_CASE))
    with pytest.raises(m.MeasureError, match=r"5 devices of the amplifier are out of saturation, the worst "
                                             r"m.xdac.xamp.xcore.xcm with VDS 0.001645 V and Vdsat 0.4308 V"):
        post.held_point(path, dict(OP, vcm=1.7718, x1=0.0881, x2=0.0890))
    # its booster CM alone refuses it too
    write_sat(path, vrefbp=0.457138, vrefbn=1.01925)
    with pytest.raises(m.MeasureError, match="bng1/bng2 is 753.3 mV from VREFBN"):
        post.held_point(path, TRIODE_OP)


@pytest.mark.parametrize("margin, ok", [(26e-3, True), (24e-3, False)])
def test_the_margin_is_judged_at_the_stated_value_on_either_sign_of_vds(tmp_path, margin, ok):
    for vds in (0.2, -0.2):
        path = str(tmp_path / "sat_op")
        write_sat(path, cells({"xcm": [(vds, 0.2 - margin, 3e-6)]}))
        if ok:
            assert post.held_point(path, OP)[0] == pytest.approx(margin, abs=1e-6)
        else:
            with pytest.raises(m.MeasureError, match="1 devices of the amplifier are out of saturation"):
                post.held_point(path, OP)


def test_dummies_are_left_out_up_to_those_drawn(tmp_path):
    path = str(tmp_path / "sat_op")
    # a drawn cell lists more devices than its schematic, and its own dummies are left out
    write_sat(path, cells({"xcm": [DUMMY] * 6, "xota": [DUMMY_COLD, DUMMY]}))
    assert post.held_point(path, OP)[0] > 0.05
    write_sat(path, cells({"xcm": [DUMMY] * 7}))
    with pytest.raises(m.MeasureError, match="7 devices of xcm carry no current, more than the 6 dummies drawn"):
        post.held_point(path, OP)
    # a cell listed as its schematic (no extra device) has no dummies, so a dead device there is refused
    devices = cells()
    devices["xbn"] = devices["xbn"][:-1] + [DUMMY]
    write_sat(path, devices)
    with pytest.raises(m.MeasureError, match="1 devices of xbn carry no current, more than the 0 dummies drawn"):
        post.held_point(path, OP)
    # bias_casc is never drawn
    write_sat(path, cells({"xbias": [DUMMY]}))
    with pytest.raises(m.MeasureError, match="1 devices of xbias carry no current, more than the 0 dummies drawn"):
        post.held_point(path, OP)
    # a device with no drop but a current is no dummy, nor is one without current but with a drop of 2 mV
    for row in ((1e-7, 0.05, 5e-6), (2e-3, 0.05, 1e-20)):
        write_sat(path, cells({"xcm": [row]}))
        with pytest.raises(m.MeasureError, match="1 devices of the amplifier are out of saturation"):
            post.held_point(path, OP)


@pytest.mark.parametrize("device, vds, ok", [(MNC0, 0.14, False), (MNC0, 0.16, True), (MNC0, 0.41, False),
                                             (MNC0, 0.39, True), (MPC0, 0.10, False), (MPC0, -0.45, False),
                                             (MPC0, -0.39, True)])
def test_a_triode_device_is_held_to_its_own_vds_window(tmp_path, device, vds, ok):
    path = str(tmp_path / "sat_op")
    moved = (device[0], vds, device[2], device[3])
    named = [moved if n is device else n for n in (MNC0, MPC0)]
    devices = cells()
    devices["xbias"] = [moved[1:] if r == device[1:] else r for r in devices["xbias"]]
    write_sat(path, devices, named=named)
    if ok:
        post.held_point(path, OP)
    else:
        with pytest.raises(m.MeasureError, match=f"the triode device {AMP}.{device[0]} has VDS {abs(vds) * 1e3:g} mV"):
            post.held_point(path, OP)


def test_a_listed_triode_device_must_be_written_and_listed(tmp_path):
    path = str(tmp_path / "sat_op")
    devices = cells()
    devices["xbias"] = devices["xbias"][:-1] + [(0.3, 0.1, 5e-6)]
    write_sat(path, devices)
    with pytest.raises(m.MeasureError, match="xmpc0.msky130_fd_pr__pfet_01v8 is not in the listing"):
        post.held_point(path, OP)
    write_sat(path, named=(MNC0,))
    with pytest.raises(m.MeasureError, match="xbias.xmpc0 is not written by full name once"):
        post.held_point(path, OP)
    # listed only among another cell's devices: not taken for it
    devices["xcm"].append(MPC0[1:])
    write_sat(path, devices)
    with pytest.raises(m.MeasureError, match="is not in the listing"):
        post.held_point(path, OP)


@pytest.mark.parametrize("net, shift, ok", [("bng", 0.09, True), ("bng", -0.09, True), ("bng", 0.11, False),
                                            ("bpg", -0.11, False), ("bpg", 0.09, True)])
def test_each_booster_output_common_mode_is_held_to_its_reference(tmp_path, net, shift, ok):
    path = str(tmp_path / "sat_op")
    write_sat(path, vrefbp=0.3943, vrefbn=1.0871)
    op = dict(OP, **{f"{net}1": OP[f"{net}1"] + shift + 0.2, f"{net}2": OP[f"{net}2"] + shift - 0.2})
    if ok:
        post.held_point(path, op)
    else:
        with pytest.raises(m.MeasureError, match=f"the output common mode of {net}1/{net}2 is {shift * 1e3:.3g} mV"):
            post.held_point(path, op)


def test_booster_n_latched_at_the_rail_is_refused_by_its_common_mode(tmp_path):
    # the review's case at ff_cold: BNG1/BNG2 at 1.7725 V against about 1.10 V
    path = str(tmp_path / "sat_op")
    write_sat(path, vrefbn=1.10)
    with pytest.raises(m.MeasureError, match="bng1/bng2 is 672.5 mV from VREFBN"):
        post.held_point(path, dict(OP, bng1=1.7725, bng2=1.7725))


def test_a_missing_short_or_garbled_listing_fails(tmp_path):
    path = str(tmp_path / "sat_op")
    with pytest.raises(m.MeasureError, match="missing device listing"):
        post.held_point(path, OP)
    write_sat(path)
    good = open(path).read()
    for bad, match in [(good.replace("vrefbn 1.09\n", ""), "no vrefbn line"),
                       (good.replace("amplifier m.xdac.xamp.xcore\n", ""), "no amplifier line"),
                       (good.replace("      vdsat", "      vdsat 0.1", 1), "rows differ in length"),
                       (good.replace("         id", "         xx", 1), "unparsed line"),
                       (good.replace("vrefbp 0.4", "vrefbp nan"), "non-finite"),
                       (good.replace("vrefbp 0.4", "vrefbp 0.4V"), "unparsed value"),
                       (good + "Error: no such vector\n", "unparsed line"),
                       ("amplifier m.xdac.xamp.xcore\nvrefbp 0.4\nvrefbn 1.1\n", "no device in the listing")]:
        with open(path, "w") as fh:
            fh.write(bad)
        with pytest.raises(m.MeasureError, match=match):
            post.held_point(path, OP)
    # a listing of another amplifier path, or a cell short of its devices
    write_sat(path, amp="m.xdac.xamp.xcore")
    with open(path, "w") as fh:
        fh.write(good.replace("amplifier m.xdac.xamp.xcore", "amplifier m.xamp"))
    with pytest.raises(m.MeasureError, match="0 devices of xota under m.xamp"):
        post.held_point(path, OP)
    devices = cells()
    devices["xbn"] = devices["xbn"][:-1]
    write_sat(path, devices)
    with pytest.raises(m.MeasureError, match="18 devices of xbn"):
        post.held_point(path, OP)


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_device_is_named_in_either_order(tmp_path, order):
    path = str(tmp_path / "sat_op")
    rows = [(0.2, 0.23, 3e-6), (-0.15, 0.2, 3e-6)][::order]
    write_sat(path, cells({"xbn": rows}))
    with pytest.raises(m.MeasureError, match=r"2 devices .* VDS -0.15 V and Vdsat 0.2 V \(-50 mV"):
        post.held_point(path, OP)
    write_sat(path, cells({"xbn": [(0.3, 0.25, 3e-6), (-0.3, 0.26, 3e-6)][::order]}))
    assert post.held_point(path, OP) == (pytest.approx(0.040, abs=1e-9), "m.xdac.xamp.xcore.xbn")


# a triode device of a drawn cell, found by its size: 1/1 um with no drop, as a degeneration device that carries
# only signal current; the cells below are built without the real list's MD
DRAWN = {"xcm.degeneration": ("xcm", 1e-6, 1e-6, (0.0, 5e-3))}


@pytest.mark.parametrize("vds, ok", [(0.0, True), (-4e-3, True), (6e-3, False), (-0.3, False)])
def test_a_drawn_triode_device_is_found_by_its_size_and_held_to_its_window(tmp_path, monkeypatch, vds, ok):
    monkeypatch.setattr(post, "TRIODE_DRAWN", DRAWN)
    path = str(tmp_path / "sat_op")
    # in triode it reads far below its Vdsat, which refuses it unless it is the listed device
    write_sat(path, cells({"xcm": [(vds, 0.6, 1e-9, 1e-6, 1e-6)]}, md=False))
    if ok:
        assert post.held_point(path, OP)[0] > 0.05
    else:
        with pytest.raises(m.MeasureError, match=f"the triode device xcm.degeneration has VDS {abs(vds) * 1e3:g} mV"):
            post.held_point(path, OP)


def test_a_drawn_triode_device_must_be_there_once_and_sized_as_listed(tmp_path, monkeypatch):
    monkeypatch.setattr(post, "TRIODE_DRAWN", DRAWN)
    path = str(tmp_path / "sat_op")
    for extra, match in [([], "0 devices of xcm are 1/1"),
                         ([(0.0, 0.6, 1e-9, 1e-6, 1e-6)] * 2, "2 devices of xcm are 1/1"),
                         ([(0.0, 0.6, 1e-9, 1e-6, 1.1e-6)], "0 devices of xcm are 1/1"),
                         ([(0.0, 0.6, 1e-9, 1.1e-6, 1e-6)], "0 devices of xcm are 1/1")]:
        write_sat(path, cells({"xcm": extra}, md=False))
        with pytest.raises(m.MeasureError, match=match):
            post.held_point(path, OP)
    # in another cell it is not taken for it
    write_sat(path, cells({"xota": [(0.0, 0.6, 1e-9, 1e-6, 1e-6)]}, md=False))
    with pytest.raises(m.MeasureError, match="0 devices of xcm are 1/1"):
        post.held_point(path, OP)
    # a listing without sizes cannot find it
    write_sat(path, cells({"xcm": [(0.0, 0.6, 1e-9)]}, md=False), geometry=False)
    with pytest.raises(m.MeasureError, match="no L and W rows"):
        post.held_point(path, OP)


def test_a_listing_with_one_size_row_fails(tmp_path):
    path = str(tmp_path / "sat_op")
    write_sat(path)
    text = open(path).read()
    import re
    with open(path, "w") as fh:
        fh.write(re.sub(r"\n +w [^\n]*", "", text))
    with pytest.raises(m.MeasureError, match="lacks a row"):
        post.held_point(path, OP)


@pytest.mark.parametrize("vds, ok", [(0.0, True), (-24e-3, True), (26e-3, False)])
def test_cmfb_mains_degeneration_is_held_to_its_window(tmp_path, vds, ok):
    path = str(tmp_path / "sat_op")
    write_sat(path, cells({"xcm": [(vds, 0.6, 1e-6, 1e-6, 1e-6)]}, md=False))
    if ok:
        post.held_point(path, OP)
    else:
        with pytest.raises(m.MeasureError, match="the triode device xcm.md has VDS 26 mV, outside 0 to 25 mV"):
            post.held_point(path, OP)
    # and it must be there
    write_sat(path, cells(md=False))
    with pytest.raises(m.MeasureError, match="0 devices of xcm are 1/1, where the triode device xcm.md is one"):
        post.held_point(path, OP)
