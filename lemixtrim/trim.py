import argparse
import os
import sys
from pathlib import Path

from lemixtrim.probes import MARGINS, SAVES
from lemixtrim.search import MeasurementError, trim
from lemixtrim.session import Session, SimulationError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "lemixtrim.spice"
FIXTURE = ROOT / "bench" / "fixture.spice"

BITS = 6
TRIM_VDD = 1.8
TRIM_TEMP = 27
DRIFT_POINTS = ((1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85))

# 5 ps steps put about 80 points in each lo period, the first 10 ns settle the
# output poles, and 10 to 20 ns holds exactly 24 periods of the 2.4 GHz lo
TRAN = "tran 2p 20n 0 5p"
WINDOW = "from=10n to=20n"

SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")


def point_name(vdd, temp):
    supply = f"{vdd:.2f}".replace(".", "v")
    sign = "m" if temp < 0 else ""
    return f"{supply}_{sign}{abs(temp):g}"


def build_deck(header, netlist, top=TOP, fixture=FIXTURE, vdd=TRIM_VDD, bits=BITS):
    midscale = " ".join(f"bit{k}={int(k == bits - 1)}" for k in reversed(range(bits)))
    includes = [Path(path).resolve() for path in (header, netlist, top)]
    lines = [
        "lemixtrim trim",
        *(f'.include "{path}"' for path in includes),
        f".param vdd={vdd:g} rf_amp=0 lo_amp=0.3 flo=2.4g {midscale}",
        f'.include "{Path(fixture).resolve()}"',
        ".end",
    ]
    return "\n".join(lines) + "\n"


class Bench:
    def __init__(self, session, bits=BITS):
        self.session = session
        self.bits = bits
        self.vdd = None

    # option temp reaches the models at the next analysis with no reset; it
    # matched a run with the same .temp in the deck
    def set_point(self, vdd, temp):
        self.session.run([f"option temp={temp:g}", f"alter vsupply dc={vdd:g}"])
        self.vdd = vdd

    def measure(self, code, probes=None, point=None):
        if self.vdd is None:
            raise SimulationError("no supply and temperature set before the measurement")
        if not 0 <= code < 1 << self.bits:
            raise ValueError(f"code {code} is outside 0..{(1 << self.bits) - 1}")

        # trim pins
        commands = [
            f"alter vtrim{k} dc={self.vdd if code >> k & 1 else 0:g}"
            for k in reversed(range(self.bits))
        ]

        # old plots go to keep memory flat. a failed meas prints no value in this
        # batch, so its stale vector is never read
        commands += [
            "destroy all",
            TRAN,
            "let offset_wave = (v(outp)-v(outn))*1000",
            f"meas tran offset_mv avg offset_wave {WINDOW}",
        ]
        names = ["offset_mv"]

        # margin probes
        for name, expression in (probes or {}).items():
            label = f"{name}_{point}"
            commands += [
                f"let {label}_wave = {expression}",
                f"meas tran {label} min {label}_wave {WINDOW}",
            ]
            names.append(label)

        return self.session.run(commands, names)


def run(header, netlist, folder, top=TOP, fixture=FIXTURE, drift=False, margins=None,
        ngspice="ngspice", saves=None):
    margins = MARGINS if margins is None else margins
    saves = SAVES if saves is None and margins is MARGINS else (saves or [])
    for name in margins:
        if not name.isidentifier():
            raise ValueError(f"margin name {name!r} is not usable as an ngspice vector name")

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = "drift" if drift else "trim"
    deck = folder / f"{stem}.cir"
    deck.write_text(build_deck(header, netlist, top, fixture))

    with Session(deck, ngspice, log=folder / f"{stem}.log") as session:
        bench = Bench(session)

        # trim at 27 c and 1.8 v
        bench.set_point(TRIM_VDD, TRIM_TEMP)
        result = trim(lambda code: bench.measure(code)["offset_mv"], BITS)
        figures = {
            "code": result.code,
            "offset_before_mv": result.offset_before_mv,
            "offset_after_mv": result.offset_after_mv,
        }
        if not drift:
            figures["offset_after_abs_mv"] = result.offset_after_abs_mv
            return figures

        # corners of supply and temperature, code held
        if drift and saves:
            session.run(["save all " + " ".join(saves)])
        offsets = []
        lowest = {}
        for vdd, temp in DRIFT_POINTS:
            point = point_name(vdd, temp)
            bench.set_point(vdd, temp)
            values = bench.measure(result.code, margins, point)
            figures[f"offset_{point}_mv"] = values["offset_mv"]
            offsets.append(values["offset_mv"])
            for name in margins:
                value = values[f"{name}_{point}"]
                lowest[name] = min(lowest.get(name, value), value)

        figures["offset_worst_abs_mv"] = max(abs(offset) for offset in offsets)
        for name in margins:
            figures[f"{name}_min_v"] = lowest[name]
        if margins:
            figures["margin_min_v"] = min(lowest.values())
        return figures


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.trim",
        description="Trim the offset DAC of one mismatch sample in ngspice. "
        "Runs under the sign-off tool, which sets "
        + ", ".join(SIGNOFF_VARIABLES) + ".",
    )
    parser.add_argument("--drift", action="store_true",
                        help="after the trim, hold the code and measure the offset at "
                        "1.62 and 1.98 V, -40 and 85 C")
    parser.add_argument("--top", type=Path, default=TOP,
                        help="top netlist of the macro (default: netlist/lemixtrim.spice)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    missing = [name for name in SIGNOFF_VARIABLES if not environ.get(name)]
    if missing:
        parser.error(f"{', '.join(missing)} not set; run this under the sign-off tool")
    header = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, args.top, FIXTURE):
        if not path.is_file():
            parser.error(f"no such file: {path}")

    try:
        figures = run(header, netlist, environ["SIGNOFF_DIR"], top=args.top, drift=args.drift)
    except (SimulationError, MeasurementError) as error:
        print(f"lemixtrim.trim: simulation failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
