import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from lemixtrim import mixer_post

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LO_HZ = 2.4e9
IF_MHZ = [10, 30, 70, 150, 310, 630]
RF_AMPLITUDE = 5e-3
NAMES = ["time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)"]
PRINTED = [f"cg_{f}mhz_db" for f in IF_MHZ] + ["cg_db", "bw_mhz", "bw_mhz_is_lower_bound"]


def pole_gains(gain_db=7.0, pole_mhz=200.0):
    rolloff = 10 * np.log10(1 + (np.array(IF_MHZ) / pole_mhz) ** 2)
    return gain_db + rolloff[0] - rolloff


def log_interpolated(f_low, g_low, f_high, g_high, target):
    fraction = (g_low - target) / (g_low - g_high)
    return 10 ** (math.log10(f_low) + fraction * math.log10(f_high / f_low))


def time_points(stop, seed):
    rng = np.random.default_rng(seed)
    time = np.concatenate([[0.0], np.cumsum(rng.uniform(1e-12, 5e-12, int(stop / 1e-12)))])
    return np.append(time[time < stop - 0.5e-12], stop)


def build(gains_db, stop=150e-9, out_split=0.5, rf_split=0.5, rf_amplitudes=None, seed=1):
    rng = np.random.default_rng(seed + 100)
    time = time_points(stop, seed)
    rf_amplitudes = [RF_AMPLITUDE] * len(IF_MHZ) if rf_amplitudes is None else rf_amplitudes

    # differential tones
    rf = np.zeros_like(time)
    out = np.zeros_like(time)
    for if_mhz, gain_db, amplitude in zip(IF_MHZ, gains_db, rf_amplitudes):
        rf += amplitude * np.sin(2 * np.pi * (LO_HZ + if_mhz * 1e6) * time + rng.uniform(0, 6.3))
        out_amplitude = amplitude * 10 ** (gain_db / 20)
        out += out_amplitude * np.cos(2 * np.pi * if_mhz * 1e6 * time + rng.uniform(0, 6.3))

    # common mode on the same frequencies, lo feedthrough and a settling tail
    rf_common = 0.8 * RF_AMPLITUDE * np.sin(2 * np.pi * (LO_HZ + 30e6) * time + 0.3)
    rf_common += 0.6 * RF_AMPLITUDE * np.sin(2 * np.pi * (LO_HZ + 10e6) * time - 1.1)
    out_common = 0.7 * RF_AMPLITUDE * np.sin(2 * np.pi * 10e6 * time + 2.0)
    out_common += 0.9 * RF_AMPLITUDE * np.sin(2 * np.pi * 150e6 * time - 0.4)
    out_common += 2e-3 * np.sin(2 * np.pi * LO_HZ * time) + 1e-3 * np.sin(4 * np.pi * LO_HZ * time)
    out_common += 0.9 + 0.05 * np.exp(-time / 5e-9)

    return {
        "time": time,
        "v(outp)": out_common + out_split * out,
        "v(outn)": out_common - (1 - out_split) * out,
        "v(rfp)": rf_common + rf_split * rf,
        "v(rfn)": rf_common - (1 - rf_split) * rf,
    }


def write_record(folder, columns, names=NAMES):
    path = folder / "mixer.txt"
    header = " " + " ".join(f"{name:<15}" for name in names)
    rows = np.column_stack([columns[name] for name in names])
    with path.open("w") as handle:
        handle.write(header + "\n")
        np.savetxt(handle, rows, fmt="% .8e", delimiter=" ", newline=" \n")
    return path


def run_main(path, capsys):
    status = mixer_post.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


# conversion gain and bandwidth

def test_single_pole_record(tmp_path):
    gains = pole_gains(7.0, 200.0)
    figures = mixer_post.measure(write_record(tmp_path, build(gains)))
    assert figures["cg_db"] == pytest.approx(7.0, abs=0.05)
    for if_mhz, gain in zip(IF_MHZ, gains):
        assert figures[f"cg_{if_mhz}mhz_db"] == pytest.approx(gain, abs=0.05)

    expected = log_interpolated(150, gains[3], 310, gains[4], gains[0] - 3)
    assert figures["bw_mhz"] == pytest.approx(expected, rel=0.01)
    assert figures["bw_mhz"] == pytest.approx(math.sqrt(200**2 + 2 * 10**2), rel=0.07)
    assert figures["bw_mhz_is_lower_bound"] == 0


def test_unbalanced_halves_with_common_mode(tmp_path):
    gains = pole_gains(7.0, 200.0)
    columns = build(gains, out_split=0.8, rf_split=0.75, seed=2)
    figures = mixer_post.measure(write_record(tmp_path, columns))
    for if_mhz, gain in zip(IF_MHZ, gains):
        assert figures[f"cg_{if_mhz}mhz_db"] == pytest.approx(gain, abs=0.05)


def test_doubled_output_reads_6db_more(tmp_path):
    gains = pole_gains(7.0, 200.0)
    single = mixer_post.measure(write_record(tmp_path, build(gains, seed=3)))
    doubled = build(gains, seed=3)
    for name in ("v(outp)", "v(outn)"):
        doubled[name] = 0.9 + 2 * (doubled[name] - 0.9)
    double = mixer_post.measure(write_record(tmp_path, doubled))
    assert double["cg_db"] - single["cg_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert double["cg_db"] == pytest.approx(7.0 + 6.02, abs=0.05)


def test_swapped_polarity_keeps_the_magnitude(tmp_path):
    gains = pole_gains(7.0, 200.0)
    columns = build(gains, seed=4)
    straight = mixer_post.measure(write_record(tmp_path, columns))

    swapped = dict(columns)
    swapped["v(rfp)"], swapped["v(rfn)"] = columns["v(rfn)"], columns["v(rfp)"]
    rf_swapped = mixer_post.measure(write_record(tmp_path, swapped))
    swapped["v(outp)"], swapped["v(outn)"] = columns["v(outn)"], columns["v(outp)"]
    both_swapped = mixer_post.measure(write_record(tmp_path, swapped))

    for figures in (rf_swapped, both_swapped):
        for name in straight:
            assert figures[name] == pytest.approx(straight[name], abs=1e-6)


def test_columns_found_by_name(tmp_path):
    gains = pole_gains(7.0, 200.0)
    columns = build(gains, seed=5)
    straight = mixer_post.measure(write_record(tmp_path, columns))
    order = ["time", "v(rfn)", "v(outn)", "v(rfp)", "v(outp)"]
    shuffled = mixer_post.measure(write_record(tmp_path, columns, names=order))
    assert shuffled == pytest.approx(straight, abs=1e-9)


def test_loss_reads_negative(tmp_path):
    gains = [-4.0, -4.2, -4.5, -5.0, -6.0, -7.5]
    figures = mixer_post.measure(write_record(tmp_path, build(gains, seed=6)))
    assert figures["cg_db"] == pytest.approx(-4.0, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(log_interpolated(310, -6.0, 630, -7.5, -7.0), rel=0.01)


def test_drop_within_30_mhz(tmp_path):
    gains = [7.0, 3.0, 0.0, -4.0, -9.0, -15.0]
    figures = mixer_post.measure(write_record(tmp_path, build(gains, seed=7)))
    assert figures["bw_mhz"] == pytest.approx(log_interpolated(10, 7.0, 30, 3.0, 4.0), rel=0.01)
    assert figures["bw_mhz_is_lower_bound"] == 0


@pytest.mark.parametrize(
    "gains, pair",
    [
        ([7.0, 6.0, 2.0, 6.5, 3.5, 1.0], (1, 2)),
        ([7.0, 6.0, 5.0, 6.5, 2.0, 3.5], (3, 4)),
        ([7.0, 8.0, 9.0, 5.0, 3.5, 2.0], (3, 4)),
    ],
)
def test_first_crossing_in_a_record(tmp_path, gains, pair):
    low, high = pair
    figures = mixer_post.measure(write_record(tmp_path, build(gains, seed=8)))
    assert figures["cg_db"] == pytest.approx(7.0, abs=0.05)
    expected = log_interpolated(IF_MHZ[low], gains[low], IF_MHZ[high], gains[high], 4.0)
    assert figures["bw_mhz"] == pytest.approx(expected, rel=0.01)


def test_flat_response_prints_a_lower_bound(tmp_path, capsys):
    gains = [7.0, 7.0, 6.9, 6.5, 5.5, 4.5]
    status, out, err = run_main(write_record(tmp_path, build(gains, seed=9)), capsys)
    assert status == 0, err
    figures = parse_figures(out)
    assert list(figures) == PRINTED
    assert figures["bw_mhz"] == 630
    assert figures["bw_mhz_is_lower_bound"] == 1


# failures

def failure(path, capsys):
    status, out, err = run_main(path, capsys)
    assert status != 0
    assert out == ""
    return err


def test_missing_file(tmp_path, capsys):
    assert "no such file" in failure(tmp_path / "mixer.txt", capsys)


def test_missing_column(tmp_path, capsys):
    columns = build(pole_gains(), seed=10)
    path = write_record(tmp_path, columns, names=NAMES[:4])
    assert "no column 'v(rfn)'" in failure(path, capsys)


def test_garbled_line(tmp_path, capsys):
    path = write_record(tmp_path, build(pole_gains(), seed=11))
    lines = path.read_text().splitlines()
    lines[20000] = lines[20000].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    assert ":20001: cannot parse" in failure(path, capsys)


def test_nan_in_output(tmp_path, capsys):
    columns = build(pole_gains(), seed=12)
    columns["v(outp)"][30000] = np.nan
    path = write_record(tmp_path, columns)
    assert "v(outp) is nan" in failure(path, capsys)


def test_file_cut_mid_line(tmp_path, capsys):
    path = write_record(tmp_path, build(pole_gains(), seed=13))
    text = path.read_text()
    cut = text.index("\n", len(text) * 2 // 3) + 40
    path.write_text(text[:cut])
    assert "fields where the header has 5" in failure(path, capsys)


@pytest.mark.parametrize("stop", [120e-9, 90e-9])
def test_run_stopped_early(tmp_path, capsys, stop):
    path = write_record(tmp_path, build(pole_gains(), stop=stop, seed=14))
    assert "needs 150.000 ns" in failure(path, capsys)


def test_sparse_record(tmp_path, capsys):
    columns = build(pole_gains(), seed=15)
    keep = np.arange(0, columns["time"].size, 30)
    keep[-1] = columns["time"].size - 1
    sparse = {name: values[keep] for name, values in columns.items()}
    assert "per period" in failure(write_record(tmp_path, sparse), capsys)


def test_absent_rf_tone(tmp_path, capsys):
    amplitudes = [RF_AMPLITUDE] * 4 + [0.0, RF_AMPLITUDE]
    path = write_record(tmp_path, build(pole_gains(), rf_amplitudes=amplitudes, seed=16))
    assert "2710 MHz is absent" in failure(path, capsys)


def test_absent_output_tone(tmp_path, capsys):
    gains = list(pole_gains())
    gains[2] = -400.0
    path = write_record(tmp_path, build(gains, seed=17))
    assert "no output tone at 70 MHz" in failure(path, capsys)


# command line

def test_module_reads_signoff_dir(tmp_path):
    write_record(tmp_path, build(pole_gains(), seed=18))
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run(
        [sys.executable, "-m", "lemixtrim.mixer_post"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode == 0, result.stderr
    figures = parse_figures(result.stdout)
    assert list(figures) == PRINTED
    assert figures["cg_db"] == pytest.approx(7.0, abs=0.05)


def test_module_without_signoff_dir(tmp_path):
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run(
        [sys.executable, "-m", "lemixtrim.mixer_post"],
        cwd=ROOT, env=environment, capture_output=True, text=True, check=False,
    )
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
    assert result.stdout == ""


# a real ngspice record from a behavioural mixer, gain k/4 with a 200 MHz pole

def test_ngspice_behavioural_mixer(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    shutil.copy(CASES / "ideal_mixer.spice", tmp_path)
    result = subprocess.run(
        ["ngspice", "-b", "ideal_mixer.spice"],
        cwd=tmp_path, capture_output=True, text=True, check=False, timeout=120,
    )
    assert result.returncode == 0, result.stderr
    assert (tmp_path / "mixer.txt").read_text().split("\n", 1)[0].split() == NAMES

    figures = mixer_post.measure(tmp_path / "mixer.txt")
    for if_mhz in IF_MHZ:
        expected = 20 * math.log10(8.966 / 4) - 10 * math.log10(1 + (if_mhz / 200) ** 2)
        assert figures[f"cg_{if_mhz}mhz_db"] == pytest.approx(expected, abs=0.05)
    assert figures["cg_db"] == pytest.approx(7.0, abs=0.05)
    assert figures["bw_mhz"] == pytest.approx(188.9, rel=0.01)
