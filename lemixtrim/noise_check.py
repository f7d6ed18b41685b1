"""The injected-noise check of the one noise method, run outside CI by make noise-check.

No .noise run can show the folding of noise through a moving quad, so this bench injects a
seeded white current into the running mixer (the LO on, the RF pins quiet), once differentially
at IOP and ION and once at the outputs, and sets the output's spectrum near the IF against
what noise_post predicts for that source: the held transimpedance to the output times the
commutation's fold factor with the common-source nets' filter at IOP and ION, and the outputs'
own impedance at the outputs. One run with nothing injected shows the simulator's own floor.
ngspice's devices are silent in a transient, so the injected current is the only noise.
"""
import argparse
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from lemixtrim import mixer_post, noise_post
from lemixtrim.command import TOP, bench_main, includes
from lemixtrim.devices import flat_macro
from lemixtrim.model import ModelError
from lemixtrim.model_bench import (HOLD_V, BenchError, ac_point, block_deck, held_gains,
                                   held_node_tau, held_phase, held_pole, midscale_pins,
                                   mixer_conditions, opened_macro, pin_networks, pins_deck,
                                   settle_holds)
from lemixtrim.search import MeasurementError
from lemixtrim.session import Session
from lemixtrim.tones import MeasurementError as ToneError, read_wrdata

CORE = "lemixtrim_core"
CORE_INSTANCE = "xcore"
PROBED = ("IOP", "ION")

# trrandom holds each gaussian value for HOLD_S, so its one-sided density is 2 sigma^2 HOLD_S,
# flat to within sinc^2 up to well past the fifth harmonic of the lo
HOLD_S = 10e-12
SIGMA_A = 20e-6
SETTLE_S = 20e-9
RECORD_S = 600e-9
STEP_S = 5e-12
BAND_HZ = (5e6, 100e6)
SEEDS = (1, 2, 3)
WORKERS = 4

# where the current goes: into the first net, out of the second
INJECTIONS = {"iop": ("ion", "iop"), "out": ("outn", "outp")}


class CheckError(Exception):
    pass


def probed_netlist(text, cell=CORE, nets=PROBED):
    """The cells' netlist with the nets named brought out as extra ports of the cell."""
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell:
            end = index
            while end + 1 < len(lines) and lines[end + 1].startswith("+"):
                end += 1
            lines.insert(end + 1, "+ " + " ".join(nets))
            return "\n".join(lines) + "\n"
    raise CheckError(f"no .subckt {cell} in the netlist")


def probed_body(top, cell=CORE, nets=PROBED):
    """The opened macro with the probed nets added to the core's instance, before its cell."""
    body = []
    found = 0
    opened = opened_macro(top)
    if flat_macro(top):
        # the flat extraction's inner nets are already in the body
        names = {f"{CORE_INSTANCE}.{net.lower()}": net.lower() for net in nets}
        return [" ".join(names.get(word, word) for word in line.split()) for line in opened]
    for line in opened:
        words = line.split()
        if words and words[-1].lower() == cell:
            words = words[:-1] + list(nets) + [words[-1]]
            found += 1
        body.append(" ".join(words))
    if found != 1:
        raise CheckError(f"{top}: {found} instances of {cell}, not one")
    return body


def held_deck(header, netlist, top):
    """The model's held deck on the probed netlist, with a current source across IOP and ION."""
    text = block_deck(header, netlist, top)
    lines = text.splitlines()
    opened = opened_macro(top)
    probed = probed_body(top)
    out = []
    for line in lines:
        if line in opened:
            line = probed[opened.index(line)]
        if line == ".end":
            out.append("iinj ion iop dc 0 ac 0")
        out.append(line)
    return "\n".join(out) + "\n"


def running_deck(header, netlist, top, lo_amp, flo, where, seed, stop):
    """The mixer running from its pins with the rf quiet, and the seeded current at where."""
    lines = [
        f"lemixtrim noise check {where} seed {seed}",
        *includes(header, netlist, top),
        "vsupply vdd 0 {vdd}",
        "vground vss 0 0",
        "iref vdd iref 10u",
        *probed_body(top),
        *midscale_pins(),
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "rrfp rfp 0 50",
        "rrfn rfn 0 50",
        f"vlop lop_s 0 dc 0 sin(0 {lo_amp:g} {flo:g})",
        f"vlon lon_s 0 dc 0 sin(0 {-lo_amp:g} {flo:g})",
        "rlop lop_s lop 50",
        "rlon lon_s lon 50",
    ]
    if where != "none":
        plus, minus = INJECTIONS[where]
        lines.append(f"iinj {plus} {minus} dc 0 trrandom(2 {HOLD_S:g} 0 {SIGMA_A:g} 0)")
    lines += [
        ".control",
        "set num_threads=1",
        f"setseed {seed}",
        "set wr_singlescale",
        "set wr_vecnames",
        f"save v(outp) v(outn){' @iinj[current]' if where != 'none' else ''}",
        f"tran {STEP_S:g} {stop:g} 0 {STEP_S:g}",
        f"wrdata out.txt v(outp) v(outn){' @iinj[current]' if where != 'none' else ''}",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def densities(path, settle=SETTLE_S, step=STEP_S):
    """One-sided densities of v(outp) - v(outn) and of the injected current, where the record
    holds one, after the settling, Hann-windowed, on one grid of frequencies."""
    record = read_wrdata(path)
    time = record["time"]
    keep = time >= settle
    count = int((time[-1] - settle) / step)
    if count < 1000:
        raise CheckError(f"{path}: {count} points after the settling, too few")
    grid = settle + step * np.arange(count)
    window = np.hanning(count)
    found = {"frequency": np.fft.rfftfreq(count, step)}
    signals = {"out": record["v(outp)"] - record["v(outn)"]}
    if record.find("@iinj[current]") is not None:
        signals["in"] = record["@iinj[current]"]
    for name, signal in signals.items():
        samples = np.interp(grid, time[keep], signal[keep])
        values = np.fft.rfft((samples - samples.mean()) * window)
        found[name] = 2 * np.abs(values) ** 2 * step / np.sum(window ** 2)
    return found


def band(frequency, limits=BAND_HZ):
    """Indices of the bins near the if; the record must hold three periods of the lowest."""
    if frequency[1] > limits[0] / 3:
        raise CheckError(f"bins of {frequency[1] / 1e6:.3g} MHz are too coarse for "
                         f"{limits[0] / 1e6:g} MHz")
    inside = np.nonzero((frequency >= limits[0]) & (frequency <= limits[1]))[0]
    if len(inside) < 10:
        raise CheckError(f"{len(inside)} bins in the band")
    return inside


def pole_weight(frequency, held):
    """The output pole at each frequency, relative to the if where the impedances were read."""
    return (1 + (held["f_if"] / held["pole"]) ** 2) / (1 + (np.asarray(frequency) /
                                                             held["pole"]) ** 2)


def predicted(kind, found, bins, held):
    """The method's output density in each bin, from the injected current's own realization.

    At the outputs the current meets the outputs' impedance. At IOP and ION each output bin f
    takes the current at k f_LO - f and k f_LO + f through |c_k|^2 |H(k f_LO)|^2 of the
    commutation, half of each harmonic's power on either side.
    """
    frequency = found["frequency"]
    current = found["in"]
    pole = pole_weight(frequency[bins], held)
    if kind == "out":
        return held["zdd"] ** 2 * pole * current[bins]
    if kind != "iop":
        raise CheckError(f"no injection {kind!r}")
    spacing = frequency[1]
    per_lo = held["f_lo"] / spacing
    if abs(per_lo - round(per_lo)) > 1e-6:
        raise CheckError(f"the lo is {per_lo:.4f} bins, not a whole number")
    per_lo = int(round(per_lo))
    folded = np.zeros(len(bins))
    for k, power in noise_post.harmonics(held["p"]).items():
        if (k * per_lo + bins[-1]) >= len(current):
            break
        weight = power / 2 * noise_post.node_filter(k * held["f_lo"], held["node_tau"])
        folded += weight * (current[k * per_lo - bins] + current[k * per_lo + bins])
    return held["zt"] ** 2 * pole * folded


def held_runs(header, netlist, probed, top, folder, lo_amp, flo, f_if, ngspice):
    """Held runs on the probed cells; the pin-driven macro keeps the cells as they are."""
    deck = folder / "held.cir"
    deck.write_text(held_deck(header, probed, top))
    pins_path = folder / "pins.cir"
    pins_path.write_text(pins_deck(header, netlist, top))
    with Session(deck, ngspice, log=folder / "held.log") as session, \
            Session(pins_path, ngspice, log=folder / "pins.log") as pins:
        settle_holds(session)
        values = held_gains(session, flo, f_if)
        values.update(pin_networks(pins, flo, f_if, lo_amp))
        lo_peak = values["lo_gate_v"]
        peak, _, _ = held_phase(session, lo_peak, "peak", f_if)
        p = []
        for index, theta in enumerate(noise_post.quarter_phases()):
            transfer, _, _ = held_phase(session, lo_peak * math.sin(theta), str(index), f_if)
            p.append((transfer / peak).real)
        session.run([f"alter vlodiff dc={lo_peak:.9g}", "alter vin acmag=0",
                     "alter iinj acmag=1"])
        commands, names = ac_point(f_if, {"zt": "abs(v(outp)-v(outn))"})
        zt = session.run(commands, names)["zt"]
        session.run(["alter iinj acmag=0", "alter iout acmag=1"])
        commands, names = ac_point(f_if, {"zdd": "abs(v(outp)-v(outn))"})
        zdd = session.run(commands, names)["zdd"]
        session.run(["alter iout acmag=0", "alter vin acmag=1", f"alter vlodiff dc={HOLD_V:g}"])
    pole = held_pole(values, f_if)
    tau = held_node_tau(values, flo, f_if, pole)
    return {"p": p, "zt": zt, "zdd": zdd, "pole": pole, "node_tau": tau, "f_lo": flo,
            "f_if": f_if, "lo_gate_v": lo_peak}


def transient(deck, folder, ngspice):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.cir").write_text(deck)
    result = subprocess.run([ngspice, "-b", "run.cir", "-o", "run.log"], cwd=folder,
                            capture_output=True, text=True)
    if result.returncode != 0 or not (folder / "out.txt").is_file():
        raise CheckError(f"{folder}: ngspice exited {result.returncode} with no record")
    return folder / "out.txt"


def run(header, netlist, folder, top=TOP, ngspice="ngspice", workers=WORKERS, seeds=SEEDS,
        stop=SETTLE_S + RECORD_S):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lo_amp, flo = mixer_conditions()
    f_if = mixer_post.IF_MHZ[0] * 1e6
    probed = folder / "cells_probed.spice"
    probed.write_text(probed_netlist(Path(netlist).read_text()))
    held = held_runs(header, netlist, probed, top, folder, lo_amp, flo, f_if, ngspice)

    jobs = [("none", 1)] + [(where, seed) for where in INJECTIONS for seed in seeds]
    with ThreadPoolExecutor(max_workers=workers) as pool:
        records = dict(zip(jobs, pool.map(lambda job: transient(
            running_deck(header, probed, top, lo_amp, flo, job[0], job[1], stop),
            folder / f"{job[0]}_{job[1]}", ngspice), jobs)))

    figures = {"node_tau_ps": held["node_tau"] * 1e12, "zt_ohm": held["zt"],
               "zdd_ohm": held["zdd"], "pole_mhz": held["pole"] / 1e6}
    floor = densities(records[("none", 1)])
    bins = band(floor["frequency"])
    for where in INJECTIONS:
        ratios = []
        nominal = []
        for seed in seeds:
            found = densities(records[(where, seed)])
            if not np.array_equal(found["frequency"], floor["frequency"]):
                raise CheckError(f"the {where} record's bins differ from the floor run's")
            if "in" not in found:
                raise CheckError(f"the {where} record holds no injected current")
            expected = predicted(where, found, bins, held)
            ratios.append(float(np.sum(found["out"][bins]) / np.sum(expected)))
            figures[f"{where}_seed{seed}_db"] = 10 * math.log10(ratios[-1])
            nominal.append(float(np.mean(found["in"][bins])) / (2 * SIGMA_A ** 2 * HOLD_S))
            figures[f"{where}_floor_share_seed{seed}"] = float(np.sum(floor["out"][bins])
                                                               / np.sum(expected))
        figures[f"{where}_error_db"] = 10 * math.log10(float(np.mean(ratios)))
        figures[f"{where}_abs_error_db"] = abs(figures[f"{where}_error_db"])
        figures[f"{where}_source_realized_db"] = 10 * math.log10(float(np.mean(nominal)))
        figures[f"{where}_floor_share"] = max(figures.pop(f"{where}_floor_share_seed{seed}")
                                              for seed in seeds)
    figures["floor_share"] = max(figures[f"{where}_floor_share"] for where in INJECTIONS)
    figures["fold_factor"] = noise_post.fold_factor(held["p"], flo, held["node_tau"])
    return figures


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.noise_check",
        description="Inject a seeded white current into the running mixer at IOP and ION and at "
        "the outputs, and set the output spectrum near the IF against the noise method.",
    )

    def simulate(header, netlist, folder, args):
        try:
            return run(header, netlist, folder, top=args.top,
                       workers=int(environ.get("JOBS", WORKERS)))
        except (CheckError, ModelError, BenchError, ToneError, noise_post.NoiseError) as error:
            raise MeasurementError(str(error)) from None

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
