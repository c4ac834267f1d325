import os
import subprocess
import sys
from pathlib import Path

import pytest

from alcub import logic_bench

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def case(name):
    return (CASES / name).read_text()


# testbench log

def test_bench_log_passing():
    result = logic_bench.parse_bench_log(case("logic_bench_pass.log"))
    assert result["failures"] == 0
    assert result["checks"] == 1658
    assert result["misses"] == []


def test_bench_log_lists_its_misses():
    result = logic_bench.parse_bench_log(case("logic_bench_misses.log"))
    assert result["failures"] == 2
    assert len(result["misses"]) == 2
    assert "boundary 32" in result["misses"][0]


def test_bench_log_of_a_skew_hazard():
    # PHB's enable high as CAL rose at the first edge of every background cycle
    result = logic_bench.parse_bench_log(case("logic_bench_skew_misses.log"))
    assert result["failures"] == 28
    assert result["checks"] == 4524
    assert all("1 ns of clock skew" in line for line in result["misses"])
    assert result["misses"][0].startswith("miss: track down from two above, offset +5.30:")
    assert "first at 770550.0 us" in result["misses"][0]


def test_bench_log_cut_short():
    with pytest.raises(logic_bench.LogicBenchError, match="no failures line"):
        logic_bench.parse_bench_log(case("logic_bench_cut.log"))


def test_bench_log_garbled_count():
    with pytest.raises(logic_bench.LogicBenchError, match="not a count"):
        logic_bench.parse_bench_log(case("logic_bench_garbled.log"))


def test_bench_log_empty():
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_bench_log("")


def test_bench_log_miss_lines_must_match_the_count():
    text = case("logic_bench_misses.log").replace("failures = 2", "failures = 3")
    with pytest.raises(logic_bench.LogicBenchError, match="miss lines"):
        logic_bench.parse_bench_log(text)


def test_bench_log_figure_twice():
    text = case("logic_bench_pass.log") + "failures = 0\n"
    with pytest.raises(logic_bench.LogicBenchError, match="twice"):
        logic_bench.parse_bench_log(text)


def test_bench_log_without_checks():
    text = case("logic_bench_pass.log").replace("checks = 1658", "checks = 0")
    with pytest.raises(logic_bench.LogicBenchError, match="no check"):
        logic_bench.parse_bench_log(text)


# reset test log

def test_reset_log_counts_unknown_outputs():
    result = logic_bench.parse_reset_log(case("logic_reset_unknown.log"))
    assert result["unknown_outputs"] == 2
    assert result["unknown"][0].startswith("unknown: az")


def test_reset_log_names_hold():
    result = logic_bench.parse_reset_log(case("logic_reset_hold_unknown.log"))
    assert result["unknown_outputs"] == 1
    assert result["unknown"] == ["unknown: hold is x at 1.000 us"]


def test_reset_log_error_line():
    with pytest.raises(logic_bench.LogicBenchError, match="before the reset acts"):
        logic_bench.parse_reset_log(case("logic_reset_error.log"))


@pytest.mark.parametrize("text", [
    "",
    "unknown_outputs = \n",
    "unknown_outputs = -1\n",
    "unknown_outputs = 0.5\n",
    "unknown: az is x at 50.000 us\nunknown_outputs = 0\n",
])
def test_reset_log_missing_or_garbled(text):
    with pytest.raises(logic_bench.LogicBenchError):
        logic_bench.parse_reset_log(text)


# command line

def fake_tools(folder, iverilog_status, vvp_output):
    folder.mkdir()
    for name, body in (("iverilog", f"exit {iverilog_status}"),
                       ("vvp", f"printf '{vvp_output}'")):
        path = folder / name
        path.write_text(f"#!/bin/sh\n{body}\n")
        path.chmod(0o755)
    return folder


@pytest.mark.parametrize("iverilog_status, vvp_output", [
    (1, "cases = 1\\nchecks = 1\\nfailures = 0\\n"),
    (0, ""),
    (0, "cases = 1\\nchecks = 1\\n"),
])
def test_command_fails_without_a_readable_simulation(tmp_path, iverilog_status, vvp_output):
    tools = fake_tools(tmp_path / "tools", iverilog_status, vvp_output)
    environment = dict(os.environ, PATH=f"{tools}:{os.environ['PATH']}", SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "alcub.logic_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "logic_bench:" in result.stderr
