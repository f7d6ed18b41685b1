import pytest

from lemixtrim import comp_loop
from lemixtrim.search import MeasurementError


def values(lsb=0.9e-3, gain=-10.0, step_left=0.05, jump_left=-0.02, on=0.01, off=-0.03):
    """A settled loop with known residues, in lsb."""
    out = {code: (31.5 - code) * lsb for code in (16, 32, 48)}
    latch = {code: gain * value for code, value in out.items()}
    latch[16] = -latch[16]
    latch_lsb = gain * -lsb
    return {
        "out_off": out[32] - on * lsb, "out_on": out[32],
        "out_32": out[32], "out_48": out[48], "out_16": out[16],
        "out_after": out[16] + off * lsb,
        "latch_32": latch[32], "latch_48": latch[48], "latch_16": latch[16],
        "latch_step": latch[48] + step_left * latch_lsb,
        "latch_jump": latch[16] + jump_left * latch_lsb,
        "ripple_pp": 2 * 40e-6,
    }


def test_known_residues_come_back_in_lsb():
    figures = comp_loop.figures_from(values())
    assert figures["lsb_mv"] == pytest.approx(0.9)
    assert figures["latch_gain"] == pytest.approx(10.0)
    assert figures["settle_step_lsb"] == pytest.approx(0.05)
    assert figures["settle_jump_lsb"] == pytest.approx(0.02)
    assert figures["cen_on_step_lsb"] == pytest.approx(0.01)
    assert figures["cen_off_step_lsb"] == pytest.approx(0.03)
    assert figures["lo_ripple_latch_uv"] == pytest.approx(40.0)
    assert figures["lo_ripple_input_uv"] == pytest.approx(4.0)


def test_twice_the_lsb_halves_the_residues():
    figures = comp_loop.figures_from(values(lsb=1.8e-3, step_left=0.05))
    assert figures["lsb_mv"] == pytest.approx(1.8)
    assert figures["settle_step_lsb"] == pytest.approx(0.05)
    found = values()
    found["out_48"] = found["out_32"] - 2 * (found["out_32"] - found["out_48"])
    assert comp_loop.figures_from(found)["lsb_mv"] == pytest.approx(1.8)


def test_a_reversed_or_missing_step_fails():
    found = values()
    found["out_32"], found["out_48"] = found["out_48"], found["out_32"]
    with pytest.raises(MeasurementError):
        comp_loop.figures_from(found)
    found = values()
    found["latch_48"] = found["latch_32"]
    with pytest.raises(MeasurementError):
        comp_loop.figures_from(found)
    found = values()
    del found["latch_jump"]
    with pytest.raises(KeyError):
        comp_loop.figures_from(found)


def test_pwl_holds_each_level_until_its_edge():
    text = comp_loop.pwl([(0.0, 0), (20e-9, 1), (50e-9, 0)], 1.8)
    assert text == "pwl(0 0 2e-08 0 2.01e-08 1.8 5e-08 1.8 5.01e-08 0)"


def test_the_code_pins_carry_each_code():
    lines = comp_loop.fixture(1.8)
    bit4 = next(line for line in lines if line.startswith("vtrim4 "))
    assert "pwl(0 0 1.4e-07 0 1.401e-07 1.8 3e-07 1.8 3.001e-07 1.8)" in bit4
    bit5 = next(line for line in lines if line.startswith("vtrim5 "))
    assert bit5.endswith("3.001e-07 0)")
