import math

import pytest

from lemixtrim import noise_post

KT_300 = noise_post.BOLTZMANN * 300.0
FLICKER_M1 = "onoise.m.xcore_a.xgm.xm1.msky130_fd_pr__nfet_01v8.1overf"
FLICKER_M2 = "onoise.m.xcore_a.xgm.xm2.msky130_fd_pr__nfet_01v8.1overf"
FLICKER_DAC = "onoise.m.xdac_a.xtail5.msky130_fd_pr__nfet_01v8.1overf"


def held_run(output_v2hz, flicker=(0.0, 0.0), dac_flicker=0.0, **changes):
    values = {
        "vcmrf": 0.97,
        "vcmlo": 1.30,
        "load_drop_v": 0.44,
        "core_current_a": 8.0e-4,
        "k_gate_rf": 1.0,
        "gain_held": 4.0,
        "k_gate_if": 1.0,
        "onoise_spectrum": math.sqrt(output_v2hz),
        FLICKER_M1: flicker[0],
        FLICKER_M2: flicker[1],
        FLICKER_DAC: dac_flicker,
    }
    values.update(changes)
    return values


def write_run(folder, values):
    for name, wanted in noise_post.FILES.items():
        keys = wanted if name != "noise_parts.txt" else [
            key for key in values if key.startswith("onoise")]
        (folder / name).write_text("".join(f"{key} = {values[key]:.10e}\n" for key in keys))


def closed_form(device, gain=4.0, current=8.0e-4, drop=0.44, k_rf=1.0):
    kt = KT_300
    source_held = gain ** 2 * 4 * kt * 100
    source_mixed = 2 * (2 / math.pi) ** 2 * (gain * k_rf) ** 2 * 4 * kt * 100
    pair = current / 2
    switches = 2 * 16 * kt * pair / (math.pi * 0.6) * (drop / pair) ** 2
    return source_held, 10 * math.log10((source_mixed + device + switches) / source_mixed)


def test_known_answer():
    source_held, nf = closed_form(1.0e-16)
    values = held_run(source_held + 1.0e-16, flicker=(1e-9, 1e-9))
    figures = noise_post.estimate(values, 300.0 - 273.15)
    assert figures["nf_dsb_db"] == pytest.approx(closed_form(1.0e-16 - 2e-18)[1], abs=1e-6)
    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=0.1)


def test_transconductor_flicker_is_left_out_and_dac_flicker_kept():
    source_held, _ = closed_form(0.0)
    plain = noise_post.estimate(held_run(source_held + 2.0e-16), 26.85)["nf_dsb_db"]

    # gm-pair flicker in the held run leaves the figure where it was
    gm = held_run(source_held + 2.0e-16 + 2 * (2.0e-8) ** 2, flicker=(2.0e-8, 2.0e-8))
    assert noise_post.estimate(gm, 26.85)["nf_dsb_db"] == pytest.approx(plain, abs=1e-9)
    assert noise_post.estimate(gm, 26.85)["nf_dsb_held_db"] > plain + 5

    # the dac's output is not commutated, so its flicker stays in
    dac = held_run(source_held + 2.0e-16 + (2.0e-8) ** 2, dac_flicker=2.0e-8)
    assert noise_post.estimate(dac, 26.85)["nf_dsb_db"] > plain + 3


def test_uneven_flicker_in_either_order():
    source_held, _ = closed_form(0.0)
    output = source_held + 1.0e-16 + (3.0e-8) ** 2 + (1.0e-8) ** 2
    first = noise_post.estimate(held_run(output, flicker=(3.0e-8, 1.0e-8)), 26.85)
    second = noise_post.estimate(held_run(output, flicker=(1.0e-8, 3.0e-8)), 26.85)
    assert first["nf_dsb_db"] == pytest.approx(second["nf_dsb_db"], abs=1e-12)
    assert first["nf_dsb_db"] == pytest.approx(closed_form(1.0e-16)[1], abs=1e-6)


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


def test_no_transconductor_flicker_term_fails():
    source_held, _ = closed_form(0.0)
    values = held_run(source_held + 1e-16)
    del values[FLICKER_M1], values[FLICKER_M2]
    with pytest.raises(noise_post.NoiseError, match="no flicker term"):
        noise_post.estimate(values, 27)


def test_run_folder_end_to_end(tmp_path, capsys):
    source_held, _ = closed_form(0.0)
    write_run(tmp_path, held_run(source_held + 1.0e-15, flicker=(1e-9, 1e-9)))
    assert noise_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "nf_dsb_db = " in out
    assert "nf_is_estimate = 1" in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "absent"])
def test_bad_records_fail(tmp_path, capsys, damage):
    write_run(tmp_path, held_run(1e-15, flicker=(1e-9, 1e-9)))
    target = tmp_path / "noise_parts.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text("onoise_spectrum = 1.0e-8 V/sqrt(Hz) extra\n")
    elif damage == "nan":
        target.write_text(f"onoise_spectrum = nan\n{FLICKER_M1} = 1e-9\n")
    else:
        target.write_text(f"{FLICKER_M1} = 1e-9\n")
    assert noise_post.main([str(tmp_path)]) == 1
    assert "noise_post: error" in capsys.readouterr().err
