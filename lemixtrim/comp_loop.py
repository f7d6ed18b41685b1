import argparse
import os
import sys
from pathlib import Path

from lemixtrim.command import TOP, bench_main, corner_vdd, includes
from lemixtrim.devices import flat_macro, inner
from lemixtrim.search import MeasurementError
from lemixtrim.session import Session

BITS = 6
PERIOD_S = 20e-9
LO_PERIOD_S = 1 / 2.4e9
EDGE_S = 100e-12

# the controller's timeline, one clock a period: the first strobe comes 5.5 clocks after cen
# rises (an idle decision and 2.5 clocks), a trial's strobe 2.5 clocks after its code, and the
# first strobe after the exchange 5.5 clocks after it
FIRST_STROBE_S = 5.5 * PERIOD_S
STROBE_S = 2.5 * PERIOD_S

# events: cen rises, a 16 lsb step, a 32 lsb jump with the exchange, cen falls
CEN_ON_S = 20e-9
STEP_S = 140e-9
JUMP_S = 300e-9
CEN_OFF_S = 510e-9
END_S = 535e-9
CODES = ((0.0, 32), (STEP_S, 48), (JUMP_S, 16))
WINDOW_S = 10e-9

# the lo's ripple at the latch, over 2 ns of a settled code: some five lo periods
RIPPLE_SPAN_S = 2e-9


def pwl(events, vdd):
    """A pwl of levels 0 or vdd with 100 ps edges, starting at the first event's level."""
    time0, level0 = events[0]
    points = [(0.0, level0 * vdd)]
    for time, level in events[1:]:
        points += [(time, points[-1][1]), (time + EDGE_S, level * vdd)]
    return "pwl(" + " ".join(f"{t:.4g} {v:.4g}" for t, v in points) + ")"


def fixture(vdd):
    lines = [
        "xdut vdd 0 rfp rfn lop lon outp outn vcmo iref trim5 trim4 trim3 trim2 trim1 trim0",
        "+ clk cen swap comp lemixtrim",
        "vsupply vdd 0 {vdd}",
        "iref vdd iref 10u",
        "vlop lop_s 0 dc 0 sin(0 {lo_amp} {flo})",
        "vlon lon_s 0 dc 0 sin(0 {-lo_amp} {flo})",
        "rlop lop_s lop 50",
        "rlon lon_s lon 50",
        "rrfp rfp 0 50",
        "rrfn rfn 0 50",
        "cloadp outp 0 0.5p",
        "cloadn outn 0 0.5p",
        "ccomp comp 0 5f",
    ]
    for bit in range(BITS):
        events = [(time, code >> bit & 1) for time, code in CODES]
        lines += [f"vtrim{bit} trim{bit}_s 0 {pwl(events, vdd)}", f"rtrim{bit} trim{bit}_s trim{bit} 1k"]
    lines += [
        f"vcen cen_s 0 {pwl([(0.0, 0), (CEN_ON_S, 1), (CEN_OFF_S, 0)], vdd)}",
        f"vswap swap_s 0 {pwl([(0.0, 0), (JUMP_S, 1)], vdd)}",
        "vclk clk_s 0 0",
        "rcen cen_s cen 1k",
        "rswap swap_s swap 1k",
        "rclk clk_s clk 1k",
    ]
    return lines


def build_deck(header, netlist, top, vdd):
    lines = [
        "lemixtrim comparator in the running macro",
        *includes(header, netlist, top),
        ".param lo_amp=0.3 flo=2.4g",
        *fixture(vdd),
        ".end",
    ]
    return "\n".join(lines) + "\n"


def average(name, expression, end, span=WINDOW_S):
    return f"meas tran {name} avg {expression} from={end - span:.6g} to={end:.6g}"


def figures_from(values, step_lsb=16, jump_lsb=32):
    """Settling at each strobe and the steps at cen's edges, in lsb of the dac."""
    output_lsb = (values["out_32"] - values["out_48"]) / step_lsb
    latch_lsb = (values["latch_48"] - values["latch_32"]) / step_lsb
    if not output_lsb > 0:
        raise MeasurementError(f"the dac step at the outputs reads {output_lsb:.4g} V, so a "
                               "higher code does not lower the offset")
    if latch_lsb == 0:
        raise MeasurementError("the 16 lsb step does not reach the latch's inputs")
    gain = abs(latch_lsb / output_lsb)
    return {
        "lsb_mv": output_lsb * 1000,
        "latch_gain": gain,
        "lo_ripple_latch_uv": values["ripple_pp"] / 2 * 1e6,
        "lo_ripple_input_uv": values["ripple_pp"] / 2 / gain * 1e6,
        "settle_step_lsb": abs(values["latch_step"] - values["latch_48"]) / abs(latch_lsb),
        "settle_jump_lsb": abs(values["latch_jump"] - values["latch_16"]) / abs(latch_lsb),
        "cen_on_step_lsb": abs(values["out_on"] - values["out_off"]) / output_lsb,
        "cen_off_step_lsb": abs(values["out_after"] - values["out_16"]) / output_lsb,
    }


def run(header, netlist, folder, vdd, top=TOP, ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "comp_loop.cir"
    deck.write_text(build_deck(header, netlist, top, vdd))

    # the latch sees the low-pass outputs; one lo period of averaging at a strobe
    flat = flat_macro(top)
    op, on = inner("xdut.xcomp.op", flat), inner("xdut.xcomp.on", flat)
    out = "offset_wave"
    latch = "latch_wave"
    strobe_step = STEP_S + STROBE_S
    strobe_jump = JUMP_S + FIRST_STROBE_S
    commands = [
        f"save v(outp) v(outn) v({op}) v({on})",
        f"tran 10p {END_S * 1e9:g}n 0 10p",
        f"let {out} = v(outp)-v(outn)",
        f"let {latch} = v({op})-v({on})",
        average("out_off", out, CEN_ON_S),
        average("out_on", out, CEN_ON_S + FIRST_STROBE_S + WINDOW_S / 2),
        average("out_32", out, STEP_S),
        average("out_48", out, JUMP_S),
        average("out_16", out, CEN_OFF_S),
        average("out_after", out, CEN_OFF_S + 25e-9),
        average("latch_32", latch, STEP_S),
        average("latch_48", latch, JUMP_S),
        average("latch_16", latch, CEN_OFF_S),
        average("latch_step", latch, strobe_step, LO_PERIOD_S),
        average("latch_jump", latch, strobe_jump, LO_PERIOD_S),
        f"meas tran ripple_pp pp {latch} from={STEP_S - RIPPLE_SPAN_S:.6g} to={STEP_S:.6g}",
    ]
    names = ["out_off", "out_on", "out_32", "out_48", "out_16", "out_after", "latch_32",
             "latch_48", "latch_16", "latch_step", "latch_jump", "ripple_pp"]
    with Session(deck, ngspice, log=folder / "comp_loop.log", timeout=7200) as session:
        values = session.run(commands, names)
    return figures_from(values)


def main(argv=None, environ=None):
    environ = os.environ if environ is None else environ
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.comp_loop",
        description="The comparator in the running macro: settling at the strobe after a 16 LSB "
        "step and a 32 LSB jump, and the output's steps when CEN rises and falls.",
    )

    def simulate(header, netlist, folder, args):
        return run(header, netlist, folder, corner_vdd(environ), top=args.top)

    return bench_main(parser, simulate, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
