import math
from pathlib import Path

import numpy as np
import pytest

from lemixtrim.tones import MeasurementError, bandwidth, last_window, read_wrdata, resample, tone_amplitude

CASES = Path(__file__).parent / "cases"
IF_MHZ = [10, 30, 70, 150, 310, 630]
HEADER = " time            v(outp)         v(outn)         v(rfp)          v(rfn)         "


def write_lines(folder, lines):
    path = folder / "mixer.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def good_rows():
    return [
        " 0.00000000e+00  9.00000000e-01  9.00000000e-01  0.00000000e+00  0.00000000e+00 ",
        " 1.00000000e-12  9.00100000e-01  8.99900000e-01  1.00000000e-04 -1.00000000e-04 ",
        " 3.00000000e-12  9.00200000e-01  8.99800000e-01  2.00000000e-04 -2.00000000e-04 ",
    ]


# single-bin amplitude

def test_amplitude_with_dc_and_second_tone():
    points = 20000
    step = 100e-9 / points
    time = 50e-9 + step * np.arange(points)
    samples = (
        0.9
        + 3e-3 * np.sin(2 * np.pi * 10e6 * time + 0.4)
        + 1e-3 * np.cos(2 * np.pi * 30e6 * time)
    )
    assert tone_amplitude(samples, 10e6, step) == pytest.approx(3e-3, rel=1e-9)
    assert tone_amplitude(samples, 30e6, step) == pytest.approx(1e-3, rel=1e-9)
    assert tone_amplitude(samples, 70e6, step) < 1e-12


def test_amplitude_is_a_magnitude():
    points = 20000
    step = 100e-9 / points
    time = step * np.arange(points)
    negative = -2e-3 * np.sin(2 * np.pi * 2.41e9 * time)
    assert tone_amplitude(negative, 2.41e9, step) == pytest.approx(2e-3, rel=1e-9)


def test_amplitude_refuses_partial_periods():
    step = 100e-9 / 20000
    with pytest.raises(MeasurementError, match="whole number"):
        tone_amplitude(np.zeros(20000), 12.5e6 + 1e3, step)


def test_amplitude_refuses_above_nyquist():
    step = 100e-9 / 200
    with pytest.raises(MeasurementError, match="half the sample rate"):
        tone_amplitude(np.zeros(200), 1.01e9, step)


def test_resampled_nonuniform_tone_at_top_frequency():
    rng = np.random.default_rng(7)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-12, 5e-12, 60000))])
    time = time[time < 150e-9]
    time = np.append(time, 150e-9)
    values = 0.9 + 2.5e-3 * np.sin(2 * np.pi * 3.03e9 * time + 1.0)
    start, stop = last_window(time, 100e-9, 3.03e9, settle=50e-9)
    grid, step = resample(time, values, start, stop)
    assert 20 * math.log10(tone_amplitude(grid, 3.03e9, step) / 2.5e-3) == pytest.approx(0, abs=0.01)


# window

def test_window_is_the_last_span():
    time = np.linspace(0, 150e-9, 40001)
    start, stop = last_window(time, 100e-9, 3.03e9, settle=50e-9)
    assert (start, stop) == pytest.approx((50e-9, 150e-9), abs=1e-18)


def test_window_of_a_long_record_ends_with_it():
    time = np.linspace(0, 180e-9, 48001)
    start, stop = last_window(time, 100e-9, 3.03e9, settle=50e-9)
    assert (start, stop) == pytest.approx((80e-9, 180e-9), abs=1e-18)


def test_window_refuses_a_short_record():
    time = np.linspace(0, 120e-9, 40001)
    with pytest.raises(MeasurementError, match="covers 120.000 ns"):
        last_window(time, 100e-9, 3.03e9, settle=50e-9)


def test_window_refuses_sparse_points():
    time = np.linspace(0, 150e-9, 1001)
    with pytest.raises(MeasurementError, match="per period"):
        last_window(time, 100e-9, 3.03e9, settle=50e-9)


def test_window_refuses_a_gap():
    time = np.linspace(0, 150e-9, 40001)
    time = np.delete(time, np.arange(30000, 30040))
    with pytest.raises(MeasurementError, match="time step"):
        last_window(time, 100e-9, 3.03e9, settle=50e-9)


# reading ngspice records

def test_reads_genuine_ngspice_record():
    record = read_wrdata(CASES / "wrdata_small.txt")
    assert record.names == ["time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)"]
    assert len(record) == 59
    assert np.all(np.diff(record["time"]) > 0)
    assert np.ptp(np.diff(record["time"])) > 1e-12
    assert record["v(outp)"] == pytest.approx(record["v(rfp)"] / 2, abs=1e-12)
    assert np.array_equal(record["outn"], record["v(outn)"])


def test_reads_written_rows(tmp_path):
    record = read_wrdata(write_lines(tmp_path, [HEADER] + good_rows()))
    assert record["v(rfn)"][-1] == -2e-4


def test_missing_file(tmp_path):
    with pytest.raises(MeasurementError, match="no such file"):
        read_wrdata(tmp_path / "mixer.txt")


def test_empty_file(tmp_path):
    with pytest.raises(MeasurementError, match="empty"):
        read_wrdata(write_lines(tmp_path, []))


def test_header_only(tmp_path):
    with pytest.raises(MeasurementError, match="no data rows"):
        read_wrdata(write_lines(tmp_path, [HEADER]))


def test_no_header(tmp_path):
    with pytest.raises(MeasurementError, match="wr_vecnames"):
        read_wrdata(write_lines(tmp_path, good_rows()))


def test_missing_column(tmp_path):
    header = " time            v(outp)         v(outn)         v(rfp)         "
    rows = [" ".join(row.split()[:4]) for row in good_rows()]
    record = read_wrdata(write_lines(tmp_path, [header] + rows))
    with pytest.raises(MeasurementError, match="no column 'v.rfn.'"):
        record["v(rfn)"]


@pytest.mark.parametrize(
    "bad, message",
    [
        (" 2.00000000e-12  9.0000e-01  8.99e-01  1.0e-04 ", "4 fields"),
        (" 2.00000000e-12  9.0000e-01  8.99e-01  1.0e-04 -1.0e-04 7 ", "6 fields"),
        (" 2.00000000e-12  9.0000e-01  8.99e-01  1.0e-0# -1.0e-04 ", "cannot parse"),
        (" 2.00000000e-12  9.0000e-01  nan  1.0e-04 -1.0e-04 ", "v.outn. is nan"),
        (" 2.00000000e-12  -inf  8.99e-01  1.0e-04 -1.0e-04 ", "v.outp. is -inf"),
        (" 2.00000000e-12  9.0000e-01  8.99e-01  1e999 -1.0e-04 ", "out of floating point range"),
    ],
)
def test_garbled_line(tmp_path, bad, message):
    rows = good_rows()
    rows.insert(2, bad)
    with pytest.raises(MeasurementError, match=message) as caught:
        read_wrdata(write_lines(tmp_path, [HEADER] + rows))
    assert ":4:" in str(caught.value)


def test_time_going_backwards(tmp_path):
    with pytest.raises(MeasurementError, match="backwards"):
        read_wrdata(write_lines(tmp_path, [HEADER] + good_rows() + good_rows()))


# bandwidth

def single_pole(pole_mhz, dc_db=7.0):
    frequencies = np.array(IF_MHZ, dtype=float)
    return dc_db - 10 * np.log10(1 + (frequencies / pole_mhz) ** 2)


def log_interpolated(f_low, g_low, f_high, g_high, target):
    fraction = (g_low - target) / (g_low - g_high)
    return 10 ** (math.log10(f_low) + fraction * math.log10(f_high / f_low))


def test_bandwidth_of_a_single_pole():
    gains = single_pole(200)
    bw, lower_bound = bandwidth(IF_MHZ, gains)
    assert not lower_bound
    assert bw == pytest.approx(log_interpolated(150, gains[3], 310, gains[4], gains[0] - 3), rel=1e-12)

    # log interpolation across the 150 to 310 gap reads about 6 % under the true corner
    assert bw == pytest.approx(math.sqrt(200**2 + 2 * 10**2), rel=0.07)
    assert bw < math.sqrt(200**2 + 2 * 10**2)


def test_bandwidth_dropped_by_30_mhz():
    gains = [7.0, 3.5, 0.0, -5.0, -10.0, -15.0]
    bw, lower_bound = bandwidth(IF_MHZ, gains)
    assert not lower_bound
    assert bw == pytest.approx(log_interpolated(10, 7.0, 30, 3.5, 4.0), rel=1e-12)
    assert 10 < bw < 30


@pytest.mark.parametrize(
    "gains, pair",
    [
        ([7.0, 6.0, 2.0, 6.5, 3.5, 1.0], (1, 2)),
        ([7.0, 6.0, 3.5, 6.5, 2.0, 1.0], (1, 2)),
        ([7.0, 6.5, 6.0, 5.0, 2.0, 6.8], (3, 4)),
        ([7.0, 6.5, 6.0, 5.0, 3.9, 6.8], (3, 4)),
        ([7.0, 8.0, 9.0, 5.0, 3.5, 2.0], (3, 4)),
        ([7.0, 6.9, 6.8, 6.7, 6.6, 3.9], (4, 5)),
    ],
)
def test_bandwidth_takes_the_first_crossing(gains, pair):
    low, high = pair
    bw, lower_bound = bandwidth(IF_MHZ, gains)
    assert not lower_bound
    expected = log_interpolated(IF_MHZ[low], gains[low], IF_MHZ[high], gains[high], gains[0] - 3)
    assert bw == pytest.approx(expected, rel=1e-12)


def test_bandwidth_on_a_tone():
    assert bandwidth(IF_MHZ, [7.0, 6.0, 5.0, 4.0, 2.0, 1.0]) == (pytest.approx(150.0), False)


@pytest.mark.parametrize("gains", [[7.0] * 6, [7.0, 7.5, 8.0, 6.0, 4.5, 4.01]])
def test_bandwidth_lower_bound(gains):
    assert bandwidth(IF_MHZ, gains) == (630.0, True)


@pytest.mark.parametrize(
    "frequencies, gains",
    [
        (IF_MHZ, [7.0, 6.0, float("nan"), 2.0, 1.0, 0.0]),
        (IF_MHZ[:5], [7.0] * 6),
        ([10, 70, 30, 150, 310, 630], [7.0] * 6),
        ([10], [7.0]),
    ],
)
def test_bandwidth_refuses_bad_input(frequencies, gains):
    with pytest.raises(MeasurementError):
        bandwidth(frequencies, gains)
