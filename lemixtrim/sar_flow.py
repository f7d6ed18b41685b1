import math
import re
import shutil
import sys
from pathlib import Path

from lemixtrim.command import ROOT
from lemixtrim.sar_bench import DESIGN, BenchError, command_main, run_tool

FLOW = ROOT / "flow"
PLATFORM = "sky130hd"
DESIGN_NAME = "lemixtrim_sar"
CORNERS = ("slow", "fast")
CORES = 2

VIOLATIONS = re.compile(r"Number of violations = (\d+)")
PRINTED = re.compile(r"(\w+): (.*)")
SLACK = re.compile(r"worst slack (max|min) (\S+)")


def parse_drc(report, route_log):
    """Violations left after detailed routing: the router's last count or its report's entries."""
    counts = VIOLATIONS.findall(route_log)
    if not counts:
        raise BenchError("the detailed router's log has no violation count")
    entries = sum(1 for line in report.splitlines() if line.strip().startswith("violation type:"))
    return max(int(counts[-1]), entries)


def parse_slack(text):
    """Worst setup and hold slack in ns from one OpenSTA session."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise BenchError(f"two worst {kind} slack lines")
        try:
            found[kind] = float(value)
        except ValueError:
            raise BenchError(f"worst {kind} slack is not a number: {value!r}")
        if not math.isfinite(found[kind]):
            raise BenchError(f"worst {kind} slack is {value}: no constrained path")
    missing = [kind for kind in ("max", "min") if kind not in found]
    if missing:
        raise BenchError(f"no worst {' or '.join(missing)} slack line")
    if re.search(r"^\[ERROR", text, re.MULTILINE):
        raise BenchError("OpenSTA reported an error")
    return found["max"], found["min"]


def parse_printed(text, name):
    """A variable's value from the flow's print-NAME target."""
    for line in text.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match and match.group(1) == name:
            return match.group(2).split()
    raise BenchError(f"the flow printed no {name}")


def sta_script(liberty, results):
    lines = [f"read_liberty {path}" for path in liberty]
    lines += [
        f"read_db {results / '6_final.odb'}",
        f"read_sdc {results / '6_final.sdc'}",
        f"read_spef {results / '6_final.spef'}",
        "set_propagated_clock [all_clocks]",
        "report_worst_slack -max -digits 4",
        "report_worst_slack -min -digits 4",
    ]
    return "\n".join(lines) + "\n"


def copy_setup(folder):
    """flow/ and the RTL side by side in the run folder, as config.mk expects them."""
    setup = folder / "setup"
    if setup.exists():
        shutil.rmtree(setup)
    shutil.copytree(FLOW, setup / "flow")
    (setup / "rtl").mkdir()
    shutil.copy2(DESIGN, setup / "rtl")
    return setup / "flow" / "config.mk"


def flow_environment(environ):
    missing = [name for name in ("FLOW_HOME", "PDK_ROOT") if not environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set")
    makefile = Path(environ["FLOW_HOME"]) / "Makefile"
    if not makefile.is_file():
        raise BenchError(f"no such file: {makefile}")
    # run under make -j, the flow's make inherited the jobserver and ran its floorplan steps out
    # of order, so it starts as a make of its own
    flow_environ = {name: value for name, value in environ.items()
                    if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
    flow_environ["NUM_CORES"] = str(CORES)
    return makefile, flow_environ


# one run took 100 s here (2 min 15 s of cpu on two cores), a minute of it in routing
def measure(folder, environ):
    makefile, flow_environ = flow_environment(environ)
    config = copy_setup(folder)
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", f"WORK_HOME={work}"]

    run_tool(make + ["finish"], folder, "flow.log", flow_environ)

    results = work / "results" / PLATFORM / DESIGN_NAME / "base"
    reports = work / "reports" / PLATFORM / DESIGN_NAME / "base"
    logs = work / "logs" / PLATFORM / DESIGN_NAME / "base"
    needed = [reports / "5_route_drc.rpt", logs / "5_2_route.log"]
    needed += [results / f"6_final.{suffix}" for suffix in ("odb", "sdc", "spef")]
    for path in needed:
        if not path.is_file():
            raise BenchError(f"the flow left no {path}")

    figures = {"flow_drc_violations": parse_drc(needed[0].read_text(), needed[1].read_text())}

    # one session a corner, with that corner's liberty alone
    for corner in CORNERS:
        name = f"{corner.upper()}_LIB_FILES"
        printed = run_tool(make + [f"print-{name}"], folder, f"print_{corner}.log", flow_environ)
        liberty = parse_printed(printed, name)
        script = folder / f"sta_{corner}.tcl"
        script.write_text(sta_script(liberty, results))
        text = run_tool(["openroad", "-no_init", "-no_splash", "-exit", str(script)], folder,
                        f"sta_{corner}.log", flow_environ)
        setup, hold = parse_slack(text)
        figures[f"flow_setup_slack_{corner}_ns"] = setup
        figures[f"flow_hold_slack_{corner}_ns"] = hold
    return figures


def main(argv=None, environ=None):
    return command_main("The stock OpenROAD flow on lemixtrim_sar (sky130hd), with its routed DRC "
                        "count and the worst slack at the slow and fast corners.", measure, argv,
                        environ)


if __name__ == "__main__":
    sys.exit(main())
