import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lemixtrim.toml"
SAMPLES = 30
FULL_SCALE_MV = 31.5
FIGURES = ("code", "offset_before_mv", "offset_after_mv", "offset_after_abs_mv")
LINE = re.compile(r"^([a-z_0-9]+) = (\S+)$")


class RunError(Exception):
    pass


def read_sample(path, figures=FIGURES):
    if not path.is_file():
        raise RunError(f"{path}: no log, the sample did not run")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            values[match.group(1)] = float(match.group(2))
        except ValueError:
            raise RunError(f"{path}:{number}: not a number in {line.strip()!r}")
    missing = [name for name in figures if name not in values]
    if missing:
        raise RunError(f"{path}: no {', '.join(missing)}")
    if any(not math.isfinite(values[name]) for name in figures):
        raise RunError(f"{path}: a figure is not finite")
    return values


def summary(samples):
    """Untrimmed spread and the worst samples against the dac's nominal span."""
    if len(samples) < 2:
        raise RunError("at least two samples are needed for a spread")
    before = [values["offset_before_mv"] for values in samples.values()]
    mean = sum(before) / len(before)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in before) / (len(before) - 1))
    worst_before = max(samples, key=lambda key: abs(samples[key]["offset_before_mv"]))
    worst_after = max(samples, key=lambda key: abs(samples[key]["offset_after_mv"]))
    return {
        "untrimmed_mean_mv": mean,
        "untrimmed_sigma_mv": sigma,
        "worst_untrimmed_sample": worst_before,
        "worst_untrimmed_mv": samples[worst_before]["offset_before_mv"],
        "worst_trimmed_sample": worst_after,
        "worst_trimmed_mv": samples[worst_after]["offset_after_mv"],
        "span_in_sigmas": FULL_SCALE_MV / sigma if sigma > 0 else math.inf,
    }


def simulate(samples, out):
    command = ["signoff", "sim", CONFIG, "trim", "--corner", "tt",
               "--samples", str(samples), "--out", str(out)]
    if os.environ.get("JOBS"):
        command += ["-j", os.environ["JOBS"]]
    result = subprocess.run(command, cwd=ROOT)
    if result.returncode != 0:
        raise RunError(f"{' '.join(command)} exited {result.returncode}")
    return " ".join(command)


def sample_log(out, seed):
    return ROOT / out / "spec" / "trim" / f"tt_sample_{seed}" / "command.log"


def one(seed):
    # signoff draws sample n with seed n, so the same draw needs samples 1..n
    out = Path("build") / f"trim-seed{seed}"
    simulate(max(seed, 2), out)
    values = read_sample(sample_log(out, seed))
    print(f"sample = {seed}")
    for name in FIGURES:
        value = values[name]
        print(f"{name} = {int(value) if name == 'code' else value:g}")


def every(results):
    out = Path("build") / "trim-all"
    command = simulate(SAMPLES, out)
    samples = {seed: read_sample(sample_log(out, seed)) for seed in range(1, SAMPLES + 1)}
    figures = summary(samples)

    lines = [
        f"# written by python3 -m lemixtrim.trim_runs all, from: {command}",
        "# tt, 27 C, 1.8 V, the cells of signoff/lemixtrim.toml (the core, the bias block and the",
        "# DAC, each extracted from its layout), kit mismatch with signoff's seeds 1 to 30",
        "sample,code,offset_before_mv,offset_after_mv",
    ]
    for seed, values in samples.items():
        lines.append(f"{seed},{int(values['code'])},{values['offset_before_mv']:.4f},"
                     f"{values['offset_after_mv']:.4f}")
    lines += [f"# {name} = {value:.4g}" if isinstance(value, float) else f"# {name} = {value}"
              for name, value in figures.items()]
    Path(results).write_text("\n".join(lines) + "\n")
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


def seed_argument(text):
    if not re.fullmatch(r"[0-9]+", text) or int(text) < 1:
        raise argparse.ArgumentTypeError(f"SEED must be a whole number from 1 up, not {text!r}")
    return int(text)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lemixtrim.trim_runs")
    commands = parser.add_subparsers(dest="what", required=True)
    single = commands.add_parser("one")
    single.add_argument("--seed", type=seed_argument, required=True)
    group = commands.add_parser("all")
    group.add_argument("--results", default=str(ROOT / "results" / "trim_all.csv"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.what == "one":
            one(arguments.seed)
        else:
            every(arguments.results)
    except RunError as error:
        print(f"trim_runs: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
