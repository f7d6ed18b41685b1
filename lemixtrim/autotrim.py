import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lemixtrim.command import ROOT, TOP, bench_main, corner_vdd, includes, kit_cell_library
from lemixtrim.search import MeasurementError
from lemixtrim.session import Session, SimulationError

RTL = (ROOT / "rtl" / "lemixtrim_sar.sv", ROOT / "bench" / "sar_cosim.sv")
FIXTURE = ROOT / "bench" / "autotrim_fixture.spice"
CELLS = ("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__clkbuf_1")

BITS = 6
PERIOD_S = 20e-9
FIRST_EDGE_S = 5e-9
CLOCKS = 43

# edges of the decisions: a trial code is set on edge 3 + 3k (pass a) or 24 + 3k (pass b), its
# strobe rises 2.5 clocks later, and comp is registered on the next decision's edge
PASS_EDGES = ((3, 6, 9, 12, 15, 18), (24, 27, 30, 33, 36, 39))
STROBE_CLOCKS = 2.5

# the calibration ends on the 43rd edge, at 845 ns; 15 ns later the outputs have settled from
# the last code and from the comparator turning off, and 10 ns hold 24 lo periods. against the
# trim bench's 10 ps, a 20 ps step gave both tt samples the same codes in both passes and moved
# their offsets by 8 and 7 uV, for 11 % less cpu time (doc/ci_time.md)
END_S = FIRST_EDGE_S + (CLOCKS - 1) * PERIOD_S
WINDOW = (END_S + 15e-9, END_S + 25e-9)
TRAN = f"tran 20p {WINDOW[1] * 1e9:g}n 0 20p"

# a run simulates some 0.87 us of the running mixer, many minutes of one core, with no output
# from ngspice until it ends
RUN_TIMEOUT_S = 3 * 3600


class BenchError(Exception):
    pass


def kit_cells(library, names=CELLS):
    """The named subcircuits of the kit's standard-cell netlist, as written there."""
    text = Path(library).read_text()
    found = []
    for name in names:
        match = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends\b.*?$", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise BenchError(f"{library}: no subcircuit {name}")
        found.append(match[0])
    return "\n\n".join(found) + "\n"


def compile_controller(folder, sources=RTL, iverilog="iverilog"):
    if shutil.which(iverilog) is None:
        raise BenchError(f"{iverilog} is not on the path")
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"no such file: {source}")
    target = Path(folder) / "lemixtrim_sar_cosim"
    result = subprocess.run([iverilog, "-g2012", "-s", "lemixtrim_sar_cosim", "-o", str(target),
                             *map(str, sources)], capture_output=True, text=True)
    if result.returncode != 0 or not target.is_file():
        raise BenchError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return target


def build_deck(header, netlist, top, cells, controller, fixture=FIXTURE):
    lines = [
        "lemixtrim on-chip trim",
        *includes(header, netlist, top, cells),
        ".param lo_amp=0.3 flo=2.4g",
        f'.model ctl d_cosim simulation="ivlng" sim_args=["{Path(controller).resolve()}"]',
        f'.include "{Path(fixture).resolve()}"',
        ".end",
    ]
    return "\n".join(lines) + "\n"


def level(value, vdd, name):
    if 0.1 * vdd < value < 0.9 * vdd:
        raise MeasurementError(f"{name} sits at {value:.3g} V, between the levels")
    return int(value > vdd / 2)


def pin_code(values, vdd, prefix, bits=BITS):
    return sum(level(values[f"{prefix}{bit}"], vdd, f"{prefix}{bit}") << bit for bit in range(bits))


def pass_codes(values, vdd, bits=BITS):
    """Each pass's result from its trials and decisions as the pins carried them.

    Pass a keeps a trial bit where comp is high, pass b, through the exchanged inputs, where it
    is low. Each trial must carry the bits kept so far and its own bit, as the search sets them.
    """
    results = []
    for number, edges in enumerate(PASS_EDGES):
        code = 0
        for index, edge in enumerate(edges):
            bit = bits - 1 - index
            trial = pin_code(values, vdd, f"trial{edge}_")
            if trial != code | 1 << bit:
                raise MeasurementError(f"pass {'ab'[number]} tried code {trial} at edge {edge}, "
                                       f"where {code | 1 << bit} was due")
            decision = level(values[f"comp{edge}"], vdd, f"comp at edge {edge + 3}")
            if decision != number:
                code |= 1 << bit
        results.append(code)
    return results


def result_figures(values, vdd, bits=BITS):
    """Code, clock count, the passes' codes and the offset from the run's measured values."""
    code = pin_code(values, vdd, "bit", bits)
    code_a, code_b = pass_codes(values, vdd, bits)
    if code != (code_a + code_b + 1) >> 1:
        raise MeasurementError(f"final code {code} is not the average of {code_a} and {code_b}")
    span = values["t_done"] - values["t_cen"]
    clocks = span / PERIOD_S + 1
    if abs(clocks - round(clocks)) > 0.1:
        raise MeasurementError(f"cen to done spans {span * 1e9:.3f} ns, not whole clocks")
    return {
        "code": code,
        "code_a": code_a,
        "code_b": code_b,
        "clocks": int(round(clocks)),
        "offset_after_mv": values["offset_mv"],
        "offset_after_abs_mv": abs(values["offset_mv"]),
    }


def run(header, netlist, folder, vdd, library, top=TOP, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cells = folder / "kit_cells.spice"
    cells.write_text(kit_cells(library))
    controller = compile_controller(folder)

    deck = folder / "autotrim.cir"
    deck.write_text(build_deck(header, netlist, top, cells, controller))
    half = vdd / 2
    commands = [
        "save v(outp) v(outn) v(cen) v(done) v(comp) "
        + " ".join(f"v(trim{bit})" for bit in range(BITS)),
        TRAN,
        "let offset_wave = (v(outp)-v(outn))*1000",
        f"meas tran offset_mv avg offset_wave from={WINDOW[0]:.4g} to={WINDOW[1]:.4g}",
        f"meas tran t_cen when v(cen)={half:.6g} rise=1",
        f"meas tran t_done when v(done)={half:.6g} rise=1",
        *(f"meas tran bit{bit} find v(trim{bit}) at={WINDOW[0]:.4g}" for bit in range(BITS)),
    ]
    names = ["offset_mv", "t_cen", "t_done", *(f"bit{bit}" for bit in range(BITS))]

    # each trial's code at its strobe, and comp just before the edge that registers it
    for edge in (edge for edges in PASS_EDGES for edge in edges):
        strobe = FIRST_EDGE_S + (edge + STROBE_CLOCKS) * PERIOD_S
        for bit in range(BITS):
            commands.append(f"meas tran trial{edge}_{bit} find v(trim{bit}) at={strobe:.6g}")
            names.append(f"trial{edge}_{bit}")
        commands.append(f"meas tran comp{edge} find v(comp) at={strobe + 0.4 * PERIOD_S:.6g}")
        names.append(f"comp{edge}")

        # the output over the lo period before the strobe, for the log only
        commands.append(f"meas tran seen{edge}_mv avg offset_wave from={strobe - 1 / 2.4e9:.6g} "
                        f"to={strobe:.6g}")
    with Session(deck, ngspice, log=folder / "autotrim.log", timeout=RUN_TIMEOUT_S) as session:
        values = session.run(commands, names)
    return result_figures(values, vdd)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.autotrim",
        description="One on-chip trim of one mismatch sample: the macro on transistors and the "
        "trim controller's RTL in d_cosim under Icarus.",
    )

    def simulate(header, netlist, folder, args):
        try:
            return run(header, netlist, folder, corner_vdd(environ), kit_cell_library(environ),
                       top=args.top)
        except BenchError as error:
            raise MeasurementError(str(error)) from None

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
