import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from alcub import datasheet, datasheet_plots
from alcub.datasheet import DatasheetError
from alcub.datasheet_plots import PlotError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
CONFIG = CASES / "datasheet_config.toml"


@pytest.fixture
def config():
    return datasheet.load_config(CONFIG, ROOT)


def write_values(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def case_lines():
    return (CASES / "datasheet_values.csv").read_text().splitlines()


def signoff_tree(tmp_path, values=None):
    """A folder as signoff run leaves it for the case configuration."""
    folder = tmp_path / "signoff" / "case"
    spec = folder / "spec"
    spec.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_report.json", folder / "report.json")
    shutil.copy(CASES / "datasheet_table.md", spec / "table.md")
    write_values(spec / "values.csv", values if values is not None else case_lines())
    runs = {"loop": ["tt_vin_0.6", "tt_vin_0.9", "ss_cold_vin_0.6", "ff_hot_vin_0.9"],
            "bias": ["tt_vin_0.6", "ss_cold_vin_0.9", "ff_hot_vin_0.6"],
            "top": ["tt_sample_1", "ss_cold_sample_2"]}
    for bench, names in runs.items():
        for name in names:
            (spec / bench / name).mkdir(parents=True)
            shutil.copy(CASES / "datasheet_cells_extracted.spice", spec / bench / name / "cells.spice")
    return tmp_path / "signoff"


# configuration

def test_config_merges_include(config):
    assert config.name == "case"
    assert [corner["name"] for corner in config.corners] == ["tt", "ss_cold", "ff_hot"]
    assert [row.name for row in config.rows] == ["phase_margin", "bias_error", "offset_untrimmed",
                                                 "model_settle", "model_yield", "latchup_tie_distance"]
    rows = {row.name: row for row in config.rows}
    assert config.row_corners(rows["offset_untrimmed"]) == ["tt", "ss_cold"]
    assert config.row_corners(rows["phase_margin"]) == ["tt", "ss_cold", "ff_hot"]


# values.csv

def corner_values(config, path):
    values = datasheet.read_values(path, config)
    rows = {row.name: row for row in config.rows}
    found = {}
    for name, entries in values.items():
        for corner, group in datasheet.per_corner(entries).items():
            found[(name, corner)] = datasheet.corner_text(rows[name], group)
    return found


def test_known_rows(config, tmp_path):
    found = corner_values(config, CASES / "datasheet_values.csv")
    assert found[("phase_margin", "tt")] == "70"
    assert found[("phase_margin", "ss_cold")] == "60"
    assert found[("phase_margin", "ff_hot")] == "72"
    assert found[("bias_error", "tt")] == "8"
    assert found[("bias_error", "ss_cold")] == "9"
    assert found[("bias_error", "ff_hot")] == "5"
    assert found[("offset_untrimmed", "tt")] == "-0.5 to 1.2"
    assert found[("latchup_tie_distance", "tt")] == "0"


def test_worst_in_both_orders(config, tmp_path):
    lines = case_lines()
    reversed_path = write_values(tmp_path / "values.csv", [lines[0]] + lines[1:][::-1])
    assert corner_values(config, reversed_path) == corner_values(config, CASES / "datasheet_values.csv")


def test_worst_of_a_max_and_a_min_row(config):
    rows = {row.name: row for row in config.rows}
    low, high = ("tt", "a", 3.0), ("tt", "b", 7.0)
    for order in ([low, high], [high, low]):
        assert datasheet.worst(rows["bias_error"], order) == high
        assert datasheet.worst(rows["phase_margin"], order) == low


@pytest.mark.parametrize("line, words", [
    ("phase_margin,tt vin=0.6,abc,deg,schematic", "not a number"),
    ("phase_margin,tt vin=0.6,nan,deg,schematic", "not finite"),
    ("phase_margin,tt vin=0.6,80.0,dB,schematic", "unit"),
    ("phase_margin,typical vin=0.6,80.0,deg,schematic", "no corner"),
    ("offset_untrimmed,ff_hot sample 1,0.2,mV,schematic", "no corner"),
    ("gain,tt,80.0,dB,schematic", "not in"),
    ("phase_margin,tt vin=0.6,80.0", "fields"),
])
def test_garbled_values_fail(config, tmp_path, line, words):
    path = write_values(tmp_path / "values.csv", case_lines() + [line])
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_values(path, config)


def test_values_header_and_missing_file(config, tmp_path):
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_values(tmp_path / "values.csv", config)
    path = write_values(tmp_path / "values.csv", ["row,where,value,unit"] + case_lines()[1:])
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(path, config)


# sources

def test_source_extracted_and_schematic():
    text = (CASES / "datasheet_cells_extracted.spice").read_text()
    assert datasheet.netlist_cells(text) == {"alcub_ota": "Magic", "alcub_bias": None, "alcub_sw": None}
    assert datasheet.source_label(text) == "extracted alcub_ota (Magic), rest schematic"


def test_source_schematic_only():
    text = (CASES / "datasheet_cells_schematic.spice").read_text()
    assert datasheet.source_label(text) == "schematic"


def test_source_counts_the_deck_own_cells():
    text = (CASES / "datasheet_cells_extracted_only.spice").read_text()
    deck = (CASES / "datasheet_deck_own_cells.sp").read_text()
    assert datasheet.source_label(text) == "extracted alcub_ota (Magic)"
    assert datasheet.source_label(text, deck) == "extracted alcub_ota (Magic), rest schematic"


def test_source_needs_the_cells_header():
    text = (CASES / "datasheet_cells_extracted.spice").read_text().split("\n", 1)[1]
    with pytest.raises(DatasheetError, match="cells of bench"):
        datasheet.source_label(text)


def test_command_benches_by_name(config, tmp_path):
    rows = {row.name: row for row in config.rows}
    assert datasheet.row_source(config, rows["latchup_tie_distance"], tmp_path) == "drawn geometry"
    config.benches["sweep"] = {"name": "sweep", "command": "python3 sweep.py"}
    rows["latchup_tie_distance"].figure = "sweep.count"
    with pytest.raises(DatasheetError, match="no known source"):
        datasheet.row_source(config, rows["latchup_tie_distance"], tmp_path)


def test_circuit_command_bench_takes_its_netlist(config, tmp_path):
    rows = {row.name: row for row in config.rows}
    row = rows["latchup_tie_distance"]
    config.benches["drift"] = {"name": "drift", "command": "python3 -m alcub.drift_bench", "cell": "alcub_ota"}
    row.figure = "drift.offset_mv"
    assert datasheet.row_source(config, row, tmp_path / "spec") is None
    folder = tmp_path / "spec" / "drift" / "tt"
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_cells_extracted.spice", folder / "cells.spice")
    assert datasheet.row_source(config, row, tmp_path / "spec") == "extracted alcub_ota (Magic), rest schematic"
    (folder / "cells.spice").write_text("* something else\n")
    with pytest.raises(DatasheetError, match="cells of bench"):
        datasheet.row_source(config, row, tmp_path / "spec")


# pending

def test_pending_entries():
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    assert pending[0] == ("model", "not built yet: the model")
    assert len(pending) == 4
    assert datasheet.pending_reason(pending, "case", "model_settle") == "not built yet: the model bench"
    assert datasheet.pending_reason(pending, "case", "model_yield") == "not built yet: the yield of the model"
    assert datasheet.pending_reason(pending, "other", "gain") == "another configuration's rows"
    assert datasheet.pending_reason(pending, "case", "gain") is None


def test_pending_without_reason_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open\ncase:spec:gain\n")
    with pytest.raises(DatasheetError, match="no reason"):
        datasheet.read_pending(path)


# whole run

def test_run_reads(config, tmp_path):
    pending = datasheet.read_pending(CASES / "datasheet_pending")
    run = datasheet.read_run(config, signoff_tree(tmp_path), pending, ROOT)
    results = {result.row.name: result for result in run.results}
    assert results["phase_margin"].cells == {"tt": "70", "ss_cold": "60", "ff_hot": "72"}
    assert results["phase_margin"].source == "extracted alcub_ota (Magic), rest schematic"
    assert results["phase_margin"].status == "met"
    assert results["offset_untrimmed"].status == "reported"
    assert results["model_settle"].status == "pending"
    assert results["latchup_tie_distance"].source == "drawn geometry"
    assert results["model_yield"].status == "pending"


def test_row_without_value_or_pending_fails(config, tmp_path):
    pending = [entry for entry in datasheet.read_pending(CASES / "datasheet_pending")
               if entry[0] != "case:spec:model_settle"]
    with pytest.raises(DatasheetError, match="model_settle .* no value"):
        datasheet.read_run(config, signoff_tree(tmp_path), pending, ROOT)


def test_missing_values_file_fails(config, tmp_path):
    signoff = signoff_tree(tmp_path)
    (signoff / "case" / "spec" / "values.csv").unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_run(config, signoff, datasheet.read_pending(CASES / "datasheet_pending"), ROOT)


def test_values_from_another_run_fail(config, tmp_path):
    lines = [line.replace("ss_cold vin=0.6,60.0", "ss_cold vin=0.6,61.0") for line in case_lines()]
    signoff = signoff_tree(tmp_path, lines)
    with pytest.raises(DatasheetError, match="phase_margin"):
        datasheet.read_run(config, signoff, datasheet.read_pending(CASES / "datasheet_pending"), ROOT)


def test_report_without_verdict_fails(config, tmp_path):
    signoff = signoff_tree(tmp_path)
    report = signoff / "case" / "report.json"
    report.write_text(json.dumps({"name": "case", "figures": {}}))
    with pytest.raises(DatasheetError, match="verdict"):
        datasheet.read_run(config, signoff, [], ROOT)
    report.write_text("{\"name\": \"case\", \"verdict\": \"OP")
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.read_run(config, signoff, [], ROOT)


def test_model_plots_follow_the_yield_bench(config, tmp_path):
    signoff = signoff_tree(tmp_path)
    run = datasheet.read_run(config, signoff, datasheet.read_pending(CASES / "datasheet_pending"), ROOT)
    assert datasheet.model_plots_pending(run) == "not built yet: the yield of the model"
    run.config.benches["yield"] = {"name": "yield", "command": "python3 -m alcub.yield_bench"}
    assert datasheet.model_plots_pending(run) is None
    with pytest.raises(DatasheetError, match="missing run folder"):
        datasheet.bench_folder(run, "yield", "tt")
    del run.config.benches["yield"]
    for result in run.results:
        result.reason = None
    with pytest.raises(DatasheetError, match="no bench yield"):
        datasheet.model_plots_pending(run)


def test_pin_table_follows_the_netlist():
    ports = datasheet.netlist_ports(ROOT / "cells" / "alcub.spice", "alcub")
    datasheet.check_pins(datasheet.TOP_PINS, ports, "alcub")
    with pytest.raises(DatasheetError, match="pin table"):
        datasheet.check_pins(datasheet.TOP_PINS, ports[:-1], "alcub")
    ports = datasheet.module_ports(ROOT / "rtl" / "alcub_cal.sv", "alcub_cal")
    datasheet.check_pins(datasheet.LOGIC_PORTS, ports, "alcub_cal")


# curves

def exact_margin(poles):
    """Phase margin of 1000 / prod(1 + jf/p) from a fine solve of |H| = 1."""
    frequency = np.logspace(0, 6, 2_000_001)
    gain = 1000 / np.prod([np.abs(1 + 1j * frequency / pole) for pole in poles], axis=0)
    unity = frequency[np.argmin(np.abs(gain - 1))]
    return 180 - sum(math.degrees(math.atan(unity / pole)) for pole in poles)


@pytest.mark.parametrize("name, poles", [("one_pole", [10]), ("two_pole", [10, 1e4])])
def test_loop_gain_known_answers(tmp_path, name, poles):
    path = CASES / f"datasheet_loop_{name}.dat"
    found = datasheet_plots.loop_gain([("tt", 0.6, path)], tmp_path / "loop.png")
    gain, margin = found[("tt", 0.6)]
    assert gain == pytest.approx(60, abs=0.01)
    assert margin == pytest.approx(exact_margin(poles), abs=0.1)
    assert (tmp_path / "loop.png").stat().st_size > 1000


def test_loop_garbled_fails(tmp_path):
    with pytest.raises(PlotError, match="non-numeric"):
        datasheet_plots.read_loop(CASES / "datasheet_loop_garbled.dat")
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.read_loop(tmp_path / "loop.dat")
    cut = tmp_path / "cut.dat"
    cut.write_text((CASES / "datasheet_loop_one_pole.dat").read_text().rstrip("\n")[:-20])
    with pytest.raises(PlotError, match="truncated"):
        datasheet_plots.read_loop(cut)


def test_code_walk_and_residuals(tmp_path):
    datasheet_plots.code_walk(CASES / "datasheet_code_walk.csv", tmp_path / "walk.png")
    count, share = datasheet_plots.residuals(CASES / "datasheet_residuals.csv", tmp_path / "residuals.png")
    assert count == 200
    assert share == pytest.approx(98.5)
    for name in ("walk.png", "residuals.png"):
        assert (tmp_path / name).stat().st_size > 1000


def test_model_files_garbled_or_missing_fail(tmp_path):
    with pytest.raises(PlotError, match="whole numbers"):
        datasheet_plots.code_walk(CASES / "datasheet_code_walk_garbled.csv", tmp_path / "walk.png")
    with pytest.raises(PlotError, match="cannot read"):
        datasheet_plots.residuals(tmp_path / "residuals.csv", tmp_path / "residuals.png")
    wrong = tmp_path / "residuals.csv"
    wrong.write_text("offset_mv\n" + "0.1\n" * 20)
    with pytest.raises(PlotError, match="header"):
        datasheet_plots.residuals(wrong, tmp_path / "residuals.png")


# load ranges

CORNERS = ["tt", "ss_cold", "ff_hot", "ss_cold_bcs"]


def test_where_parameters():
    assert datasheet.where_parameters("tt cload=2p load_range=0 vin=0.6", CORNERS) == {
        "cload": "2p", "load_range": "0", "vin": "0.6"}
    assert datasheet.where_parameters("ss_cold_bcs cload=1n", CORNERS) == {"cload": "1n"}
    assert datasheet.where_parameters("ff_hot", CORNERS) == {}


@pytest.mark.parametrize("where, words", [("tt cload2p", "not name=value"), ("tt cload=", "not name=value"),
                                          ("typical cload=2p", "no corner")])
def test_garbled_where_fails(where, words):
    with pytest.raises(DatasheetError, match=words):
        datasheet.where_parameters(where, CORNERS)


@pytest.mark.parametrize("text, value", [("2p", 2e-12), ("220p", 220e-12), ("1n", 1e-9), ("0.5n", 0.5e-9)])
def test_capacitance(text, value):
    assert datasheet.capacitance(text) == pytest.approx(value)


def test_garbled_capacitance_fails():
    with pytest.raises(DatasheetError, match="not a capacitance"):
        datasheet.capacitance("2x")


def margin_row():
    return datasheet.Row(name="range0_phase_margin", figure="loop.pm_deg", min=55, unit="deg")


@pytest.mark.parametrize("reverse", [False, True])
def test_margin_curve_takes_the_worse_input_at_each_load(reverse):
    entries = [("tt", "tt cload=220p load_range=0 vin=0.6", 75.0),
               ("tt", "tt cload=220p load_range=0 vin=0.9", 74.0),
               ("tt", "tt cload=2p load_range=0 vin=0.6", -168.0),
               ("tt", "tt cload=2p load_range=0 vin=0.9", 87.0),
               ("ss_cold", "ss_cold cload=2p load_range=0 vin=0.6", 20.0)]
    if reverse:
        entries = entries[::-1]
    assert datasheet.margin_curve(margin_row(), entries, "tt", CORNERS) == [(2e-12, -168.0), (220e-12, 74.0)]
    assert datasheet.margin_curve(margin_row(), entries, "ss_cold", CORNERS) == [(2e-12, 20.0)]


def test_margin_curve_without_loads_fails():
    with pytest.raises(DatasheetError, match="no value at ff_hot"):
        datasheet.margin_curve(margin_row(), [("tt", "tt cload=2p vin=0.6", 80.0)], "ff_hot", CORNERS)
    with pytest.raises(DatasheetError, match="names no cload"):
        datasheet.margin_curve(margin_row(), [("tt", "tt vin=0.6", 80.0)], "tt", CORNERS)


RANGES_CONFIG = CASES / "datasheet_ranges_config.toml"


def ranges_config():
    return datasheet.load_config(RANGES_CONFIG, ROOT)


def run_folder(spec, bench, name, files):
    """A run folder under spec/bench, with the cells of an extracted core and the given case files."""
    folder = spec / bench / name
    folder.mkdir(parents=True)
    shutil.copy(CASES / "datasheet_cells_extracted.spice", folder / "cells.spice")
    for target, case in files.items():
        shutil.copy(CASES / case, folder / target)
    return folder


UGF_RUNS = {"tt_vin_0.6": ("datasheet_loop_range0.sp", "datasheet_loop_range0_run.log"),
            "tt_cload_100p_load_range_1_vin_0.6": ("datasheet_loop_range1.sp", "datasheet_loop_range1_run.log")}


def range_run(tmp_path, values, runs=UGF_RUNS):
    for name, (deck, log) in runs.items():
        run_folder(tmp_path / "spec", "loop", name, {"run.sp": deck, "run.log": log})
    return datasheet.Run(ranges_config(), tmp_path, {}, values, [])


def range_values(power=9.11, range1_power=18.64):
    values = {"phase_margin": [("tt", "tt vin=0.6", 83.1), ("tt", "tt vin=0.9", 82.9)],
              "range1_phase_margin": [("tt", "tt cload=1n load_range=1 vin=0.6", 76.9),
                                      ("tt", "tt cload=100p load_range=1 vin=0.9", 87.0),
                                      ("tt", "tt cload=100p load_range=1 vin=0.6", 87.3)]}
    if power is not None:
        values["power"] = [("tt", "tt", power)]
    if range1_power is not None:
        values["range1_power"] = [("tt", "tt cload=1n load_range=1", range1_power)]
    return values


def test_ifom_known_answer():
    # 141.56 kHz into 100 pF on 7.5917 uA: 0.14156 MHz x 100 pF / 0.0075917 mA
    assert datasheet.ifom_s(141.56, 100e-12, 7.5917) == pytest.approx(1864.67, rel=1e-4)
    assert datasheet.ifom_s(1000.0, 1e-9, 1000.0) == pytest.approx(1000.0, rel=1e-9)


def test_range_figures_read_the_ugf_runs(tmp_path):
    figures = datasheet.range_figures(range_run(tmp_path, range_values()))
    assert [entry.ugf_folder.name for entry in figures] == ["tt_vin_0.6", "tt_cload_100p_load_range_1_vin_0.6"]
    assert [entry.ugf_khz for entry in figures] == [141.5619, 141.0302]
    assert figures[0].current_ua == pytest.approx(9.11 / 1.2)
    assert figures[1].current_ua == pytest.approx(18.64 / 1.2)
    assert figures[0].ifom == pytest.approx(141.5619 * 100 / (9.11 / 1.2), rel=1e-9)
    assert figures[0].ifom == pytest.approx(1864.7, abs=0.1)
    assert figures[1].ifom == pytest.approx(907.9, abs=0.1)
    assert datasheet.range_table(figures) == [
        ["0", "2 pF to 220 pF", "low", "7.59 uA", "141.6 kHz", "1865"],
        ["1", "100 pF to 1 nF", "high", "15.53 uA", "141.0 kHz", "908"]]


def test_range_table_pending_power(tmp_path):
    figures = datasheet.range_figures(range_run(tmp_path, range_values(range1_power=None)))
    assert datasheet.range_table(figures)[1][3:] == ["pending", "141.0 kHz", "pending"]


def test_range_table_without_the_power_row_fails(tmp_path):
    run = range_run(tmp_path, range_values())
    run.config.rows = [row for row in run.config.rows if row.name != "range1_power"]
    with pytest.raises(DatasheetError, match="no row range1_power"):
        datasheet.range_figures(run)


def test_ugf_follows_the_deck_not_the_folder_name(tmp_path):
    # the range-1 deck under the range-0 run's name: no run at 100 pF in range 0 is left
    runs = dict(UGF_RUNS, **{"tt_vin_0.6": UGF_RUNS["tt_cload_100p_load_range_1_vin_0.6"]})
    with pytest.raises(DatasheetError, match="phase_margin has 0 runs"):
        datasheet.range_figures(range_run(tmp_path, range_values(), runs))


def test_ugf_run_missing_fails(tmp_path):
    runs = {name: files for name, files in UGF_RUNS.items() if name != "tt_cload_100p_load_range_1_vin_0.6"}
    with pytest.raises(DatasheetError, match="missing run folder"):
        datasheet.range_figures(range_run(tmp_path, range_values(), runs))
    values = range_values()
    values["phase_margin"] = [("tt", "tt vin=0.9", 82.9)]
    with pytest.raises(DatasheetError, match="phase_margin has 0 runs"):
        datasheet.range_figures(range_run(tmp_path / "other", values))


@pytest.mark.parametrize("line, words", [(None, "prints no ugf_khz"),
                                          ("ugf_khz = 1.41e+02x", "not a number"),
                                          ("ugf_khz = nan", "not finite")])
def test_ugf_log_garbled_fails(tmp_path, line, words):
    run = range_run(tmp_path, range_values())
    log = tmp_path / "spec" / "loop" / "tt_vin_0.6" / "run.log"
    text = log.read_text().replace("ugf_khz = 1.4156190000e+02\n", "" if line is None else line + "\n")
    log.write_text(text)
    with pytest.raises(DatasheetError, match=words):
        datasheet.range_figures(run)
    log.unlink()
    with pytest.raises(DatasheetError, match="cannot read"):
        datasheet.range_figures(run)


def test_log_figure_printed_twice_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("ugf_khz = 141.5\nugf_khz = 70.7\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.log_figures(log, ["ugf_khz"])


def test_deck_parameters_take_the_last_definition():
    found = datasheet.deck_parameters(CASES / "datasheet_loop_range1.sp")
    assert (found["cload"], found["load_range"], found["vin"]) == ("100p", "1", "0.6")
    assert found["bit4"] == "{floor(code/16)%2}"
    found = datasheet.deck_parameters(CASES / "datasheet_loop_range0.sp")
    assert (found["cload"], found["load_range"], found["vin"]) == ("100p", "0", "0.6")


def test_folder_name_follows_signoff():
    assert datasheet.folder_name("tt vin=0.6") == "tt_vin_0.6"
    assert datasheet.folder_name("tt cload=100p load_range=1 vin=0.6") == "tt_cload_100p_load_range_1_vin_0.6"


def test_margins_against_load_plot(tmp_path):
    curves = {("tt", "0"): {"phase": [(2e-12, 80.0), (220e-12, 70.0)], "gain": [(2e-12, 20.0), (220e-12, 12.0)]},
              ("tt", "1"): {"phase": [(220e-12, 65.0), (1e-9, 56.0)], "gain": [(220e-12, 13.0), (1e-9, 11.0)]}}
    datasheet_plots.margins_against_load(curves, tmp_path / "margins.png")
    assert (tmp_path / "margins.png").stat().st_size > 1000


@pytest.mark.parametrize("curves, words", [
    ({}, "no margins"),
    ({("tt", "0"): {"phase": [(2e-12, 80.0)]}}, "no gain margin"),
    ({("tt", "0"): {"phase": [(220e-12, 80.0), (2e-12, 70.0)], "gain": [(2e-12, 20.0)]}}, "rising"),
    ({("tt", "0"): {"phase": [(2e-12, math.nan)], "gain": [(2e-12, 20.0)]}}, "finite"),
    ({("ss_cold_bcs", "0"): {"phase": [(2e-12, 80.0)], "gain": [(2e-12, 20.0)]}}, "no colour"),
])
def test_margins_against_load_refuses_bad_curves(tmp_path, curves, words):
    with pytest.raises(PlotError, match=words):
        datasheet_plots.margins_against_load(curves, tmp_path / "margins.png")


# step sweep

SWEEP_POST = CASES / "datasheet_step_sweep_post.log"


def test_sweep_log_known_answers():
    overshoot, settle = datasheet.read_sweep_log(SWEEP_POST)
    assert overshoot["up30_high"] == 0.009608
    assert overshoot["down200_low"] == 0.0009205
    assert settle["up200_high"] == 8.842
    assert len(overshoot) == len(settle) == 12


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_by_size_takes_the_larger_level_in_both_orders(reverse):
    overshoot, _ = datasheet.read_sweep_log(SWEEP_POST)
    items = list(overshoot.items())
    worst = datasheet.worst_by_size(dict(items[::-1] if reverse else items))
    # the pulse about 0.9 V is worse for up30, the one about 0.6 V for up100 and up200
    assert worst == {("up", 30): 0.009608, ("down", 30): 0.008231, ("up", 100): 0.002257,
                     ("down", 100): 0.002977, ("up", 200): 0.0002911, ("down", 200): 0.00104}


@pytest.mark.parametrize("old, new, words", [
    ("up100_low = 0.002257", "up100_low = 0.0o2257", "not a number"),
    ("up100_low = 0.002257\n", "", "prints no up100_low"),
    ("overshoot_pct = 0.009608", "overshoot_pct = 0.008", "not the largest"),
    ("step_settle_us = 8.842", "step_settle_us = 9.5", "not the slowest"),
    ("down30_low = 0.004941", "down30_low = -0.004941", "negative"),
    ("settle_down30_low_us = 4.079\n", "", "prints no settle_down30_low_us"),
])
def test_sweep_log_garbled_fails(tmp_path, old, new, words):
    path = tmp_path / "post.log"
    text = SWEEP_POST.read_text()
    assert old in text
    path.write_text(text.replace(old, new))
    with pytest.raises(DatasheetError, match=words):
        datasheet.read_sweep_log(path)


def test_sweep_log_without_settling():
    path = CASES / "datasheet_step_sweep_post.log"
    overshoot, settle = datasheet.read_sweep_log(path, settling=False)
    assert settle == {} and max(overshoot.values()) == 0.009608


def test_step_words():
    assert datasheet.step_words("up30_high") == "a rising 30 mV step about 0.9 V"
    assert datasheet.step_words("down200_low") == "a falling 200 mV step about 0.6 V"
    with pytest.raises(DatasheetError, match="no step"):
        datasheet.step_words("up30_mid")


ENDS = {"0": ["2p", "220p"], "1": ["100p", "1n"]}


def ends_run(tmp_path, settle=8.842):
    values = {}
    for load_range, loads in ENDS.items():
        for corner in datasheet.PLOT_CORNERS:
            for load in loads:
                where = f"{corner} cload={load} load_range={load_range}"
                values.setdefault(f"range{load_range}_step_settle", []).append((corner, where, settle))
                run_folder(tmp_path / "spec", "step_sweep", datasheet.folder_name(where),
                           {"post.log": "datasheet_step_sweep_post.log"})
    return datasheet.Run(ranges_config(), tmp_path, {}, values, [])


def test_ends_sweeps_and_their_plot(tmp_path):
    sweeps = datasheet.ends_sweeps(ends_run(tmp_path), datasheet.PLOT_CORNERS)
    assert sorted(sweeps) == sorted((corner, load_range, datasheet.capacitance(load))
                                    for corner in datasheet.PLOT_CORNERS
                                    for load_range, loads in ENDS.items() for load in loads)
    folder, overshoot = sweeps[("ss_cold", "1", 1e-9)]
    assert folder.name == "ss_cold_cload_1n_load_range_1"
    assert overshoot["up30_high"] == 0.009608
    assert datasheet.one_source([folder for folder, _ in sweeps.values()]) == \
        "extracted alcub_ota (Magic), rest schematic"
    curves = {key: datasheet.worst_by_size(found) for key, (_, found) in sweeps.items()}
    datasheet_plots.overshoot_against_step(curves, tmp_path / "overshoot.png")
    assert 1000 < (tmp_path / "overshoot.png").stat().st_size < 60_000


def test_ends_sweeps_from_another_run_fail(tmp_path):
    with pytest.raises(DatasheetError, match="step_settle_us 8.842"):
        datasheet.ends_sweeps(ends_run(tmp_path, settle=8.9), datasheet.PLOT_CORNERS)


def test_ends_sweeps_missing_fail(tmp_path):
    run = ends_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "step_sweep" / "ff_hot_cload_220p_load_range_0")
    with pytest.raises(DatasheetError, match="missing run folder"):
        datasheet.ends_sweeps(run, datasheet.PLOT_CORNERS)
    run.values["range1_step_settle"] = [entry for entry in run.values["range1_step_settle"] if entry[0] != "tt"]
    with pytest.raises(DatasheetError, match="range1_step_settle has no value at tt"):
        datasheet.ends_sweeps(run, ["tt"])


@pytest.mark.parametrize("curves, words", [
    ({}, "no overshoot"),
    ({("tt", "0", 2e-12): {("up", 30): 0.1, ("down", 30): 0.1, ("up", 100): 0.1}}, "no down step of 100"),
    ({("tt", "0", 2e-12): {("up", 30): -0.1, ("down", 30): 0.1}}, "not negative"),
    ({("ss_cold_bcs", "0", 2e-12): {("up", 30): 0.1, ("down", 30): 0.1}}, "no colour"),
])
def test_overshoot_plot_refuses_bad_curves(tmp_path, curves, words):
    with pytest.raises(PlotError, match=words):
        datasheet_plots.overshoot_against_step(curves, tmp_path / "overshoot.png")


# load sweep

RHP = "datasheet_loop_rhp_post.log"
STABLE = "datasheet_loop_post.log"
LOW_PHASE = "datasheet_loop_low_phase_post.log"
WIDE = "datasheet_loop_wide_post.log"
BOUND = "datasheet_loop_bound_post.log"
NORMAL = "datasheet_step_sweep_post.log"
SLOW = "datasheet_step_sweep_slow_post.log"

LOAD_SWEEP = {
    "range1_below": ("datasheet_sweep_below_values.csv", {
        "ring": {name: None for name in ("ss_cold_bcs_cload_2p_load_range_1.0_vin_0.6",
                                         "ss_cold_bcs_cload_2p_load_range_1.0_vin_0.9",
                                         "tt_cload_47p_load_range_1.0_vin_0.6",
                                         "tt_cload_47p_load_range_1.0_vin_0.9")},
        "loop": {"ss_cold_bcs_cload_2p_load_range_1.0_vin_0.6": RHP,
                 "ss_cold_bcs_cload_2p_load_range_1.0_vin_0.9": RHP,
                 "tt_cload_47p_load_range_1.0_vin_0.6": STABLE,
                 "tt_cload_47p_load_range_1.0_vin_0.9": LOW_PHASE}}),
    "range0_above": ("datasheet_sweep_above_values.csv", {
        "ring": {"tt_cload_1n_load_range_0.0_vin_0.6": None, "tt_cload_1n_load_range_0.0_vin_0.9": None},
        "loop": {"tt_cload_1n_load_range_0.0_vin_0.6": BOUND, "tt_cload_1n_load_range_0.0_vin_0.9": WIDE}}),
    "range0_above_step": ("datasheet_sweep_above_step_values.csv", {
        "step_sweep": {"tt_cload_1n_load_range_0.0": NORMAL}}),
    "range0_inside": ("datasheet_sweep_inside_values.csv", {
        "step_sweep": {"tt_cload_47p_load_range_0.0": NORMAL, "ss_cold_cload_150p_load_range_0.0": SLOW}}),
    "range1_inside": ("datasheet_sweep_inside1_values.csv", {
        "step_sweep": {"tt_cload_330p_load_range_1.0": NORMAL}}),
}


def load_sweep_tree(tmp_path, groups=LOAD_SWEEP):
    """A folder as make load-sweep leaves it."""
    folder = tmp_path / "load_sweep"
    for group, (values, benches) in groups.items():
        spec = folder / group / "spec"
        spec.mkdir(parents=True)
        shutil.copy(CASES / values, spec / "values.csv")
        for bench, runs in benches.items():
            for name, post in runs.items():
                run_folder(spec, bench, name, {"post.log": post} if post else {})
    return folder


def test_load_sweep_known_answers(tmp_path):
    sweep = datasheet.read_load_sweep(load_sweep_tree(tmp_path), ranges_config())
    assert sweep.source == "extracted alcub_ota (Magic), rest schematic"
    points = {(point.load_range, point.load, point.corner): point for point in sweep.outside}
    assert list(points) == [("0", 1e-9, "tt"), ("1", 2e-12, "ss_cold_bcs"), ("1", 47e-12, "tt")]

    below = points[("1", 2e-12, "ss_cold_bcs")]
    assert below.unstable and below.ring_mv == 191.96420553 and below.overshoot_pct is None
    # worst over VIN: the ring at 0.9 V, the phase margin at 0.9 V, the gain margin at 0.6 V
    light = points[("1", 47e-12, "tt")]
    assert not light.unstable
    assert (light.ring_mv, light.phase_deg, light.gain_db, light.gain_bound) == (0.00012, 68.3, 9.2, False)
    above = points[("0", 1e-9, "tt")]
    assert (above.ring_mv, above.phase_deg, above.gain_db, above.gain_bound) == (0.0034, 61.4, 24.7, True)
    assert (above.overshoot_pct, above.overshoot_label) == (0.009608, "up30_high")

    inside = {summary.load_range: summary for summary in sweep.inside}
    assert inside["0"].loads == [47e-12, 150e-12]
    assert inside["0"].corners == ["tt", "ss_cold"]
    assert inside["0"].overshoot == (0.0121, "up30_high", 150e-12, "ss_cold")
    assert inside["0"].settle == (9.315, "up200_high", 150e-12, "ss_cold")
    assert inside["1"].settle == (8.842, "up200_high", 330e-12, "tt")


def test_load_sweep_inside_worst_in_both_orders(tmp_path):
    # the slow run under the other folder name, which sorts after the normal one
    groups = dict(LOAD_SWEEP)
    groups["range0_inside"] = ("datasheet_sweep_inside_values.csv", {
        "step_sweep": {"tt_cload_47p_load_range_0.0": SLOW, "ss_cold_cload_150p_load_range_0.0": NORMAL}})
    folder = load_sweep_tree(tmp_path, groups)
    values = folder / "range0_inside" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.009608", "X").replace("0.0121", "0.009608")
                      .replace("X", "0.0121").replace("8.842", "X").replace("9.315", "8.842")
                      .replace("X", "9.315"))
    inside = datasheet.read_load_sweep(folder, ranges_config()).inside[0]
    assert inside.overshoot == (0.0121, "up30_high", 47e-12, "tt")
    assert inside.settle == (9.315, "up200_high", 47e-12, "tt")


def test_load_sweep_tables(tmp_path):
    sweep = datasheet.read_load_sweep(load_sweep_tree(tmp_path), ranges_config())
    lines = datasheet.outside_section(sweep, tmp_path)
    cells = [line.strip().removeprefix("* ").removeprefix("- ") for line in lines
             if line.strip().startswith(("* -", "- "))]
    assert cells[6:12] == ["0", "1 nF", "tt", "0.0034", "61.4 / >= 24.7", "0.00961 (up30_high)"]
    assert cells[12:18] == ["1", "2 pF", "ss_cold_bcs", "192", "no margin (unstable inner loop)", "–"]
    assert cells[18:24] == ["1", "47 pF", "tt", "0.00012", "68.3 / 9.2", "–"]
    assert "A negative margin" not in lines[0]
    sweep.outside[2].phase_deg = -117.8
    assert "marks an unstable closed loop" in datasheet.outside_section(sweep, tmp_path)[0]
    text = datasheet.between_rows_text(sweep, tmp_path)
    assert ("In range 0, at 47 pF and 150 pF and at tt and ss_cold, no step overshoots by more than 0.012% "
            "(a rising 30 mV step about 0.9 V at 150 pF, ss_cold), and the slowest settles to 1% of its "
            "size in 9.3 us (a rising 200 mV step about 0.9 V at 150 pF, ss_cold).") in text


def test_load_sweep_missing_fails(tmp_path):
    with pytest.raises(DatasheetError, match=r"missing \S*load_sweep: .*`make load-sweep`, run it first"):
        datasheet.read_load_sweep(tmp_path / "load_sweep", ranges_config())
    folder = load_sweep_tree(tmp_path)
    shutil.rmtree(folder / "range0_above_step")
    with pytest.raises(DatasheetError, match="range0_above_step: the section .*make load-sweep"):
        datasheet.read_load_sweep(folder, ranges_config())


def test_load_sweep_loop_without_margin_or_reason_fails(tmp_path):
    groups = dict(LOAD_SWEEP)
    values, benches = groups["range1_below"]
    groups["range1_below"] = (values, {"ring": benches["ring"], "loop": dict(
        benches["loop"], **{"ss_cold_bcs_cload_2p_load_range_1.0_vin_0.9": "datasheet_loop_garbled.dat"})})
    with pytest.raises(DatasheetError, match="names no right-half-plane pole"):
        datasheet.read_load_sweep(load_sweep_tree(tmp_path, groups), ranges_config())


def test_load_sweep_margins_from_another_run_fail(tmp_path):
    folder = load_sweep_tree(tmp_path)
    values = folder / "range0_above" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("vin=0.9,63.0,deg", "vin=0.9,63.5,deg"))
    with pytest.raises(DatasheetError, match="gives pm_deg 63, values.csv 63.5"):
        datasheet.read_load_sweep(folder, ranges_config())


def test_load_sweep_run_without_figures_fails(tmp_path):
    folder = load_sweep_tree(tmp_path)
    values = folder / "range1_below" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.open() if "tt cload=47p load_range=1.0 vin=0.9" not in line))
    with pytest.raises(DatasheetError, match="tt_cload_47p_load_range_1.0_vin_0.9 gave no figure"):
        datasheet.read_load_sweep(folder, ranges_config())


def test_load_sweep_garbled_values_fail(tmp_path):
    folder = load_sweep_tree(tmp_path)
    values = folder / "range0_above" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("0.0034", "0.00.34"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_load_sweep(folder, ranges_config())
    values.write_text(values.read_text().replace("0.00.34", "0.0034") + "range1_ring,tt cload=1n load_range=0.0 vin=0.6,0.0035,mV,schematic\n")
    with pytest.raises(DatasheetError, match="ring.ring_mv at .* twice"):
        datasheet.read_load_sweep(folder, ranges_config())


def test_load_sweep_step_from_another_run_fails(tmp_path):
    groups = dict(LOAD_SWEEP)
    groups["range0_above_step"] = ("datasheet_sweep_above_step_values.csv", {
        "step_sweep": {"tt_cload_1n_load_range_0.0": SLOW}})
    with pytest.raises(DatasheetError, match="overshoot_pct 0.0121"):
        datasheet.read_load_sweep(load_sweep_tree(tmp_path, groups), ranges_config())


# sections and captions

def test_range_section_names_its_runs(tmp_path):
    run = range_run(tmp_path / "signoff", range_values())
    sweep = datasheet.read_load_sweep(load_sweep_tree(tmp_path), ranges_config())
    text = "\n".join(datasheet.range_section(run, sweep, tmp_path))
    assert "100 pF to 1 nF" in text and "1865" in text and "908" in text
    assert ("from signoff/spec/loop/tt_vin_0.6 (range 0, a run of row phase_margin) and "
            "signoff/spec/loop/tt_cload_100p_load_range_1_vin_0.6 (range 1, a run of row "
            "range1_phase_margin)") in text
    assert "(extracted alcub_ota (Magic), rest schematic)" in text
    assert "``make load-sweep``" in text and "load_sweep, extracted alcub_ota (Magic)" in text


def test_overshoot_figure_caption(tmp_path):
    name, _, caption = datasheet.overshoot_figure(ends_run(tmp_path / "signoff"), tmp_path, tmp_path)
    assert (tmp_path / name).is_file()
    assert "(range 0 at 2 pF and 220 pF, range 1 at 100 pF and 1 nF) at tt, ss_cold and ff_hot" in caption
    assert ("(signoff/spec/step_sweep, the runs of rows range0_step_settle and range1_step_settle, "
            "extracted alcub_ota (Magic), rest schematic)") in caption
