import argparse
import sys
from pathlib import Path

from lemixtrim import margins
from lemixtrim.command import FIXTURE, TOP, bench_main
from lemixtrim.devices import NetlistError, flat_macro, inner, macro_devices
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


def operating_point(devices, flat=False):
    """ngspice lines and names for the figures of the operating point at midscale."""
    # magic writes drain and source in either order, so a channel net may be either
    def total(parameter, scale, group, gate=None, channel=None):
        chosen = [device for device in devices if device.group == group
                  and gate in (None, device.gate)
                  and channel in (None, device.drain, device.source)]
        if not chosen:
            raise NetlistError(f"no {group} device with gate {gate} and channel {channel}")
        return margins.current(chosen, scale, parameter)

    # an extracted diode is 22 fingers, each with NDAC on either channel end
    diode = [device for device in devices
             if device.group == "bias" and device.gate == "ndac"
             and "ndac" in (device.drain, device.source)]
    if not diode:
        raise NetlistError("no ndac diode in the bias block")
    feed = margins.replica(devices)
    figures = {
        "op_tail_p_ua": total("id", 1e6, "tail", channel="xcore.sp"),
        "op_tail_n_ua": total("id", 1e6, "tail", channel="xcore.sn"),
        "op_gm_p_ms": total("gm", 1e3, "gm", gate="grfp"),
        "op_gm_n_ms": total("gm", 1e3, "gm", gate="grfn"),
        "op_outp_v": "v(outp)",
        "op_outn_v": "v(outn)",
        "op_gm_source_v": f"v({inner('xdut.xcore.sp', flat)})",
        "op_vcmrf_v": f"v({inner('xdut.xbias.vcmrf', flat)})",
        "op_vcmlo_v": f"v({inner('xdut.xbias.vcmlo', flat)})",
        "op_supply_ma": "-i(vsupply) * 1000",
        "replica_ua": margins.current(feed, 1e6),
        "op_dac_unit_ua": margins.current(diode, 1e6 / DAC_DIODE_UNITS),
    }
    commands = ["op"]
    for name, expression in figures.items():
        commands += [f"let {name} = {expression}", f"print {name}"]
    return commands, list(figures)


def trim_span(supply, bits=trim.BITS):
    """Outputs at codes 63 and 0 with the lo at rest, then the pins back at midscale.

    The search assumes that a higher code lowers V(OUTP) - V(OUTN), so the span (code 0 less
    code 63) is positive in a working macro and negative where the dac's outputs are crossed.
    """
    commands = [
        *(f"alter vtrim{bit} dc={supply:.9g}" for bit in range(bits)),
        "op", "let offset_top_mv = (v(outp)-v(outn))*1000", "print offset_top_mv",
        *(f"alter vtrim{bit} dc=0" for bit in range(bits)),
        "op", "let offset_bottom_mv = (v(outp)-v(outn))*1000", "print offset_bottom_mv",
        f"alter vtrim{bits - 1} dc={supply:.9g}",
    ]
    return commands, ["offset_top_mv", "offset_bottom_mv"]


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
        commands, names = operating_point(devices, flat_macro(top))
        figures = session.run(commands, names)

        supply = session.run(["let supply_v = v(vdd)", "print supply_v"], ["supply_v"])
        commands, names = trim_span(supply["supply_v"])
        ends = session.run(commands, names)
        figures["trim_span_mv"] = ends["offset_bottom_mv"] - ends["offset_top_mv"]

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
