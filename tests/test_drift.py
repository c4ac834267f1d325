from pathlib import Path

import numpy as np
import pytest

from alcub import drift_bench

CASES = Path(__file__).resolve().parent / "cases"
VDD = 1.2
VIN = 0.75
US = 1e-6


def read(name):
    return (CASES / name).read_text()


# conditions

@pytest.mark.parametrize("temperature, end", [(27.0, (85.0, 1.32)), (-40.0, (85.0, 1.32)), (85.0, (-40.0, 1.08))])
def test_far_end(temperature, end):
    assert drift_bench.far_end(temperature) == end


HEADER = """* tt sample 3
.lib /kit/cornerMOSlv.lib mos_tt_mismatch
.option seed=3 reltol=1e-4 method=gear
.temp 27
.param vdd=1.2
"""


def test_header_at_the_other_end_keeps_models_and_seed():
    text = drift_bench.header_at(HEADER, 85.0, 1.32)
    assert ".temp 85\n" in text
    assert ".param vdd=1.32\n" in text
    assert ".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert ".option seed=3 reltol=1e-4 method=gear\n" in text
    assert ".temp 27" not in text and "vdd=1.2\n" not in text


@pytest.mark.parametrize("header", [HEADER.replace(".temp 27\n", ""), HEADER + ".temp 85\n",
                                    HEADER.replace(".param vdd=1.2\n", "")])
def test_header_without_one_temperature_and_supply_fails(header):
    with pytest.raises(drift_bench.DriftError):
        drift_bench.header_at(header, 85.0, 1.32)


def test_run_length():
    assert drift_bench.run_length(1) == pytest.approx(1845 * US)
    assert drift_bench.run_length(3) == pytest.approx(5845 * US)
    with pytest.raises(drift_bench.DriftError):
        drift_bench.run_length(0)


# decks

TEMPLATE = """* title
.include cells/alcub.spice
.model alcub_cal d_cosim(simulation="$ROOT/build/alcub_cal_cosim.so")
.param load_code=32
.param load_level=1
"""


def test_deck_text():
    text = drift_bench.deck_text(TEMPLATE, "/project", "/run/header.spice", "/run/cells.spice", [".control", ".endc"],
                                 {"load_code": 17})
    lines = text.splitlines()
    assert lines[:4] == ["* title", ".include /run/header.spice", ".include /run/cells.spice",
                         ".include /project/cells/alcub.spice"]
    assert '"/project/build/alcub_cal_cosim.so"' in text
    assert ".param load_code=17" in lines and ".param load_level=1" in lines
    assert lines[-3:] == [".control", ".endc", ".end"]


def test_deck_parameter_that_the_template_lacks_fails():
    with pytest.raises(drift_bench.DriftError):
        drift_bench.deck_text(TEMPLATE, "/project", "h", "n", [], {"bgreq_level": 0})


def test_search_control_sets_each_bit_then_clears_it_on_a_negative_offset():
    lines = drift_bench.search_control(1.32)
    assert lines[1] == "alter vlow dc = 1.32"
    assert lines.count("op") == 6
    sets = [line for line in lines if line.startswith("alter vt") and line.endswith("1.32")]
    assert sets == [f"alter vt{bit} dc = 1.32" for bit in range(5, -1, -1)]
    assert lines.count("if offset le 0") == 6


def test_run_control_goes_on_only_while_the_code_moves():
    lines = [line.strip() for line in drift_bench.run_control(VDD)]
    assert lines[4:6] == ["stop when time > 1845.000u", "tran 0.1u 5845.000u 0 1u uic"]
    assert "meas tran before5 find v(t5) at=345.000u" in lines
    assert "meas tran after0 find v(t0) at=1355.000u" in lines
    assert "meas tran before5 find v(t5) at=2345.000u" in lines
    assert "meas tran after0 find v(t0) at=3355.000u" in lines
    assert lines.count("if code_before ne code_after") == 2
    assert lines.count("resume") == 2 and lines.count("end") == 2
    assert lines.count("stop when time > 3845.000u") == 1
    first, second = [index for index, line in enumerate(lines) if line == "resume"]
    assert lines.index("stop when time > 3845.000u") < first < lines.index("meas tran before5 find v(t5) at=2345.000u") < second
    assert lines[-2].startswith("wrdata drift.dat")


# code search

def test_bisection_of_a_run_gives_its_code():
    code, steps = drift_bench.decisions(read("drift_search.log"))
    assert code == 30
    assert [trial for trial, _ in steps] == [32, 16, 24, 28, 30, 31]
    assert steps[0][1] == pytest.approx(-0.3981953721e-3)
    assert steps[-1][1] == pytest.approx(-0.0697728251e-3)


def test_bisection_decisions_on_known_signs():
    # keep, drop, keep, keep, drop, keep from 100000
    signs = [1, -1, 1, 1, -1, 1]
    trials = [32, 48, 40, 44, 46, 45]
    text = "".join(f"trial = {trial}\noffset = {sign * 1e-4}\n" for trial, sign in zip(trials, signs))
    assert drift_bench.decisions(text) == (45, [(trial, sign * 1e-4) for trial, sign in zip(trials, signs)])


def test_bisection_of_zero_offset_drops_the_bit():
    text = "".join(f"trial = {1 << bit}\noffset = 0\n" for bit in range(5, -1, -1))
    assert drift_bench.decisions(text)[0] == 0


@pytest.mark.parametrize("case", ["drift_search_swapped.log", "drift_search_cut.log", "drift_search_garbled.log"])
def test_broken_search_printout_fails(case):
    with pytest.raises(drift_bench.DriftError):
        drift_bench.decisions(read(case))


def test_transient_fallback_fails():
    with pytest.raises(drift_bench.DriftError, match="transient fallback"):
        drift_bench.check_log("search_far", read("drift_search_fallback.log"))
    drift_bench.check_log("search_far", read("drift_search.log"))


def test_fallback_on_the_message_stream_fails():
    with pytest.raises(drift_bench.DriftError, match="transient fallback"):
        drift_bench.check_log("search_far", read("drift_search.log"), "Transient op started\n")


# halts

def test_one_halt_at_the_stop_condition_passes():
    drift_bench.check_log("drift", "", read("drift_halt.err"), stopped=True)
    with pytest.raises(drift_bench.DriftError):
        drift_bench.check_log("drift", "", read("drift_halt.err"))


def test_two_halts_pass_and_three_fail():
    two = read("drift_halt.err") + read("drift_halt_second.err")
    drift_bench.check_log("drift", "", two, stopped=True)
    with pytest.raises(drift_bench.DriftError, match="halted 3 times"):
        drift_bench.check_log("drift", "", two + read("drift_halt_second.err"), stopped=True)


def test_interruption_without_a_stop_condition_fails():
    text = read("drift_halt.err").replace("13: condition met: stop  when time > 0.004545\n", "")
    with pytest.raises(drift_bench.DriftError):
        drift_bench.check_log("drift", "", text, stopped=True)


def test_halt_then_a_later_error_fails():
    text = read("drift_halt.err") + "doAnalyses: TRAN:  Timestep too small; time = 0.005, timestep = 1.25e-20: trouble with node \"xdut.outa\"\n"
    with pytest.raises(drift_bench.DriftError):
        drift_bench.check_log("drift", "", text, stopped=True)


# background cycles

def run_table(start, codes, frozen=0.3e-3, final=-0.2e-3, end=None, hold_falls=True, loaded=None):
    """A run as the logic drives it: DONE at 90 us, HOLD low at 95 us, cycles every 2 ms from 350 us."""
    last = drift_bench.run_length(len(codes))
    time = np.arange(0.0, (end or last) + 0.5 * US, 0.5 * US) + 0.25 * US
    done = time > 90 * US
    hold = time < 95 * US
    cal = np.zeros(time.size, dtype=bool)
    code = np.where(done, start if loaded is None else loaded, 32)
    vout = np.where(time > 105 * US, VIN + frozen, VIN + 20e-3)
    before = start
    for index, after in enumerate(codes):
        begin = (350 + 2000 * index) * US
        cal |= (time > begin) & (time < begin + 1000 * US)
        hold |= (time > begin) & (time < begin + 1250 * US) | (not hold_falls) & (time > begin)
        code[(time > begin + 500 * US) & (time <= begin + 1000 * US)] = min(before + 1, 63)
        code[time > begin + 1000 * US] = after
        vout[time > begin] = VIN + 5e-3
        vout[time > begin + 1260 * US] = VIN + (final if index == len(codes) - 1 else frozen)
        before = after
    table = {"time": time, "vdd": np.full(time.size, VDD), "vin": np.full(time.size, VIN), "vout": vout,
             "cal": cal * VDD, "done": done * VDD, "hold": hold * VDD}
    for bit in range(6):
        table[f"t{bit}"] = (code >> bit & 1) * VDD
    return table


@pytest.mark.parametrize("start, codes", [(30, [31, 32, 32]), (32, [31, 30, 30]), (30, [30])])
def test_cycles_known_answer(start, codes):
    frozen, final, found = drift_bench.cycles_of(run_table(start, codes), start)
    assert frozen == pytest.approx(0.3e-3)
    assert final == pytest.approx(-0.2e-3)
    assert found == list(zip([start] + codes[:-1], codes))


def test_saturated_cycles_at_the_top():
    assert drift_bench.cycles_of(run_table(63, [63, 63]), 63)[2] == [(63, 63), (63, 63)]


def test_code_that_still_moved_in_the_last_cycle_fails():
    with pytest.raises(drift_bench.DriftError, match="still moved"):
        drift_bench.cycles_of(run_table(30, [31, 32]), 30)


def test_two_steps_in_one_cycle_fail():
    with pytest.raises(drift_bench.DriftError, match="from 30 to 32"):
        drift_bench.cycles_of(run_table(30, [32, 32]), 30)


def test_other_code_after_done_fails():
    with pytest.raises(drift_bench.DriftError):
        drift_bench.cycles_of(run_table(30, [30]), 31)
    with pytest.raises(drift_bench.DriftError):
        drift_bench.cycles_of(run_table(30, [30], loaded=29), 30)


def test_hold_that_never_falls_after_a_cycle_fails():
    with pytest.raises(drift_bench.DriftError, match="HOLD"):
        drift_bench.cycles_of(run_table(30, [31, 31], hold_falls=False), 30)


def test_run_that_ends_inside_the_last_window_fails():
    end = drift_bench.run_length(2) - 100 * US
    with pytest.raises(drift_bench.DriftError, match="window"):
        drift_bench.cycles_of(run_table(30, [31, 31], end=end), 30)


def test_run_without_a_cycle_fails():
    table = run_table(30, [30])
    table["cal"] = np.zeros(table["time"].size)
    with pytest.raises(drift_bench.DriftError):
        drift_bench.cycles_of(table, 30)


@pytest.mark.parametrize("case", ["drift_cut.dat", "drift_garbled.dat", "drift_missing.dat"])
def test_broken_wrdata_fails(case):
    with pytest.raises(drift_bench.DriftError):
        drift_bench.read_run(str(CASES / case))


def test_bench_without_its_environment_fails(capsys):
    assert drift_bench.main({}) == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


# start-up search in a transient

def search_table(trials, final, first=32):
    """The start-up search: reset released at 675 us, one trial a period from 2050 us, DONE at 5050 us."""
    time = np.arange(0.0, 5350 * US, 0.5 * US) + 0.25 * US
    phase = (time - 50 * US) % (500 * US)
    clock = (time > 50 * US) & (phase < 250 * US)
    done = time > 5050 * US
    code = np.full(time.size, first)
    for index, trial in enumerate(trials):
        code[time > (2050 + 500 * index) * US] = trial
    code[done] = final
    table = {"time": time, "vdd": np.full(time.size, VDD), "clk": clock * VDD, "rst_n": (time > 675 * US) * VDD,
             "cal": ~done * VDD, "done": done * VDD, "hold": (time < 5300 * US) * VDD}
    for bit in range(6):
        table[f"t{bit}"] = (code >> bit & 1) * VDD
    return table


def test_startup_search_gives_its_final_code():
    assert drift_bench.startup_code(search_table([32, 48, 40, 44, 46, 45], 45)) == 45


def test_startup_search_that_does_not_begin_at_100000_fails():
    with pytest.raises(drift_bench.DriftError):
        drift_bench.startup_code(search_table([16, 24, 28, 30, 31, 31], 31, first=16))


# logic edges

def wobbly_fall(at, wobble):
    """A line at 1.2 V that falls at at, first wobbling about its midpoint as the solver does."""
    time = np.arange(0.0, 100e-6, 0.01e-6)
    line = np.where(time < at, 1.2, 0.0)
    if wobble:
        near = (time >= at - 0.2e-6) & (time < at + 0.3e-6)
        line = np.where(near, 0.6 + 0.01 * np.sin(2 * np.pi * (time - at) / 0.1e-6), line)
    return time, line - 0.6


def test_edges_without_a_band_count_each_crossing_of_a_wobble():
    time, signal = wobbly_fall(40e-6, True)
    assert drift_bench.edges(time, signal, 0.0, False).size > 1


def test_edges_with_a_band_give_one_edge_for_a_wobble():
    time, signal = wobbly_fall(40e-6, True)
    falls = drift_bench.edges(time, signal, 0.0, False, 0.3)
    assert falls.size == 1
    assert falls[0] == pytest.approx(40.3e-6, abs=0.05e-6)
    assert drift_bench.edges(time, signal, 0.0, True, 0.3).size == 0


@pytest.mark.parametrize("rising", [True, False])
def test_edges_with_a_band_known_answers(rising):
    time = np.arange(200) * 0.5e-6
    index = np.arange(200)
    line = np.where((index >= 40) & (index < 120), 1.2, 0.0) - 0.6
    found = drift_bench.edges(time, line, 0.0, rising, 0.3)
    assert found.size == 1
    assert found[0] == pytest.approx(19.75e-6 if rising else 59.75e-6, abs=1e-9)
    assert drift_bench.edges(time, line, 30e-6, rising, 0.3).size == (0 if rising else 1)
