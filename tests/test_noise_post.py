import math

import pytest

from lemixtrim import noise_post

KT_300 = noise_post.BOLTZMANN * 300.0


def held_run(**changes):
    values = {
        "vcmrf": 0.97,
        "vcmlo": 1.30,
        "load_drop_v": 0.44,
        "core_current_a": 8.0e-4,
        "k_gate_rf": 1.0,
        "gain_held": 4.0,
        "k_gate_if": 1.0,
        "onoise_v2hz": 0.0,
    }
    values.update(changes)
    return values


def write_run(folder, values):
    for name, wanted in noise_post.FILES.items():
        (folder / name).write_text("".join(f"{key} = {values[key]:.10e}\n" for key in wanted))


# a noiseless circuit: only the source and the switching pairs remain

def expected_nf(values, device):
    kt = KT_300
    source_held = values["gain_held"] ** 2 * 4 * kt * 100
    source_mixed = 2 * (2 / math.pi) ** 2 * values["gain_held"] ** 2 * 4 * kt * 100
    current = values["core_current_a"] / 2
    load = values["load_drop_v"] / current
    switches = 2 * 16 * kt * current / (math.pi * 0.6) * load ** 2
    return source_held, 10 * math.log10((source_mixed + device + switches) / source_mixed)


def test_known_answer():
    values = held_run()
    source_held, _ = expected_nf(values, 0.0)
    device = 1.0e-15
    values["onoise_v2hz"] = source_held + device
    _, nf = expected_nf(values, device)
    figures = noise_post.estimate(values, 300.0 - 273.15)
    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=1e-6)
    assert 15 < figures["nf_dsb_db"] < 20


def test_source_alone_sets_the_floor():
    # with only the source and the switching pairs, the figure is the pairs' share alone
    values = held_run()
    source_held, nf = expected_nf(values, 0.0)
    values["onoise_v2hz"] = source_held
    figures = noise_post.estimate(values, 300.0 - 273.15)
    assert figures["nf_dsb_db"] == pytest.approx(nf, abs=1e-6)
    assert figures["nf_dsb_db"] > 0
    assert figures["noise_device_share"] == pytest.approx(0, abs=1e-12)


def test_doubled_device_noise_moves_the_figure():
    values = held_run()
    source_held, _ = expected_nf(values, 0.0)
    values["onoise_v2hz"] = source_held + 1.0e-15
    once = noise_post.estimate(values, 26.85)["nf_dsb_db"]
    values["onoise_v2hz"] = source_held + 2.0e-15
    twice = noise_post.estimate(values, 26.85)["nf_dsb_db"]
    assert twice - once == pytest.approx(2.9, abs=0.2)


def test_input_loss_raises_the_figure():
    values = held_run()
    source_held, _ = expected_nf(values, 0.0)
    values["onoise_v2hz"] = source_held + 1.0e-15
    lossless = noise_post.estimate(values, 26.85)["nf_dsb_db"]
    values["k_gate_rf"] = 0.5
    lossy = noise_post.estimate(values, 26.85)["nf_dsb_db"]
    assert lossy > lossless + 4


def test_noise_below_the_source_share_fails():
    values = held_run(onoise_v2hz=1e-20)
    with pytest.raises(noise_post.NoiseError, match="below the source"):
        noise_post.estimate(values, 27)


def test_run_folder_end_to_end(tmp_path, capsys):
    values = held_run()
    source_held, _ = expected_nf(values, 0.0)
    values["onoise_v2hz"] = source_held + 1.0e-15
    write_run(tmp_path, values)
    assert noise_post.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "nf_dsb_db = " in out
    assert "nf_is_estimate = 1" in out


@pytest.mark.parametrize("damage", ["missing", "garbled", "nan", "absent"])
def test_bad_records_fail(tmp_path, capsys, damage):
    values = held_run(onoise_v2hz=1e-15)
    write_run(tmp_path, values)
    target = tmp_path / "noise_out.txt"
    if damage == "missing":
        target.unlink()
    elif damage == "garbled":
        target.write_text("onoise_v2hz = 1.0e-15 V^2/Hz\n")
    elif damage == "nan":
        target.write_text("onoise_v2hz = nan\n")
    else:
        target.write_text("other = 1.0\n")
    assert noise_post.main([str(tmp_path)]) == 1
    assert "noise_post: error" in capsys.readouterr().err
