import argparse
import math
import os
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from lemixtrim import mixer_post, model, noise_post
from lemixtrim.command import FIXTURE, ROOT, TOP, bench_main, includes
from lemixtrim.devices import NetlistError, dotted, logical_lines, spice_number
from lemixtrim.mismatch import Draws, core_parts
from lemixtrim.model import ModelError
from lemixtrim.noise_post import HIGH_HZ, NoiseError
from lemixtrim.search import Comparator, MeasurementError, trim, two_pass
from lemixtrim.session import Session, SimulationError
from lemixtrim.tones import MeasurementError as ToneError

MIXER_DECK = ROOT / "bench" / "mixer.sp"
NOISE_PARTS = ROOT / "bench" / "noise_parts.spice"
TRIM_ALL = ROOT / "results" / "trim_all.csv"

BITS = 6
MIDSCALE = 1 << (BITS - 1)
HOLD_V = 0.6
RF_STEP_V = 5e-3
PROBE_A = 10e-6
POLE_HZ = 200e6
LO_SWEEP = (-0.8, 0.8, 0.01)
RF_SWEEP = (-0.1, 0.1, 0.005)
DRAWS = 1000
DRAW_SEED = 1

# the on-chip trim's comparator: its offset drawn at the 4-sigma budget of 15 mV, its own noise
# at the worst of the comparator bench's estimates (140 uV at ff, signoff sim
# signoff/lemixtrim.toml comp), beside the mixer's, and the 2.5 clocks from a code change to
# the strobe at 50 MHz against the low-pass's 9 ns at ss, the slowest corner
COMPARATOR_SIGMA_MV = 15.0 / 4
COMPARATOR_NOISE_MV = 0.14
LOWPASS_TAU_S = 9e-9
STROBE_DELAY_S = 50e-9
ONCHIP_SEED = 2
HOLD_TOLERANCE_V = 1e-4


class BenchError(Exception):
    pass


def mixer_parameters(deck=MIXER_DECK):
    """The .param values of the mixer deck, so the benches see its own lo and rf."""
    values = {}
    for line in logical_lines(Path(deck).read_text()):
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                key, _, value = word.partition("=")
                values[key.lower()] = value
    return values


def mixer_conditions(deck=MIXER_DECK):
    """lo_amp and flo of the mixer deck, so the model sees the bench's own lo."""
    values = mixer_parameters(deck)
    try:
        return spice_number(values["lo_amp"]), spice_number(values["flo"])
    except KeyError as missing:
        raise BenchError(f"{deck}: no .param {missing.args[0]}") from None


def opened_macro(top):
    """The top cell's body at the deck's top level, so the core's port nets can be held.

    A flat extraction's inner nets (xcore_iop) are renamed as the schematic's expand
    (xcore.iop), so that the decks probe either by the same names.
    """
    body = []
    inside = False
    for line in logical_lines(Path(top).read_text()):
        words = line.lower().split()
        if words[0] == ".subckt" and words[1] == "lemixtrim":
            inside = True
        elif words[0] == ".ends" and inside:
            if not any(words[-1].startswith("lemixtrim_") for words in map(str.split, body)
                       if words[0].lower().startswith("x")):
                body = [" ".join(dotted(word) for word in line.split()) for line in body]
            return body
        elif inside:
            body.append(line)
    raise BenchError(f"{top}: no complete subcircuit lemixtrim")


def midscale_pins():
    """Trim pins at midscale and the on-chip trim's pins at rest, the comparator off."""
    trims = []
    for bit in reversed(range(BITS)):
        level = "{vdd}" if bit == BITS - 1 else "0"
        trims += [f"vtrim{bit} trim{bit}_s 0 {level}", f"rtrim{bit} trim{bit}_s trim{bit} 1k"]
    for pin in ("clk", "cen", "swap"):
        trims += [f"v{pin} {pin}_s 0 0", f"r{pin} {pin}_s {pin} 1k"]
    return trims + ["ccomp comp 0 5f"]


def block_deck(header, netlist, top):
    lines = [
        "lemixtrim model block runs",
        *includes(header, netlist, top),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "iref vdd iref 10u",
        "",
        "* the macro opened, so the core's gates can be held",
        *opened_macro(top),
        *midscale_pins(),
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "iprobe 0 outp dc 0",
        "iout outn outp dc 0 ac 0",
        "rpinrfp rfp 0 50",
        "rpinrfn rfn 0 50",
        "rpinlop lop 0 50",
        "rpinlon lon 0 50",
        "",
        "* gm gates through 50 ohm: emf, a dc difference and the held common mode",
        "vin emf 0 dc 0 ac 1",
        "vrfdiff rfdiff 0 dc 0",
        "vrfcm rfcm 0 dc 0.9",
        "ehalfp halfp rfcm emf 0 0.5",
        "ehalfn halfn rfcm emf 0 -0.5",
        "bdrivep drivep 0 v = v(halfp) + v(rfdiff)/2",
        "bdriven driven 0 v = v(halfn) - v(rfdiff)/2",
        "rdrivep drivep grfp 50",
        "rdriven driven grfn 50",
        "",
        "* quad gates held through 50 ohm about the lo common mode",
        f"vlodiff lodiff 0 dc {HOLD_V:g}",
        "vlocm locm 0 dc 1.3",
        "bholdp holdp 0 v = v(locm) + v(lodiff)/2",
        "bholdn holdn 0 v = v(locm) - v(lodiff)/2",
        "rholdp holdp glop 50",
        "rholdn holdn glon 50",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def pins_deck(header, netlist, top):
    """A macro driven from its pins, and the noise parts, apart from the opened macro's sweeps."""
    lines = [
        "lemixtrim model runs from the pins",
        *includes(header, netlist, top),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        *midscale_pins(),
        "xpins vdd vss rfp_b rfn_b lop_b lon_b outp_b outn_b vcmo_b iref_b "
        "trim5 trim4 trim3 trim2 trim1 trim0 clk cen swap comp lemixtrim",
        "iref_b vdd iref_b 10u",
        "cloadpb outp_b 0 0.5p",
        "cloadnb outn_b 0 0.5p",
        "vrfb emfrf 0 dc 0 ac 0",
        "erfbp rfbp 0 emfrf 0 0.5",
        "erfbn rfbn 0 emfrf 0 -0.5",
        "rrfbp rfbp rfp_b 50",
        "rrfbn rfbn rfn_b 50",
        "vlob emflo 0 dc 0 ac 0",
        "elobp lobp 0 emflo 0 0.5",
        "elobn lobn 0 emflo 0 -0.5",
        "rlobp lobp lop_b 50",
        "rlobn lobn lon_b 50",
        "",
        f'.include "{NOISE_PARTS}"',
        ".end",
    ]
    return "\n".join(lines) + "\n"


def mixer_deck(header, netlist, top, deck=MIXER_DECK, fixture=FIXTURE):
    """The mixer bench's circuit on the cells that signoff simulates, and its control lines."""
    circuit = []
    control = []
    inside = False
    for line in Path(deck).read_text().splitlines():
        stripped = line.strip()
        lower = stripped.lower()
        if lower == ".control":
            inside = True
        elif lower == ".endc":
            inside = False
        elif inside:
            if stripped and not stripped.startswith("*"):
                control.append(stripped)
        elif lower.startswith(".include"):
            target = stripped.split(None, 1)[1].strip("\"'")
            name = Path(target).name
            if name == "fixture.spice":
                circuit.append(f'.include "{Path(fixture).resolve()}"')
            elif name == "lemixtrim.spice":
                circuit += includes(header, netlist, top)
            elif not name.startswith("lemixtrim_"):
                raise BenchError(f"{deck}: unexpected include {target}")
        elif lower != ".end":
            circuit.append(line)
    if not control:
        raise BenchError(f"{deck}: no control lines")
    return "\n".join(circuit + [".end"]) + "\n", control


def read_sweep(path, columns):
    """Columns of a wrdata file of a dc sweep, written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing")
    rows = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(rows) < 3:
        raise BenchError(f"{path}: {len(rows)} lines, not a sweep")
    header = [name.lower() for name in rows[0]]
    if header[0] != "v-sweep":
        raise BenchError(f"{path}: first column is {rows[0][0]!r}, not v-sweep")
    if any(len(row) != len(header) for row in rows[1:]):
        raise BenchError(f"{path}: rows do not match the {len(header)} columns of the header")
    try:
        data = np.array([[float(word) for word in row] for row in rows[1:]])
    except ValueError:
        raise BenchError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: a value is not finite")
    found = {}
    for name in ("v-sweep", *columns):
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
        found[name] = data[:, header.index(name)]
    return found


def sweep_commands(source, span, names, path):
    start, stop, step = span
    commands = [f"dc {source} {start:g} {stop:g} {step:g}"]
    expressions = {
        "out": "v(outp)-v(outn)",
        "cm": "(v(outp)+v(outn))/2",
        "gate": "v(grfp)-v(grfn)",
        "node": "v(xcore.iop)-v(xcore.ion)",
    }
    commands += [f"let {name} = {expressions[name]}" for name in names]
    commands.append(f"wrdata {path} {' '.join(names)}")
    return commands


def transfer_curves(plus, minus):
    """Small-signal gains to the output and the common-source nets at each lo difference."""
    if not np.array_equal(plus["v-sweep"], minus["v-sweep"]):
        raise BenchError("the two lo sweeps have different points")
    drive = plus["gate"] - minus["gate"]
    if np.any(np.abs(drive) < 1e-4):
        raise BenchError("the gate difference of the two lo sweeps is too small")
    return plus["v-sweep"], (plus["out"] - minus["out"]) / drive, (plus["node"] - minus["node"]) / drive


def polynomial(rf, degree):
    """Coefficients of the held output against the gate difference, lowest order first."""
    gate = rf["gate"]
    return (np.polynomial.polynomial.polyfit(gate, rf["out"], degree),
            np.polynomial.polynomial.polyfit(gate, rf["cm"], degree))


def second_order_terms(values, sweeps, commutation):
    """The held core's differential a3, common-mode a2 and the quad's mean steering slope."""
    out, common = polynomial(sweeps["rf"], 4)
    return out[3], common[2], commutation.slope(values["lo_gate_v"])


def settle_holds(session):
    """Hold the gates at the bias block's own common modes.

    Held through 50 ohm away from VCMRF and VCMLO, the gates pull on them through Rb, so the
    common modes are read first with the holds open.
    """
    resistors = ("rdrivep", "rdriven", "rholdp", "rholdn")
    found = session.run([*(f"alter {name} resistance=1e12" for name in resistors), "op",
                         "let vcmrf_open = v(xbias.vcmrf)", "let vcmlo_open = v(xbias.vcmlo)",
                         "print vcmrf_open", "print vcmlo_open"], ["vcmrf_open", "vcmlo_open"])
    check = session.run([f"alter vrfcm dc={found['vcmrf_open']:.9g}",
                         f"alter vlocm dc={found['vcmlo_open']:.9g}",
                         *(f"alter {name} resistance=50" for name in resistors), "op",
                         "let vcmrf_held = v(xbias.vcmrf)", "let vcmlo_held = v(xbias.vcmlo)",
                         "print vcmrf_held", "print vcmlo_held"], ["vcmrf_held", "vcmlo_held"])
    for name in ("vcmrf", "vcmlo"):
        if abs(check[f"{name}_held"] - found[f"{name}_open"]) > HOLD_TOLERANCE_V:
            raise SimulationError(f"{name} moved from {found[name + '_open']:.6g} V to "
                                  f"{check[name + '_held']:.6g} V under the holds")
    return found


def ac_point(frequency, expressions):
    commands = [f"ac lin 1 {frequency:g} {frequency:g}"]
    for name, expression in expressions.items():
        commands += [f"let {name} = {expression}", f"print {name}"]
    return commands, list(expressions)


def parts_noise(session, values, common_modes, f_if):
    """The dac's output noise and one switching pair's input noise, at the macro's levels."""
    load = model.load_resistance(values["outp_base"], values["outp_probe"], PROBE_A)
    pair_current = values["drop_v"] / load
    session.run([
        f"alter vlevel_dn dc={values['outp_base']:.9g}",
        f"alter rload_p_dn resistance={load:.9g}",
        f"alter rload_n_dn resistance={load:.9g}",
        f"alter vgate_sw dc={common_modes['vcmlo_open']:.9g}",
        f"alter itail_sw dc={pair_current:.9g}",
        f"alter vlevel_sw dc={values['outp_base'] + values['drop_v'] / 2:.9g}",
        f"alter rsw_p resistance={load:.9g}",
        f"alter rsw_n resistance={load:.9g}",
    ])
    found = {}
    for label, frequency in (("if", f_if), ("high", HIGH_HZ)):
        found.update(session.run([
            f"noise v(outp_dn, outn_dn) vprobe_dn lin 1 {frequency:g} {frequency:g}",
            f"let dac_noise_{label} = onoise_spectrum", f"print dac_noise_{label}",
            f"noise v(drainp_sw, drainn_sw) vin_sw lin 1 {frequency:g} {frequency:g}",
            f"let pair_noise_{label} = inoise_spectrum", f"print pair_noise_{label}",
        ], [f"dac_noise_{label}", f"pair_noise_{label}"]))
    return found


def dc_runs(session):
    """Offset at codes 32 and 31, the load drop, and a known current into outp."""
    values = {}
    names = ["offset_32", "drop_v"]
    values.update(session.run([
        "op", "let offset_32 = v(outp)-v(outn)", "let drop_v = v(vdd)-(v(outp)+v(outn))/2",
        "print offset_32", "print drop_v"], names))
    supply = session.run(["let supply_v = v(vdd)", "print supply_v"], ["supply_v"])["supply_v"]
    values.update(session.run([
        "alter vtrim5 dc=0",
        *(f"alter vtrim{bit} dc={supply:.9g}" for bit in range(BITS - 1)),
        "op", "let offset_31 = v(outp)-v(outn)", "print offset_31",
        f"alter vtrim5 dc={supply:.9g}",
        *(f"alter vtrim{bit} dc=0" for bit in range(BITS - 1)),
    ], ["offset_31"]))
    values.update(session.run([
        "op", "let outp_base = v(outp)", "print outp_base",
        f"alter iprobe dc={PROBE_A:g}", "op", "let outp_probe = v(outp)", "print outp_probe",
        "alter iprobe dc=0",
    ], ["outp_base", "outp_probe"]))
    return values


def held_gains(session, flo, f_if):
    """The held core's gain from the gm gates at the if, the pole and the rf."""
    values = {}
    held = "(v(outp)-v(outn))/(v(grfp)-v(grfn))"
    for label, frequency in (("if", f_if), ("pole", POLE_HZ), ("rf", flo + f_if)):
        commands, names = ac_point(frequency, {
            f"held_{label}_re": f"real({held})",
            f"held_{label}_im": f"imag({held})",
        })
        values.update(session.run(commands, names))
    return values


def held_pole(values, f_if):
    """The output pole from the held gains at the if and at POLE_HZ."""
    return model.output_pole_hz(math.hypot(values["held_if_re"], values["held_if_im"]),
                                math.hypot(values["held_pole_re"], values["held_pole_im"]),
                                f_if, POLE_HZ)


def held_node_tau(values, flo, f_if, pole):
    """The common-source nets' time constant, from the held gain's excess phase at the rf."""
    return model.node_time_constant(complex(values["held_rf_re"], values["held_rf_im"]),
                                    complex(values["held_if_re"], values["held_if_im"]),
                                    flo + f_if, f_if, pole)


def pin_networks(pins, flo, f_if, lo_amp):
    """The coupling networks of the pin-driven macro, and the lo amplitude at the quad gates."""
    values = {}
    pins.run(["alter vrfb acmag=1"])
    commands, names = ac_point(flo + f_if, {
        "k_in": "abs(v(xpins.grfp)-v(xpins.grfn))/abs(v(rfp_b)-v(rfn_b))",
        "k_in_emf": "abs(v(xpins.grfp)-v(xpins.grfn))",
    })
    values.update(pins.run(commands, names))
    pins.run(["alter vrfb acmag=0", "alter vlob acmag=1"])
    commands, names = ac_point(flo, {"k_lo": "abs(v(xpins.glop)-v(xpins.glon))"})
    values.update(pins.run(commands, names))
    pins.run(["alter vlob acmag=0"])
    values["lo_gate_v"] = values["k_lo"] * 2 * lo_amp
    return values


def held_phase(session, difference, label, f_if):
    """Held transfer from the emf at the if, and the output noise at the if and at HIGH_HZ."""
    commands = [f"alter vlodiff dc={difference:.9g}", f"ac lin 1 {f_if:g} {f_if:g}",
                f"let t_re_{label} = real(v(outp)-v(outn))", f"print t_re_{label}",
                f"let t_im_{label} = imag(v(outp)-v(outn))", f"print t_im_{label}"]
    names = [f"t_re_{label}", f"t_im_{label}"]
    for band, frequency in (("if", f_if), ("high", HIGH_HZ)):
        commands += [f"noise v(outp, outn) vin lin 1 {frequency:g} {frequency:g}",
                     f"let on_{band}_{label} = onoise_spectrum", f"print on_{band}_{label}"]
        names.append(f"on_{band}_{label}")
    found = session.run(commands, names)
    return (complex(found[f"t_re_{label}"], found[f"t_im_{label}"]),
            found[f"on_if_{label}"] ** 2, found[f"on_high_{label}"] ** 2)


def noise_runs(session, pins, values, common_modes, f_if, temp_c):
    """The held runs of the one noise method, as noise_post.dsb_noise takes them.

    The quad is held at the lo's peak at the gates and at the midpoints of a quarter of its
    cycle; each phase gives the commutation p and the white output noise. The outputs' own
    impedance gives the loads' and Rcm's noise (4kT Re Zdd), and the noise parts the dac's
    noise and the switching pairs' flicker.
    """
    kt = noise_post.BOLTZMANN * (temp_c + 273.15)
    lo_peak = values["lo_gate_v"]
    parts = parts_noise(pins, values, common_modes, f_if)

    # the peak: gain for the pole between the two frequencies, the source's share, Zdd
    peak, peak_if, peak_high = held_phase(session, lo_peak, "peak", f_if)
    commands, names = ac_point(HIGH_HZ, {"peak_gain_high": "abs(v(outp)-v(outn))"})
    gain_high = session.run(commands, names)["peak_gain_high"]
    session.run(["alter vin acmag=0", "alter iout acmag=1"])
    commands, names = ac_point(f_if, {"zdd_re": "real(v(outp)-v(outn))"})
    zdd = session.run(commands, names)["zdd_re"]
    session.run(["alter iout acmag=0", "alter vin acmag=1"])
    if not zdd > 0:
        raise NoiseError(f"the outputs' differential resistance reads {zdd:.4g} ohm")

    def white(output_if, output_high):
        return noise_post.split_flicker(output_if, output_high, abs(peak), gain_high)[0]

    p = []
    noise = []
    for index, theta in enumerate(noise_post.quarter_phases()):
        transfer, output_if, output_high = held_phase(session, lo_peak * math.sin(theta),
                                                      str(index), f_if)
        p.append((transfer / peak).real)
        noise.append(white(output_if, output_high))
    session.run([f"alter vlodiff dc={HOLD_V:g}"])

    dac_white = parts["dac_noise_high"] ** 2
    _, pair_flicker = noise_post.split_flicker(parts["pair_noise_if"] ** 2,
                                               parts["pair_noise_high"] ** 2, 1.0, 1.0)
    slope = noise_post.steering_slope(p, lo_peak)
    return {
        "p": p,
        "white": noise,
        "white_peak": white(peak_if, peak_high),
        "source_held": abs(peak) ** 2 * 4 * kt * noise_post.SOURCE_OHMS,
        "post_white": 4 * kt * zdd + dac_white,
        "dac_flicker": noise_post.excess_flicker(parts["dac_noise_if"] ** 2, dac_white),
        "switch_flicker": noise_post.switch_flicker_noise(values["drop_v"], slope, pair_flicker),
        "steering_slope": slope,
        "zdd_ohm": zdd,
    }


def block_runs(session, pins, folder, lo_amp, flo, f_if, temp_c):
    common_modes = settle_holds(session)
    values = dc_runs(session)
    values.update(held_gains(session, flo, f_if))
    values.update(pin_networks(pins, flo, f_if, lo_amp))
    # a noise run that fails is reported by the noise path, and never voids the gain
    try:
        values["noise"] = noise_runs(session, pins, values, common_modes, f_if, temp_c)
    except NoiseError as error:
        values["noise_error"] = str(error)

    # lo difference swept at two gate differences, then the gate difference swept
    folder = Path(folder)
    sweeps = {}
    for label, difference in (("plus", RF_STEP_V), ("minus", -RF_STEP_V)):
        path = folder / f"lo_sweep_{label}.txt"
        session.run(["set wr_singlescale", "set wr_vecnames", f"alter vrfdiff dc={difference:g}",
                     *sweep_commands("vlodiff", LO_SWEEP, ("out", "gate", "node"), path.name)])
        sweeps[label] = read_sweep(path, ("out", "gate", "node"))
    path = folder / "rf_sweep.txt"
    session.run(["alter vrfdiff dc=0",
                 *sweep_commands("vrfdiff", RF_SWEEP, ("out", "cm", "gate"), path.name)])
    sweeps["rf"] = read_sweep(path, ("out", "cm", "gate"))
    return values, sweeps


def mixer_record(header, netlist, top, folder, ngspice="ngspice"):
    """The mixer bench's own deck on the same cells; the path of its record."""
    circuit, control = mixer_deck(header, netlist, top)
    deck = Path(folder) / "mixer.cir"
    deck.write_text(circuit)
    with Session(deck, ngspice, log=Path(folder) / "mixer.log") as session:
        session.run(control, ["power_mw", "offset_mv"])
    return Path(folder) / mixer_post.RECORD_NAME


def transient_gain(header, netlist, top, folder, ngspice="ngspice"):
    """The mixer bench's own deck and post-processing, on the same cells."""
    record = mixer_record(header, netlist, top, folder, ngspice)
    try:
        return mixer_post.measure(record)["cg_db"]
    except ToneError as error:
        raise BenchError(f"whole-mixer transient: {error}") from None


def gain_model(values, sweeps, lo_amp, flo, f_if):
    pole = held_pole(values, f_if)
    held_if = complex(values["held_if_re"], values["held_if_im"])
    difference, transfer, node = transfer_curves(sweeps["plus"], sweeps["minus"])
    commutation = model.Commutation(difference, transfer, node, HOLD_V)
    eta = commutation.eta(values["lo_gate_v"])

    # a core whose held gain is lost in its own feedthrough, as under a dead tail, has no
    # readable node pole, so its gain goes on without that correction and says so
    try:
        tau = held_node_tau(values, flo, f_if, pole)
        factor = commutation.node_factor(values["lo_gate_v"], tau, flo, flo + f_if)
        measured = 1
    except ModelError as error:
        print(f"model: no node correction: {error}", file=sys.stderr)
        tau, factor, measured = 0.0, 1.0, 0
    gain = model.conversion_gain(values["k_in"], eta, abs(held_if), factor)
    figures = {
        "cg_db": model.db(gain),
        "cg_quasi_static_db": model.db(model.conversion_gain(values["k_in"], eta, abs(held_if))),
        "gm_rl": model.low_frequency_gain(abs(held_if), f_if, pole),
        "eta": eta,
        "k_in": values["k_in"],
        "lo_gate_v": values["lo_gate_v"],
        "pole_mhz": pole / 1e6,
        "node_tau_ps": tau * 1e12,
        "node_factor_db": model.db(factor),
        "node_factor_measured": measured,
    }
    return figures, gain, commutation


def noise_model(values, gain_from_gate, flo, node_tau, temp_c):
    """The one noise method with the source converted by the model's own gain."""
    if "noise_error" in values:
        raise NoiseError(values["noise_error"])
    held = dict(values["noise"], f_lo=flo, node_tau=node_tau)
    figures = noise_post.dsb_noise(held, gain_from_gate * values["k_in_emf"], temp_c)
    load = model.load_resistance(values["outp_base"], values["outp_probe"], PROBE_A)
    return {"rl_kohm": load / 1e3, "nf_dsb_db": figures["nf_dsb_db"],
            "nf_quasi_static_db": figures["nf_quasi_static_db"],
            "noise_output_nv": figures["output_noise_nv"]}


def offset_draws(values, sweeps, commutation, netlist, draws=DRAWS):
    """The dac step, the steering slope and each draw's untrimmed offset in mV."""
    parts = core_parts(netlist)
    load = model.load_resistance(values["outp_base"], values["outp_probe"], PROBE_A)
    step = model.dac_step_mv(values["offset_31"], values["offset_32"])
    slope = second_order_terms(values, sweeps, commutation)[2]
    drawn = list(Draws(parts, load, draws, DRAW_SEED))
    offsets = [1000 * model.untrimmed_offset_v(values["offset_32"], values["drop_v"], slope, draw)
               for draw in drawn]
    return step, drawn, offsets


def mismatch_model(values, sweeps, commutation, gain, netlist, corner, draws=DRAWS):
    step, drawn, offsets = offset_draws(values, sweeps, commutation, netlist, draws)
    cubic, square_cm, slope = second_order_terms(values, sweeps, commutation)

    before = []
    after = []
    intercepts = []
    for draw, offset_mv in zip(drawn, offsets):
        result = trim(lambda code: offset_mv - step * (code - MIDSCALE), BITS)
        before.append(result.offset_before_mv)
        after.append(result.offset_after_mv)
        intercepts.append(model.iip2_dbm(gain, values["k_in"],
                                         model.im2_coefficient(cubic, square_cm, slope, draw)))

    figures = {
        "dac_step_mv": step,
        "offset_nominal_mv": values["offset_32"] * 1000,
        "offset_sigma_mv": statistics.stdev(before),
        "offset_untrimmed_worst_mv": worst_abs(before),
        "offset_trimmed_worst_mv": worst_abs(after),
        "steering_slope_per_v": slope,
        "held_a3": cubic,
        "held_cm_a2": square_cm,
    }
    figures.update(intercept_figures(intercepts))
    if corner == "tt":
        figures["sigma_ratio"] = figures["offset_sigma_mv"] / recorded_sigma_mv()
    return figures


def decision_noise_mv(output_noise_nv, tau=LOWPASS_TAU_S * 8 / 9):
    """The mixer's white output noise over the low-pass's noise bandwidth, 1/(4 tau), with the
    comparator's own share beside it."""
    if not output_noise_nv > 0 or not tau > 0:
        raise ModelError(f"output noise {output_noise_nv} nV/rtHz and tau {tau} s must be positive")
    mixer_mv = output_noise_nv * 1e-9 * math.sqrt(1 / (4 * tau)) * 1000
    return math.hypot(mixer_mv, COMPARATOR_NOISE_MV)


def onchip_model(values, sweeps, commutation, netlist, output_noise_nv, draws=DRAWS):
    """The two-pass on-chip search on each offset draw, with a comparator offset, decision noise
    and the settling lag at the strobe drawn for each."""
    step, _, offsets = offset_draws(values, sweeps, commutation, netlist, draws)
    noise_mv = decision_noise_mv(output_noise_nv)
    lag = math.exp(-STROBE_DELAY_S / LOWPASS_TAU_S)
    rng = np.random.default_rng(ONCHIP_SEED)
    residuals = []
    for offset_mv in offsets:
        comparator = Comparator(rng.normal(0.0, COMPARATOR_SIGMA_MV), noise_mv, lag, rng)
        result = two_pass(lambda code: offset_mv - step * (code - MIDSCALE), comparator, BITS)
        residuals.append(result.offset_after_mv)
    return {
        "onchip_decision_noise_uv": noise_mv * 1000,
        "onchip_residual_worst_mv": worst_abs(residuals),
        "onchip_residual_worst_abs_mv": abs(worst_abs(residuals)),
        "onchip_residual_median_mv": statistics.median(abs(value) for value in residuals),
    }


def worst_abs(values):
    if not values:
        raise ModelError("no values to pick the worst from")
    return max(values, key=abs)


def intercept_figures(intercepts):
    """Worst and median IIP2 of the draws; a draw with no second-order output is unbounded."""
    if not intercepts:
        raise ModelError("no draws")
    finite = [value for value in intercepts if math.isfinite(value)]
    if not finite:
        return {"iip2_unbounded": 1}
    return {"iip2_dbm": min(finite), "iip2_median_dbm": statistics.median(intercepts)}


def recorded_sigma_mv(path=TRIM_ALL):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: missing, run make trim-all")
    for line in path.read_text().splitlines():
        match = re.fullmatch(r"# untrimmed_sigma_mv = (\S+)", line.strip())
        if match:
            value = float(match[1])
            if not value > 0:
                raise BenchError(f"{path}: untrimmed sigma of {value} mV")
            return value
    raise BenchError(f"{path}: no untrimmed_sigma_mv line")


def run(header, netlist, folder, top=TOP, corner="tt", temp_c=27.0, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lo_amp, flo = mixer_conditions()
    f_if = mixer_post.IF_MHZ[0] * 1e6

    deck = folder / "model.cir"
    deck.write_text(block_deck(header, netlist, top))
    pins_deck_path = folder / "model_pins.cir"
    pins_deck_path.write_text(pins_deck(header, netlist, top))
    with Session(deck, ngspice, log=folder / "model.log") as session, \
            Session(pins_deck_path, ngspice, log=folder / "model_pins.log") as pins:
        values, sweeps = block_runs(session, pins, folder, lo_amp, flo, f_if, temp_c)

    # gain, the row's own path
    figures, gain, commutation = gain_model(values, sweeps, lo_amp, flo, f_if)
    figures["cg_transient_db"] = transient_gain(header, netlist, top, folder, ngspice)
    figures["cg_error_db"] = abs(figures["cg_db"] - figures["cg_transient_db"])

    figures = estimate(figures, {
        "noise": lambda: noise_model(values, gain / values["k_in"], flo,
                                     figures["node_tau_ps"] * 1e-12, temp_c),
        "offset and iip2": lambda: mismatch_model(values, sweeps, commutation, gain, netlist,
                                                  corner),
    })

    # the on-chip search draws its decision noise from the noise path's output noise
    def onchip():
        if "noise_output_nv" not in figures:
            raise ModelError("no output noise, since the noise path was not estimated")
        return onchip_model(values, sweeps, commutation, netlist, figures["noise_output_nv"])

    return estimate(figures, {"on-chip trim": onchip})


def estimate(figures, paths):
    """Add the figures of each path; a path that fails is reported and never voids the gain."""
    figures = dict(figures)
    for name, path in paths.items():
        try:
            figures.update(path())
        except (ModelError, NoiseError, BenchError, NetlistError, MeasurementError,
                ValueError) as error:
            print(f"model: {name} not estimated: {error}", file=sys.stderr)
    return figures


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.model_bench",
        description="Block runs of the core, the bias block and the DAC, the model built from "
        "them, and the whole-mixer transient that it is compared with.",
    )

    def simulate(header, netlist, folder, args):
        try:
            return run(header, netlist, folder, top=args.top,
                       corner=environ.get("SIGNOFF_CORNER", "tt"),
                       temp_c=float(environ.get("SIGNOFF_TEMP", "27")))
        except (ModelError, BenchError, ToneError) as error:
            raise MeasurementError(str(error)) from None

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
