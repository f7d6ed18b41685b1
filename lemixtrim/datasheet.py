import argparse
import csv
import hashlib
import json
import math
import re
import string
import sys
import tomllib
from pathlib import Path

from lemixtrim import devices

ROOT = Path(__file__).resolve().parents[1]
# beside the writer rather than in doc/, as its fields change only with the code that fills them
TEMPLATE = Path(__file__).with_name("datasheet.md.in")
TOP = "lemixtrim"
CONFIG = "signoff/lemixtrim.toml"
TOP_NETLIST = "netlist/lemixtrim.spice"
TRIM_ALL = "results/trim_all.csv"
AUTOTRIM_ALL = "results/autotrim_all.csv"
SCHEMATIC_COMMAND = ("signoff sim signoff/lemixtrim.toml mixer op trim drift noise dac model"
                     " --schematic --out build/schematic")
SCHEMATIC_RECORD = "results/schematic.csv"
RECORD_HEADER = ["kind", "bench", "where", "name", "value", "unit"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TYPICAL = "tt"
# the drawn parts, each with signoff/NAME.toml, build/signoff/NAME/ and doc/layout_NAME.png
PARTS = {"macro": TOP, "core": "lemixtrim_core", "bias": "lemixtrim_bias",
         "dac": "lemixtrim_dac", "comp": "lemixtrim_comp"}

TRIM_FIGURES = ("code", "offset_before_mv", "offset_after_mv", "offset_after_abs_mv")
AUTOTRIM_FIGURES = ("code", "code_a", "code_b", "clocks", "offset_after_mv")
DAC_FIGURES = (("dac_lsb_mv", "Step (mV per code)"), ("dac_range_mv", "Span, code 0 to 63 (mV)"),
               ("dac_dnl_max_lsb", "Largest DNL (LSB)"), ("dac_total_ua", "Total current (uA)"),
               ("dac_tail_margin_min_mv", "Smallest sink margin (mV)"))
# the limits that the text quotes: field, row and end
QUOTED_LIMITS = (("offset_limit", "offset_trimmed", "max"), ("drift_limit", "offset_drift", "max"),
                 ("agreement_limit", "model_gain_agreement", "max"), ("iip2_limit", "iip2_trimmed", "min"),
                 ("noise_limit", "noise_figure", "max"))

DRIFT_POINT = re.compile(r"^offset_([0-9]+)v([0-9]+)_(m?)([0-9]+)_mv$")
GAIN_POINT = re.compile(r"^cg_([0-9]+)mhz_db$")
LINE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
NOTE = re.compile(r"^lowest [a-z]+ margin: \S+$")
NUMBER = re.compile(r"^[-+]?(([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?|nan|inf|infinity)$", re.IGNORECASE)
WHERE = re.compile(r"^([a-z]+)(?: sample ([0-9]+))?$")
STATISTIC = re.compile(r"^([a-z]+), ([a-z0-9/]+) of ([0-9]+) samples$")
BOX = re.compile(r"^the bounding box of \S+$")
PIN_ROW = re.compile(r"^\| (\S+) \| (?:supply|input|output) \|", re.MULTILINE)


class DatasheetError(Exception):
    pass


class Template(string.Template):
    # ${bench.figure} is a table row: that figure of both runs at every corner
    braceidpattern = r"[a-z][a-z0-9_]*(?:\.[a-z0-9_]+)?"


def table_figures(template):
    """The figures of each bench that the template's table rows name."""
    benches = {}
    for name in Template(template).get_identifiers():
        bench, _, figure = name.partition(".")
        if figure:
            benches.setdefault(bench, []).append(figure)
    return benches


# readers

def read_text(path):
    if not Path(path).is_file():
        raise DatasheetError(f"{path}: missing")
    return Path(path).read_text()


def number(text, where):
    if not NUMBER.match(text):
        raise DatasheetError(f"{where}: {text!r} is not a number")
    if not math.isfinite(float(text)):
        raise DatasheetError(f"{where}: {text} is not finite")
    return float(text)


def spice_number(text, where):
    try:
        return devices.spice_number(text)
    except devices.NetlistError as error:
        raise DatasheetError(f"{where}: {error}") from None


def add_figure(figures, text, where, twice="is given twice"):
    match = LINE.match(text)
    if not match:
        raise DatasheetError(f"{where}: unparsed line {text!r}")
    if match.group(1) in figures:
        raise DatasheetError(f"{where}: {match.group(1)} {twice}")
    figures[match.group(1)] = number(match.group(2), where)


def read_log(path):
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        if line.strip() and not NOTE.match(line.strip()):
            add_figure(figures, line.strip(), f"{path}:{index}", "is printed twice")
    return figures


def require(figures, names, path):
    missing = [name for name in names if name not in figures]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return {name: figures[name] for name in names}


def read_printed(path, names):
    # every other line of an ngspice log is the simulator's own
    figures = {}
    for index, line in enumerate(read_text(path).splitlines(), 1):
        name, where = line.split("=")[0].strip(), f"{path}:{index}"
        if name in names:
            match = re.match(rf"\s*{name}\s*=\s*(\S+)\s*$", line)
            if name in figures:
                raise DatasheetError(f"{where}: {name} is printed twice")
            if not match:
                raise DatasheetError(f"{where}: unparsed line {line.strip()!r}")
            figures[name] = number(match.group(1), where)
    return require(figures, names, path)


def add_value(rows, name, place, unit, text, where):
    """A row's value into {row: {"unit", "corners": {corner: {sample: value}}}}; a statistic's
    sample is (statistic, count), and a size row's corner is "box"."""
    match, statistic = WHERE.match(place), STATISTIC.match(place)
    if not name or not (match or statistic or BOX.match(place)):
        raise DatasheetError(f"{where}: unparsed line {','.join((name, place, unit))!r}")
    corner, sample = ((statistic.group(1), (statistic.group(2), int(statistic.group(3)))) if statistic
                      else (match.group(1), int(match.group(2) or 0)) if match else ("box", 0))
    row = rows.setdefault(name, {"unit": unit, "corners": {}})
    if row["unit"] != unit:
        raise DatasheetError(f"{where}: {name} in {unit!r}, above in {row['unit']!r}")
    if sample in row["corners"].setdefault(corner, {}):
        raise DatasheetError(f"{where}: {name} at {place} is given twice")
    row["corners"][corner][sample] = number(text, where)


def read_values(path):
    rows, lines = {}, read_text(path).splitlines()
    if not lines or next(csv.reader(lines[:1])) != VALUES_HEADER:
        raise DatasheetError(f"{path}:1: the header is not {','.join(VALUES_HEADER)}")
    for index, fields in enumerate(csv.reader(lines[1:]), 2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{index}: unparsed line {','.join(fields)!r}")
        add_value(rows, fields[0], fields[1], fields[3], fields[2], f"{path}:{index}")
    return rows


def read_report(path, root=None):
    try:
        data = json.loads(read_text(path))
        checks = data["checks"]
        report = {"verdict": str(data["verdict"]), "figures": dict(data["figures"]),
                  "inputs": dict(data["inputs"]),
                  "checks": {name: check["status"] for name, check in checks.items()},
                  "notes": {name: list(check["notes"]) for name, check in checks.items()},
                  "items": {(name, item["name"]): {"status": item["status"], "pending": item.get("pending")}
                            for name, check in checks.items() for item in check["items"]}}
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}:{error.lineno}: not JSON ({error.msg})") from None
    except (KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"{path}: not a signoff report ({error!r} is missing)") from None
    for name, value in report["figures"].items():
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise DatasheetError(f"{path}: figure {name} is {value!r}, not a finite number")
    if root is not None:
        check_inputs(report, path, root)
    return report


def changed(digests, root):
    return [name for name, digest in sorted(digests.items()) if not (Path(root) / name).is_file()
            or hashlib.sha256((Path(root) / name).read_bytes()).hexdigest() != digest]


def check_inputs(report, path, root):
    for name in changed({name: digest for name, digest in report["inputs"].items()
                         if Path(name).parts[:1] != ("build",)}, root):
        if not (Path(root) / name).is_file():
            raise DatasheetError(f"{path}: input {name} is missing from {root}")
        raise DatasheetError(f"{path}: {name} has changed since that run, so run it again")


def read_configuration(root, name):
    """Corners, rows and cells of a configuration with its included limits; drawn maps each
    cell that has a layout to it, and parasitics to its extraction ("c" or "rc")."""
    def read_toml(path):
        try:
            return tomllib.loads(read_text(path))
        except tomllib.TOMLDecodeError as error:
            raise DatasheetError(f"{path}: {error}") from None

    config = read_toml(Path(root) / name)
    sources = [(name, config, "include" in config)]
    if "include" in config:
        sources.insert(0, (config["include"], read_toml(Path(root) / config["include"]), False))
    rows, corners = [], []
    for source, content, project in sources:
        corners += content.get("corner", [])
        for row in content.get("spec", []):
            missing = [key for key in ("name", "about", "figure") if key not in row]
            if missing:
                raise DatasheetError(f"{Path(root) / source}: a [[spec]] row has no {missing[0]}")
            if "min" not in row and "max" not in row:
                raise DatasheetError(f"{Path(root) / source}: row {row['name']} has no limit")
            rows.append(dict(row, project=project))
    missing = [key for key in ("name", "process", "vdd", "temp")
               if any(key not in corner for corner in corners)]
    if not corners or missing:
        raise DatasheetError(f"{Path(root) / name}: "
                             + (f"a [[corner]] has no {missing[0]}" if corners else "no [[corner]]"))
    library, entries = config.get("library", {}), {cell["name"]: cell for cell in config.get("cell", [])}
    cells = list(dict.fromkeys(library.get("cells", []) + list(entries)))
    settings = {cell: dict(library, **entries.get(cell, {})) for cell in cells}
    drawn = {cell: setting["layout"].replace("{cell}", cell) for cell, setting in settings.items()
             if setting.get("layout")}
    return {"corners": corners, "rows": rows, "cells": cells, "drawn": drawn,
            "parasitics": {cell: settings[cell].get("parasitics", "c") for cell in drawn}}


def read_ports(path, cell=TOP):
    hits = [(index, words[2:]) for index, words in enumerate(map(str.split, read_text(path).splitlines()), 1)
            if len(words) >= 2 and words[0].lower() == ".subckt" and words[1] == cell]
    if len(hits) != 1:
        raise DatasheetError(f"{path}: {len(hits)} .subckt lines of {cell}, not one")
    if not hits[0][1]:
        raise DatasheetError(f"{path}:{hits[0][0]}: .subckt {cell} has no ports")
    return hits[0][1]


def read_conditions(deck_path, fixture_path):
    params, elements = {}, {}
    names = ("iref", "cloadp", "cloadn", "rlop", "rlon", "rrfp", "rrfn")
    for index, line in enumerate(read_text(deck_path).splitlines(), 1):
        if line.lower().startswith(".param"):
            for name, value in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                params[name.lower()] = spice_number(value, f"{deck_path}:{index}")
    for index, line in enumerate(read_text(fixture_path).splitlines(), 1):
        fields = line.split()
        if fields and fields[0].lower() in names:
            if len(fields) != 4:
                raise DatasheetError(f"{fixture_path}:{index}: unparsed line {line.strip()!r}")
            elements[fields[0].lower()] = spice_number(fields[3], f"{fixture_path}:{index}")
    require(params, ("lo_amp", "rf_amp", "flo"), deck_path)
    require(elements, names, fixture_path)
    for first, second in (("cloadp", "cloadn"), ("rlop", "rlon"), ("rrfp", "rrfn")):
        if elements[first] != elements[second]:
            raise DatasheetError(f"{fixture_path}: {first} and {second} differ")
    return {"iref": elements["iref"] * 1e6, "lo_amplitude": 2 * params["lo_amp"],
            "lo_frequency": params["flo"] / 1e9, "rf_tone": params["rf_amp"] * 1e3,
            "load": elements["cloadp"] * 1e12, "lo_source": elements["rlop"], "rf_half": elements["rrfp"],
            "rf_source": elements["rrfp"] + elements["rrfn"]}


def read_sample_record(path, header, names):
    """A record of make trim-all or make autotrim-all: the command that it ran, a line a sample
    under the header, and the summary (# name = value) after the samples."""
    lines = read_text(path).splitlines()
    if not lines or "from: " not in lines[0]:
        raise DatasheetError(f"{path}:1: no command line")
    start = next((index for index, line in enumerate(lines) if not line.startswith("#")), len(lines))
    if lines[start:start + 1] != [header]:
        raise DatasheetError(f"{path}: no header {header}")
    samples, figures = {}, {}
    for index, line in enumerate(lines[start + 1:], start + 2):
        where, fields = f"{path}:{index}", dict(zip(header.split(","), line.split(",")))
        # a run of make autotrim-all that failed gives its reason in place of its figures
        sample, failure = fields.pop("sample"), fields.pop("failure", "")
        if line.startswith("#"):
            add_figure(figures, line[1:].strip(), where)
        elif figures:
            raise DatasheetError(f"{where}: a sample after the summary")
        elif line.count(",") != header.count(",") or not sample.isdigit() or not (
                failure or fields["code"].isdigit()):
            raise DatasheetError(f"{where}: unparsed line {line!r}")
        elif int(sample) in samples:
            raise DatasheetError(f"{where}: sample {sample} is given twice")
        else:
            samples[int(sample)] = {"failure": failure} if failure else {
                name: number(text, where) for name, text in fields.items()}
    if len(samples) < 2:
        raise DatasheetError(f"{path}: {len(samples)} samples, at least two are needed")
    return {"command": lines[0].split("from: ", 1)[1], "samples": samples,
            "figures": require(figures, names, path)}


def read_lef(path, cell=TOP):
    """The box of one MACRO in Magic's LEF, in nm, and where its pins reach the box's edges:
    {"origin", "size", "pins": {pin: {"line", "shapes"}}, "edges": [(pin, side, position, metal)]}, the
    position being that of the centre along the side from the lower-left corner."""
    macro, blocks, layer, named = {"pins": {}}, [], None, False
    for index, line in enumerate(read_text(path).splitlines(), 1):
        where, words = f"{path}:{index}", line.split()
        kind, name = blocks[-1] if blocks else (None, None)
        if kind and words[:1] == ["END"] and words[1:] == ([name] if name else []):
            blocks.pop()
        elif not words or kind in ("OBS", "other"):
            continue
        elif kind is None and words[0] == "MACRO" and len(words) == 2:
            blocks.append(("MACRO" if words[1] == cell else "other", words[1]))
            named = named or words[1] == cell
        elif kind == "MACRO" and words[0] == "ORIGIN" and len(words) == 4 and words[3] == ";":
            macro["origin"] = tuple(round(number(word, where) * 1000) for word in words[1:3])
        elif kind == "MACRO" and words[0] == "SIZE" and len(words) == 5 and words[2::2] == ["BY", ";"]:
            macro["size"] = tuple(round(number(word, where) * 1000) for word in words[1:4:2])
        elif kind == "MACRO" and words[0] == "PIN" and len(words) == 2:
            blocks.append(("PIN", words[1]))
            macro["pins"][words[1]] = {"line": index, "shapes": []}
        elif (kind, words) in (("MACRO", ["OBS"]), ("PIN", ["PORT"])):
            blocks.append((words[0], None))
            layer = None
        elif kind == "PORT" and words[0] == "LAYER" and len(words) == 3 and words[2] == ";":
            layer = words[1]
        elif kind == "PORT" and words[0] == "RECT" and len(words) == 6 and words[5] == ";" and layer:
            x0, y0, x1, y1 = (round(number(word, where) * 1000) for word in words[1:5])
            macro["pins"][blocks[-2][1]]["shapes"].append(
                (layer, (min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))))
        # statements that the pin map does not need (VERSION, CLASS, FOREIGN, ANTENNA..., USE)
        elif not (kind is None and words == ["END", "LIBRARY"] or kind in (None, "MACRO", "PIN")
                  and words[-1] == ";" and words[0] not in ("ORIGIN", "SIZE", "RECT", "LAYER")):
            raise DatasheetError(f"{where}: unparsed line {line.strip()!r}")
    if blocks:
        raise DatasheetError(f"{path}: ends inside {' '.join(word for word in blocks[-1] if word)}")
    for missing, text in ((not named, "no MACRO"), ("origin" not in macro, "no ORIGIN in"),
                          ("size" not in macro, "no SIZE in"), (not macro["pins"], "no PIN in")):
        if missing:
            raise DatasheetError(f"{path}: {text} {cell}")
    left, bottom = (-value for value in macro["origin"])
    right, top = left + macro["size"][0], bottom + macro["size"][1]
    sides, edges = ("left", "bottom", "right", "top"), []
    for pin, entry in macro["pins"].items():
        if not entry["shapes"]:
            raise DatasheetError(f"{path}:{entry['line']}: PIN {pin} has no RECT")
        found = []
        for layer, (x0, y0, x1, y1) in entry["shapes"]:
            reached = (x0 == left, y0 == bottom, x1 == right, y1 == top)
            # the left and right edges are measured along y, the bottom and top along x
            along = ((y0 + y1) / 2 - bottom, (x0 + x1) / 2 - left) * 2
            for side, touches, position in zip(sides, reached, along):
                if touches and (pin, side, position, layer) not in found:
                    found.append((pin, side, position, layer))
        if not found:
            raise DatasheetError(f"{path}:{entry['line']}: pin {pin} touches no edge of the box")
        edges += found
    return dict(macro, edges=sorted(edges, key=lambda edge: (sides.index(edge[1]), edge[2], edge[0])))


# the two columns: the extracted run's folder, and the schematic run's committed record

class Run:
    label = "extracted"

    def __init__(self, folder):
        self.spec = Path(folder) / "spec"

    def log(self, bench, folder):
        path = self.spec / bench / folder / "command.log"
        if bench == "model" and not path.is_file():
            raise DatasheetError(f"{path}: missing, so the model bench has not run in the "
                                 f"extracted run (signoff run {CONFIG})")
        return read_log(path), path

    def figures(self, bench, folder, names):
        # plain decks print their figures into the ngspice log
        if bench in ("mixer", "dac"):
            return read_printed(self.spec / bench / folder / "run.log", names)
        figures, path = self.log(bench, folder)
        return require(figures, names, path)

    def gains(self, corner):
        path = self.spec / "mixer" / corner / "post.log"
        return gain_points(read_log(path), path)


class Record:
    label = "schematic"

    def __init__(self, path, root):
        self.path, self.values, self.logs, notes, digests, body = Path(path), {}, {}, {}, {}, []
        for index, line in enumerate(read_text(self.path).splitlines(), 1):
            key, _, value = line[1:].strip().partition(": ")
            if not line.startswith("#"):
                body.append((index, line))
            elif key in ("command", "made"):
                notes[key] = value
            elif key == "source" and re.fullmatch(r"\S+ [0-9a-f]{64}", value):
                digests[value.split()[0]] = value.split()[1]
            elif not line[1:].strip().startswith("generated by"):
                raise DatasheetError(f"{self.path}:{index}: unparsed line {line!r}")
        if not notes.get("command") or not notes.get("made") or not digests:
            raise DatasheetError(f"{self.path}: no command, made or source lines")
        if not body or next(csv.reader([body[0][1]])) != RECORD_HEADER:
            raise DatasheetError(f"{self.path}: the header is not {','.join(RECORD_HEADER)}")
        for (index, _), fields in zip(body[1:], csv.reader(line for _, line in body[1:])):
            where = f"{self.path}:{index}"
            kind, bench, place, name, text, unit = fields if len(fields) == len(RECORD_HEADER) else [""] * 6
            if kind == "row" and WHERE.match(place):
                add_value(self.values, name, place, unit, text, where)
            elif kind == "figure" and bench and place and name:
                add_figure(self.logs.setdefault((bench, place), {}), f"{name} = {text}", where,
                           f"of {bench} at {place} is given twice")
            else:
                raise DatasheetError(f"{where}: unparsed line {','.join(fields)!r}")
        stale = changed(digests, root)
        self.phrase = (f"the committed record {SCHEMATIC_RECORD}, which `make schematic` wrote from "
                       f"`{notes['command']}` on {notes['made']}" + (
                           f"; {len(stale)} of its {len(digests)} sources have changed since "
                           f"({', '.join(stale)})" if stale
                           else f", with all {len(digests)} of its sources as they are checked out"))

    def log(self, bench, folder):
        if (bench, folder) not in self.logs:
            raise DatasheetError(f"{self.path}: no figures of {bench} at {folder}, so "
                                 "make schematic has to run again")
        return self.logs[(bench, folder)]

    def figures(self, bench, folder, names):
        return require(self.log(bench, folder), names, self.path)

    def gains(self, corner):
        return gain_points(self.log("mixer", corner), f"{self.path} at {corner}")


def gain_points(figures, where):
    points = sorted((int(match.group(1)), value) for name, value in figures.items()
                    if (match := GAIN_POINT.match(name)))
    if len(points) < 2:
        raise DatasheetError(f"{where}: fewer than two cg_<IF>mhz_db figures")
    return points


# picks and words

def largest_magnitude(values):
    # the first one wins a tie
    return max(values, key=lambda key: abs(values[key]))


def fmt(value, digits=3):
    if value == 0:
        return "0"
    return f"{value:.{max(0, digits - 1 - math.floor(math.log10(abs(value))))}f}"


def plain(value):
    return f"{round(value, 9):g}"


def fmt_span(values):
    low, high = fmt(min(values)), fmt(max(values))
    return low if low == high else f"{low} to {high}"


def limit_text(row):
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}"
    return f"at least {row['min']:g}" if "min" in row else f"at most {row['max']:g}"


def table_row(cells):
    return "| " + " | ".join(str(cell) for cell in cells) + " |"


def table(header, rows):
    return "\n".join([table_row(header), "|" + "---|" * len(header), *map(table_row, rows)])


def join_names(names):
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def row_corners(row, corners):
    if "corners" in row:
        return list(row["corners"])
    return [TYPICAL] if "samples" in row else list(corners)


def is_size(row):
    return row["figure"].rpartition(".")[2] in ("area_um2", "width_um", "height_um")


def row_label(row):
    label = row["about"] + (f" ({row['unit']})" if row.get("unit") else "")
    if "statistic" in row:
        label += f", {row['statistic']} of {row['samples']} samples"
    elif "samples" in row:
        label += f", worst of {row['samples']} samples"
    return label + (", project row" if row["project"] else "")


def cell_value(values, row, corner, path):
    """A row's figure at one corner: the single value, or the worst (or range) of its samples;
    a row with no unit is a count or a flag, printed whole."""
    entry, where = values.get(row["name"]), f"{path}: row {row['name']} at {corner}"
    if entry is None:
        raise DatasheetError(f"{path}: no values of row {row['name']}")
    if entry["unit"] != row.get("unit", ""):
        raise DatasheetError(f"{path}: row {row['name']} is in {entry['unit']!r}, "
                             f"its limit in {row.get('unit', '')!r}")
    samples = entry["corners"].get(corner)
    sampled = "samples" in row and "statistic" not in row
    if not samples:
        raise DatasheetError(f"{path}: no values of row {row['name']} at {corner}")
    if "statistic" in row and set(samples) != {(row["statistic"], row["samples"])}:
        raise DatasheetError(f"{where} has no {row['statistic']} of {row['samples']} samples")
    if sampled and set(samples) != set(range(1, row["samples"] + 1)):
        raise DatasheetError(f"{where} has samples {sorted(samples)}, not 1 to {row['samples']}")
    if "samples" not in row and set(samples) != {0}:
        raise DatasheetError(f"{where} has samples, and its limit asks for none")
    # the sample nearest to failing a one-sided limit, or the range within two limits
    if sampled and "min" in row and "max" in row:
        return fmt_span(samples.values())
    picked = (max if "max" in row else min)(samples.values()) if sampled else next(iter(samples.values()))
    return str(int(picked)) if not row.get("unit") and picked.is_integer() else fmt(picked)


def row_status(report, row, path):
    item = report["items"].get(("spec", row["name"]))
    if item and item["status"] in ("pass", "fail"):
        return "met" if item["status"] == "pass" else "open, pending" if item["pending"] else "not met"
    if item:
        raise DatasheetError(f"{path}: row {row['name']} has status {item['status']!r}")
    prefix = f"stretch row {row['name']}, "
    for note in report["notes"].get("spec", []) if row.get("stretch") else ():
        if note.startswith(prefix):
            phrase = note[len(prefix):].split(":")[0]
            known = [word for word in ("not measured", "not met", "met") if phrase.startswith(word)]
            if not known:
                raise DatasheetError(f"{path}: stretch row {row['name']} is {phrase!r}")
            return f"{known[0]}, stretch"
    raise DatasheetError(f"{path}: no status of row {row['name']}")


def checks_phrase(report, path, words):
    missing = [check for check in words if check not in report["checks"]]
    if missing:
        raise DatasheetError(f"{path}: no {missing[0]} check")
    passed = [word for check, word in words.items() if report["checks"][check] == "pass"]
    failed = [word for check, word in words.items() if report["checks"][check] != "pass"]
    return " and ".join(f"{verb} {join_names(names)}"
                        for verb, names in (("passes", passed), ("fails", failed)) if names)


def extraction(config, path):
    """What a configuration simulates, and what its extracted figures leave out."""
    drawn, cells = config["drawn"], config["cells"]
    holds = "capacitance and wire resistance" if "rc" in config["parasitics"].values() else "capacitance only"
    if TOP in drawn:
        whole = f"the whole macro as Magic extracts it from {drawn[TOP]}"
        return (f"{whole} ({holds})",
                f"Every extracted figure comes from {whole}, and the extraction holds {holds}.")
    extracted = [cell for cell in cells if cell in drawn]
    schematic = [cell for cell in cells if cell not in drawn]
    if not extracted:
        raise DatasheetError(f"{path}: no cell is listed with a layout")
    text = (f"{join_names(extracted)} as Magic extracts "
            f"{'it from its layout' if len(extracted) == 1 else 'them from their own layouts'} ({holds})")
    limits = ("The top level is not extracted, so the wiring between the blocks is not simulated as "
              f"drawn, and the blocks' extractions hold {holds}.")
    if schematic:
        text += f" and {join_names(schematic)} from {'its' if len(schematic) == 1 else 'their'} schematic"
        subject = (f"The cell {schematic[0]} is" if len(schematic) == 1
                   else f"The cells {join_names(schematic)} are")
        limits = f"{subject} simulated from the netlist, with no layout extracted. {limits}"
    return text, limits


# the sheet

def read(root, build, record=None):
    root, build = Path(root), Path(build)
    config = read_configuration(root, CONFIG)
    corners = [corner["name"] for corner in config["corners"]]
    if TYPICAL not in corners:
        raise DatasheetError(f"{root / CONFIG}: no corner {TYPICAL}")
    runs = (Record(record or root / SCHEMATIC_RECORD, root), Run(build / "signoff" / TOP))
    extracted = runs[1]
    template = read_text(TEMPLATE)
    sheet = {"root": root, "build": build, "config": config, "corners": corners, "runs": runs,
             "template": template, "benches": table_figures(template)}

    # the model logs first, because they are the part most likely to be missing
    benches = dict(sheet["benches"], dac=sheet["benches"].get("dac", []) + [name for name, _ in DAC_FIGURES])
    for bench in sorted(benches, key=lambda bench: bench != "model"):
        sheet[bench] = {(run.label, corner): run.figures(bench, corner, benches[bench])
                        for run in runs for corner in corners}
    for run in runs:
        sheet["model"][(run.label, TYPICAL)].update(run.figures("model", TYPICAL, ["sigma_ratio"]))
    sheet["onchip"] = {corner: extracted.figures("model", corner, (
        "onchip_residual_worst_mv", "onchip_residual_median_mv")) for corner in corners}
    sheet["reports"] = {name: read_report(report_path(sheet, name), root)
                        for name in (TOP, *PARTS, "autotrim")}
    for name in PARTS:
        if not (root / "doc" / f"layout_{name}.png").is_file():
            raise DatasheetError(f"{root}/doc/layout_{name}.png: missing, make layout-png draws it")
    sheet["configs"] = {TOP: config, **{name: read_configuration(root, f"signoff/{name}.toml")
                                        for name in ("core", "macro", "autotrim")}}
    sheet["values"] = {"schematic": (runs[0].path, runs[0].values)}
    for name in (TOP, "core", "macro", "autotrim"):
        path = build / "signoff" / name / "spec" / "values.csv"
        sheet["values"][name] = (path, read_values(path))
    onchip, autotrim = spec_row(sheet, "onchip_offset_trimmed", "autotrim"), Run(build / "signoff/autotrim")
    sheet["autotrim"] = {(corner, sample): autotrim.figures("autotrim", f"{corner}_sample_{sample}",
                                                            AUTOTRIM_FIGURES)
                         for corner in row_corners(onchip, corners)
                         for sample in range(1, onchip["samples"] + 1)}
    sheet["autotrim_all"] = (read_sample_record(
        root / AUTOTRIM_ALL, "sample,code,clocks,offset_after_mv,failure",
        ("samples", "failed_runs", "over_limit", "wrong_clock_count", "worst_mv", "median_abs_mv"))
        if (root / AUTOTRIM_ALL).is_file() else None)

    # the abstract's pins must be the netlist's ports, and so must the template's pin table, in order
    ports, sheet["lef"] = read_ports(root / TOP_NETLIST), read_lef(build / f"{TOP}.lef")
    for where, pins, ordered in ((f"{build / TOP}.lef: the pins", list(sheet["lef"]["pins"]), False),
                                 (f"{TEMPLATE}: the pin table", PIN_ROW.findall(template), True)):
        unmatched = sorted(set(ports) ^ set(pins)) or (["their order"] if ordered and pins != ports else [])
        if unmatched:
            raise DatasheetError(f"{where} and the ports of {TOP_NETLIST} differ in {', '.join(unmatched)}")
    sheet["ports"] = ports
    sheet["conditions"] = read_conditions(root / "bench/mixer.sp", root / "bench/fixture.spice")
    sheet["trim_all"] = read_sample_record(root / TRIM_ALL, "sample,code,offset_before_mv,offset_after_mv",
                                           ("untrimmed_sigma_mv", "worst_untrimmed_mv", "worst_trimmed_mv"))
    sheet["gains"] = {(run.label, corner): run.gains(corner) for run in runs for corner in corners}
    samples = range(1, spec_row(sheet, "offset_trimmed")["samples"] + 1)
    sheet["trim"] = {run.label: {sample: run.figures("trim", f"{TYPICAL}_sample_{sample}", TRIM_FIGURES)
                                 for sample in samples} for run in runs}

    # sample 0 is the corner's nominal devices
    def drift_log(folder):
        figures, path = extracted.log("drift", folder)
        points = sorted(name for name in figures if DRIFT_POINT.match(name))
        return require(figures, ("code", "offset_after_mv", "offset_worst_abs_mv",
                                 *(points or ["offset_<supply>_<temperature>_mv"])), path)

    drift = spec_row(sheet, "offset_drift")
    sheet["drift"] = {corner: {sample: drift_log(f"{corner}_sample_{sample}" if sample else corner)
                               for sample in range(drift["samples"] + 1)}
                      for corner in row_corners(drift, corners)}
    return sheet


def spec_row(sheet, name, config=TOP):
    row = next((row for row in sheet["configs"][config]["rows"] if row["name"] == name), None)
    if row is None:
        raise DatasheetError(f"{sheet['root']}/signoff/{config}.toml: no row {name}")
    return row


def report_path(sheet, name):
    return sheet["build"] / "signoff" / name / "report.json"


def columns(sheet):
    return [f"{corner} {short}" for corner in sheet["corners"] for short in ("sch.", "extr.")]


def both(sheet, figures, name=None):
    # a table row's cells, both runs at every corner, schematic first
    keys = [(run.label, corner) for corner in sheet["corners"] for run in sheet["runs"]]
    return " | ".join(fmt(figures[key] if name is None else figures[key][name]) for key in keys)


def rows_table(sheet, name, runs, project=None):
    """A configuration's rows but its sizes at each corner of each run, with their status; the
    schematic record holds only the rows of its own run, and the others are blank and listed."""
    corners, report, unrecorded, lines = sheet["corners"], sheet["reports"][name], [], []
    for row in (row for row in sheet["configs"][name]["rows"] if not is_size(row)):
        cells = []
        for corner in corners:
            for run in runs:
                path, values = sheet["values"][run]
                judged = corner in row_corners(row, corners)
                if run == "schematic" and row["name"] not in values:
                    unrecorded += [] if row["name"] in unrecorded else [row["name"]]
                    judged = False
                cells.append(cell_value(values, row, corner, path) if judged else "")
        lines.append((row_label(row if project is None else dict(row, project=project)), limit_text(row),
                      *cells, row_status(report, row, report_path(sheet, name))))
    header = ("Row", "Limit", *(columns(sheet) if len(runs) > 1 else corners), "Status")
    return table(header, lines), unrecorded


def layout_fields(sheet):
    fields, area, lef = {}, {}, sheet["lef"]
    words = {"drc": "DRC", "lvs": "LVS", "pex": "extraction"}
    for part, cell in PARTS.items():
        report, path = sheet["reports"][part], report_path(sheet, part)
        figures = require(report["figures"], (f"{cell}.area_um2", f"{cell}.wiring_fF"), path)
        area[part] = figures[f"{cell}.area_um2"]
        fields[f"{part}_area"] = fmt(area[part], 4)
        fields[f"{part}_wiring"] = fmt(figures[f"{cell}.wiring_fF"])
        fields[f"{part}_checks"] = checks_phrase(
            report, path, dict(words, lef="the abstract's check") if part == "macro" else words)
    blocks = sum(area.values()) - area["macro"]
    outputs = [sheet["op"][("extracted", corner)][name] for corner in sheet["corners"]
               for name in ("op_outp_v", "op_outn_v")]
    return dict(fields, blocks_area=fmt(blocks, 4), blocks_share=fmt(100 * blocks / area["macro"]),
                lef_width=f"{lef['size'][0] / 1000:.3f}", lef_height=f"{lef['size'][1] / 1000:.3f}",
                lef_pin_count=str(len(lef["pins"])), pin_count=str(len(sheet["ports"])),
                ports=" ".join(sheet["ports"]), outputs=fmt_span(outputs),
                pin_map=table(("Pin", "Side", "Position (um)", "Metal"), [
                    (pin, side, f"{position / 1000:.3f}", layer)
                    for pin, side, position, layer in lef["edges"]]))


def results_fields(sheet):
    report, macro = sheet["reports"][TOP], sheet["reports"]["macro"]
    results, unrecorded = rows_table(sheet, TOP, ("schematic", TOP))
    pending = sorted(name for (_, name), item in report["items"].items() if item["pending"])
    path, values = sheet["values"]["macro"]
    sizes = []
    for row in filter(is_size, sheet["configs"]["macro"]["rows"]):
        about, unit = row["about"][0].lower() + row["about"][1:], row.get("unit", "")
        sizes.append(f"The {about} is {cell_value(values, row, 'box', path)} {unit}, against a limit of "
                     f"{limit_text(row)} {unit} ({row_status(macro, row, report_path(sheet, 'macro'))}).")
    netlists, limits = extraction(sheet["config"], sheet["root"] / CONFIG)
    notes = [note for check in ("drc", "pex", "spec")
             for note in sheet["reports"]["core"]["notes"].get(check, [])]
    return {"verdict": report["verdict"], "core_verdict": sheet["reports"]["core"]["verdict"],
            "macro_verdict": macro["verdict"], "macro_size_rows": " ".join(sizes),
            "pending": f" Rows on signoff/pending at that run: {', '.join(pending)}." if pending else "",
            "extracted_netlists": netlists, "extraction_limits": limits, "results_table": results,
            "unrecorded": (f"The schematic record holds no figure of {join_names(unrecorded)}, whose "
                           "benches it did not run." if unrecorded else ""),
            "core_table": rows_table(sheet, "core", ("core",), project=True)[0],
            "macro_table": rows_table(sheet, "macro", ("macro",), project=True)[0],
            "core_notes": ("The notes of `signoff run signoff/core.toml` on what it left out:\n\n"
                           + "\n".join(f"- {note}" for note in notes) if notes else "")}


def figures_fields(sheet):
    corners, model, noise, dac = sheet["corners"], sheet["model"], sheet["noise"], sheet["dac"]
    points = {key: dict(values) for key, values in sheet["gains"].items()}
    frequencies = sorted(next(iter(points.values())))
    for (label, corner), values in points.items():
        if sorted(values) != frequencies:
            raise DatasheetError(f"mixer post.log of the {label} run at {corner} has IFs "
                                 f"{sorted(values)}, not {frequencies}")

    def extracted(figures, name):
        return {corner: figures[("extracted", corner)][name] for corner in corners}

    errors, iip2 = extracted(model, "cg_error_db"), extracted(model, "iip2_dbm")
    apart = {key: noise[key]["nf_dsb_db"] - model[key]["nf_dsb_db"] for key in noise}
    excess = {corner: abs(apart[("extracted", corner)]) - abs(errors[corner]) for corner in corners}
    trims = sheet["trim"]["extracted"]
    worst_sample = largest_magnitude({sample: trim["offset_after_mv"] for sample, trim in trims.items()})
    codes = [int(trim["code"]) for trim in trims.values()]
    drift_rows = []
    for corner, drift in sheet["drift"].items():
        worst = {sample: drift[sample]["offset_worst_abs_mv"] for sample in drift if sample}
        widest = largest_magnitude(worst)
        drift_rows.append(table_row((corner, int(drift[0]["code"]), fmt(drift[0]["offset_worst_abs_mv"]),
                                     fmt(worst[widest]), widest)))
    fields = {f"{bench}.{name}": both(sheet, sheet[bench], name) for bench, names in sheet["benches"].items()
              for name in names}
    fields.update({field: f"{spec_row(sheet, name)[end]:g}" for field, name, end in QUOTED_LIMITS})
    fields.update({name: plain(value) for name, value in sheet["conditions"].items()})
    conditions, typical = sheet["config"]["corners"], model[("extracted", TYPICAL)]
    for key in ("vdd", "temp"):
        fields.update({f"{key}_min": f"{min(corner[key] for corner in conditions):g}",
                       f"{key}_max": f"{max(corner[key] for corner in conditions):g}",
                       f"{key}_typical": f"{conditions[corners.index(TYPICAL)][key]:g}"})
    return dict(
        fields, columns=" | ".join(columns(sheet)), column_rules="---|" * len(columns(sheet)),
        corner_table=table(("Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors", "Capacitors"), [
            (corner["name"], corner["process"], f"{corner['vdd']:g}", f"{corner['temp']:g}",
             corner.get("res", "typical"), corner.get("cap", "typical")) for corner in conditions]),
        noise_less_model=both(sheet, apart),
        model_less_transient=both(sheet, {key: values["cg_db"] - values["cg_transient_db"]
                                          for key, values in model.items()}),
        gain_rows="\n".join(table_row((frequency, both(sheet, {key: values[frequency]
                                                               for key, values in points.items()})))
                            for frequency in frequencies),
        largest_step_corner=largest_magnitude(extracted(dac, "dac_lsb_mv")),
        dac_table=table(("Figure", *corners), [(label, *map(fmt, extracted(dac, name).values()))
                                                for name, label in DAC_FIGURES]),
        trim_samples=str(len(trims)), trim_codes=f"{min(codes)} to {max(codes)}",
        trim_before=fmt_span([trim["offset_before_mv"] for trim in trims.values()]),
        trim_after=fmt_span([trim["offset_after_mv"] for trim in trims.values()]),
        worst_sample=str(worst_sample), worst_after=fmt(trims[worst_sample]["offset_after_mv"]),
        drift_samples=str(spec_row(sheet, "offset_drift")["samples"]), drift_rows="\n".join(drift_rows),
        gain_error=fmt(abs(errors[largest_magnitude(errors)])), gain_error_corner=largest_magnitude(errors),
        lowest_iip2=fmt(min(iip2.values())), lowest_iip2_corner=min(iip2, key=iip2.get),
        model_sigma=fmt(typical["offset_sigma_mv"]), sigma_ratio=fmt(typical["sigma_ratio"]),
        trim_all_sigma=fmt(sheet["trim_all"]["figures"]["untrimmed_sigma_mv"]),
        trim_all_samples=str(len(sheet["trim_all"]["samples"])),
        noise_excess=fmt(max(excess.values())), noise_excess_corner=max(excess, key=excess.get),
        unfiltered_nf=fmt_span([values["nf_quasi_static_db"] for values in noise.values()]))


def onchip_fields(sheet):
    onchip, record = sheet["onchip"], sheet["autotrim_all"]
    fields = {
        "autotrim_netlists": extraction(sheet["configs"]["autotrim"],
                                        sheet["root"] / "signoff/autotrim.toml")[0],
        "autotrim_verdict": sheet["reports"]["autotrim"]["verdict"],
        "autotrim_table": rows_table(sheet, "autotrim", ("autotrim",), project=False)[0],
        "autotrim_runs": table(("Corner", "Sample", "cA", "cB", "Final code", "Offset after trim (mV)"), [
            (corner, sample, *(int(run[name]) for name in ("code_a", "code_b", "code")),
             fmt(run["offset_after_mv"])) for (corner, sample), run in sheet["autotrim"].items()]),
        "onchip_worst": ", ".join(f"{fmt(figures['onchip_residual_worst_mv'])} mV at {corner}"
                                  for corner, figures in onchip.items()),
        "onchip_median": ", ".join(f"{fmt(figures['onchip_residual_median_mv'])} mV"
                                   for figures in onchip.values()),
        "autotrim_all": f"`make autotrim-all` has not been recorded ({AUTOTRIM_ALL} is missing).",
    }
    if record:
        figures = {name: value if name.endswith("_mv") else int(value)
                   for name, value in record["figures"].items()}
        fields["autotrim_all"] = (
            f"`make autotrim-all` ran `{record['command']}` and recorded {figures['samples']} samples in "
            f"{AUTOTRIM_ALL}: worst offset after trim {fmt(figures['worst_mv'])} mV, median "
            f"{fmt(figures['median_abs_mv'])} mV, {figures['over_limit']} over 2 mV, "
            f"{figures['failed_runs']} runs without a result and {figures['wrong_clock_count']} with "
            "another clock count.")
    return fields


def fill(template, found, path=TEMPLATE):
    text, lines = Template(template), template.splitlines()
    if not text.is_valid():
        index = next(index for index, line in enumerate(lines, 1) if not Template(line).is_valid())
        raise DatasheetError(f"{path}:{index}: a $ that is no placeholder (a dollar is written $$)")
    for name in text.get_identifiers():
        if name not in found:
            index = next(index for index, line in enumerate(lines, 1)
                         if name in Template(line).get_identifiers())
            raise DatasheetError(f"{path}:{index}: ${{{name}}} is not filled")
    unknown = sorted(set(found) - set(text.get_identifiers()))
    if unknown:
        raise DatasheetError(f"{path}: no placeholder for {', '.join(unknown)}")
    # an empty generated paragraph leaves no run of blank lines behind
    return re.sub(r"\n{3,}", "\n\n", text.substitute(found)).rstrip("\n") + "\n"


# plots

def draw_plots(sheet, out):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    from matplotlib.ticker import MaxNLocator

    pyplot.rcParams.update({"font.size": 8, "svg.hashsalt": "lemixtrim"})
    colours = dict(zip(sheet["corners"], ("tab:blue", "tab:red", "tab:green", "tab:orange")))
    schematic, extracted = sheet["runs"]

    def save(figure, name):
        figure.tight_layout()
        figure.savefig(out / name, dpi=100, metadata={"Software": None})
        pyplot.close(figure)

    # gain against if
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    for corner in sheet["corners"]:
        for run, style in ((extracted, "-"), (schematic, "--")):
            frequencies, gains = zip(*sheet["gains"][(run.label, corner)])
            axes.plot(frequencies, gains, style, marker="o", markersize=3, color=colours[corner],
                      label=f"{corner} {run.label}")
    axes.set_xscale("log")
    axes.set_xticks(frequencies, [str(frequency) for frequency in frequencies])
    axes.minorticks_off()
    axes.set(xlabel="IF (MHz)", ylabel="Conversion gain (dB)",
             title="Conversion gain against IF, mixer bench")
    axes.grid(True, linewidth=0.3)
    axes.legend(ncol=3, fontsize=7)
    save(figure, "gain.png")

    # offset before and after trim
    limit = spec_row(sheet, "offset_trimmed")["max"]
    figure, (left, right) = pyplot.subplots(1, 2, figsize=(6, 3.5))
    for run, face in ((extracted, "tab:blue"), (schematic, "none")):
        samples = sorted(sheet["trim"][run.label])
        for axes, name in ((left, "offset_before_mv"), (right, "offset_after_mv")):
            axes.plot(samples, [sheet["trim"][run.label][sample][name] for sample in samples], "o",
                      markersize=4, markerfacecolor=face, markeredgecolor="tab:blue",
                      linestyle="none", label=run.label)
    for value in (-limit, limit):
        right.axhline(value, linestyle="--", color="black", linewidth=0.8)
    for axes, title in ((left, f"Before trim, code 32, {TYPICAL}"), (right, f"After trim, {TYPICAL}")):
        axes.set(title=title, xlabel="Mismatch sample")
        axes.grid(True, linewidth=0.3)
    left.set_ylabel("V(OUTP) - V(OUTN) (mV)")
    left.legend(fontsize=7)
    save(figure, "offset.png")

    # drift over supply and temperature
    def drift_point(name):
        supply, tenths, below, degrees = DRIFT_POINT.match(name).groups()
        return float(f"{supply}.{tenths}"), -int(degrees) if below else int(degrees)

    figure, panels = pyplot.subplots(1, len(sheet["drift"]), figsize=(6, 3.5), sharey=True, squeeze=False)
    for axes, (corner, drift) in zip(panels[0], sheet["drift"].items()):
        samples = sorted(sample for sample in drift if sample)
        points = sorted((name for name in drift[samples[0]] if DRIFT_POINT.match(name)), key=drift_point)
        axes.plot(samples, [drift[sample]["offset_after_mv"] for sample in samples], "o", color="black",
                  markersize=4, label="27 C, 1.8 V (trim)")
        for marker, name in zip(("v", "^", "s", "D", "P", "X"), points):
            axes.plot(samples, [drift[sample][name] for sample in samples], marker, markersize=3,
                      linestyle="none", label="{:g} V, {:g} C".format(*drift_point(name)))
        axes.set(title=corner, xlabel="Mismatch sample")
        axes.xaxis.set_major_locator(MaxNLocator(integer=True))
        axes.grid(True, linewidth=0.3)
    panels[0][0].set_ylabel("Trimmed offset (mV)")
    panels[0][-1].legend(fontsize=6)
    figure.suptitle("Trimmed offset over supply and temperature, drift bench")
    save(figure, "drift.png")


def generate(root, build, out, plots=True, record=None):
    sheet, found = read(root, build, record), {"typical": TYPICAL}
    found["record"] = sheet["runs"][0].phrase
    for part in (layout_fields, results_fields, figures_fields, onchip_fields):
        found.update(part(sheet))
    text = fill(sheet["template"], found)
    Path(out).mkdir(parents=True, exist_ok=True)
    (Path(out) / "datasheet.md").write_text(text)
    if plots:
        draw_plots(sheet, Path(out))
    return text


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m lemixtrim.datasheet")
    parser.add_argument("--root", default=str(ROOT), help="project root (default: this checkout)")
    parser.add_argument("--build", help="folder of the runs (default: ROOT/build)")
    parser.add_argument("--out", help="folder for datasheet.md and its plots (default: ROOT/doc)")
    parser.add_argument("--no-plots", action="store_true", help="write the text alone")
    parser.add_argument("--record", help=f"schematic column's record (default: ROOT/{SCHEMATIC_RECORD})")
    arguments = parser.parse_args(argv)
    root = Path(arguments.root)
    out = Path(arguments.out or root / "doc")
    try:
        generate(root, Path(arguments.build or root / "build"), out, not arguments.no_plots, arguments.record)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {out / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
