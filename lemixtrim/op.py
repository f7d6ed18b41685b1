import argparse
import sys
from pathlib import Path

from lemixtrim import margins
from lemixtrim.command import FIXTURE, TOP, bench_main
from lemixtrim.devices import NetlistError, macro_devices
from lemixtrim.session import Session
from lemixtrim import trim
from lemixtrim.trim import TRAN, WINDOW

# tones on, as in the mixer bench, so the margins see the signal as well as the lo
RF_AMP = 5e-3

# the ndac diode is 22 dac units
DAC_DIODE_UNITS = 22


def build_deck(header, netlist, top=TOP, fixture=FIXTURE):
    return trim.build_deck(header, netlist, top, fixture, vdd=None, rf_amp=RF_AMP,
                           title="lemixtrim operating point and saturation margins")


def operating_point(devices):
    """ngspice lines and names for the figures of the operating point at midscale."""
    # magic writes drain and source in either order, so a channel net may be either
    def total(parameter, scale, group, gate=None, channel=None):
        chosen = [device for device in devices if device.group == group
                  and gate in (None, device.gate)
                  and channel in (None, device.drain, device.source)]
        if not chosen:
            raise NetlistError(f"no {group} device with gate {gate} and channel {channel}")
        terms = " + ".join(f"abs({device.parameter(parameter)})" for device in chosen)
        return f"({terms}) * {scale:g}"

    diode = [device for device in devices
             if device.group == "bias" and device.drain == device.gate == "ndac"]
    if len(diode) != 1:
        raise NetlistError(f"expected one ndac diode in the bias block, found {len(diode)}")
    feed = margins.replica(devices)
    figures = {
        "op_tail_p_ua": total("id", 1e6, "tail", channel="xcore.sp"),
        "op_tail_n_ua": total("id", 1e6, "tail", channel="xcore.sn"),
        "op_gm_p_ms": total("gm", 1e3, "gm", gate="grfp"),
        "op_gm_n_ms": total("gm", 1e3, "gm", gate="grfn"),
        "op_outp_v": "v(outp)",
        "op_outn_v": "v(outn)",
        "op_gm_source_v": "v(xdut.xcore.sp)",
        "op_vcmrf_v": "v(xdut.xbias.vcmrf)",
        "op_vcmlo_v": "v(xdut.xbias.vcmlo)",
        "op_supply_ma": "-i(vsupply) * 1000",
        "replica_ua": f"abs({feed.parameter('id')}) * 1e6",
        "op_dac_unit_ua": f"abs({diode[0].parameter('id')}) * 1e6 / {DAC_DIODE_UNITS}",
    }
    commands = ["op"]
    for name, expression in figures.items():
        commands += [f"let {name} = {expression}", f"print {name}"]
    return commands, list(figures)


def cycle_margins(devices):
    probes = margins.probes(devices)
    commands = ["save all " + " ".join(margins.saves(devices)), TRAN]
    for name, expression in probes.items():
        commands += [f"let {name}_wave = {expression}",
                     f"meas tran {name} min {name}_wave {WINDOW}"]
    return commands, list(probes)


def run(header, netlist, folder, top=TOP, fixture=FIXTURE, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "op.cir"
    deck.write_text(build_deck(header, netlist, top, fixture))
    devices = macro_devices(netlist, top)

    with Session(deck, ngspice, log=folder / "op.log") as session:
        commands, names = operating_point(devices)
        figures = session.run(commands, names)

        commands, names = cycle_margins(devices)
        lowest = session.run(commands, names)

    figures.update(margins.judged(devices, lowest))
    return figures


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.op",
        description="Operating point of the macro at midscale, and the smallest saturation "
        "margin of every current-carrying device of the core and the bias block over the LO "
        "cycle.",
    )
    return bench_main(parser, lambda header, netlist, folder, args: run(
        header, netlist, folder, top=args.top), argv, environ)


if __name__ == "__main__":
    sys.exit(main())
