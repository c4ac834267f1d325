import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from alcub import measure

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
EDGE = 50e-9
STEP = 0.02e-6


def write_table(path, columns):
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<15}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .8e}" for value in row) + "\n")
    return path


def input_wave(time, start, edges):
    """Input starting at start and moving to each (time, level) with a 50 ns edge."""
    vin = np.full_like(time, start)
    level = start
    for when, new in edges:
        ramp = np.clip((time - when) / EDGE, 0.0, 1.0)
        vin = vin + (new - level) * ramp
        level = new
    return vin


def exponential_response(time, start, edges, taus, offset=0.0, delay=0.0):
    """Output that follows each input edge from its mid-point plus delay with time constant tau."""
    vout = np.full_like(time, start + offset)
    level = start
    for (when, new), tau in zip(edges, taus):
        age = time - (when + EDGE / 2 + delay)
        vout = vout + (new - level) * np.where(age > 0, -np.expm1(-np.maximum(age, 0) / tau), 0.0)
        level = new
    return vout


def settle_file(tmp_path, vin, vout, time, name="settle.dat"):
    return write_table(tmp_path / name, {"time": time, "v(vin)": vin, "v(vout)": vout})


def run_settle(path):
    return measure.settle_figures(measure.read_table(str(path)))


def grid(end):
    return np.arange(0.0, end, STEP)


# known answers

def test_exponential_both_edges(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [2e-6, 3e-6], offset=2e-3, delay=0.5e-6)
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(0.5 + 2 * math.log(100), abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(0.5 + 3 * math.log(100), abs=0.05)
    assert figures["settle_us"] == figures["settle_fall_us"]


def test_offset_centres_the_band(tmp_path):
    # a 2 mV offset is one band wide: against VIN alone the output would never settle
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 1e-6], offset=-6e-3)
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_us"] == pytest.approx(math.log(100), abs=0.05)


def test_slewed_ramp_then_exponential(tmp_path):
    time = grid(500e-6)
    slew = 0.05e6
    tail = 0.03
    tau = 2e-6
    ramp_time = (0.3 - tail) / slew
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = np.full_like(time, 0.6)
    for (when, level), sign in zip(edges, (1, -1)):
        age = time - (when + EDGE / 2)
        ramp = sign * slew * np.clip(age, 0, ramp_time)
        settling = sign * tail * np.where(age > ramp_time, -np.expm1(-np.maximum(age - ramp_time, 0) / tau), 0)
        vout = vout + ramp + settling
    expected = (ramp_time + tau * math.log(tail / 0.003)) * 1e6
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(expected, abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(expected, abs=0.05)


def slow_tail_response(time, edges):
    """Output with a 1 us main pole and a 9 mV tail of 160 us after each edge, from 0.6 V."""
    vout = np.full_like(time, 0.6)
    level = 0.6
    for when, new in edges:
        size = new - level
        age = np.maximum(time - (when + EDGE / 2), 0)
        active = time > when + EDGE / 2
        vout = vout + np.where(active, size - (size - 0.009 * np.sign(size)) * np.exp(-age / 1e-6)
                               - 0.009 * np.sign(size) * np.exp(-age / 160e-6), 0)
        level = new
    return vout


def test_slow_tail_reads_true_time(tmp_path):
    # fast main pole plus a 9 mV tail at 160 us: true settling is 160 ln 3 = 176 us
    time = np.arange(0.0, 1000e-6, 0.1e-6)
    edges = [(50e-6, 0.9), (500e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = slow_tail_response(time, edges)
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(160 * math.log(3), rel=0.02)

    # the fall starts 0.5 mV short of its level, so it reads a little longer still
    assert figures["settle_us"] > 170


def test_slow_tail_in_short_window_gives_no_figure(tmp_path):
    time = np.arange(0.0, 400e-6, 0.1e-6)
    edges = [(50e-6, 0.9), (200e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = slow_tail_response(time, edges)
    with pytest.raises(measure.MeasureError, match="outside the band"):
        run_settle(settle_file(tmp_path, vin, vout, time))


@pytest.mark.parametrize("taus, worst", [((1e-6, 4e-6), "fall"), ((4e-6, 1e-6), "rise")])
def test_worst_edge_is_picked(tmp_path, taus, worst):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, taus)
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_us"] == pytest.approx(max(taus) * 1e6 * math.log(100), abs=0.05)
    assert figures["settle_us"] == figures[f"settle_{worst}_us"]
    other = "rise" if worst == "fall" else "fall"
    assert figures[f"settle_{other}_us"] == pytest.approx(min(taus) * 1e6 * math.log(100), abs=0.05)


def test_fall_first_then_rise(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.6), (300e-6, 0.9)]
    vin = input_wave(time, 0.9, edges)
    vout = exponential_response(time, 0.9, edges, [3e-6, 1e-6])
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_fall_us"] == pytest.approx(3 * math.log(100), abs=0.05)
    assert figures["settle_rise_us"] == pytest.approx(math.log(100), abs=0.05)


def test_several_steps_take_the_worst_of_each_direction(tmp_path):
    time = grid(900e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6), (500e-6, 0.9), (700e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 1e-6, 3e-6, 2e-6])
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(3 * math.log(100), abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(2 * math.log(100), abs=0.05)


def test_smaller_steps_are_ignored(tmp_path):
    time = grid(700e-6)
    edges = [(100e-6, 0.6), (300e-6, 0.9), (500e-6, 0.6)]
    vin = input_wave(time, 0.75, edges)
    vout = exponential_response(time, 0.75, edges, [10e-6, 1e-6, 2e-6])
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(math.log(100), abs=0.05)
    assert figures["settle_fall_us"] == pytest.approx(2 * math.log(100), abs=0.05)


def rows_with_fine_edges(end, edges, row=1e-6):
    """1 us rows as ngspice writes them between breakpoints, 10 ns rows across each input edge."""
    coarse = np.arange(0.0, end, row)
    fine = [np.arange(when - 0.1e-6, when + 0.2e-6, 0.01e-6) for when, _ in edges]
    return np.unique(np.round(np.concatenate([coarse, *fine]), 12))


def test_exit_between_coarse_rows_on_the_log_of_the_error(tmp_path):
    # the exit falls half way between 1 us rows, where a linear error reads 0.12 us late
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    time = rows_with_fine_edges(500e-6, edges)
    delay = 105.5e-6 - 100.025e-6 - 1e-6 * math.log(100)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 1e-6], delay=delay)
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(5.475, abs=0.01)
    assert figures["settle_fall_us"] == pytest.approx(5.475, abs=0.01)


@pytest.mark.parametrize("outside, inside, fraction", [
    (6e-3, 1.5e-3, 0.5), (-6e-3, -1.5e-3, 0.5),
    (4e-3, -2e-3, 1 / 6), (-4e-3, 2e-3, 1 / 6),
    (3.3e-3, 0.0, 1 / 11),
])
def test_band_exit_fraction(outside, inside, fraction):
    # same sign: log of the magnitude; through zero: the signed error, linear
    assert measure.band_exit(outside, inside, 3e-3) == pytest.approx(fraction, rel=1e-9)


def slow_exponential(taus):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    return time, vin, exponential_response(time, 0.6, edges, taus)


def test_dwell_long_enough_gives_the_figure(tmp_path):
    # 38 us x ln 100 = 175.0 us, 25 us before the window ends
    time, vin, vout = slow_exponential([38e-6, 1e-6])
    figures = run_settle(settle_file(tmp_path, vin, vout, time))
    assert figures["settle_rise_us"] == pytest.approx(38 * math.log(100), abs=0.05)
    assert figures["settle_us"] == figures["settle_rise_us"]


@pytest.mark.parametrize("taus", [(40e-6, 1e-6), (1e-6, 40e-6)])
def test_dwell_too_short_gives_no_figure(tmp_path, taus):
    # 40 us x ln 100 = 184.2 us ends inside the band, but only 16 us before the window ends
    time, vin, vout = slow_exponential(taus)
    with pytest.raises(measure.MeasureError, match="does not stay"):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_ringing_that_never_stays_in_the_band(tmp_path):
    # a 1 MHz ring 1.3 band wide that sits inside the band on the last rows of each window
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 1e-6])
    for when, _ in edges:
        age = time - (when + EDGE / 2)
        vout = vout + np.where(age > 0, 3.9e-3 * np.sin(2 * math.pi * 1e6 * age), 0.0)
    with pytest.raises(measure.MeasureError, match="does not stay"):
        run_settle(settle_file(tmp_path, vin, vout, time))


# no figure

def test_stuck_output(tmp_path):
    time = grid(500e-6)
    vin = input_wave(time, 0.6, [(100e-6, 0.9), (300e-6, 0.6)])
    vout = np.full_like(time, 0.6)
    with pytest.raises(measure.MeasureError, match="half the step"):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_clipped_step(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = np.minimum(exponential_response(time, 0.6, edges, [1e-6, 1e-6]), 0.85)
    with pytest.raises(measure.MeasureError, match="outside the band"):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_output_moving_against_the_input(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = 1.5 - exponential_response(time, 0.6, edges, [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_one_direction_only(tmp_path):
    time = grid(300e-6)
    edges = [(100e-6, 0.9)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6])
    with pytest.raises(measure.MeasureError, match="need both"):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_window_shorter_than_twice_the_limit(tmp_path):
    time = grid(400e-6)
    edges = [(100e-6, 0.9), (170e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 1e-6])
    with pytest.raises(measure.MeasureError, match="shorter than"):
        run_settle(settle_file(tmp_path, vin, vout, time))


def test_missing_file(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(str(tmp_path / "absent.dat"))


def test_missing_column(tmp_path):
    time = grid(500e-6)
    vin = input_wave(time, 0.6, [(100e-6, 0.9), (300e-6, 0.6)])
    path = write_table(tmp_path / "settle.dat", {"time": time, "v(vin)": vin})
    with pytest.raises(measure.MeasureError, match="no column vout"):
        run_settle(path)


def test_garbled_case_file():
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        measure.read_table(str(CASES / "garbled.dat"))


@pytest.mark.parametrize("name, reason", [
    ("truncated_number.dat", "truncated number"),
    ("cut_exponent.dat", "non-numeric"),
    ("unterminated.dat", "truncated"),
])
def test_truncated_case_files(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.read_table(str(CASES / name))


@pytest.mark.parametrize("field", ["nan", "inf", "6e-01", "6.0", "0x1p-3", "6.00000000e-01x"])
def test_numbers_not_in_wrdata_form(tmp_path, field):
    lines = (CASES / "garbled.dat").read_text().splitlines()[:15]
    lines[5] = f"  5.00000000e-06   6.00000000e-01   {field}"
    path = tmp_path / "settle.dat"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="non-numeric"):
        measure.read_table(str(path))


def test_empty_file(tmp_path):
    path = tmp_path / "settle.dat"
    path.write_text("")
    with pytest.raises(measure.MeasureError, match="empty"):
        measure.read_table(str(path))


def test_short_row_case_file():
    with pytest.raises(measure.MeasureError, match="fields"):
        measure.read_table(str(CASES / "short_row.dat"))


def test_repeated_breakpoint_rows(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 2e-6])
    repeat = np.sort(np.concatenate([np.arange(time.size), np.searchsorted(time, [100e-6, 300e-6])]))
    figures = run_settle(settle_file(tmp_path, vin[repeat], vout[repeat], time[repeat]))
    assert figures["settle_fall_us"] == pytest.approx(2 * math.log(100), abs=0.05)


def test_time_going_backwards(tmp_path):
    time = grid(500e-6)
    time[1000] = time[900]
    vin = input_wave(time, 0.6, [(100e-6, 0.9), (300e-6, 0.6)])
    with pytest.raises(measure.MeasureError, match="backwards"):
        run_settle(settle_file(tmp_path, vin, vin, time))


def test_too_few_points(tmp_path):
    time = np.linspace(0, 1e-3, 5)
    path = write_table(tmp_path / "settle.dat", {"time": time, "vin": time, "vout": time})
    with pytest.raises(measure.MeasureError, match="too few"):
        measure.read_table(str(path))


def test_command_line_failure_prints_no_figure(tmp_path):
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "settle", str(CASES / "garbled.dat")],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measure:" in result.stderr


def test_command_line_prints_figures(tmp_path):
    time = grid(500e-6)
    edges = [(100e-6, 0.9), (300e-6, 0.6)]
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6, 2e-6])
    path = settle_file(tmp_path, vin, vout, time)
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "settle", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"settle_rise_us", "settle_fall_us", "settle_us"}
    assert float(lines["settle_us"]) == pytest.approx(2 * math.log(100), abs=0.05)


# step sweep

SWEEP_ROW = 0.05e-6
SWEEP_WINDOW = 82e-6
SWEEP_START = 20e-6
# levels after each edge, as benches/step_sweep.sp: pulses about 0.6 V, the move, pulses about 0.9 V
SWEEP_LEVELS = [0.63, 0.6, 0.7, 0.6, 0.8, 0.6, 0.9, 0.87, 0.9, 0.8, 0.9, 0.7, 0.9]
SWEEP_LABELS = ["up30_low", "down30_low", "up100_low", "down100_low", "up200_low", "down200_low", None,
                "down30_high", "up30_high", "down100_high", "up100_high", "down200_high", "up200_high"]


def sweep_edges(levels=SWEEP_LEVELS, window=SWEEP_WINDOW):
    return [(SWEEP_START + index * window, level) for index, level in enumerate(levels)]


def sweep_time(edges, window=SWEEP_WINDOW):
    return np.arange(0.0, edges[-1][0] + window + SWEEP_ROW / 2, SWEEP_ROW)


def tau_by_label(labels, taus):
    return [taus.get(label, 0.5e-6) for label in labels]


def run_sweep(tmp_path, time, vin, vout):
    return measure.sweep_figures(measure.read_table(str(settle_file(tmp_path, vin, vout, time, "step_sweep.dat"))))


def test_sweep_exponential_tail_per_edge(tmp_path):
    # each edge its own time constant, 0.5 us on the move, and 1 mV of offset
    taus = {label: (0.6 + 0.3 * index) * 1e-6 for index, label in enumerate(filter(None, SWEEP_LABELS))}
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, tau_by_label(SWEEP_LABELS, taus), offset=1e-3, delay=0.3e-6)
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert problems == []
    for label, tau in taus.items():
        assert figures[f"settle_{label}_us"] == pytest.approx(0.3 + tau * 1e6 * math.log(100), abs=0.05)
        assert abs(figures[label]) < 0.01
    assert figures["step_settle_us"] == pytest.approx(0.3 + 3.9 * math.log(100), abs=0.05)
    assert figures["step_settle_us"] == figures["settle_up200_high_us"]
    assert figures["overshoot_pct"] < 0.01


def ring_after(time, edge, size, ratio, tau, frequency):
    """ratio x size x exp(-t / tau) sin(2 pi f t) from the middle of an edge."""
    age = time - (edge + EDGE / 2)
    return np.where(age > 0, ratio * size * np.exp(-np.maximum(age, 0) / tau) * np.sin(2 * np.pi * frequency * age), 0.0)


def test_sweep_step_that_rings_and_settles_late(tmp_path):
    # up100_high rings at 50 kHz with an 18 us envelope and 20% of the step: its overshoot and
    # its last exit from the band are found on the formula at 1 ns
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [0.2e-6] * len(edges))
    index = SWEEP_LABELS.index("up100_high")
    edge = edges[index][0]
    vout = vout + ring_after(time, edge, 0.1, 0.2, 18e-6, 50e3)

    fine = np.arange(0.0, SWEEP_WINDOW, 1e-9)
    main = 0.1 * -np.expm1(-fine / 0.2e-6)
    wave = main + 0.2 * 0.1 * np.exp(-fine / 18e-6) * np.sin(2 * np.pi * 50e3 * fine)
    end = wave[-1]
    expected_overshoot = 100 * (wave.max() - end) / end
    outside = np.nonzero(np.abs(wave - 0.1) > 1e-3)[0]
    expected_settle = fine[outside[-1]] * 1e6
    assert 40 < expected_settle < 60 and 10 < expected_overshoot < 20

    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert problems == []
    assert figures["up100_high"] == pytest.approx(expected_overshoot, abs=0.05)
    assert figures["overshoot_pct"] == figures["up100_high"]
    assert figures["settle_up100_high_us"] == pytest.approx(expected_settle, abs=0.1)
    assert figures["step_settle_us"] == figures["settle_up100_high_us"]
    assert figures["settle_up100_low_us"] == pytest.approx(0.2 * math.log(100), abs=0.05)


def test_sweep_overshoot_is_a_share_of_the_step(tmp_path):
    # the same ring on a 30 mV and a 200 mV step reads the same share; on the fall the output
    # dips below its final value
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [0.2e-6] * len(edges))
    for label, size in (("up30_low", 0.03), ("down200_high", -0.2)):
        vout = vout + ring_after(time, edges[SWEEP_LABELS.index(label)][0], size, 0.1, 3e-6, 200e3)
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert problems == []
    assert figures["up30_low"] == pytest.approx(figures["down200_high"], abs=0.02)
    fine = np.arange(0.0, 10e-6, 1e-9)
    wave = -np.expm1(-fine / 0.2e-6) + 0.1 * np.exp(-fine / 3e-6) * np.sin(2 * np.pi * 200e3 * fine)
    expected = 100 * (wave.max() - 1)
    assert 6 < expected < 7
    assert figures["up30_low"] == pytest.approx(expected, abs=0.05)
    assert figures["up100_low"] < 0.01


def test_sweep_edges_in_another_order(tmp_path):
    # from 0.9 V: the pulses about 0.9 V first, then the move down and the pulses about 0.6 V,
    # each pulse starting with its other edge; the labels follow direction and level
    levels = [0.8, 0.9, 0.87, 0.9, 0.7, 0.9, 0.6, 0.7, 0.6, 0.63, 0.6, 0.8, 0.6]
    labels = ["down100_high", "up100_high", "down30_high", "up30_high", "down200_high", "up200_high", None,
              "up100_low", "down100_low", "up30_low", "down30_low", "up200_low", "down200_low"]
    taus = {label: (0.6 + 0.3 * index) * 1e-6 for index, label in enumerate(filter(None, labels))}
    edges = sweep_edges(levels)
    time = sweep_time(edges)
    vin = input_wave(time, 0.9, edges)
    vout = exponential_response(time, 0.9, edges, tau_by_label(labels, taus))
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert problems == []
    for label, tau in taus.items():
        assert figures[f"settle_{label}_us"] == pytest.approx(tau * 1e6 * math.log(100), abs=0.05)
    assert figures["step_settle_us"] == pytest.approx(3.9 * math.log(100), abs=0.05)


def test_sweep_output_against_the_input(tmp_path):
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = 1.5 - exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    with pytest.raises(measure.MeasureError, match="not with the input"):
        run_sweep(tmp_path, time, vin, vout)


def test_sweep_step_that_never_settles(tmp_path):
    # after up100_low the output creeps on by 2 mV, twice the band, and keeps that offset: that
    # step gives no settling time and the sweep no step_settle_us, while every overshoot stands
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    vout = vout + np.clip((time - edges[2][0] - 10e-6) / 40e-6, 0, 1) * 2e-3
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert len(problems) == 1 and problems[0].startswith("up100_low:") and "outside the band" in problems[0]
    assert "step_settle_us" not in figures and "settle_up100_low_us" not in figures
    assert figures["settle_down100_low_us"] == pytest.approx(math.log(100), abs=0.05)
    assert set(figures) == {*filter(None, SWEEP_LABELS), "overshoot_pct",
                            *(f"settle_{label}_us" for label in SWEEP_LABELS if label and label != "up100_low")}
    assert figures["overshoot_pct"] < 0.01


def test_sweep_ring_that_never_dies(tmp_path):
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    index = SWEEP_LABELS.index("down200_high")
    age = time - (edges[index][0] + EDGE / 2)
    vout = vout + np.where((age > 0) & (time < edges[index + 1][0]), 3e-3 * np.sin(2 * np.pi * 1e6 * age), 0.0)
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert [problem.split(":")[0] for problem in problems] == ["down200_high"]
    assert "step_settle_us" not in figures


def test_sweep_windows_of_30_us_give_no_settling_time(tmp_path):
    # the bench's former edge every 30 us is shorter than twice the 40 us limit
    edges = sweep_edges(window=30e-6)
    time = sweep_time(edges, window=30e-6)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    figures, problems = run_sweep(tmp_path, time, vin, vout)
    assert len(problems) == 12 and all("shorter than 80 us" in problem for problem in problems)
    assert "step_settle_us" not in figures
    assert figures["overshoot_pct"] < 0.01


def test_sweep_missing_pulse(tmp_path):
    # the 100 mV pulse about 0.9 V left out
    levels = SWEEP_LEVELS[:9] + SWEEP_LEVELS[11:]
    edges = sweep_edges(levels)
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    with pytest.raises(measure.MeasureError, match="found 10 of the 12 steps of the sweep, not up100_high, down100_high"):
        run_sweep(tmp_path, time, vin, vout)


def test_sweep_missing_input_column(tmp_path):
    edges = sweep_edges()
    time = sweep_time(edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    path = write_table(tmp_path / "step_sweep.dat", {"time": time, "v(vout)": vout})
    with pytest.raises(measure.MeasureError, match="no column vin"):
        measure.sweep_figures(measure.read_table(str(path)))


@pytest.mark.parametrize("case", ["absent.dat", "garbled.dat", "unterminated.dat"])
def test_sweep_command_fails_without_a_figure(tmp_path, case):
    path = CASES / case if case != "absent.dat" else tmp_path / case
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "sweep", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measure:" in result.stderr


@pytest.mark.parametrize("settles", [True, False])
def test_sweep_command_prints_the_figures(tmp_path, settles):
    edges = sweep_edges()
    time = sweep_time(edges)
    vin = input_wave(time, 0.6, edges)
    vout = exponential_response(time, 0.6, edges, [1e-6] * len(edges))
    if not settles:
        vout = vout + np.where(time > edges[-1][0] + 10e-6, 2e-3, 0.0)
    path = settle_file(tmp_path, vin, vout, time, "step_sweep.dat")
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "sweep", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    labels = [label for label in SWEEP_LABELS if label]
    assert set(labels) | {"overshoot_pct"} <= set(lines)
    if settles:
        assert float(lines["step_settle_us"]) == pytest.approx(math.log(100), abs=0.05)
        assert len(lines) == 2 * len(labels) + 2
        assert result.stderr == ""
    else:
        assert "step_settle_us" not in lines and "settle_up200_high_us" not in lines
        assert "measure: no settling time: up200_high:" in result.stderr


# whole-circuit sequence

PERIOD = 500e-6
CLOCK_START = 50e-6
RELEASE = 675e-6
VDD = 1.2
# two synchroniser edges and the wait edge come before the first decision
FIRST_DECISION = CLOCK_START + 4 * PERIOD
STEPS = [(5600e-6, 0.6), (5750e-6, 0.9), (5900e-6, 0.6)]


def top_columns(first_code=32, cal_after_done=False, offset_raw=-7e-3, offset=0.2e-3, final_code=44,
                kick=False, lag=0.0, first_decision=FIRST_DECISION, reset_offset=None, hold_delay=PERIOD / 2,
                held_level=0.3, held_after=20e-6):
    """A top run as the bench writes it: reset, synchroniser, six decisions with VOUT held, DONE,
    HOLD's fall half a period later, then the steps."""
    time = np.arange(0.0, 6050e-6, 0.1e-6)
    phase = np.mod(time - CLOCK_START, PERIOD)
    clock = np.where((time >= CLOCK_START) & (phase < PERIOD / 2), VDD, 0.0)
    reset = np.where(time > RELEASE, VDD, 0.0)

    done_time = first_decision + 6 * PERIOD
    codes = np.zeros_like(time, dtype=int)
    codes[time >= CLOCK_START] = 32
    codes[time >= first_decision] = first_code
    path = [48, 40, 44, 46, 45, final_code]
    for index, code in enumerate(path):
        codes[time >= first_decision + (index + 1) * PERIOD] = code
    cal = np.where((time >= CLOCK_START) & (time < done_time), VDD, 0.0)
    if cal_after_done:
        cal = np.where(time >= CLOCK_START, VDD, 0.0)
    done = np.where(time >= done_time, VDD, 0.0)

    hold_time = done_time + hold_delay
    hold = np.where((time >= CLOCK_START) & (time < hold_time), VDD, 0.0)

    vin = input_wave(time, 0.75, STEPS)
    outa = exponential_response(time, 0.75, STEPS, [1e-6, 1.5e-6, 2e-6], offset=offset, delay=lag)
    vcm = np.full_like(time, 0.75)
    during_cal = (time >= CLOCK_START) & (time < done_time)
    outa = np.where(during_cal, 0.75 + offset_raw, outa)
    if reset_offset is not None:
        # a different output level while the synchroniser runs, before the first decision
        outa = np.where((time >= CLOCK_START) & (time < first_decision), 0.75 + reset_offset, outa)
    if kick:
        # output railed in the last phase B, and the input switch kicks VIN as DONE rises
        outa = np.where((time > done_time - 10e-6) & (time < done_time + 5e-6), 0.956, outa)
        vin = np.where((time > done_time) & (time < done_time + 0.5e-6), vin + 0.012, vin)
    # VOUT keeps its held level until HOLD falls, then follows OUTA
    vout = np.where((time >= CLOCK_START) & (time < hold_time + held_after), held_level, outa)

    columns = {"time": time, "vdd": np.full_like(time, VDD), "vin": vin, "vout": vout, "outa": outa,
               "vcm": vcm, "clk": clock, "rst_n": reset, "cal": cal, "done": done, "hold": hold}
    for bit in range(5, -1, -1):
        columns[f"t{bit}"] = np.where((codes >> bit) & 1, VDD, 0.0)
    return columns


def run_top(tmp_path, capsys, **options):
    path = write_table(tmp_path / "top.dat", top_columns(**options))
    status = measure.main(["measure", "top", str(path)])
    output = capsys.readouterr().out
    return status, dict(line.split(" = ") for line in output.splitlines())


def test_top_good_sequence(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys)
    assert status == 0
    assert int(figures["code"]) == 44
    assert float(figures["offset_raw_mv"]) == pytest.approx(-7.0, abs=0.01)
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=0.01)
    assert float(figures["settle_rise_us"]) == pytest.approx(1.5 * math.log(100), abs=0.05)
    assert float(figures["settle_fall_us"]) == pytest.approx(2 * math.log(100), abs=0.05)
    assert float(figures["settle_us"]) == pytest.approx(2 * math.log(100), abs=0.05)


def test_top_offset_sign(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, offset_raw=4e-3, offset=-0.3e-3)
    assert status == 0
    assert float(figures["offset_raw_mv"]) == pytest.approx(4.0, abs=0.01)
    assert float(figures["offset_mv"]) == pytest.approx(0.3, abs=0.01)


def test_top_first_decision_not_at_mid_code(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, first_code=0)
    assert status != 0
    assert figures == {}


def test_top_done_with_cal_high(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, cal_after_done=True)
    assert status != 0
    assert figures == {}


def test_top_kick_at_done_does_not_cut_the_flat_stretch(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, kick=True)
    assert status == 0
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=0.01)


def test_top_flat_stretch_ends_before_a_lagging_output(tmp_path, capsys):
    columns = top_columns(lag=0.3e-6)
    time = columns["time"]
    ramp = (time >= 5600e-6) & (time < 5601e-6)
    columns["vin"] = np.where(ramp, 0.75 - 0.15 * (time - 5600e-6) / 1e-6, columns["vin"])
    path = write_table(tmp_path / "top.dat", columns)
    status = measure.main(["measure", "top", str(path)])
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert status == 0
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=0.01)


def test_top_raw_offset_from_the_first_decision_not_the_synchroniser(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, offset_raw=-7e-3, reset_offset=3e-3)
    assert status == 0
    assert float(figures["offset_raw_mv"]) == pytest.approx(-7.0, abs=0.01)


def test_top_first_decision_found_from_done(tmp_path, capsys):
    # one edge earlier than the bench gives: the search still starts six edges before DONE
    status, figures = run_top(tmp_path, capsys, first_decision=FIRST_DECISION - PERIOD)
    assert status == 0
    assert int(figures["code"]) == 44
    assert float(figures["offset_raw_mv"]) == pytest.approx(-7.0, abs=0.01)


def test_top_too_few_edges_before_done(tmp_path, capsys):
    # DONE two edges after the release leaves no room for six decisions
    columns = top_columns()
    time = columns["time"]
    columns["done"] = np.where(time >= CLOCK_START + 2 * PERIOD, VDD, 0.0)
    path = write_table(tmp_path / "top.dat", columns)
    status = measure.main(["measure", "top", str(path)])
    output = capsys.readouterr()
    assert status != 0
    assert output.out == ""
    assert "fewer than" in output.err


def test_top_first_decision_at_wrong_code_after_the_synchroniser(tmp_path, capsys):
    # code 100000 during the synchroniser's edges does not hide a search that starts elsewhere
    status, figures = run_top(tmp_path, capsys, first_code=16)
    assert status != 0
    assert figures == {}


def test_top_raw_offset_from_the_amplifier_output_not_the_held_pin(tmp_path, capsys):
    status, figures = run_top(tmp_path, capsys, offset_raw=5e-3, held_level=0.74)
    assert status == 0
    assert float(figures["offset_raw_mv"]) == pytest.approx(5.0, abs=0.01)


def test_top_offset_read_after_hold_falls(tmp_path, capsys):
    # VOUT sits at its held level until 100 us after HOLD falls, which a stretch that began at
    # DONE would take in
    status, figures = run_top(tmp_path, capsys, offset=0.2e-3, held_after=100e-6)
    assert status == 0
    assert float(figures["offset_mv"]) == pytest.approx(0.2, abs=0.01)


@pytest.mark.parametrize("hold_delay, message", [
    (0.0, "not at the falling clock edge"),
    (PERIOD, "not at the falling clock edge"),
    (None, "HOLD never falls"),
])
def test_top_hold_not_half_a_period_after_done(tmp_path, capsys, hold_delay, message):
    columns = top_columns(hold_delay=hold_delay if hold_delay is not None else 1.0)
    path = write_table(tmp_path / "top.dat", columns)
    status = measure.main(["measure", "top", str(path)])
    output = capsys.readouterr()
    assert status != 0
    assert output.out == ""
    assert message in output.err


def test_top_hold_low_during_the_search(tmp_path, capsys):
    columns = top_columns()
    time = columns["time"]
    columns["hold"] = np.where((time > FIRST_DECISION + 2 * PERIOD) & (time < FIRST_DECISION + 3 * PERIOD),
                               0.0, columns["hold"])
    path = write_table(tmp_path / "top.dat", columns)
    status = measure.main(["measure", "top", str(path)])
    output = capsys.readouterr()
    assert status != 0
    assert "HOLD low during the search" in output.err


def test_top_without_hold_column(tmp_path, capsys):
    columns = top_columns()
    del columns["hold"]
    path = write_table(tmp_path / "top.dat", columns)
    status = measure.main(["measure", "top", str(path)])
    output = capsys.readouterr()
    assert status != 0
    assert "no column hold" in output.err


# loop margins

DENSE = 10 ** (np.arange(0, 1801) / 200 - 1)
COARSE = 10 ** (np.arange(0, 181) / 20 - 1)


def loop_file(tmp_path, frequency, gain, name="loop.dat"):
    return write_table(tmp_path / name, {"frequency": frequency, "loop_real": gain.real, "loop_imag": gain.imag})


def run_loop(path):
    return measure.loop_figures(measure.read_table(str(path), scale="frequency"))


def run_margins(path):
    """The margins alone, without the check that the loop is a physical one to judge."""
    return measure.loop_margins(*measure.loop_gain(measure.read_table(str(path), scale="frequency")))


def poles(frequency, gain, *corners):
    for corner in corners:
        gain = gain / (1 + 1j * frequency / corner)
    return gain


def resonance(frequency, centre, quality):
    ratio = frequency / centre
    return 1 / (1 - ratio ** 2 + 1j * ratio / quality)


def from_polar(frequency, level_db, phase_deg):
    return 10 ** (level_db / 20) * np.exp(1j * np.radians(phase_deg))


def fine_margins(loop):
    """Phase and gain margins of loop(frequency) from a solve on 200,000 points a decade."""
    frequency = np.logspace(-1, 8, 1_800_001)
    gain = loop(frequency)
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    unity = np.nonzero(np.diff(np.sign(level)))[0]
    beyond = np.nonzero(np.diff(np.sign(np.mod(phase + 180, 360) - 180)) > 0)[0]
    margins = [measure.margin_deg(phase[index]) for index in unity]
    gains = [-level[index] for index in beyond if abs(np.mod(phase[index], 360) - 180) < 10]
    return margins, gains


def test_margin_folds_any_wrap_of_the_phase():
    # the same phase as atan2 gives it and as a continuous phase gives it
    assert measure.margin_deg(-100.0) == pytest.approx(80.0)
    assert measure.margin_deg(260.0) == pytest.approx(80.0)
    assert measure.margin_deg(-260.0) == pytest.approx(-80.0)
    assert measure.margin_deg(100.0) == pytest.approx(-80.0)
    assert measure.margin_deg(-190.0) == pytest.approx(-10.0)
    assert measure.margin_deg(170.0) == pytest.approx(-10.0)
    assert measure.margin_deg(-550.0) == pytest.approx(-10.0)
    assert measure.margin_deg(0.0) == pytest.approx(180.0)


def test_one_pole_loop(tmp_path):
    gain = poles(DENSE, 1000.0, 10.0)
    figures, note = run_loop(loop_file(tmp_path, DENSE, gain))
    unity = 10 * math.sqrt(1000 ** 2 - 1)
    assert figures["pm_deg"] == pytest.approx(180 - math.degrees(math.atan(unity / 10)), abs=0.05)
    # no crossing of the negative real axis: -|L| at 100 MHz, 1000 / 1e7
    assert figures["gm_db"] == pytest.approx(80.0, abs=0.01)
    assert "lower bound" in note


def test_two_pole_loop(tmp_path):
    first, second = 10.0, 1e4
    gain = poles(DENSE, 1000.0, first, second)
    figures, note = run_loop(loop_file(tmp_path, DENSE, gain))

    # |L| = 1: (1 + u / p1^2)(1 + u / p2^2) = 1e6 with u = f^2
    a, b, c = 1 / (first * second) ** 2, 1 / first ** 2 + 1 / second ** 2, 1 - 1000 ** 2
    unity = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    assert margin == pytest.approx(51.9, abs=0.1)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.05)
    top = 1000 / math.hypot(1, 1e8 / first) / math.hypot(1, 1e8 / second)
    assert figures["gm_db"] == pytest.approx(-20 * math.log10(top), abs=0.01)
    assert note is not None


def test_three_pole_loop_crosses_the_axis(tmp_path):
    # three poles at 1 kHz meet -180 deg at sqrt(3) kHz, where |L| = 4 / 8
    gain = poles(DENSE, 4.0, 1e3, 1e3, 1e3)
    figures, note = run_loop(loop_file(tmp_path, DENSE, gain))
    assert figures["gm_db"] == pytest.approx(20 * math.log10(2), abs=0.02)
    ratio = math.sqrt(4 ** (2 / 3) - 1)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(ratio)), abs=0.05)
    assert note is None


def resonant_loop(gain, quality):
    return lambda frequency: poles(frequency, gain, 1.0) * resonance(frequency, 4.2e6, quality)


def test_narrow_resonance_between_coarse_points(tmp_path):
    loop = resonant_loop(1e5, 30)
    # on 20 points a decade the phase leaps from about -110 to -255 deg across the resonance
    coarse = np.degrees(np.unwrap(np.angle(loop(COARSE))))
    index = np.searchsorted(COARSE, 4.2e6)
    assert coarse[index - 1] > -120 and coarse[index] < -240
    margins, gains = fine_margins(loop)
    assert len(gains) == 1 and gains[0] == pytest.approx(2.9, abs=0.1)

    figures, note = run_loop(loop_file(tmp_path, DENSE, loop(DENSE)))
    assert note is None
    assert figures["gm_db"] == pytest.approx(gains[0], abs=0.02)
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)


def test_resonance_above_0_db_reads_the_wrapped_crossing(tmp_path):
    # the resonance lifts |L| above 0 dB: it falls back through 0 dB at about -237 deg, which
    # atan2 gives as +123 deg, and both must read about -57 deg
    loop = resonant_loop(2e5, 40)
    margins, gains = fine_margins(loop)
    assert len(margins) == 3 and min(margins) == pytest.approx(-56.9, abs=0.1)
    assert gains[0] == pytest.approx(-5.6, abs=0.1)
    figures, note = run_loop(loop_file(tmp_path, DENSE, loop(DENSE)))
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)
    assert figures["gm_db"] == pytest.approx(gains[0], abs=0.02)


@pytest.mark.parametrize("first, second", [(80.0, 35.0), (35.0, 80.0)])
def test_worst_of_two_unity_crossings(tmp_path, first, second):
    # |L| falls through 0 dB at 3.2 Hz, rises at 3.2 kHz and falls again at 3.2 MHz, where the
    # phase leaves the margins first, their mean and second. Level and phase are drawn by hand,
    # so they break Bode's gain-phase relation and the whole reader refuses the loop: only the
    # margins are judged here.
    x = np.log10(DENSE)
    level = 30 * np.cos(np.pi * (x + 1) / 3)
    phase = np.interp(x, [-1, -0.5, 0.5, 6.5], [0, 0, first - 180, second - 180])
    path = loop_file(tmp_path, DENSE, from_polar(DENSE, level, phase))
    figures, _ = run_margins(path)
    assert figures["pm_deg"] == pytest.approx(min(first, second), abs=0.01)
    with pytest.raises(measure.MeasureError, match="minimum phase"):
        run_loop(path)


@pytest.mark.parametrize("first, second", [(-15.0, -27.0), (-27.0, -12.0)])
def test_worst_of_two_axis_crossings(tmp_path, first, second):
    # the phase dips to -190 deg about 10 kHz and crosses -180 deg twice
    x = np.log10(DENSE)
    width = 0.5 * math.sqrt(math.log(9 / 8))
    phase = np.interp(x, [-1, 1], [0, -100]) - 90 * np.exp(-((x - 4) / 0.5) ** 2)
    line = lambda at: first + (second - first) * (at - (4 - width)) / (2 * width)
    level = np.interp(x, [-1, 2, 3, 5, 8], [40, -5, line(3), line(5), line(5) - 20])
    # drawn by hand, as above: the margins alone
    figures, note = run_margins(loop_file(tmp_path, DENSE, from_polar(DENSE, level, phase)))
    assert note is None
    assert figures["gm_db"] == pytest.approx(-max(first, second), abs=0.01)


def test_loop_that_never_reaches_0_db(tmp_path):
    gain = poles(DENSE, 0.5, 10.0)
    with pytest.raises(measure.MeasureError, match="open"):
        run_loop(loop_file(tmp_path, DENSE, gain))


def test_loop_with_its_sign_swapped(tmp_path):
    gain = -poles(DENSE, 1000.0, 10.0)
    with pytest.raises(measure.MeasureError, match="inverted"):
        run_loop(loop_file(tmp_path, DENSE, gain))


def right_half_plane_pair(frequency, centre, quality):
    ratio = frequency / centre
    return 1 / (1 - ratio ** 2 - 1j * ratio / quality)


@pytest.mark.parametrize("quality", [5.0, 50.0])
def test_inner_loop_with_right_half_plane_poles(tmp_path, quality):
    # the mirror image of resonant_loop's pair: same |L|, the phase turns up through the peak
    gain = poles(DENSE, 2e4, 1.0) * right_half_plane_pair(DENSE, 4.2e6, quality)
    with pytest.raises(measure.MeasureError, match="inner loop is unstable"):
        run_loop(loop_file(tmp_path, DENSE, gain))
    # the left-half-plane pair of the same Q reads a margin
    figures, _ = run_loop(loop_file(tmp_path, DENSE, poles(DENSE, 2e4, 1.0) * resonance(DENSE, 4.2e6, quality),
                                    name="mirror.dat"))
    assert figures["pm_deg"] == pytest.approx(90.0, abs=1.0)


def test_drawn_core_that_oscillates_at_3_pf():
    # the loop bench's sweep of the first drawn core at 3 pF, tt, which rang at 36 mV p-p
    with pytest.raises(measure.MeasureError, match="inner loop is unstable"):
        run_loop(CASES / "loop_drawn_core_3pf.dat")


def test_range1_at_2_pf_that_rings_is_refused():
    # the loop bench at ss_cold_bcs, 2 pF, RANGE high, VIN 0.6 V: a peak-free phase rise of
    # about 100 deg between 8 and 30 MHz read 87.0 deg and 79.5 dB while the part rang 192 mV
    # p-p; against the minimum phase of |L| the rise is 187 deg, from 7.2 to 28.5 MHz
    with pytest.raises(measure.MeasureError, match="inner loop is unstable"):
        run_loop(CASES / "loop_range1_2pf_ss_cold_bcs.dat")
    frequency, gain = measure.loop_gain(measure.read_table(str(CASES / "loop_range1_2pf_ss_cold_bcs.dat"),
                                                           scale="frequency"))
    rise, start, end = measure.excess_phase_rise(frequency, gain)
    assert rise == pytest.approx(186.7, abs=1.0)
    assert 6e6 < start < 8e6 and 2.5e7 < end < 3.2e7


@pytest.mark.parametrize("case, margin, gain_margin", [
    # range 0 at 2 pF, tt, VIN 0.6 V: a peak of |L| at 6.3 MHz and right-half-plane zeros that
    # leave the phase 330 deg below the minimum phase at 100 MHz
    ("loop_range0_2pf_tt.dat", 87.85, 19.51),
    # range 1 at 100 pF, ss_cold_bcs, VIN 0.9 V: the least gain margin of the rows
    ("loop_range1_100pf_ss_cold_bcs.dat", 86.70, 10.82),
])
def test_stable_loops_of_the_design_keep_their_margins(case, margin, gain_margin):
    figures, _ = run_loop(CASES / case)
    assert figures["pm_deg"] == pytest.approx(margin, abs=0.01)
    assert figures["gm_db"] == pytest.approx(gain_margin, abs=0.01)


def test_minimum_phase_of_poles_and_zeros():
    # a loop of left-half-plane poles and zeros is its own minimum-phase loop
    gain = poles(DENSE, 1e4, 1.0, 2e6) * (1 + 1j * DENSE / 1e5) / (1 + 1j * DENSE / 1e6)
    expected = np.degrees(np.unwrap(np.angle(gain)))
    assert np.max(np.abs(measure.minimum_phase_deg(DENSE, gain) - expected)) < 0.5
    # the same |L| with the zero in the right half plane has the same minimum phase
    mirror = poles(DENSE, 1e4, 1.0, 2e6) * (1 - 1j * DENSE / 1e5) / (1 + 1j * DENSE / 1e6)
    assert np.max(np.abs(measure.minimum_phase_deg(DENSE, mirror) - expected)) < 0.5


def test_one_right_half_plane_pole_rises_by_its_180_deg(tmp_path):
    # 2 atan(f / 1 MHz) up to 31.6 MHz, the top of the judged span
    gain = poles(DENSE, 1e4, 1.0) / (1 - 1j * DENSE / 1e6)
    rise, _, end = measure.excess_phase_rise(DENSE, gain)
    assert rise == pytest.approx(2 * math.degrees(math.atan(31.62)), abs=1.0)
    assert end == pytest.approx(1e8 / math.sqrt(10), rel=0.01)
    with pytest.raises(measure.MeasureError, match="inner loop is unstable"):
        run_loop(loop_file(tmp_path, DENSE, gain))


@pytest.mark.parametrize("zero, delay", [(True, False), (False, True), (True, True)])
def test_right_half_plane_zero_and_delay_keep_the_margins(tmp_path, zero, delay):
    # both only lower the phase below the minimum phase, so the reader gives the margins
    def loop(frequency):
        gain = poles(frequency, 1e4, 1.0, 1e6)
        if zero:
            gain = gain * (1 - 1j * frequency / 3e6)
        if delay:
            gain = gain * np.exp(-2j * np.pi * frequency * 50e-9)
        return gain

    assert measure.excess_phase_rise(DENSE, loop(DENSE))[0] < 1.0
    margins, _ = fine_margins(loop)
    figures, _ = run_loop(loop_file(tmp_path, DENSE, loop(DENSE)))
    assert figures["pm_deg"] == pytest.approx(min(margins), abs=0.05)


@pytest.mark.parametrize("offset", [0.0, 0.3, 0.6])
def test_very_sharp_left_half_plane_pair_between_rows(tmp_path, offset):
    # Q = 2000 on 100 rows a decade: a straight line in ln f across its peak would turn the
    # minimum phase down beside it and read a rise of about 110 deg
    frequency = 10 ** ((np.arange(0, 901) + offset) / 100 - 1)
    gain = poles(frequency, 10 ** (-3 / 20) * 4.2e6 / 2000, 1.0) * resonance(frequency, 4.2e6, 2000.0)
    assert measure.excess_phase_rise(frequency, gain)[0] < 10
    run_loop(loop_file(tmp_path, frequency, gain))


def test_loop_that_flattens_beyond_the_sweep(tmp_path):
    # two zeros at 150 MHz, beyond the sweep: the judged span ends half a decade below the top
    gain = poles(DENSE, 1e4, 1.0, 3e5, 3e5) * (1 + 1j * DENSE / 150e6) ** 2
    assert measure.excess_phase_rise(DENSE, gain)[0] < 2 * 11.7
    run_loop(loop_file(tmp_path, DENSE, gain))


@pytest.mark.parametrize("offset", [0.0, 0.2, 0.45, 0.7, 0.95])
def test_sharp_resonance_on_a_coarser_grid(tmp_path, offset):
    # Q = 50 pair at 4.2 MHz whose peak leaves 3.0 dB of gain margin, on 100 points a decade
    # shifted by a share of a step so that the peak falls anywhere between two rows
    frequency = 10 ** ((np.arange(0, 901) + offset) / 100 - 1)
    gain_at_1_hz = 10 ** (-3.0 / 20) * 4.2e6 / 50
    loop = lambda f: poles(f, gain_at_1_hz, 1.0) * resonance(f, 4.2e6, 50.0)
    gain = loop(frequency)
    margins, gains = fine_margins(loop)
    assert len(gains) == 1 and gains[0] == pytest.approx(3.0, abs=0.05)
    figures, _ = run_loop(loop_file(tmp_path, frequency, gain))
    assert figures["gm_db"] == pytest.approx(3.0, abs=0.3)


@pytest.mark.parametrize("case", ["absent.dat", "loop_garbled.dat"])
def test_loop_command_fails_without_a_figure(tmp_path, case):
    path = CASES / case if case != "absent.dat" else tmp_path / case
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "loop", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "measure:" in result.stderr


def test_loop_file_without_the_imaginary_part(tmp_path):
    gain = poles(DENSE, 1000.0, 10.0)
    path = write_table(tmp_path / "loop.dat", {"frequency": DENSE, "loop_real": gain.real})
    with pytest.raises(measure.MeasureError, match="no column loop_imag"):
        run_loop(path)


def test_loop_command_prints_both_margins(tmp_path):
    path = loop_file(tmp_path, DENSE, poles(DENSE, 4.0, 1e3, 1e3, 1e3))
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "loop", str(path)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"pm_deg", "gm_db"}
    assert float(lines["gm_db"]) == pytest.approx(6.02, abs=0.02)


# hold bench: background cycles with VOUT held

HOLD_RELEASE = 175e-6
HOLD_DONE = CLOCK_START + 3 * PERIOD
HOLD_STARTS = [HOLD_DONE + (2 + 4 * index) * PERIOD for index in range(3)]
HOLD_LENGTH = 2.5 * PERIOD
HOLD_INPUT = [(4300e-6, 0.9), (7150e-6, 0.6)]
LSB = 0.75e-3


def hold_columns(droops=(20e-6, 20e-6, 300e-6), kicks=(0.0,) * 3, moves=(-1, 0, 0),
                 settle_tau=4e-6, glitch=(0.0, 0.0), follow_input=False, end=8050e-6, row=1e-6):
    """A hold run as the bench writes it: DONE from a stored code, three holds starting every
    four periods, each with an opening kick, a droop that ramps up over its first 1000 us and
    a code move at CAL's fall, the last with the input's step inside it. glitch is (size, tau) of
    an extra move after the second hold's reconnection."""
    time = np.arange(0.0, end, row)
    phase = np.mod(time - CLOCK_START, PERIOD)
    clock = np.where((time >= CLOCK_START) & (phase < PERIOD / 2), VDD, 0.0)
    reset = np.where(time > HOLD_RELEASE, VDD, 0.0)
    done = np.where(time >= HOLD_DONE, VDD, 0.0)
    hold = np.where(time < HOLD_DONE + PERIOD / 2, VDD, 0.0)
    cal = np.where(time < HOLD_DONE, VDD, 0.0)
    vin = input_wave(time, 0.6, HOLD_INPUT)

    # VOUT follows VIN plus an offset that moves one step with each code step
    code = np.full_like(time, 32, dtype=int)
    offset = np.full_like(time, 0.2e-3)
    vout = exponential_response(time, 0.6, HOLD_INPUT, [2e-6, 2e-6], offset=0.0) + offset
    # events fall half a row before their times, so that rounding never moves them a row
    for start, droop, kick, move in zip(HOLD_STARTS, droops, kicks, moves):
        start, fall = start - row / 2, start + HOLD_LENGTH - row / 2
        hold = np.where((time >= start) & (time < fall), VDD, hold)
        cal = np.where((time >= start) & (time < start + 2 * PERIOD), VDD, cal)
        moved = time >= start + 2 * PERIOD
        code = np.where(moved, code + move, code)
        offset = np.where(moved, offset + move * LSB, offset)
        held_at = value_at_row(time, vout, start)
        ramp = np.clip((time - start - 10e-6) / 1000e-6, 0.0, 1.0)
        held = held_at + kick + droop * ramp
        if follow_input:
            held = held + (vin - value_at_row(time, vin, start))
        target = vin + offset
        age = np.maximum(time - fall, 0.0)
        after = target + (value_at_row(time, held, fall) - value_at_row(time, target, fall)) * np.exp(-age / settle_tau)
        vout = np.where((time >= start) & (time < fall), held, np.where(time >= fall, after, vout))
    if glitch[0]:
        fall = HOLD_STARTS[1] + HOLD_LENGTH - row / 2
        age = np.maximum(time - fall, 0.0)
        vout = vout + np.where(time >= fall, glitch[0] * np.exp(-age / glitch[1]), 0.0)

    columns = {"time": time, "vdd": np.full_like(time, VDD), "vin": vin, "vout": vout, "outa": vout,
               "clk": clock, "rst_n": reset, "cal": cal, "done": done, "hold": hold}
    for bit in range(5, -1, -1):
        columns[f"t{bit}"] = np.where((code >> bit) & 1, VDD, 0.0)
    return columns


def value_at_row(time, signal, at):
    return float(signal[np.searchsorted(time, at) - 1])


def run_hold(tmp_path, **options):
    path = write_table(tmp_path / "hold.dat", hold_columns(**options))
    return measure.hold_figures(measure.read_table(str(path)))


def test_hold_known_answers(tmp_path):
    # droop from the level after the opening kick; step from the held level to the final one
    figures = run_hold(tmp_path, droops=(35e-6, 20e-6, 300e-6), kicks=(0.0, 60e-6, 0.0), moves=(0, 0, 0))
    assert figures["droop_uv"] == pytest.approx(35.0, abs=0.5)
    assert figures["step_mv"] == pytest.approx(0.08, abs=0.001)
    assert figures["step_settle_us"] == pytest.approx(4 * math.log(100), abs=0.05)
    assert figures["settle_us"] == figures["step_settle_us"]
    assert figures["holds"] == 3


def test_hold_droop_sign_and_the_step_hold_left_out(tmp_path):
    # a falling droop counts as much as a rising one; the step hold's droop is not the input's
    figures = run_hold(tmp_path, droops=(20e-6, -45e-6, 900e-6))
    assert figures["droop_uv"] == pytest.approx(45.0, abs=0.5)


@pytest.mark.parametrize("droops, worst", [
    ((40e-6, 10e-6, 0.0), 40.0),
    ((10e-6, 40e-6, 0.0), 40.0),
])
def test_hold_worst_droop_in_either_order(tmp_path, droops, worst):
    assert run_hold(tmp_path, droops=droops)["droop_uv"] == pytest.approx(worst, abs=0.5)


@pytest.mark.parametrize("kicks, worst", [
    ((80e-6, 10e-6, 0.0), 0.1),
    ((10e-6, 80e-6, 0.0), 0.1),
])
def test_hold_worst_step_in_either_order(tmp_path, kicks, worst):
    figures = run_hold(tmp_path, droops=(20e-6,) * 3, kicks=kicks, moves=(0, 0, 0))
    assert figures["step_mv"] == pytest.approx(worst, abs=0.001)


def test_hold_step_skips_holds_where_the_code_moved(tmp_path):
    # the first hold moves the code one step (0.75 mV), so its reconnection step is left out
    figures = run_hold(tmp_path, droops=(20e-6,) * 3, kicks=(200e-6, 0.0, 0.0), moves=(-1, 0, 0))
    assert figures["step_mv"] == pytest.approx(0.02, abs=0.001)


def test_hold_no_steady_hold_with_the_code_unchanged(tmp_path):
    with pytest.raises(measure.MeasureError, match="code moved in each"):
        run_hold(tmp_path, moves=(1, -1, 0))


@pytest.mark.parametrize("glitch, worst", [
    ((50e-3, 10e-6), 10 * math.log(50 / 3)),
    ((10e-3, 5e-6), 4 * math.log(100)),
])
def test_hold_slowest_settling_in_either_order(tmp_path, glitch, worst):
    figures = run_hold(tmp_path, glitch=glitch)
    assert figures["settle_us"] == pytest.approx(worst, abs=0.05)
    assert figures["step_settle_us"] == pytest.approx(4 * math.log(100), abs=0.05)


def test_hold_that_follows_the_input(tmp_path):
    with pytest.raises(measure.MeasureError, match="not with the input's step"):
        run_hold(tmp_path, follow_input=True)


def test_hold_without_the_step(tmp_path):
    columns = hold_columns(end=6500e-6)
    path = write_table(tmp_path / "hold.dat", columns)
    with pytest.raises(measure.MeasureError, match="with a step, need both"):
        measure.hold_figures(measure.read_table(str(path)))


def test_hold_file_ends_before_the_final_window(tmp_path):
    with pytest.raises(measure.MeasureError, match="file ends|never falls"):
        run_hold(tmp_path, end=7900e-6)


def test_hold_never_settles(tmp_path):
    with pytest.raises(measure.MeasureError, match="still outside the band"):
        run_hold(tmp_path, settle_tau=200e-6)


def test_hold_without_hold_column(tmp_path):
    columns = hold_columns()
    del columns["hold"]
    path = write_table(tmp_path / "hold.dat", columns)
    with pytest.raises(measure.MeasureError, match="no column hold"):
        measure.hold_figures(measure.read_table(str(path)))


@pytest.mark.parametrize("name, reason", [
    ("hold_garbled.dat", "non-numeric"),
    ("hold_unterminated.dat", "truncated"),
])
def test_hold_garbled_case_files(name, reason):
    with pytest.raises(measure.MeasureError, match=reason):
        measure.hold_figures(measure.read_table(str(CASES / name)))


def test_hold_command_line(tmp_path):
    path = write_table(tmp_path / "hold.dat", hold_columns())
    result = subprocess.run([sys.executable, "-m", "alcub.measure", "hold", str(path)],
                            capture_output=True, text=True, cwd=ROOT)
    assert result.returncode == 0
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(lines["droop_uv"]) == pytest.approx(20.0, abs=0.5)
    missing = subprocess.run([sys.executable, "-m", "alcub.measure", "hold", str(tmp_path / "absent.dat")],
                             capture_output=True, text=True, cwd=ROOT)
    assert missing.returncode == 1 and missing.stdout == ""


def test_hold_input_kicks_leave_the_hold_steady(tmp_path):
    # the input switch kicks VIN by 30 mV for a few us at every CAL edge
    columns = hold_columns()
    time = columns["time"]
    for start in HOLD_STARTS:
        for edge in (start, start + 2 * PERIOD):
            columns["vin"] = columns["vin"] + np.where((time >= edge) & (time < edge + 3e-6), -0.03, 0.0)
    path = write_table(tmp_path / "hold.dat", columns)
    figures = measure.hold_figures(measure.read_table(str(path)))
    assert figures["droop_uv"] == pytest.approx(20.0, abs=0.5)


def test_hold_input_that_moves_neither_steady_nor_a_step(tmp_path):
    columns = hold_columns()
    time = columns["time"]
    columns["vin"] = columns["vin"] + np.where((time > HOLD_STARTS[0] + 100e-6) & (time < 4300e-6), 0.1, 0.0)
    path = write_table(tmp_path / "hold.dat", columns)
    with pytest.raises(measure.MeasureError, match="neither steady nor"):
        measure.hold_figures(measure.read_table(str(path)))
