"""Drift bench: background cycles at the corner, from a code found at the other end of the temperature and supply range."""

import math
import os
import re
import resource
import subprocess
import sys

import numpy as np

from alcub import measure

SEARCH_DECK = "benches/drift_search.sp"
RUN_DECK = "benches/drift.sp"
TABLE = "drift.dat"

# ends of the temperature and supply range
HOT_END = (85.0, 1.32)
COLD_END = (-40.0, 1.08)
ROOM_C = 27.0

BITS = 6
TOP_CODE = (1 << BITS) - 1

# logic timing at the 2 kHz bench clock, which benches/drift.sp starts at 350 us after a fast
# reset with LOAD high
PERIOD_S = 500e-6
FIRST_CYCLE_S = 350e-6
CYCLE_S = 4 * PERIOD_S
# CAL falls two periods after a cycle starts and HOLD half a period later
HOLD_AFTER_START_S = 2.5 * PERIOD_S
# The run goes on cycle by cycle while the code moves, up to this many cycles.
MOST_CYCLES = 3

# offset window after HOLD falls, and the run's end after the last one
WINDOW_START_S = 150e-6
WINDOW_END_S = 240e-6
END_MARGIN_S = 5e-6
# the code is read this far from the edges of CAL, clear of the logic's output bridge
EDGE_GUARD_S = 5e-6

ERROR_LINES = re.compile(r"^\s*(error|fatal)|simulation interrupted|doanalyses|timestep too small"
                         r"|no such vector|not available or has zero length|cannot open|can't find", re.I | re.M)
FALLBACK = re.compile(r"transient op started", re.I)
# A run that halts at its stop condition prints these lines, and in between a doAnalyses line
# that repeats whatever message came last, often a stale note of the first operating point.
STOP_MET = re.compile(r"^\s*\d+\s*: condition met: stop\s+when time > \S+\s*$")
STOP_CAUSE = re.compile(r"^\s*doAnalyses: ")
STOP_END = re.compile(r"^\s*(tran )?simulation interrupted\s*$")
FIGURE = re.compile(r"^\s*(trial|offset)\s*=\s*(\S+)\s*$", re.M)


class DriftError(Exception):
    pass


# ---- conditions

def far_end(temperature):
    """Temperature and supply at which the stored code is found: a hot corner trims cold, the others hot."""
    return COLD_END if temperature > ROOM_C else HOT_END


def header_at(text, temperature, vdd):
    """The corner's header with its temperature and supply replaced, models, mismatch and seed kept."""
    lines = text.splitlines()
    temps = [index for index, line in enumerate(lines) if re.match(r"^\.temp\s+\S+\s*$", line, re.I)]
    supplies = [index for index, line in enumerate(lines) if re.match(r"^\.param\s+vdd\s*=\s*\S+\s*$", line, re.I)]
    if len(temps) != 1 or len(supplies) != 1:
        raise DriftError(f"header has {len(temps)} .temp and {len(supplies)} .param vdd lines, not one each")
    lines[temps[0]] = f".temp {temperature:g}"
    lines[supplies[0]] = f".param vdd={vdd:g}"
    return "\n".join(lines) + "\n"


def run_length(cycles):
    """End of the transient: the offset window after HOLD falls at the end of the last cycle."""
    if cycles < 1:
        raise DriftError(f"{cycles} background cycles asked for")
    return FIRST_CYCLE_S + (cycles - 1) * CYCLE_S + HOLD_AFTER_START_S + WINDOW_END_S + END_MARGIN_S


# ---- decks and runs

def deck_text(template, root, header, netlist, control, parameters=None):
    """The template with the header and netlist ahead of it, its paths made whole and control lines at the end."""
    lines = template.splitlines()
    body = []
    for line in lines[1:]:
        line = line.replace("$ROOT", root)
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and not os.path.isabs(fields[1]):
            line = f".include {os.path.join(root, fields[1])}"
        body.append(line)
    for name, value in (parameters or {}).items():
        found = [index for index, line in enumerate(body) if re.match(rf"^\.param\s+{name}\s*=", line, re.I)]
        if len(found) != 1:
            raise DriftError(f"the deck sets {name} on {len(found)} .param lines, not one")
        body[found[0]] = f".param {name}={value}"
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + body + list(control) + [".end"]) + "\n"


def without_stop(text):
    """The text less the lines of each halt at a stop condition, at most MOST_CYCLES - 1 halts."""
    lines = text.splitlines()
    met = [index for index, line in enumerate(lines) if STOP_MET.match(line)]
    if len(met) > MOST_CYCLES - 1:
        raise DriftError(f"ngspice halted {len(met)} times")
    dropped = set()
    for start in met:
        following = [index for index in range(start + 1, len(lines)) if lines[index].strip()][:2]
        if len(following) < 2 or not STOP_CAUSE.match(lines[following[0]]) or not STOP_END.match(lines[following[1]]):
            raise DriftError("ngspice halted at its stop condition, and the lines after it are not those of a halt")
        dropped |= {start, *following}
    if not dropped:
        return text
    return "\n".join(line for index, line in enumerate(lines) if index not in dropped) + "\n"


def check_log(name, text, complaints="", stopped=False):
    """Fails on any ngspice error, and on an operating point reached through the transient fallback."""
    if stopped:
        text, complaints = without_stop(text), without_stop(complaints)
    for stream in (complaints, text):
        found = ERROR_LINES.search(stream)
        if found:
            raise DriftError(f"{name}: {stream[found.start():].splitlines()[0].strip()}")
    for stream in (complaints, text):
        if FALLBACK.search(stream):
            raise DriftError(f"{name}: an operating point took the transient fallback")


def run(folder, name, text, stopped=False):
    """Writes name.sp in folder, runs ngspice on it and returns what it printed."""
    deck = os.path.join(folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(text)
    log = os.path.join(folder, f"{name}.log")
    messages = os.path.join(folder, f"{name}.err")
    with open(log, "w") as output, open(messages, "w") as errors:
        result = subprocess.run(["ngspice", "-b", os.path.basename(deck)], cwd=folder, stdout=output, stderr=errors)
    with open(log) as handle:
        printed = handle.read()
    with open(messages) as handle:
        complaints = handle.read()
    if result.returncode != 0:
        raise DriftError(f"{name}: ngspice exit {result.returncode}, see {messages}")
    check_log(name, printed, complaints, stopped)
    return printed


# ---- code search by operating points

def search_control(vdd):
    """The start-up search in phase A: a bit is kept while OUTA - VCM is positive, as the detector keeps it."""
    level = f"{vdd:g}"
    lines = [".control", f"alter vlow dc = {level}"]
    lines += [f"alter vt{bit} dc = 0" for bit in range(BITS)]
    weights = " + ".join(f"v(t{bit}_source) * {1 << bit}" for bit in range(BITS))
    for bit in range(BITS - 1, -1, -1):
        lines += [f"alter vt{bit} dc = {level}", "op",
                  f"let trial = ({weights}) / {level}",
                  "let offset = v(xdut.outa) - v(vcm)",
                  "print trial offset",
                  "if offset le 0", f"alter vt{bit} dc = 0", "end"]
    return lines + [".endc"]


def decisions(text):
    """(code, [(trial, offset)]) from the search's printout, each trial checked against the decisions before it."""
    printed = FIGURE.findall(text)
    names = [name for name, _ in printed]
    if names != ["trial", "offset"] * BITS:
        raise DriftError(f"search printed {len(names)} values, not a trial and an offset for each of {BITS} bits")
    values = []
    for _, field in printed:
        try:
            value = float(field)
        except ValueError:
            raise DriftError(f"search printed {field!r}, not a number")
        if not math.isfinite(value):
            raise DriftError(f"search printed {field}")
        values.append(value)

    code = 0
    steps = []
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial, offset = values[2 * step], values[2 * step + 1]
        expected = code | 1 << bit
        if abs(trial - expected) > 1e-3:
            raise DriftError(f"search tried code {trial:g} for bit {bit}, where the decisions before give {expected}")
        steps.append((expected, offset))
        if offset > 0:
            code = expected
    return code, steps


def search(folder, name, root, header, netlist, vdd):
    with open(os.path.join(root, SEARCH_DECK)) as handle:
        template = handle.read()
    text = run(folder, name, deck_text(template, root, header, netlist, search_control(vdd)))
    return decisions(text)


# ---- background cycles

def run_control(vdd):
    """The transient halts after each background cycle and goes on only while the last one moved the code."""
    # The run starts from the power-off state at t = 0 (uic), so it takes no operating point
    # that could fall back to a transient one.
    lines = [".control", "set wr_singlescale", "set wr_vecnames",
             "save vdd vin vout cal done hold t5 t4 t3 t2 t1 t0",
             f"stop when time > {run_length(1) * 1e6:.3f}u",
             f"tran 0.1u {run_length(MOST_CYCLES) * 1e6:.3f}u 0 1u uic"]
    depth = 0
    for cycle in range(1, MOST_CYCLES):
        start = FIRST_CYCLE_S + (cycle - 1) * CYCLE_S
        indent = "  " * depth
        for name, at in (("before", start - EDGE_GUARD_S), ("after", start + 2 * PERIOD_S + EDGE_GUARD_S)):
            lines += [f"{indent}meas tran {name}{bit} find v(t{bit}) at={at * 1e6:.3f}u" for bit in range(BITS)]
            weights = " + ".join(f"({name}{bit} gt {vdd / 2:g}) * {1 << bit}" for bit in range(BITS))
            lines.append(f"{indent}let code_{name} = {weights}")
        lines += [f"{indent}if code_before ne code_after", f"{indent}  delete all"]
        if cycle + 1 < MOST_CYCLES:
            lines.append(f"{indent}  stop when time > {run_length(cycle + 1) * 1e6:.3f}u")
        lines.append(f"{indent}  resume")
        depth += 1
    lines += ["  " * (depth - 1 - level) + "end" for level in range(depth)]
    lines += [f"wrdata {TABLE} vdd vin vout cal done hold t5 t4 t3 t2 t1 t0", ".endc"]
    return lines


def edges(time, signal, start, rising, band=0.0):
    """Every edge of signal after start in one direction, interpolated where it crosses zero.

    With a band, a level counts only once the signal is beyond it, so a logic line that the
    solver walks through its midpoint in tiny steps, wobbling about it, gives one edge.
    """
    level = np.where(signal > band, 1, np.where(signal < -band, -1, 0))
    known = np.nonzero(level)[0]
    if known.size < 2:
        return np.array([])
    changes = known[1:][level[known[1:]] != level[known[:-1]]]
    found = []
    for index in changes:
        if (level[index] > 0) != rising:
            continue
        before = index - 1
        while before > 0 and (signal[before] > 0) == (signal[index] > 0):
            before -= 1
        crossed = before + np.nonzero((signal[before:index] > 0) != (signal[before + 1:index + 1] > 0))[0][-1]
        found.append(time[crossed] - signal[crossed] * (time[crossed + 1] - time[crossed])
                     / (signal[crossed + 1] - signal[crossed]))
    found = np.array(found)
    return found[found > start]


def code_at(time, code, at):
    if at < time[0] or at > time[-1]:
        raise DriftError(f"no code at {at * 1e6:.1f} us, outside the run")
    return int(code[np.searchsorted(time, at)])


def offset_after(time, vin, vout, hold_fall, limit):
    """Mean VOUT - VIN in the window after HOLD falls, which must end before limit."""
    start, end = hold_fall + WINDOW_START_S, hold_fall + WINDOW_END_S
    if end > limit:
        raise DriftError(f"offset window after HOLD fell at {hold_fall * 1e6:.1f} us ends after "
                         f"{limit * 1e6:.1f} us")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise DriftError(f"no points in the offset window after {hold_fall * 1e6:.1f} us")
    return float(np.mean(vout[inside] - vin[inside]))


def read_run(path):
    try:
        return measure.read_table(path)
    except measure.MeasureError as error:
        raise DriftError(str(error))


def cycles_of(table, code_start):
    """Frozen offset, final offset and (code before, code after) of each background cycle.

    Fails unless DONE rises with the stored code, every cycle moves the code by one step at
    most, and the last one leaves it where it was.
    """
    time = measure.column(table, "time")
    half = measure.column(table, "vdd") / 2
    vin = measure.column(table, "vin")
    vout = measure.column(table, "vout")
    code = measure.codes(table)
    cal = measure.column(table, "cal") - half
    done = measure.column(table, "done") - half
    hold = measure.column(table, "hold") - half

    # logic levels count beyond a quarter of the supply from the midpoint
    band = float(np.max(half)) / 2
    done_rises = edges(time, done, time[0], True, band)
    if done_rises.size != 1:
        raise DriftError(f"DONE rises {done_rises.size} times")
    done_rise = done_rises[0]
    if (done[time > done_rise + EDGE_GUARD_S] < 0).any():
        raise DriftError("DONE falls again")
    loaded = code_at(time, code, done_rise + EDGE_GUARD_S)
    if loaded != code_start:
        raise DriftError(f"code {loaded} after DONE, where {code_start} was loaded")

    starts = edges(time, cal, done_rise + EDGE_GUARD_S, True, band)
    ends = edges(time, cal, done_rise + EDGE_GUARD_S, False, band)
    falls = edges(time, hold, done_rise, False, band)
    if not falls.size:
        raise DriftError("HOLD never falls after DONE")
    if not starts.size:
        raise DriftError("no background cycle")
    if ends.size != starts.size or np.any(ends < starts) or np.any(ends[:-1] > starts[1:]):
        raise DriftError(f"{starts.size} rises and {ends.size} falls of CAL after DONE do not pair up")
    if falls.size != starts.size + 1 or falls[0] > starts[0] or np.any(falls[1:] < ends):
        raise DriftError(f"HOLD falls {falls.size} times after DONE, not once before the first cycle and after each")

    frozen = offset_after(time, vin, vout, falls[0], starts[0])
    codes = []
    for start, end in zip(starts, ends):
        codes.append((code_at(time, code, start - EDGE_GUARD_S), code_at(time, code, end + EDGE_GUARD_S)))
    if codes[0][0] != code_start:
        raise DriftError(f"code {codes[0][0]} at the first cycle, where {code_start} was loaded")
    for index, (before, after) in enumerate(codes):
        if abs(after - before) > 1:
            raise DriftError(f"cycle {index + 1} moved the code from {before} to {after}")
        if index and before != codes[index - 1][1]:
            raise DriftError(f"code moved from {codes[index - 1][1]} to {before} between cycles")
    if codes[-1][0] != codes[-1][1]:
        raise DriftError(f"code still moved in the last cycle, from {codes[-1][0]} to {codes[-1][1]}")
    final = offset_after(time, vin, vout, falls[-1], time[-1])
    return frozen, final, codes


def background(folder, root, header, netlist, code_start, vdd):
    with open(os.path.join(root, RUN_DECK)) as handle:
        template = handle.read()
    control = run_control(vdd)
    run(folder, "drift", deck_text(template, root, header, netlist, control, {"load_code": code_start}), stopped=True)
    frozen, final, codes = cycles_of(read_run(os.path.join(folder, TABLE)), code_start)
    if not 1 <= len(codes) <= MOST_CYCLES:
        raise DriftError(f"{len(codes)} background cycles ran, at most {MOST_CYCLES} allowed")
    return frozen, final, codes


# ---- start-up search in a transient, against the bisection

# DONE rises at 5050 us after the start-up search, and HOLD falls at 5300 us
SEARCH_END_S = 5350e-6


def startup_code(table):
    """The code that the start-up search leaves, once the sequence has been checked."""
    try:
        _, _, done_rise, _ = measure.sequence(table)
    except measure.MeasureError as error:
        raise DriftError(str(error))
    return code_at(measure.column(table, "time"), measure.codes(table), done_rise + EDGE_GUARD_S)


def startup_search(folder, root, header, netlist):
    with open(os.path.join(root, RUN_DECK)) as handle:
        template = handle.read()
    control = [".control", "set wr_singlescale", "set wr_vecnames",
               "save vdd clk rst_n cal done hold t5 t4 t3 t2 t1 t0",
               f"tran 0.1u {SEARCH_END_S * 1e6:.3f}u 0 1u uic",
               "wrdata search.dat vdd clk rst_n cal done hold t5 t4 t3 t2 t1 t0", ".endc"]
    run(folder, "search_transient", deck_text(template, root, header, netlist, control,
                                              {"load_level": 0, "bgreq_level": 0}))
    return startup_code(read_run(os.path.join(folder, "search.dat")))


def check_search(environ):
    """Start-up search in a transient and bisection at the other end of the range, for one sample."""
    temperature, _ = environment(environ)
    folder, netlist = environ["SIGNOFF_DIR"], environ["SIGNOFF_NETLIST"]
    root = os.getcwd()
    far_header, _, far_vdd = header_far(environ, temperature)
    bisection, steps = search(folder, "search_far", root, far_header, netlist, far_vdd)
    transient = startup_search(folder, root, far_header, netlist)
    print("note: bisection " + ", ".join(f"{trial} {offset * 1e3:+.4f} mV" for trial, offset in steps))
    print(f"code_bisection = {bisection}")
    print(f"code_search = {transient}")
    return bisection == transient


# ---- bench

def environment(environ):
    missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD")
               if not environ.get(name)]
    if missing:
        raise DriftError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(environ[name]):
            raise DriftError(f"missing {environ[name]}")
    try:
        return float(environ["SIGNOFF_TEMP"]), float(environ["SIGNOFF_VDD"])
    except ValueError:
        raise DriftError("SIGNOFF_TEMP and SIGNOFF_VDD must be numbers")


def header_far(environ, temperature):
    """Writes the header of the other end of the range into the run folder."""
    far_temperature, far_vdd = far_end(temperature)
    with open(environ["SIGNOFF_HEADER"]) as handle:
        text = header_at(handle.read(), far_temperature, far_vdd)
    path = os.path.join(environ["SIGNOFF_DIR"], "header_far.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path, far_temperature, far_vdd


def main(environ=os.environ):
    root = os.getcwd()
    try:
        temperature, vdd = environment(environ)
        folder, header, netlist = environ["SIGNOFF_DIR"], environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"]
        far_header, far_temperature, far_vdd = header_far(environ, temperature)
        code_start, _ = search(folder, "search_far", root, far_header, netlist, far_vdd)
        frozen, final, codes = background(folder, root, header, netlist, code_start, vdd)
    except (DriftError, OSError) as error:
        print(f"drift bench: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"note: code {code_start} found at {far_temperature:g} C and {far_vdd:g} V, "
          f"codes by cycle {[after for _, after in codes]}")
    result = {
        "offset_frozen_mv": abs(frozen) * 1e3,
        "offset_mv": abs(final) * 1e3,
        "offset_frozen_raw_mv": frozen * 1e3,
        "offset_raw_mv": final * 1e3,
        "cycles": len(codes),
        "cycles_moved": sum(before != after for before, after in codes),
        "code_start": code_start,
        "code_final": codes[-1][1],
        "cpu_s": usage.ru_utime + usage.ru_stime,
    }
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    if sys.argv[1:] == ["--check-search"]:
        try:
            sys.exit(0 if check_search(os.environ) else 1)
        except (DriftError, OSError) as error:
            print(f"drift bench: {error}", file=sys.stderr)
            sys.exit(1)
    sys.exit(main())
