import argparse
import os
import statistics
import subprocess
import sys
from pathlib import Path

from lemixtrim.trim_runs import ROOT, RunError, read_sample

CONFIG = "signoff/autotrim.toml"
SAMPLES = 30
LIMIT_MV = 2.0
CLOCKS = 43
FIGURES = ("code", "clocks", "offset_after_mv")


def sample_log(out, seed):
    return ROOT / out / "spec" / "autotrim" / f"tt_sample_{seed}" / "command.log"


def simulate(samples, out):
    command = ["signoff", "sim", CONFIG, "autotrim", "--corner", "tt",
               "--samples", str(samples), "--out", str(out)]
    if os.environ.get("JOBS"):
        command += ["-j", os.environ["JOBS"]]

    # a failed sample is recorded below, so the tool's own exit status is not the verdict
    subprocess.run(command, cwd=ROOT)
    return " ".join(command)


def outcome(out, seed):
    """A sample's figures, or the reason that it has none."""
    try:
        return read_sample(sample_log(out, seed), FIGURES), None
    except RunError as error:
        return None, str(error)


def summary(results):
    """Worst and median offset of the samples that ran, with the count of each kind of miss."""
    ran = [values for values, _ in results.values() if values]
    if not ran:
        raise RunError("no sample gave a result")
    offsets = [values["offset_after_mv"] for values in ran]
    worst = max(offsets, key=abs)
    return {
        "samples": len(results),
        "failed_runs": len(results) - len(ran),
        "over_limit": sum(abs(value) > LIMIT_MV for value in offsets),
        "wrong_clock_count": sum(values["clocks"] != CLOCKS for values in ran),
        "worst_mv": worst,
        "median_abs_mv": statistics.median(abs(value) for value in offsets),
    }


def every(results_path, samples=SAMPLES):
    out = Path("build") / "autotrim-all"
    command = simulate(samples, out)
    results = {seed: outcome(out, seed) for seed in range(1, samples + 1)}
    figures = summary(results)

    lines = [
        f"# written by python3 -m lemixtrim.autotrim_runs, from: {command}",
        "# tt, 27 C, 1.8 V, the cells of signoff/autotrim.toml (core, bias block and DAC extracted,",
        "# the comparator from its schematic), kit mismatch with signoff's seeds 1 to 30",
        "sample,code,clocks,offset_after_mv,failure",
    ]
    for seed, (values, failure) in results.items():
        if values:
            lines.append(f"{seed},{int(values['code'])},{int(values['clocks'])},"
                         f"{values['offset_after_mv']:.4f},")
        else:
            lines.append(f"{seed},,,,{failure.replace(',', ';')}")
    lines += [f"# {name} = {value:.4g}" if isinstance(value, float) else f"# {name} = {value}"
              for name, value in figures.items()]
    Path(results_path).write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lemixtrim.autotrim_runs",
                                     description="30 on-chip trims at tt, each result recorded.")
    parser.add_argument("--results", default=str(ROOT / "results" / "autotrim_all.csv"))
    arguments = parser.parse_args(argv)
    try:
        every(arguments.results)
    except RunError as error:
        print(f"autotrim_runs: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
