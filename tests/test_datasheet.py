import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from lemixtrim import datasheet, schematic_record
from lemixtrim.datasheet import DatasheetError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
CORNERS = ("tt", "ss", "ff")
RUN_FOLDERS = {"extracted": "signoff/lemixtrim", "schematic": "schematic"}
RUN_SHIFT = {"extracted": 0.0, "schematic": 0.5}
CORNER_SHIFT = {"tt": 0.0, "ss": 1.0, "ff": -1.0}
IF_MHZ = (10, 30, 70, 150, 310, 630)
AREAS = {"macro": 30000.0, "core": 7992.3, "bias": 11636.2, "dac": 5210.2, "comp": 1791.2}
BENCHES = datasheet.table_figures(datasheet.TEMPLATE.read_text())
TRIM_ALL = ("sample,code,offset_before_mv,offset_after_mv",
            ("untrimmed_sigma_mv", "worst_untrimmed_mv", "worst_trimmed_mv"))


def copy_case(tmp_path, name, edit=None):
    text = (CASES / name).read_text()
    path = tmp_path / name
    path.write_text(edit(text) if edit else text)
    return path


# logs of a post script or a command bench

def test_reads_a_post_log():
    figures = datasheet.read_log(CASES / "datasheet_post.log")
    assert figures["cg_10mhz_db"] == 7.1477
    assert figures["cg_630mhz_db"] == -1.3077
    assert figures["bw_mhz"] == 243.77


def test_command_log_passes_over_the_margin_notes():
    figures = datasheet.read_log(CASES / "datasheet_command.log")
    assert figures["offset_1v62_m40_mv"] == 0.125878
    assert figures["offset_1v98_85_mv"] == -0.313052
    assert figures["code"] == 36


@pytest.mark.parametrize("old, new, message", [
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db = 7.08.89", "not a number"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db = 7_0889", "not a number"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db = nan", "not finite"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db = -inf", "not finite"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db = 1e999", "not finite"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_db =", "unparsed line"),
    ("cg_30mhz_db = 7.0889", "cg_30mhz_d", "unparsed line"),
    ("cg_30mhz_db = 7.0889", "Error: no such vector", "unparsed line"),
    ("cg_30mhz_db = 7.0889", "cg_10mhz_db = 7.0889", "printed twice"),
])
def test_bad_post_logs_fail_on_their_line(tmp_path, old, new, message):
    path = copy_case(tmp_path, "datasheet_post.log", lambda text: text.replace(old, new))
    with pytest.raises(DatasheetError, match=f"datasheet_post.log:2: .*{message}"):
        datasheet.read_log(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(DatasheetError, match="command.log: missing"):
        datasheet.read_log(tmp_path / "command.log")


def test_cut_off_log_lacks_its_last_figures(tmp_path):
    path = copy_case(tmp_path, "datasheet_command.log", lambda text: text.split("offset_1v98")[0])
    figures = datasheet.read_log(path)
    with pytest.raises(DatasheetError, match="no offset_1v98_m40_mv, offset_worst_abs_mv"):
        datasheet.require(figures, ("code", "offset_1v98_m40_mv", "offset_worst_abs_mv"), path)


# ngspice logs

def test_reads_printed_figures_and_not_the_measures():
    figures = datasheet.read_printed(CASES / "datasheet_run.log", ("power_mw", "offset_mv"))
    assert figures == {"power_mw": 1.554428, "offset_mv": -0.7900954}


@pytest.mark.parametrize("old, new, message", [
    ("power_mw = 1.5544280000e+00", "", "no power_mw"),
    ("power_mw = 1.5544280000e+00", "power_mw = 1.55x", "not a number"),
    ("power_mw = 1.5544280000e+00", "power_mw = ", "unparsed line"),
    ("power_mw = 1.5544280000e+00", "power_mw = nan", "not finite"),
    ("offset_mv = -7.900954000e-01", "offset_mv = 1\npower_mw = 2", "printed twice"),
])
def test_bad_ngspice_logs_fail(tmp_path, old, new, message):
    path = copy_case(tmp_path, "datasheet_run.log", lambda text: text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_printed(path, ("power_mw", "offset_mv"))


# values.csv

def test_reads_values():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    assert values["conversion_gain"]["unit"] == "dB"
    assert values["conversion_gain"]["corners"]["ss"] == {0: 8.686}
    assert values["offset_trimmed"]["corners"]["tt"][2] == 0.0171566
    assert values["dac_monotonic"]["unit"] == ""


def test_reads_a_size_row_at_its_bounding_box():
    values = datasheet.read_values(CASES / "datasheet_macro_values.csv")
    assert values["macro_area"] == {"unit": "um2", "corners": {"box": {0: 23817.4}}}
    row = {"name": "macro_area", "figure": "lemixtrim.area_um2", "max": 25000, "unit": "um2"}
    assert datasheet.is_size(row)
    assert datasheet.cell_value(values, row, "box", "values.csv") == "23817"


@pytest.mark.parametrize("old, new, message", [
    ("row,where,value,unit,netlist", "row,where,value", "header"),
    ("conversion_gain,ss,8.686,dB,schematic", "conversion_gain,ss,8.686,dB", "unparsed line"),
    ("tt sample 2", "tt sampel 2", "unparsed line"),
    ("8.686", "8.6.86", "not a number"),
    ("8.686", "inf", "not finite"),
    ("tt sample 3", "tt sample 2", "given twice"),
    ("conversion_gain,ff,5.4341,dB", "conversion_gain,ff,5.4341,mV", "in 'mV', above in 'dB'"),
    ("conversion_gain,ff,", ",ff,", "unparsed line"),
    ("dac_monotonic,tt,", "dac_monotonic,the bounding box of,", "unparsed line"),
])
def test_bad_values_fail(tmp_path, old, new, message):
    path = copy_case(tmp_path, "datasheet_values.csv", lambda text: text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_values(path)


def sampled(first, second, third):
    return {"offset_trimmed": {"unit": "mV", "corners": {"tt": {1: first, 2: second, 3: third}}}}


@pytest.mark.parametrize("samples, limit, shown", [
    ((0.2, 0.9, 0.4), {"max": 2}, "0.900"),
    ((0.9, 0.2, 0.4), {"max": 2}, "0.900"),
    ((0.2, 0.9, 0.4), {"min": 0}, "0.200"),
    ((0.9, 0.4, 0.2), {"min": 0}, "0.200"),
    ((0.9, 0.4, 0.2), {"min": 0, "max": 2}, "0.200 to 0.900"),
])
def test_a_sampled_row_shows_its_worst_sample(samples, limit, shown):
    row = dict(name="offset_trimmed", unit="mV", samples=3, **limit)
    assert datasheet.cell_value(sampled(*samples), row, "tt", "values.csv") == shown


def test_a_sampled_row_needs_every_sample():
    row = {"name": "offset_trimmed", "unit": "mV", "samples": 4, "max": 2}
    with pytest.raises(DatasheetError, match="not 1 to 4"):
        datasheet.cell_value(sampled(0.1, 0.2, 0.3), row, "tt", "values.csv")


def test_a_row_needs_its_corner_and_unit():
    values = datasheet.read_values(CASES / "datasheet_values.csv")
    row = {"name": "conversion_gain", "unit": "dB", "min": 4}
    assert datasheet.cell_value(values, row, "ff", "values.csv") == "5.43"
    with pytest.raises(DatasheetError, match="no values of row conversion_gain at sf"):
        datasheet.cell_value(values, row, "sf", "values.csv")
    with pytest.raises(DatasheetError, match="in 'dB', its limit in 'mV'"):
        datasheet.cell_value(values, dict(row, unit="mV"), "ff", "values.csv")
    with pytest.raises(DatasheetError, match="no values of row bandwidth"):
        datasheet.cell_value(values, dict(row, name="bandwidth"), "tt", "values.csv")
    with pytest.raises(DatasheetError, match="has samples, and its limit asks for none"):
        datasheet.cell_value(values, {"name": "offset_trimmed", "unit": "mV", "max": 2}, "tt", "values.csv")
    flag = {"name": "dac_monotonic", "min": 1}
    assert datasheet.cell_value(values, flag, "tt", "values.csv") == "1"


def test_a_statistic_row_reads_its_statistic(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "spread,tt sample 1,1.0,mV,schematic\n"
                    "spread_sigma,\"tt, sigma of 5 samples\",3.97,mV,schematic\n")
    values = datasheet.read_values(path)
    row = {"name": "spread_sigma", "statistic": "sigma", "samples": 5, "max": 3.75, "unit": "mV"}
    assert datasheet.cell_value(values, row, "tt", path) == "3.97"
    assert datasheet.row_label(dict(row, about="Spread", project=True)) == \
        "Spread (mV), sigma of 5 samples, project row"
    with pytest.raises(DatasheetError, match="no sigma of 4 samples"):
        datasheet.cell_value(values, dict(row, samples=4), "tt", path)
    path.write_text("row,where,value,unit,netlist\n"
                    "spread_sigma,\"tt, sigma of samples\",3.97,mV,schematic\n")
    with pytest.raises(DatasheetError, match="unparsed line"):
        datasheet.read_values(path)


# picks and numbers

@pytest.mark.parametrize("values, key", [
    ({"tt": 0.2, "ss": -0.6, "ff": 0.4}, "ss"),
    ({"ff": 0.4, "ss": -0.6, "tt": 0.2}, "ss"),
    ({"tt": -0.2, "ss": 0.6}, "ss"),
    ({"ss": 0.6, "tt": -0.2}, "ss"),
])
def test_largest_magnitude_in_both_orders(values, key):
    assert datasheet.largest_magnitude(values) == key


def test_spans_in_both_orders():
    assert datasheet.fmt_span([1.62, 0.5, 1.1]) == "0.500 to 1.62"
    assert datasheet.fmt_span([1.1, 1.62, 0.5]) == "0.500 to 1.62"
    assert datasheet.fmt_span([1.1, 1.1]) == "1.10"


@pytest.mark.parametrize("value, text", [
    (7.1477, "7.15"), (243.77, "244"), (0.0024238, "0.00242"), (-1.3077, "-1.31"),
    (1084.16, "1084"), (0.0, "0"), (19.8428, "19.8"), (-0.0797, "-0.0797"),
])
def test_three_significant_figures(value, text):
    assert datasheet.fmt(value) == text


@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("0.5p", 0.5e-12), ("2.4g", 2.4e9), ("1meg", 1e6), ("5m", 5e-3),
    ("1k", 1e3), ("50", 50.0), ("15f", 15e-15), ("2.45G", 2.45e9),
])
def test_spice_numbers(text, value):
    assert datasheet.spice_number(text, "deck") == pytest.approx(value, rel=1e-12)


def test_bad_spice_number_fails():
    with pytest.raises(DatasheetError, match="not a SPICE value"):
        datasheet.spice_number("u10", "deck:3")


# report.json

def test_reads_a_report():
    report = datasheet.read_report(CASES / "datasheet_report.json")
    assert report["verdict"] == "OPEN"
    assert report["figures"]["lemixtrim_core.area_um2"] == 7992.312
    assert report["items"][("spec", "conversion_gain")]["status"] == "pass"


@pytest.mark.parametrize("name, figures, checks", [
    ("macro", ("lemixtrim.area_um2", "lemixtrim.wiring_fF", "spec.macro_conversion_gain"),
     ("drc", "lvs", "pex", "lef", "spec")),
    ("comp", ("lemixtrim_comp.area_um2", "lemixtrim_comp.wiring_fF"), ("drc", "lvs", "pex", "spec")),
])
def test_reads_the_whole_macros_and_the_comparators_reports(name, figures, checks):
    report = datasheet.read_report(CASES / f"datasheet_{name}_report.json")
    assert set(figures) <= set(report["figures"])
    assert all(report["checks"][check] == "pass" for check in checks)
    assert datasheet.checks_phrase(report, "report.json", {"drc": "DRC", "lef": "the abstract's check"}) == \
        ("passes DRC and the abstract's check" if name == "macro" else "passes DRC and fails the abstract's check")


@pytest.mark.parametrize("name, stretch, status", [
    ("conversion_gain", False, "met"),
    ("offset_trimmed", False, "not met"),
    ("model_gain_agreement", False, "open, pending"),
    ("noise_figure", True, "met, stretch"),
    ("iip2_trimmed", True, "not measured, stretch"),
])
def test_row_status(name, stretch, status):
    report = datasheet.read_report(CASES / "datasheet_report.json")
    assert datasheet.row_status(report, {"name": name, "stretch": stretch}, "report.json") == status


def test_a_row_without_status_fails():
    report = datasheet.read_report(CASES / "datasheet_report.json")
    with pytest.raises(DatasheetError, match="no status of row bandwidth"):
        datasheet.row_status(report, {"name": "bandwidth"}, "report.json")
    report["items"][("spec", "conversion_gain")]["status"] = "skipped"
    with pytest.raises(DatasheetError, match="status 'skipped'"):
        datasheet.row_status(report, {"name": "conversion_gain"}, "report.json")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text[:len(text) // 2], "not JSON"),
    (lambda text: text.replace('"verdict": "OPEN",', ""), "not a signoff report"),
    (lambda text: text.replace("7992.312", "NaN"), "not a finite number"),
])
def test_bad_reports_fail(tmp_path, edit, message):
    path = copy_case(tmp_path, "datasheet_report.json", edit)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_report(path)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(DatasheetError, match="macro/report.json: missing"):
        datasheet.read_report(tmp_path / "macro" / "report.json")


def test_a_report_older_than_its_sources_fails(tmp_path):
    source = tmp_path / "netlist" / "top.spice"
    source.parent.mkdir()
    source.write_text(".subckt top a b\n.ends top\n")
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    report = {"inputs": {"netlist/top.spice": digest, "build/core.gds": "0" * 64}}
    datasheet.check_inputs(report, "report.json", tmp_path)

    source.write_text(".subckt top a b c\n.ends top\n")
    with pytest.raises(DatasheetError, match="netlist/top.spice has changed"):
        datasheet.check_inputs(report, "report.json", tmp_path)
    source.unlink()
    with pytest.raises(DatasheetError, match="netlist/top.spice is missing"):
        datasheet.check_inputs(report, "report.json", tmp_path)


# configuration, netlist and bench

def test_reads_the_limits_with_the_configuration():
    config = datasheet.read_configuration(ROOT, datasheet.CONFIG)
    rows = {row["name"]: row for row in config["rows"]}
    assert rows["conversion_gain_typ"]["min"] == 6
    assert rows["conversion_gain_typ"]["corners"] == ["tt"]
    assert rows["offset_trimmed"]["samples"] == 30
    assert not rows["offset_trimmed"]["project"]
    assert rows["saturation_margin"]["project"]
    assert min(corner["vdd"] for corner in config["corners"]) == 1.62
    assert "lemixtrim_core" in config["drawn"]


@pytest.mark.parametrize("text, message", [
    ('[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
     '[[spec]]\nname = "gain"\nabout = "Gain"\nfigure = "ac.gain_db"\n', "has no limit"),
    ('[[spec]]\nname = "gain"\nabout = "Gain"\nfigure = "ac.gain_db"\nmin = 1\n', "no \\[\\[corner\\]\\]"),
    ('[[corner]]\nname = "tt"\nvdd = 1.8\n', "has no process"),
    ('[[corner]\nname = "tt"\n', "signoff.toml"),
])
def test_bad_configurations_fail(tmp_path, text, message):
    (tmp_path / "signoff.toml").write_text(text)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_configuration(tmp_path, "signoff.toml")


CORNER = '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n'
BLOCKS = '[library]\ncells = ["lemixtrim_core", "lemixtrim_comp"]\nschematic = "netlist/{cell}.spice"\n' \
         '[[cell]]\nname = "lemixtrim_core"\nlayout = "build/lemixtrim_core.gds"\n'


@pytest.mark.parametrize("text, simulated, limits", [
    (BLOCKS, "lemixtrim_core as Magic extracts it from its layout (capacitance only) and "
     "lemixtrim_comp from its schematic",
     "The cell lemixtrim_comp is simulated from the netlist, with no layout extracted. The top "
     "level is not extracted, so the wiring between the blocks is not simulated as drawn, and the "
     "blocks' extractions hold capacitance only."),
    (BLOCKS + '[[cell]]\nname = "lemixtrim"\nlayout = "build/lemixtrim.gds"\nparasitics = "rc"\n',
     "the whole macro as Magic extracts it from build/lemixtrim.gds (capacitance and wire resistance)",
     "Every extracted figure comes from the whole macro as Magic extracts it from build/lemixtrim.gds, "
     "and the extraction holds "
     "capacitance and wire resistance."),
    ('[library]\ncells = ["lemixtrim"]\nlayout = "build/{cell}.gds"\n',
     "the whole macro as Magic extracts it from build/lemixtrim.gds (capacitance only)",
     "Every extracted figure comes from the whole macro as Magic extracts it from build/lemixtrim.gds, "
     "and the extraction holds "
     "capacitance only."),
])
def test_the_wording_of_the_runs_follows_the_configuration(tmp_path, text, simulated, limits):
    (tmp_path / "signoff.toml").write_text(CORNER + text)
    config = datasheet.read_configuration(tmp_path, "signoff.toml")
    assert datasheet.extraction(config, "signoff.toml")[0] == simulated
    assert datasheet.extraction(config, "signoff.toml")[1] == limits


def test_reads_the_ports_of_the_named_cell(tmp_path):
    ports = datasheet.read_ports(CASES / "datasheet_ports.spice")
    assert ports == ["VDD", "VSS", "RFP", "RFN", "OUTP", "OUTN", "TRIM1", "TRIM0"]
    with pytest.raises(DatasheetError, match="0 .subckt lines of lemixtrim_dac"):
        datasheet.read_ports(CASES / "datasheet_ports.spice", cell="lemixtrim_dac")
    twice = copy_case(tmp_path, "datasheet_ports.spice", lambda text: text + text)
    with pytest.raises(DatasheetError, match="2 .subckt lines"):
        datasheet.read_ports(twice)


def test_reads_the_bench_conditions():
    conditions = datasheet.read_conditions(CASES / "datasheet_deck.sp", CASES / "datasheet_fixture.spice")
    assert conditions["iref"] == pytest.approx(20)
    assert conditions["lo_amplitude"] == pytest.approx(0.5)
    assert conditions["lo_frequency"] == pytest.approx(2.45)
    assert conditions["rf_tone"] == pytest.approx(2)
    assert conditions["load"] == pytest.approx(1)
    assert conditions["lo_source"] == pytest.approx(75)
    assert conditions["rf_source"] == pytest.approx(50)
    assert conditions["rf_half"] == pytest.approx(25)


@pytest.mark.parametrize("name, old, new, message", [
    ("datasheet_fixture.spice", "cloadn outn 0 1p", "cloadn outn 0 2p", "cloadp and cloadn differ"),
    ("datasheet_fixture.spice", "iref vdd iref 20u\n", "", "no iref"),
    ("datasheet_fixture.spice", "rlop lop_s lop 75", "rlop lop_s lop", "unparsed line"),
    ("datasheet_deck.sp", "lo_amp=0.25 ", "", "no lo_amp"),
    ("datasheet_deck.sp", "lo_amp=0.25", "lo_amp=x0.25", "not a SPICE value"),
])
def test_bad_bench_conditions_fail(tmp_path, name, old, new, message):
    for case in ("datasheet_deck.sp", "datasheet_fixture.spice"):
        copy_case(tmp_path, case, (lambda text: text.replace(old, new)) if case == name else None)
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_conditions(tmp_path / "datasheet_deck.sp", tmp_path / "datasheet_fixture.spice")


# trim-all record

def test_reads_the_trim_all_record():
    record = datasheet.read_sample_record(CASES / "datasheet_trim_all.csv", *TRIM_ALL)
    assert record["figures"]["untrimmed_sigma_mv"] == 4.442
    assert record["samples"][2] == {"code": 28, "offset_before_mv": 3.98, "offset_after_mv": 0.0172}
    assert record["samples"][3]["offset_before_mv"] == -4.9


@pytest.mark.parametrize("old, new, message", [
    ("sample,code,", "sample,cod,", "no header"),
    ("2,28,3.9800,0.0172", "2,28,3.9800", "unparsed line"),
    ("2,28,3.9800,0.0172", "2,,,", "unparsed line"),
    ("2,28,3.9800,0.0172", "2,28,3.98.00,0.0172", "not a number"),
    ("2,28,3.9800,0.0172", "2,28,nan,0.0172", "not finite"),
    ("# untrimmed_sigma_mv = 4.442\n", "", "no untrimmed_sigma_mv"),
    ("# worst_trimmed_mv = -0.3621", "# worst_trimmed_mv = -0.3621\n4,30,1.0,0.1", "after the summary"),
    ("3,37,", "2,37,", "sample 2 is given twice"),
])
def test_bad_trim_all_records_fail(tmp_path, old, new, message):
    path = copy_case(tmp_path, "datasheet_trim_all.csv", lambda text: text.replace(old, new))
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_sample_record(path, *TRIM_ALL)


def test_reads_the_autotrim_all_record():
    record = datasheet.read_sample_record(
        CASES / "datasheet_autotrim_all.csv", "sample,code,clocks,offset_after_mv,failure",
        ("samples", "failed_runs", "worst_mv"))
    assert record["command"].startswith("signoff sim signoff/autotrim.toml autotrim")
    assert record["figures"] == {"samples": 3, "failed_runs": 1, "worst_mv": -0.7216}
    assert record["samples"][1] == {"code": 31, "clocks": 43, "offset_after_mv": 0.4905}
    assert record["samples"][2] == {"failure": "no autotrim figures in its command.log"}


# the macro's abstract

def test_reads_magics_lef():
    lef = datasheet.read_lef(CASES / "datasheet_macro.lef")
    assert lef["origin"] == (1000, 500)
    assert lef["size"] == (40000, 30000)
    assert list(lef["pins"]) == ["RFP", "OUTP", "TRIM0", "VSS", "VDD"]
    assert lef["pins"]["VSS"]["shapes"] == [("met1", (10000, -500, 12000, 1000)),
                                           ("met1", (20000, 28500, 22000, 29500))]


def test_the_pin_map_gives_each_pins_side_and_position():
    path = CASES / "datasheet_macro.lef"
    assert datasheet.read_lef(path)["edges"] == [
        ("RFP", "left", 10800, "met3"),
        ("VSS", "bottom", 12000, "met1"),
        ("VDD", "right", 3000, "met1"),
        ("OUTP", "right", 20800, "met3"),
        ("TRIM0", "top", 6150, "met2"),
        ("VSS", "top", 22000, "met1"),
    ]


def test_a_pin_that_touches_no_edge_fails(tmp_path):
    path = copy_case(tmp_path, "datasheet_macro.lef",
                     lambda text: text.replace("RECT 37.000 20.000 39.000 20.600", "RECT 37.000 20.000 38.995 20.600"))
    with pytest.raises(DatasheetError, match="datasheet_macro.lef:17: pin OUTP touches no edge"):
        datasheet.read_lef(path)


@pytest.mark.parametrize("old, new, message", [
    ("RECT 37.000 20.000 39.000 20.600 ;", "RECT 37.000 20.000 39.000 ;", ":21: unparsed line"),
    ("RECT 37.000 20.000 39.000 20.600 ;", "RECT 37.000 20.000 39.0O0 20.600 ;", ":21: .*not a number"),
    ("RECT 37.000 20.000 39.000 20.600 ;", "POLYGON 37 20 39 20 39 21 ;", ":21: unparsed line"),
    ("SIZE 40.000 BY 30.000 ;", "SIZE 40.000 30.000 ;", ":9: unparsed line"),
    ("SIZE 40.000 BY 30.000 ;", "", "no SIZE in lemixtrim"),
    ("ORIGIN 1.000 0.500 ;", "", "no ORIGIN in lemixtrim"),
    ("lemixtrim\n", "lemixtrim_dac\n", "no MACRO lemixtrim"),
    ("  END OUTP", "  END OUTN", ":23: unparsed line"),
    ("END lemixtrim\nEND LIBRARY\n", "", "ends inside MACRO lemixtrim"),
    ("      LAYER met3 ;\n        RECT 37.000", "        RECT 37.000", ":20: unparsed line"),
    ("      LAYER met2 ;\n        RECT 5.000 28.000 5.300 29.500 ;\n", "      LAYER met2 ;\n", ":24: PIN TRIM0 has no RECT"),
])
def test_a_garbled_lef_fails(tmp_path, old, new, message):
    path = copy_case(tmp_path, "datasheet_macro.lef", lambda text: text.replace(old, new))
    assert path.read_text() != (CASES / "datasheet_macro.lef").read_text()
    with pytest.raises(DatasheetError, match=message):
        datasheet.read_lef(path)


def test_a_missing_lef_fails(tmp_path):
    with pytest.raises(DatasheetError, match="lemixtrim.lef: missing"):
        datasheet.read_lef(tmp_path / "lemixtrim.lef")


# the template

def test_the_table_rows_name_the_figures_that_are_read():
    assert sorted(BENCHES) == ["dac", "mixer", "model", "noise", "op"]
    assert BENCHES["mixer"] == ["power_mw", "offset_mv"]
    assert "op_outp_v" in BENCHES["op"] and "sigma_ratio" not in BENCHES["model"]
    assert datasheet.table_figures("a ${x} ${op.gain} ${op.gain} ${noise.nf}\n") == \
        {"op": ["gain"], "noise": ["nf"]}


def test_the_template_is_filled_in_full():
    assert datasheet.fill("a ${x}, ${table.y}, $$5\n\n\n\n${z}\n", {"x": "1", "table.y": "2", "z": ""}) == \
        "a 1, 2, $5\n"


@pytest.mark.parametrize("template, found, message", [
    ("a ${x}\nb ${y}\n", {"x": "1"}, "template.md.in:2: \\$\\{y\\} is not filled"),
    ("a ${x}\n", {"x": "1", "y": "2"}, "template.md.in: no placeholder for y"),
    ("a ${x}\ncosts $5\n", {"x": "1"}, "template.md.in:2: a \\$ that is no placeholder"),
])
def test_a_placeholder_without_a_field_or_a_field_without_a_placeholder_fails(template, found, message):
    with pytest.raises(DatasheetError, match=message):
        datasheet.fill(template, found, "template.md.in")


# a whole build tree, small and made up

def shifted(base, run, corner):
    return base + RUN_SHIFT[run] + CORNER_SHIFT[corner]


def write(path, lines):
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f"{line}\n" for line in lines))


def figures(values):
    return [f"{name} = {value:.6g}" for name, value in values.items()]


def row_base(index, row):
    return 1.0 if not row.get("unit") else 5.0 + index


def write_values(path, config, run):
    lines = ["row,where,value,unit,netlist"]
    for index, row in enumerate(config["rows"]):
        base, unit = row_base(index, row), row.get("unit", "")
        if datasheet.is_size(row):
            lines.append(f"{row['name']},the bounding box of lemixtrim,{base:.6g},{unit},layout")
            continue
        for corner in datasheet.row_corners(row, CORNERS):
            value = base if not unit else shifted(base, run, corner)
            if "statistic" in row:
                lines.append(f"{row['name']},\"{corner}, {row['statistic']} of {row['samples']} "
                             f"samples\",{value:.6g},{unit},schematic")
            elif "samples" in row:
                lines += [f"{row['name']},{corner} sample {sample},{value + 0.001 * sample:.6g},{unit},schematic"
                          for sample in range(1, row["samples"] + 1)]
            else:
                lines.append(f"{row['name']},{corner},{value:.6g},{unit},schematic")
    write(path, lines)


def write_report(path, rows, figures_=None, checks=()):
    items = [{"name": row["name"], "status": "pass", "text": "made up"}
             for row in rows if not row.get("stretch")]
    notes = [f"stretch row {row['name']}, met on the schematic: made up"
             for row in rows if row.get("stretch")]
    report = {
        "verdict": "PASS",
        "figures": figures_ or {},
        "inputs": {},
        "checks": {"spec": {"status": "pass", "items": items, "notes": notes},
                   **{check: {"status": "pass", "items": [], "notes": [f"{check} note"]}
                      for check in checks}},
    }
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(report))


def write_run(spec, run, config):
    trim_row = next(row for row in config["rows"] if row["name"] == "offset_trimmed")
    drift_row = next(row for row in config["rows"] if row["name"] == "offset_drift")
    for corner in CORNERS:
        gains = {f"cg_{frequency}mhz_db": shifted(7.0, run, corner) - frequency / 100
                 for frequency in IF_MHZ}
        write(spec / "mixer" / corner / "post.log", figures(gains))
        write(spec / "mixer" / corner / "run.log", [
            "Doing analysis at TEMP = 27.000000",
            f"power_avg = {shifted(1.5, run, corner) / 1000:.6e} from= 5e-08 to= 1.5e-07",
            f"power_mw = {shifted(1.5, run, corner):.6e}",
            f"offset_mv = {-0.5 - RUN_SHIFT[run]:.6e}",
        ])
        op = {name: shifted(2.0, run, corner) for name in BENCHES["op"]}
        op["op_outp_v"] = 1.3 + 0.2 * CORNER_SHIFT[corner]
        op["op_outn_v"] = 1.3 + 0.1 * CORNER_SHIFT[corner]
        write(spec / "op" / corner / "command.log", ["lowest tail margin: xdut_xcore_x3", *figures(op)])
        noise = {name: shifted(0.1, run, corner) for name in BENCHES["noise"]}
        noise.update(nf_dsb_db=shifted(12.0, run, corner), nf_quasi_static_db=shifted(12.5, run, corner))
        write(spec / "noise" / corner / "command.log", figures(noise))
        dac = {name: shifted(3.0, run, corner) for name, _ in datasheet.DAC_FIGURES}
        dac["dac_lsb_mv"] = 1.0 + 0.1 * CORNER_SHIFT[corner]
        write(spec / "dac" / corner / "run.log", ["Note: simulation", *figures(dac)])

        model = {name: shifted(4.0, run, corner) for name in BENCHES["model"]}
        model["cg_error_db"] = {"tt": 0.2, "ss": -0.6, "ff": 0.4}[corner]
        model["iip2_dbm"] = {"tt": 50.0, "ss": 45.0, "ff": 55.0}[corner]
        if corner == "tt":
            model["sigma_ratio"] = 0.93
        model.update(onchip_residual_worst_mv=-0.8, onchip_residual_median_mv=0.3)
        write(spec / "model" / corner / "command.log", figures(model))

    for sample in range(1, trim_row["samples"] + 1):
        sign = -1 if sample % 2 else 1
        after = -0.9 if sample == 13 else sign * 0.01 * sample
        write(spec / "trim" / f"tt_sample_{sample}" / "command.log", figures({
            "code": 28 + sample % 7, "offset_before_mv": sign * 0.2 * sample, "offset_after_mv": after,
            "offset_after_abs_mv": abs(after)}))

    for corner in CORNERS:
        for sample in range(0, drift_row["samples"] + 1):
            worst = 0.7 if (corner, sample) == ("ss", 4) else 0.1 + 0.01 * sample
            folder = corner if sample == 0 else f"{corner}_sample_{sample}"
            write(spec / "drift" / folder / "command.log", [
                "lowest bias margin: xdut_xbias_xmp1", *figures({
                    "code": 31, "offset_after_mv": 0.05, "offset_1v62_m40_mv": -worst,
                    "offset_1v62_85_mv": 0.02, "offset_1v98_m40_mv": 0.03, "offset_1v98_85_mv": 0.04,
                    "offset_worst_abs_mv": worst})])


def write_lef(path, ports):
    """Magic's shape of an abstract, 200 by 150 um, the ports in turn on the left, bottom, right
    and top edges, the nth at 10 + 5 n um along its edge, and its lower-left corner at (-2, -1)."""
    lines = ["VERSION 5.7 ;", "MACRO lemixtrim", "  CLASS BLOCK ;", "  ORIGIN 2.000 1.000 ;",
             "  SIZE 200.000 BY 150.000 ;"]
    for index, port in enumerate(ports):
        along = 10 + 5 * index
        x0, y0, x1, y1 = [(0, along, 1, along + 1), (along, 0, along + 1, 1), (199, along, 200, along + 1),
                          (along, 149, along + 1, 150)][index % 4]
        lines += [f"  PIN {port}", "    PORT", "      LAYER met3 ;",
                  f"        RECT {x0 - 2:.3f} {y0 - 1:.3f} {x1 - 2:.3f} {y1 - 1:.3f} ;", "    END", f"  END {port}"]
    write(path, lines + ["  OBS", "      LAYER met1 ;", "        RECT -2.000 -1.000 198.000 149.000 ;", "  END",
                         "END lemixtrim", "END LIBRARY"])


def make_project(folder):
    """The checkout with every layout picture, so the made-up tree does not wait for make layout-png."""
    folder.mkdir(parents=True)
    for entry in ROOT.iterdir():
        if entry.name not in ("doc", "build", ".git"):
            (folder / entry.name).symlink_to(entry)
    (folder / "doc").mkdir()
    for entry in (ROOT / "doc").iterdir():
        (folder / "doc" / entry.name).symlink_to(entry)
    for part in datasheet.PARTS:
        if not (folder / "doc" / f"layout_{part}.png").exists():
            (folder / "doc" / f"layout_{part}.png").write_bytes(b"made up")
    return folder


def make_build(folder):
    config = datasheet.read_configuration(ROOT, datasheet.CONFIG)
    for run, name in RUN_FOLDERS.items():
        spec = folder / name / "spec"
        write_values(spec / "values.csv", config, run)
        write_run(spec, run, config)
    write_report(folder / "signoff" / "lemixtrim" / "report.json", config["rows"])
    for part, cell in datasheet.PARTS.items():
        block = datasheet.read_configuration(ROOT, f"signoff/{part}.toml")
        write_report(folder / "signoff" / part / "report.json", block["rows"],
                     {f"{cell}.area_um2": AREAS[part], f"{cell}.wiring_fF": AREAS[part] / 10},
                     checks=("drc", "lvs", "pex") + (("lef",) if part == "macro" else ()))
        if part in ("core", "macro"):
            write_values(folder / "signoff" / part / "spec" / "values.csv", block, "extracted")
    autotrim = datasheet.read_configuration(ROOT, "signoff/autotrim.toml")
    autotrim_folder = folder / "signoff" / "autotrim"
    write_values(autotrim_folder / "spec" / "values.csv", autotrim, "extracted")
    write_report(autotrim_folder / "report.json", autotrim["rows"])
    for corner in CORNERS:
        for sample in (1, 2):
            write(autotrim_folder / "spec" / "autotrim" / f"{corner}_sample_{sample}" / "command.log",
                  figures({"code": 29 + sample, "code_a": 25, "code_b": 34 + 2 * sample,
                           "clocks": 43, "offset_after_mv": -0.25 * sample,
                           "offset_after_abs_mv": 0.25 * sample}))
    write_lef(folder / "lemixtrim.lef", datasheet.read_ports(ROOT / datasheet.TOP_NETLIST))
    schematic_record.write_sources(folder / "sources.txt", root=ROOT)
    schematic_record.write(folder / "schematic", folder / "schematic.csv", folder / "sources.txt",
                           root=ROOT, made="a made-up run")
    return folder


def cells(text, label):
    line = next(line for line in text.splitlines() if line.startswith(f"| {label}"))
    return [cell.strip() for cell in line.strip("|").split("|")]


@pytest.fixture(scope="module")
def generated(tmp_path_factory):
    folder = tmp_path_factory.mktemp("datasheet")
    root = make_project(folder / "root")
    build = make_build(folder / "build")
    text = datasheet.generate(root, build, folder / "out", record=build / "schematic.csv")
    return folder, build, text


def generate_copy(generated, tmp_path, edit_path=None, edit=None, **options):
    folder, build, _ = generated
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    if edit_path:
        target = copy / edit_path
        target.write_text(edit(target.read_text()))
    return datasheet.generate(options.pop("root", folder / "root"), copy, tmp_path / "out", plots=False,
                              record=copy / "schematic.csv", **options)


def test_generated_text_states_its_sources(generated):
    _, _, text = generated
    assert text.startswith("# lemixtrim\n")
    assert "generated by `make datasheet` (`python3 -m lemixtrim.datasheet`)" in text
    assert "`signoff run signoff/lemixtrim.toml`" in text
    assert "--schematic --out build/schematic`" in text
    assert "2026" not in text and str(ROOT) not in text
    assert "${" not in text and "\n\n\n" not in text and not text.endswith("\n\n")


def test_results_put_each_run_and_corner_in_its_column(generated):
    _, _, text = generated
    config = datasheet.read_configuration(ROOT, datasheet.CONFIG)
    index, row = next((index, row) for index, row in enumerate(config["rows"])
                      if row["name"] == "conversion_gain")
    base = row_base(index, row)
    shown = cells(text, datasheet.row_label(row))
    assert shown[1] == "at least 4"
    assert shown[2:8] == [datasheet.fmt(shifted(base, run, corner))
                          for corner in CORNERS for run in ("schematic", "extracted")]
    assert shown[8] == "met"

    typical = next(row for row in config["rows"] if row["name"] == "conversion_gain_typ")
    assert cells(text, datasheet.row_label(typical))[4:8] == ["", "", "", ""]

    index, trimmed = next((index, row) for index, row in enumerate(config["rows"])
                          if row["name"] == "offset_trimmed")
    worst = shifted(row_base(index, trimmed), "extracted", "tt") + 0.001 * trimmed["samples"]
    assert cells(text, datasheet.row_label(trimmed))[3] == datasheet.fmt(worst)


def test_figures_and_picks(generated):
    _, _, text = generated
    assert "so it is largest at ss" in text
    assert "The worst extracted sample is sample 13, at -0.900 mV." in text
    assert cells(text, "ss | 31 |")[3:5] == ["0.700", "4"]
    assert "by at most 0.600 dB (at ss)" in text
    assert "lowest IIP2 after trim is 45.0 dBm (at ss)" in text
    assert cells(text, "OUTP | output")[2] == "1.10 to 1.50 V DC over the corners, into 0.5 pF"
    assert cells(text, "Supply power (mW)")[1:3] == ["2.00", "1.50"]
    assert cells(text, "Tail current, P side (uA)")[1:] == ["2.50", "2.00", "3.50", "3.00", "1.50", "1.00"]
    assert cells(text, "10 |")[1:3] == ["7.40", "6.90"]


def test_every_port_of_the_netlist_is_a_pin(generated):
    _, _, text = generated
    for port in datasheet.read_ports(ROOT / datasheet.TOP_NETLIST):
        assert cells(text, f"{port} |")[0] == port


def test_the_whole_macro_leads_the_layout_section(generated):
    _, _, text = generated
    section = text[text.index("### Layout"):text.index("## Pins")]
    blocks = sum(area for part, area in AREAS.items() if part != "macro")
    assert f"one bounding box of 30000 um2, against {datasheet.fmt(blocks, 4)} um2 for the four blocks" in section
    assert f"({datasheet.fmt(100 * blocks / AREAS['macro'])} % of the box)" in section
    assert "it passes DRC, LVS, extraction and the abstract's check" in section
    assert "is 200.000 by 150.000 um with 20 pins" in section
    assert section.index("layout_macro.png") < section.index("layout_core.png")
    ports = datasheet.read_ports(ROOT / datasheet.TOP_NETLIST)
    assert cells(section, f"{ports[0]} |") == [ports[0], "left", "10.500", "met3"]
    assert cells(section, f"{ports[5]} |") == [ports[5], "bottom", "35.500", "met3"]
    assert cells(section, f"{ports[6]} |") == [ports[6], "right", "40.500", "met3"]
    assert cells(section, f"{ports[19]} |") == [ports[19], "top", "105.500", "met3"]


def test_every_drawn_block_is_shown_with_its_area(generated):
    _, _, text = generated
    for picture in ("layout_core.png", "layout_bias.png", "layout_dac.png", "layout_comp.png"):
        assert f"]({picture})" in text
    assert "It covers 11636 um2" in text and "It covers 1791 um2" in text
    assert "179 fF of wiring capacitance, and in `signoff run signoff/comp.toml` it passes DRC" in text
    assert "not drawn" not in text


def test_the_results_show_the_whole_macros_own_rows(generated):
    _, _, text = generated
    config = datasheet.read_configuration(ROOT, "signoff/macro.toml")
    gain = next((index, row) for index, row in enumerate(config["rows"]) if not datasheet.is_size(row))
    assert cells(text, datasheet.row_label(dict(gain[1], project=True)))[2:] == [
        datasheet.fmt(shifted(row_base(*gain), "extracted", corner)) for corner in CORNERS] + ["met"]
    area = next((index, row) for index, row in enumerate(config["rows"]) if datasheet.is_size(row))
    assert (f"The area of the whole macro's box is {datasheet.fmt(row_base(*area))} um2, against a limit of "
            f"{datasheet.limit_text(area[1])} um2 (met).") in text
    assert "which judges every row on lemixtrim_core, lemixtrim_bias and lemixtrim_dac as Magic extracts" in text \
        or "which judges every row on the whole macro as Magic extracts it" in text
    assert "estimated wire loads" not in text


def test_plots_are_small(generated):
    folder, _, _ = generated
    for name in ("gain.png", "offset.png", "drift.png"):
        size = (folder / "out" / name).stat().st_size
        assert 10_000 < size < 200_000


def test_same_reports_give_the_same_files(generated, tmp_path):
    folder, build, _ = generated
    datasheet.generate(folder / "root", build, tmp_path, record=build / "schematic.csv")
    for name in ("datasheet.md", "gain.png", "offset.png", "drift.png"):
        assert (tmp_path / name).read_bytes() == (folder / "out" / name).read_bytes(), name


@pytest.mark.parametrize("edit, unmatched", [
    (lambda text: text.replace("| COMP | output |", "| VBIAS | input | 0 V | bias |\n| COMP | output |"),
     "VBIAS"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("| IREF |")), "IREF"),
    (lambda text: text.replace("| TRIM1 |", "| TRIM9 |").replace("| TRIM0 |", "| TRIM1 |")
     .replace("| TRIM9 |", "| TRIM0 |"), "their order"),
])
def test_the_pin_table_describes_every_port(generated, tmp_path, monkeypatch, edit, unmatched):
    folder, build, _ = generated
    template = tmp_path / "datasheet.md.in"
    template.write_text(edit(datasheet.TEMPLATE.read_text()))
    monkeypatch.setattr(datasheet, "TEMPLATE", template)
    with pytest.raises(DatasheetError, match=f"the pin table and the ports of netlist/lemixtrim.spice "
                                             f"differ in {unmatched}$"):
        datasheet.read(folder / "root", build, build / "schematic.csv")


@pytest.mark.parametrize("name, path", [
    ("TRIM_ALL", "results/absent.csv"),
    ("TOP_NETLIST", "netlist/absent.spice"),
])
def test_missing_project_files_stop_the_run(generated, monkeypatch, name, path):
    folder, build, _ = generated
    monkeypatch.setattr(datasheet, name, path)
    with pytest.raises(DatasheetError, match=f"{path}: missing"):
        datasheet.read(folder / "root", build, build / "schematic.csv")


def test_a_missing_layout_picture_stops_the_run(generated, tmp_path):
    folder, build, _ = generated
    root = make_project(tmp_path / "root")
    (root / "doc" / "layout_comp.png").unlink()
    with pytest.raises(DatasheetError, match="doc/layout_comp.png: missing, make layout-png draws it"):
        datasheet.read(root, build, build / "schematic.csv")


def test_missing_model_logs_stop_the_run(generated, tmp_path, capsys):
    folder, build, _ = generated
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    shutil.rmtree(copy / "signoff" / "lemixtrim" / "spec" / "model" / "ss")
    assert datasheet.main(["--root", str(folder / "root"), "--build", str(copy), "--out", str(tmp_path / "out"),
                           "--record", str(copy / "schematic.csv")]) == 1
    error = capsys.readouterr().err
    assert "model/ss/command.log: missing" in error
    assert "model bench has not run in the extracted run" in error
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_a_record_without_the_models_figures_stops_the_run(generated, tmp_path):
    folder, build, _ = generated
    copy = tmp_path / "build"
    shutil.copytree(build, copy)
    shutil.rmtree(copy / "schematic" / "spec" / "model" / "ss")
    schematic_record.write(copy / "schematic", copy / "schematic.csv", copy / "sources.txt",
                           root=ROOT, made="a run")
    with pytest.raises(DatasheetError, match="no figures of model at ss, so make schematic"):
        datasheet.generate(folder / "root", copy, tmp_path / "out", plots=False, record=copy / "schematic.csv")


def drop_lines(start):
    return lambda text: "\n".join(line for line in text.splitlines()
                                   if not line.startswith(start)) + "\n"


@pytest.mark.parametrize("path, edit, message", [
    ("signoff/lemixtrim/spec/trim/tt_sample_7/command.log",
     lambda text: text.replace("offset_after_mv", "offset_after"), "no offset_after_mv"),
    ("schematic.csv", lambda text: text.replace("figure,mixer,ff,cg_10mhz_db,",
                                                "figure,mixer,ff,cg_10mhz_db,x"), "not a number"),
    ("schematic.csv", lambda text: text.replace("figure,mixer,ff,cg_10mhz_db,",
                                                "figure,mixer,ff,cg_10mhz_db"), "unparsed line"),
    ("schematic.csv", drop_lines("# command"), "no command, made or source lines"),
    ("schematic.csv", lambda text: text.replace("kind,bench", "kind,bank"), "the header"),
    ("signoff/lemixtrim/spec/drift/ss_sample_2/command.log",
     lambda text: text.replace("= 31", "= nan"), "not finite"),
    ("signoff/core/report.json", lambda text: text[:-3], "not JSON"),
    ("signoff/dac/report.json", lambda text: text.replace("lemixtrim_dac.wiring_fF", "wiring"),
     "lemixtrim_dac.wiring_fF"),
    ("schematic.csv", drop_lines("row,,ss,bandwidth,"), "no values of row bandwidth at ss"),
    ("signoff/macro/report.json", lambda text: text.replace('"lef"', '"abstract"'), "no lef check"),
    ("signoff/comp/report.json", lambda text: text.replace("lemixtrim_comp.area_um2", "area"),
     "comp/report.json: no lemixtrim_comp.area_um2"),
    ("signoff/macro/spec/values.csv", drop_lines("macro_area,"), "no values of row macro_area"),
    ("signoff/macro/spec/values.csv", lambda text: text.replace("the bounding box of", "the box of"),
     "values.csv:5: unparsed line"),
    ("lemixtrim.lef", lambda text: text.replace("PIN COMP", "PIN COMPARE").replace("END COMP\n", "END COMPARE\n"),
     "the pins and the ports of netlist/lemixtrim.spice differ in COMP, COMPARE"),
    ("lemixtrim.lef", lambda text: text.replace("RECT -2.000 9.000 -1.000", "RECT -1.000 9.000 -1.000"),
     "lemixtrim.lef:6: pin VDD touches no edge"),
    ("lemixtrim.lef", lambda text: text.replace("  SIZE 200.000 BY 150.000 ;\n", ""), "no SIZE in lemixtrim"),
])
def test_broken_inputs_stop_the_run(generated, tmp_path, path, edit, message):
    with pytest.raises(DatasheetError, match=message):
        generate_copy(generated, tmp_path, path, edit)


@pytest.mark.parametrize("path", ["signoff/macro/report.json", "signoff/comp/report.json", "lemixtrim.lef"])
def test_missing_macro_inputs_stop_the_run(generated, tmp_path, path):
    folder, build, _ = generated
    shutil.copytree(build, tmp_path / "build")
    (tmp_path / "build" / path).unlink()
    with pytest.raises(DatasheetError, match=f"{path}: missing"):
        datasheet.generate(folder / "root", tmp_path / "build", tmp_path / "out", plots=False,
                           record=tmp_path / "build" / "schematic.csv")


def test_the_record_says_which_sources_have_changed(generated, tmp_path):
    _, build, text = generated
    assert "with all" in text and "of its sources as they are checked out" in text
    record = (build / "schematic.csv").read_text()
    digest = next(line.split()[-1] for line in record.splitlines()
                  if line.startswith("# source: netlist/lemixtrim_core.spice "))
    changed = tmp_path / "schematic.csv"
    changed.write_text(record.replace(digest, "0" * 64))
    phrase = datasheet.Record(changed, ROOT).phrase
    assert "1 of its" in phrase and "(netlist/lemixtrim_core.spice)" in phrase


def test_the_record_holds_the_runs_figures(generated):
    _, build, _ = generated
    record = datasheet.Record(build / "schematic.csv", ROOT)
    folder = datasheet.Run(build / "schematic")
    assert record.gains("ss") == folder.gains("ss")
    assert record.figures("mixer", "ff", ("power_mw",)) == folder.figures("mixer", "ff", ("power_mw",))
    assert record.values == datasheet.read_values(build / "schematic" / "spec" / "values.csv")
    names = BENCHES["model"] + ["sigma_ratio"]
    assert record.figures("model", "tt", names) == folder.figures("model", "tt", names)


def test_a_record_whose_sources_changed_during_the_run_is_not_written(generated, tmp_path):
    _, build, _ = generated
    taken = (build / "sources.txt").read_text()
    name = "netlist/lemixtrim_core.spice"
    digest = next(line.split()[1] for line in taken.splitlines() if line.startswith(name + " "))
    (tmp_path / "sources.txt").write_text(taken.replace(digest, "0" * 64))
    with pytest.raises(DatasheetError, match=f"sources changed during the run: {name}"):
        schematic_record.write(build / "schematic", tmp_path / "record.csv",
                               tmp_path / "sources.txt", root=ROOT, made="a run")
    with pytest.raises(DatasheetError, match="missing"):
        schematic_record.write(build / "schematic", tmp_path / "record.csv",
                               tmp_path / "none.txt", root=ROOT, made="a run")
    assert not (tmp_path / "record.csv").exists()


def test_the_on_chip_trim_has_its_rows_runs_and_model(generated):
    _, _, text = generated
    section = text[text.index("## On-chip trim"):]
    assert "(cA + cB + 1) >> 1" in section
    assert "| ss | 2 | 25 | 38 | 31 | -0.500 |" in section
    assert "worst residual -0.800 mV at tt" in section
    assert cells(section, "Output offset after the on-chip trim")[-1] == "met"
    assert "make autotrim-all" in section


# make datasheet on a fresh clone

def test_make_datasheet_makes_only_the_missing_reports_first(tmp_path):
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT, capture_output=True,
                            text=True, check=True).stdout.split()
    for name in listed:
        if (ROOT / name).is_file():
            (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(ROOT / name, tmp_path / name)
    assert not (tmp_path / "build").exists()
    result = subprocess.run(["make", "--no-print-directory", "-n", "datasheet"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stderr
    written = result.stdout.index("-m lemixtrim.datasheet --build build --out doc")
    for name in ("lemixtrim", "core", "bias", "dac", "comp", "macro", "autotrim"):
        assert result.stdout.index(f"signoff run signoff/{name}.toml") < written, name
    assert result.stdout.index("lef.tcl") < result.stdout.index("signoff run signoff/macro.toml")

    (tmp_path / "build" / "signoff" / "core").mkdir(parents=True)
    (tmp_path / "build" / "signoff" / "core" / "report.json").write_text("{}")
    again = subprocess.run(["make", "--no-print-directory", "-n", "datasheet"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120)
    assert "signoff run signoff/core.toml" not in again.stdout
    check = subprocess.run(["make", "--no-print-directory", "-n", "datasheet-check"], cwd=tmp_path,
                           capture_output=True, text=True, timeout=120)
    assert check.returncode == 0 and "signoff run" not in check.stdout
