import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))

import source_drain  # noqa: E402


def gate(path, left, right):
    """One 0.42 um fet: diffusion left and right of a 0.15 um poly gate."""
    library = gdstk.Library(unit=1e-6, precision=5e-9)
    cell = library.new_cell(path.stem)
    cell.add(gdstk.rectangle((-left, 0), (0.15 + right, 0.42), layer=65, datatype=20))
    cell.add(gdstk.rectangle((0, -0.13), (0.15, 0.55), layer=66, datatype=20))
    library.write_gds(path)
    return path


# the report

@pytest.fixture
def report(tmp_path):
    """The report of a fet with one 0.15 um end, written by the check itself."""
    source_drain.check(gate(tmp_path / "short.gds", 0.15, 0.3), tmp_path)
    return tmp_path / "short.lyrdb"


def test_the_marker_of_a_short_end_is_read(report):
    found = source_drain.markers(report)

    assert [(rule, cell) for rule, cell, _ in found] == [("poly.7", "short")]
    assert found[0][2].startswith("polygon: (")


def test_a_clean_report_has_no_markers(tmp_path):
    source_drain.check(gate(tmp_path / "clean.gds", 0.3, 0.3), tmp_path)
    assert source_drain.markers(tmp_path / "clean.lyrdb") == []


def test_a_cut_report_fails(report, tmp_path):
    text = report.read_text()
    cut = tmp_path / "cut.lyrdb"
    cut.write_text(text[:text.index("<value>")])
    with pytest.raises(SystemExit, match="cannot read"):
        source_drain.markers(cut)


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(SystemExit, match="cannot read"):
        source_drain.markers(tmp_path / "none.lyrdb")


def test_a_marker_without_its_shape_fails(report, tmp_path):
    text = report.read_text()
    start, end = text.index("<value>"), text.index("</value>") + len("</value>")
    bare = tmp_path / "bare.lyrdb"
    bare.write_text(text[:start] + text[end:])
    with pytest.raises(SystemExit, match="lacks its rule, cell or shape"):
        source_drain.markers(bare)


# the rule on drawn gates

@pytest.mark.parametrize("left, right, side", [(0.24, 0.26, -1), (0.26, 0.24, 1)])
def test_the_short_side_alone_is_marked(tmp_path, left, right, side):
    cell, found = source_drain.check(gate(tmp_path / "fet.gds", left, right), tmp_path)

    assert cell == "fet" and len(found) == 1
    xs = [float(pair.split(",")[0]) for pair in found[0][2][len("polygon: ("):-1].split(";")]
    assert (max(xs) <= 0) if side < 0 else (min(xs) >= 0.15)


def test_the_rule_s_own_length_passes(tmp_path):
    assert source_drain.check(gate(tmp_path / "fet.gds", 0.25, 0.25), tmp_path) == ("fet", [])


def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(SystemExit, match="klayout failed"):
        source_drain.check(tmp_path / "none.gds", tmp_path)


def test_no_gds_given_fails(tmp_path):
    with pytest.raises(SystemExit, match="no gds"):
        source_drain.main(str(tmp_path), [])
