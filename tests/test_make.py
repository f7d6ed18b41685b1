import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def make(*arguments):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


@pytest.mark.parametrize("arguments, message", [
    (("sim", "CORNER=slowest"), "unknown CORNER 'slowest'"),
    (("sim", "CORNER=tt", "TEMP=hot"), "TEMP must be a number"),
    (("drift", "CORNER=sf"), "unknown CORNER 'sf'"),
    (("trim", "SEED=abc"), "SEED must be a whole number"),
    (("trim", "SEED=0"), "SEED must be a whole number"),
])
def test_bad_arguments_stop(arguments, message):
    result = make(*arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_corners_come_from_the_limits():
    result = make("-n", "sim", "CORNER=ff", "TEMP=-40")
    assert result.returncode == 0, result.stderr
    assert "--corner ff --at temp=-40" in result.stdout
