import cmath
import math
import sys
from pathlib import Path

import numpy as np
import pytest

from lemixtrim import mismatch, model, model_bench
from lemixtrim.devices import NetlistError
from lemixtrim.model import ModelError
from lemixtrim.session import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"


# output pole and held gains

def single_pole(gain, pole, frequency):
    return gain / math.sqrt(1 + (frequency / pole) ** 2)


def test_pole_from_two_frequencies():
    low, high = single_pole(4.6, 244e6, 10e6), single_pole(4.6, 244e6, 200e6)
    assert model.output_pole_hz(low, high, 10e6, 200e6) == pytest.approx(244e6, rel=1e-9)
    assert model.low_frequency_gain(low, 10e6, 244e6) == pytest.approx(4.6, rel=1e-9)


@pytest.mark.parametrize("low, high", [(4.0, 4.0), (3.0, 4.0), (0.0, 1.0)])
def test_pole_needs_a_falling_gain(low, high):
    with pytest.raises(ModelError):
        model.output_pole_hz(low, high, 10e6, 200e6)


def test_node_time_constant_from_excess_phase():
    pole, tau, f_if, f_rf = 244e6, 30e-12, 10e6, 2.41e9

    def held(frequency):
        return -4.6 / (1 + 1j * frequency / pole) / (1 + 2j * math.pi * frequency * tau)

    found = model.node_time_constant(held(f_rf), held(f_if), f_rf, f_if, pole)
    assert found == pytest.approx(tau, rel=0.01)


def test_node_time_constant_refuses_a_lead():
    pole, f_if, f_rf = 244e6, 10e6, 2.41e9
    lead = -4.6 / (1 + 1j * f_rf / pole) * cmath.exp(0.3j)
    with pytest.raises(ModelError, match="excess phase"):
        model.node_time_constant(lead, -4.6 + 0j, f_rf, f_if, pole)


def test_load_resistance_and_its_sign():
    assert model.load_resistance(1.30, 1.30 + 10e-6 * 1100, 10e-6) == pytest.approx(1100)
    with pytest.raises(ModelError):
        model.load_resistance(1.30, 1.29, 10e-6)
    with pytest.raises(ModelError):
        model.load_resistance(1.30, 1.31, 0)


def test_dac_step_sign():
    assert model.dac_step_mv(-0.2e-3 + 1.03e-3, -0.2e-3) == pytest.approx(1.03)
    with pytest.raises(ModelError, match="higher code"):
        model.dac_step_mv(-0.2e-3, -0.2e-3 + 1.03e-3)


# commutation from the lo sweep

def linear_sweep(hold=0.6, node=-1.0):
    difference = np.linspace(-0.8, 0.8, 161)
    transfer = -4.0 * np.clip(difference / hold, -1, 1)
    return model.Commutation(difference, transfer, np.full_like(difference, node), hold)


def test_eta_of_a_linear_steering():
    # steering d/0.6 under a 0.3 V sine has a fundamental of 0.5
    assert linear_sweep().eta(0.3) == pytest.approx(0.5 / (4 / math.pi), rel=1e-3)


def test_eta_of_a_sharp_switch_is_near_one():
    difference = np.linspace(-0.8, 0.8, 1601)
    transfer = 5.0 * np.tanh(difference / 0.002)
    switch = model.Commutation(difference, transfer, np.ones_like(difference), 0.6)
    assert switch.eta(0.56) == pytest.approx(1.0, abs=0.01)


def test_slope_of_a_linear_steering():
    assert linear_sweep().slope(0.3) == pytest.approx(1 / 0.6, rel=1e-3)


def test_node_factor_of_a_fixed_node_is_one_pole():
    sweep = linear_sweep(node=-1.03)
    tau, f_rf = 30e-12, 2.41e9
    assert sweep.node_factor(0.3, 0.0, 2.4e9, f_rf) == pytest.approx(1.0)
    expected = 1 / abs(1 + 2j * math.pi * f_rf * tau)
    assert sweep.node_factor(0.3, tau, 2.4e9, f_rf) == pytest.approx(expected, rel=0.01)


def test_node_factor_falls_with_the_time_constant():
    sweep = linear_sweep()
    small = sweep.node_factor(0.5, 10e-12, 2.4e9, 2.41e9)
    large = sweep.node_factor(0.5, 40e-12, 2.4e9, 2.41e9)
    assert 1 > small > large > 0


@pytest.mark.parametrize("broken", ["short", "falling", "narrow"])
def test_commutation_refuses_a_bad_sweep(broken):
    difference = np.linspace(-0.8, 0.8, 161)
    transfer = np.tanh(difference / 0.1)
    node = -np.ones_like(difference)
    hold = 0.6
    if broken == "short":
        difference, transfer, node = difference[:10], transfer[:10], node[:10]
    elif broken == "falling":
        difference = difference[::-1]
    else:
        hold = 0.9
    with pytest.raises(ModelError):
        model.Commutation(difference, transfer, node, hold)


def test_node_factor_refuses_a_node_gain_through_zero():
    difference = np.linspace(-0.8, 0.8, 161)
    sweep = model.Commutation(difference, np.tanh(difference / 0.1), difference.copy(), 0.6)
    assert sweep.eta(0.5) > 0
    with pytest.raises(ModelError, match="crosses zero"):
        sweep.node_factor(0.5, 30e-12, 2.4e9, 2.41e9)


def test_conversion_gain_equation():
    assert model.conversion_gain(0.9, 0.95, 4.6, 0.9) == pytest.approx(
        0.9 * 2 / math.pi * 0.95 * 4.6 * 0.9)
    with pytest.raises(ModelError):
        model.conversion_gain(0.9, 0.0, 4.6)


# mismatch, offset and iip2

def test_nfet_sigma_by_hand():
    # 3.356 mV um / sqrt(36 x 0.15) x 1.41867 x 0.971806 x 1.00937
    assert mismatch.nfet_vth_sigma(36, 0.15) == pytest.approx(2.00973e-3, rel=1e-4)


def test_poly_sigma_by_hand():
    head = 345.8312 / (2.85 + 0.1558)
    body = (2200 - head) * 0.0206 / math.sqrt(2.85 * 18)
    expected = math.hypot(body, head * 0.063 / math.sqrt(2.85)) / 2200
    assert mismatch.poly_sigma(2.85, 18, 2200) == pytest.approx(expected, rel=1e-12)
    with pytest.raises(NetlistError):
        mismatch.poly_sigma(2.85, 18, 50)


def test_core_parts_of_a_small_netlist():
    parts = mismatch.core_parts(CASES / "model_core.spice")
    roles = sorted(part.role for part in parts)
    assert roles.count("gm_p") == 2 and roles.count("switch_n_lon") == 1
    assert {part.width for part in parts if part.role == "load_p"} == {2.85}


def test_core_parts_needs_every_role(tmp_path):
    text = (CASES / "model_core.spice").read_text().replace("GLON ion", "GLOP ion")
    broken = tmp_path / "core.spice"
    broken.write_text(text)
    with pytest.raises(NetlistError, match="switch_n_lon"):
        mismatch.core_parts(broken)


def test_draws_spread_follows_the_kit():
    parts = mismatch.core_parts(CASES / "model_core.spice")
    draws = list(mismatch.Draws(parts, 1100.0, 4000, 1))
    spread = np.std([draw["gm_offset_v"] for draw in draws])

    # two fingers a side, each its own draw
    finger = mismatch.nfet_vth_sigma(3.2, 0.15)
    assert spread == pytest.approx(math.sqrt(2) * finger / math.sqrt(2), rel=0.05)
    again = list(mismatch.Draws(parts, 1100.0, 4000, 1))
    assert again[7] == draws[7]


def test_iip2_of_a_known_mismatch():
    # 1 % load mismatch into a common-mode a2 of -0.04 V/V^2: im2 = -4e-4 V/V^2
    draw = {"gm_offset_v": 0.0, "switch_p_v": 0.0, "switch_n_v": 0.0,
            "load_p": 0.005, "load_n": -0.005}
    im2 = model.im2_coefficient(26.6, -0.04, 1.18, draw)
    assert im2 == pytest.approx(-4e-4)

    # amplitude 2 / (4e-4 x 0.9^2) = 6172.8 V, so 10 log10(6172.8^2 / 200 / 1 mW) = 82.80 dBm
    assert model.iip2_dbm(2.0, 0.9, im2) == pytest.approx(82.799, abs=1e-3)


def test_iip2_of_gm_and_switch_offsets():
    draw = {"gm_offset_v": 2e-3, "switch_p_v": 3e-3, "switch_n_v": 1e-3,
            "load_p": 0.0, "load_n": 0.0}
    differential = -3 * 26.6 * 2e-3
    expected = -differential * 1.18 * 2e-3 - (-0.04) * 1.18 * 2e-3
    assert model.im2_coefficient(26.6, -0.04, 1.18, draw) == pytest.approx(expected)


def test_nominal_draw_is_unbounded_and_keeps_the_gain(capsys):
    nominal = {"gm_offset_v": 0.0, "switch_p_v": 0.0, "switch_n_v": 0.0,
               "load_p": 0.0, "load_n": 0.0}
    im2 = model.im2_coefficient(26.6, -0.04, 1.18, nominal)
    assert im2 == 0
    assert model.iip2_dbm(2.0, 0.9, im2) == math.inf
    assert model_bench.intercept_figures([math.inf, math.inf]) == {"iip2_unbounded": 1}

    def failing():
        raise ModelError("no second-order output")

    figures = model_bench.estimate({"cg_db": 7.2, "cg_error_db": 0.5},
                                   {"offset and iip2": failing})
    assert figures == {"cg_db": 7.2, "cg_error_db": 0.5}
    assert "offset and iip2 not estimated" in capsys.readouterr().err


def test_untrimmed_offset_of_a_known_draw():
    draw = {"gm_offset_v": 1e-3, "switch_p_v": 2e-3, "switch_n_v": -1e-3,
            "load_p": 0.002, "load_n": -0.001}
    expected = -0.5e-3 - 0.44 * 0.003 + 0.44 * 1.18 * 3e-3
    assert model.untrimmed_offset_v(-0.5e-3, 0.44, 1.18, draw) == pytest.approx(expected)


@pytest.mark.parametrize("values", [[3.0, -5.0, 1.0], [1.0, -5.0, 3.0], [-5.0, 3.0, 1.0]])
def test_worst_offset_in_any_order(values):
    assert model_bench.worst_abs(values) == -5.0


@pytest.mark.parametrize("values", [[70.0, 55.0, math.inf], [math.inf, 55.0, 70.0]])
def test_lowest_iip2_in_any_order(values):
    assert model_bench.intercept_figures(values)["iip2_dbm"] == 55.0


# readers of the block runs

def test_read_sweep_known_columns():
    sweep = model_bench.read_sweep(CASES / "model_sweep.txt", ("out", "gate"))
    assert list(sweep["v-sweep"]) == [-0.1, 0.0, 0.1]
    assert list(sweep["out"]) == [-0.4, 0.0, 0.4]


@pytest.mark.parametrize("text, message", [
    ("", "not a sweep"),
    (" v-sweep out gate\n-0.1 -0.4 -0.1\n0.0 0.0 0.0\n0.1 0.4\n", "do not match"),
    (" v-sweep out gate\n-0.1 -0.4 -0.1\n0.0 abc 0.0\n0.1 0.4 0.1\n", "not a number"),
    (" v-sweep out gate\n-0.1 -0.4 -0.1\n0.0 nan 0.0\n0.1 0.4 0.1\n", "not finite"),
    (" time out gate\n-0.1 -0.4 -0.1\n0.0 0.0 0.0\n0.1 0.4 0.1\n", "not v-sweep"),
    (" v-sweep out other\n-0.1 -0.4 -0.1\n0.0 0.0 0.0\n0.1 0.4 0.1\n", "no column gate"),
])
def test_read_sweep_refuses_a_bad_file(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(model_bench.BenchError, match=message):
        model_bench.read_sweep(path, ("out", "gate"))


def test_read_sweep_missing_file(tmp_path):
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.read_sweep(tmp_path / "none.txt", ("out",))


def test_transfer_curves_by_hand():
    plus = {"v-sweep": np.array([0.0, 0.6]), "out": np.array([0.0, -0.023]),
            "gate": np.array([0.005, 0.005]), "node": np.array([-0.003, -0.005])}
    minus = {"v-sweep": np.array([0.0, 0.6]), "out": np.array([0.0, 0.023]),
             "gate": np.array([-0.005, -0.005]), "node": np.array([0.003, 0.005])}
    difference, transfer, node = model_bench.transfer_curves(plus, minus)
    assert list(transfer) == pytest.approx([0.0, -4.6])
    assert list(node) == pytest.approx([-0.6, -1.0])


def test_polynomial_of_the_rf_sweep():
    gate = np.linspace(-0.1, 0.1, 41)
    rf = {"gate": gate, "out": 0.1 - 4.6 * gate + 26.6 * gate ** 3,
          "cm": 1.36 - 0.04 * gate ** 2}
    out, common = model_bench.polynomial(rf, 4)
    assert out[1] == pytest.approx(-4.6) and out[3] == pytest.approx(26.6)
    assert common[2] == pytest.approx(-0.04)


def test_mixer_conditions_of_the_bench():
    assert model_bench.mixer_conditions() == (0.3, 2.4e9)


def test_mixer_conditions_missing(tmp_path):
    deck = tmp_path / "mixer.sp"
    deck.write_text("title\n.param rf_amp=5m flo=2.4g\n.end\n")
    with pytest.raises(model_bench.BenchError, match="lo_amp"):
        model_bench.mixer_conditions(deck)


def test_mixer_deck_runs_the_mixer_bench_on_the_signoff_cells(tmp_path):
    circuit, control = model_bench.mixer_deck(tmp_path / "header.spice", tmp_path / "cells.spice",
                                              ROOT / "netlist" / "lemixtrim.spice")
    includes = [line for line in circuit.splitlines() if line.startswith(".include")]
    assert len(includes) == 4 and "header.spice" in includes[0] and "fixture.spice" in includes[3]
    assert "print power_mw" in control and any(line.startswith("tran ") for line in control)
    assert not any("netlist/lemixtrim_" in line for line in includes)


def test_opened_schematic_macro_holds_the_four_blocks_and_no_wire_load():
    body = model_bench.opened_macro(ROOT / "netlist" / "lemixtrim.spice")
    assert sum(line.lower().startswith("x") for line in body) == 4
    assert not any(line.lower().startswith("c") for line in body)


def test_recorded_sigma(tmp_path):
    path = tmp_path / "trim_all.csv"
    path.write_text("sample,code\n1,32\n# untrimmed_sigma_mv = 3.01\n")
    assert model_bench.recorded_sigma_mv(path) == 3.01
    path.write_text("sample,code\n1,32\n")
    with pytest.raises(model_bench.BenchError, match="no untrimmed_sigma_mv"):
        model_bench.recorded_sigma_mv(path)
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.recorded_sigma_mv(tmp_path / "none.csv")


@pytest.mark.parametrize("mode, message", [
    ("garbled", "unparsed value"),
    ("missing", "no value"),
    ("cutoff", "cut off"),
])
def test_block_runs_fail_on_bad_ngspice_output(tmp_path, mode, message):
    deck = tmp_path / "model.cir"
    deck.write_text("title\n.end\n")
    fake = [sys.executable, str(CASES / "model_fake_ngspice.py"), mode]
    with pytest.raises(SimulationError, match=message):
        with Session(deck, fake, timeout=20) as session, \
                Session(deck, fake, timeout=20) as pins:
            model_bench.block_runs(session, pins, tmp_path, 0.3, 2.4e9, 10e6, 27.0)


def test_pin_driven_macro_and_noise_parts_stay_out_of_the_sweep_deck(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt lemixtrim vdd vss\nxcore vdd vss lemixtrim_core\n.ends\n")
    sweeps = model_bench.block_deck(tmp_path / "h.spice", tmp_path / "n.spice", top)
    pins = model_bench.pins_deck(tmp_path / "h.spice", tmp_path / "n.spice", top)

    assert "xpins" not in sweeps and "noise_parts" not in sweeps
    assert "vlodiff" in sweeps and "vrfdiff" in sweeps
    assert "xpins vdd vss" in pins and "noise_parts.spice" in pins
    assert "vtrim5 trim5_s 0 {vdd}" in pins and "vtrim5 trim5_s 0 {vdd}" in sweeps


# decision noise of the on-chip search

def test_decision_noise_adds_the_comparator_share_in_quadrature():
    from lemixtrim.model_bench import decision_noise_mv
    mixer = 18.4e-9 * math.sqrt(1 / (4 * 8e-9)) * 1000
    assert mixer == pytest.approx(0.1029, abs=1e-4)
    assert decision_noise_mv(18.4, 8e-9) == pytest.approx(math.hypot(mixer, 0.14))
    assert decision_noise_mv(36.8, 8e-9) == pytest.approx(math.hypot(2 * mixer, 0.14))
    with pytest.raises(ModelError):
        decision_noise_mv(0.0)
    with pytest.raises(ModelError):
        decision_noise_mv(18.4, -1e-9)


# the macro that signoff hands a bench

FLAT = Path(__file__).parent / "cases" / "devices_flat.spice"
CELLS = Path(__file__).parent / "cases" / "devices_cells.spice"


def test_opened_flat_macro_names_inner_nets_as_the_schematic_expands():
    body = model_bench.opened_macro(FLAT)

    assert "X0 xcore.iop GRFP xcore.sp VSS sky130_fd_pr__nfet_01v8 w=64 l=0.15" in body
    assert "C1 GRFP xcore.ion 0.3e-15" in body


def test_opened_schematic_macro_is_left_as_written():
    body = model_bench.opened_macro(model_bench.TOP)

    assert any(line.split()[-1] == "lemixtrim_core" for line in body)
    assert not any("xcore." in line for line in body)


def test_the_macro_comes_from_the_handed_netlist():
    from lemixtrim.command import macro_top

    assert macro_top(FLAT) == FLAT
    assert macro_top(CELLS) is None


def test_a_bench_without_the_macro_fails_where_it_needs_it():
    from lemixtrim.command import includes

    with pytest.raises(NetlistError, match="lists no lemixtrim"):
        includes(CELLS, None)


def test_a_macro_handed_in_the_netlist_is_included_once(tmp_path):
    from lemixtrim.command import includes

    lines = includes(tmp_path / "header.spice", FLAT, FLAT)

    assert lines == [f'.include "{(tmp_path / "header.spice").resolve()}"', f'.include "{FLAT.resolve()}"']
