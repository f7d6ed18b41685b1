import sys
from pathlib import Path

import pytest

from lemixtrim.session import Session, SimulationError, parse_values, read_batch

CASES = Path(__file__).parent / "cases"
SENTINEL = "lemixtrim_batch_test_done"


def case(name):
    return (CASES / f"session_{name}.log").read_text()


def batch(name):
    return read_batch(case(name).splitlines(keepends=True), SENTINEL)


# parsing

def test_good_output_gives_the_meas_value():
    values = parse_values(batch("good"), ["offset_mv"])

    assert values == {"offset_mv": pytest.approx(9.699813)}


def test_batch_stops_at_the_sentinel():
    text = read_batch(["a = 1\n", f"{SENTINEL}\n", "a = 2\n"], SENTINEL)

    assert text == "a = 1\n"


def test_echoed_commands_are_not_values():
    text = "ngspice 4 -> let offset_mv = 3\noffset_mv = 2.5e+00 from= 1e-08\n"

    assert parse_values(text, ["offset_mv"]) == {"offset_mv": 2.5}


def test_garbled_value_fails():
    with pytest.raises(SimulationError, match="unparsed value for offset_mv: '9.69.9813e"):
        parse_values(batch("garbled"), ["offset_mv"])


def test_nan_value_fails():
    with pytest.raises(SimulationError, match="offset_mv is not finite"):
        parse_values(batch("nan"), ["offset_mv"])


def test_missing_value_fails():
    with pytest.raises(SimulationError, match="no value for offset_mv"):
        parse_values(batch("missing"), ["offset_mv"])


def test_failed_meas_fails():
    with pytest.raises(SimulationError, match="no such vector as 'offset_wave'"):
        parse_values(batch("measfailed"), ["offset_mv"])


def test_timestep_too_small_fails():
    with pytest.raises(SimulationError, match="(?i)error: transient op failed, timestep too small"):
        parse_values(batch("timestep"), [])


def test_repeated_value_fails():
    with pytest.raises(SimulationError, match="2 values for offset_mv"):
        parse_values("offset_mv = 1\noffset_mv = 2\n", ["offset_mv"])


def test_cut_off_output_fails():
    with pytest.raises(SimulationError, match="cut off"):
        batch("cutoff")


# live process

def test_process_dying_before_the_sentinel_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("unused\n.end\n")
    fake = [sys.executable, str(CASES / "session_fake_ngspice.py"), str(CASES / "session_cutoff.log")]

    with pytest.raises(SimulationError, match="(?s)cut off.*exit status 3"):
        with Session(deck, fake):
            pass


def test_missing_ngspice_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("unused\n.end\n")

    with pytest.raises(SimulationError, match="cannot start"):
        Session(deck, str(tmp_path / "no_ngspice")).start()


def test_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text(f"missing include\n.include {tmp_path}/absent.spice\nr1 a 0 1k\n.end\n")

    with pytest.raises(SimulationError, match="Could not find include file"):
        with Session(deck):
            pass


def test_unknown_subcircuit_fails_at_start(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("unknown\nx1 a 0 nothing\nr1 a 0 1k\n.end\n")

    with pytest.raises(SimulationError, match="unknown subckt"):
        with Session(deck):
            pass


def test_values_and_errors_from_ngspice(tmp_path):
    deck = tmp_path / "deck.cir"
    log = tmp_path / "deck.log"
    deck.write_text("divider\nv1 a 0 1.8\nr1 a b 1k\nr2 b 0 2k\n.end\n")

    with Session(deck, log=log) as session:
        values = session.run(["op", "print v(b)"], ["v(b)"])
        assert values["v(b)"] == pytest.approx(1.2)

        session.run(["alter v1 dc=0.9", "op"])
        assert session.run(["print v(b)"], ["v(b)"])["v(b)"] == pytest.approx(0.6)

        with pytest.raises(SimulationError, match="no value for v\\(c\\)"):
            session.run(["print v(b)"], ["v(c)"])

        with pytest.raises(SimulationError, match="failed"):
            session.run(["tran 1n 10n", "meas tran vb avg v(nowhere) from=0 to=10n"], ["vb"])

    assert "v(b) = 1.200000e+00" in log.read_text()


def test_parameter_errors_fail_instead_of_waiting(tmp_path):
    deck = tmp_path / "deck.cir"
    deck.write_text("undefined\nv1 a 0 {missing_level}\nr1 a 0 1k\n.end\n")

    with pytest.raises(SimulationError, match="(?s)cut off.*Undefined parameter \\[missing_level\\]"):
        with Session(deck):
            pass
