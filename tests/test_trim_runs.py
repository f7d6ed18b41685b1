import math

import pytest

from lemixtrim import trim_runs


def log(folder, text):
    path = folder / "command.log"
    path.write_text(text)
    return path


GOOD = "code = 33\noffset_before_mv = 1.5\noffset_after_mv = -0.25\noffset_after_abs_mv = 0.25\n"


def test_reads_a_sample(tmp_path):
    values = trim_runs.read_sample(log(tmp_path, "ngspice noise\n" + GOOD))
    assert values["code"] == 33
    assert values["offset_after_mv"] == -0.25


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("offset_after_mv = -0.25\n", ""), "no offset_after_mv"),
    (GOOD.replace("1.5", "1.5.2"), "not a number"),
    (GOOD.replace("1.5", "nan"), "not finite"),
    ("", "no code"),
])
def test_bad_logs_fail(tmp_path, text, message):
    with pytest.raises(trim_runs.RunError, match=message):
        trim_runs.read_sample(log(tmp_path, text))


def test_missing_log_fails(tmp_path):
    with pytest.raises(trim_runs.RunError, match="did not run"):
        trim_runs.read_sample(tmp_path / "command.log")


def sample(before, after):
    return {"code": 32, "offset_before_mv": before, "offset_after_mv": after,
            "offset_after_abs_mv": abs(after)}


def test_summary_known_spread():
    figures = trim_runs.summary({1: sample(-2.0, 0.1), 2: sample(2.0, -0.3)})
    assert figures["untrimmed_mean_mv"] == pytest.approx(0.0)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(2 * math.sqrt(2))
    assert figures["span_in_sigmas"] == pytest.approx(31.5 / (2 * math.sqrt(2)))


@pytest.mark.parametrize("first, second, worst", [
    ((-5.0, 0.2), (3.0, -0.6), 1),
    ((3.0, -0.6), (-5.0, 0.2), 2),
])
def test_summary_worst_in_both_orders(first, second, worst):
    figures = trim_runs.summary({1: sample(*first), 2: sample(*second)})
    assert figures["worst_untrimmed_sample"] == worst
    assert figures["worst_untrimmed_mv"] == -5.0
    assert figures["worst_trimmed_sample"] == 3 - worst
    assert figures["worst_trimmed_mv"] == -0.6


def test_summary_needs_two_samples():
    with pytest.raises(trim_runs.RunError):
        trim_runs.summary({1: sample(1.0, 0.1)})


@pytest.mark.parametrize("seed", ["abc", "0", "-3", "7.5", ""])
def test_bad_seed_stops(seed, capsys):
    with pytest.raises(SystemExit) as stop:
        trim_runs.main(["one", "--seed", seed])
    assert stop.value.code == 2
    assert "SEED must be a whole number" in capsys.readouterr().err
