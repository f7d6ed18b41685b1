import math
from pathlib import Path

import pytest

from lemixtrim import noise_post
from lemixtrim.devices import logical_lines

ROOT = Path(__file__).resolve().parents[1]

KT_300 = noise_post.BOLTZMANN * 300.0
F_IF, F_HIGH = noise_post.IF_HZ, noise_post.HIGH_HZ


def held_run(white_v2hz, flicker_v2hz=0.0, gain_high=3.0, **changes):
    """A held run whose output noise at 10 MHz is white plus flicker, both in V^2/Hz there."""
    gain = changes.get("gain_held", 4.0)
    high = (gain_high / gain) ** 2 * (white_v2hz + flicker_v2hz * F_IF / F_HIGH)
    values = {
        "vcmrf": 0.97,
        "vcmlo": 1.30,
        "load_drop_v": 0.44,
        "core_current_a": 8.0e-4,
        "k_gate_rf": 1.0,
        "gain_held": gain,
        "gain_held_high": gain_high,
        "k_gate_if": 1.0,
        "onoise_if": math.sqrt(white_v2hz + flicker_v2hz),
        "onoise_high": math.sqrt(high),
        "k_gate_lo": 1.0,
        "dac_noise_if": 1.0e-9,
        "dac_noise_high": 1.0e-9,
        "pair_noise_if": 4.0e-9,
        "pair_noise_high": 4.0e-9,
    }
    values.update(changes)
    return values


def write_run(folder, values):
    for name, wanted in noise_post.FILES.items():
        (folder / name).write_text("".join(f"{key} = {values[key]:.10e}\n" for key in wanted))


def closed_form(device, gain=4.0, current=8.0e-4, drop=0.44, k_rf=1.0):
    kt = KT_300
    source_held = gain ** 2 * 4 * kt * 100
    source_mixed = 2 * (2 / math.pi) ** 2 * (gain * k_rf) ** 2 * 4 * kt * 100
    pair = current / 2
    switches = 2 * 16 * kt * pair / (math.pi * 0.6) * (drop / pair) ** 2
    return source_held, 10 * math.log10((source_mixed + device + switches) / source_mixed)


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


# estimate

def test_known_answer():
    source_held, nf = closed_form(1.0e-16)
    figures = noise_post.estimate(held_run(source_held + 1.0e-16), 300.0 - 273.15)

    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=1e-6)
    assert figures["noise_flicker_held_share"] == pytest.approx(0.0, abs=1e-9)


def test_flicker_is_left_out_of_the_estimate_only():
    source_held, nf = closed_form(2.0e-16)
    values = held_run(source_held + 2.0e-16, flicker_v2hz=4.0e-15)
    figures = noise_post.estimate(values, 300.0 - 273.15)

    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=1e-6)
    assert figures["nf_dsb_held_db"] > nf + 5
    assert figures["noise_flicker_held_share"] == pytest.approx(
        4.0e-15 / (source_held + 2.0e-16 + 4.0e-15), rel=1e-9)


def test_doubled_device_noise_moves_the_figure():
    source_held, _ = closed_form(0.0)
    once = noise_post.estimate(held_run(source_held + 1.0e-15), 26.85)["nf_dsb_db"]
    twice = noise_post.estimate(held_run(source_held + 2.0e-15), 26.85)["nf_dsb_db"]
    assert twice - once == pytest.approx(2.9, abs=0.2)


def test_input_loss_raises_the_figure():
    source_held, _ = closed_form(0.0)
    lossless = noise_post.estimate(held_run(source_held + 1.0e-15), 26.85)["nf_dsb_db"]
    lossy = noise_post.estimate(held_run(source_held + 1.0e-15, k_gate_rf=0.5), 26.85)["nf_dsb_db"]
    assert lossy - lossless == pytest.approx(6.0, abs=0.7)


def test_noise_below_the_source_share_fails():
    with pytest.raises(noise_post.NoiseError, match="below the source"):
        noise_post.estimate(held_run(1e-20), 27)


def test_run_folder_end_to_end(tmp_path, capsys):
    source_held, _ = closed_form(0.0)
    write_run(tmp_path, held_run(source_held + 1.0e-15, flicker_v2hz=1e-15))
    assert noise_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "nf_dsb_db = " in out
    assert "nf_is_estimate = 1" in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "absent"])
def test_bad_records_fail(tmp_path, capsys, damage):
    write_run(tmp_path, held_run(1e-15, flicker_v2hz=1e-15))
    target = tmp_path / "noise_out.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text("onoise_if = 1.0e-8 V/sqrt(Hz) extra\n")
    elif damage == "nan":
        target.write_text("onoise_if = nan\n")
    else:
        target.write_text("onoise_high = 1e-9\n")
    assert noise_post.main([str(tmp_path)]) == 1
    assert "noise_post: error" in capsys.readouterr().err


# terms that reach the if without commutation

def two_point(white, flicker_at_if):
    """A spectrum's values at the if and at 100 MHz, in V/sqrt(Hz)."""
    return math.sqrt(white + flicker_at_if), math.sqrt(white + flicker_at_if * F_IF / F_HIGH)


def total_noise(figures, values):
    source_mixed = 2 * (2 / math.pi) ** 2 * (values["gain_held"] / values["k_gate_if"]
                                             * values["k_gate_rf"]) ** 2 * 4 * KT_300 * 100
    return source_mixed / figures["noise_source_share"]


def test_switch_flicker_known_answer():
    source_held, _ = closed_form(1.0e-16)
    values = held_run(source_held + 1.0e-16)
    values["pair_noise_if"], values["pair_noise_high"] = two_point(2.0e-17, 5.0e-17)
    figures = noise_post.estimate(values, 300.0 - 273.15)

    slope = 2 / (math.pi * 0.6)
    expected = 2 * (0.44 * slope) ** 2 * 5.0e-17
    assert figures["noise_switch_flicker_share"] * total_noise(figures, values) == \
        pytest.approx(expected, rel=1e-6)


def test_switch_flicker_grows_as_the_lo_at_the_gates_falls():
    source_held, _ = closed_form(1.0e-16)
    values = held_run(source_held + 1.0e-16)
    values["pair_noise_if"], values["pair_noise_high"] = two_point(2.0e-17, 5.0e-17)
    full = noise_post.estimate(values, 26.85)
    values["k_gate_lo"] = 0.5
    half = noise_post.estimate(values, 26.85)

    full_flicker = full["noise_switch_flicker_share"] * total_noise(full, values)
    half_flicker = half["noise_switch_flicker_share"] * total_noise(half, values)
    assert half_flicker == pytest.approx(4 * full_flicker, rel=1e-6)
    full_white = full["noise_switch_share"] * total_noise(full, values)
    half_white = half["noise_switch_share"] * total_noise(half, values)
    assert half_white == pytest.approx(2 * full_white, rel=1e-6)


def test_dac_flicker_is_added_and_its_white_part_is_not():
    source_held, nf = closed_form(1.0e-16)
    values = held_run(source_held + 1.0e-16)
    values["dac_noise_if"], values["dac_noise_high"] = two_point(3.0e-17, 0.0)
    flat = noise_post.estimate(values, 300.0 - 273.15)
    assert flat["nf_dsb_db"] == pytest.approx(nf, abs=1e-6)
    assert flat["noise_dac_flicker_share"] == 0

    values["dac_noise_if"], values["dac_noise_high"] = two_point(3.0e-17, 2.0e-16)
    figures = noise_post.estimate(values, 300.0 - 273.15)
    total = total_noise(figures, values)
    assert figures["noise_dac_flicker_share"] * total == pytest.approx(2.0e-16, rel=1e-6)
    assert figures["noise_dac_share"] * total == pytest.approx(2.3e-16, rel=1e-6)
    assert figures["nf_dsb_db"] > nf


def test_dac_spectrum_that_rises_has_no_flicker_and_a_falling_one_is_split():
    assert noise_post.excess_flicker(1.0e-16, 1.05e-16) == 0.0
    assert noise_post.excess_flicker(1.0e-16 + 9e-17, 1.0e-16 + 9e-18) == \
        pytest.approx(9e-17, rel=1e-9)


def test_pair_noise_that_rises_fails():
    source_held, _ = closed_form(1.0e-16)
    values = held_run(source_held + 1.0e-16, pair_noise_if=4.0e-9, pair_noise_high=4.2e-9)
    with pytest.raises(noise_post.NoiseError, match="rises with frequency"):
        noise_post.estimate(values, 27)


@pytest.mark.parametrize("record", ["noise_dac.txt", "noise_pair_high.txt", "noise_lo.txt"])
def test_missing_new_records_fail(tmp_path, capsys, record):
    source_held, _ = closed_form(0.0)
    write_run(tmp_path, held_run(source_held + 1.0e-15))
    (tmp_path / record).unlink()
    assert noise_post.main([str(tmp_path)]) == 1
    assert record in capsys.readouterr().err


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
