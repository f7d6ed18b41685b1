import argparse
import sys
from pathlib import Path

from lemixtrim import margins
from lemixtrim.command import FIXTURE, TOP, bench_main, includes
from lemixtrim.devices import macro_devices
from lemixtrim.search import trim
from lemixtrim.session import Session, SimulationError

BITS = 6
TRIM_VDD = 1.8
TRIM_TEMP = 27
DRIFT_POINTS = ((1.62, -40), (1.62, 85), (1.98, -40), (1.98, 85))

# 20 ps steps put about 20 points in each lo period, the first 10 ns settle the
# output poles, and 10 to 20 ns holds exactly 24 periods of the 2.4 GHz lo. Against
# 10 ps, 3 samples and the nominal devices at each corner moved no offset by more
# than 8.9 uV and no code, at about two thirds of the time (doc/ci_time.md)
TRAN = "tran 2p 20n 0 20p"
WINDOW = "from=10n to=20n"

def point_name(vdd, temp):
    supply = f"{vdd:.2f}".replace(".", "v")
    sign = "m" if temp < 0 else ""
    return f"{supply}_{sign}{abs(temp):g}"


def midscale(bits=BITS):
    return " ".join(f"bit{k}={int(k == bits - 1)}" for k in reversed(range(bits)))


def build_deck(header, netlist, top=TOP, fixture=FIXTURE, vdd=TRIM_VDD, bits=BITS,
               title="lemixtrim trim", rf_amp=0):
    """The macro in the bench fixture; vdd=None leaves the supply to the header."""
    supply = "" if vdd is None else f"vdd={vdd:g} "
    lines = [
        title,
        *includes(header, netlist, top),
        f".param {supply}rf_amp={rf_amp:g} lo_amp=0.3 flo=2.4g {midscale(bits)}",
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
        """Offset at a code, and each probe's min or avg over the window as <name>_<point>."""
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

        for name, (function, expression) in (probes or {}).items():
            label = f"{name}_{point}"
            commands += [
                f"let {label}_wave = {expression}",
                f"meas tran {label} {function} {label}_wave {WINDOW}",
            ]
            names.append(label)

        return self.session.run(commands, names)


def run(header, netlist, folder, top=TOP, fixture=FIXTURE, drift=False, devices=None,
        ngspice="ngspice"):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    stem = "drift" if drift else "trim"
    deck = folder / f"{stem}.cir"
    deck.write_text(build_deck(header, netlist, top, fixture))
    if drift and devices is None:
        devices = macro_devices(netlist, top)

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
        probes = {name: ("min", expression) for name, expression in margins.probes(devices).items()}
        if devices:
            feed = margins.replica(devices)
            session.run(["save all " + " ".join(margins.saves(devices)
                                                + [finger.parameter("id") for finger in feed])])
            probes["replica_ua"] = ("avg", margins.current(feed, 1e6))
        offsets = []
        lowest = {}
        replica_ua = []
        for vdd, temp in DRIFT_POINTS:
            point = point_name(vdd, temp)
            bench.set_point(vdd, temp)
            values = bench.measure(result.code, probes, point)
            figures[f"offset_{point}_mv"] = values["offset_mv"]
            offsets.append(values["offset_mv"])
            for name in probes:
                value = values[f"{name}_{point}"]
                if name == "replica_ua":
                    replica_ua.append(value)
                else:
                    lowest[name] = min(lowest.get(name, value), value)

        figures["offset_worst_abs_mv"] = max(abs(offset) for offset in offsets)
        if devices:
            figures.update(margins.judged(devices, lowest))
            # an unsaved device parameter reads as zero in a transient, never as an error
            if min(replica_ua) <= 0:
                raise SimulationError(f"replica current read as {min(replica_ua)} uA")
            figures["replica_min_ua"] = min(replica_ua)
            figures["replica_max_ua"] = max(replica_ua)
        return figures


def main(argv=None, environ=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m lemixtrim.trim",
        description="Trim the offset DAC of one mismatch sample in ngspice.",
    )
    parser.add_argument("--drift", action="store_true",
                        help="after the trim, hold the code and measure the offset at "
                        "1.62 and 1.98 V, -40 and 85 C")
    return bench_main(parser, lambda header, netlist, folder, args: run(
        header, netlist, folder, top=args.top, drift=args.drift), argv, environ)


if __name__ == "__main__":
    sys.exit(main())
