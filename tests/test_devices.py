from pathlib import Path

import pytest

from lemixtrim import margins
from lemixtrim.devices import (Device, NetlistError, flat_macro, inner, macro_devices,
                               read_subcircuits)

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(__file__).parent / "cases" / "devices_cells.spice"
TOP = ROOT / "netlist" / "lemixtrim.spice"


def by_path(devices):
    return {device.path: device for device in devices}


# walker

def test_nets_resolve_to_the_top_cell():
    devices = by_path(macro_devices(CELLS, TOP))

    tail = devices["xdut.xcore.xgm.xm3"]
    assert (tail.drain, tail.gate, tail.source, tail.group) == ("xcore.sp", "nbias", "vss", "tail")
    assert devices["xdut.xcore.xgm.xm1"].source == "xcore.sp"
    assert devices["xdut.xcore.xm5"].group == "quad"
    assert devices["xdut.xcore.xm5"].source == "xcore.iop"
    assert devices["xdut.xbias.xmp1"].drain == "xbias.vcmlo"
    assert devices["xdut.xbias.xmdac"].gate == "ndac"
    assert devices["xdut.xdac.xtail0"].group == "dac"


def test_dummies_and_resistors_are_left_out():
    paths = set(by_path(macro_devices(CELLS, TOP)))

    assert "xdut.xcore.xdummy" not in paths
    assert "xdut.xcore.xrl" not in paths
    assert len(paths) == 10
    assert "xdut.xcomp.xm1" in paths


def test_probe_names_follow_the_model():
    devices = by_path(macro_devices(CELLS, TOP))

    assert devices["xdut.xcore.xgm.xm1"].parameter("vds") == \
        "@m.xdut.xcore.xgm.xm1.msky130_fd_pr__nfet_01v8[vds]"
    assert devices["xdut.xbias.xmp1"].margin() == (
        "abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vds])"
        " - abs(@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[vdsat])")


def test_continuation_and_comment_are_read():
    ports, instances = read_subcircuits(CELLS)["lemixtrim_core"]

    assert ports[:3] == ["vdd", "vss", "grfp"]
    assert ("xm8", ["outn", "glon", "ion", "vss"], "sky130_fd_pr__nfet_01v8") in instances


# broken netlists

@pytest.mark.parametrize("text, message", [
    (".subckt a x\nxm1 x x x x sky130_fd_pr__nfet_01v8 w=1 l=1\n", "has no .ends"),
    (".ends a\n", ".ends with no .subckt"),
    ("+ w=1\n", "continuation with nothing"),
    (".subckt a x\nxbad\n.ends a\n", "unparsed instance"),
])
def test_broken_netlist_fails(tmp_path, text, message):
    path = tmp_path / "broken.spice"
    path.write_text(text)

    with pytest.raises(NetlistError, match=message):
        read_subcircuits(path)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(NetlistError, match="no such netlist"):
        macro_devices(tmp_path / "absent.spice", TOP)


def test_macro_without_a_group_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(CELLS.read_text().replace("nfet_01v8 w=64 l=0.15 nf=20", "nfet_01v8 w=9 l=9"
                    ).replace("GRFP SP VSS", "VSS SP VSS").replace("GRFN SN VSS", "VSS SN VSS"))

    with pytest.raises(NetlistError, match="no gm device"):
        macro_devices(path, TOP)


# group minima

def device(name, group):
    return Device(name, "sky130_fd_pr__nfet_01v8", "d", "g", "s", "b", group)


SET = [device("t1", "tail"), device("t2", "tail"), device("g1", "gm"), device("q1", "quad"),
       device("b1", "bias")]


@pytest.mark.parametrize("tail", [(0.12, 0.31), (0.31, 0.12)])
def test_summary_picks_the_lowest_in_either_order(tail):
    lowest = {"t1": tail[0], "t2": tail[1], "g1": 0.25, "q1": 0.2, "b1": 0.08}

    figures, worst = margins.summary(SET, lowest)

    assert figures["margin_tail_v"] == 0.12
    assert worst["tail"] == ("t1" if tail[0] < tail[1] else "t2")
    assert figures["margin_min_v"] == 0.12
    assert figures["bias_margin_min_v"] == 0.08


def test_summary_core_minimum_ignores_the_bias_block():
    lowest = {"t1": 0.3, "t2": 0.3, "g1": 0.25, "q1": 0.2, "b1": -0.01}

    figures, _ = margins.summary(SET, lowest)

    assert figures["margin_min_v"] == 0.2
    assert figures["bias_margin_min_v"] == -0.01


def test_summary_with_a_device_unmeasured_fails():
    with pytest.raises(NetlistError, match="no margin for t2"):
        margins.summary(SET, {"t1": 0.3, "g1": 0.25, "q1": 0.2, "b1": 0.1})


def pfet(path, drain, gate, source):
    return Device(path, "sky130_fd_pr__pfet_01v8", drain, gate, source, "vdd", "bias")


def test_replica_sums_its_fingers_in_either_terminal_order():
    fingers = [pfet("p1", "xbias.vcmlo", "xbias.pd", "vdd"),
               pfet("p2", "vdd", "xbias.pd", "xbias.vcmlo"),
               pfet("p3", "xbias.pd", "xbias.pd", "vdd")]

    found = margins.replica(fingers)
    assert [finger.path for finger in found] == ["p1", "p2"]
    assert margins.current(found, 1e6) == \
        "(abs(@m.p1.msky130_fd_pr__pfet_01v8[id]) + abs(@m.p2.msky130_fd_pr__pfet_01v8[id])) * 1000000"


def test_replica_fed_from_two_gates_fails():
    twin = [pfet("p1", "xbias.vcmlo", "xbias.pd", "vdd"), pfet("p2", "xbias.vcmlo", "g", "vdd")]

    with pytest.raises(NetlistError, match="gates g, xbias.pd"):
        margins.replica(twin)


def test_no_replica_fails():
    with pytest.raises(NetlistError, match="no replica pmos"):
        margins.replica([pfet("p3", "xbias.pd", "xbias.pd", "vdd")])


# the whole macro as one flat extraction

FLAT = Path(__file__).parent / "cases" / "devices_flat.spice"


def test_flat_macro_puts_each_device_in_its_block():
    devices = by_path(macro_devices(FLAT, FLAT))

    assert (devices["xdut.x2"].drain, devices["xdut.x2"].group) == ("xcore.sp", "tail")
    assert (devices["xdut.x3"].source, devices["xdut.x3"].group) == ("xcore.sn", "tail")
    assert devices["xdut.x0"].group == "gm"
    assert (devices["xdut.x4"].source, devices["xdut.x4"].group) == ("xcore.iop", "quad")
    assert (devices["xdut.x8"].drain, devices["xdut.x8"].group) == ("xbias.vcmlo", "bias")
    assert devices["xdut.x9"].group == "bias"
    assert devices["xdut.x10"].group == "dac"
    assert devices["xdut.x11"].group == "comp"
    assert "xdut.x6" not in devices and "xdut.x7" not in devices


def test_flat_and_hierarchical_macros_give_the_same_groups():
    def groups(devices):
        return sorted(device.group for device in devices)

    assert groups(macro_devices(FLAT, FLAT)) == groups(macro_devices(CELLS, TOP))


def test_flat_probe_names_follow_the_extraction():
    devices = by_path(macro_devices(FLAT, FLAT))

    assert devices["xdut.x8"].parameter("vds") == "@m.xdut.x8.msky130_fd_pr__pfet_01v8[vds]"
    assert margins.replica(list(devices.values()))[0].path == "xdut.x8"


def test_flatness_is_read_from_the_instances():
    assert flat_macro(FLAT)
    assert not flat_macro(TOP)


@pytest.mark.parametrize("node, flat, expected", [
    ("xdut.xcore.sp", True, "xdut.xcore_sp"),
    ("xdut.xcore.sp", False, "xdut.xcore.sp"),
    ("xbias.vcmlo", True, "xbias_vcmlo"),
    ("xdut.outp", True, "xdut.outp"),
])
def test_inner_nets_are_named_as_simulated(node, flat, expected):
    assert inner(node, flat) == expected


def test_flat_device_on_two_blocks_fails(tmp_path):
    path = tmp_path / "flat.spice"
    path.write_text(FLAT.read_text().replace("X10 xdac_tail0 NDAC VSS", "X10 xdac_tail0 NDAC xcomp_tail"))

    with pytest.raises(NetlistError, match="touches the inner nets of xcomp, xdac"):
        macro_devices(path, path)
