import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

from lemixtrim import devices

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/lemixtrim.toml"
CORE_CONFIG = "signoff/core.toml"
TOP_NETLIST = "netlist/lemixtrim.spice"
MIXER_DECK = "bench/mixer.sp"
FIXTURE = "bench/fixture.spice"
TRIM_ALL = "results/trim_all.csv"
AUTOTRIM_CONFIG = "signoff/autotrim.toml"
AUTOTRIM_COMMAND = "signoff run signoff/autotrim.toml"
AUTOTRIM_ALL = "results/autotrim_all.csv"
AUTOTRIM_FIGURES = ("code", "code_a", "code_b", "clocks", "offset_after_mv")
LAYOUT_PICTURE = "doc/layout_core.png"

# the drawn blocks besides the core: configuration, picture and what is drawn in it
BLOCKS = {
    "lemixtrim_bias": ("signoff/bias.toml", "doc/layout_bias.png",
                       "the PMOS mirror interdigitated in one n-well, the NMOS reference, "
                       "feed and DAC reference diodes in a p-tap ring, the straight resistor "
                       "segments and the MIM capacitors, with the four Cc along the edge that "
                       "faces the core"),
    "lemixtrim_dac": ("signoff/dac.toml", "doc/layout_dac.png",
                      "the 63 unit sinks and one spare in an array with a dummy ring, each bit "
                      "placed symmetrically about the array's centre, and the steering pairs with "
                      "their inverters in one row beside it"),
}

EXTRACTED_COMMAND = "signoff run signoff/lemixtrim.toml"
SCHEMATIC_COMMAND = ("signoff sim signoff/lemixtrim.toml mixer op trim drift noise dac model"
                     " --schematic --out build/schematic")
SCHEMATIC_RECORD = "results/schematic.csv"
RECORD_HEADER = ["kind", "bench", "where", "name", "value", "unit"]
CORE_COMMAND = "signoff run signoff/core.toml"
TYPICAL = "tt"

MODEL_FIGURES = ("cg_db", "cg_transient_db", "cg_error_db", "iip2_dbm", "iip2_median_dbm",
                 "offset_sigma_mv", "offset_untrimmed_worst_mv", "offset_trimmed_worst_mv",
                 "gm_rl", "eta", "k_in", "lo_gate_v", "pole_mhz", "rl_kohm", "dac_step_mv",
                 "nf_dsb_db", "cg_quasi_static_db", "node_tau_ps", "node_factor_db")
TRIM_FIGURES = ("code", "offset_before_mv", "offset_after_mv", "offset_after_abs_mv")
DRIFT_POINT = re.compile(r"^offset_([0-9]+)v([0-9]+)_(m?)([0-9]+)_mv$")
GAIN_POINT = re.compile(r"^cg_([0-9]+)mhz_db$")

LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NOTE = re.compile(r"^lowest [a-z]+ margin: \S+$")
NUMBER = re.compile(r"^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$")
NOT_FINITE = re.compile(r"^[-+]?(nan|inf|infinity)$", re.IGNORECASE)
WHERE = re.compile(r"^([a-z]+)(?: sample ([0-9]+))?$")
STATISTIC = re.compile(r"^([a-z]+), ([a-z0-9/]+) of ([0-9]+) samples$")
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TRIM_ALL_HEADER = "sample,code,offset_before_mv,offset_after_mv"

PORTS = {
    "VDD": ("supply", "positive supply"),
    "VSS": ("supply", "ground and substrate"),
    "RFP": ("input", "RF input, positive"),
    "RFN": ("input", "RF input, negative"),
    "LOP": ("input", "LO input, positive"),
    "LON": ("input", "LO input, negative"),
    "OUTP": ("output", "baseband output, positive"),
    "OUTN": ("output", "baseband output, negative"),
    "VCMO": ("output", "output common-mode sense, the resistive midpoint of OUTP and OUTN"),
    "IREF": ("input", "bias reference, into a diode-connected NMOS to VSS"),
    "CLK": ("input", "comparator strobe, one pulse a decision from the trim controller"),
    "CEN": ("input", "comparator enable, high for an on-chip trim"),
    "SWAP": ("input", "exchanges the comparator's inputs for the second pass"),
    "COMP": ("output", "comparator decision, held until the next strobe"),
}
TRIM_PORT = re.compile(r"^TRIM([0-9])$")

OP_FIGURES = (
    ("op_tail_p_ua", "Tail current, P side", "uA"),
    ("op_tail_n_ua", "Tail current, N side", "uA"),
    ("op_gm_p_ms", "gm of the P input device", "mS"),
    ("op_gm_n_ms", "gm of the N input device", "mS"),
    ("op_gm_source_v", "Tail Vds at the gm pair sources", "V"),
    ("op_outp_v", "OUTP DC", "V"),
    ("op_outn_v", "OUTN DC", "V"),
    ("op_vcmrf_v", "VCMRF", "V"),
    ("op_vcmlo_v", "VCMLO", "V"),
    ("replica_ua", "Replica stack current", "uA"),
    ("op_dac_unit_ua", "DAC unit current", "uA"),
    ("op_supply_ma", "Supply current", "mA"),
    ("margin_tail_v", "Smallest Vds - Vdsat of the tails", "V"),
    ("margin_gm_v", "Smallest Vds - Vdsat of the gm pair", "V"),
    ("margin_quad_v", "Smallest Vds - Vdsat of the quad", "V"),
    ("margin_bias_v", "Smallest Vds - Vdsat of the bias block", "V"),
)
DAC_FIGURES = (
    ("dac_lsb_mv", "Step (mV per code)"),
    ("dac_range_mv", "Span, code 0 to 63 (mV)"),
    ("dac_dnl_max_lsb", "Largest DNL (LSB)"),
    ("dac_total_ua", "Total current (uA)"),
    ("dac_tail_margin_min_mv", "Smallest sink margin (mV)"),
)
NOISE_FIGURES = (
    ("nf_dsb_db", "DSB noise figure (dB)"),
    ("nf_quasi_static_db", "The same without the common-source nets' filter (dB)"),
    ("output_noise_nv", "Output noise at the IF, differential (nV/sqrt(Hz))"),
    ("cg_emf_db", "Source conversion from the emf, transient (dB)"),
    ("noise_source_share", "Share of the source"),
    ("noise_before_quad_share", "Share of noise before the quad, folded"),
    ("noise_switch_share", "Share of the switching pairs at their crossings"),
    ("noise_after_quad_share", "Share of noise after the quad (loads, Rcm, DAC)"),
    ("noise_switch_flicker_share", "Share of the switching pairs' flicker"),
    ("noise_dac_flicker_share", "Share of the DAC's flicker"),
    ("fold_factor", "Fold factor: the harmonics of p(t) weighed by the filter"),
    ("commutation_power", "Mean of p^2 over the LO cycle"),
    ("node_tau_ps", "Time constant of the common-source nets, held (ps)"),
)
MODEL_PARAMETERS = (
    ("gm_rl", "Gm x RL, quad held"),
    ("eta", "eta, commutation efficiency"),
    ("k_in", "k_in, input network at 2.41 GHz"),
    ("lo_gate_v", "LO amplitude at the quad gates (V)"),
    ("rl_kohm", "RL (kohm)"),
    ("pole_mhz", "Output pole (MHz)"),
    ("node_tau_ps", "Time constant of the quad's common-source nets, held (ps)"),
)
MODEL_AGREEMENT = (
    ("cg_quasi_static_db", "Model gain without the common-source nets (dB)"),
    ("node_factor_db", "Loss at the common-source nets (dB)"),
    ("cg_db", "Model gain at 10 MHz IF (dB)"),
    ("cg_transient_db", "Transient gain of the whole mixer (dB)"),
    ("cg_error_db", "Difference (dB)"),
    ("iip2_dbm", "IIP2 after trim, worst draw (dBm)"),
    ("iip2_median_dbm", "IIP2 after trim, median draw (dBm)"),
    ("offset_sigma_mv", "Untrimmed offset sigma (mV)"),
    ("offset_untrimmed_worst_mv", "Untrimmed offset, worst draw (mV)"),
    ("offset_trimmed_worst_mv", "Trimmed offset, worst draw (mV)"),
)
DIAGRAM = """\
        VDD ──────────┬───────────────────────┬────────────
                  RLP 1.1k                RLN 1.1k
                      │ OUTP ──Rcm──┬──Rcm── OUTN │
                      │           VCMO            │ ◄── DAC: 63 x 0.45 uA, steered
   LOP ─Cc─ GLOP ─────┤  quad M5 M6 M7 M8   ├─────│     by TRIM5..TRIM0
   LON ─Cc─ GLON ─────┤  (LO commutates)    │     │
                     IOP                   ION
   RFP ─Cc─ GRFP ── M1 ┤ ───── Rdeg ───── ├ M2 ── GRFN ─Cc─ RFN
                     M3 0.4 mA        0.4 mA M4 (split tails)
                                VSS
   IREF 10 uA ──► bias: NBIAS (tails), NDAC (DAC), VCMRF and VCMLO through Rb"""


class DatasheetError(Exception):
    pass


# readers

def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    return path.read_text()


def number(text, where):
    if NOT_FINITE.match(text):
        raise DatasheetError(f"{where}: {text} is not finite")
    if not NUMBER.match(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    value = float(text)
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: {text} is not finite")
    return value


def spice_number(text, where):
    try:
        return devices.spice_number(text)
    except devices.NetlistError as error:
        raise DatasheetError(f"{where}: {error}") from None


def read_log(path):
    """Figures printed as 'name = value' by a post script or a command bench."""
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text or NOTE.match(text):
            continue
        match = LINE.match(text)
        if not match:
            raise DatasheetError(f"{path}:{index}: unparsed line {text!r}")
        name, value = match.groups()
        if name in figures:
            raise DatasheetError(f"{path}:{index}: {name} is printed twice")
        figures[name] = number(value, f"{path}:{index}")
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_printed(path, names):
    """Named figures from an ngspice log, where every other line is the simulator's own."""
    lines = read_text(path).splitlines()
    figures = {}
    for name in names:
        start = re.compile(rf"^\s*{name}\s*=")
        hits = [(index, line) for index, line in enumerate(lines, 1) if start.match(line)]
        if not hits:
            raise DatasheetError(f"{path}: no {name}")
        if len(hits) > 1:
            raise DatasheetError(f"{path}:{hits[1][0]}: {name} is printed twice")
        index, line = hits[0]
        match = re.match(rf"^\s*{name}\s*=\s*(\S+)\s*$", line)
        if not match:
            raise DatasheetError(f"{path}:{index}: unparsed line {line.strip()!r}")
        figures[name] = number(match.group(1), f"{path}:{index}")
    return figures


def read_values(path):
    """spec/values.csv as {row: {"unit": unit, "corners": {corner: {sample: value}}}}."""
    rows = {}
    lines = read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
    for index, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: unparsed line {','.join(fields)!r}")
        name, where, value, unit, _ = fields
        match = WHERE.match(where)
        statistic = STATISTIC.match(where)
        if not name or not (match or statistic):
            raise DatasheetError(f"{path}:{index}: unparsed line {','.join(fields)!r}")
        if statistic:
            # a row judged on a statistic of its samples, as (statistic, count)
            corner, sample = statistic.group(1), (statistic.group(2), int(statistic.group(3)))
        else:
            corner, sample = match.group(1), int(match.group(2) or 0)
        row = rows.setdefault(name, {"unit": unit, "corners": {}})
        if row["unit"] != unit:
            raise DatasheetError(f"{path}:{index}: {name} in {unit!r}, above in {row['unit']!r}")
        samples = row["corners"].setdefault(corner, {})
        if sample in samples:
            raise DatasheetError(f"{path}:{index}: {name} at {where} is given twice")
        samples[sample] = number(value, f"{path}:{index}")
    return rows


def read_report(path):
    """Verdict, row statuses, notes, figures and inputs of a signoff report.json."""
    text = read_text(path)
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    try:
        checks = data["checks"]
        report = {
            "verdict": str(data["verdict"]),
            "figures": dict(data["figures"]),
            "inputs": dict(data["inputs"]),
            "checks": {name: check["status"] for name, check in checks.items()},
            "items": {},
            "notes": {name: list(check["notes"]) for name, check in checks.items()},
        }
        for name, check in checks.items():
            for item in check["items"]:
                report["items"][(name, item["name"])] = {
                    "status": item["status"], "text": item["text"], "pending": item.get("pending")}
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error!r} is missing)") from None
    for name, value in report["figures"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is {value!r}, not a finite number")
    return report


def check_inputs(report, path, root):
    """The report's source files must be the ones checked out, or its figures are stale."""
    for name, digest in sorted(report["inputs"].items()):
        source = (Path(root) / name).resolve()
        if Path(name).parts[:1] == ("build",):
            continue
        if not source.is_file():
            raise DatasheetError(f"{path}: input {name} is missing from {root}")
        if hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            raise DatasheetError(f"{path}: {name} has changed since that run, so run it again")


def read_toml(path):
    try:
        return tomllib.loads(read_text(path))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_configuration(root, name):
    """Corners and rows of a signoff configuration with its included limits."""
    config = read_toml(Path(root) / name)
    rows = []
    corners = []
    sources = []
    if "include" in config:
        limits = read_toml(Path(root) / config["include"])
        sources.append((config["include"], limits, False))
    sources.append((name, config, True))
    for source, content, own in sources:
        corners += content.get("corner", [])
        for row in content.get("spec", []):
            for key in ("name", "about", "figure"):
                if key not in row:
                    raise DatasheetError(f"{Path(root) / source}: a [[spec]] row has no {key}")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{Path(root) / source}: row {row['name']} has no limit")
            rows.append(dict(row, project=own and "include" in config))
    if not corners:
        raise DatasheetError(f"{Path(root) / name}: no [[corner]]")
    for corner in corners:
        for key in ("name", "process", "vdd", "temp"):
            if key not in corner:
                raise DatasheetError(f"{Path(root) / name}: a [[corner]] has no {key}")
    cells = config.get("library", {}).get("cells", [])
    drawn = [cell["name"] for cell in config.get("cell", []) if "layout" in cell]
    return {"corners": corners, "rows": rows, "cells": cells, "drawn": drawn}


def read_ports(path, cell="lemixtrim"):
    hits = []
    for index, line in enumerate(read_text(path).splitlines(), 1):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1] == cell:
            hits.append((index, fields[2:]))
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} .subckt lines of {cell}, not one")
    index, ports = hits[0]
    if not ports:
        raise DatasheetError(f"{path}:{index}: .subckt {cell} has no ports")
    return ports


def read_conditions(deck_path, fixture_path):
    """Bench conditions: the deck's .param line and the fixture's sources and loads."""
    params = {}
    for index, line in enumerate(read_text(deck_path).splitlines(), 1):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = spice_number(value, f"{deck_path}:{index}")
    require(params, ("lo_amp", "rf_amp", "flo"), deck_path)

    names = ("iref", "cloadp", "cloadn", "rlop", "rlon", "rrfp", "rrfn")
    elements = {}
    for index, line in enumerate(read_text(fixture_path).splitlines(), 1):
        fields = line.split()
        if fields and fields[0].lower() in names:
            if len(fields) != 4:
                raise DatasheetError(f"{fixture_path}:{index}: unparsed line {line.strip()!r}")
            elements[fields[0].lower()] = spice_number(fields[3], f"{fixture_path}:{index}")
    require(elements, names, fixture_path)
    for first, second in (("cloadp", "cloadn"), ("rlop", "rlon"), ("rrfp", "rrfn")):
        if elements[first] != elements[second]:
            raise DatasheetError(f"{fixture_path}: {first} and {second} differ")
    return {
        "iref_ua": elements["iref"] * 1e6,
        "lo_peak_differential_v": 2 * params["lo_amp"],
        "lo_ghz": params["flo"] / 1e9,
        "rf_tone_mv": params["rf_amp"] * 1e3,
        "load_pf": elements["cloadp"] * 1e12,
        "lo_source_ohm": elements["rlop"],
        "rf_source_ohm": elements["rrfp"] + elements["rrfn"],
    }


def read_trim_all(path):
    """Samples and the summary lines that make trim-all writes."""
    lines = read_text(path).splitlines()
    header = next((index for index, line in enumerate(lines) if not line.startswith("#")), None)
    if header is None or lines[header] != TRIM_ALL_HEADER:
        raise DatasheetError(f"{path}: no header {TRIM_ALL_HEADER}")
    samples = {}
    figures = {}
    for index, line in enumerate(lines[header + 1:], header + 2):
        where = f"{path}:{index}"
        if line.startswith("#"):
            match = LINE.match(line[1:].strip())
            if not match:
                raise DatasheetError(f"{where}: unparsed line {line!r}")
            if match.group(1) in figures:
                raise DatasheetError(f"{where}: {match.group(1)} is given twice")
            figures[match.group(1)] = number(match.group(2), where)
            continue
        if figures:
            raise DatasheetError(f"{where}: a sample after the summary")
        fields = line.split(",")
        if len(fields) != 4 or not fields[0].isdigit() or not fields[1].isdigit():
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        if int(fields[0]) in samples:
            raise DatasheetError(f"{where}: sample {fields[0]} is given twice")
        samples[int(fields[0])] = {"code": int(fields[1]),
                                   "offset_before_mv": number(fields[2], where),
                                   "offset_after_mv": number(fields[3], where)}
    if len(samples) < 2:
        raise DatasheetError(f"{path}: {len(samples)} samples, at least two are needed")
    require(figures, ("untrimmed_sigma_mv", "worst_untrimmed_mv", "worst_trimmed_mv"), path)
    return {"samples": samples, "figures": figures}


def read_autotrim_all(path):
    """The summary lines of make autotrim-all's record, with the command that wrote it."""
    lines = read_text(path).splitlines()
    command = next((line.split("from: ", 1)[1] for line in lines[:1] if "from: " in line), None)
    if command is None:
        raise DatasheetError(f"{path}:1: no command line")
    figures = {}
    for index, line in enumerate(lines, 1):
        if line.startswith("# ") and " = " in line:
            match = LINE.match(line[2:].strip())
            if not match:
                raise DatasheetError(f"{path}:{index}: unparsed line {line!r}")
            figures[match.group(1)] = number(match.group(2), f"{path}:{index}")
    require(figures, ("samples", "failed_runs", "over_limit", "wrong_clock_count", "worst_mv",
                      "median_abs_mv"), path)
    return {"command": command, "figures": figures}


# runs

class Run:
    def __init__(self, label, command, folder):
        self.label = label
        self.command = command
        self.spec = Path(folder) / "spec"
        self.values_path = self.spec / "values.csv"

    def values(self):
        return read_values(self.values_path)

    def log(self, bench, folder, names, log="command.log"):
        path = self.spec / bench / folder / log
        return require(read_log(path), names, path)

    def printed(self, bench, folder, names):
        return read_printed(self.spec / bench / folder / "run.log", names)

    def gains(self, corner):
        path = self.spec / "mixer" / corner / "post.log"
        figures = read_log(path)
        points = sorted((int(match.group(1)), value) for name, value in figures.items()
                        if (match := GAIN_POINT.match(name)))
        if len(points) < 2:
            raise DatasheetError(f"{path}: fewer than two cg_<IF>mhz_db figures")
        return points

    def model(self, corners):
        figures = {}
        for corner in corners:
            names = MODEL_FIGURES + (("sigma_ratio",) if corner == TYPICAL else ())
            path = self.spec / "model" / corner / "command.log"
            if not path.is_file():
                raise DatasheetError(f"{path}: missing, so the model bench has not run in the "
                                     f"{self.label} run ({self.command})")
            figures[corner] = require(read_log(path), names, path)
        return figures


class RecordRun:
    """The schematic column from its committed record, with the same readers as a run folder."""

    label = "schematic"

    def __init__(self, path, root):
        self.path = Path(path)
        self.values_path = self.path
        self.command = None
        self.made = None
        self.digests = {}
        self.rows = {}
        self.figures = {}
        lines = read_text(self.path).splitlines()
        body = []
        for index, line in enumerate(lines, 1):
            if not line.startswith("#"):
                body.append((index, line))
                continue
            text = line[1:].strip()
            key, _, value = text.partition(": ")
            if key == "command":
                self.command = value
            elif key == "made":
                self.made = value
            elif key == "source":
                name, _, digest = value.partition(" ")
                if not re.fullmatch(r"[0-9a-f]{64}", digest):
                    raise DatasheetError(f"{self.path}:{index}: unparsed line {line!r}")
                self.digests[name] = digest
            elif not text.startswith("generated by"):
                raise DatasheetError(f"{self.path}:{index}: unparsed line {line!r}")
        if not self.command or not self.made or not self.digests:
            raise DatasheetError(f"{self.path}: no command, made or source lines")
        if not body or next(csv.reader([body[0][1]])) != RECORD_HEADER:
            raise DatasheetError(f"{self.path}: the header is not {','.join(RECORD_HEADER)}")
        for index, fields in zip((i for i, _ in body[1:]), csv.reader(l for _, l in body[1:])):
            where = f"{self.path}:{index}"
            if len(fields) != len(RECORD_HEADER):
                raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
            kind, bench, place, name, text, unit = fields
            value = number(text, where)
            if kind == "row":
                match = WHERE.match(place)
                if not name or not match:
                    raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
                row = self.rows.setdefault(name, {"unit": unit, "corners": {}})
                if row["unit"] != unit:
                    raise DatasheetError(f"{where}: {name} in {unit!r}, above in {row['unit']!r}")
                samples = row["corners"].setdefault(match.group(1), {})
                sample = int(match.group(2) or 0)
                if sample in samples:
                    raise DatasheetError(f"{where}: {name} at {place} is given twice")
                samples[sample] = value
            elif kind == "figure" and bench and place and name:
                figures = self.figures.setdefault((bench, place), {})
                if name in figures:
                    raise DatasheetError(f"{where}: {name} of {bench} at {place} is given twice")
                figures[name] = value
            else:
                raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        self.changed = sorted(name for name, digest in self.digests.items()
                              if not (Path(root) / name).is_file()
                              or hashlib.sha256((Path(root) / name).read_bytes()).hexdigest()
                              != digest)

    def found(self, bench, folder):
        figures = self.figures.get((bench, folder))
        if figures is None:
            raise DatasheetError(f"{self.path}: no figures of {bench} at {folder}, so "
                                 "make schematic has to run again")
        return figures

    def values(self):
        return self.rows

    def log(self, bench, folder, names, log=None):
        return require(self.found(bench, folder), names, self.path)

    def printed(self, bench, folder, names):
        return require(self.found(bench, folder), names, self.path)

    def gains(self, corner):
        points = sorted((int(match.group(1)), value)
                        for name, value in self.found("mixer", corner).items()
                        if (match := GAIN_POINT.match(name)))
        if len(points) < 2:
            raise DatasheetError(f"{self.path}: fewer than two cg_<IF>mhz_db figures at {corner}")
        return points

    def model(self, corners):
        return {corner: self.log("model", corner, MODEL_FIGURES + (
            ("sigma_ratio",) if corner == TYPICAL else ())) for corner in corners}

    def phrase(self):
        """Where the column comes from, and whether its sources are still those checked out."""
        text = (f"the committed record {SCHEMATIC_RECORD}, which `make schematic` wrote from "
                f"`{self.command}` on {self.made}")
        if self.changed:
            text += (f"; {len(self.changed)} of its {len(self.digests)} sources have changed "
                     f"since ({', '.join(self.changed)})")
        else:
            text += f", with all {len(self.digests)} of its sources as they are checked out"
        return text


# picks

def worst(values, row):
    """The value of a corner's samples that is nearest to failing the row."""
    if "max" in row and "min" not in row:
        return max(values)
    if "min" in row and "max" not in row:
        return min(values)
    return None


def largest_magnitude(values):
    """Key of the value farthest from zero; the first one wins a tie."""
    return max(values, key=lambda key: abs(values[key]))


def smallest(values):
    """Key of the smallest value; the first one wins a tie."""
    return min(values, key=lambda key: values[key])


def span(values):
    return min(values), max(values)


# text

def fmt(value, digits=3):
    if value == 0:
        return "0"
    decimals = max(0, digits - 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def plain(value):
    return f"{round(value, 9):g}"


def fmt_span(values):
    low, high = span(values)
    return fmt(low) if fmt(low) == fmt(high) else f"{fmt(low)} to {fmt(high)}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    if "min" in row:
        return f"at least {row['min']:g}"
    return f"at most {row['max']:g}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def row_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    return [TYPICAL] if "samples" in row else list(corners)


def cell_value(values, row, corner, path):
    """A row's figure at one corner: the single value, or the worst (or range) of its samples."""
    entry = values.get(row["name"])
    if entry is None:
        raise DatasheetError(f"{path}: no values of row {row['name']}")
    if entry["unit"] != row.get("unit", ""):
        raise DatasheetError(f"{path}: row {row['name']} is in {entry['unit']!r}, "
                             f"its limit in {row.get('unit', '')!r}")
    samples = entry["corners"].get(corner)
    if not samples:
        raise DatasheetError(f"{path}: no values of row {row['name']} at {corner}")
    if "statistic" in row:
        key = (row["statistic"], row["samples"])
        if set(samples) != {key}:
            raise DatasheetError(f"{path}: row {row['name']} at {corner} has no {row['statistic']} "
                                 f"of {row['samples']} samples")
        return figure_text(samples[key], row)
    if "samples" in row:
        expected = set(range(1, row["samples"] + 1))
        if set(samples) != expected:
            raise DatasheetError(f"{path}: row {row['name']} at {corner} has samples "
                                 f"{sorted(samples)}, not 1 to {row['samples']}")
        picked = worst(list(samples.values()), row)
        return fmt_span(samples.values()) if picked is None else figure_text(picked, row)
    if set(samples) != {0}:
        raise DatasheetError(f"{path}: row {row['name']} at {corner} has samples, "
                             "and its limit asks for none")
    return figure_text(samples[0], row)


def figure_text(value, row):
    # a row with no unit is a count or a flag, printed whole
    if not row.get("unit") and value.is_integer():
        return str(int(value))
    return fmt(value)


def row_status(report, row, path):
    item = report["items"].get(("spec", row["name"]))
    if item is not None:
        if item["status"] == "pass":
            return "met"
        if item["status"] == "fail":
            return "open, pending" if item["pending"] else "not met"
        raise DatasheetError(f"{path}: row {row['name']} has status {item['status']!r}")
    if row.get("stretch"):
        prefix = f"stretch row {row['name']}, "
        for note in report["notes"].get("spec", []):
            if note.startswith(prefix):
                phrase = note[len(prefix):].split(":")[0]
                for known in ("not measured", "not met", "met"):
                    if phrase.startswith(known):
                        return f"{known}, stretch"
                raise DatasheetError(f"{path}: stretch row {row['name']} is {phrase!r}")
    raise DatasheetError(f"{path}: no status of row {row['name']}")


def row_label(row):
    label = row["about"]
    if row.get("unit"):
        label += f" ({row['unit']})"
    if "statistic" in row:
        label += f", {row['statistic']} of {row['samples']} samples"
    elif "samples" in row:
        label += f", worst of {row['samples']} samples"
    if row["project"]:
        label += ", project row"
    return label


def by_corner(runs, corners, read):
    """{(run label, corner): read(run, corner)} for every run and corner."""
    return {(run.label, corner): read(run, corner) for run in runs for corner in corners}


def columns(corners, runs):
    short = {"extracted": "extr.", "schematic": "sch."}
    return [f"{corner} {short[run.label]}" for corner in corners for run in runs]


class Datasheet:
    def __init__(self, root, build, record=None):
        self.root = Path(root)
        self.build = Path(build)
        self.extracted = Run("extracted", EXTRACTED_COMMAND, self.build / "signoff" / "lemixtrim")
        self.schematic = RecordRun(record or self.root / SCHEMATIC_RECORD, self.root)
        self.runs = (self.schematic, self.extracted)
        self.core_folder = self.build / "signoff" / "core"

    def read(self):
        self.config = read_configuration(self.root, CONFIG)
        self.corners = [corner["name"] for corner in self.config["corners"]]
        if TYPICAL not in self.corners:
            raise DatasheetError(f"{self.root / CONFIG}: no corner {TYPICAL}")
        self.core_config = read_configuration(self.root, CORE_CONFIG)

        # the model logs are read first, because they are the part most likely to be missing
        self.model = {run.label: run.model(self.corners) for run in self.runs}

        report_path = self.extracted.spec.parent / "report.json"
        self.report = read_report(report_path)
        check_inputs(self.report, report_path, self.root)
        core_report_path = self.core_folder / "report.json"
        self.core_report = read_report(core_report_path)
        check_inputs(self.core_report, core_report_path, self.root)
        self.report_paths = {"extracted": report_path, "core": core_report_path}
        self.block_reports = {}
        for cell, (config, picture, _) in BLOCKS.items():
            path = self.build / "signoff" / Path(config).stem / "report.json"
            self.block_reports[cell] = read_report(path)
            check_inputs(self.block_reports[cell], path, self.root)
            self.report_paths[cell] = path
            if not (self.root / picture).is_file():
                raise DatasheetError(f"{self.root / picture}: missing, make layout-png draws it")

        self.values = {run.label: run.values() for run in self.runs}
        self.core_values = read_values(self.core_folder / "spec" / "values.csv")

        self.autotrim_config = read_configuration(self.root, AUTOTRIM_CONFIG)
        autotrim_folder = self.build / "signoff" / "autotrim"
        self.autotrim_report = read_report(autotrim_folder / "report.json")
        check_inputs(self.autotrim_report, autotrim_folder / "report.json", self.root)
        self.report_paths["autotrim"] = autotrim_folder / "report.json"
        self.autotrim_values = read_values(autotrim_folder / "spec" / "values.csv")
        onchip_row = next(row for row in self.autotrim_config["rows"]
                          if row["name"] == "onchip_offset_trimmed")
        self.autotrim_runs = {
            (corner, sample): require(read_log(
                autotrim_folder / "spec" / "autotrim" / f"{corner}_sample_{sample}" / "command.log"),
                AUTOTRIM_FIGURES, f"{corner} sample {sample}")
            for corner in row_corners(onchip_row, self.corners)
            for sample in range(1, onchip_row["samples"] + 1)}
        record = self.root / AUTOTRIM_ALL
        self.autotrim_all = read_autotrim_all(record) if record.is_file() else None

        self.ports = read_ports(self.root / TOP_NETLIST)
        self.conditions = read_conditions(self.root / MIXER_DECK, self.root / FIXTURE)
        self.trim_all = read_trim_all(self.root / TRIM_ALL)
        if not (self.root / LAYOUT_PICTURE).is_file():
            raise DatasheetError(f"{self.root / LAYOUT_PICTURE}: missing, make layout-png draws it")

        runs, corners = self.runs, self.corners
        self.gains = by_corner(runs, corners, lambda run, corner: run.gains(corner))
        self.mixer = by_corner(runs, corners, lambda run, corner: run.printed(
            "mixer", corner, ("power_mw", "offset_mv")))
        self.op = by_corner(runs, corners, lambda run, corner: run.log(
            "op", corner, [name for name, _, _ in OP_FIGURES]))
        self.noise = by_corner(runs, corners, lambda run, corner: run.log(
            "noise", corner, [name for name, _ in NOISE_FIGURES]))
        self.dac = by_corner(runs, corners, lambda run, corner: run.printed(
            "dac", corner, [name for name, _ in DAC_FIGURES]))

        trim_row = self.spec_row("offset_trimmed")
        self.trim = {run.label: {sample: run.log("trim", f"{TYPICAL}_sample_{sample}", TRIM_FIGURES)
                                 for sample in range(1, trim_row["samples"] + 1)}
                     for run in self.runs}
        drift_row = self.spec_row("offset_drift")
        self.drift_corners = row_corners(drift_row, corners)
        self.drift = {}
        self.drift_nominal = {}
        for corner in self.drift_corners:
            self.drift[corner] = {sample: self.drift_log(f"{corner}_sample_{sample}")
                                  for sample in range(1, drift_row["samples"] + 1)}
            self.drift_nominal[corner] = self.drift_log(corner)

    def drift_log(self, folder):
        path = self.extracted.spec / "drift" / folder / "command.log"
        figures = read_log(path)
        points = sorted(name for name in figures if DRIFT_POINT.match(name))
        if not points:
            raise DatasheetError(f"{path}: no offset_<supply>_<temperature>_mv figures")
        return require(figures, ("code", "offset_after_mv", "offset_worst_abs_mv", *points), path)

    def spec_row(self, name):
        for row in self.config["rows"]:
            if row["name"] == name:
                return row
        raise DatasheetError(f"{self.root / CONFIG}: no row {name}")

    # sections

    def header(self):
        return [
            "# lemixtrim",
            "",
            "This datasheet is generated by `make datasheet` (`python3 -m lemixtrim.datasheet`) "
            "from the reports of the last runs, and every simulated figure in it is read from "
            "those reports. Extracted "
            f"figures come from `{EXTRACTED_COMMAND}` (build/signoff/lemixtrim/report.json and its "
            f"spec/ folder), schematic figures from {self.schematic.phrase()}, "
            f"the drawn blocks' checks from `{CORE_COMMAND}` and the runs of signoff/bias.toml "
            "and signoff/dac.toml (build/signoff/core/, bias/ and dac/) and the transistor "
            f"offset spread from `make trim-all` ({TRIM_ALL}). Limits are read from "
            f"{CONFIG} and the file that it includes, and the pins from {TOP_NETLIST}.",
            "",
        ]

    def design(self):
        drawn = self.config["drawn"]
        schematic_cells = [cell for cell in self.config["cells"] if cell not in drawn]
        core = self.core_report["figures"]
        area = require(core, ("lemixtrim_core.area_um2", "lemixtrim_core.wiring_fF"),
                       self.report_paths["core"])
        checks = self.core_checks()
        offset_limit = self.spec_row("offset_trimmed")["max"]
        lines = [
            "## Design",
            "",
            "lemixtrim is a trimmed double-balanced NMOS Gilbert-cell mixer that converts a "
            "differential RF input near 2.4 GHz to differential baseband, for a zero-IF receiver. "
            "It is a SKY130 hard macro on 1.8 V devices. Its main figure is the output DC offset "
            f"after production trim, which the specification holds within {offset_limit:g} mV, "
            "because DC offset limits a direct-conversion receiver.",
            "",
            "A resistor-degenerated NMOS pair (M1, M2) with split tail sources (M3, M4) converts "
            "the RF voltage into current. An NMOS quad (M5 to M8) commutates that current at the "
            "LO rate, and res_high_po loads (RLP, RLN) convert the baseband current back into "
            "voltage. The RF and LO pins are AC-coupled inside the macro by MIM capacitors (Cc), and "
            "the gates are biased through resistors (Rb) from the common modes VCMRF and VCMLO.",
            "",
            "Every bias is derived from the reference current at IREF. A replica stack (a PMOS "
            "mirror into R_lo, a diode-connected replica of the gm pair, and R_tail) sets VCMRF and "
            "VCMLO, so the stack tracks threshold and the resistor corner. The output common mode is "
            "sensed at VCMO and is not regulated. The macro therefore contains no feedback loop to "
            "stabilise and no self-biased loop to start.",
            "",
            "A 6-bit binary-weighted current-steering DAC sinks a differential current from the "
            "loads to cancel the output DC offset. Its code is set on the static pins TRIM5 to "
            "TRIM0 by a production search.",
            "",
            "```",
            DIAGRAM,
            "```",
            "",
            "### Layout",
            "",
            "The core (lemixtrim_core) holds the transconductor with its split tails "
            "and degeneration, the switching quad and the loads. It is drawn as one flat cell of "
            f"{fmt(area['lemixtrim_core.area_um2'], 4)} um2 in four rows, mirrored about one "
            f"vertical axis. In `{CORE_COMMAND}` it {checks}, and its extraction holds "
            f"{fmt(area['lemixtrim_core.wiring_fF'])} fF of wiring capacitance.",
            "",
            "![Layout of the core, from make layout-png](layout_core.png)",
            "",
        ]
        for cell, (config, picture, contents) in BLOCKS.items():
            report = self.block_reports[cell]
            figures = require(report["figures"], (f"{cell}.area_um2", f"{cell}.wiring_fF"),
                              self.report_paths[cell])
            lines += [
                f"The cell {cell} holds {contents}. It covers "
                f"{fmt(figures[cell + '.area_um2'], 4)} um2, its extraction holds "
                f"{fmt(figures[cell + '.wiring_fF'])} fF of wiring capacitance, and in "
                f"`signoff run {config}` it {self.checks_phrase(report, self.report_paths[cell])}.",
                "",
                f"![Layout of {cell}, from make layout-png]({Path(picture).name})",
                "",
            ]
        if schematic_cells:
            lines += [f"{self.cells_phrase(schematic_cells)} not drawn, and every run simulates "
                      f"{'it' if len(schematic_cells) == 1 else 'them'} as schematic.", ""]
        return lines

    def core_checks(self):
        return self.checks_phrase(self.core_report, self.report_paths["core"])

    def checks_phrase(self, report, path):
        words = {"drc": "DRC", "lvs": "LVS", "pex": "extraction"}
        passed, failed = [], []
        for check, word in words.items():
            status = report["checks"].get(check)
            if status is None:
                raise DatasheetError(f"{path}: no {check} check")
            (passed if status == "pass" else failed).append(word)
        parts = []
        if passed:
            parts.append(f"passes {self.join_names(passed)}")
        if failed:
            parts.append(f"fails {self.join_names(failed)}")
        return " and ".join(parts)

    @classmethod
    def schematic_phrase(cls, names):
        if not names:
            return ""
        return f"{cls.cells_phrase(names)} simulated from the netlist, with no layout extracted. "

    @classmethod
    def cells_phrase(cls, names):
        if len(names) == 1:
            return f"The cell {names[0]} is"
        return f"The cells {cls.join_names(names)} are"

    @staticmethod
    def join_names(names):
        if not names:
            return "No block"
        if len(names) == 1:
            return names[0]
        return ", ".join(names[:-1]) + " and " + names[-1]

    def pins(self):
        corners = self.config["corners"]
        supply = f"{min(c['vdd'] for c in corners):g} to {max(c['vdd'] for c in corners):g} V"
        outputs = [self.op[("extracted", corner)][name] for corner in self.corners
                   for name in ("op_outp_v", "op_outn_v")]
        conditions = self.conditions
        trims = sorted((int(TRIM_PORT.match(port).group(1)) for port in self.ports
                        if TRIM_PORT.match(port)), reverse=True)
        bits = len(trims)
        if trims != list(reversed(range(bits))):
            raise DatasheetError(f"{self.root / TOP_NETLIST}: trim pins {trims} are not a "
                                 "whole binary code")
        levels = {
            "VDD": supply,
            "VSS": "0 V",
            "RFP": f"AC-coupled, from a {plain(conditions['rf_source_ohm'] / 2)} ohm source at 0 V DC",
            "LOP": f"AC-coupled, {plain(conditions['lo_peak_differential_v'])} V peak differential "
                   f"from {plain(conditions['lo_source_ohm'])} ohm",
            "OUTP": f"{fmt_span(outputs)} V DC over the corners, into {plain(conditions['load_pf'])} pF",
            "VCMO": "output DC, high impedance",
            "IREF": f"{plain(conditions['iref_ua'])} uA into the pin",
            "CLK": "CMOS, 0 or VDD, low in normal use",
            "COMP": "CMOS, 0 or VDD, low while CEN is low",
        }
        levels["CEN"] = levels["SWAP"] = levels["CLK"]
        levels["RFN"] = levels["RFP"]
        levels["LON"] = levels["LOP"]
        levels["OUTN"] = levels["OUTP"]

        rows = []
        for port in self.ports:
            trim = TRIM_PORT.match(port)
            if trim:
                bit = int(trim.group(1))
                place = " (MSB)" if bit == bits - 1 else " (LSB)" if bit == 0 else ""
                rows.append((port, "input", "static CMOS, 0 or VDD",
                             f"trim code bit {bit}{place}, {2 ** bit} DAC "
                             f"unit{'s' if bit else ''}"))
                continue
            if port not in PORTS:
                raise DatasheetError(f"{self.root / TOP_NETLIST}: port {port} has no description")
            direction, meaning = PORTS[port]
            rows.append((port, direction, levels[port], meaning))
        missing = [port for port in PORTS if port not in self.ports]
        if missing:
            raise DatasheetError(f"{self.root / TOP_NETLIST}: no port {', '.join(missing)}")

        return [
            "## Pins",
            "",
            f"The macro has {len(self.ports)} pins, in the order of its subcircuit "
            f"(`.subckt lemixtrim {' '.join(self.ports)}`). Levels are those of the mixer "
            "testbench, and the output DC is that of the op bench on the extracted core.",
            "",
            *table(("Pin", "Direction", "Level", "Function"), rows),
            "",
        ]

    def trim_code(self):
        steps = {corner: self.dac[("extracted", corner)]["dac_lsb_mv"] for corner in self.corners}
        largest = largest_magnitude(steps)
        samples = self.trim["extracted"]
        codes = [int(values["code"]) for values in samples.values()]
        before = [values["offset_before_mv"] for values in samples.values()]
        after = [values["offset_after_mv"] for values in samples.values()]
        rows = [(label, *(fmt(self.dac[("extracted", corner)][name]) for corner in self.corners))
                for name, label in DAC_FIGURES]
        return [
            "## Trim code",
            "",
            "The trim code is the unsigned binary number on TRIM5 (MSB) to TRIM0 (LSB), and bit k "
            "steers 2^k DAC units. A bit at 1 steers its current into OUTP and lowers V(OUTP), and "
            "a bit at 0 steers it into OUTN. The differential offset V(OUTP) - V(OUTN) therefore "
            "falls as the code rises, from about plus half the span at code 0 to minus half the "
            "span at code 63. The DAC steers a constant total current, so the code leaves the "
            "output common mode where it is. The offset before trim is measured at the midscale "
            "code 32.",
            "",
            f"The step follows the load resistors, so it is largest at {largest}. The figures below "
            f"come from the dac bench of `{EXTRACTED_COMMAND}` (the DAC on the mixer's load "
            "resistors, with a stand-in for the core's current).",
            "",
            *table(("Figure", *self.corners), rows),
            "",
            "Production trim measures V(OUTP) - V(OUTN) with the LO running and the RF sources at "
            "zero amplitude, averaged over a whole number of LO periods after the outputs settle. "
            "Successive approximation sets the bits from TRIM5 down and keeps a bit while the "
            "offset stays positive. The final code is then compared with its upper neighbour, where "
            "one exists (code below 63), and the code with the smaller offset magnitude is kept. An "
            "offset beyond the DAC's range ends at code 0 or 63 and is reported as measured. The "
            "search assumes the polarity above and never detects it, so a DAC with crossed outputs "
            "shows as a large residual offset. `make trim SEED=7` runs the search on one mismatch "
            "sample and `make trim-all` on all of them.",
            "",
            f"On the {len(samples)} mismatch samples of the trim bench at {TYPICAL} "
            f"(`{EXTRACTED_COMMAND}`), the search chose codes {min(codes)} to {max(codes)}. The "
            f"offset was {fmt_span(before)} mV before trim and {fmt_span(after)} mV after it.",
            "",
        ]

    def ratings(self):
        corners = self.config["corners"]
        typical = next(corner for corner in corners if corner["name"] == TYPICAL)
        vdd = [corner["vdd"] for corner in corners]
        temp = [corner["temp"] for corner in corners]
        conditions = self.conditions
        operating = [
            ("Supply, VDD to VSS", f"{min(vdd):g}", f"{typical['vdd']:g}", f"{max(vdd):g}", "V"),
            ("Temperature", f"{min(temp):g}", f"{typical['temp']:g}", f"{max(temp):g}", "C"),
            ("Reference current into IREF", "", plain(conditions["iref_ua"]), "", "uA"),
            ("LO amplitude, peak differential", "", plain(conditions["lo_peak_differential_v"]), "", "V"),
            ("LO frequency", "", plain(conditions["lo_ghz"]), "", "GHz"),
            ("RF source impedance, differential", "", plain(conditions["rf_source_ohm"]), "", "ohm"),
            ("Load on each output", "", plain(conditions["load_pf"]), "", "pF"),
            ("TRIM5 to TRIM0", "0", "", "VDD", "V"),
        ]
        corner_rows = [(corner["name"], corner["process"], f"{corner['vdd']:g}",
                        f"{corner['temp']:g}", corner.get("res", "typical"),
                        corner.get("cap", "typical")) for corner in corners]
        validity = [
            ("1.8 V NMOS FET (nfet_01v8)", "0 to 1.95 V", "0 to 1.95 V", "+0.3 to -1.95 V"),
            ("1.8 V PMOS FET (pfet_01v8)", "0 to -1.95 V", "0 to -1.95 V", "-0.1 to +1.95 V"),
        ]
        return [
            "## Ratings and operating conditions",
            "",
            "### Absolute maximum ratings",
            "",
            "No absolute maximum rating of the kit's 1.8 V devices was found in the kit's "
            "documentation, so none is given here. The SkyWater SKY130 PDK documentation, section "
            "Device Details (subsections 1.8V NMOS FET and 1.8V PMOS FET), gives only the "
            "voltages within which the SPICE models are valid:",
            "",
            *table(("Device", "VDS", "VGS", "VBS"), validity),
            "",
            "The same section gives 0 to 5.0 V across the P+ poly precision resistors (res_high_po) "
            "and the MiM capacitors. "
            f"Note that the specification's highest supply, {max(vdd):g} V, lies above 1.95 V. A "
            "device whose gate swings from rail to rail, such as an inverter of the DAC, then sees "
            "the whole supply, so the figures at that supply rely on the models slightly outside "
            "their stated range. The macro holds no ESD protection of its own.",
            "",
            "### Recommended operating conditions",
            "",
            "The supply and temperature ranges are the specification's, and the other conditions are "
            "those of the mixer testbench, under which every figure of this datasheet was simulated.",
            "",
            *table(("Parameter", "Min", "Typ", "Max", "Unit"), operating),
            "",
            "The signed-off corners pair the process with the ends of the supply and temperature "
            "ranges:",
            "",
            *table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"),
                   corner_rows),
            "",
        ]

    def results(self):
        runs = self.runs
        header = ("Row", "Limit", *columns(self.corners, runs), "Status")
        report_path = self.report_paths["extracted"]
        rows = []
        unrecorded = []
        for row in self.config["rows"]:
            present = row_corners(row, self.corners)
            cells = []
            for corner in self.corners:
                for run in runs:
                    # the schematic record holds only the rows of its own run
                    if run.label == "schematic" and row["name"] not in self.values[run.label]:
                        cells.append("")
                        if row["name"] not in unrecorded:
                            unrecorded.append(row["name"])
                    elif corner in present:
                        cells.append(cell_value(self.values[run.label], row, corner,
                                                run.values_path))
                    else:
                        cells.append("")
            rows.append((row_label(row), limit_text(row), *cells,
                         row_status(self.report, row, report_path)))

        core_rows = []
        core_path = self.core_folder / "spec" / "values.csv"
        for row in self.core_config["rows"]:
            present = row_corners(row, self.corners)
            cells = [cell_value(self.core_values, row, corner, core_path) if corner in present else ""
                     for corner in self.corners]
            core_rows.append((row_label(dict(row, project=True)), limit_text(row), *cells,
                              row_status(self.core_report, row, self.report_paths["core"])))

        pending = sorted(name for (check, name), item in self.report["items"].items()
                         if item["pending"])
        lines = [
            "## Results",
            "",
            f"The last `{EXTRACTED_COMMAND}` ended in SIGNOFF {self.report['verdict']}, and the "
            f"last `{CORE_COMMAND}` in SIGNOFF {self.core_report['verdict']}.",
        ]
        if pending:
            lines[-1] += (f" Rows on signoff/pending at that run: {', '.join(pending)}.")
        lines += [
            "",
            f"Extracted (extr.) figures come from `{EXTRACTED_COMMAND}`, which simulates the core, "
            "the bias block and the DAC as Magic extracts them from their layouts (capacitance "
            "only), with estimated wire loads between the blocks. Schematic (sch.) figures come "
            f"from {self.schematic.phrase()}; that run simulates the blocks' schematics as LVS "
            "compares them. A row is judged at the corners that it names, and a row over mismatch samples "
            "shows its worst sample at each corner. The status is that of the extracted run.",
            "",
            *table(header, rows),
            "",
        ]
        if unrecorded:
            lines += [f"The schematic record holds no figure of {self.join_names(unrecorded)}, "
                      "whose benches it did not run.", ""]
        lines += [
            f"The drawn core alone, with its gates driven through bench resistors and NBIAS from a "
            f"bench diode, from `{CORE_COMMAND}` (extracted):",
            "",
            *table(("Row", "Limit", *self.corners, "Status"), core_rows),
            "",
        ]
        return lines + self.gain_section() + self.operating_point() + self.offset_section()

    def gain_section(self):
        points = {key: dict(values) for key, values in self.gains.items()}
        frequencies = sorted(next(iter(points.values())))
        for key, values in points.items():
            if sorted(values) != frequencies:
                raise DatasheetError(f"mixer post.log of the {key[0]} run at {key[1]} has IFs "
                                     f"{sorted(values)}, not {frequencies}")
        rows = [(f"{frequency}", *(fmt(points[(run.label, corner)][frequency])
                                   for corner in self.corners for run in self.runs))
                for frequency in frequencies]
        return [
            "### Conversion gain against IF",
            "",
            "![Conversion gain against IF](gain.png)",
            "",
            f"Conversion gain in dB from the mixer bench, extracted (solid, `{EXTRACTED_COMMAND}`) "
            f"and schematic (dashed, {SCHEMATIC_RECORD}). Each RF tone is "
            f"{plain(self.conditions['rf_tone_mv'])} mV peak, and the gain is the differential IF "
            "amplitude over the differential RF amplitude at the RFP and RFN pins.",
            "",
            *table(("IF (MHz)", *columns(self.corners, self.runs)), rows),
            "",
        ]

    def operating_point(self):
        rows = [(f"{label} ({unit})", *(fmt(self.op[(run.label, corner)][name])
                                         for corner in self.corners for run in self.runs))
                for name, label, unit in OP_FIGURES]
        for name, label, unit in (("power_mw", "Supply power", "mW"),
                                  ("offset_mv", "Output offset, untrimmed at code 32", "mV")):
            rows.append((f"{label} ({unit})", *(fmt(self.mixer[(run.label, corner)][name])
                                                for corner in self.corners for run in self.runs)))
        return [
            "### Operating point",
            "",
            "The operating point at midscale, from the op bench (an ngspice op of the whole macro "
            "followed by a transient over the LO cycle) with nominal devices. The last two rows come "
            "from the mixer bench.",
            "",
            *table(("Quantity", *columns(self.corners, self.runs)), rows),
            "",
        ]

    def offset_section(self):
        trim_row = self.spec_row("offset_trimmed")
        drift_row = self.spec_row("offset_drift")
        worst_sample = largest_magnitude({sample: values["offset_after_mv"]
                                          for sample, values in self.trim["extracted"].items()})
        worst_after = self.trim["extracted"][worst_sample]["offset_after_mv"]
        rows = []
        for corner in self.drift_corners:
            worst_drift = largest_magnitude({sample: values["offset_worst_abs_mv"]
                                             for sample, values in self.drift[corner].items()})
            nominal = self.drift_nominal[corner]
            rows.append((corner, str(int(nominal["code"])), fmt(nominal["offset_worst_abs_mv"]),
                         fmt(self.drift[corner][worst_drift]["offset_worst_abs_mv"]),
                         str(worst_drift)))
        return [
            "### Offset after trim",
            "",
            "![Offset before and after trim](offset.png)",
            "",
            f"Output offset before and after trim over the {trim_row['samples']} mismatch samples "
            f"at {TYPICAL}, from the trim bench, extracted (filled, `{EXTRACTED_COMMAND}`) and "
            f"schematic (open, {SCHEMATIC_RECORD}). The dashed lines are the specification's "
            f"limit of {trim_row['max']:g} mV. The worst extracted sample is sample {worst_sample}, "
            f"at {fmt(worst_after)} mV.",
            "",
            "### Drift of the trimmed offset",
            "",
            "![Trimmed offset over supply and temperature](drift.png)",
            "",
            "Each sample is trimmed at 27 C and 1.8 V on the corner's process and then measured at "
            "the four ends of the supply and temperature ranges, from the drift bench of "
            f"`{EXTRACTED_COMMAND}`. The specification's limit is {drift_row['max']:g} mV.",
            "",
            *table(("Corner", "Code, nominal devices", "Worst drift, nominal devices (mV)",
                    f"Worst drift, {drift_row['samples']} samples (mV)", "Worst sample"), rows),
            "",
        ]

    def model_section(self):
        agreement_row = self.spec_row("model_gain_agreement")
        iip2_row = self.spec_row("iip2_trimmed")
        runs = self.runs
        model = self.model

        def rows(names):
            return [(label, *(fmt(model[run.label][corner][name])
                              for corner in self.corners for run in runs))
                    for name, label in names]

        def bench_row(label, figures, name):
            return (label, *(fmt(figures[(run.label, corner)][name])
                             for corner in self.corners for run in runs))

        parameters = rows(MODEL_PARAMETERS) + [
            *rows((("dac_step_mv", "DAC step, model (mV per code)"),)),
            bench_row("DAC step, dac bench (mV per code)", self.dac, "dac_lsb_mv"),
            *rows((("nf_dsb_db", "DSB noise figure, model estimate (dB)"),)),
            bench_row("DSB noise figure, noise bench estimate (dB)", self.noise, "nf_dsb_db"),
        ]

        errors = {corner: model["extracted"][corner]["cg_error_db"] for corner in self.corners}
        worst_error = largest_magnitude(errors)
        iip2 = {corner: model["extracted"][corner]["iip2_dbm"] for corner in self.corners}
        lowest_iip2 = smallest(iip2)
        typical = model["extracted"][TYPICAL]
        sigma = self.trim_all["figures"]["untrimmed_sigma_mv"]
        return [
            "## Model",
            "",
            "The model bench runs in both runs at each corner. It "
            "takes its parameters from block runs on the netlists that the run simulates, by node "
            "voltages only, and predicts the conversion gain as CG = k_in x (2/pi) x eta x Gm x RL "
            "with one output pole at RL and the output capacitance. Gm x RL is the held core's gain "
            "from the gm gates, eta the fundamental of the held quad's transfer curve under the LO "
            "amplitude found at its gates, and k_in the input network's gain at the RF. The quad's "
            "common-source nets (IOP and ION) take part of the RF current while the LO switches, so "
            "the model steps those nets through the LO cycle with their time constant, read from "
            "the held core's phase at the RF beyond the output pole. It then runs the mixer bench's "
            "deck as a whole-mixer transient for comparison. Offset and IIP2 come from a seeded "
            "draw over the kit's mismatch coefficients, each draw trimmed by the same search as "
            "the transistors.",
            "",
            *table(("Parameter", *columns(self.corners, runs)), parameters),
            "",
            *table(("Figure", *columns(self.corners, runs)), rows(MODEL_AGREEMENT)),
            "",
            f"On the extracted run the model's gain differs from the transient by at most "
            f"{fmt(abs(errors[worst_error]))} dB (at {worst_error}), against the specification's "
            f"limit of {agreement_row['max']:g} dB. Its lowest IIP2 after trim is "
            f"{fmt(iip2[lowest_iip2])} dBm (at {lowest_iip2}), against the stretch limit of at "
            f"least {iip2_row['min']:g} dBm. IIP2 is a model figure, from the held core's "
            "common-mode and third-order terms reaching the IF through the drawn load and switch "
            "mismatch and the gm pair's offset.",
            "",
            "The model takes its DAC step from codes 31 and 32, the midscale carry, where the dac "
            "bench finds its largest DNL at ss, so its step there reads above the bench's mean "
            "step.",
            "",
            f"At {TYPICAL} the model's untrimmed offset sigma is {fmt(typical['offset_sigma_mv'])} mV, "
            f"against {fmt(sigma)} mV over the {len(self.trim_all['samples'])} transistor samples "
            f"of `make trim-all` ({TRIM_ALL}), a ratio of {fmt(typical['sigma_ratio'])}.",
            "",
        ]

    def noise_section(self):
        row = self.spec_row("noise_figure")
        rows = [(label, *(fmt(self.noise[(run.label, corner)][name])
                          for corner in self.corners for run in self.runs))
                for name, label in NOISE_FIGURES]
        def apart(run, corner):
            return (self.noise[(run.label, corner)]["nf_dsb_db"]
                    - self.model[run.label][corner]["nf_dsb_db"])

        model = [("DSB noise figure, model (dB)",
                  *(fmt(self.model[run.label][corner]["nf_dsb_db"])
                    for corner in self.corners for run in self.runs)),
                 ("Noise bench less model (dB)",
                  *(fmt(apart(run, corner)) for corner in self.corners for run in self.runs)),
                 ("Model gain less transient gain (dB)",
                  *(fmt(self.model[run.label][corner]["cg_db"]
                        - self.model[run.label][corner]["cg_transient_db"])
                    for corner in self.corners for run in self.runs))]
        excess = {corner: abs(apart(self.extracted, corner))
                  - abs(self.model["extracted"][corner]["cg_error_db"]) for corner in self.corners}
        widest = max(excess, key=lambda corner: excess[corner])
        return [
            "## Noise",
            "",
            "The noise bench and the model sum the DSB noise figure by one function "
            "(lemixtrim/noise_post.py) from held runs of their own. The source converts as the "
            "transistors convert it: the noise bench takes the conversion from the source's emf "
            "to the IF from a transient of the mixer deck of its own, the model from its own "
            "gain. Noise that enters before the quad (the transconductor, its tails and "
            "degeneration) reaches the IF folded from every harmonic of the LO through the "
            "quad's commutation p(t), each harmonic weighted by the common-source nets' filter "
            "at its frequency; the quad held at 24 phases of a quarter of the LO cycle, at the "
            "LO amplitude found at its gates, gives p(t) and, from what each phase adds to the "
            "commutated rest, the switching pairs' own noise at their crossings. Noise that "
            "enters after the quad (the loads and Rcm, as 4kT times the outputs' differential "
            "resistance, and the DAC's white noise) adds as it is. The DAC's flicker and the "
            "switching pairs' flicker, which moves the LO's crossings, are added at the IF; the "
            "quad moves the transconductor's and the tails' flicker to the LO.",
            "",
            *table(("Figure", *columns(self.corners, self.runs)), rows + model),
            "",
            f"The stretch limit is at most {row['max']:g} dB. The model and the noise bench "
            "differ only in the source's conversion, so their figures differ by about the "
            "model's gain error at each corner: on the extracted run the difference exceeds "
            f"that error by at most {fmt(excess[widest])} dB (at {widest}).",
            "",
        ]

    def not_covered(self):
        unfiltered = [self.noise[key]["nf_quasi_static_db"] for key in self.noise]
        drawn = self.config["drawn"]
        schematic_cells = [cell for cell in self.config["cells"] if cell not in drawn]
        notes = []
        for check in ("drc", "pex", "spec"):
            notes += self.core_report["notes"].get(check, [])
        lines = [
            "## Limitations",
            "",
            "The noise figure is an estimate, because ngspice has no periodic noise analysis and "
            "its devices are silent in a transient. The method of the Noise section leaves out "
            "the transconductor's and the tails' flicker that mismatch leaves at the IF; the "
            "change of the common-source nets' time constant over the LO cycle, which it takes "
            "at its held value; the source's noise at the LO's harmonics through the input "
            "network as it stands at the IF; and any noise that a moving quad makes and a held "
            "one does not. Without the common-source nets' filter, as a quasi-static average of "
            f"the held phases, the figure would be {fmt_span(unfiltered)} dB.",
            "",
            f"{self.schematic_phrase(schematic_cells)}The wire loads between the blocks are "
            "estimates until the top level is drawn, and the extractions hold capacitance only. IIP2 comes from the model, and sign-off runs no two-tone "
            "transistor run. One such run outside sign-off, with a known load imbalance placed in "
            "the bench, is recorded with the model's figure for the same imbalance in the Model "
            "section of the project's description.",
            "",
            f"Mismatch is simulated for the trimmed offset at {TYPICAL} and for the drift at each "
            "corner, over the samples named above. The corner crossings that the ranges allow "
            "(slow and cold, fast and hot at low supply, passives against transistors) are run "
            "outside sign-off and are recorded in the project's Corner crossings document.",
            "",
            "Quadrature I/Q pairing and an on-chip trim state machine are not part of this macro.",
            "",
        ]
        if notes:
            lines += [f"The notes of `{CORE_COMMAND}` on what it left out:", ""]
            lines += [f"- {note}" for note in notes]
            lines += [""]
        return lines

    def onchip_section(self):
        report_path = self.report_paths["autotrim"]
        path = self.build / "signoff" / "autotrim" / "spec" / "values.csv"
        rows = []
        for row in self.autotrim_config["rows"]:
            present = row_corners(row, self.corners)
            cells = [cell_value(self.autotrim_values, row, corner, path) if corner in present
                     else "" for corner in self.corners]
            rows.append((row_label(dict(row, project=False)), limit_text(row), *cells,
                         row_status(self.autotrim_report, row, report_path)))
        runs = [(corner, str(sample), str(int(values["code_a"])), str(int(values["code_b"])),
                 str(int(values["code"])), fmt(values["offset_after_mv"]))
                for (corner, sample), values in self.autotrim_runs.items()]
        model = {corner: self.extracted.log("model", corner, ("onchip_residual_worst_mv",
                                                               "onchip_residual_median_mv"))
                 for corner in self.corners}

        lines = [
            "## On-chip trim",
            "",
            "The macro can also trim itself, with a clocked comparator (lemixtrim_comp) on OUTP "
            "and OUTN and a search controller in logic beside it (lemixtrim_sar, "
            "rtl/lemixtrim_sar.sv, synthesised for sky130hd). The static TRIM pins stay, and with "
            "auto low the controller passes trim_pins to the DAC unchanged. With the LO running "
            "and the RF quiet, a start runs two successive-approximation passes of six decisions. "
            "Pass A reads the output straight and ends at the largest code cA whose output, plus "
            "the comparator's own offset, is still positive. Pass B reads it through the "
            "comparator's cross switch and ends at cB, where the offset enters with the other "
            "sign. The final code is (cA + cB + 1) >> 1, free of the comparator's static offset, "
            "within one LSB of the null.",
            "",
            *table(("Clock edge", "Event"), [
                ("E0", "start seen: code to midscale (32), CEN high, SWAP low"),
                ("E3 + 3k, k = 0 to 5", "pass A trial code k; strobe on CLK 2.5 clocks later; "
                 "COMP registered 3 clocks later"),
                ("E21", "exchange: SWAP high, code back to 32, an idle decision period"),
                ("E24 + 3k, k = 0 to 5", "pass B trial code k, its decision inverted"),
                ("E42", "final code, CEN and SWAP low, done high"),
            ]),
            "",
            "A calibration takes 43 clocks, 0.86 us at 50 MHz. CEN rises a whole idle decision "
            "period before the first strobe, because the comparator's preamp draws its tail from "
            "a leg of its own on the bias block's mirror gate PD and must settle first.",
            "",
            f"The loop runs in `{AUTOTRIM_COMMAND}`: the macro on transistors (the core, bias block "
            "and DAC extracted, the comparator from its schematic) with the controller's RTL in "
            "ngspice's d_cosim under Icarus, kit sky130hd buffers at transistor level between the "
            "bridges and the pins, a 50 MHz clock through 50 ohm, 0.5 pF on each output, and each "
            "corner's own supply and temperature. The same configuration runs the controller's "
            "self-checking bench, its reset test and the stock OpenROAD flow "
            f"(last verdict: SIGNOFF {self.autotrim_report['verdict']}).",
            "",
            *table(("Row", "Limit", *self.corners, "Status"), rows),
            "",
            *table(("Corner", "Sample", "cA", "cB", "Final code", "Offset after trim (mV)"), runs),
            "",
            "The model runs the same two-pass search on its 1000 offset draws, with the "
            "comparator's offset drawn at its 4-sigma budget of 15 mV, its decision noise and the "
            "settling lag at the strobe: worst residual "
            + ", ".join(f"{fmt(model[corner]['onchip_residual_worst_mv'])} mV at {corner}"
                        for corner in self.corners)
            + ", median "
            + ", ".join(f"{fmt(model[corner]['onchip_residual_median_mv'])} mV"
                        for corner in self.corners) + ".",
            "",
        ]
        if self.autotrim_all:
            figures = self.autotrim_all["figures"]
            lines += [
                f"`make autotrim-all` ran `{self.autotrim_all['command']}` and recorded "
                f"{int(figures['samples'])} samples in {AUTOTRIM_ALL}: worst offset after trim "
                f"{fmt(figures['worst_mv'])} mV, median {fmt(figures['median_abs_mv'])} mV, "
                f"{int(figures['over_limit'])} over 2 mV, {int(figures['failed_runs'])} runs "
                f"without a result and {int(figures['wrong_clock_count'])} with another clock "
                "count.",
                "",
            ]
        else:
            lines += [f"`make autotrim-all` has not been recorded ({AUTOTRIM_ALL} is missing).",
                      ""]
        return lines

    def text(self):
        sections = (self.header(), self.design(), self.pins(), self.trim_code(), self.ratings(),
                    self.results(), self.model_section(), self.noise_section(),
                    self.onchip_section(), self.not_covered())
        lines = [line for section in sections for line in section]
        while lines and lines[-1] == "":
            lines.pop()
        return "\n".join(lines) + "\n"

    # plots

    def plots(self, out):
        import matplotlib
        matplotlib.use("Agg")
        from matplotlib import pyplot
        from matplotlib.ticker import MaxNLocator

        pyplot.rcParams.update({"font.size": 8, "svg.hashsalt": "lemixtrim"})
        colours = dict(zip(self.corners, ("tab:blue", "tab:red", "tab:green", "tab:orange")))

        # gain against if
        figure, axes = pyplot.subplots(figsize=(6, 3.5))
        for corner in self.corners:
            for run, style in ((self.extracted, "-"), (self.schematic, "--")):
                frequencies, gains = zip(*self.gains[(run.label, corner)])
                axes.plot(frequencies, gains, style, marker="o", markersize=3,
                          color=colours[corner], label=f"{corner} {run.label}")
        axes.set_xscale("log")
        axes.set_xticks(frequencies, [str(frequency) for frequency in frequencies])
        axes.minorticks_off()
        axes.set_xlabel("IF (MHz)")
        axes.set_ylabel("Conversion gain (dB)")
        axes.set_title("Conversion gain against IF, mixer bench")
        axes.grid(True, linewidth=0.3)
        axes.legend(ncol=3, fontsize=7)
        self.save(figure, out / "gain.png")

        # offset before and after trim
        limit = self.spec_row("offset_trimmed")["max"]
        figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 3.5))
        for run, face in ((self.extracted, "tab:blue"), (self.schematic, "none")):
            samples = sorted(self.trim[run.label])
            for axes, name in ((left, "offset_before_mv"), (right, "offset_after_mv")):
                axes.plot(samples, [self.trim[run.label][sample][name] for sample in samples],
                          "o", markersize=4, markerfacecolor=face, markeredgecolor="tab:blue",
                          linestyle="none", label=run.label)
        for value in (-limit, limit):
            right.axhline(value, linestyle="--", color="black", linewidth=0.8)
        left.set_title(f"Before trim, code 32, {TYPICAL}")
        right.set_title(f"After trim, {TYPICAL}")
        for axes in (left, right):
            axes.set_xlabel("Mismatch sample")
            axes.grid(True, linewidth=0.3)
        left.set_ylabel("V(OUTP) - V(OUTN) (mV)")
        left.legend(fontsize=7)
        self.save(figure, out / "offset.png")

        # drift over supply and temperature
        figure, panels = pyplot.subplots(1, len(self.drift_corners), figsize=(6, 3.5),
                                         sharey=True, squeeze=False)
        markers = ("v", "^", "s", "D", "P", "X")
        for axes, corner in zip(panels[0], self.drift_corners):
            samples = sorted(self.drift[corner])
            points = sorted((name for name in self.drift[corner][samples[0]]
                             if DRIFT_POINT.match(name)), key=drift_point)
            axes.plot(samples, [self.drift[corner][sample]["offset_after_mv"] for sample in samples],
                      "o", color="black", markersize=4, label="27 C, 1.8 V (trim)")
            for marker, name in zip(markers, points):
                axes.plot(samples, [self.drift[corner][sample][name] for sample in samples],
                          marker, markersize=3, linestyle="none", label=drift_point_label(name))
            axes.set_title(corner)
            axes.xaxis.set_major_locator(MaxNLocator(integer=True))
            axes.set_xlabel("Mismatch sample")
            axes.grid(True, linewidth=0.3)
        panels[0][0].set_ylabel("Trimmed offset (mV)")
        panels[0][-1].legend(fontsize=6)
        figure.suptitle("Trimmed offset over supply and temperature, drift bench")
        self.save(figure, out / "drift.png")

    @staticmethod
    def save(figure, path):
        from matplotlib import pyplot
        figure.tight_layout()
        figure.savefig(path, dpi=100, metadata={"Software": None})
        pyplot.close(figure)


def drift_point(name):
    match = DRIFT_POINT.match(name)
    vdd = float(f"{match.group(1)}.{match.group(2)}")
    temp = -int(match.group(4)) if match.group(3) else int(match.group(4))
    return vdd, temp


def drift_point_label(name):
    vdd, temp = drift_point(name)
    return f"{vdd:g} V, {temp:g} C"


def generate(root, build, out, plots=True, record=None):
    sheet = Datasheet(root, build, record)
    sheet.read()
    text = sheet.text()
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / "datasheet.md").write_text(text)
    if plots:
        sheet.plots(out)
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lemixtrim.datasheet")
    parser.add_argument("--root", default=str(ROOT), help="project root (default: this checkout)")
    parser.add_argument("--build", default=None, help="folder of the runs (default: ROOT/build)")
    parser.add_argument("--out", default=None, help="folder for datasheet.md and its plots "
                                                    "(default: ROOT/doc)")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone")
    parser.add_argument("--record", default=None, help="record of the schematic column "
                        f"(default: ROOT/{SCHEMATIC_RECORD})")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    build = Path(arguments.build) if arguments.build else root / "build"
    out = Path(arguments.out) if arguments.out else root / "doc"
    try:
        generate(root, build, out, plots=not arguments.no_plots, record=arguments.record)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
