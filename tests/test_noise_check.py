import math

import numpy as np
import pytest

from lemixtrim import noise_check, noise_post
from lemixtrim.tones import MeasurementError

STEP = noise_check.STEP_S


def write_record(path, time, outp, outn):
    with path.open("w") as handle:
        handle.write(" time v(outp) v(outn)\n")
        np.savetxt(handle, np.column_stack([time, outp, outn]), fmt="% .12e")
    return path


def white_record(path, density, stop=620e-9, seed=3):
    """A differential output of known one-sided density, sampled every STEP."""
    rng = np.random.default_rng(seed)
    time = np.arange(0, stop + STEP / 2, STEP)
    sigma = math.sqrt(density / (2 * STEP))
    out = sigma * rng.standard_normal(time.size)
    return write_record(path, time, 0.9 + out / 2 + 1e-3, 0.9 - out / 2)


# the densities near the if

def mean_in_band(path):
    found = noise_check.densities(path)
    bins = noise_check.band(found["frequency"])
    return found, bins, float(np.mean(found["out"][bins]))


def test_white_output_reads_its_density(tmp_path):
    found, bins, mean = mean_in_band(white_record(tmp_path / "out.txt", 4e-14))
    assert found["frequency"][bins[0]] >= noise_check.BAND_HZ[0]
    assert found["frequency"][bins[-1]] <= noise_check.BAND_HZ[1]
    assert mean == pytest.approx(4e-14, rel=0.15)
    assert "in" not in found


def test_doubled_output_reads_four_times_the_density(tmp_path):
    _, _, once = mean_in_band(white_record(tmp_path / "a.txt", 1e-14, seed=5))
    _, _, four = mean_in_band(white_record(tmp_path / "b.txt", 4e-14, seed=5))
    assert four / once == pytest.approx(4.0, rel=1e-6)


def test_a_tone_outside_the_band_is_left_out(tmp_path):
    time = np.arange(0, 620e-9 + STEP / 2, STEP)
    tone = 0.05 * np.sin(2 * math.pi * 2.4e9 * time)
    _, _, mean = mean_in_band(write_record(tmp_path / "out.txt", time, 0.9 + tone, 0.9 - tone))
    assert mean < 1e-18


def test_a_short_or_missing_record_fails(tmp_path):
    found = noise_check.densities(white_record(tmp_path / "short.txt", 1e-14, stop=200e-9))
    with pytest.raises(noise_check.CheckError, match="too coarse"):
        noise_check.band(found["frequency"])
    with pytest.raises(noise_check.CheckError, match="too few"):
        noise_check.densities(white_record(tmp_path / "tiny.txt", 1e-14, stop=22e-9))
    with pytest.raises(MeasurementError, match="no such file"):
        noise_check.densities(tmp_path / "absent.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(outp) v(outn)\n1e-12 0.9 x\n")
    with pytest.raises(MeasurementError):
        noise_check.densities(garbled)


# the method's prediction from the injected current's own realization

HELD = {"p": np.ones(noise_post.PHASES), "zt": 2000.0, "zdd": 2100.0, "pole": 1e15,
        "node_tau": 0.0, "f_lo": 2.4e9, "f_if": 10e6}


def flat_current(density=3e-21, spacing=1e9 / 600, points=200000):
    frequency = spacing * np.arange(points)
    return {"frequency": frequency, "in": np.full(points, density)}


def test_prediction_at_the_outputs_is_the_outputs_impedance():
    found = flat_current()
    bins = noise_check.band(found["frequency"])
    expected = noise_check.predicted("out", found, bins, HELD)
    assert expected == pytest.approx(np.full(len(bins), 3e-21 * 2100.0 ** 2), rel=1e-9)


def test_prediction_at_iop_folds_through_the_commutation():
    found = flat_current()
    bins = noise_check.band(found["frequency"])
    sine = dict(HELD, p=np.sin(noise_post.quarter_phases()))
    expected = noise_check.predicted("iop", found, bins, sine)
    assert expected == pytest.approx(np.full(len(bins), 3e-21 * 2000.0 ** 2 * 0.5), rel=1e-9)

    # the current at the lo's sidebands is what folds, not the current at the if
    found["in"][1440 - bins] *= 4
    assert np.mean(noise_check.predicted("iop", found, bins, sine)) == \
        pytest.approx(2.5 * np.mean(expected), rel=1e-9)

    filtered = dict(sine, node_tau=30e-12)
    assert np.all(noise_check.predicted("iop", found, bins, filtered) <
                  noise_check.predicted("iop", found, bins, sine))
    with pytest.raises(noise_check.CheckError, match="no injection"):
        noise_check.predicted("rf", found, bins, HELD)


def test_an_lo_off_the_bins_fails():
    found = flat_current(spacing=1e9 / 601)
    bins = noise_check.band(found["frequency"])
    with pytest.raises(noise_check.CheckError, match="not a whole number"):
        noise_check.predicted("iop", found, bins, HELD)


# bringing IOP and ION out of the core

def test_probed_netlist_adds_the_ports_after_a_continued_line():
    text = ".subckt lemixtrim_core VDD VSS\n+ OUTP OUTN\nX1 iop a b VSS n\n.ends\n"
    probed = noise_check.probed_netlist(text)
    assert probed.splitlines()[:3] == [".subckt lemixtrim_core VDD VSS", "+ OUTP OUTN", "+ IOP ION"]
    with pytest.raises(noise_check.CheckError, match="no .subckt lemixtrim_core"):
        noise_check.probed_netlist(".subckt other A\n.ends\n")


def test_probed_body_names_the_nets_before_the_cell(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt lemixtrim vdd vss\nxcore vdd vss a lemixtrim_core\n"
                   "xbias vdd vss lemixtrim_bias\n.ends\n")
    body = noise_check.probed_body(top)
    assert "xcore vdd vss a IOP ION lemixtrim_core" in body
    top.write_text(".subckt lemixtrim vdd vss\nxbias vdd vss lemixtrim_bias\n.ends\n")
    with pytest.raises(noise_check.CheckError, match="0 instances"):
        noise_check.probed_body(top)
