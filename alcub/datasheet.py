"""ALCUB datasheet from the reports and run folders that `signoff run` leaves."""

import argparse
import csv
import fnmatch
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from alcub import measure

ROOT = Path(__file__).resolve().parent.parent
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VERDICTS = ("PASS", "OPEN", "PARTIAL", "FAIL", "ERROR")
SIZES = ("area_um2", "width_um", "height_um")
PLOT_CORNERS = ("tt", "ss_cold", "ff_hot")
LAYOUT_PNG = "alcub_ota_layout.png"

# Command benches run no deck, so their cells.spice says nothing about the netlist.
COMMAND_SOURCES = {
    "model": "model",
    "model_range1": "model",
    "yield": "model",
    "logic": "logic simulation (Icarus)",
    "flow": "stock flow",
    "rules": "drawn geometry",
}
# command benches that simulate the whole circuit on the netlist in their cells.spice
CIRCUIT_COMMANDS = ("drift",)

# pins, in netlist order
TOP_PINS = [
    (["VDD"], "supply", "Supply, 1.08 to 1.32 V"),
    (["VSS"], "supply", "Ground"),
    (["VIN"], "input", "Buffer input, 0.6 to 0.9 V"),
    (["VCM"], "input", "Common-mode level used while calibrating (0.75 V in the testbenches)"),
    (["VOUT"], "output", "Buffer output, 2 pF to 1 nF in two load ranges"),
    (["IREF"], "input", "Reference current, 0.5 uA into the pin"),
    (["CAL"], "input", "High while calibrating, when INP takes VCM and the half cell sits on TB"),
    (["AZ"], "input", "High while the detector auto-zeroes"),
    (["PHB"], "input", "High in the decision phase, when INN takes VCM instead of VOUT"),
    (["DETEN"], "input", "High enables the detector, low parks it and holds DOUT low"),
    (["T5", "T4", "T3", "T2", "T1", "T0"], "input", "Trim code, MSB first"),
    (["DOUT"], "output", "Detector decision, high when VOUT rose during PHB"),
    (["RANGE"], "input", "Load range, static: low for 2 to 220 pF, high for 100 pF to 1 nF"),
    (["HOLD"], "input", "High opens the hold switch, so VOUT keeps its level on the load while the amplifier calibrates"),
]

LOGIC_PORTS = [
    (["clk"], "input", "Calibration clock, 2 kHz"),
    (["rst_n"], "input", "Reset, active low, asserted at once and released on the clock by a two-stage synchroniser"),
    (["det"], "input", "From DOUT"),
    (["bg_req"], "input", "Asks for a background cycle, sampled at a rising clock edge while done is high"),
    (["load", "code"], "input", "With load high when rst_n is released, code (6 bits) is taken and the search is skipped"),
    (["trim"], "output", "To T5..T0 (6 bits)"),
    (["cal", "az", "phb", "det_en"], "output", "To CAL, AZ, PHB and DETEN"),
    (["done"], "output", "High once a code is in use, after the search or the load"),
    (["hold"], "output", "To HOLD, high through every calibration and until half a clock period after cal falls"),
]

CONDITIONS = [
    ("Supply (VDD)", "1.08 to 1.32 V, 1.2 V typical"),
    ("Temperature", "-40 to 85 C"),
    ("Input range (VIN)", "0.6 to 0.9 V"),
    ("Load on VOUT", "2 pF to 1 nF in two ranges set by RANGE"),
    ("Reference current (IREF)", "0.5 uA into the pin"),
    ("Calibration clock (clk)", "2 kHz"),
    ("Reset (rst_n)", "low across two rising clock edges, then released"),
    ("Calibration time", "9 rising clock edges after the release of rst_n (4.5 ms), 3 with load high"),
    ("VOUT defined", "from half a clock period after done rises (VOUT is held from reset until then)"),
    ("Background cycle", "VOUT held for 2.5 clock periods (1.25 ms), at least 1.5 periods between cycles"),
]


@dataclass(frozen=True)
class LoadRange:
    name: str
    loads: str
    level: str
    power_row: str
    phase_row: str
    gain_row: str
    # the loop row with a run at UGF_LOAD in this range
    ugf_row: str
    # the step_sweep row run at both ends of the range
    ends_row: str


LOAD_RANGES = [
    LoadRange("0", "2 pF to 220 pF", "low", "power", "range0_phase_margin", "range0_gain_margin",
              "phase_margin", "range0_step_settle"),
    LoadRange("1", "100 pF to 1 nF", "high", "range1_power", "range1_phase_margin", "range1_gain_margin",
              "range1_phase_margin", "range1_step_settle"),
]
# design targets of the residual after background cycles, below the specification's 0.8 mV
DRIFT_TARGETS_MV = {"tt": 0.4, "ss_cold": 0.4, "ff_hot": 0.5}
BACKGROUND_PHASES = [
    ("rising edge R0", "BGREQ high, DONE high: CAL and HOLD rise, AZ rises with the clock"),
    ("R0 to F0 (clock high)", "phase A at code k: unity gain on VCM, the detector auto-zeroes"),
    ("F0 to R1 (clock low)", "phase B at code k: both inputs on VCM, OUTA integrates the offset"),
    ("rising edge R1", "DOUT stored as the decision on k, the code steps to k + 1 (at 111111 CAL falls here)"),
    ("R1 to F1 and F1 to R2", "phases A and B at code k + 1, with no AZ pulse after F1"),
    ("rising edge R2", "code to k - 1, k or k + 1, CAL falls, the amplifier returns onto VIN behind the open switch"),
    ("falling edge F2", "HOLD falls, the switch closes and VOUT follows OUTA again"),
    ("R3", "no cycle may start, so HOLD stays low for at least 1.5 periods"),
]
UGF_CORNER = "tt"
UGF_LOAD = "100p"
UGF_VIN = 0.6
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class DatasheetError(Exception):
    pass


@dataclass
class Row:
    name: str
    figure: str = ""
    min: float = None
    max: float = None
    unit: str = ""
    about: str = ""
    stretch: bool = False
    corners: list = field(default_factory=list)
    samples: int = 0
    at: dict = field(default_factory=dict)

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limited(self):
        return self.min is not None or self.max is not None

    def margin(self, value):
        bounds = [(1, self.min), (-1, self.max)]
        return min([sign * (value - bar) for sign, bar in bounds if bar is not None], default=0)


@dataclass
class Config:
    path: Path
    name: str
    corners: list
    rows: list
    benches: dict

    def row_corners(self, row):
        names = [corner["name"] for corner in self.corners]
        if row.corners:
            return list(row.corners)
        if row.samples:
            typical = [corner["name"] for corner in self.corners if corner.get("process") == "tt"
                       and all(corner.get(part, "typ") == "typ" for part in ("res", "cap", "hbt"))]
            return typical[:1]
        return names


# configuration

def load_config(path, root=ROOT):
    path = Path(path)
    merged = {}

    def merge(file):
        try:
            with open(file, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {file}: {error}")
        includes = data.pop("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            merge(root / include)
        for key, value in data.items():
            if isinstance(value, list):
                merged.setdefault(key, []).extend(value)
            elif isinstance(value, dict):
                merged.setdefault(key, {}).update(value)
            else:
                merged[key] = value

    merge(path)
    known = set(Row.__dataclass_fields__)
    rows = []
    for entry in merged.get("spec", []):
        rows.append(Row(**{key: value for key, value in entry.items() if key in known}))
    benches = {entry["name"]: entry for entry in merged.get("bench", [])}
    if not merged.get("corner"):
        raise DatasheetError(f"{path} has no [[corner]]")
    return Config(path, merged.get("name", path.stem), merged["corner"], rows, benches)


def read_text(path):
    """The text of path, or a DatasheetError that names it."""
    try:
        return Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")


def read_pending(path):
    """[(key, reason)] from lines 'KEY  reason'."""
    text = read_text(path)
    entries = []
    for number, line in enumerate(text.splitlines(), start=1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise DatasheetError(f"{path}:{number}: {parts[0]!r} has no reason")
        entries.append((parts[0], parts[1].strip()))
    return entries


def pending_reason(pending, config_name, row_name):
    """The reason of the entry NAME:spec:ROW (patterns allowed), or of the project's own key ROW."""
    for key, reason in pending:
        parts = key.split(":")
        if key == row_name:
            return reason
        if (len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config_name, parts[0])
                and fnmatch.fnmatchcase(row_name, parts[2])):
            return reason
    return None


# results

def corner_of(text, corners):
    """The corner that a 'where' entry or a run folder name starts with."""
    found = [name for name in corners if text == name or text.startswith(name + " ")
             or text.startswith(name + "_")]
    return max(found, key=len) if found else None


def read_values(path, config):
    """{row: [(corner, where, value)]} from spec/values.csv, in file order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    rows = {row.name: row for row in config.rows}
    corners = [corner["name"] for corner in config.corners]
    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(fields)} fields, need {len(VALUES_HEADER)}")
        name, where, text, unit, _ = fields
        row = rows.get(name)
        if row is None:
            raise DatasheetError(f"{path}:{number}: row {name!r} is not in {config.path}")
        corner = corner_of(where, corners)
        if corner is None or corner not in config.row_corners(row):
            raise DatasheetError(f"{path}:{number}: {where!r} is no corner of row {name}")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{path}:{number}: value {text!r} is not a number")
        if not math.isfinite(value):
            raise DatasheetError(f"{path}:{number}: value {text!r} is not finite")
        if unit != row.unit:
            raise DatasheetError(f"{path}:{number}: unit {unit!r}, the row says {row.unit!r}")
        values.setdefault(name, []).append((corner, where, value))
    return values


def worst(row, entries):
    """The entry with the least margin, the first of equals (as signoff picks it)."""
    return min(entries, key=lambda entry: row.margin(entry[2]))


def per_corner(entries):
    """{corner: [entries]} in file order."""
    found = {}
    for entry in entries:
        found.setdefault(entry[0], []).append(entry)
    return found


def read_table(path):
    """{row text: {column: text}} from spec/table.md."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")
    if len(lines) < 2 or split_markdown(lines[0]) != TABLE_HEADER:
        raise DatasheetError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    table = {}
    for number, line in enumerate(lines[2:], start=3):
        cells = split_markdown(line)
        if len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}:{number}: {len(cells)} columns, need {len(TABLE_HEADER)}")
        if cells[0] in table:
            raise DatasheetError(f"{path}:{number}: row {cells[0]!r} twice")
        table[cells[0]] = dict(zip(TABLE_HEADER, cells))
    return table


def split_markdown(line):
    line = line.strip()
    if not (line.startswith("|") and line.endswith("|")):
        return []
    cells = re.split(r"(?<!\\)\|", line[1:-1])
    return [cell.strip().replace("\\|", "|") for cell in cells]


def status_word(text):
    for word in ("not measured", "measured", "met", "missed"):
        if text.startswith(word):
            return word
    raise DatasheetError(f"unknown status {text!r} in table.md")


def check_against_table(row, entries, table, path):
    """The worst, least and greatest of values.csv must read as table.md prints them."""
    line = table.get(row.about or row.name)
    if line is None:
        raise DatasheetError(f"{path} has no line for row {row.name}")
    numbers = [value for _, _, value in entries]
    if not numbers:
        if line["Worst"]:
            raise DatasheetError(f"{path}: row {row.name} has a value that values.csv lacks")
        return status_word(line["Status"])
    expected = {"Worst": worst(row, entries)[2], "Least": min(numbers), "Greatest": max(numbers)}
    for column, value in expected.items():
        if line[column] != f"{value:.5g}":
            raise DatasheetError(f"{path}: row {row.name}, {column} {line[column]} but values.csv "
                                 f"gives {value:.5g}")
    return status_word(line["Status"])


def read_report(path, name):
    try:
        report = json.loads(Path(path).read_text())
    except (OSError, ValueError) as error:
        raise DatasheetError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    if not isinstance(report, dict) or report.get("verdict") not in VERDICTS:
        raise DatasheetError(f"{path} has no verdict")
    if report.get("name") != name:
        raise DatasheetError(f"{path} is the report of {report.get('name')!r}, not {name!r}")
    if not isinstance(report.get("figures"), dict):
        raise DatasheetError(f"{path} has no figures")
    return report


def check_against_report(row, entries, report, path):
    figures = report["figures"]
    key = next((key for key in (f"spec.{row.name}", f"spec.{row.name}.schematic") if key in figures), None)
    if not entries:
        return
    expected = worst(row, entries)[2]
    if key is None or not math.isclose(figures[key], expected, rel_tol=1e-9, abs_tol=1e-15):
        raise DatasheetError(f"{path}: figure of row {row.name} is {figures.get(key)}, values.csv "
                             f"gives {expected}: they come from different runs")


# sources

CELL_HEADER = re.compile(r"\* (\S+?)(?:, extracted by (.+))?")


def netlist_cells(text):
    """{cell: extractor or None} from the line that heads each cell in a bench's cells.spice."""
    lines = text.splitlines()
    if not lines or not lines[0].startswith("* The cells of bench "):
        raise DatasheetError("cells.spice does not start with '* The cells of bench'")
    defined = {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", text)}
    cells = {}
    for line in lines[1:]:
        match = CELL_HEADER.fullmatch(line.strip())
        if match and match.group(1).lower() in defined:
            cells[match.group(1)] = match.group(2)
    return cells


def source_label(cells_text, deck_text=""):
    """Extracted cells and what stays schematic, from cells.spice and the deck's own subcircuits."""
    cells = netlist_cells(cells_text)
    extracted = [f"{name} ({tool})" for name, tool in cells.items() if tool]
    schematic = [name for name, tool in cells.items() if not tool]
    schematic += [name for name in re.findall(r"(?im)^\.subckt\s+(\S+)", deck_text)
                  if name.lower() not in {cell.lower() for cell in cells}]
    if not extracted:
        return "schematic"
    if schematic:
        return f"extracted {', '.join(extracted)}, rest schematic"
    return f"extracted {', '.join(extracted)}"


def run_folders(spec_folder, bench, corners, all_corners):
    folder = Path(spec_folder) / bench
    if not folder.is_dir():
        return []
    return sorted(path for path in folder.iterdir()
                  if path.is_dir() and corner_of(path.name, all_corners) in corners)


def folder_source(folder):
    try:
        cells = (folder / "cells.spice").read_text()
    except OSError as error:
        raise DatasheetError(f"cannot read {folder / 'cells.spice'}: {error.strerror}")
    deck = folder / "run.sp"
    try:
        return source_label(cells, deck.read_text() if deck.exists() else "")
    except DatasheetError as error:
        raise DatasheetError(f"{folder}: {error}")


def row_source(config, row, spec_folder):
    """What the row's figure was simulated on, or None when its bench does not exist."""
    if row.quantity in SIZES and row.bench not in config.benches:
        return "drawn geometry"
    bench = config.benches.get(row.bench)
    if bench is None:
        return None
    if "command" in bench and row.bench not in CIRCUIT_COMMANDS:
        if row.bench not in COMMAND_SOURCES:
            raise DatasheetError(f"command bench {row.bench} of {config.path} has no known source")
        return COMMAND_SOURCES[row.bench]
    all_corners = [corner["name"] for corner in config.corners]
    folders = run_folders(spec_folder, row.bench, config.row_corners(row), all_corners)
    if not folders:
        return None
    labels = sorted({folder_source(folder) for folder in folders})
    if len(labels) > 1:
        raise DatasheetError(f"runs of bench {row.bench} differ in their netlists: {', '.join(labels)}")
    return labels[0]


# checkout

def git_commit(root):
    try:
        done = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot read the commit of {root}: {error}")
    return done.stdout.strip()


def changed_inputs(report, root):
    """The files that the run read and that differ from the checkout now."""
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(name)
    return changed


def netlist_ports(path, cell):
    text = Path(path).read_text()
    match = re.search(rf"(?im)^\.subckt\s+{cell}\s+(.*)$", text)
    if not match:
        raise DatasheetError(f"{path} has no .subckt {cell}")
    return match.group(1).split()


def module_ports(path, module):
    text = re.sub(r"//.*", "", Path(path).read_text())
    match = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not match:
        raise DatasheetError(f"{path} has no module {module}")
    return re.findall(r"\b(?:input|output|inout)\s+(?:logic\s*)?(?:\[[^\]]*\]\s*)?(\w+)", match.group(1))


def check_pins(table, names, where):
    listed = [name.lower() for names_of_row, _, _ in table for name in names_of_row]
    if listed != [name.lower() for name in names]:
        raise DatasheetError(f"the pin table lists {' '.join(listed)}, {where} has {' '.join(names)}")


# formatting

def number(value):
    if value == 0:
        return "0"
    if value == int(value) and abs(value) < 1e6:
        return str(int(value))
    if abs(value) < 1e-3:
        return f"{value:.1e}"
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if row.min is not None:
        parts.append(f">= {number(row.min)}")
    if row.max is not None:
        parts.append(f"<= {number(row.max)}")
    return ", ".join(parts) or "none"


def corner_text(row, entries):
    if row.limited:
        return number(worst(row, entries)[2])
    numbers = [value for _, _, value in entries]
    if min(numbers) == max(numbers):
        return number(numbers[0])
    return f"{number(min(numbers))} to {number(max(numbers))}"


def list_table(header, lines, widths=None):
    out = [".. list-table::", "   :header-rows: 1"]
    if widths:
        out.append("   :widths: " + " ".join(str(width) for width in widths))
    out.append("")
    for line in [header] + lines:
        for index, cell in enumerate(line):
            # A lone % would read as a section line, so it is escaped.
            if cell == "%":
                cell = "\\%"
            out.append((("   * - " if index == 0 else "     - ") + cell).rstrip())
    return out + [""]


def spoken_list(items):
    items = list(items)
    return items[0] if len(items) == 1 else f"{', '.join(items[:-1])} and {items[-1]}"


def relative(path, root):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(root))
    except ValueError:
        return str(path)


# collected run

@dataclass
class Result:
    row: Row
    cells: dict
    source: str
    status: str
    reason: str = None


@dataclass
class Run:
    config: Config
    folder: Path
    report: dict
    values: dict
    results: list


def read_run(config, signoff, pending, root=ROOT):
    folder = Path(signoff) / config.name
    report = read_report(folder / "report.json", config.name)
    spec = folder / "spec"
    values = read_values(spec / "values.csv", config)
    table = read_table(spec / "table.md")
    results = []
    for row in config.rows:
        entries = values.get(row.name, [])
        word = check_against_table(row, entries, table, spec / "table.md")
        check_against_report(row, entries, report, folder / "report.json")
        reason = pending_reason(pending, config.name, row.name)
        corners = config.row_corners(row)
        if not entries:
            if reason is None:
                raise DatasheetError(f"row {row.name} of {config.path} has no value and no entry "
                                     f"in signoff/pending")
            cells = {corner: "pending" for corner in corners}
            results.append(Result(row, cells, "not run", "pending", reason))
            continue
        source = row_source(config, row, spec)
        if source is None:
            raise DatasheetError(f"row {row.name} has values but no run folder of bench {row.bench}")
        found = per_corner(entries)
        if missing := [corner for corner in corners if corner not in found]:
            raise DatasheetError(f"row {row.name} has no value at {', '.join(missing)}")
        cells = {corner: corner_text(row, found[corner]) for corner in corners}
        status = {"met": "met", "missed": "missed", "measured": "reported"}[word]
        if reason is not None:
            status += ", pending"
        results.append(Result(row, cells, source, status, reason))
    return Run(config, folder, report, values, results)


def find_configs(root):
    return sorted(path for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


# load ranges

def where_parameters(where, corners):
    """{name: text} of the parameters in a values.csv 'where' entry, after its corner."""
    corner = corner_of(where, corners)
    if corner is None:
        raise DatasheetError(f"{where!r} starts with no corner")
    found = {}
    for field in where[len(corner):].split():
        name, equals, value = field.partition("=")
        if not equals or not name or not value:
            raise DatasheetError(f"{where!r}: {field!r} is not name=value")
        found[name] = value
    return found


def capacitance(text):
    match = re.fullmatch(r"(\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnum]?)", text.strip().lower())
    if not match:
        raise DatasheetError(f"load {text!r} is not a capacitance")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def margin_curve(row, entries, corner, corners):
    """[(load in F, worst value over the other points)] of a row at corner, by rising load."""
    loads = {}
    for entry in entries:
        if entry[0] != corner:
            continue
        parameters = where_parameters(entry[1], corners)
        if "cload" not in parameters:
            raise DatasheetError(f"row {row.name}: {entry[1]!r} names no cload")
        loads.setdefault(capacitance(parameters["cload"]), []).append(entry)
    if not loads:
        raise DatasheetError(f"row {row.name} has no value at {corner}")
    return [(load, worst(row, group)[2]) for load, group in sorted(loads.items())]


def parameter_value(name, text):
    try:
        return capacitance(text) if name == "cload" else float(text)
    except ValueError:
        raise DatasheetError(f"parameter {name} = {text!r} is not a number")


def parameters_agree(parameters, wanted, complete=False):
    """Whether the parameters hold the wanted values; a name they lack agrees unless complete."""
    for name, value in wanted.items():
        if name not in parameters:
            if complete:
                return False
            continue
        if not math.isclose(parameter_value(name, parameters[name]), value, rel_tol=1e-6):
            return False
    return True


def folder_name(where):
    """The run folder that signoff names after a 'where' entry (tt cload=2p vin=0.6: tt_cload_2p_vin_0.6)."""
    return re.sub(r"[ =]", "_", where.strip())


PARAMETER = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[^\s{}]+)")


def deck_parameters(path):
    """{name: text} of the .param lines of a run's deck, the last definition of each name.

    signoff writes a run's own values again below the fixture's defaults, so the last definition
    is the one simulated.
    """
    text = read_text(path)
    found = {}
    for line in text.splitlines():
        match = re.match(r"(?i)\s*\.param\s+(.*)", line)
        if match:
            found |= {name.lower(): value for name, value in PARAMETER.findall(match.group(1))}
    return found


def log_figures(path, names):
    """{name: number} of the 'name = number' lines of a run's log; each name must be printed."""
    text = read_text(path)
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: {name} = {value!r} is not a number")
        if not math.isfinite(number):
            raise DatasheetError(f"{path}: {name} = {value!r} is not finite")
        if found.get(name, number) != number:
            raise DatasheetError(f"{path} prints {name} twice, {found[name]:.6g} and {number:.6g}")
        found[name] = number
    if missing := [name for name in names if name not in found]:
        raise DatasheetError(f"{path} prints no {', '.join(missing)}")
    return found


def ifom_s(ugf_khz, load, current_ua):
    """Small-signal figure of merit UGF x C_L / I_supply in MHz pF/mA, the load in F."""
    return (ugf_khz * 1e-3) * (load * 1e12) / (current_ua * 1e-3)


@dataclass
class RangeFigures:
    load_range: LoadRange
    current_ua: float
    ugf_khz: float
    ugf_folder: Path

    @property
    def ifom(self):
        if self.current_ua is None:
            return None
        return ifom_s(self.ugf_khz, capacitance(UGF_LOAD), self.current_ua)


def ugf_run(run, load_range):
    """(folder, ugf_khz) of the one loop run of the range's ugf row at UGF_CORNER, UGF_LOAD and UGF_VIN."""
    rows = {row.name: row for row in run.config.rows}
    row = rows.get(load_range.ugf_row)
    if row is None:
        raise DatasheetError(f"{run.config.path} has no row {load_range.ugf_row}")
    corners = [corner["name"] for corner in run.config.corners]
    wanted = {"cload": capacitance(UGF_LOAD), "load_range": float(load_range.name), "vin": UGF_VIN}

    # The where entry may leave the fixture's defaults out, so the deck decides.
    found = []
    for corner, where, _ in run.values.get(row.name, []):
        if corner != UGF_CORNER or not parameters_agree(where_parameters(where, corners), wanted):
            continue
        folder = bench_folder(run, row.bench, folder_name(where))
        if parameters_agree(deck_parameters(folder / "run.sp"), wanted, complete=True):
            found.append(folder)
    if len(found) != 1:
        raise DatasheetError(f"row {row.name} has {len(found)} runs at {UGF_CORNER} with cload={UGF_LOAD}, "
                             f"load_range={load_range.name} and vin={UGF_VIN}, need one")
    return found[0], log_figures(found[0] / "run.log", ["ugf_khz"])["ugf_khz"]


def range_figures(run):
    """RangeFigures of each load range: supply current at tt, and UGF at UGF_LOAD."""
    tt = next(corner for corner in run.config.corners if corner["name"] == "tt")
    rows = {row.name: row for row in run.config.rows}
    found = []
    for load_range in LOAD_RANGES:
        if load_range.power_row not in rows:
            raise DatasheetError(f"{run.config.path} has no row {load_range.power_row}")
        entries = per_corner(run.values.get(load_range.power_row, [])).get("tt")
        current = worst(rows[load_range.power_row], entries)[2] / tt["vdd"] if entries else None
        folder, ugf = ugf_run(run, load_range)
        found.append(RangeFigures(load_range, current, ugf, folder))
    return found


def range_table(figures):
    """[range, loads, RANGE, supply current, UGF, IFOM_s] for each load range."""
    lines = []
    for entry in figures:
        load_range = entry.load_range
        current = "pending" if entry.current_ua is None else f"{entry.current_ua:.2f} uA"
        merit = "pending" if entry.ifom is None else f"{entry.ifom:.0f}"
        lines.append([load_range.name, load_range.loads, load_range.level, current,
                      f"{entry.ugf_khz:.1f} kHz", merit])
    return lines


def load_text(load):
    return f"{load * 1e9:g} nF" if load >= 1e-9 else f"{load * 1e12:g} pF"


def one_source(folders):
    labels = sorted({folder_source(folder) for folder in folders})
    if len(labels) != 1:
        raise DatasheetError(f"runs differ in their netlists: {', '.join(labels)}")
    return labels[0]


# step sweeps

SWEEP_LABELS = [f"{direction}{round(size * 1000)}_{level}" for level in ("low", "high")
                for size in measure.SWEEP_STEPS_V for direction in ("up", "down")]
SWEEP_LABEL = re.compile(r"(up|down)(\d+)_(low|high)")


def read_sweep_log(path, settling=True):
    """({label: overshoot %}, {label: settling us}) that alcub.measure sweep printed into post.log.

    Without settling only the overshoot is read, and the second dict is empty.
    """
    names = SWEEP_LABELS + ["overshoot_pct"]
    if settling:
        names += [f"settle_{label}_us" for label in SWEEP_LABELS] + ["step_settle_us"]
    figures = log_figures(path, names)
    overshoot = {label: figures[label] for label in SWEEP_LABELS}
    if any(value < 0 for value in overshoot.values()):
        raise DatasheetError(f"{path}: a negative overshoot")
    # The worst is printed with the same digits as each step, so the two must be equal.
    if figures["overshoot_pct"] != max(overshoot.values()):
        raise DatasheetError(f"{path}: overshoot_pct {figures['overshoot_pct']:.4g} is not the largest step's")
    if not settling:
        return overshoot, {}
    settle = {label: figures[f"settle_{label}_us"] for label in SWEEP_LABELS}
    if any(value <= 0 for value in settle.values()):
        raise DatasheetError(f"{path}: a settling time not above zero")
    if figures["step_settle_us"] != max(settle.values()):
        raise DatasheetError(f"{path}: step_settle_us {figures['step_settle_us']:.4g} is not the slowest step's")
    return overshoot, settle


def worst_by_size(overshoot):
    """{(direction, size in mV): the larger of the pulse about 0.6 V and the one about 0.9 V}."""
    found = {}
    for label, value in overshoot.items():
        match = SWEEP_LABEL.fullmatch(label)
        if not match:
            raise DatasheetError(f"{label!r} is no step of the sweep")
        key = (match.group(1), int(match.group(2)))
        found[key] = max(found.get(key, value), value)
    return found


def step_words(label):
    """up30_high: a rising 30 mV step about 0.9 V."""
    match = SWEEP_LABEL.fullmatch(label)
    if not match:
        raise DatasheetError(f"{label!r} is no step of the sweep")
    direction, size, level = match.groups()
    return (f"a {'rising' if direction == 'up' else 'falling'} {size} mV step about "
            f"{'0.6' if level == 'low' else '0.9'} V")


def ends_sweeps(run, corners):
    """{(corner, range, load in F): (folder, {label: overshoot %})} of the step_sweep runs of each
    range's ends row at the corners."""
    rows = {row.name: row for row in run.config.rows}
    all_corners = [corner["name"] for corner in run.config.corners]
    found = {}
    for load_range in LOAD_RANGES:
        row = rows.get(load_range.ends_row)
        if row is None:
            raise DatasheetError(f"{run.config.path} has no row {load_range.ends_row}")
        if row.bench != "step_sweep" or row.quantity != "step_settle_us":
            raise DatasheetError(f"row {row.name} is not step_sweep.step_settle_us")
        for corner in corners:
            entries = [entry for entry in run.values.get(row.name, []) if entry[0] == corner]
            if not entries:
                raise DatasheetError(f"row {row.name} has no value at {corner}")
            for _, where, value in entries:
                parameters = where_parameters(where, all_corners)
                if "cload" not in parameters:
                    raise DatasheetError(f"row {row.name}: {where!r} names no cload")
                if not parameters_agree(parameters, {"load_range": float(load_range.name)}):
                    raise DatasheetError(f"row {row.name}: {where!r} is not in range {load_range.name}")
                folder = bench_folder(run, row.bench, folder_name(where))
                overshoot, settle = read_sweep_log(folder / "post.log")
                if f"{max(settle.values()):.4g}" != f"{value:.4g}":
                    raise DatasheetError(f"{folder / 'post.log'} gives step_settle_us {max(settle.values()):.4g}, "
                                         f"the run's {row.name} row {value:.4g}")
                found[(corner, load_range.name, capacitance(parameters["cload"]))] = (folder, overshoot)
    return found


# load sweep (make load-sweep)

# groups under build/load_sweep, as the Makefile names them
LOAD_SWEEP_INSIDE = ["range0_inside", "range1_inside"]
LOAD_SWEEP_OUTSIDE = ["range1_below", "range0_above"]
LOAD_SWEEP_STEPS = ["range0_above_step"]
RIGHT_HALF_PLANE = "a pole in the right half plane"
GAIN_BOUND = "does not cross the negative real axis"


@dataclass
class OutsidePoint:
    load_range: str
    load: float
    corner: str
    ring_mv: float = 0.0
    unstable: bool = False
    phase_deg: float = None
    gain_db: float = None
    gain_bound: bool = False
    overshoot_pct: float = None
    overshoot_label: str = ""


@dataclass
class InsideSummary:
    load_range: str
    loads: list
    corners: list
    overshoot: tuple
    settle: tuple


@dataclass
class LoadSweep:
    folder: Path
    source: str
    outside: list
    inside: list


def group_runs(group, config, bench):
    """[(folder, corner, {parameter: text}, {figure: value})] of a load-sweep group's runs of bench.

    values.csv repeats a figure under every row that uses it, so those must agree. It leaves out
    every value of a row of which one run gave none, so a run's figures may lack that row's.
    """
    spec = Path(group) / "spec"
    values = read_values(spec / "values.csv", config)
    rows = {row.name: row for row in config.rows}
    corners = [corner["name"] for corner in config.corners]
    figures, places = {}, {}
    for name, entries in values.items():
        for corner, where, value in entries:
            places[folder_name(where)] = (corner, where)
            known = figures.setdefault(where, {})
            if known.get(rows[name].quantity, value) != value:
                raise DatasheetError(f"{spec / 'values.csv'}: {rows[name].figure} at {where!r} twice, "
                                     f"{known[rows[name].quantity]} and {value}")
            known[rows[name].quantity] = value
    if not (spec / bench).is_dir():
        raise DatasheetError(f"missing {spec / bench}")
    runs = []
    for folder in sorted(path for path in (spec / bench).iterdir() if path.is_dir()):
        if folder.name not in places:
            raise DatasheetError(f"{folder} gave no figure")
        corner, where = places[folder.name]
        parameters = where_parameters(where, corners)
        # The hold rows run the same benches with HOLD high, where the load is off the amplifier.
        if float(parameters.get("hold", "0")) != 0:
            continue
        runs.append((folder, corner, parameters, figures[where]))
    if not runs:
        raise DatasheetError(f"{spec / bench} holds no run")
    return runs


def point_key(parameters, folder):
    if "cload" not in parameters or "load_range" not in parameters:
        raise DatasheetError(f"{folder} names no cload or load_range")
    return f"{parameter_value('load_range', parameters['load_range']):g}", capacitance(parameters["cload"])


def outside_points(group, config):
    """[OutsidePoint] of a ring and loop group, the worst over VIN at each load and corner."""
    found = {}
    loops = {folder.name: (folder, figures) for folder, _, _, figures in group_runs(group, config, "loop")}
    for folder, corner, parameters, figures in group_runs(group, config, "ring"):
        if "ring_mv" not in figures:
            raise DatasheetError(f"{folder} gave no ring_mv")
        if folder.name not in loops:
            raise DatasheetError(f"{folder} has no loop run beside it")
        loop_folder, loop = loops.pop(folder.name)
        load_range, load = point_key(parameters, folder)
        point = found.setdefault((load_range, load, corner), OutsidePoint(load_range, load, corner))
        point.ring_mv = max(point.ring_mv, figures["ring_mv"])

        # signoff leaves every value of a row out of values.csv once one of its runs gives none,
        # so the margins are read from post.log and checked against values.csv where it has them.
        log = loop_folder / "post.log"
        text = read_text(log)
        if RIGHT_HALF_PLANE in text:
            point.unstable = True
            continue
        try:
            margins = log_figures(log, ["pm_deg", "gm_db"])
        except DatasheetError as error:
            raise DatasheetError(f"{loop_folder} gave no margin, and {log} names no right-half-plane pole "
                                 f"({error})")
        for name, value in margins.items():
            if name in loop and not math.isclose(loop[name], value, rel_tol=1e-9):
                raise DatasheetError(f"{log} gives {name} {value:.4g}, values.csv {loop[name]:.4g}")
        if point.phase_deg is None or margins["pm_deg"] < point.phase_deg:
            point.phase_deg = margins["pm_deg"]
        if point.gain_db is None or margins["gm_db"] < point.gain_db:
            point.gain_db = margins["gm_db"]
            point.gain_bound = GAIN_BOUND in text
    if loops:
        raise DatasheetError(f"loop runs without a ring run: {', '.join(sorted(loops))}")
    return list(found.values())


def above_steps(group, config, points):
    """Adds the step sweep's worst overshoot to the points at its loads and corners."""
    index = {(point.load_range, point.load, point.corner): point for point in points}
    for folder, corner, parameters, figures in group_runs(group, config, "step_sweep"):
        overshoot, _ = read_sweep_log(folder / "post.log", settling=False)
        label = max(SWEEP_LABELS, key=lambda name: overshoot[name])
        if "overshoot_pct" in figures and f"{figures['overshoot_pct']:.4g}" != f"{overshoot[label]:.4g}":
            raise DatasheetError(f"{folder / 'post.log'} gives overshoot_pct {overshoot[label]:.4g}, "
                                 f"values.csv {figures.get('overshoot_pct')}")
        key = (*point_key(parameters, folder), corner)
        if key not in index:
            raise DatasheetError(f"{folder} has no ring and loop run at its load and corner")
        index[key].overshoot_pct, index[key].overshoot_label = overshoot[label], label


def inside_summary(group, config):
    """InsideSummary of a step_sweep group in one range: the worst overshoot and the slowest
    settling, each as (value, step label, load in F, corner)."""
    runs = group_runs(group, config, "step_sweep")
    ranges, loads, corners = set(), set(), set()
    overshoots, settles = [], []
    for folder, corner, parameters, figures in runs:
        overshoot, settle = read_sweep_log(folder / "post.log")
        if "step_settle_us" in figures and f"{figures['step_settle_us']:.4g}" != f"{max(settle.values()):.4g}":
            raise DatasheetError(f"{folder / 'post.log'} gives step_settle_us {max(settle.values()):.4g}, "
                                 f"values.csv {figures.get('step_settle_us')}")
        load_range, load = point_key(parameters, folder)
        ranges.add(load_range)
        loads.add(load)
        corners.add(corner)
        overshoots += [(value, label, load, corner) for label, value in overshoot.items()]
        settles += [(value, label, load, corner) for label, value in settle.items()]
    if len(ranges) != 1:
        raise DatasheetError(f"{group} holds runs of {len(ranges)} load ranges, need one")
    order = [corner["name"] for corner in config.corners]
    return InsideSummary(ranges.pop(), sorted(loads), [name for name in order if name in corners],
                         max(overshoots, key=lambda entry: entry[0]), max(settles, key=lambda entry: entry[0]))


def read_load_sweep(folder, config):
    """LoadSweep from the folders that make load-sweep leaves."""
    folder = Path(folder)
    groups = LOAD_SWEEP_INSIDE + LOAD_SWEEP_OUTSIDE + LOAD_SWEEP_STEPS
    missing = [folder] if not folder.is_dir() else [folder / group for group in groups
                                                    if not (folder / group).is_dir()]
    if missing:
        raise DatasheetError(f"missing {', '.join(str(path) for path in missing)}: the section on loads "
                             f"outside the ranges comes from `make load-sweep`, run it first")
    points = [point for group in LOAD_SWEEP_OUTSIDE for point in outside_points(folder / group, config)]
    for group in LOAD_SWEEP_STEPS:
        above_steps(folder / group, config, points)
    order = [corner["name"] for corner in config.corners]
    points.sort(key=lambda point: (point.load_range, point.load, order.index(point.corner)))
    inside = [inside_summary(folder / group, config) for group in LOAD_SWEEP_INSIDE]
    runs = [path for group in groups for path in (folder / group / "spec").glob("*/*") if path.is_dir()]
    return LoadSweep(folder, one_source(runs), points, inside)


# curves

def bench_folder(run, bench, name):
    if bench not in run.config.benches:
        raise DatasheetError(f"{run.config.path} has no bench {bench}")
    folder = run.folder / "spec" / bench / name
    if not folder.is_dir():
        raise DatasheetError(f"missing run folder {folder}")
    return folder


def value_at(run, row_name, where):
    for _, place, value in run.values.get(row_name, []):
        if place == where:
            return value
    raise DatasheetError(f"row {row_name} has no value at {where}")


def overshoot_figure(run, out, root):
    """(file, title, caption) of the plot of overshoot against step size at the ends of the ranges."""
    from alcub import datasheet_plots as plots

    sweeps = ends_sweeps(run, PLOT_CORNERS)
    plots.overshoot_against_step({key: worst_by_size(overshoot) for key, (_, overshoot) in sweeps.items()},
                                 Path(out) / "step_overshoot.png")
    ends = ", ".join(f"range {load_range.name} at " + " and ".join(
        load_text(load) for load in sorted({key[2] for key in sweeps if key[1] == load_range.name}))
        for load_range in LOAD_RANGES)
    rows = " and ".join(load_range.ends_row for load_range in LOAD_RANGES)
    corners = f"{', '.join(PLOT_CORNERS[:-1])} and {PLOT_CORNERS[-1]}"
    return ("step_overshoot.png", "Overshoot against step size",
            "Overshoot of 30, 100 and 200 mV steps in buffer mode, in % of the step, at the ends of "
            f"both load ranges ({ends}) at {corners}. Rising steps are on the left and falling ones on "
            "the right, and each point is the worse of the pulse about 0.6 V and the one about 0.9 V. "
            "The data are the figures of each step that alcub.measure sweep wrote into post.log of "
            f"bench step_sweep in the run of {relative(run.config.path, root)} above "
            f"({relative(run.folder / 'spec' / 'step_sweep', root)}, the runs of rows {rows}, "
            f"{one_source([folder for folder, _ in sweeps.values()])}). Overshoots below "
            f"{plots.OVERSHOOT_FLOOR_PCT:g}% are drawn at {plots.OVERSHOOT_FLOOR_PCT:g}%.")


def model_plots_pending(run):
    """The pending reason that leaves the yield bench's plots out, or None when they are due."""
    if "yield" in run.config.benches:
        return None
    reasons = [result.reason for result in run.results if result.row.bench == "yield" and result.reason]
    if not reasons:
        raise DatasheetError(f"{run.config.path} has no bench yield and no pending entry for its rows")
    return reasons[0]


def curves(runs, out, root):
    from alcub import datasheet_plots as plots

    whole = runs[0]
    made = []
    corner_list = f"{', '.join(PLOT_CORNERS[:-1])} and {PLOT_CORNERS[-1]}"

    # step response
    folders = [(corner, bench_folder(whole, "settle", corner)) for corner in PLOT_CORNERS]
    settle = plots.step_response([(corner, folder / "settle.dat") for corner, folder in folders],
                                 out / "step_response.png")
    for corner, figure in settle.items():
        expected = value_at(whole, "settle", corner)
        if f"{figure:.4g}" != f"{expected:.4g}":
            raise DatasheetError(f"settle.dat at {corner} gives {figure:.4g} us, the run's settle row "
                                 f"{expected:.4g} us")
    source = folder_source(folders[0][1])
    made.append(("step_response.png", "Step response",
                 "Steps from 0.6 to 0.9 V and back into 100 pF in buffer mode at code 100000, at "
                 f"{corner_list}. The curves are settle.dat of bench settle in the run of "
                 f"{relative(whole.config.path, root)} above ({relative(whole.folder / 'spec' / 'settle', root)}, "
                 f"{source}). The right panel shows the remaining error in percent of the step, and "
                 "the dotted line is the 1% band."))

    # loop gain
    inputs = list(next(row for row in whole.config.rows if row.name == "phase_margin").at["vin"])
    traces = []
    for corner in PLOT_CORNERS:
        for vin in inputs:
            folder = bench_folder(whole, "loop", f"{corner}_vin_{vin}")
            traces.append((corner, vin, folder / "loop.dat"))
    loop = plots.loop_gain(traces, out / "loop_gain.png")
    for (corner, vin), (gain, margin) in loop.items():
        where = f"{corner} vin={vin}"
        if abs(gain - value_at(whole, "dc_gain", where)) > 0.01:
            raise DatasheetError(f"loop.dat at {where} starts at {gain:.2f} dB, the run's dc_gain row "
                                 f"is {value_at(whole, 'dc_gain', where):.2f} dB")
        if abs(margin - value_at(whole, "phase_margin", where)) > 0.1:
            raise DatasheetError(f"loop.dat at {where} gives {margin:.2f} deg of phase margin, the "
                                 f"run's phase_margin row {value_at(whole, 'phase_margin', where):.2f}")
    source = folder_source(bench_folder(whole, "loop", f"tt_vin_{inputs[0]}"))
    made.append(("loop_gain.png", "Loop gain",
                 "Loop gain and phase at unity gain into 100 pF with the loop broken at the "
                 f"amplifier's inverting input, at {corner_list}. The curves are loop.dat of bench "
                 f"loop in the run of {relative(whole.config.path, root)} above "
                 f"({relative(whole.folder / 'spec' / 'loop', root)}, {source}). Solid lines are at "
                 f"VIN = {inputs[0]} V and dashed ones at VIN = {inputs[-1]} V."))

    # margins against the load
    corners = [corner["name"] for corner in whole.config.corners]
    rows = {row.name: row for row in whole.config.rows}
    curves_found = {}
    for load_range in LOAD_RANGES:
        for row_name in (load_range.phase_row, load_range.gain_row):
            if row_name not in rows:
                raise DatasheetError(f"{whole.config.path} has no row {row_name}")
        for corner in PLOT_CORNERS:
            curves_found[(corner, load_range.name)] = {
                quantity: margin_curve(rows[row_name], whole.values.get(row_name, []), corner, corners)
                for quantity, row_name in (("phase", load_range.phase_row), ("gain", load_range.gain_row))}
    plots.margins_against_load(curves_found, out / "margins.png")
    source = row_source(whole.config, rows[LOAD_RANGES[0].phase_row], whole.folder / "spec")
    made.append(("margins.png", "Margins against the load",
                 "Phase and gain margin of the loop gain against the load in range 0 (solid) and "
                 f"range 1 (dashed) at {corner_list}, the worse of VIN = 0.6 V and 0.9 V at each "
                 "load. The points are the margin rows of both ranges in spec/values.csv of the run "
                 f"of {relative(whole.config.path, root)} above "
                 f"({source}), and the dotted lines are their limits. Where the loop gain never "
                 "crosses the negative real axis up to 100 MHz, the gain margin is ``-|L|`` at 100 MHz, "
                 "a lower bound."))

    # overshoot against step size at the ends of the ranges
    made.append(overshoot_figure(whole, out, root))

    # calibration from the model
    reason = model_plots_pending(whole)
    if reason is not None:
        return made, ("The code walk and the residual histogram of the model are left out, because "
                      f"the yield bench is still open in signoff/pending ({reason}).")
    yield_rows = [row for row in whole.config.rows if row.bench == "yield"]
    folder = bench_folder(whole, "yield", "tt")
    plots.code_walk(folder / "code_walk.csv", out / "code_walk.png")
    count, share = plots.residuals(folder / "residuals.csv", out / "residuals.png")
    for row in yield_rows:
        if row.quantity == "within_pct" and abs(share - value_at(whole, row.name, "tt")) > 100 / count + 0.05:
            raise DatasheetError(f"residuals.csv has {share:.2f}% within 0.8 mV, the run's {row.name} "
                                 f"row {value_at(whole, row.name, 'tt'):.2f}%")
    run_text = (f"bench yield at tt in the run of {relative(whole.config.path, root)} above "
                f"({relative(folder, root)}, model)")
    made.append(("code_walk.png", "Calibration code walk",
                 "The trim code after each decision of the search and the offset that remains, for "
                 f"one typical sample of the model. The data are code_walk.csv of {run_text}."))
    made.append(("residuals.png", "Residual offset",
                 f"Residual offset after self-trim of {count} samples of the model, with the 0.8 mV "
                 f"limit dotted. The data are residuals.csv of {run_text}."))
    return made, ""


# document

def render(runs, pending, figures, missing_plots, commit, signoff, root, sweep):
    whole = runs[0]
    lines = [
        f".. Generated by alcub/datasheet.py (make datasheet) from {relative(signoff, root)}. "
        "Edit the generator, not this file.",
        "",
        "ALCUB datasheet",
        "===============",
        "",
    ]
    tt = next(corner for corner in whole.config.corners if corner["name"] == "tt")
    power = value_at(whole, "power", "tt")
    lines += paragraph(
        "ALCUB is a micropower unity-gain buffer on IHP SG13G2 (sg13_lv MOS, cap_cmim) for "
        "loop-powered sensor transmitters. It drives 2 pF to 1 nF in two load ranges and settles a "
        "0.3 V step between 0.6 and 0.9 V to 1% within 40 us, from 1.08 to 1.32 V and -40 to 85 C. The design target is about "
        f"8 uA of supply current, and the run below draws {power / tt['vdd']:.1f} uA at "
        f"{number(tt['vdd'])} V and {number(tt['temp'])} C with bias and IREF included. After reset "
        "the part trims its own input offset with a 6-bit successive-approximation search, one bit a "
        "clock cycle.")
    lines += paragraph(
        "The amplifier is a three-stage OTA with reverse nested Miller compensation and a feed-forward "
        "stage (alcub_ota). A cascoded bias cell feeds it from IREF, a 6-bit current-steering DAC "
        "trims the first-stage load, transmission gates set the calibration phases, and an auto-zeroed "
        "inverter detector reads the sign of the offset. The search itself is the SystemVerilog "
        "module alcub_cal.")

    # pins
    lines += heading("Pins", "-")
    lines += paragraph("The top cell ``alcub`` (cells/alcub.spice) has these pins, in netlist order.")
    lines += list_table(["Pin", "Direction", "Function"],
                        [[" ".join(names) if len(names) == 1 else f"{names[0]}..{names[-1]}", direction, text]
                         for names, direction, text in TOP_PINS], [14, 12, 74])
    lines += paragraph("The calibration logic ``alcub_cal`` (rtl/alcub_cal.sv) drives the calibration pins.")
    lines += list_table(["Port", "Direction", "Function"],
                        [[", ".join(names), direction, text] for names, direction, text in LOGIC_PORTS],
                        [24, 12, 64])

    # conditions
    lines += heading("Operating conditions", "-")
    lines += list_table(["Condition", "Value"], [list(item) for item in CONDITIONS], [40, 60])
    lines += range_section(whole, sweep, root)
    lines += paragraph(
        "While the clock is high the buffer is closed at unity gain on VCM and the detector auto-zeroes. "
        "While it is low both amplifier inputs sit on VCM, the open-loop output integrates the offset, "
        "and at the next rising edge the logic keeps the bit when DOUT is high. After bit 0 the code "
        "is frozen, the detector is parked and done is asserted.")

    # background recalibration
    lines += heading("Background recalibration", "-")
    lines += background_section(whole)

    # outside the load ranges
    lines += heading("Outside the load ranges", "-")
    lines += outside_section(sweep, root)

    # results
    lines += heading("Results", "-")
    lines += paragraph(
        f"Every row of the sign-off configurations is listed below with its worst value at each "
        f"corner, over the VIN points, loads and mismatch samples that the row asks for. A row that gives "
        f"no limit is reported as its range, and a dash marks a corner where the row is not run. "
        f"The datasheet was generated at commit {commit}.")
    lines += paragraph(
        "The source column says what each bench simulated, as the netlist in its run folders shows "
        "it. For example, \"extracted alcub_ota (Magic), rest schematic\" means that the drawn core "
        "is its Magic extraction and every other block its SPICE schematic. Benches that run a "
        "command instead of a deck are named by what they run (the model, a logic simulation, the "
        "stock flow or the drawn geometry). A row is met or missed against its limit, reported when "
        "it has none, and pending when signoff/pending lists it.")
    lines += list_table(["Corner", "Process", "Supply", "Temperature", "Passives (res, cap, hbt)"],
                        [[corner["name"], corner.get("process", ""), f"{number(corner['vdd'])} V",
                          f"{number(corner['temp'])} C",
                          ", ".join(corner.get(part, "typ") for part in ("res", "cap", "hbt"))]
                         for corner in whole.config.corners], [18, 14, 14, 18, 36])
    for run in runs:
        lines += results_section(run, root)

    # curves
    lines += heading("Curves", "-")
    for name, title, caption in figures:
        lines += [f".. figure:: {name}", f"   :alt: {title}", ""]
        lines += ["   " + text for text in paragraph(caption)[:-1]] + [""]
    if missing_plots:
        lines += paragraph(missing_plots)

    # drawn core
    core = next((run for run in runs if "alcub_ota.area_um2" in run.report["figures"]), None)
    if core is None:
        raise DatasheetError("no report holds the figure alcub_ota.area_um2")
    area = core.report["figures"]["alcub_ota.area_um2"]
    lines += heading("Drawn core", "-")
    wiring = core.report["figures"].get("alcub_ota.wiring_fF")
    lines += paragraph(
        f"The amplifier core alcub_ota, with CC1, CC2 and the common-centroid input pair, is drawn "
        f"from the kit's PCells by layout/alcub_ota.py. Its area is {area:,.0f} um2 "
        f"(alcub_ota.area_um2 in {relative(core.folder / 'report.json', root)})"
        + (f", and Magic extracts {wiring:,.0f} fF of wiring capacitance from it." if wiring is not None else ".")
        + " The other blocks are schematics.")
    lines += [f".. figure:: {LAYOUT_PNG}", "   :alt: alcub_ota layout", ""]
    lines += ["   The drawn core as made by layout/alcub_ota.py (``make layout-png``).", ""]

    # open items
    lines += heading("Open items", "-")
    if not pending:
        lines += paragraph("signoff/pending, the list of what is not met or not built yet, is empty.")
        return "\n".join(lines).rstrip() + "\n"
    lines += paragraph("signoff/pending lists what is not met or not built yet, with its reason.")
    lines += list_table(["Entry", "Reason"], [[f"``{key}``", reason] for key, reason in pending], [34, 66])
    return "\n".join(lines).rstrip() + "\n"


def worst_value(run, row_name, corner=None):
    """The least-margin value of a row, over one corner or all of them."""
    row = next((row for row in run.config.rows if row.name == row_name), None)
    if row is None:
        raise DatasheetError(f"{run.config.path} has no row {row_name}")
    entries = [entry for entry in run.values.get(row_name, []) if corner is None or entry[0] == corner]
    if not entries:
        raise DatasheetError(f"row {row_name} has no value" + (f" at {corner}" if corner else ""))
    if not row.limited:
        return max(entries, key=lambda entry: abs(entry[2]))[2]
    return worst(row, entries)[2]


def background_section(run):
    lines = paragraph(
        "The start-up trim holds only at the temperature and supply where it ran, because the DAC's "
        "correction is a current ratio that scales with n kT/q while the untrimmed offset does not. "
        "In service the host can ask for a background cycle with bg_req. The cycle repeats the "
        "decision of the search around the code in use, with the hold switch open so that VOUT keeps "
        "its level on the load, and moves the code by at most one step. With bg_req held high the "
        "cycles follow each other every two clock periods. VOUT is held from reset until half a clock "
        "period after done rises, and for 2.5 clock periods (1.25 ms at 2 kHz) in each background "
        "cycle. A stored code can replace the search: with load high when rst_n is released, code is "
        "taken at the third rising edge and tracking starts from there.")
    lines += list_table(["Clock edge or half period", "What happens"], [list(item) for item in BACKGROUND_PHASES],
                        [28, 72])
    corners = [corner for corner in DRIFT_TARGETS_MV if corner in run.config.row_corners(
        next(row for row in run.config.rows if row.name == "drift_residual"))]
    body = [[corner, f"{DRIFT_TARGETS_MV[corner]:.1f}", f"{abs(worst_value(run, 'drift_frozen', corner)):.3f}",
             f"{worst_value(run, 'drift_residual', corner):.3f}"] for corner in corners]
    lines += paragraph(
        "The drift bench trims each mismatch sample at the other end of the temperature and supply "
        "range (85 C and 1.32 V for tt and ss_cold, -40 C and 1.08 V for ff_hot), loads that code at "
        "the corner and runs background cycles until the code stops moving. The table gives the "
        "worst sample of each corner before the cycles (frozen) and after them, against the design "
        "target. The specification's limit is 0.8 mV, the rows drift_frozen and drift_residual in the "
        "results.")
    lines += list_table(["Corner", "Target (mV)", "Frozen code (mV)", "After tracking (mV)"], body, [16, 20, 32, 32])

    corners = [corner["name"] for corner in run.config.corners]
    hold_rows = [("hold_droop", "hold_droop_10p", "VOUT's droop while held, VIN steady", "uV", "{:.1f}"),
                 ("hold_step", "hold_step_10p", "VOUT's step when HOLD falls, code unchanged", "mV", "{:.3f}"),
                 ("hold_settle", "hold_settle_10p", "settling to 1% after HOLD falls, VIN steady or falling", "us", "{:.2f}")]
    body = [[text, unit] + [style.format(worst_value(run, row, corner)) for corner in corners]
            + [style.format(worst_value(run, light))]
            for row, light, text, unit, style in hold_rows]
    lines += paragraph(
        "The hold bench runs three background cycles after a stored code: VIN steady at 0.6 V, at "
        "0.9 V, and with VIN falling by 0.3 V during the hold. The hold bench steps VIN down only. "
        "A rising step settles more slowly. The table gives the worst of them at "
        "100 pF at each corner (rows hold_droop, hold_step and hold_settle) and the worst over the "
        "corners at 10 pF, which is reported. A droop of 50 uV on 100 pF is 5 fC over the 1.25 ms "
        "hold, and the same charge moves 10 pF ten times as far.")
    lines += list_table(["Figure", "Unit", *[f"{corner} 100 pF" for corner in corners], "10 pF"], body,
                        [30, 6] + [12] * len(corners) + [10])
    sensitivity = ", ".join(f"{worst_value(run, 'supply_sensitivity', corner):.2f} mV/V at {corner}"
                            for corner in corners)
    lines += paragraph(
        f"The offset at code 32 moves with the supply by {sensitivity} (row supply_sensitivity, "
        "over 1.08 to 1.32 V at each corner's process and temperature). Background cycles follow "
        "a slow supply change as they follow temperature.")
    return lines


def range_section(run, sweep, root):
    tt = next(corner for corner in run.config.corners if corner["name"] == "tt")
    lines = paragraph(
        "RANGE is a static level that the host sets for the load it drives. Each range must be "
        "stable from its smallest to its largest load, and the two overlap from 100 to 220 pF, where "
        "either level serves. The supply current below is the power row of the range at tt divided "
        f"by {number(tt['vdd'])} V, bias and IREF included, from the run in the results.")
    ranges = range_figures(run)
    load = load_text(capacitance(UGF_LOAD))
    lines += list_table(["Range", "Loads", "RANGE", "Supply current at tt", f"UGF at {load}, {UGF_CORNER}",
                         f"IFOM_s at {load} (MHz pF/mA)"], range_table(ranges), [8, 18, 8, 20, 20, 26])
    folders = " and ".join(f"{relative(entry.ugf_folder, root)} (range {entry.load_range.name}, a run "
                           f"of row {entry.load_range.ugf_row})" for entry in ranges)
    lines += paragraph(
        f"The UGF is ugf_khz in run.log of bench loop at {UGF_CORNER} with {load} and VIN = {UGF_VIN} V, "
        f"from {folders} in the run of {relative(run.config.path, root)} in the results "
        f"({one_source([entry.ugf_folder for entry in ranges])}). The small-signal figure of merit "
        f"IFOM_s is UGF x C_L / I_supply with C_L = {load} and the range's supply current.")
    return lines + paragraph(between_rows_text(sweep, root))


def between_rows_text(sweep, root):
    text = (f"Between the rows, ``make load-sweep`` runs the step sweep at more loads in each range, "
            f"outside CI ({relative(sweep.folder, root)}, {sweep.source}).")
    for summary in sweep.inside:
        overshoot, step, load, corner = summary.overshoot
        settle, slowest, settle_load, settle_corner = summary.settle
        text += (f" In range {summary.load_range}, at {spoken_list([load_text(load) for load in summary.loads])} "
                 f"and at {spoken_list(summary.corners)}, no step overshoots by more than {overshoot:.2g}% "
                 f"({step_words(step)} at {load_text(load)}, {corner}), and the slowest settles to 1% "
                 f"of its size in {settle:.1f} us ({step_words(slowest)} at {load_text(settle_load)}, "
                 f"{settle_corner}).")
    return text


def outside_section(sweep, root):
    lines = paragraph(
        "RANGE must suit the load. The table shows what a load outside the selected range does, from "
        f"``make load-sweep`` outside CI ({relative(sweep.folder, root)}, {sweep.source}). Each load "
        "is run on the ring and loop benches at VIN = 0.6 and 0.9 V, and each cell gives the worse "
        "of the two. Range 0 beyond 220 pF also gets the step sweep, whose worst overshoot is given "
        "with the step that makes it (up200_low is the rising 200 mV step from 0.6 V, as alcub.measure "
        "sweep names it). alcub.measure loop gives no margin for a loop gain with a pole in the right "
        "half plane, the mark of an inner loop that oscillates, and the ring amplitude then shows the "
        "oscillation. A gain margin marked >= is a lower bound (``-|L|`` at 100 MHz), given where L "
        "does not cross the negative real axis up to 100 MHz."
        + (" A negative margin, on a loop gain without a right-half-plane pole, marks an unstable "
           "closed loop."
           if any(not point.unstable and min(point.phase_deg, point.gain_db) < 0 for point in sweep.outside)
           else ""))
    body = []
    for point in sweep.outside:
        if point.unstable:
            margins = "no margin (unstable inner loop)"
        else:
            margins = f"{point.phase_deg:.1f} / {'>= ' if point.gain_bound else ''}{point.gain_db:.1f}"
        step = "–"
        if point.overshoot_pct is not None:
            step = f"{point.overshoot_pct:.3g} ({point.overshoot_label})"
        body.append([point.load_range, load_text(point.load), point.corner, f"{point.ring_mv:.3g}", margins, step])
    lines += list_table(["Range", "Load", "Corner", "Ring (mV p-p)", "Phase / gain margin (deg / dB)",
                         "Step overshoot (%)"], body, [8, 10, 14, 16, 28, 24])
    return lines


def results_section(run, root):
    config = run.config
    corners = [corner["name"] for corner in config.corners]
    report = relative(run.folder / "report.json", root)
    lines = heading(f"{relative(config.path, root)}", "~")
    text = (f"These figures come from ``signoff run {relative(config.path, root)}``, whose report "
            f"({report}) ends in SIGNOFF {run.report['verdict']}.")
    changed = changed_inputs(run.report, root)
    count = len(run.report.get("inputs", {}))
    if not changed:
        text += f" The {count} files that the run read match this checkout."
    else:
        verb = "differs" if len(changed) == 1 else "differ"
        text += (f" Of the {count} files that the run read, {len(changed)} {verb} from this checkout "
                 f"({', '.join(changed)}).")
    lines += paragraph(text)
    body = []
    for result in run.results:
        row = result.row
        name = f"``{row.name}``" + (" (stretch)" if row.stretch else "")
        body.append([name, row.about, limit_text(row), row.unit]
                    + [result.cells.get(corner, "–") for corner in corners]
                    + [result.source, result.status])
    widths = [14, 26, 7, 6] + [6] * len(corners) + [14, 7]
    lines += list_table(["Row", "What it is", "Limit", "Unit", *corners, "Source", "Status"], body, widths)
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def paragraph(text):
    return [text, ""]


# entry

def generate(signoff, out, root=ROOT, load_sweep=None):
    signoff, out = Path(signoff), Path(out)
    load_sweep = Path(load_sweep) if load_sweep is not None else root / "build" / "load_sweep"
    pending = read_pending(root / "signoff" / "pending")
    configs = [load_config(path, root) for path in find_configs(root)]
    if not configs or configs[0].name != "alcub":
        raise DatasheetError("signoff/alcub.toml must be the first configuration")
    runs = [read_run(config, signoff, pending, root) for config in configs]
    sweep = read_load_sweep(load_sweep, configs[0])

    check_pins(TOP_PINS, netlist_ports(root / "cells" / "alcub.spice", "alcub"), "cells/alcub.spice")
    check_pins(LOGIC_PORTS, module_ports(root / "rtl" / "alcub_cal.sv", "alcub_cal"), "rtl/alcub_cal.sv")

    layout = root / "doc" / LAYOUT_PNG
    if not layout.is_file():
        raise DatasheetError(f"missing {layout}")
    commit = git_commit(root)

    # Everything is made in a scratch folder first, so that a failure leaves the old datasheet whole.
    out.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryDirectory(dir=out) as scratch:
        scratch = Path(scratch)
        figures, missing_plots = curves(runs, scratch, root)
        text = render(runs, pending, figures, missing_plots, commit, signoff, root, sweep)
        for name, _, _ in figures:
            shutil.move(scratch / name, out / name)
    if out.resolve() != layout.parent.resolve():
        shutil.copyfile(layout, out / LAYOUT_PNG)
    (out / "datasheet.rst").write_text(text)
    return out / "datasheet.rst"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alcub.datasheet")
    parser.add_argument("--signoff", default=str(ROOT / "build" / "signoff"),
                        help="folder with one sub-folder a configuration, as signoff run leaves it")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.rst and its plots")
    parser.add_argument("--load-sweep", default=str(ROOT / "build" / "load_sweep"),
                        help="folder that make load-sweep leaves")
    args = parser.parse_args(argv)
    from alcub.datasheet_plots import PlotError

    try:
        path = generate(args.signoff, args.out, load_sweep=args.load_sweep)
    except (DatasheetError, PlotError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
