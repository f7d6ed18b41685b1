import pytest

from lemixtrim import autotrim, autotrim_runs
from lemixtrim.search import MeasurementError
from lemixtrim.trim_runs import RunError

CELLS = """* kit cells
.subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
.ends
"""


# run figures

def values(null, vdd=1.8, voc=0.0, t_cen=5.1e-9, clocks=43, offset=0.42):
    """The pins of a search whose comparator reads code < null + voc (straight) and
    code < null - voc (exchanged) as a positive output."""
    found = {}
    passes = []
    for number, edges in enumerate(autotrim.PASS_EDGES):
        code = 0
        for index, edge in enumerate(edges):
            trial = code | 1 << (5 - index)
            found.update({f"trial{edge}_{bit}": vdd * (trial >> bit & 1) for bit in range(6)})
            positive = trial < (null - voc if number else null + voc)
            comp = positive != bool(number)
            found[f"comp{edge}"] = vdd * comp
            if positive:
                code = trial
        passes.append(code)
    final = (passes[0] + passes[1] + 1) >> 1
    found.update({f"bit{bit}": vdd * (final >> bit & 1) for bit in range(6)})
    found.update(t_cen=t_cen, t_done=t_cen + (clocks - 1) * 20e-9, offset_mv=offset)
    return found


def test_code_passes_clocks_and_offset_read_from_the_pins():
    figures = autotrim.result_figures(values(44.5, voc=3), 1.8)
    assert figures == {"code": 44, "code_a": 47, "code_b": 41, "clocks": 43,
                       "offset_after_mv": 0.42, "offset_after_abs_mv": 0.42}
    swapped = autotrim.result_figures(values(44.5, voc=-3), 1.8)
    assert (swapped["code_a"], swapped["code_b"], swapped["code"]) == (41, 47, 44)
    assert autotrim.result_figures(values(-5, voc=-2, vdd=1.62), 1.62)["code"] == 0
    assert autotrim.result_figures(values(70, vdd=1.98), 1.98)["code"] == 63
    assert autotrim.result_figures(values(3, offset=-1.3), 1.8)["offset_after_abs_mv"] == 1.3
    assert autotrim.result_figures(values(63, clocks=21), 1.8)["clocks"] == 21


def test_a_wrong_trial_or_final_code_fails():
    found = values(44.5)
    found["trial27_3"] = 1.8 - found["trial27_3"]
    with pytest.raises(MeasurementError):
        autotrim.result_figures(found, 1.8)
    found = values(44.5)
    found["bit0"] = 1.8 - found["bit0"]
    with pytest.raises(MeasurementError):
        autotrim.result_figures(found, 1.8)


def test_a_pin_between_levels_or_a_broken_count_fails():
    found = values(12)
    found["bit2"] = 0.9
    with pytest.raises(MeasurementError):
        autotrim.result_figures(found, 1.8)
    found = values(12)
    found["comp9"] = 0.9
    with pytest.raises(MeasurementError):
        autotrim.result_figures(found, 1.8)
    found = values(12)
    found["t_done"] += 9e-9
    with pytest.raises(MeasurementError):
        autotrim.result_figures(found, 1.8)


def test_kit_cells_are_taken_whole_and_a_missing_one_fails(tmp_path):
    library = tmp_path / "cells.spice"
    library.write_text(CELLS)
    text = autotrim.kit_cells(library, ("sky130_fd_sc_hd__buf_2",))
    assert text.startswith(".subckt sky130_fd_sc_hd__buf_2 ")
    assert text.rstrip().endswith(".ends")
    assert "buf_1" not in text
    with pytest.raises(autotrim.BenchError):
        autotrim.kit_cells(library, ("sky130_fd_sc_hd__clkbuf_1",))


def test_compile_fails_without_the_tool_or_a_source(tmp_path):
    with pytest.raises(autotrim.BenchError):
        autotrim.compile_controller(tmp_path, iverilog="no_such_iverilog")
    with pytest.raises(autotrim.BenchError):
        autotrim.compile_controller(tmp_path, sources=(tmp_path / "missing.sv",))


# the 30-sample record

def test_summary_counts_failures_and_picks_the_worst_in_both_orders():
    first = {"code": 30, "clocks": 43, "offset_after_mv": 0.5}
    second = {"code": 33, "clocks": 43, "offset_after_mv": -2.4}
    third = {"code": 31, "clocks": 41, "offset_after_mv": 1.0}
    for order in ((first, second, third), (third, second, first)):
        results = {seed: (values, None) for seed, values in enumerate(order, 1)}
        results[4] = (None, "no log")
        figures = autotrim_runs.summary(results)
        assert figures["worst_mv"] == -2.4
        assert figures["median_abs_mv"] == 1.0
        assert figures["failed_runs"] == 1
        assert figures["over_limit"] == 1
        assert figures["wrong_clock_count"] == 1


def test_summary_of_no_result_fails():
    with pytest.raises(RunError):
        autotrim_runs.summary({1: (None, "crashed")})


def test_a_missing_or_garbled_log_is_a_recorded_failure(tmp_path, monkeypatch):
    monkeypatch.setattr(autotrim_runs, "ROOT", tmp_path)
    values, failure = autotrim_runs.outcome("out", 3)
    assert values is None and "no log" in failure
    log = autotrim_runs.sample_log("out", 3)
    log.parent.mkdir(parents=True)
    log.write_text("code = 31\nclocks = 43\noffset_after_mv = nope\n")
    values, failure = autotrim_runs.outcome("out", 3)
    assert values is None and "not a number" in failure


# the corner's supply and the kit's cells, from signoff's environment

def test_corner_supply_and_kit_cells_fail_when_missing(tmp_path):
    from lemixtrim.command import KIT_CELLS, corner_vdd, kit_cell_library
    assert corner_vdd({"SIGNOFF_VDD": "1.62"}) == 1.62
    for environ in ({}, {"SIGNOFF_VDD": ""}, {"SIGNOFF_VDD": "1v62"}):
        with pytest.raises(MeasurementError):
            corner_vdd(environ)
    library = tmp_path / KIT_CELLS
    library.parent.mkdir(parents=True)
    library.write_text(CELLS)
    assert kit_cell_library({"PDK_ROOT": str(tmp_path)}) == library
    with pytest.raises(MeasurementError):
        kit_cell_library({})
    with pytest.raises(MeasurementError):
        kit_cell_library({"PDK_ROOT": str(tmp_path / "nokit")})
