import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from lemixtrim.command import ROOT, format_figure

RTL = ROOT / "rtl"
DESIGN = RTL / "lemixtrim_sar.sv"
BENCH = RTL / "lemixtrim_sar_tb.sv"

SUMMARY = re.compile(r"SUMMARY cases=(\d+) failures=(\d+) worst_residual_lsb=(\d+\.\d+) "
                     r"bound_lsb=(\d+\.\d+)")


class BenchError(Exception):
    pass


def parse_bench_log(text):
    """Cases, failures and the worst residual from the bench's summary and failure lines."""
    lines = text.splitlines()
    summaries = [line for line in lines if line.startswith("SUMMARY")]
    if not summaries:
        raise BenchError("no summary line: the bench did not finish")
    if len(summaries) > 1:
        raise BenchError(f"{len(summaries)} summary lines")
    match = SUMMARY.fullmatch(summaries[0].strip())
    if not match:
        raise BenchError(f"unreadable summary: {summaries[0].strip()!r}")

    cases = int(match.group(1))
    if cases == 0:
        raise BenchError("the bench ran no case")

    # a failure printed but not counted still counts
    printed = sum(1 for line in lines if line.startswith("FAIL "))
    return {
        "sar_cases": cases,
        "sar_failures": max(int(match.group(2)), printed),
        "sar_worst_residual_lsb": float(match.group(3)),
    }


def run_tool(command, folder, log_name, environ=None):
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not on PATH")
    log = Path(folder) / log_name
    with log.open("w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL, env=environ)
    if result.returncode != 0:
        raise BenchError(f"{command[0]} exited with {result.returncode}, see {log}")
    return log.read_text()


def simulate(bench, folder, name):
    """Compile the controller with one bench in Icarus and run it; returns the log."""
    for path in (DESIGN, bench):
        if not path.is_file():
            raise BenchError(f"no such file: {path}")
    image = Path(folder) / name
    run_tool(["iverilog", "-g2012", "-o", str(image), str(DESIGN), str(bench)], folder,
             f"{name}_compile.log")
    return run_tool(["vvp", "-n", str(image)], folder, f"{name}.log")


def run_folder(parser, args, environ):
    folder = args.out or environ.get("SIGNOFF_DIR")
    if not folder:
        parser.error("give --out or run this under the sign-off tool, which sets SIGNOFF_DIR")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def command_main(description, measure, argv=None, environ=None):
    """Parse --out, run measure(folder) -> figures, and print them as name = value."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--out", type=Path,
                        help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    environ = os.environ if environ is None else environ
    folder = run_folder(parser, args, environ)

    try:
        figures = measure(folder, environ)
    except BenchError as error:
        print(f"{parser.prog}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {format_figure(value)}")
    return 0


def measure(folder, environ):
    return parse_bench_log(simulate(BENCH, folder, "sar_tb"))


def main(argv=None, environ=None):
    return command_main("Self-checking bench of lemixtrim_sar in Icarus.", measure, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
