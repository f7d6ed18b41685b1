import os
import subprocess
import sys
from pathlib import Path

import pytest

from lemixtrim import trim
from lemixtrim.devices import Device
from lemixtrim.session import SimulationError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
LEAF = CASES / "trim_standin_leaf.spice"
TOP = CASES / "trim_standin_top.spice"
TRIM_FIGURES = ["code", "offset_before_mv", "offset_after_mv", "offset_after_abs_mv"]


# the corner in the header is hot and low on purpose: the trim must still run at 27 c and 1.8 v
def write_header(folder, offset_mv, dac_sign=1, tc=0.002):
    header = folder / "header.spice"
    header.write_text(
        ".temp 85\n.option seed=7\n.param vdd=1.62\n"
        f".param standin_offset_mv={offset_mv} standin_dac_sign={dac_sign} standin_tc={tc}\n"
    )
    return header


def run_command(folder, header, *arguments):
    environ = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(LEAF),
                   SIGNOFF_DIR=str(folder / "run"), SIGNOFF_CORNER="tt", SIGNOFF_PROCESS="tt",
                   SIGNOFF_VDD="1.62", SIGNOFF_TEMP="85", SIGNOFF_SEED="7")
    return subprocess.run(
        [sys.executable, "-m", "lemixtrim.trim", "--top", str(TOP), *arguments],
        cwd=ROOT, env=environ, capture_output=True, text=True, timeout=300,
    )


def figures(stdout):
    parsed = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"not a figure line: {line!r}"
        parsed[name] = float(value)
    return parsed


# names and deck

def test_point_names():
    names = [trim.point_name(vdd, temp) for vdd, temp in trim.DRIFT_POINTS]

    assert names == ["1v62_m40", "1v62_85", "1v98_m40", "1v98_85"]


def test_deck_layout(tmp_path):
    deck = trim.build_deck(tmp_path / "h.spice", tmp_path / "n.spice", TOP).splitlines()

    assert deck == [
        "lemixtrim trim",
        f'.include "{tmp_path}/h.spice"',
        f'.include "{tmp_path}/n.spice"',
        f'.include "{TOP}"',
        ".param vdd=1.8 rf_amp=0 lo_amp=0.3 flo=2.4g bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0",
        f'.include "{ROOT}/bench/fixture.spice"',
        ".end",
    ]


# trim on the stand-in

def test_known_offset_trims_to_its_code(tmp_path):
    result = run_command(tmp_path, write_header(tmp_path, 10.2))

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert list(values) == TRIM_FIGURES
    assert values["code"] == 42
    assert values["offset_before_mv"] == pytest.approx(9.7, abs=0.01)
    assert values["offset_after_mv"] == pytest.approx(-0.3, abs=0.01)
    assert values["offset_after_abs_mv"] == pytest.approx(0.3, abs=0.01)
    assert (tmp_path / "run" / "trim.cir").is_file()
    assert "tran 2p 20n 0 20p" in (tmp_path / "run" / "trim.log").read_text()


@pytest.mark.parametrize("native, before, code, after", [(35.5, 35.0, 63, 4.0), (-34.5, -35.0, 0, -3.0)])
def test_offset_beyond_range_ends_at_a_rail(tmp_path, native, before, code, after):
    result = run_command(tmp_path, write_header(tmp_path, native))

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["offset_before_mv"] == pytest.approx(before, abs=0.01)
    assert values["code"] == code
    assert values["offset_after_mv"] == pytest.approx(after, abs=0.01)
    assert values["offset_after_abs_mv"] == pytest.approx(abs(after), abs=0.01)


def test_crossed_dac_shows_a_large_residual(tmp_path):
    result = run_command(tmp_path, write_header(tmp_path, 10.2, dac_sign=-1))

    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["code"] == 63
    assert values["offset_before_mv"] == pytest.approx(10.7, abs=0.01)
    assert values["offset_after_mv"] == pytest.approx(41.7, abs=0.01)


# drift on the stand-in

def test_drift_holds_the_code_over_supply_and_temperature(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(trim, "macro_devices", lambda netlist, top: [])
    environ = dict(SIGNOFF_HEADER=str(write_header(tmp_path, 10.2)), SIGNOFF_NETLIST=str(LEAF),
                   SIGNOFF_DIR=str(tmp_path / "run"))
    assert trim.main(["--top", str(TOP), "--drift"], environ) == 0
    values = figures(capsys.readouterr().out)
    assert list(values) == [
        "code", "offset_before_mv", "offset_after_mv",
        "offset_1v62_m40_mv", "offset_1v62_85_mv", "offset_1v98_m40_mv", "offset_1v98_85_mv",
        "offset_worst_abs_mv",
    ]
    assert values["code"] == 42
    assert values["offset_after_mv"] == pytest.approx(-0.3, abs=0.01)

    # native offset scales with the supply and 2000 ppm/K; the dac with neither
    for vdd, temp in trim.DRIFT_POINTS:
        expected = 10.2 * (1 + 0.002 * (temp - 27)) * vdd / 1.8 - 10.5
        assert values[f"offset_{trim.point_name(vdd, temp)}_mv"] == pytest.approx(expected, abs=0.01)
    assert values["offset_worst_abs_mv"] == pytest.approx(2.5503, abs=0.01)


# the stand-in has none of the macro's devices, so these stand-ins read node voltages where
# the macro's devices give vds, vdsat and id. vcmo sits at 0 V, so a margin is its vds node

class StandinDevice(Device):
    def parameter(self, name):
        return self.body if name == "vdsat" else self.source


def standin(name, group, node, model="sky130_fd_pr__nfet_01v8", drain="d"):
    return StandinDevice(name, model, drain, "g", node, "v(vcmo)", group)


def standin_set(tail_nodes=("v(outp)",)):
    devices = [standin(f"tail{index}", "tail", node) for index, node in enumerate(tail_nodes)]
    devices += [standin("gm", "gm", "v(trim5)"), standin("quad", "quad", "v(trim5)"),
                standin("bias", "bias", "v(trim5)"),
                standin("feed", "bias", "v(iref)", "sky130_fd_pr__pfet_01v8", "xbias.vcmlo")]
    return devices


def test_drift_reports_the_lowest_margin(tmp_path):
    header = write_header(tmp_path, 10.2)
    values = trim.run(header, LEAF, tmp_path, top=TOP, drift=True, devices=standin_set())

    # 400 uA bias and 21 units of dac in 1 kohm at 1.62 V, less the lo ripple
    assert 1.62 - 0.421 - 0.015 < values["margin_tail_v"] < 1.62 - 0.421 - 0.002
    assert values["margin_gm_v"] == pytest.approx(1.62, abs=1e-6)
    assert values["margin_min_v"] == values["margin_tail_v"]
    assert values["bias_margin_min_v"] == pytest.approx(0.1, abs=1e-6)

    # 10 uA into the stand-in's 10 kohm at iref, read as the replica's current
    assert values["replica_min_ua"] == pytest.approx(1e5, rel=1e-3)
    assert values["replica_max_ua"] == pytest.approx(1e5, rel=1e-3)


@pytest.mark.parametrize("nodes", [("v(outp)", "v(trim5)"), ("v(trim5)", "v(outp)")])
def test_lowest_margin_in_either_order(tmp_path, nodes):
    header = write_header(tmp_path, 10.2)
    values = trim.run(header, LEAF, tmp_path, top=TOP, drift=True, devices=standin_set(nodes))

    assert values["margin_tail_v"] < 1.3
    assert values["margin_min_v"] == values["margin_tail_v"]


def test_margin_on_a_missing_node_fails(tmp_path):
    header = write_header(tmp_path, 10.2)
    devices = standin_set(("v(nowhere)",))

    with pytest.raises(SimulationError, match="nowhere"):
        trim.run(header, LEAF, tmp_path, top=TOP, drift=True, devices=devices)


def test_failed_simulation_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n")

    result = run_command(tmp_path, header)

    assert result.returncode == 1
    assert result.stdout == ""
    assert "simulation failed" in result.stderr


# arguments and environment

def test_missing_environment_is_a_usage_error(capsys):
    with pytest.raises(SystemExit) as exit_info:
        trim.main([], environ={})

    assert exit_info.value.code == 2
    error = capsys.readouterr().err
    assert "usage:" in error and "SIGNOFF_HEADER" in error and "sign-off tool" in error


def test_unknown_argument_is_refused(capsys):
    with pytest.raises(SystemExit) as exit_info:
        trim.main(["--drfit"], environ={})

    assert exit_info.value.code == 2
    assert "unrecognized arguments: --drfit" in capsys.readouterr().err


def test_missing_file_is_named(tmp_path, capsys):
    environ = {"SIGNOFF_HEADER": str(tmp_path / "absent.spice"), "SIGNOFF_NETLIST": str(LEAF),
               "SIGNOFF_DIR": str(tmp_path)}

    with pytest.raises(SystemExit) as exit_info:
        trim.main(["--top", str(TOP)], environ=environ)

    assert exit_info.value.code == 2
    assert f"no such file: {tmp_path / 'absent.spice'}" in capsys.readouterr().err
