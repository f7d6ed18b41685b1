import math

import pytest

import numpy as np

from lemixtrim.search import Comparator, MeasurementError, trim, two_pass


# 0.5 mV a unit on each side; sign=-1 crosses the dac
def model_dac(native_mv, sign=1):
    calls = []

    def measure(code):
        calls.append(code)
        return native_mv + sign * (63 - 2 * code) * 0.5

    return measure, calls


# known offset

def test_known_offset_resolves_to_its_code():
    measure, calls = model_dac(10.2)
    result = trim(measure)

    assert result.code == 42
    assert result.offset_before_mv == pytest.approx(9.7)
    assert result.offset_after_mv == pytest.approx(-0.3)
    assert result.offset_after_abs_mv == pytest.approx(0.3)
    assert calls == [32, 48, 40, 44, 42, 41]


def test_negative_offset_resolves_below_midscale():
    measure, calls = model_dac(-7.6)
    result = trim(measure)

    assert result.code == 24
    assert result.offset_after_mv == pytest.approx(-0.1)
    assert result.offset_before_mv == pytest.approx(-8.1)


# final neighbour comparison

def test_neighbour_kept_when_smaller():
    measure, calls = model_dac(10.2)
    result = trim(measure)

    assert calls[-1] == 41 and 42 in calls
    assert result.code == 42
    assert result.offset_after_mv == pytest.approx(-0.3)


def test_current_code_kept_when_smaller():
    measure, calls = model_dac(9.9)
    result = trim(measure)

    assert 42 in calls
    assert result.code == 41
    assert result.offset_after_mv == pytest.approx(0.4)


def test_zero_offset_counts_as_crossed():
    result = trim(lambda code: 5.0 - code * 0.25)

    assert result.code == 20
    assert result.offset_after_mv == 0.0
    assert result.measured[19] == pytest.approx(0.25)


# range ends

def test_offset_above_range_ends_at_63():
    measure, calls = model_dac(35.5)
    result = trim(measure)

    assert result.offset_before_mv == pytest.approx(35.0)
    assert result.code == 63
    assert result.offset_after_mv == pytest.approx(4.0)
    assert max(calls) == 63


def test_offset_below_range_ends_at_0():
    measure, calls = model_dac(-34.5)
    result = trim(measure)

    assert result.offset_before_mv == pytest.approx(-35.0)
    assert result.code == 0
    assert result.offset_after_mv == pytest.approx(-3.0)
    assert min(calls) == 0


# crossed dac

@pytest.mark.parametrize("native, code, after, walk", [
    (5.0, 63, 36.5, [32, 48, 56, 60, 62, 63]),
    (-5.0, 1, -35.5, [32, 16, 8, 4, 2, 1, 0]),
])
def test_crossed_dac_is_never_corrected(native, code, after, walk):
    measure, calls = model_dac(native, sign=-1)
    result = trim(measure)

    assert result.code == code
    assert result.offset_after_mv == pytest.approx(after)
    assert result.offset_after_abs_mv > 30
    assert calls == walk


# bad measurements

@pytest.mark.parametrize("value", [math.nan, math.inf, None, "1.5"])
def test_garbled_measurement_raises(value):
    with pytest.raises(MeasurementError, match="code 32"):
        trim(lambda code: value)


def test_garbled_measurement_late_in_the_search_raises():
    with pytest.raises(MeasurementError, match="code 48"):
        trim(lambda code: math.nan if code == 48 else 5.0)


@pytest.mark.parametrize("bits", [0, -1, 2.0, "6", True])
def test_bad_width_raises(bits):
    with pytest.raises(ValueError, match="bits"):
        trim(lambda code: 0.0, bits=bits)


def test_narrow_dac():
    result = trim(lambda code: 2.2 - code, bits=3)

    assert result.code == 2
    assert result.offset_before_mv == pytest.approx(-1.8)
    assert result.offset_after_mv == pytest.approx(0.2)


# the on-chip two-pass search

def test_two_pass_cancels_the_comparator_offset():
    measure, _ = model_dac(10.2)
    plain = two_pass(measure, Comparator())
    assert (plain.code_a, plain.code_b, plain.code) == (41, 41, 41)
    assert plain.offset_after_mv == pytest.approx(0.7)
    for voc in (3.0, -3.0, 12.5, -12.5):
        result = two_pass(measure, Comparator(voc))
        assert result.code in (41, 42)
        assert abs(result.offset_after_mv) < 1.0
        assert result.code_a - result.code_b == pytest.approx(2 * voc, abs=1)
        assert (result.code_a > result.code_b) == (voc > 0)


def test_two_pass_rounds_an_odd_sum_up():
    measure, _ = model_dac(10.2)
    result = two_pass(measure, Comparator(0.5))
    assert (result.code_a, result.code_b) == (42, 41)
    assert result.code == 42


def test_two_pass_ends_at_the_range_ends():
    high, _ = model_dac(60.0)
    low, _ = model_dac(-60.0)
    assert two_pass(high, Comparator(5.0)).code == 63
    assert two_pass(low, Comparator(-5.0)).code == 0


def test_two_pass_lag_pulls_toward_the_previous_code():
    # a large lag holds the output near midscale's offset, so pass a overshoots upward
    measure, _ = model_dac(10.2)
    settled = two_pass(measure, Comparator())
    lagged = two_pass(measure, Comparator(lag=0.5))
    assert lagged.code_a > settled.code_a


def test_two_pass_noise_needs_a_generator_and_is_seeded():
    measure, _ = model_dac(10.2)
    with pytest.raises(ValueError):
        Comparator(noise_mv=0.1)
    with pytest.raises(ValueError):
        Comparator(lag=1.0)
    first = two_pass(measure, Comparator(2.0, 0.3, rng=np.random.default_rng(4)))
    second = two_pass(measure, Comparator(2.0, 0.3, rng=np.random.default_rng(4)))
    assert first == second


def test_two_pass_refuses_a_garbled_offset():
    with pytest.raises(MeasurementError):
        two_pass(lambda code: "nan", Comparator())
    with pytest.raises(MeasurementError):
        two_pass(lambda code: math.nan, Comparator())
