"""The noise bench: the DSB noise figure by the one method of noise_post.dsb_noise.

It runs the model's held macro and pin-driven macro for the held phases, the outputs' impedance
and the noise parts, and the mixer bench's own deck as a short transient of its own, from which
the source converts as the transistors convert it. Benches share no results, so every figure
here comes from this bench's own runs.
"""
import argparse
import os
import sys
from pathlib import Path

from lemixtrim import mixer_post, model, noise_post
from lemixtrim.command import TOP, bench_main
from lemixtrim.devices import spice_number
from lemixtrim.model import ModelError
from lemixtrim.model_bench import (MIXER_DECK, BenchError, block_deck, dc_runs, held_gains,
                                   held_node_tau, held_pole, mixer_conditions, mixer_parameters,
                                   mixer_record, noise_runs, pin_networks, pins_deck,
                                   settle_holds)
from lemixtrim.search import MeasurementError
from lemixtrim.session import Session
from lemixtrim.tones import MeasurementError as ToneError


def rf_emf_amplitude(deck=MIXER_DECK):
    """Peak differential emf of each of the mixer deck's rf tones, rf_amp: rf_amp/2 a side."""
    try:
        return spice_number(mixer_parameters(deck)["rf_amp"])
    except KeyError:
        raise BenchError(f"{deck}: no .param rf_amp") from None


def run(header, netlist, folder, top=TOP, temp_c=27.0, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lo_amp, flo = mixer_conditions()
    f_if = mixer_post.IF_MHZ[0] * 1e6

    deck = folder / "noise_held.cir"
    deck.write_text(block_deck(header, netlist, top))
    pins_path = folder / "noise_pins.cir"
    pins_path.write_text(pins_deck(header, netlist, top))
    with Session(deck, ngspice, log=folder / "noise_held.log") as session, \
            Session(pins_path, ngspice, log=folder / "noise_pins.log") as pins:
        common_modes = settle_holds(session)
        values = dc_runs(session)
        values.update(held_gains(session, flo, f_if))
        values.update(pin_networks(pins, flo, f_if, lo_amp))
        held = noise_runs(session, pins, values, common_modes, f_if, temp_c)

    # the common-source nets' time constant, from the held core's excess phase at the rf
    tau = held_node_tau(values, flo, f_if, held_pole(values, f_if))

    # the source converts as the transistors do, from a transient of this bench's own
    record = mixer_record(header, netlist, top, folder, ngspice)
    conversion = mixer_post.emf_conversion(record, rf_emf_amplitude())

    figures = noise_post.dsb_noise(dict(held, f_lo=flo, node_tau=tau), conversion, temp_c)
    figures.update({
        "cg_emf_db": model.db(conversion),
        "lo_gate_v": values["lo_gate_v"],
        "node_tau_ps": tau * 1e12,
        "steering_slope_per_v": held["steering_slope"],
        "zdd_ohm": held["zdd_ohm"],
        "nf_is_estimate": 1,
    })
    return figures


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.noise_bench",
        description="DSB noise figure of the macro by the one noise method: held phases of the "
        "quad, the outputs' impedance, the noise parts and a transient of the mixer deck.",
    )

    def simulate(header, netlist, folder, args):
        try:
            return run(header, netlist, folder, top=args.top,
                       temp_c=float(environ.get("SIGNOFF_TEMP", "27")))
        except (ModelError, BenchError, ToneError, noise_post.NoiseError) as error:
            raise MeasurementError(str(error)) from None

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
