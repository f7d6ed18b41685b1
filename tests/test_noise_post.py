import math
from pathlib import Path

import numpy as np
import pytest

from lemixtrim import mixer_post, noise_post
from lemixtrim.devices import logical_lines
from lemixtrim.tones import MeasurementError

ROOT = Path(__file__).resolve().parents[1]

KT_300 = noise_post.BOLTZMANN * 300.0
T_300 = 300.0 - 273.15
F_IF, F_HIGH = noise_post.IF_HZ, noise_post.HIGH_HZ
F_LO = 2.4e9
SQUARE = np.ones(noise_post.PHASES)


def source_noise(conversion):
    return 2 * conversion ** 2 * 4 * KT_300 * 100


def held(p=SQUARE, device=1.0e-16, post=2.0e-17, source_held=0.0, tau=0.0, extra=None,
         dac_flicker=0.0, switch_flicker=0.0):
    """Held runs whose white noise is exactly the commutated rest, plus extra at each phase."""
    p = np.asarray(p, dtype=float)
    before = device + source_held
    white = post + p ** 2 * before + (0 if extra is None else np.asarray(extra))
    return {"p": p, "white": white, "white_peak": post + before, "source_held": source_held,
            "post_white": post, "f_lo": F_LO, "node_tau": tau, "dac_flicker": dac_flicker,
            "switch_flicker": switch_flicker}


def total(figures, conversion):
    return source_noise(conversion) / figures["noise_source_share"]


# white and flicker split

def test_split_of_a_known_spectrum():
    white, flicker = noise_post.split_flicker(5e-16 + 3e-16, (3.0 / 4.0) ** 2 * (5e-16 + 3e-17),
                                              4.0, 3.0)

    assert white == pytest.approx(5e-16, rel=1e-9)
    assert flicker == pytest.approx(3e-16, rel=1e-9)


def test_split_with_the_gains_swapped_differs():
    right = noise_post.split_flicker(8e-16, (3.0 / 4.0) ** 2 * 5.3e-16, 4.0, 3.0)
    swapped = noise_post.split_flicker(8e-16, (3.0 / 4.0) ** 2 * 5.3e-16, 3.0, 4.0)

    assert swapped[0] < 0.6 * right[0]


def test_noise_rising_with_frequency_fails():
    with pytest.raises(noise_post.NoiseError, match="rises with frequency"):
        noise_post.split_flicker(1e-16, 2e-16, 1.0, 1.0)


def test_all_flicker_fails():
    with pytest.raises(noise_post.NoiseError, match="white part"):
        noise_post.split_flicker(1e-15, 1e-17, 1.0, 1.0)


# the commutation's harmonics

def test_square_commutation_keeps_all_its_power_without_a_filter():
    assert noise_post.fold_factor(SQUARE, F_LO, 0.0) == pytest.approx(1.0, abs=1e-12)
    assert noise_post.harmonics(SQUARE)[1] == pytest.approx(8 / math.pi ** 2, rel=1e-3)
    assert noise_post.harmonics(SQUARE)[3] == pytest.approx(8 / (9 * math.pi ** 2), rel=1e-2)


def test_sine_commutation_has_only_its_first_harmonic():
    sine = np.sin(noise_post.quarter_phases())
    found = noise_post.harmonics(sine)
    assert found[1] == pytest.approx(0.5, rel=1e-12)
    assert sum(found.values()) - found[1] == pytest.approx(0.0, abs=1e-12)


def test_the_filter_weighs_each_harmonic_at_its_own_frequency():
    tau = 28e-12
    sine = np.sin(noise_post.quarter_phases())
    h1 = 1 / (1 + (2 * math.pi * F_LO * tau) ** 2)
    assert noise_post.fold_factor(sine, F_LO, tau) == pytest.approx(0.5 * h1, rel=1e-12)

    # a square wave loses more, since its third and fifth harmonics sit higher on the filter
    expected = sum(8 / (math.pi * k) ** 2 / (1 + (2 * math.pi * k * F_LO * tau) ** 2)
                   for k in range(1, 400, 2))
    assert noise_post.fold_factor(SQUARE, F_LO, tau) == pytest.approx(expected, rel=0.02)
    assert noise_post.fold_factor(SQUARE, F_LO, tau) < 0.8
    assert noise_post.fold_factor(SQUARE, F_LO, 2 * tau) < noise_post.fold_factor(SQUARE, F_LO, tau)


def test_negative_time_constant_fails():
    with pytest.raises(noise_post.NoiseError, match="negative"):
        noise_post.fold_factor(SQUARE, F_LO, -1e-12)


def test_steering_slope_of_a_linear_commutation():
    p = np.sin(noise_post.quarter_phases())
    assert noise_post.steering_slope(p, 0.5) == pytest.approx(2.0, rel=1e-9)
    with pytest.raises(noise_post.NoiseError):
        noise_post.steering_slope(p, 0.0)


# the three rules

def test_rule_one_the_source_converts_as_given():
    figures = noise_post.dsb_noise(held(device=1.0e-16, post=2.0e-17), 2.0, T_300)
    expected = 10 * math.log10((source_noise(2.0) + 1.0e-16 + 2.0e-17) / source_noise(2.0))
    assert figures["nf_dsb_db"] == pytest.approx(expected, abs=1e-9)

    # half the conversion is a quarter of the source's noise, against the same added noise
    halved = noise_post.dsb_noise(held(device=1.0e-16, post=2.0e-17), 1.0, T_300)
    added = 1.0e-16 + 2.0e-17
    assert 10 ** (halved["nf_dsb_db"] / 10) - 1 == pytest.approx(
        4 * (10 ** (figures["nf_dsb_db"] / 10) - 1), rel=1e-9)
    assert halved["noise_source_share"] * total(halved, 1.0) == pytest.approx(source_noise(1.0))
    assert total(halved, 1.0) == pytest.approx(source_noise(1.0) + added, rel=1e-9)


def test_rule_two_noise_before_the_quad_folds_through_the_harmonics():
    tau = 28e-12
    sine = np.sin(noise_post.quarter_phases())
    figures = noise_post.dsb_noise(held(p=sine, device=4.0e-16, post=0.0, tau=tau), 2.0, T_300)
    h1 = 1 / (1 + (2 * math.pi * F_LO * tau) ** 2)
    assert figures["noise_before_quad_share"] * total(figures, 2.0) == \
        pytest.approx(0.5 * h1 * 4.0e-16, rel=1e-9)
    assert figures["fold_factor"] == pytest.approx(0.5 * h1, rel=1e-9)
    assert figures["commutation_power"] == pytest.approx(0.5, rel=1e-9)
    assert figures["nf_quasi_static_db"] > figures["nf_dsb_db"]


def test_rule_two_counts_the_source_at_the_higher_harmonics_only():
    figures = noise_post.dsb_noise(held(device=0.0, post=0.0, source_held=1.0e-16), 2.0, T_300)
    third_and_up = 1 - noise_post.harmonics(SQUARE)[1]
    assert figures["noise_before_quad_share"] * total(figures, 2.0) == \
        pytest.approx(1.0e-16 * third_and_up, rel=1e-9)


def test_rule_three_noise_after_the_quad_adds_as_it_is():
    low = noise_post.dsb_noise(held(post=1.0e-17, tau=20e-12), 2.0, T_300)
    high = noise_post.dsb_noise(held(post=5.0e-17, tau=20e-12), 2.0, T_300)
    assert total(high, 2.0) - total(low, 2.0) == pytest.approx(4.0e-17, rel=1e-9)
    assert high["noise_after_quad_share"] * total(high, 2.0) == pytest.approx(5.0e-17, rel=1e-9)


def test_the_switching_pairs_are_what_a_phase_adds_to_the_commutated_rest():
    sine = np.sin(noise_post.quarter_phases())
    extra = np.zeros(noise_post.PHASES)
    extra[0] = 2.4e-15
    figures = noise_post.dsb_noise(held(p=sine, extra=extra), 2.0, T_300)
    assert figures["noise_switch_share"] * total(figures, 2.0) == \
        pytest.approx(1.0e-16, rel=1e-9)


def test_flicker_terms_add_as_given():
    plain = noise_post.dsb_noise(held(), 2.0, T_300)
    flicker = noise_post.dsb_noise(held(dac_flicker=3e-17, switch_flicker=5e-17), 2.0, T_300)
    assert total(flicker, 2.0) - total(plain, 2.0) == pytest.approx(8e-17, rel=1e-9)
    assert flicker["noise_dac_flicker_share"] * total(flicker, 2.0) == pytest.approx(3e-17)


def test_switch_flicker_by_hand():
    assert noise_post.switch_flicker_noise(0.44, 1.2, 5e-17) == \
        pytest.approx(2 * (0.44 * 1.2) ** 2 * 5e-17, rel=1e-12)


@pytest.mark.parametrize("damage", ["short", "nan", "below", "negative_phase", "conversion"])
def test_bad_held_runs_fail(damage):
    runs = held()
    conversion = 2.0
    if damage == "short":
        runs["white"] = runs["white"][:-1]
    elif damage == "nan":
        runs["white"] = runs["white"].copy()
        runs["white"][3] = math.nan
    elif damage == "below":
        runs["white_peak"] = runs["post_white"] / 2
    elif damage == "negative_phase":
        runs["white"] = runs["white"] - 1e-15
    else:
        conversion = 0.0
    with pytest.raises(noise_post.NoiseError):
        noise_post.dsb_noise(runs, conversion, T_300)


# the source's conversion from the mixer deck's record

def test_emf_conversion_of_a_known_tone(tmp_path):
    time = np.linspace(0, 150e-9, 150001)
    out = 0.02 * np.cos(2 * math.pi * 10e6 * time + 0.4)
    names = ["time", "v(outp)", "v(outn)", "v(rfp)", "v(rfn)"]
    columns = {"time": time, "v(outp)": 0.9 + out / 2, "v(outn)": 0.9 - out / 2,
               "v(rfp)": 0.9 + 1e-3 * np.sin(2 * math.pi * 2.41e9 * time),
               "v(rfn)": 0.9 - 1e-3 * np.sin(2 * math.pi * 2.41e9 * time)}
    path = tmp_path / "mixer.txt"
    with path.open("w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        np.savetxt(handle, np.column_stack([columns[n] for n in names]), fmt="% .10e")
    assert mixer_post.emf_conversion(path, 5e-3) == pytest.approx(4.0, rel=1e-3)
    assert mixer_post.emf_conversion(path, 1e-2) == pytest.approx(2.0, rel=1e-3)
    with pytest.raises(MeasurementError, match="emf amplitude"):
        mixer_post.emf_conversion(path, 0.0)
    with pytest.raises(MeasurementError, match="no such file"):
        mixer_post.emf_conversion(tmp_path / "missing.txt", 5e-3)


# terms that reach the if without commutation

def test_dac_spectrum_that_rises_has_no_flicker_and_a_falling_one_is_split():
    assert noise_post.excess_flicker(1.0e-16, 1.05e-16) == 0.0
    assert noise_post.excess_flicker(1.0e-16 + 9e-17, 1.0e-16 + 9e-18) == \
        pytest.approx(9e-17, rel=1e-9)



def test_noise_parts_switches_are_sized_as_the_quads():
    """bench/noise_parts.spice copies one switching pair; its devices must follow the quad's."""
    def sizes(path, names):
        found = {}
        for line in logical_lines((ROOT / path).read_text()):
            words = line.lower().split()
            if words[0] in names:
                found[words[0]] = words[5:]
        assert set(found) == set(names), f"{path}: missing {set(names) - set(found)}"
        return found

    quad = sizes("netlist/lemixtrim_quad.spice", ("xm5", "xm6", "xm7", "xm8"))
    parts = sizes("bench/noise_parts.spice", ("xsw_p", "xsw_n"))
    assert len({tuple(words) for words in quad.values()}) == 1
    for words in parts.values():
        assert words == quad["xm5"]


def test_the_noise_bench_reads_the_rf_emf_of_the_mixer_deck(tmp_path):
    from lemixtrim import noise_bench
    from lemixtrim.model_bench import BenchError
    assert noise_bench.rf_emf_amplitude() == pytest.approx(5e-3)
    deck = tmp_path / "mixer.sp"
    deck.write_text("title\n.param rf_amp=20m lo_amp=0.3\n.end\n")
    assert noise_bench.rf_emf_amplitude(deck) == pytest.approx(0.02)
    deck.write_text("title\n.param lo_amp=0.3\n.end\n")
    with pytest.raises(BenchError, match="no .param rf_amp"):
        noise_bench.rf_emf_amplitude(deck)
