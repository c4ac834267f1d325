"""Plots of the datasheet: step response, loop gain, margins and step overshoot against the load, code walk and residual offset."""

import csv
import io
import math

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.lines import Line2D
from PIL import Image

from alcub import measure

SIZE = (8, 5)
DPI = 80
COLORS = {"tt": "black", "ss_cold": "tab:blue", "ff_hot": "tab:red"}
OFFSET_LIMIT_MV = 0.8
PHASE_LIMIT_DEG = 55
GAIN_LIMIT_DB = 10
BAND_PCT = 1.0
# overshoots below this are drawn on it, so that a log axis can hold them
OVERSHOOT_FLOOR_PCT = 1e-4
LOAD_STYLES = [("-", "o"), ("--", "s"), ("-.", "^"), (":", "v")]
MIN_ROWS = 10


class PlotError(Exception):
    pass


def save(figure, target):
    figure.tight_layout()
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)

    # a 64-colour palette keeps a plot at a fraction of its RGBA size
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    image.save(target, optimize=True)


# readers

def read_loop(path):
    """{frequency, gain, magnitude, phase} from the loop bench's wrdata file of the complex loop gain."""
    try:
        frequency, gain = measure.loop_gain(measure.read_table(str(path), scale="frequency"))
    except measure.MeasureError as error:
        raise PlotError(f"{path}: {error}")
    if np.any(np.diff(frequency) <= 0):
        raise PlotError(f"{path}: frequency not rising")
    return {"frequency": frequency, "gain": gain, "magnitude": 20 * np.log10(np.abs(gain)),
            "phase": np.degrees(np.unwrap(np.angle(gain)))}


def read_csv(path, header):
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"cannot read {path}: {getattr(error, 'strerror', None) or error}")
    if not lines or [name.strip() for name in lines[0]] != header:
        raise PlotError(f"{path}: header is not {','.join(header)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(header):
            raise PlotError(f"{path}:{number}: {len(fields)} fields, need {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: not a number in {fields}")
        if not all(math.isfinite(value) for value in values):
            raise PlotError(f"{path}:{number}: value not finite")
        rows.append(values)
    return np.array(rows).reshape(-1, len(header))


def read_code_walk(path):
    data = read_csv(path, ["step", "code", "offset_mv"])
    if len(data) < 2:
        raise PlotError(f"{path}: {len(data)} rows, need the start and at least one decision")
    step, code = data[:, 0], data[:, 1]
    if np.any(step != np.round(step)) or np.any(np.diff(step) <= 0):
        raise PlotError(f"{path}: steps must be rising whole numbers")
    if np.any(code != np.round(code)) or code.min() < 0 or code.max() > 63:
        raise PlotError(f"{path}: codes must be whole numbers from 0 to 63")
    return data


def read_residuals(path):
    data = read_csv(path, ["residual_mv"])[:, 0]
    if len(data) < MIN_ROWS:
        raise PlotError(f"{path}: {len(data)} samples, too few")
    return data


# plots

def step_response(runs, target):
    """Plots [(corner, settle.dat)] and returns {corner: settle_us} as measure computes it."""
    figure, (level, error) = plt.subplots(1, 2, figsize=SIZE)
    settle = {}
    for corner, path in runs:
        try:
            table = measure.read_table(str(path))
            settle[corner] = measure.settle_figures(table)["settle_us"]
            steps = measure.find_steps(table["time"], table["vin"])
        except measure.MeasureError as error_text:
            raise PlotError(f"{path}: {error_text}")
        time, vin, vout = table["time"], table["vin"], table["vout"]
        rising = next(step for step in steps if step["size"] > 0)
        falling = next(step for step in steps if step["size"] < 0)
        for step, style in ((rising, "-"), (falling, "--")):
            edge, size = step["edge"], step["size"]
            flat = (time >= step["flat_end"] - measure.PRESTEP_S) & (time <= step["flat_end"])
            offset = float(np.mean(vout[flat] - vin[flat]))
            window = (time >= edge) & (time <= step["window_end"])
            final = float(np.median(vin[window][time[window] >= (edge + step["window_end"]) / 2]))
            since = (time[window] - edge) * 1e6
            direction = "rising" if size > 0 else "falling"
            level.plot(since, vout[window], style, color=COLORS[corner], lw=1,
                       label=f"{corner}, {direction}")
            remaining = np.abs(vout[window] - final - offset) / abs(size) * 100
            error.semilogy(since, np.maximum(remaining, 1e-3), style, color=COLORS[corner], lw=1)

    level.set_xlim(0, 15)
    level.set_xlabel("time from the step (us)")
    level.set_ylabel("VOUT (V)")
    level.legend(fontsize=7, loc="center right")
    level.grid(alpha=0.3)
    error.axhline(BAND_PCT, color="gray", ls=":")
    error.set_xlim(0, 15)
    error.set_ylim(0.01, 200)
    error.set_xlabel("time from the step (us)")
    error.set_ylabel("error (% of the step)")
    error.grid(alpha=0.3, which="both")
    figure.suptitle("0.3 V steps into 100 pF, buffer mode", fontsize=10)
    save(figure, target)
    return settle


def loop_gain(traces, target):
    """Plots [(corner, vin, loop.dat)] and returns {(corner, vin): (DC gain dB, phase margin deg)}."""
    figure, (magnitude_axis, phase_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    first_vin = traces[0][1]
    found = {}
    for corner, vin, path in traces:
        data = read_loop(path)
        unity = measure.unity_crossings(data["frequency"], data["gain"])
        if not unity:
            raise PlotError(f"{path}: the loop gain never crosses 0 dB")
        found[(corner, vin)] = (float(data["magnitude"][0]), min(margin for _, margin in unity))
        style = "-" if vin == first_vin else "--"
        label = f"{corner}, PM {found[(corner, vin)][1]:.1f} deg" if vin == first_vin else None
        magnitude_axis.semilogx(data["frequency"], data["magnitude"], style, color=COLORS[corner],
                                lw=1, label=label)
        phase_axis.semilogx(data["frequency"], data["phase"], style, color=COLORS[corner], lw=1)

    magnitude_axis.axhline(0, color="gray", lw=0.8)
    magnitude_axis.set_ylabel("magnitude (dB)")
    magnitude_axis.legend(fontsize=7, loc="lower left")
    magnitude_axis.grid(alpha=0.3, which="both")
    phase_axis.axhline(-180, color="gray", lw=0.8)
    phase_axis.set_ylabel("phase (deg)")
    phase_axis.set_xlabel("frequency (Hz)")
    phase_axis.grid(alpha=0.3, which="both")
    figure.suptitle("Loop gain, unity-gain buffer into 100 pF", fontsize=10)
    save(figure, target)
    return found


def margins_against_load(curves, target):
    """Plots {(corner, range): {"phase": [(load F, deg)], "gain": [(load F, dB)]}} against the load."""
    if not curves:
        raise PlotError("no margins to plot")
    figure, (phase_axis, gain_axis) = plt.subplots(2, 1, figsize=SIZE, sharex=True)
    ranges = sorted({load_range for _, load_range in curves})
    for (corner, load_range), found in curves.items():
        if corner not in COLORS:
            raise PlotError(f"no colour for corner {corner}")
        style = "-" if load_range == ranges[0] else "--"
        for axis, quantity in ((phase_axis, "phase"), (gain_axis, "gain")):
            points = np.array(found.get(quantity, []), dtype=float).reshape(-1, 2)
            if len(points) == 0:
                raise PlotError(f"no {quantity} margin at {corner} in range {load_range}")
            if not np.all(np.isfinite(points)) or np.any(points[:, 0] <= 0) or np.any(np.diff(points[:, 0]) <= 0):
                raise PlotError(f"{quantity} margin at {corner} in range {load_range}: loads must be "
                                "positive and rising, values finite")
            label = corner if quantity == "phase" and load_range == ranges[0] else None
            axis.semilogx(points[:, 0] * 1e12, points[:, 1], style, marker="o", ms=3,
                          color=COLORS[corner], lw=1, label=label)

    phase_axis.axhline(PHASE_LIMIT_DEG, color="gray", ls=":")
    phase_axis.set_ylabel("phase margin (deg)")
    phase_axis.legend(fontsize=7, loc="lower right")
    phase_axis.grid(alpha=0.3, which="both")
    gain_axis.axhline(GAIN_LIMIT_DB, color="gray", ls=":")
    gain_axis.set_ylabel("gain margin (dB)")
    gain_axis.set_xlabel("load (pF)")
    gain_axis.grid(alpha=0.3, which="both")
    figure.suptitle("Loop margins against the load, range 0 solid, range 1 dashed", fontsize=10)
    save(figure, target)


def load_label(load_range, load):
    text = f"{load * 1e9:g} nF" if load >= 1e-9 else f"{load * 1e12:g} pF"
    return f"range {load_range}, {text}"


def overshoot_against_step(curves, target):
    """Plots {(corner, range, load F): {(direction, size mV): overshoot %}} against the step size,
    rising steps left and falling ones right."""
    if not curves:
        raise PlotError("no overshoot to plot")
    loads = sorted({(load_range, load) for _, load_range, load in curves})
    if len(loads) > len(LOAD_STYLES):
        raise PlotError(f"{len(loads)} loads, the plot has line styles for {len(LOAD_STYLES)}")
    sizes = sorted({size for found in curves.values() for _, size in found})
    figure, axes = plt.subplots(1, 2, figsize=SIZE, sharey=True)
    top = OVERSHOOT_FLOOR_PCT
    for (corner, load_range, load), found in curves.items():
        if corner not in COLORS:
            raise PlotError(f"no colour for corner {corner}")
        style, marker = LOAD_STYLES[loads.index((load_range, load))]
        for axis, direction in zip(axes, ("up", "down")):
            if missing := [size for size in sizes if (direction, size) not in found]:
                raise PlotError(f"{corner}, {load_label(load_range, load)}: no {direction} step of "
                                f"{', '.join(str(size) for size in missing)} mV")
            points = np.array([found[(direction, size)] for size in sizes], dtype=float)
            if not np.all(np.isfinite(points)) or np.any(points < 0):
                raise PlotError(f"{corner}, {load_label(load_range, load)}: overshoot must be finite "
                                "and not negative")
            top = max(top, float(points.max()))
            axis.semilogy(sizes, np.maximum(points, OVERSHOOT_FLOOR_PCT), style, marker=marker, ms=4,
                          color=COLORS[corner], lw=1)

    for axis, title in zip(axes, ("rising steps", "falling steps")):
        axis.set_title(title, fontsize=9)
        axis.set_xticks(sizes)
        axis.set_xlabel("step (mV)")
        axis.grid(alpha=0.3, which="both")
    axes[0].set_ylim(OVERSHOOT_FLOOR_PCT / 2, top * 3)
    axes[0].set_ylabel("overshoot (% of the step)")
    handles = [Line2D([], [], color=COLORS[corner], lw=1, label=corner)
               for corner in COLORS if any(key[0] == corner for key in curves)]
    handles += [Line2D([], [], color="gray", ls=style, marker=marker, ms=4, lw=1, label=load_label(*load))
                for load, (style, marker) in zip(loads, LOAD_STYLES)]
    axes[1].legend(handles=handles, fontsize=7, loc="upper left", bbox_to_anchor=(1.02, 1))
    figure.suptitle("Overshoot against step size at the ends of the load ranges", fontsize=10)
    save(figure, target)


def code_walk(path, target):
    data = read_code_walk(path)
    step, code, offset = data[:, 0], data[:, 1], data[:, 2]
    figure, code_axis = plt.subplots(figsize=SIZE)
    code_axis.step(step, code, where="post", color="black", label="trim code")
    for index in range(len(step)):
        code_axis.annotate(f"{int(code[index]):06b}", (step[index], code[index]), fontsize=7,
                           textcoords="offset points", xytext=(2, 4))
    code_axis.set_ylim(0, 64)
    code_axis.set_xlabel("decision")
    code_axis.set_ylabel("trim code")
    code_axis.set_xticks(step)
    offset_axis = code_axis.twinx()
    offset_axis.plot(step, offset, "o", color="tab:blue", label="offset")
    offset_axis.axhline(0, color="tab:blue", lw=0.6, ls=":")
    offset_axis.set_ylabel("input offset (mV)", color="tab:blue")
    figure.suptitle("Successive-approximation search, one sample (model)", fontsize=10)
    save(figure, target)


def residuals(path, target):
    """Histogram of residual offsets; returns the sample count and the share within the limit in %."""
    data = read_residuals(path)
    share = 100 * float(np.mean(np.abs(data) <= OFFSET_LIMIT_MV))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.hist(data, bins=40, color="tab:gray")
    for edge in (-OFFSET_LIMIT_MV, OFFSET_LIMIT_MV):
        axis.axvline(edge, color="tab:red", ls=":")
    axis.set_xlabel("residual input offset after self-trim (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(data)} samples (model), {share:.1f}% within {OFFSET_LIMIT_MV} mV", fontsize=10)
    save(figure, target)
    return len(data), share
