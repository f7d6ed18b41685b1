import re
import sys

from lemixtrim.sar_bench import RTL, BenchError, command_main, simulate

BENCH = RTL / "lemixtrim_sar_reset_tb.sv"

COUNT = re.compile(r"RESET samples=(\d+) unknown_outputs=(\d+)")


def parse_reset_log(text):
    lines = text.splitlines()
    counts = [line for line in lines if line.startswith("RESET")]
    if not counts:
        raise BenchError("no count line: the reset test did not finish")
    if len(counts) > 1:
        raise BenchError(f"{len(counts)} count lines")
    match = COUNT.fullmatch(counts[0].strip())
    if not match:
        raise BenchError(f"unreadable count: {counts[0].strip()!r}")
    if int(match.group(1)) == 0:
        raise BenchError("the reset test sampled no output")

    printed = sum(1 for line in lines if line.startswith("UNKNOWN "))
    return {"sar_unknown_outputs": max(int(match.group(2)), printed)}


def measure(folder, environ):
    return parse_reset_log(simulate(BENCH, folder, "sar_reset_tb"))


def main(argv=None, environ=None):
    return command_main("Reset test of lemixtrim_sar in Icarus: unknown outputs after reset.",
                        measure, argv, environ)


if __name__ == "__main__":
    sys.exit(main())
