import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


BLOCKS = ("core", "bias", "dac")


def make(*arguments, folder=ROOT):
    return subprocess.run(["make", "--no-print-directory", *arguments], cwd=folder,
                          capture_output=True, text=True, timeout=120)


def clean_copy(destination):
    """The committed tree alone, with no build folder, as a fresh clone has it."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    for name in listed:
        source = ROOT / name
        if source.is_file():
            target = destination / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    assert not (destination / "build").exists()
    return destination


@pytest.mark.parametrize("arguments, message", [
    (("sim", "CORNER=slowest"), "unknown CORNER 'slowest'"),
    (("sim", "CORNER=tt", "TEMP=hot"), "TEMP must be a number"),
    (("drift", "CORNER=sf"), "unknown CORNER 'sf'"),
    (("op", "CORNER=hot"), "unknown CORNER 'hot'"),
    (("model", "CORNER=fs"), "unknown CORNER 'fs'"),
    (("trim", "SEED=abc"), "SEED must be a whole number"),
    (("trim", "SEED=0"), "SEED must be a whole number"),
])
def test_bad_arguments_stop(arguments, message):
    result = make(*arguments)
    assert result.returncode != 0
    assert message in result.stderr


def test_python_packages_are_pinned_and_installed_by_make():
    pinned = (ROOT / "requirements.txt").read_text().split()
    assert pinned and all("==" in line for line in pinned)
    assert any(line.startswith("gdstk==") for line in pinned)

    result = make("-n", "-B", "gds")
    assert result.returncode == 0, result.stderr
    install = result.stdout.index("pip install")
    assert "-r requirements.txt" in result.stdout
    assert install < result.stdout.index("layout/core.py build/lemixtrim_core.gds")


def test_corners_come_from_the_limits():
    result = make("-n", "sim", "CORNER=ff", "TEMP=-40")
    assert result.returncode == 0, result.stderr
    assert "--corner ff --at temp=-40" in result.stdout


def test_model_runs_its_bench_at_the_corner():
    result = make("-n", "model", "CORNER=ss")
    assert result.returncode == 0, result.stderr
    assert "signoff sim signoff/lemixtrim.toml model --corner ss" in result.stdout


def test_im2_runs_outside_the_signoff_configurations():
    result = make("-n", "im2")
    assert result.returncode == 0, result.stderr
    assert "signoff sim im2/lemixtrim_im2.toml im2 --corner tt --out build/im2" in result.stdout


def test_check_compares_the_datasheet_after_the_runs():
    result = make("-n", "check")
    assert result.returncode == 0, result.stderr
    compared = result.stdout.index("diff -u doc/datasheet.md")
    for text in ("signoff run -v $config", "signoff run -v signoff/lemixtrim.toml",
                 "layout/dac.py build/lemixtrim_dac.gds"):
        assert result.stdout.index(text) < compared, text
    assert result.stdout.index("-m pytest") < result.stdout.index("signoff run -v")


def test_check_leaves_the_schematic_column_to_its_record():
    result = make("-n", "check")
    assert result.returncode == 0, result.stderr
    assert "--schematic" not in result.stdout


def test_schematic_runs_the_command_that_its_record_names():
    from lemixtrim.datasheet import SCHEMATIC_COMMAND, SCHEMATIC_RECORD
    result = make("-n", "schematic")
    assert result.returncode == 0, result.stderr
    taken = result.stdout.index("-m lemixtrim.schematic_record --take")
    assert taken < result.stdout.index(SCHEMATIC_COMMAND) < result.stdout.index(
        f"--run build/schematic --out {SCHEMATIC_RECORD}")


@pytest.mark.parametrize("arguments", [
    ("sim", "CORNER=ss", "TEMP=-40"), ("trim", "SEED=7"), ("trim-all",), ("op", "CORNER=tt"),
    ("model", "CORNER=ss"), ("noise", "CORNER=tt"), ("drift", "CORNER=ff"), ("dac",),
    ("crossings",), ("schematic",),
])
def test_simulating_targets_draw_every_block_first_on_a_fresh_clone(tmp_path, arguments):
    copy = clean_copy(tmp_path)
    result = make("-n", *arguments, folder=copy)
    assert result.returncode == 0, result.stderr
    drawn = [result.stdout.index(f"layout/{block}.py build/lemixtrim_{block}.gds")
             for block in BLOCKS]
    simulated = min(result.stdout.index(word) for word in ("signoff ", "-m lemixtrim.")
                    if word in result.stdout)
    assert max(drawn) < simulated


def test_the_layout_scripts_draw_every_block_on_a_fresh_clone(tmp_path):
    copy = clean_copy(tmp_path)
    result = make(*(f"build/lemixtrim_{block}.gds" for block in BLOCKS), folder=copy)
    assert result.returncode == 0, result.stderr
    for block in BLOCKS:
        gds = copy / "build" / f"lemixtrim_{block}.gds"
        assert gds.stat().st_size > 10000, gds
        assert f"wrote build/lemixtrim_{block}.gds" in result.stdout


def test_check_starts_the_on_chip_trim_first_and_runs_it_once():
    result = make("-n", "check")
    assert result.returncode == 0, result.stderr
    first = result.stdout.index("signoff run -v signoff/autotrim.toml")
    assert first < result.stdout.index("signoff run -v signoff/lemixtrim.toml")
    assert "-e '^signoff/autotrim.toml$$'" in result.stdout or \
        "-e '^signoff/autotrim.toml$'" in result.stdout
