import os
import sys
from pathlib import Path

from lemixtrim.devices import NetlistError, read_subcircuits
from lemixtrim.search import MeasurementError
from lemixtrim.session import SimulationError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "netlist" / "lemixtrim.spice"
FIXTURE = ROOT / "bench" / "fixture.spice"
SIGNOFF_VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
KIT_CELLS = Path("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def format_figure(value):
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def corner_vdd(environ):
    """The supply of the corner that signoff runs, in volts."""
    text = environ.get("SIGNOFF_VDD")
    if not text:
        raise MeasurementError("SIGNOFF_VDD is not set")
    try:
        return float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_VDD is {text!r}, not a number") from None


def kit_cell_library(environ):
    """The kit's sky130hd cells at transistor level."""
    root = environ.get("PDK_ROOT")
    if not root:
        raise MeasurementError("PDK_ROOT is not set, so the kit's sky130hd cells are not found")
    path = Path(root) / KIT_CELLS
    if not path.is_file():
        raise MeasurementError(f"no such file: {path}")
    return path


def macro_top(netlist):
    """The netlist that signoff hands the bench where it defines the macro, else None.

    The project's top netlist includes its blocks' schematics, so it is never read beside
    the blocks' extractions; a configuration whose benches hold the macro lists lemixtrim.
    """
    return Path(netlist) if "lemixtrim" in read_subcircuits(netlist) else None


def includes(*paths):
    """.include lines for the paths, each once, so a macro handed in the netlist is not read twice."""
    seen = []
    for path in paths:
        if path is None:
            raise NetlistError("the configuration lists no lemixtrim, so the bench has no macro")
        path = Path(path).resolve()
        if path not in seen:
            seen.append(path)
    return [f'.include "{path}"' for path in seen]


def bench_main(parser, simulate, argv=None, environ=None):
    """Run a command bench under signoff: simulate(header, netlist, folder, args) -> figures."""
    parser.description += " Runs under the sign-off tool, which sets " + \
        ", ".join(SIGNOFF_VARIABLES) + "."
    parser.add_argument("--top", type=Path,
                        help="top netlist of the macro (default: the netlist that signoff hands "
                             "the bench, where the configuration lists lemixtrim)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ

    missing = [name for name in SIGNOFF_VARIABLES if not environ.get(name)]
    if missing:
        parser.error(f"{', '.join(missing)} not set; run this under the sign-off tool")
    header = Path(environ["SIGNOFF_HEADER"])
    netlist = Path(environ["SIGNOFF_NETLIST"])
    for path in (header, netlist, args.top or TOP, FIXTURE):
        if not path.is_file():
            parser.error(f"no such file: {path}")
    if args.top is None:
        try:
            args.top = macro_top(netlist)
        except NetlistError as error:
            print(f"{parser.prog}: {error}", file=sys.stderr)
            return 1

    try:
        figures = simulate(header, netlist, environ["SIGNOFF_DIR"], args)
    except (SimulationError, MeasurementError, NetlistError) as error:
        print(f"{parser.prog}: simulation failed: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0
