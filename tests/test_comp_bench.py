import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemixtrim import comp_bench
from lemixtrim.comp_bench import (band_integral, bisect_trip, comp_groups, crossing_time,
                                  disturbance, noise_share_uv, noise_shares, preamp_figures,
                                  read_noise_totals, read_table, window_average)
from lemixtrim.devices import NetlistError
from lemixtrim.search import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# bisection

def test_bisection_finds_a_positive_trip():
    trip = bisect_trip(lambda value: value > 3.7e-3, -25e-3, 25e-3, 2e-6)

    assert trip == pytest.approx(3.7e-3, abs=2e-6)


def test_bisection_with_falling_sense_finds_a_negative_trip():
    trip = bisect_trip(lambda value: value < -1.3e-3, -25e-3, 25e-3, 2e-6, rising=False)

    assert trip == pytest.approx(-1.3e-3, abs=2e-6)


def test_bisection_counts_its_trials():
    trials = []
    bisect_trip(lambda value: trials.append(value) or value > 0.1, -1.0, 1.0, 1e-3)

    # the two ends, then one trial a halving down to the resolution
    assert len(trials) == 2 + math.ceil(math.log2(2.0 / 1e-3))


def test_bisection_refuses_the_wrong_sense():
    with pytest.raises(MeasurementError, match="wrong way"):
        bisect_trip(lambda value: value < 1e-3, -25e-3, 25e-3, 2e-6)


def test_bisection_needs_a_toggle_inside_the_span():
    with pytest.raises(MeasurementError, match="high at both"):
        bisect_trip(lambda value: value > -30e-3, -25e-3, 25e-3, 2e-6)


@pytest.mark.parametrize("low, high, resolution", [
    (25e-3, -25e-3, 2e-6), (-25e-3, 25e-3, 0.0), (math.nan, 25e-3, 2e-6), (-25e-3, "1", 2e-6),
])
def test_bisection_refuses_a_bad_span(low, high, resolution):
    with pytest.raises(MeasurementError):
        bisect_trip(lambda value: value > 0, low, high, resolution)


def test_bisection_refuses_a_decision_that_is_not_boolean():
    with pytest.raises(MeasurementError, match="not a boolean"):
        bisect_trip(lambda value: 1.8 if value > 0 else 0.0, -1.0, 1.0, 1e-3)


# crossing time

def test_crossing_of_a_ramp():
    time = np.linspace(0, 10e-9, 11)
    values = time * 1e8

    assert crossing_time(time, values, 0.45, 0.0) == pytest.approx(4.5e-9, rel=1e-9)


def test_crossing_takes_the_direction_and_the_start():
    time = np.linspace(0, 4e-9, 401)
    values = np.sin(2 * np.pi * 0.5e9 * time)

    # the sine falls through zero at 1 ns and 3 ns and rises at 2 ns
    assert crossing_time(time, values, 0.0, 0.5e-9, rising=False) == pytest.approx(1e-9, abs=1e-12)
    assert crossing_time(time, values, 0.0, 1.5e-9, rising=True) == pytest.approx(2e-9, abs=1e-12)
    assert crossing_time(time, values, 0.0, 2.5e-9, rising=False) == pytest.approx(3e-9, abs=1e-12)


def test_no_crossing_fails():
    time = np.linspace(0, 1e-9, 11)

    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing_time(time, time * 1e9, 0.5, 0.0, rising=False)


@pytest.mark.parametrize("time, values", [
    ([0, 1e-9, 2e-9], [0, 1]),
    ([0, 1e-9, 2e-9], [0, math.nan, 1]),
    ([0, 2e-9, 1e-9], [0, 1, 2]),
    ([0], [0]),
])
def test_garbled_waveform_fails(time, values):
    with pytest.raises(MeasurementError):
        crossing_time(time, values, 0.5, 0.0)


def test_crossing_start_outside_the_record_fails():
    with pytest.raises(MeasurementError, match="outside the record"):
        crossing_time([0, 1e-9], [0, 1], 0.5, 2e-9)


# averaging

def test_average_of_a_sine_on_an_offset_over_whole_periods():
    time = np.linspace(0, 60e-9, 6001)
    values = -20e-6 + 5e-6 * np.sin(2 * np.pi * time / 20e-9)

    assert window_average(time, values, 10e-9, 50e-9) == pytest.approx(-20e-6, rel=1e-6)


def test_average_of_a_ramp_between_samples():
    time = np.linspace(0, 10e-9, 11)

    # the window's ends fall between points: the mean of a ramp is its middle
    assert window_average(time, 3 * time, 2.5e-9, 7.3e-9) == pytest.approx(3 * 4.9e-9)


def test_average_of_a_pulse_counts_its_width():
    time = np.array([0, 1e-9, 1.001e-9, 3e-9, 3.001e-9, 10e-9])
    values = np.array([0, 0, 10e-6, 10e-6, 0, 0])

    # 2 ns of 10 ua in 10 ns
    assert window_average(time, values, 0, 10e-9) == pytest.approx(2e-6, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(5e-9, 5e-9), (6e-9, 4e-9), (-1e-9, 5e-9), (0, 11e-9)])
def test_average_over_a_bad_window_fails(start, stop):
    time = np.linspace(0, 10e-9, 11)

    with pytest.raises(MeasurementError):
        window_average(time, time, start, stop)


# disturbance

def test_disturbance_reads_from_the_value_at_start():
    time = np.linspace(0, 60e-9, 601)
    values = 1e-3 + 0.4e-3 * np.exp(-((time - 20e-9) / 3e-9) ** 2) + 1e-6 * (time > 55e-9)

    largest, left = disturbance(time, values, 2e-9, 59e-9)

    assert largest == pytest.approx(0.4e-3, rel=1e-3)
    assert left == pytest.approx(1e-6, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_disturbance_takes_the_largest_swing_of_either_sign(sign):
    time = np.linspace(0, 10e-9, 1001)
    values = sign * (0.2e-3 * (abs(time - 3e-9) < 0.5e-9) - 0.5e-3 * (abs(time - 6e-9) < 0.5e-9))

    largest, left = disturbance(time, values, 0, 9e-9)

    assert largest == pytest.approx(0.5e-3)
    assert left == 0


def test_disturbance_outside_the_record_fails():
    with pytest.raises(MeasurementError):
        disturbance([0, 1e-9], [0, 1], 0, 2e-9)


# integration

def test_integral_of_a_white_density():
    frequency = np.logspace(6, 9, 61)

    assert band_integral(frequency, np.full(61, 4e-18)) == pytest.approx(4e-18 * (1e9 - 1e6),
                                                                        rel=1e-9)


def test_integral_of_a_first_order_low_pass():
    corner = 20e6
    frequency = np.logspace(3, 11, 161)
    density = 1 / (1 + (frequency / corner) ** 2)
    exact = corner * (math.atan(1e11 / corner) - math.atan(1e3 / corner))

    assert band_integral(frequency, density) == pytest.approx(exact, rel=1e-3)


def test_integral_of_a_flicker_density():
    frequency = np.logspace(6, 7, 5)

    assert band_integral(frequency, 1e-10 / frequency) == pytest.approx(1e-10 * math.log(10),
                                                                        rel=1e-9)


@pytest.mark.parametrize("frequency, density", [
    ([0, 1e6, 2e6], [1, 1, 1]),
    ([1e6, 2e6, 3e6], [1, -1, 1]),
    ([2e6, 1e6, 3e6], [1, 1, 1]),
])
def test_integral_of_a_garbled_density_fails(frequency, density):
    with pytest.raises(MeasurementError):
        band_integral(frequency, density)


# the mixer's share

def first_order(corner=21e6, gain=12.0):
    frequency = np.logspace(3, 10.5, 301)
    return frequency, gain / np.sqrt(1 + (frequency / corner) ** 2)


def test_share_of_a_white_density_through_a_low_pass():
    frequency, transfer = first_order()
    corner = 21e6
    band = corner * (math.atan(10 ** 10.5 / corner) - math.atan(1e6 / corner))
    exact = 19.5e-9 * math.sqrt(band) * 1e6

    # the gain refers the outputs back, so the density's own rms over the band remains
    assert noise_share_uv(19.5, frequency, transfer, 12.0) == pytest.approx(exact, rel=3e-3)


def test_share_follows_the_density_and_the_gain():
    frequency, transfer = first_order()
    share = noise_share_uv(10.0, frequency, transfer, 12.0)

    assert noise_share_uv(20.0, frequency, transfer, 12.0) == pytest.approx(2 * share)
    assert noise_share_uv(10.0, frequency, transfer, 6.0) == pytest.approx(2 * share)


def test_share_starts_at_the_low_limit():
    frequency, transfer = first_order()

    assert noise_share_uv(10.0, frequency, transfer, 12.0, low_hz=1e3) > \
        noise_share_uv(10.0, frequency, transfer, 12.0)


@pytest.mark.parametrize("density, gain", [(-1.0, 12.0), (10.0, 0.0), (math.nan, 12.0)])
def test_share_refuses_bad_numbers(density, gain):
    frequency, transfer = first_order()

    with pytest.raises(MeasurementError):
        noise_share_uv(density, frequency, transfer, gain)


def test_share_refuses_a_transfer_below_the_band():
    with pytest.raises(MeasurementError, match="fewer than two points"):
        noise_share_uv(10.0, [1e3, 1e4, 1e5], [12, 12, 11], 12.0)


# noise parts and their shares

GROUPS = {"xsw1": "switch", "xsw2": "switch", "xm1": "preamp", "xrlp1": "ktc"}


def test_noise_shares_add_each_group():
    shares = noise_shares(read_noise_totals(CASES / "comp_noise.txt"), GROUPS)

    assert shares == pytest.approx({"switch": 5e-4, "preamp": 10e-4, "ktc": 5e-4,
                                    "source": 2e-4}, rel=1e-9)


def test_noise_shares_need_every_part_of_the_comparator_named():
    with pytest.raises(MeasurementError, match="no instance of the comparator"):
        noise_shares(read_noise_totals(CASES / "comp_noise.txt"),
                     {"xsw1": "switch", "xsw2": "switch", "xrlp1": "ktc"})


def test_noise_shares_refuse_parts_that_miss_the_total():
    totals = read_noise_totals(CASES / "comp_noise.txt")
    totals["onoise_total"] *= 1.01

    with pytest.raises(MeasurementError, match="add up to"):
        noise_shares(totals, GROUPS)


def test_noise_shares_refuse_much_unnamed_noise():
    totals = read_noise_totals(CASES / "comp_noise.txt")
    totals["onoise_total_rclk"] = 3e-4
    totals["onoise_total"] = math.hypot(totals["onoise_total"], 3e-4)

    with pytest.raises(MeasurementError, match="no named part"):
        noise_shares(totals, GROUPS)


def test_garbled_noise_line_fails():
    with pytest.raises(MeasurementError, match="comp_noise_garbled.txt:9: unparsed"):
        read_noise_totals(CASES / "comp_noise_garbled.txt")


def test_noise_without_a_total_fails(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total_rclk = 1e-6\n")

    with pytest.raises(MeasurementError, match="no onoise_total"):
        read_noise_totals(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        read_noise_totals(tmp_path / "noise.txt")


# groups from the netlist

def test_groups_of_an_extracted_comparator():
    groups = comp_groups(CASES / "comp_cells.spice")

    assert groups == {"x0": "switch", "x1": "switch", "x2": "preamp", "x3": "ktc",
                      "x5": "preamp"}


def test_groups_of_the_project_netlist():
    groups = comp_groups(ROOT / "netlist" / "lemixtrim_comp.spice")

    assert sorted(name for name, group in groups.items() if group == "switch") == \
        ["xsw1", "xsw2", "xsw3", "xsw4"]
    assert sum(group == "ktc" for group in groups.values()) == 6
    assert groups["xm1"] == groups["xm2"] == "preamp"


def test_groups_need_the_comparator(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt other a b\nR1 a b 1k\n.ends\n")

    with pytest.raises(NetlistError, match="no subcircuit lemixtrim_comp"):
        comp_groups(path)


# sweep files

def write_sweep(path, rows, header="frequency pins_mag pins_real emf_mag"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{value:.10e}" for value in row)
                                              for row in rows) + "\n")
    return path


def test_preamp_gain_and_time_constant_of_a_first_order_sweep(tmp_path):
    frequency, transfer = first_order(corner=20e6, gain=12.5)
    rows = zip(frequency, transfer, transfer, transfer)
    sweep = read_table(write_sweep(tmp_path / "sweep.txt", rows), "frequency",
                       ("pins_mag", "pins_real", "emf_mag"))

    gain, time_constant = preamp_figures(sweep)

    assert gain == pytest.approx(12.5, rel=1e-6)
    assert time_constant == pytest.approx(1 / (2 * math.pi * 20e6), rel=0.01)


def test_preamp_moving_against_the_input_fails(tmp_path):
    frequency, transfer = first_order()
    rows = zip(frequency, transfer, -transfer, transfer)
    sweep = read_table(write_sweep(tmp_path / "sweep.txt", rows), "frequency",
                       ("pins_mag", "pins_real", "emf_mag"))

    with pytest.raises(MeasurementError, match="against the input"):
        preamp_figures(sweep)


def test_sweep_with_a_short_row_fails(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("frequency pins_mag\n1e3 12\n1e4\n1e5 11\n")

    with pytest.raises(MeasurementError, match="rows do not match"):
        read_table(path, "frequency", ("pins_mag",))


def test_sweep_without_its_column_fails(tmp_path):
    path = write_sweep(tmp_path / "sweep.txt", [(1e3, 12, 12, 12)] * 3)

    with pytest.raises(MeasurementError, match="no column emf_phase"):
        read_table(path, "frequency", ("emf_phase",))


# deck and command

def test_deck_layout(tmp_path):
    deck = comp_bench.build_deck(tmp_path / "h.spice", tmp_path / "n.spice",
                                 tmp_path / "hd.spice", 1.36).splitlines()

    assert deck == [
        "lemixtrim comparator",
        f'.include "{tmp_path}/h.spice"',
        f'.include "{tmp_path}/n.spice"',
        f'.include "{tmp_path}/hd.spice"',
        ".param vcm=1.36 vdiff=0",
        f'.include "{ROOT}/bench/comp_fixture.spice"',
        ".end",
    ]


def test_unknown_corner_fails_before_any_simulation(tmp_path):
    with pytest.raises(MeasurementError, match="no output dc for corner 'sf'"):
        comp_bench.run(tmp_path / "h.spice", tmp_path / "n.spice", tmp_path / "run", "sf",
                       tmp_path / "hd.spice")
    assert not (tmp_path / "run").exists()


def test_command_outside_the_sign_off_tool_fails():
    result = subprocess.run([sys.executable, "-m", "lemixtrim.comp_bench"], cwd=ROOT,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True,
                            timeout=60)

    assert result.returncode != 0
    assert "SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_DIR not set" in result.stderr
