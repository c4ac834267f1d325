"""Model bench: block simulations that feed alcub.model, and the model against the transistors."""

import math
import os
import re
import subprocess
import sys
import time

import numpy as np

from alcub import measure, model

LEAF_CELLS = ("alcub_bias", "alcub_trimdac", "alcub_sw", "alcub_det")
TOP_CELL = "alcub"
CORE_CELL = "alcub_ota"
TEMPLATES = "benches/model"
DEVICE_VALUES = ("ids", "gm", "gmb", "gds", "cgg", "cdd", "css", "cgsol", "cgdol", "cjd", "cjs", "sid", "sfl")
LEVELS = (model.LOW_V, 0.75, model.HIGH_V)
VCM_V = 0.75
FIXTURE = "benches/fixture.inc"
# the load of the specification's rows, and the largest load of range 1
NOMINAL = {"cload": "100p", "load_range": 0}
RANGE1_LARGEST = {"cload": "1n", "load_range": 1}
NOISE_HZ = 1e4
# nodes of the amplifier model, as named in the drawn core
MODEL_NODES = ("TB", "v2", "mirror", "OUT")
# In range 1 the slice's gate node follows v2 through its switch and its mirror node follows
# the mirror node, so their capacitances count there.
RANGE1_NODES = {"g8": "v2", "mirror1": "mirror"}
FIGURE = re.compile(r"^\s*([@A-Za-z_][\w.@\[\]()]*)\s*=\s*(\S+)\s*$")
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
ERROR_LINES = re.compile(r"^\s*(error|fatal)|simulation interrupted|doanalyses|timestep too small"
                         r"|no such vector|not available or has zero length", re.I | re.M)


class BenchError(Exception):
    pass


# ---- netlists

def spice_number(text):
    """A SPICE value with its scale suffix (5f, 58u, 1meg) as a float."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", text.strip().lower())
    if not match:
        raise BenchError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of .subckt name, continuation lines joined, comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    body = None
    for line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) > 1 and fields[1] == name:
            body = []
        elif fields[0].lower().startswith(".ends") and body is not None:
            return body
        elif body is not None:
            body.append(line)
    raise BenchError(f"no complete .subckt {name}")


def parameters_of(fields):
    values = {}
    for field in fields:
        if "=" in field:
            key, value = field.split("=", 1)
            values[key.lower()] = value
    return values


def read_core(text):
    """Devices, capacitors and wiring of the drawn core from its extracted netlist."""
    devices = []
    capacitors = []
    wiring = []
    for line in subcircuit(text, CORE_CELL):
        fields = line.split()
        kind = fields[0][0].lower()
        if kind == "x" and len(fields) >= 6 and fields[5].startswith("sg13_lv_"):
            values = parameters_of(fields[6:])
            if "w" not in values or "l" not in values:
                raise BenchError(f"device without w and l: {line}")
            devices.append({"name": fields[0].lower(), "drain": fields[1], "gate": fields[2],
                            "source": fields[3], "bulk": fields[4], "kind": fields[5],
                            "ratio": spice_number(values["w"]) / spice_number(values["l"])
                            * spice_number(values.get("m", "1"))})
        elif kind == "x" and len(fields) >= 4 and fields[3] == "cap_cmim":
            values = parameters_of(fields[4:])
            if "w" not in values or "l" not in values:
                raise BenchError(f"cap_cmim without w and l: {line}")
            capacitors.append((fields[1], fields[2], values["w"], values["l"]))
        elif kind == "c" and len(fields) >= 4:
            wiring.append((fields[1], fields[2], spice_number(fields[3])))
    if not devices:
        raise BenchError(f"{CORE_CELL} holds no sg13_lv device")
    return devices, capacitors, wiring


def compensation(capacitors):
    """The drawn CC1 (TB to OUT) and CC2 (TB to v2) instances."""
    found = {"cc1": [], "cc2": []}
    for plus, minus, width, length in capacitors:
        ends = {plus, minus}
        if ends == {"TB", "OUT"}:
            found["cc1"].append((width, length))
        elif ends == {"TB", "v2"}:
            found["cc2"].append((width, length))
        else:
            raise BenchError(f"cap_cmim between {plus} and {minus} is neither CC1 nor CC2")
    for name, sizes in found.items():
        if not sizes:
            raise BenchError(f"no {name.upper()} in {CORE_CELL}")
    return found


def top_wiring(text):
    """Capacitors of the top's wire estimates, by net."""
    loads = {}
    for line in subcircuit(text, TOP_CELL):
        fields = line.split()
        if fields[0][0].lower() == "c" and len(fields) >= 4:
            for net in fields[1:3]:
                if net.upper() != "VSS":
                    loads[net.lower()] = loads.get(net.lower(), 0.0) + spice_number(fields[3])
    return loads


def fixture_with(text, parameters):
    """The bench fixture with the defaults of its .param lines replaced by parameters."""
    lines = text.splitlines()
    for name, value in parameters.items():
        spice_number(str(value))
        pattern = re.compile(rf"^\.param\s+{re.escape(name)}\s*=\s*\S+\s*$", re.I)
        found = [index for index, line in enumerate(lines) if pattern.match(line)]
        if len(found) != 1:
            raise BenchError(f"the fixture sets {name} on {len(found)} .param lines of its own, not one")
        lines[found[0]] = f".param {name}={value}"
    return "\n".join(lines) + "\n"


def suffix(parameters):
    return "" if parameters == NOMINAL else "_" + "_".join(f"{name}_{value}" for name, value in parameters.items())


# ---- decks and runs

class Bench:
    """One corner's run folder, header and netlists."""

    def __init__(self, environ=os.environ, root=None):
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise BenchError(f"not set: {', '.join(missing)}")
        self.root = os.path.abspath(root or os.getcwd())
        self.folder = environ["SIGNOFF_DIR"]
        self.header = environ["SIGNOFF_HEADER"]
        self.netlist = environ["SIGNOFF_NETLIST"]
        self.corner = environ.get("SIGNOFF_CORNER", "")
        self.temperature = float(environ["SIGNOFF_TEMP"])
        self.vdd = float(environ["SIGNOFF_VDD"])
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise BenchError(f"missing {path}")
        self.cells = [os.path.join(self.root, "cells", f"{cell}.spice") for cell in LEAF_CELLS + (TOP_CELL,)]
        for path in self.cells:
            if not os.path.isfile(path):
                raise BenchError(f"missing {path}")
        with open(self.netlist) as handle:
            self.devices, self.capacitors, self.wiring = read_core(handle.read())
        with open(self.cells[-1]) as handle:
            self.top_loads = top_wiring(handle.read())
        self.seconds = 0.0

    def deck(self, template, name, extra=(), header=None, parameters=None, output=None):
        """Writes name.sp in the run folder: the template with the header, netlists and extra lines.

        parameters replace the fixture's defaults (cload, load_range) in a copy of it that the
        deck includes instead. output renames the file that the template writes, as (old, new).
        """
        with open(os.path.join(self.root, TEMPLATES, template)) as handle:
            lines = handle.read().splitlines()
        fixture = None
        if parameters:
            with open(os.path.join(self.root, FIXTURE)) as handle:
                text = fixture_with(handle.read(), parameters)
            fixture = os.path.join(self.folder, f"{name}_fixture.inc")
            with open(fixture, "w") as handle:
                handle.write(text)
        body = []
        for line in lines[1:]:
            fields = line.split()
            if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
                if fixture and os.path.normpath(fields[1]) == FIXTURE:
                    line = f".include {fixture}"
                else:
                    line = f".include {os.path.join(self.root, fields[1])}"
            if output:
                line = line.replace(*output)
            body.append(line)
        text = [lines[0], f".include {header or self.header}", f".include {self.netlist}"]
        text += [f".include {path}" for path in self.cells]
        text += list(extra) + body
        path = os.path.join(self.folder, f"{name}.sp")
        with open(path, "w") as handle:
            handle.write("\n".join(text) + "\n")
        return path

    def run(self, deck):
        """Runs ngspice on deck and returns what it printed; any error fails the bench.

        Its messages go to a file of their own, because on one stream they can land in the
        middle of a printed line.
        """
        log = deck[:-3] + ".log"
        messages = deck[:-3] + ".err"
        start = time.monotonic()
        with open(log, "w") as output, open(messages, "w") as errors:
            result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=self.folder,
                                    stdout=output, stderr=errors)
        self.seconds += time.monotonic() - start
        with open(log) as handle:
            text = handle.read()
        with open(messages) as handle:
            complaints = handle.read()
        if result.returncode != 0:
            raise BenchError(f"{os.path.basename(deck)}: ngspice exit {result.returncode}, see {messages}")
        for found in (ERROR_LINES.search(complaints), ERROR_LINES.search(text)):
            if found:
                line = (complaints if found.string is complaints else text)[found.start():].splitlines()[0]
                raise BenchError(f"{os.path.basename(deck)}: {line.strip()}")
        return text


def figures(text, names):
    """Values printed as 'name = number' for each of names; a missing or garbled one fails."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            found.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name in names:
        if name.lower() not in found:
            raise BenchError(f"no figure {name} in the output")
        printed = found[name.lower()][-1]
        try:
            value = float(printed)
        except ValueError:
            raise BenchError(f"figure {name} = {printed!r} is not a number")
        if not math.isfinite(value):
            raise BenchError(f"figure {name} = {printed} is not finite")
        values[name] = value
    return values


def read_columns(path, names):
    """Columns of an ngspice wrdata file with a header line."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error.strerror}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not text.endswith("\n"):
        raise BenchError(f"{path}: empty or cut off")
    header = [name.lower() for name in lines[0]]
    for name in names:
        if name not in header:
            raise BenchError(f"{path}: no column {name}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise BenchError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}:{number}: non-numeric field")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: value not finite")
    return {name: data[:, header.index(name)] for name in names}


# ---- block simulations

def device_vector(device, value):
    return f"@n.xdut.xota.{device['name']}.n{device['kind']}[{value}]"


def operating_points(bench, parameters=NOMINAL):
    """Every core device's operating point in buffer mode at each of LEVELS, with the load and range of parameters."""
    control = [".control"]
    for level in LEVELS:
        control += [f"alterparam vin={level}", "reset", "op", f"echo \"level = {level}\"",
                    "print v(vout) v(xdut.ta) v(xdut.tb)"]
        for device in bench.devices:
            control.append("print " + " ".join(device_vector(device, value) for value in DEVICE_VALUES))
    control += [".endc", ".end"]
    name = "model_op" + suffix(parameters)
    text = bench.run(bench.deck("operating_point.sp", name, control, parameters=parameters))

    # one block of prints a level, in the order of LEVELS
    blocks = re.split(r"^level = (\S+)\s*$", text, flags=re.M)
    if len(blocks) != 2 * len(LEVELS) + 1:
        raise BenchError(f"{name}: {len(blocks) // 2} operating points printed, {len(LEVELS)} expected")
    points = {}
    for level, (printed, block) in zip(LEVELS, zip(blocks[1::2], blocks[2::2])):
        if not math.isclose(float(printed), level):
            raise BenchError(f"{name}: operating point {printed} where {level} was expected")
        names = ["v(vout)", "v(xdut.ta)", "v(xdut.tb)"]
        names += [device_vector(device, value) for device in bench.devices for value in DEVICE_VALUES]
        values = figures(block, names)
        if abs(values["v(vout)"] - level) > 0.01:
            raise BenchError(f"{name}: output {values['v(vout)']:.4f} V at an input of {level} V")
        points[level] = {
            "nodes": {"vout": values["v(vout)"], "ta": values["v(xdut.ta)"], "tb": values["v(xdut.tb)"]},
            "devices": {device["name"]: {value: values[device_vector(device, value)] for value in DEVICE_VALUES}
                        for device in bench.devices},
        }
    return points


LOAD_NAMES = ["c_cc1", "c_cc2", "c_tb_load", "g_tb_load", "c_out_load", "g_out_load", "c_load"]


def load_figures(text):
    values = figures(text, LOAD_NAMES)
    for name in ("c_cc1", "c_cc2", "c_load"):
        if not values[name] > 0:
            raise BenchError(f"model_load: {name} = {values[name]:.4g} F, not positive")
    return values


def loads(bench, point, parameters=NOMINAL):
    """CC1 and CC2 as drawn, the output load, and the DAC, switch and detector loads on TB and OUT."""
    sizes = compensation(bench.capacitors)
    nodes = point["nodes"]
    extra = [f".param ta_level={nodes['ta']:.6f} tb_level={nodes['tb']:.6f} out_level={nodes['vout']:.6f}",
             f".param cload={parameters['cload']}",
             "* compensation capacitors as drawn"]
    for name, instances in sizes.items():
        for index, (width, length) in enumerate(instances):
            extra.append(f"x{name}_{index} {name} 0 cap_cmim w={width} l={length}")
        extra.append(f"v{name} {name} 0 0 ac 1")
    text = bench.run(bench.deck("load.sp", "model_load" + suffix(parameters), extra))
    return load_figures(text)


def group(bench, gate, channel):
    """Core devices with their gate on gate and their channel between the two nets of channel."""
    found = [device for device in bench.devices
             if device["gate"] == gate and {device["drain"], device["source"]} == set(channel)]
    if not found:
        raise BenchError(f"no device with gate {gate} between {channel[0]} and {channel[1]} in {CORE_CELL}")
    return found


def size(devices):
    """Sum of W/L over devices, fingers and m included."""
    return sum(device["ratio"] for device in devices)


def total(point, devices, value):
    return sum(abs(point["devices"][device["name"]][value]) for device in devices)


def node_capacitances(bench, point, aliases=None):
    """Capacitance of each model node to AC ground, and the couplings TB-OUT and TB-v2.

    Each device adds its intrinsic self-capacitance (cgg, cdd, css) and junctions to its
    nodes, and its overlaps between gate and drain or source. A coupling between TB and OUT
    or v2 joins CC1 or CC2. Other couplings between model nodes are counted at both ends.
    """
    ground = {node: 0.0 for node in MODEL_NODES}
    coupling = {"cc1": 0.0, "cc2": 0.0}
    aliases = aliases or {}

    def add(first, second, value):
        first, second = aliases.get(first, first), aliases.get(second, second)
        ends = {first, second}
        if ends == {"TB", "OUT"}:
            coupling["cc1"] += value
        elif ends == {"TB", "v2"}:
            coupling["cc2"] += value
        else:
            for node in ends:
                if node in ground:
                    ground[node] += value

    for device in bench.devices:
        values = point["devices"][device["name"]]
        gate, drain, source = (aliases.get(device[terminal], device[terminal])
                               for terminal in ("gate", "drain", "source"))
        for node, value in ((gate, values["cgg"]), (drain, values["cdd"] + values["cjd"]),
                            (source, values["css"] + values["cjs"])):
            if node in ground:
                ground[node] += abs(value)
        add(gate, drain, abs(values["cgdol"]))
        add(gate, source, abs(values["cgsol"]))
    for first, second, value in bench.wiring:
        add(first, second, value)
    return ground, coupling


def amplifier(bench, point, tail_point, load, load_range=0):
    """The model's amplifier at one operating point, in range 0 or range 1."""
    pair = group(bench, "INP", ("TB", "tail"))
    tail = group(bench, "VBN", ("tail", "VSS"))
    load_out = group(bench, "TA", ("TB", "VDD"))
    stage2 = group(bench, "TB", ("v2", "VDD"))
    cascode = group(bench, "VBNC", ("v2", "sink2"))
    sink = group(bench, "VBN", ("sink2", "VSS"))
    clamp = group(bench, "clamp", ("v2", "excess"))
    feed_forward = group(bench, "TB", ("OUT", "VDD"))
    m8 = group(bench, "v2", ("mirror", "VDD"))
    m9 = group(bench, "mirror", ("mirror", "VSS"))
    m10 = group(bench, "mirror", ("OUT", "VSS"))
    enhancer = group(bench, "boost", ("OUT", "VDD"))
    copy = group(bench, "v2", ("boost", "VDD"))
    threshold = group(bench, "VBN", ("boostc", "VSS"))
    diode = group(bench, "boost", ("boost", "VDD"))
    windup_sense = group(bench, "excess", ("excess", "VSS"))
    windup_copy = group(bench, "excess", ("windup", "VSS"))
    windup_threshold = group(bench, "VBN", ("excess", "VSS"))
    windup_diode = group(bench, "windup", ("windup", "VDD"))
    anti_windup = group(bench, "windup", ("TB", "VDD"))
    pull_ratio = pull_copy_ratio = i_pull_fixed = 0.0
    pull_up = []
    aliases = None
    if load_range:
        m8 = m8 + group(bench, "g8", ("mirror1", "VDD"))
        m9 = m9 + group(bench, "mirror1", ("mirror1", "VSS"))
        m10 = m10 + group(bench, "mirror1", ("OUT", "VSS"))
        pull_diode = group(bench, "pu", ("pu", "VDD"))
        pull_up = group(bench, "pu", ("OUT", "VDD"))
        pull_ratio = size(pull_up) / size(pull_diode)
        pull_copy_ratio = size(group(bench, "g8", ("pu", "VDD"))) / size(m8)
        i_pull_fixed = total(point, group(bench, "VBN", ("puc", "pus")), "ids")
        aliases = RANGE1_NODES

    ground, coupling = node_capacitances(bench, point, aliases)
    gds_cascode = total(point, cascode, "gds")
    gds_sink = total(point, sink, "gds")
    return model.Amplifier(
        gm1=total(point, pair, "gm"),
        tail_low=total(tail_point[model.LOW_V], tail, "ids"),
        tail_high=total(tail_point[model.HIGH_V], tail, "ids"),
        g1=total(point, pair, "gds") + total(point, load_out, "gds") + load["g_tb_load"],
        gm2=total(point, stage2, "gm"),
        i2=total(point, stage2, "ids"),
        # M6 and the cascoded sink
        g2=(total(point, stage2, "gds")
            + gds_cascode * gds_sink / (total(point, cascode, "gm") + total(point, cascode, "gmb") + gds_cascode + gds_sink)),
        gmf=total(point, feed_forward, "gm"),
        i_ff=total(point, feed_forward, "ids"),
        gm8=total(point, m8, "gm"),
        i8=total(point, m8, "ids"),
        gm9=total(point, m9, "gm") + total(point, m9, "gds"),
        gm10=total(point, m10, "gm"),
        i10=total(point, m10, "ids"),
        go=(total(point, m10, "gds") + total(point, feed_forward, "gds") + total(point, enhancer, "gds")
            + total(point, pull_up, "gds") + load["g_out_load"]),
        # the clamp's source sits on v2, so its body effect adds to its gate's
        gm_clamp=sum(total(point, clamp, value) for value in ("gm", "gmb", "gds")),
        i_clamp=total(point, clamp, "ids"),
        copy_ratio=size(copy) / size(m8),
        i_threshold=total(point, threshold, "ids"),
        enhancer_ratio=size(enhancer) / size(diode),
        windup_copy=size(windup_copy) / size(windup_sense),
        # the threshold unit is in triode at rest, so its current is scaled from M13's units
        i_windup_threshold=total(point, threshold, "ids") * size(windup_threshold) / size(threshold),
        windup_ratio=size(anti_windup) / size(windup_diode),
        pull_ratio=pull_ratio,
        pull_copy_ratio=pull_copy_ratio,
        i_pull_fixed=i_pull_fixed,
        cc1=load["c_cc1"] + coupling["cc1"],
        cc2=load["c_cc2"] + coupling["cc2"],
        c_tb=ground["TB"] + load["c_tb_load"] + bench.top_loads.get("tb", 0.0),
        c_v2=ground["v2"],
        c_mirror=ground["mirror"],
        c_out=ground["OUT"] + load["c_out_load"] + bench.top_loads.get("vout", 0.0),
        cl=load["c_load"],
    )


def transistor_settling(bench, parameters=NOMINAL):
    name = "model_settle" + suffix(parameters)
    bench.run(bench.deck("settle.sp", name, parameters=parameters, output=("model_settle.dat", f"{name}.dat")))
    try:
        return measure.settle_figures(measure.read_table(os.path.join(bench.folder, f"{name}.dat")))
    except measure.MeasureError as error:
        raise BenchError(f"{name}: {error}")


def block_runs(bench, parameters):
    """Operating points and the model's amplifier at each of LEVELS, with the load and range of parameters."""
    points = operating_points(bench, parameters)
    load = loads(bench, points[VCM_V], parameters)
    load_range = int(float(parameters.get("load_range", 0)))
    return points, {level: amplifier(bench, points[level], points, load, load_range) for level in LEVELS}


def settling(bench, amplifiers, parameters):
    """Model and transistor settling times, each direction at the operating point it settles to."""
    rise = model.settle(amplifiers[model.HIGH_V], model.LOW_V, model.HIGH_V)
    fall = model.settle(amplifiers[model.LOW_V], model.HIGH_V, model.LOW_V)
    transistors = transistor_settling(bench, parameters)
    return {
        "settle_err_pct": model.worst(model.error_pct(rise * 1e6, transistors["settle_rise_us"]),
                                      model.error_pct(fall * 1e6, transistors["settle_fall_us"])),
        "settle_us": model.worst(rise, fall) * 1e6,
        "settle_rise_us": rise * 1e6,
        "settle_fall_us": fall * 1e6,
        "transistor_settle_us": transistors["settle_us"],
        "transistor_rise_us": transistors["settle_rise_us"],
        "transistor_fall_us": transistors["settle_fall_us"],
    }


DAC_NAMES = ["buffer_32", "cal_0", "cal_32", "cal_48", "cal_40", "cal_36", "cal_34", "cal_33"]


def dac_weights(values):
    """Input-referred weight of each bit (bit 0 first) and of the half cell, from the DAC run's offsets."""
    weights = [values["cal_32"] - values[f"cal_{32 + (1 << bit)}"] for bit in range(model.BITS - 1)]
    weights.append(values["cal_0"] - values["cal_32"])
    half = values["cal_32"] - values["buffer_32"]
    return weights, half


def dac(bench, header=None, name="model_dac"):
    text = bench.run(bench.deck("dac.sp", name, header=header))
    return figures(text, DAC_NAMES)


def detector(bench):
    """Sense node drift over phase B, and the detector's sampled noise, both at OUT."""
    text = bench.run(bench.deck("detector.sp", "model_detector"))
    error = figures(text, ["detector_error_v"])["detector_error_v"]
    columns = read_columns(os.path.join(bench.folder, "model_detector_noise.dat"), ["frequency", "onoise_spectrum"])
    return error, model.sampled_noise(columns["frequency"], columns["onoise_spectrum"])


def noise_spectrum(bench):
    bench.run(bench.deck("noise.sp", "model_noise"))
    columns = read_columns(os.path.join(bench.folder, "model_noise.dat"), ["frequency", "inoise_spectrum"])
    frequency = columns["frequency"]
    if frequency[0] > NOISE_HZ or frequency[-1] < NOISE_HZ:
        raise BenchError("model_noise: the sweep misses 10 kHz")
    return frequency, columns["inoise_spectrum"]


def noise_devices(bench, point):
    """(gamma, gm, K_f) of the pair and load devices, gamma = S_white / (4 k T gm)."""
    chosen = []
    for gate, channel in (("INP", ("TB", "tail")), ("INN", ("TA", "tail")),
                          ("TA", ("TA", "VDD")), ("TA", ("TB", "VDD"))):
        for device in group(bench, gate, channel):
            values = point["devices"][device["name"]]
            gm = abs(values["gm"])
            gamma = values["sid"] / model.thermal_density(1.0, gm, bench.temperature)
            chosen.append((gamma, gm, values["sfl"]))
    return chosen


# ---- the bench

def offset_model(bench, point, amplifier_vcm):
    """Weights, detector error and decision noise, input-referred."""
    offsets = dac(bench)
    weights, half = dac_weights(offsets)
    error, sampled = detector(bench)
    frequency, density = noise_spectrum(bench)
    gain_b = model.phase_b_gain(amplifier_vcm.gm1, amplifier_vcm.cc1, amplifier_vcm.dc_gain)
    return {
        "weights": weights,
        "half": half,
        "initial": offsets["cal_32"],
        "error": error / gain_b,
        "noise": model.decision_noise(frequency, density, sampled, gain_b),
        "gain": amplifier_vcm.dc_gain,
        "vn_sim": float(np.interp(NOISE_HZ, frequency, density)),
    }


def main(argv=None):
    """The model against the transistors at 100 pF in range 0, or with --range1 at 1 nF in range 1."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--range1"]):
        print("usage: python3 -m alcub.model_bench [--range1]", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        bench = Bench()
        if argv:
            _, range1_amplifiers = block_runs(bench, RANGE1_LARGEST)
            range1 = settling(bench, range1_amplifiers, RANGE1_LARGEST)
        else:
            points, amplifiers = block_runs(bench, NOMINAL)
            nominal = settling(bench, amplifiers, NOMINAL)
            offset = offset_model(bench, points[VCM_V], amplifiers[VCM_V])
            offset_v = model.worst_residual(offset["weights"], offset["half"], offset["error"], offset["noise"],
                                            offset["gain"])
            noise_v = model.input_noise(NOISE_HZ, amplifiers[VCM_V].gm1, noise_devices(bench, points[VCM_V]),
                                        bench.temperature)
    except (BenchError, model.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    if argv:
        result = {f"range1_{name}": value for name, value in range1.items()}
        result["range1_non_dominant_khz"] = range1_amplifiers[VCM_V].non_dominant_hz / 1e3
    else:
        print("note: the decision noise is an estimate from .noise, because ngspice has no periodic noise analysis")
        result = dict(nominal)
        result.update({
            "offset_mv": offset_v * 1e3,
            "step_mv": sum(offset["weights"]) / model.TOP_CODE * 1e3,
            "half_mv": offset["half"] * 1e3,
            "detector_error_uv": offset["error"] * 1e6,
            "decision_noise_uv": offset["noise"] * 1e6,
            "vn_nv": noise_v * 1e9,
            "vn_noise_nv": offset["vn_sim"] * 1e9,
            "gbw_khz": amplifiers[VCM_V].gbw_hz / 1e3,
            "non_dominant_khz": amplifiers[VCM_V].non_dominant_hz / 1e3,
            "dc_gain_db": 20 * math.log10(amplifiers[VCM_V].dc_gain),
        })
    result["simulation_s"] = bench.seconds
    result["wall_s"] = time.monotonic() - started
    for name, value in result.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
