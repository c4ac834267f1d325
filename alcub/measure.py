"""Settling, offset, calibration-sequence and loop-margin figures from ngspice wrdata files."""

import math
import os
import re
import sys

import numpy as np
from scipy import special

LIMIT_US = 40.0
BAND = 0.01
STEP_V = 0.3
STEP_TOLERANCE_V = 0.05
# An input move is 50 mV or more; switching kicks through the source resistance reach 10 mV.
MOVE_V = 0.05
# the flat stretch stops this long before the input's edge, while the output still lags
EDGE_GUARD_S = 1e-6
# HOLD falls with the clock's falling edge, through the logic's output bridge
HOLD_EDGE_S = 1e-6
FLAT_TOLERANCE_V = 0.01
FLAT_MIN_S = 5e-6
PRESTEP_S = 20e-6
# After its last exit the output must stay in the band this long before the window ends, so
# that a ring which happens to sit inside the band on the last rows gives no figure.
DWELL_S = 20e-6
MIN_ROWS = 10
# wrdata writes every value as d.dddde+dd with one mantissa length for the whole file
NUMBER = re.compile(r"[-+]?\d\.(\d+)e[-+]\d{2,3}")


class MeasureError(Exception):
    pass


def read_table(path, scale="time"):
    if not os.path.isabs(path) and not os.path.exists(path) and os.environ.get("SIGNOFF_DIR"):
        path = os.path.join(os.environ["SIGNOFF_DIR"], path)
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path} is empty")
    # a file cut off while being written ends inside a row
    if not text.endswith("\n"):
        raise MeasureError(f"{path}: last row not terminated, file truncated")

    names = [name.lower() for name in lines[0]]
    rows = []
    digits = None
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        values = []
        for field in fields:
            match = NUMBER.fullmatch(field)
            if not match:
                raise MeasureError(f"{path}:{number}: non-numeric field {field!r}")
            if digits is None:
                digits = len(match.group(1))
            elif len(match.group(1)) != digits:
                raise MeasureError(f"{path}:{number}: {field!r} has {len(match.group(1))} digits, "
                                   f"the file {digits}: truncated number")
            values.append(float(field))
        if not all(math.isfinite(value) for value in values):
            raise MeasureError(f"{path}:{number}: value not finite")
        rows.append(values)
    if len(rows) < MIN_ROWS:
        raise MeasureError(f"{path}: {len(rows)} rows, too few points")

    data = np.array(rows)
    table = {}
    for index, name in enumerate(names):
        if name.startswith("v(") and name.endswith(")"):
            name = name[2:-1]
        # wr_singlescale keeps one time column; anything else repeated is a broken file
        if name in table:
            raise MeasureError(f"{path}: column {name} twice")
        table[name] = data[:, index]
    if scale not in table:
        raise MeasureError(f"{path}: no {scale} column")
    step = np.diff(table[scale])
    if np.any(step < 0):
        raise MeasureError(f"{path}: {scale} goes backwards")

    # ngspice writes a breakpoint twice when the event-driven side acts on it; keep the later row
    keep = np.append(step > 0, True)
    return {name: values[keep] for name, values in table.items()}


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def crossing(time, signal, level, start, rising):
    """First time after start that signal crosses level in the given direction, or None."""
    above = signal > level
    if rising:
        hits = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        hits = np.nonzero(above[:-1] & ~above[1:])[0]
    hits = hits[time[hits + 1] > start]
    if hits.size == 0:
        return None
    i = hits[0]
    fraction = (level - signal[i]) / (signal[i + 1] - signal[i])
    return time[i] + fraction * (time[i + 1] - time[i])


def value_at(time, signal, at):
    return float(np.interp(at, time, signal))


def plateaus(time, signal):
    """Flat stretches of signal as (first index, last index) pairs."""
    found = []
    start = 0
    count = len(signal)
    while start < count - 1:
        low = high = signal[start]
        end = start
        while end + 1 < count:
            value = signal[end + 1]
            if max(high, value) - min(low, value) > FLAT_TOLERANCE_V:
                break
            low = min(low, value)
            high = max(high, value)
            end += 1
        if time[end] - time[start] >= FLAT_MIN_S:
            found.append((start, end))
            start = end + 1
        else:
            start += 1
    return found


def find_steps(time, vin, after=None, sizes=((STEP_V, STEP_TOLERANCE_V),)):
    """The input steps of the given (size, tolerance) pairs, 0.3 V by default, as dicts of edge
    time, size, levels and window bounds."""
    flats = plateaus(time, vin)
    steps = []
    for (first_a, last_a), (first_b, last_b) in zip(flats, flats[1:]):
        before = float(np.median(vin[first_a:last_a + 1]))
        after_level = float(np.median(vin[first_b:last_b + 1]))
        size = after_level - before
        if not any(abs(abs(size) - wanted) <= tolerance for wanted, tolerance in sizes):
            continue
        edge = crossing(time, vin, before + size / 2, time[last_a], size > 0)
        if edge is None or edge > time[first_b]:
            continue
        if after is not None and edge < after:
            continue
        steps.append({
            "edge": edge,
            "size": size,
            "before": before,
            "after": after_level,
            "flat_start": time[first_a],
            "flat_end": time[last_a],
            "window_end": time[last_b],
        })
    return steps


def settle_one(time, vin, vout, step):
    """Settling time of one step in seconds; raises MeasureError when it can't be decided."""
    edge = step["edge"]
    size = step["size"]
    window_end = step["window_end"]
    label = f"step of {size:+.3f} V at {edge * 1e6:.2f} us"
    if window_end - edge < 2 * LIMIT_US * 1e-6:
        raise MeasureError(f"{label}: window {(window_end - edge) * 1e6:.1f} us, "
                           f"shorter than {2 * LIMIT_US:.0f} us")

    flat = (time >= max(step["flat_start"], step["flat_end"] - PRESTEP_S)) & (time <= step["flat_end"])
    if np.count_nonzero(flat) < 2:
        raise MeasureError(f"{label}: too few points before the step")
    offset = float(np.mean(vout[flat] - vin[flat]))
    start_level = float(np.mean(vout[flat]))

    inside = (time >= edge) & (time <= window_end)
    t = time[inside]
    out = vout[inside]
    if t.size < 2:
        raise MeasureError(f"{label}: too few points after the step")
    final_vin = float(np.median(vin[inside][t >= edge + (window_end - edge) / 2]))
    target = final_vin + offset
    band = BAND * abs(size)

    half = start_level + size / 2
    crossed = np.any(out > half) if size > 0 else np.any(out < half)
    if not crossed:
        raise MeasureError(f"{label}: output never crosses half the step")

    outside = np.abs(out - target) > band
    if not outside.any():
        raise MeasureError(f"{label}: output never leaves the band")
    if outside[-1]:
        raise MeasureError(f"{label}: output ends {1e3 * (out[-1] - target):+.2f} mV from "
                           f"the expected value, outside the band")

    last = np.nonzero(outside)[0][-1]
    exit_time = t[last] + band_exit(out[last] - target, out[last + 1] - target, band) * (t[last + 1] - t[last])
    if window_end - exit_time < DWELL_S:
        raise MeasureError(f"{label}: last leaves the band {(window_end - exit_time) * 1e6:.1f} us "
                           f"before the window ends, does not stay in it for {DWELL_S * 1e6:.0f} us")
    return exit_time - edge


def band_exit(error_out, error_in, band):
    """Fraction of a row interval at which the error enters the band for good.

    A settling error decays exponentially, so the crossing is found on the log of its
    magnitude. When the error passes through zero between the rows, the log has no meaning
    there and the signed error is taken as linear.
    """
    if error_out * error_in > 0:
        return math.log(abs(error_out) / band) / math.log(abs(error_out) / abs(error_in))
    edge = math.copysign(band, error_out)
    return (error_out - edge) / (error_out - error_in)


def settle_figures(table, after=None):
    time = column(table, "time")
    vin = column(table, "vin")
    vout = column(table, "vout")
    steps = find_steps(time, vin, after)
    rises = [step for step in steps if step["size"] > 0]
    falls = [step for step in steps if step["size"] < 0]
    if not rises or not falls:
        raise MeasureError(f"found {len(rises)} rising and {len(falls)} falling 0.3 V steps, "
                           f"need both")
    rise = max(settle_one(time, vin, vout, step) for step in rises)
    fall = max(settle_one(time, vin, vout, step) for step in falls)
    return {
        "settle_rise_us": rise * 1e6,
        "settle_fall_us": fall * 1e6,
        "settle_us": max(rise, fall) * 1e6,
    }


# ---- step sweep: 30, 100 and 200 mV steps up and down about 0.6 V and about 0.9 V

SWEEP_STEPS_V = (0.03, 0.1, 0.2)
# an input step counts as one of those sizes within this share of it
SWEEP_SIZE_TOLERANCE = 0.2
# each size up and down, in a pulse about the low level and one about the high level
SWEEP_EDGES = 2 * 2 * len(SWEEP_STEPS_V)


def sweep_label(step, middle):
    """up30_low ... down200_high: direction, size in mV, and the pulse's level against the middle
    of the input's range."""
    nominal = min(SWEEP_STEPS_V, key=lambda wanted: abs(abs(step["size"]) - wanted))
    direction = "up" if step["size"] > 0 else "down"
    level = "low" if (step["before"] + step["after"]) / 2 < middle else "high"
    return f"{direction}{round(nominal * 1000)}_{level}"


def overshoot_one(time, vout, step):
    """Overshoot beyond the output's value at the end of the step's window, as a share in % of
    the move from its mean over the flat before the edge to that value."""
    label = f"step of {step['size']:+.3f} V at {step['edge'] * 1e6:.2f} us"
    flat = (time >= max(step["flat_start"], step["flat_end"] - PRESTEP_S)) & (time <= step["flat_end"])
    inside = (time >= step["edge"]) & (time <= step["window_end"])
    if np.count_nonzero(flat) < 2 or np.count_nonzero(inside) < 2:
        raise MeasureError(f"{label}: too few points before or after the step")
    start = float(np.mean(vout[flat]))
    out = vout[inside]
    end = float(out[-1])
    move = end - start
    if move * step["size"] <= 0 or abs(move) < abs(step["size"]) / 2:
        raise MeasureError(f"{label}: the output moves {1e3 * move:+.2f} mV, not with the input")
    peak = float(out.max() if step["size"] > 0 else out.min())
    return 100 * (peak - end) / move


def sweep_figures(table):
    """Overshoot and settling time of each of the sweep's steps, and the worst of each.

    Returns (figures, problems). Every step gives its overshoot (up30_low ... up200_high, in %)
    and overshoot_pct is the worst; every step that settle_one can judge gives
    settle_<label>_us, and step_settle_us, the slowest, stands only when all of them can.
    problems holds why a step gave no settling time. Input that is not the sweep raises
    MeasureError.
    """
    time = column(table, "time")
    vin = column(table, "vin")
    vout = column(table, "vout")
    sizes = tuple((wanted, SWEEP_SIZE_TOLERANCE * wanted) for wanted in SWEEP_STEPS_V)
    steps = find_steps(time, vin, sizes=sizes)
    middle = (float(vin.max()) + float(vin.min())) / 2
    labelled = {}
    for step in steps:
        label = sweep_label(step, middle)
        if label in labelled:
            raise MeasureError(f"two steps read as {label}, at {labelled[label]['edge'] * 1e6:.2f} "
                               f"and {step['edge'] * 1e6:.2f} us")
        labelled[label] = step
    wanted = [f"{direction}{round(size * 1000)}_{level}" for level in ("low", "high")
              for size in SWEEP_STEPS_V for direction in ("up", "down")]
    missing = [label for label in wanted if label not in labelled]
    if missing or len(labelled) != SWEEP_EDGES:
        raise MeasureError(f"found {len(labelled)} of the {SWEEP_EDGES} steps of the sweep"
                           + (f", not {', '.join(missing)}" if missing else ""))

    figures = {label: overshoot_one(time, vout, labelled[label]) for label in wanted}
    figures["overshoot_pct"] = max(figures[label] for label in wanted)
    problems = []
    settled = {}
    for label in wanted:
        try:
            settled[label] = settle_one(time, vin, vout, labelled[label]) * 1e6
        except MeasureError as error:
            problems.append(f"{label}: {error}")
    figures |= {f"settle_{label}_us": value for label, value in settled.items()}
    if not problems:
        figures["step_settle_us"] = max(settled.values())
    return figures, problems


def logic(table, name):
    return column(table, name) > column(table, "vdd") / 2


def codes(table):
    return sum(logic(table, f"t{bit}").astype(int) << bit for bit in range(6))


def sequence(table):
    """Times of the first decision's high phase, of DONE and of HOLD's fall, after checking the sequence.

    DONE rises at the edge that decides bit 0, and the search takes one clock for each of the
    six bits, so the first decision's high phase starts six rising edges before DONE's. The
    edges between the release of RST_N and that phase belong to the reset synchroniser and the
    wait for the first decision.
    """
    time = column(table, "time")
    half = column(table, "vdd") / 2
    clock = column(table, "clk") - half
    reset = column(table, "rst_n") - half
    done = column(table, "done") - half
    cal = logic(table, "cal")

    released = crossing(time, reset, 0.0, time[0], True)
    if released is None:
        raise MeasureError("rst_n never rises")
    done_rise = crossing(time, done, 0.0, released, True)
    if done_rise is None:
        raise MeasureError("DONE never rises")

    above = clock > 0.0
    hits = np.nonzero(~above[:-1] & above[1:])[0]
    rises = time[hits] + (0.0 - clock[hits]) / (clock[hits + 1] - clock[hits]) * (time[hits + 1] - time[hits])
    rises = rises[(rises > released) & (rises <= done_rise)]
    if len(rises) < 7:
        raise MeasureError(f"{len(rises)} rising clock edges from the release of rst_n to DONE, "
                           f"fewer than the wait and six decisions")
    phase_a_start = rises[-7]
    phase_a_end = crossing(time, clock, 0.0, phase_a_start, False)
    if phase_a_end is None or phase_a_end > rises[-6]:
        raise MeasureError("first decision's clock-high phase never ends")

    span = phase_a_end - phase_a_start
    middle = np.nonzero((time > phase_a_start + 0.1 * span) & (time < phase_a_end - 0.1 * span))[0]
    if middle.size == 0:
        raise MeasureError("no points in the first decision's clock-high phase")
    first = set(codes(table)[middle].tolist())
    if first != {32}:
        raise MeasureError(f"first decision began at code(s) {sorted(first)}, not 100000")
    if not cal[middle].all():
        raise MeasureError("CAL low during the first decision")

    # DONE and CAL switch on the same clock edge, so CAL is read once its edge is over
    settled = time > done_rise + 1e-6
    if not settled.any():
        raise MeasureError("file ends at DONE")
    if cal[settled].any():
        raise MeasureError("CAL high after DONE rose")
    if (done[settled] < 0).any():
        raise MeasureError("DONE falls again")

    # HOLD stays high from the first decision until the falling clock edge after DONE
    hold = column(table, "hold") - half
    calibrating = (time >= phase_a_start + 0.1 * span) & (time <= done_rise)
    if (hold[calibrating] < 0).any():
        raise MeasureError("HOLD low during the search")
    clock_fall = crossing(time, clock, 0.0, done_rise, False)
    if clock_fall is None:
        raise MeasureError("no falling clock edge after DONE")
    hold_fall = crossing(time, hold, 0.0, done_rise, False)
    if hold_fall is None:
        raise MeasureError("HOLD never falls after DONE")
    if abs(hold_fall - clock_fall) > HOLD_EDGE_S:
        raise MeasureError(f"HOLD falls {1e6 * (hold_fall - done_rise):.2f} us after DONE, "
                           f"not at the falling clock edge {1e6 * (clock_fall - done_rise):.2f} us after it")
    if (hold[time > hold_fall + HOLD_EDGE_S] > 0).any():
        raise MeasureError("HOLD rises again after DONE")
    return phase_a_start, phase_a_end, done_rise, hold_fall


def top_figures(table):
    time = column(table, "time")
    vin = column(table, "vin")
    vout = column(table, "vout")
    vcm = column(table, "vcm")
    # the amplifier's own output, ahead of the hold switch
    outa = column(table, "outa")
    phase_a_start, phase_a_end, done_rise, hold_fall = sequence(table)

    figures = {"code": float(codes(table)[-1])}

    end_of_a = (time >= phase_a_end - 5e-6) & (time <= phase_a_end - 0.2e-6)
    if not end_of_a.any():
        raise MeasureError("no points at the end of the first phase A")
    figures["offset_raw_mv"] = 1e3 * float(np.mean(outa[end_of_a] - vcm[end_of_a]))

    # flat buffer-mode stretch: second half of the time from HOLD's fall to the first input move
    moved = np.nonzero((time > hold_fall) & (np.abs(vin - value_at(time, vin, hold_fall)) > MOVE_V))[0]
    stretch_end = time[moved[0]] - EDGE_GUARD_S if moved.size else time[-1]
    stretch = (time >= hold_fall + (stretch_end - hold_fall) / 2) & (time < stretch_end)
    if np.count_nonzero(stretch) < 2:
        raise MeasureError("no flat stretch between DONE and the first step")
    figures["offset_mv"] = abs(1e3 * float(np.mean(vout[stretch] - vin[stretch])))
    return figures, hold_fall


# ---- loop margins

# A loop gain with a pole in the right half plane is refused. Bode's gain-phase relation writes
# any loop gain as L = L_min B, where L_min has no pole or zero in the right half plane and the
# same |L| on the jw axis, so its phase follows from |L| alone, and B is an all-pass. With zeros
# of the right half plane and delay alone B is a stable all-pass, whose phase only falls with
# frequency (its group delay is positive). A pole p of the right half plane puts
# (s + conj(p)) / (s - p) into B, whose phase rises by 180 deg from well below |p| to well above
# it, and by 360 deg for a pair. That is an inner loop that oscillates with the outer loop
# broken. The excess phase arg L - arg L_min therefore never rises in a loop gain without such
# poles, and we take a rise of more than half of one real pole's 180 deg as the mark of one. The
# rest covers the error of the integral (0.0 deg on every loop of the design at its margin
# points, under 4 deg for a left-half-plane pair of any Q between rows 100 a decade apart) and a
# zero of the right half plane near the pole, which hides part of its rise.
EXCESS_RISE_DEG = 90.0
# |L| is extended beyond the sweep with its slope at each end. At the low end, where the slope
# only flattens towards DC, that makes the excess fall, never rise. At the top, a change of
# 20 dB/dec in the slope just beyond the sweep moves the phase by up to 45 deg at the top row,
# but only by 11.7 deg half a decade below it, so the excess is judged up to there.
EXCESS_TOP_SPAN = math.sqrt(10.0)
# the slope at each end is taken over this share of a decade
END_SLOPE_DECADES = 0.1
# A row interval whose |L| at its middle, from 1/L, departs from a straight line in ln f by more
# than this (0.01 dB) holds a peak or a notch, and is halved for the integral, at most
# SUBROW_DEPTH times. On a stretch of poles alone 1/L is a polynomial in f, and the two agree to
# 3e-5 at 200 rows a decade.
SUBROW_NEPER = 1e-3
SUBROW_DEPTH = 12


def loop_gain(table):
    """Frequency and complex loop gain L from the loop bench's columns."""
    frequency = column(table, "frequency")
    gain = column(table, "loop_real") + 1j * column(table, "loop_imag")
    if frequency[0] <= 0:
        raise MeasureError("frequency not positive")
    if np.any(gain == 0):
        raise MeasureError("loop gain is zero at some frequency")
    return frequency, gain


def margin_deg(phase_deg):
    """180 deg + phase, folded into (-180, 180], so that any wrap of the phase reads alike."""
    return 180.0 - (180.0 - (180.0 + phase_deg)) % 360.0


def between(frequency, index, fraction):
    return float(frequency[index] + fraction * (frequency[index + 1] - frequency[index]))


def unity_crossings(frequency, gain):
    """(frequency, phase margin in deg) at every 0 dB crossing of |L|, up or down.

    Between two rows 1/L is taken as linear in frequency. It is a polynomial in frequency for
    a loop of poles alone, so a resonance between the rows keeps its peak, where linear dB
    and phase would cut it off.
    """
    inverse = 1 / gain
    above = np.abs(gain) > 1
    found = []
    for index in np.nonzero(above[:-1] != above[1:])[0]:
        start, change = inverse[index], inverse[index + 1] - inverse[index]
        # |start + t change| = 1
        a = abs(change) ** 2
        b = 2 * (start * change.conjugate()).real
        c = abs(start) ** 2 - 1
        roots = [root.real for root in np.roots([a, b, c])
                 if abs(root.imag) < 1e-9 and -1e-9 <= root.real <= 1 + 1e-9]
        if not roots:
            raise MeasureError(f"no 0 dB point between {frequency[index]:.6g} and "
                               f"{frequency[index + 1]:.6g} Hz")
        fraction = min(max(min(roots), 0.0), 1.0)
        point = start + fraction * change
        found.append((between(frequency, index, fraction), margin_deg(-math.degrees(np.angle(point)))))
    return found


def phase_crossings(frequency, gain):
    """(frequency, |L| in dB) wherever Im L changes sign with Re L negative.

    1/L is interpolated between the rows as for the unity crossings: Im 1/L has the opposite
    sign of Im L and Re 1/L the sign of Re L, and at its zero |L| = 1 / |Re 1/L|.
    """
    inverse = 1 / gain
    upper = gain.imag >= 0
    found = []
    for index in np.nonzero(upper[:-1] != upper[1:])[0]:
        start, end = inverse[index], inverse[index + 1]
        fraction = start.imag / (start.imag - end.imag)
        real = start.real + fraction * (end.real - start.real)
        if real >= 0:
            continue
        found.append((between(frequency, index, fraction), -20 * math.log10(abs(real))))
    return found


def bode_kernel_integral(x):
    """The integral from 0 to x of ln coth(|v| / 2) dv, odd in x.

    ln coth(v / 2) = 2 (e^-v + e^-3v / 3 + e^-5v / 5 + ...), so for x >= 0 the integral is
    pi^2 / 4 - 2 chi2(e^-x), with Legendre's chi2(z) = (Li2(z) - Li2(-z)) / 2 and
    Li2(z) = spence(1 - z).
    """
    x = np.asarray(x, dtype=float)
    z = np.exp(-np.abs(x))
    chi2 = 0.5 * (special.spence(1 - z) - special.spence(1 + z))
    return np.sign(x) * (math.pi ** 2 / 4 - 2 * chi2)


def end_slope(u, level, top):
    """Slope of ln|L| against ln f over END_SLOPE_DECADES at the top or the bottom of the sweep."""
    span = END_SLOPE_DECADES * math.log(10)
    if top:
        index = min(np.searchsorted(u, u[-1] - span), len(u) - 2)
        return (level[-1] - level[index]) / (u[-1] - u[index])
    index = max(np.searchsorted(u, u[0] + span, side="right") - 1, 1)
    return (level[index] - level[0]) / (u[index] - u[0])


def fine_level(frequency, gain):
    """ln f and ln|L| on the rows and on the points that subrows adds between them."""
    u = np.log(frequency)
    level = np.log(np.abs(gain))
    inverse = 1 / gain
    points = [(u[0], level[0])]
    for index in range(len(u) - 1):
        points += subrows(frequency[index], frequency[index + 1], inverse[index], inverse[index + 1], 0)
        points.append((u[index + 1], level[index + 1]))
    fine = np.array(points)
    return fine[:, 0], fine[:, 1]


def subrows(low, high, inverse_low, inverse_high, depth):
    """Points (ln f, ln|L|) inside a row interval where |L| is not a straight line in ln f.

    Between the rows 1/L is taken as linear in frequency, as for the margins, so that the peak of
    a sharp resonance between two rows is in the integral: a straight line in ln f across it
    would leave out most of its area and turn the minimum phase down beside it. The interval is
    halved until |L| at its middle lies within SUBROW_NEPER of the straight line.
    """
    middle = (low + high) / 2
    inverse_middle = (inverse_low + inverse_high) / 2
    level_low, level_high = -math.log(abs(inverse_low)), -math.log(abs(inverse_high))
    share = math.log(middle / low) / math.log(high / low)
    level_middle = -math.log(abs(inverse_middle))
    if depth >= SUBROW_DEPTH or abs(level_middle - (level_low + share * (level_high - level_low))) <= SUBROW_NEPER:
        return []
    return (subrows(low, middle, inverse_low, inverse_middle, depth + 1) + [(math.log(middle), level_middle)]
            + subrows(middle, high, inverse_middle, inverse_high, depth + 1))


def minimum_phase_deg(frequency, gain):
    """The phase that |L| allows a loop gain with no pole or zero in the right half plane, on
    the rows.

    Bode: phase(u0) = 1/pi * integral of d ln|L| / du * ln coth(|u - u0| / 2) du over u = ln f.
    ln|L| is taken as linear in u between the points of fine_level, so each interval adds its
    slope times the kernel's integral over it, and beyond the sweep the slope at each end holds.
    """
    u, level = fine_level(frequency, gain)
    slopes = np.diff(level) / np.diff(u)
    low, high = end_slope(u, level, top=False), end_slope(u, level, top=True)
    quarter = math.pi ** 2 / 4
    centres = np.log(frequency)
    phase = np.empty_like(centres)
    for index, centre in enumerate(centres):
        kernel = bode_kernel_integral(u - centre)
        phase[index] = (np.dot(slopes, np.diff(kernel)) + low * (kernel[0] + quarter)
                        + high * (quarter - kernel[-1])) / math.pi
    return np.degrees(phase)


def excess_phase_rise(frequency, gain):
    """(rise in deg, from Hz, to Hz): the largest rise of arg L - arg L_min with frequency, up to
    the top of the sweep over EXCESS_TOP_SPAN."""
    excess = np.degrees(np.unwrap(np.angle(gain))) - minimum_phase_deg(frequency, gain)
    judged = np.nonzero(frequency <= frequency[-1] / EXCESS_TOP_SPAN)[0]
    if judged.size < 2:
        raise MeasureError(f"sweep up to {frequency[-1]:.4g} Hz is too short to judge its phase")
    excess = excess[judged]
    lowest = np.minimum.accumulate(excess)
    top = int(np.argmax(excess - lowest))
    bottom = int(np.argmin(excess[:top + 1]))
    return float(excess[top] - excess[bottom]), float(frequency[bottom]), float(frequency[top])


def loop_figures(table):
    """pm_deg and gm_db of the loop bench's table, after checking that the loop is one to judge."""
    frequency, gain = loop_gain(table)
    check_loop(frequency, gain)
    return loop_margins(frequency, gain)


def check_loop(frequency, gain):
    """Raise MeasureError for a loop that no margin describes: inverted, open, or with a pole in
    the right half plane."""
    # a buffer's loop starts positive and above 0 dB, else it is inverted or open
    if gain[0].real <= 0 or abs(gain[0]) <= 1:
        raise MeasureError(f"loop gain {gain[0].real:.4g}{gain[0].imag:+.4g}j at "
                           f"{frequency[0]:.4g} Hz: the loop is inverted or open")
    rise, start, end = excess_phase_rise(frequency, gain)
    if rise > EXCESS_RISE_DEG:
        raise MeasureError(f"the phase rises {rise:.1f} deg above the minimum phase of |L| from "
                           f"{start:.4g} to {end:.4g} Hz, a pole in the right half plane: an inner "
                           f"loop is unstable, so no margin holds")


def loop_margins(frequency, gain):
    """pm_deg, the least phase margin over the 0 dB crossings, and gm_db, the least gain margin.

    Where L never crosses the negative real axis over the sweep, gm_db is -|L| in dB at the
    top of the sweep (100 MHz in the loop bench). That is a lower bound of the margin as long
    as |L| keeps falling beyond the sweep, and a note says so.
    """
    unity = unity_crossings(frequency, gain)
    if not unity:
        raise MeasureError("|L| never crosses 0 dB over the sweep")
    figures = {"pm_deg": min(margin for _, margin in unity)}
    crossings = phase_crossings(frequency, gain)
    if crossings:
        figures["gm_db"] = -max(magnitude for _, magnitude in crossings)
        return figures, None
    figures["gm_db"] = -20 * math.log10(abs(gain[-1]))
    note = (f"L does not cross the negative real axis up to {frequency[-1]:.4g} Hz, so gm_db is "
            f"-|L| at the top of the sweep, a lower bound")
    return figures, note


# ---- hold: background cycles in service with VOUT held

# VOUT is read this long after HOLD's rise, once the opening edge is over, and up to this long
# before its fall
HOLD_GUARD_S = 2e-6
# before HOLD falls, the held level is the mean over this window
HELD_WINDOW_S = 5e-6
# after HOLD falls, VOUT's final level is its mean over this window
FINAL_START_S = 100e-6
FINAL_END_S = 200e-6


def hold_intervals(table):
    """(rise, fall) of every hold after DONE rose, each whole inside the file."""
    time = column(table, "time")
    half = column(table, "vdd") / 2
    hold = column(table, "hold") - half
    done_rise = crossing(time, column(table, "done") - half, 0.0, time[0], True)
    if done_rise is None:
        raise MeasureError("DONE never rises")
    intervals = []
    start = done_rise
    while True:
        rise = crossing(time, hold, 0.0, start, True)
        if rise is None:
            break
        fall = crossing(time, hold, 0.0, rise, False)
        if fall is None:
            raise MeasureError(f"HOLD rises at {rise * 1e6:.1f} us and never falls")
        intervals.append((rise, fall))
        start = fall
    return intervals


def hold_cycle(table, rise, fall):
    """Figures of one hold: the kind of input (steady or step), whether the code moved, the
    droop, the step at reconnection and the settling after it, all in volts and seconds."""
    time = column(table, "time")
    vin = column(table, "vin")
    vout = column(table, "vout")
    label = f"hold from {rise * 1e6:.1f} to {fall * 1e6:.1f} us"
    if time[-1] < fall + FINAL_END_S:
        raise MeasureError(f"{label}: file ends {(time[-1] - fall) * 1e6:.1f} us after HOLD falls, "
                           f"before the final window")

    # Input levels are medians, because the input switch kicks VIN through its source
    # resistance by up to 30 mV when CAL moves.
    ahead = (time >= rise - PRESTEP_S) & (time <= rise - HOLD_GUARD_S)
    during = (time >= rise) & (time <= fall)
    final = (time >= fall + FINAL_START_S) & (time <= fall + FINAL_END_S)
    if np.count_nonzero(ahead) < 2 or np.count_nonzero(during) < 2 or np.count_nonzero(final) < 2:
        raise MeasureError(f"{label}: too few points before, during or after the hold")
    start_level = float(np.median(vin[ahead]))
    held_input = float(np.median(vin[during]))
    end_level = float(np.median(vin[final]))
    if abs(end_level - start_level) <= FLAT_TOLERANCE_V and abs(held_input - start_level) <= FLAT_TOLERANCE_V:
        kind = "steady"
    elif abs(abs(end_level - start_level) - STEP_V) <= STEP_TOLERANCE_V:
        kind = "step"
        moved = crossing(time, vin, (start_level + end_level) / 2, rise, end_level > start_level)
        if moved is None or moved > fall:
            raise MeasureError(f"{label}: the input step does not arrive while VOUT is held")
    else:
        raise MeasureError(f"{label}: the input moves from {start_level:.3f} V to {end_level:.3f} V, "
                           f"neither steady nor a {STEP_V:.1f} V step")

    # codes before the hold and once HOLD has fallen
    code = codes(table)
    code_before = int(code[np.searchsorted(time, rise - HOLD_GUARD_S)])
    code_after = int(code[min(np.searchsorted(time, fall + HOLD_GUARD_S), len(time) - 1)])

    held = (time >= rise + HOLD_GUARD_S) & (time <= fall - HOLD_GUARD_S)
    before = (time >= fall - HOLD_GUARD_S - HELD_WINDOW_S) & (time <= fall - HOLD_GUARD_S)
    if np.count_nonzero(held) < 2 or np.count_nonzero(before) < 2:
        raise MeasureError(f"{label}: too few points while held")
    start_out = value_at(time, vout, rise + HOLD_GUARD_S)
    droop = float(np.max(np.abs(vout[held] - start_out)))
    held_level = float(np.mean(vout[before]))
    final_level = float(np.mean(vout[final]))

    # settling to 1% of the input step from HOLD's fall
    after = (time >= fall) & (time <= fall + FINAL_END_S)
    t = time[after]
    error = vout[after] - final_level
    band = BAND * STEP_V
    outside = np.nonzero(np.abs(error) > band)[0]
    if kind == "step":
        if abs(final_level - held_level) < STEP_V / 2:
            raise MeasureError(f"{label}: VOUT moves {1e3 * (final_level - held_level):+.1f} mV at "
                               f"reconnection, not with the input's step")
        if outside.size == 0:
            raise MeasureError(f"{label}: VOUT never leaves the band after the step")
    if outside.size == 0:
        settle = 0.0
    else:
        last = outside[-1]
        if last + 1 >= t.size or t[last + 1] > fall + FINAL_START_S:
            raise MeasureError(f"{label}: VOUT still outside the band {FINAL_START_S * 1e6:.0f} us "
                               f"after HOLD falls")
        exit_time = t[last] + band_exit(error[last], error[last + 1], band) * (t[last + 1] - t[last])
        settle = exit_time - fall
    return {
        "kind": kind,
        "code_moved": code_after != code_before,
        "droop": droop,
        "step": abs(final_level - held_level),
        "settle": settle,
    }


def hold_figures(table):
    """droop_uv, the largest change of VOUT while held over the holds with a steady input;
    step_mv, the largest move of VOUT from its held level to its level after reconnection over
    the steady holds whose code did not move; settle_us, the slowest settling to 1% of a 0.3 V
    step after HOLD falls, over every hold. A file without a steady hold, a steady hold with
    the code unchanged, or a hold with the input step gives no figure."""
    cycles = [hold_cycle(table, rise, fall) for rise, fall in hold_intervals(table)]
    steady = [cycle for cycle in cycles if cycle["kind"] == "steady"]
    unchanged = [cycle for cycle in steady if not cycle["code_moved"]]
    stepped = [cycle for cycle in cycles if cycle["kind"] == "step"]
    if not steady or not stepped:
        raise MeasureError(f"{len(steady)} holds with a steady input and {len(stepped)} with a "
                           f"step, need both")
    if not unchanged:
        raise MeasureError(f"the code moved in each of the {len(steady)} holds with a steady input")
    return {
        "droop_uv": 1e6 * max(cycle["droop"] for cycle in steady),
        "step_mv": 1e3 * max(cycle["step"] for cycle in unchanged),
        "settle_us": 1e6 * max(cycle["settle"] for cycle in cycles),
        "step_settle_us": 1e6 * max(cycle["settle"] for cycle in stepped),
        "holds": float(len(cycles)),
    }


def emit(figures):
    for name, value in figures.items():
        if name in ("code", "holds"):
            print(f"{name} = {int(value)}")
        else:
            print(f"{name} = {value:.4g}")


def main(argv):
    if len(argv) != 3 or argv[1] not in ("settle", "top", "loop", "sweep", "hold"):
        print("usage: python3 -m alcub.measure settle|top|loop|sweep|hold FILE", file=sys.stderr)
        return 2
    try:
        if argv[1] == "sweep":
            # a step that does not settle leaves step_settle_us out, and its row without a
            # figure, while the overshoot rows keep theirs
            figures, problems = sweep_figures(read_table(argv[2]))
            for problem in problems:
                print(f"measure: no settling time: {problem}", file=sys.stderr)
            emit(figures)
            return 0
        if argv[1] == "loop":
            figures, note = loop_figures(read_table(argv[2], scale="frequency"))
            if note:
                print(f"note: {note}")
            emit(figures)
            return 0
        table = read_table(argv[2])
        if argv[1] == "settle":
            emit(settle_figures(table))
            return 0
        if argv[1] == "hold":
            emit(hold_figures(table))
            return 0
        figures, hold_fall = top_figures(table)
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1

    emit(figures)
    try:
        emit(settle_figures(table, after=hold_fall))
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
