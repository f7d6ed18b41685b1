from pathlib import Path

import pytest

from lemixtrim import sar_bench, sar_flow, sar_reset
from lemixtrim.sar_bench import BenchError

CASES = Path(__file__).parent / "cases"


def case(name):
    return (CASES / name).read_text()


# bench log

def test_bench_good_log():
    figures = sar_bench.parse_bench_log(case("sar_bench_good.txt"))
    assert figures["sar_cases"] == 427
    assert figures["sar_failures"] == 0
    assert figures["sar_worst_residual_lsb"] == pytest.approx(1.151)


def test_bench_failing_log_counts_its_failures():
    figures = sar_bench.parse_bench_log(case("sar_bench_failing.txt"))
    assert figures["sar_failures"] == 3
    assert figures["sar_worst_residual_lsb"] == pytest.approx(14.21)


@pytest.mark.parametrize("counted, printed, expected", [(0, 2, 2), (5, 2, 5)])
def test_bench_failures_take_the_larger_of_count_and_lines(counted, printed, expected):
    text = "FAIL case 1: final code 40\n" * printed
    text += f"SUMMARY cases=10 failures={counted} worst_residual_lsb=0.500 bound_lsb=2.522\n"
    assert sar_bench.parse_bench_log(text)["sar_failures"] == expected


@pytest.mark.parametrize("name", ["sar_bench_garbled.txt", "sar_bench_cutoff.txt"])
def test_bench_unreadable_log_fails(name):
    with pytest.raises(BenchError):
        sar_bench.parse_bench_log(case(name))


@pytest.mark.parametrize("text", [
    "",
    "SUMMARY cases=0 failures=0 worst_residual_lsb=0.000 bound_lsb=2.522\n",
    "SUMMARY cases=4 failures=0 worst_residual_lsb=0.5 bound_lsb=2.5\n" * 2,
])
def test_bench_empty_or_doubled_summary_fails(text):
    with pytest.raises(BenchError):
        sar_bench.parse_bench_log(text)


# reset log

def test_reset_good_log():
    assert sar_reset.parse_reset_log(case("sar_reset_good.txt")) == {"sar_unknown_outputs": 0}


def test_reset_unknown_outputs_are_counted():
    assert sar_reset.parse_reset_log(case("sar_reset_unknown.txt")) == {"sar_unknown_outputs": 2}


@pytest.mark.parametrize("counted, printed, expected", [(0, 3, 3), (4, 1, 4)])
def test_reset_count_takes_the_larger_of_count_and_lines(counted, printed, expected):
    text = "UNKNOWN in reset: code xxxxxx swap 0 cen 0 strobe 0 done 0\n" * printed
    text += f"RESET samples=126 unknown_outputs={counted}\n"
    assert sar_reset.parse_reset_log(text)["sar_unknown_outputs"] == expected


@pytest.mark.parametrize("text", [
    case("sar_reset_cutoff.txt"),
    "RESET samples=126 unknown_outputs=none\n",
    "RESET samples=0 unknown_outputs=0\n",
])
def test_reset_missing_or_garbled_count_fails(text):
    with pytest.raises(BenchError):
        sar_reset.parse_reset_log(text)


# flow reports

def test_drc_takes_the_routers_last_count():
    assert sar_flow.parse_drc("", case("sar_flow_route.txt")) == 2


@pytest.mark.parametrize("route, expected", [
    ("[INFO DRT-0199]   Number of violations = 1.\n", 3),
    ("[INFO DRT-0199]   Number of violations = 7.\n", 7),
])
def test_drc_takes_the_larger_of_log_and_report(route, expected):
    assert sar_flow.parse_drc(case("sar_flow_drc.txt"), route) == expected


def test_drc_without_a_router_count_fails():
    with pytest.raises(BenchError):
        sar_flow.parse_drc(case("sar_flow_drc.txt"), "[INFO DRT-0198] Complete detail routing.\n")


def test_slack_keeps_its_sign_and_kind():
    assert sar_flow.parse_slack(case("sar_flow_sta_good.txt")) == (pytest.approx(-0.214),
                                                                   pytest.approx(0.3077))
    swapped = "worst slack min -0.0500\nworst slack max 2.5000\n"
    assert sar_flow.parse_slack(swapped) == (pytest.approx(2.5), pytest.approx(-0.05))


@pytest.mark.parametrize("text", [
    case("sar_flow_sta_garbled.txt"),
    case("sar_flow_sta_cutoff.txt"),
    "worst slack max INF\nworst slack min INF\n",
    "worst slack max 1.0\nworst slack min 0.2\nworst slack max 0.9\n",
    "[ERROR STA-0164] spef.spef line 3, syntax error.\nworst slack max 1.0\nworst slack min 0.2\n",
])
def test_slack_unreadable_fails(text):
    with pytest.raises(BenchError):
        sar_flow.parse_slack(text)


def test_printed_variable():
    text = "make[1]: Entering directory\nSLOW_LIB_FILES: /lib/a.lib /lib/b.lib\n"
    assert sar_flow.parse_printed(text, "SLOW_LIB_FILES") == ["/lib/a.lib", "/lib/b.lib"]
    with pytest.raises(BenchError):
        sar_flow.parse_printed(text, "FAST_LIB_FILES")


def test_sta_script_loads_one_corner():
    script = sar_flow.sta_script(["/lib/slow.lib"], Path("/run/results"))
    assert script.count("read_liberty") == 1
    assert "read_spef /run/results/6_final.spef" in script


# wrappers

def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    assert sar_bench.main(["--out", str(tmp_path)], environ={}) == 1
    assert sar_reset.main(["--out", str(tmp_path)], environ={}) == 1


def test_flow_without_its_home_fails(tmp_path):
    assert sar_flow.main(["--out", str(tmp_path)], environ={"PDK_ROOT": "/pdk"}) == 1


def test_crashed_tool_fails(tmp_path):
    with pytest.raises(BenchError):
        sar_bench.run_tool(["python3", "-c", "raise SystemExit(3)"], tmp_path, "crash.log")


def test_the_flow_runs_as_a_make_of_its_own(tmp_path):
    from lemixtrim import sar_flow
    (tmp_path / "Makefile").write_text("all:\n")
    makefile, environ = sar_flow.flow_environment({
        "FLOW_HOME": str(tmp_path), "PDK_ROOT": "/kit", "MAKEFLAGS": "-j3 --jobserver-auth=3,4",
        "MAKELEVEL": "1", "MFLAGS": "-j3", "PATH": "/bin"})
    assert makefile == tmp_path / "Makefile"
    assert "MAKEFLAGS" not in environ and "MAKELEVEL" not in environ and "MFLAGS" not in environ
    assert environ["PATH"] == "/bin" and environ["NUM_CORES"] == str(sar_flow.CORES)
    with pytest.raises(sar_flow.BenchError):
        sar_flow.flow_environment({"PDK_ROOT": "/kit"})
