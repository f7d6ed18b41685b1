import pytest

from lemixtrim import op
from lemixtrim.devices import Device, NetlistError

NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"


def device(path, drain, gate, source, group, model=NFET):
    return Device(path, model, drain, gate, source, "vss", group)


# the extracted core writes the tails' drain first on one finger and last on the other
MACRO = [
    device("xdut.xcore.x1", "xcore.sp", "nbias", "vss", "tail"),
    device("xdut.xcore.x2", "vss", "nbias", "xcore.sp", "tail"),
    device("xdut.xcore.x3", "xcore.sn", "nbias", "vss", "tail"),
    device("xdut.xcore.x4", "xcore.iop", "grfp", "xcore.sp", "gm"),
    device("xdut.xcore.x5", "xcore.ion", "grfn", "xcore.sn", "gm"),
    device("xdut.xcore.x6", "outp", "glop", "xcore.iop", "quad"),
    device("xdut.xbias.xmp1", "xbias.vcmlo", "xbias.pd", "vdd", "bias", PFET),
    device("xdut.xbias.xmdac", "ndac", "ndac", "vss", "bias"),
]


def expressions(devices=MACRO):
    commands, names = op.operating_point(devices)
    assert commands[0] == "op"
    lets = dict(line[4:].split(" = ", 1) for line in commands if line.startswith("let "))
    assert list(lets) == names
    return lets


def test_tail_current_sums_fingers_in_either_terminal_order():
    lets = expressions()

    assert "xcore.x1." in lets["op_tail_p_ua"] and "xcore.x2." in lets["op_tail_p_ua"]
    assert "xcore.x3." not in lets["op_tail_p_ua"]
    assert lets["op_tail_n_ua"] == "(abs(@m.xdut.xcore.x3.msky130_fd_pr__nfet_01v8[id])) * 1000000"


def test_gm_is_summed_by_gate_in_millisiemens():
    lets = expressions()

    assert lets["op_gm_p_ms"] == "(abs(@m.xdut.xcore.x4.msky130_fd_pr__nfet_01v8[gm])) * 1000"


def test_dac_unit_is_the_diode_over_its_units():
    assert expressions()["op_dac_unit_ua"] == \
        "(abs(@m.xdut.xbias.xmdac.msky130_fd_pr__nfet_01v8[id])) * 45454.5455"


def test_replica_is_the_pmos_on_vcmlo():
    assert "xbias.xmp1.msky130_fd_pr__pfet_01v8[id]" in expressions()["replica_ua"]


def test_missing_tail_fails():
    with pytest.raises(NetlistError, match="no tail device"):
        expressions([device for device in MACRO if device.group != "tail"])


def test_ndac_diode_fingers_sum_in_either_terminal_order():
    fingers = MACRO + [device("xdut.xbias.x9", "vss", "ndac", "ndac", "bias")]

    unit = expressions(fingers)["op_dac_unit_ua"]
    assert "xbias.xmdac." in unit and "xbias.x9." in unit
    assert unit.endswith("* 45454.5455")


def test_missing_ndac_diode_fails():
    with pytest.raises(NetlistError, match="no ndac diode"):
        expressions([device for device in MACRO if device.path != "xdut.xbias.xmdac"])


def test_cycle_margins_save_every_judged_device():
    commands, names = op.cycle_margins(MACRO)

    assert commands[0].startswith("save all ")
    assert commands[0].count("[vds]") == len(MACRO) == len(names)
    assert commands[1] == op.TRAN


def test_missing_environment_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exit_info:
        op.main([], environ={})

    assert exit_info.value.code == 2
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_deck_leaves_the_supply_to_the_header_and_runs_the_tones(tmp_path):
    deck = op.build_deck(tmp_path / "h.spice", tmp_path / "n.spice").splitlines()

    assert deck[0] == "lemixtrim operating point and saturation margins"
    assert deck[4] == ".param rf_amp=0.005 lo_amp=0.3 flo=2.4g bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0"


def test_trim_span_reads_both_ends_and_returns_to_midscale():
    commands, names = op.trim_span(1.62)

    assert names == ["offset_top_mv", "offset_bottom_mv"]
    ops = [index for index, line in enumerate(commands) if line == "op"]
    assert len(ops) == 2
    assert all(f"alter vtrim{bit} dc=1.62" in commands[:ops[0]] for bit in range(6))
    assert all(f"alter vtrim{bit} dc=0" in commands[ops[0]:ops[1]] for bit in range(6))
    assert commands[-1] == "alter vtrim5 dc=1.62"
    assert not any(line.startswith("alter") for line in commands[ops[1]:-1])
