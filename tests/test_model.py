import math
from pathlib import Path

import numpy as np
import pytest

from alcub import model, model_bench, yield_bench

CASES = Path(__file__).resolve().parent / "cases"
MV = 1e-3
# ideal binary weights with a 1 mV step, bit 0 first
IDEAL = [MV * 2 ** bit for bit in range(model.BITS)]


def buffer(**changes):
    """A single-pole buffer: fast, strong stages 2 and 3 behind Gm1 = 5 uS into CC1 = 5 pF."""
    values = dict(gm1=5e-6, tail_low=1e-3, tail_high=1e-3, g1=1e-12, gm2=1e-2, i2=1e-2, g2=1e-9,
                  gmf=0.0, i_ff=1.0, gm8=1e-2, i8=1e-2, gm9=1e-2, gm10=1e-2, i10=1e-2, go=1e-12,
                  gm_clamp=1e-15, i_clamp=1e-15, copy_ratio=1.0, i_threshold=0.0, enhancer_ratio=1.0, windup_copy=1.0,
                  i_windup_threshold=0.0, windup_ratio=0.0,
                  pull_ratio=0.0, pull_copy_ratio=0.0, i_pull_fixed=0.0,
                  cc1=5e-12, cc2=1e-12, c_tb=1e-15, c_v2=1e-15, c_mirror=1e-15, c_out=0.0, cl=100e-12)
    values.update(changes)
    return model.Amplifier(**values)


# worst of two directions

@pytest.mark.parametrize("rise, fall", [(4.0, 9.0), (9.0, 4.0)])
def test_worst_direction_both_orders(rise, fall):
    assert model.worst(rise, fall) == 9.0


def test_settle_error_is_the_larger_direction():
    rise = model.error_pct(6.0, 5.0)
    fall = model.error_pct(6.3, 6.0)
    assert rise == pytest.approx(20.0)
    assert fall == pytest.approx(5.0)
    assert model.worst(rise, fall) == pytest.approx(20.0)
    assert model.worst(fall, rise) == pytest.approx(20.0)
    # a model slower or faster by the same amount errs the same
    assert model.error_pct(4.0, 5.0) == pytest.approx(20.0)


@pytest.mark.parametrize("missing", [None, math.nan, math.inf])
def test_worst_refuses_a_missing_direction(missing):
    with pytest.raises(model.ModelError):
        model.worst(5.0, missing)
    with pytest.raises(model.ModelError):
        model.worst(missing, 5.0)


def test_error_needs_a_transistor_figure():
    with pytest.raises(model.ModelError):
        model.error_pct(5.0, 0.0)


# settling

def test_exponential_settles_in_tau_ln_100():
    tau = 1e-6
    time = np.linspace(0, 20e-6, 20001)
    output = 0.3 * -np.expm1(-time / tau)
    assert model.settling_time(time, output, 0.3, 0.3) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_falling_exponential_settles_alike():
    tau = 2e-6
    time = np.linspace(0, 40e-6, 40001)
    output = 0.9 - 0.3 * -np.expm1(-time / tau)
    assert model.settling_time(time, output, 0.6, -0.3) == pytest.approx(tau * math.log(100), rel=1e-3)


def test_slewed_ramp_settles_when_it_reaches_the_band():
    rate = 0.1e6
    time = np.linspace(0, 10e-6, 10001)
    output = np.minimum(rate * time, 0.3)
    assert model.settling_time(time, output, 0.3, 0.3) == pytest.approx(0.297 / rate, rel=1e-3)


def test_response_outside_the_band_at_the_end_fails():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(model.ModelError):
        model.settling_time(time, 0.3 * time / 2e-6, 0.3, 0.3)


def test_single_pole_buffer_settles_in_tau_ln_100():
    amplifier = buffer()
    tau = amplifier.cc1 / amplifier.gm1
    assert model.settle(amplifier, 0.6, 0.601, 20e-6) == pytest.approx(tau * math.log(100), rel=0.03)
    assert model.settle(amplifier, 0.601, 0.6, 20e-6) == pytest.approx(tau * math.log(100), rel=0.03)


def test_slew_limited_buffer_ramps_at_tail_over_cc1():
    # I_tail / Gm1 = 1 mV, so the pair is saturated until the output is within the band
    amplifier = buffer(tail_low=5e-9, tail_high=5e-9)
    rate = 5e-9 / amplifier.cc1
    assert model.settle(amplifier, 0.6, 0.9, 400e-6) == pytest.approx(0.297 / rate, rel=0.03)
    assert model.settle(amplifier, 0.9, 0.6, 400e-6) == pytest.approx(0.297 / rate, rel=0.03)


def test_tail_follows_the_higher_input():
    amplifier = buffer(tail_low=400e-9, tail_high=430e-9)
    assert amplifier.tail(model.LOW_V) == pytest.approx(400e-9)
    assert amplifier.tail(model.HIGH_V) == pytest.approx(430e-9)
    assert amplifier.tail(0.75) == pytest.approx(415e-9)


def test_gbw_and_gain():
    amplifier = buffer(gm1=4.6e-6, cc1=5e-12)
    assert amplifier.gbw_hz == pytest.approx(146.4e3, rel=1e-3)
    # A0 = Gm1 Gm2 Gm3 / (g1 (g2 + gm_clamp) go) with Gmf = 0
    assert amplifier.dc_gain == pytest.approx(4.6e-6 * 1e-2 * 1e-2 / (1e-12 * 1e-9 * 1e-12), rel=1e-6)
    # sqrt(1e-2 x 1e-2 / (1 pF x 100 pF)) = 1e9 rad/s
    assert amplifier.non_dominant_hz == pytest.approx(1e9 / (2 * math.pi))


def test_weak_inversion_laws():
    assert model.transconductor(1e-4, 2e-6, 1e-7) == pytest.approx(2e-10, rel=1e-3)
    assert model.transconductor(-1.0, 2e-6, 1e-7) == pytest.approx(-1e-7, rel=1e-6)
    assert model.pair_current(1.0, 5e-6, 4e-7) == pytest.approx(4e-7)
    assert model.pair_current(-1.0, 5e-6, 4e-7) == pytest.approx(-4e-7)
    assert model.pair_current(1e-5, 5e-6, 4e-7) == pytest.approx(5e-11, rel=1e-3)


# the search

@pytest.mark.parametrize("initial, code", [
    (5.5 * MV, 37),
    (5.0 * MV + 1e-6, 37),
    (5.0 * MV - 1e-6, 36),
    (-0.5 * MV, 31),
    (0.5 * MV, 32),
    (-40 * MV, 0),
    (40 * MV, 63),
])
def test_search_finds_the_code(initial, code):
    found, _ = model.search(initial, IDEAL)
    assert found == code


def test_search_walk_is_msb_first_from_100000():
    code, walk = model.search(1.5 * MV, IDEAL)
    assert [step[0] for step in walk] == [32, 48, 40, 36, 34, 33, 33]
    assert code == 33
    assert walk[-1][1] == pytest.approx(0.5 * MV)


def test_detector_error_moves_the_boundary():
    assert model.search(5.0 * MV - 1e-6, IDEAL, error=2e-6)[0] == 37
    assert model.search(5.0 * MV + 1e-6, IDEAL, error=-2e-6)[0] == 36
    # one error a decision, MSB first: only the last decision is pushed
    assert model.search(5.0 * MV + 1e-6, IDEAL, error=[0, 0, 0, 0, 0, -2e-6])[0] == 36


def test_half_cell_centres_the_residual():
    assert model.residual(5.5 * MV, IDEAL, 0.5 * MV) == pytest.approx(0.0, abs=1e-12)
    assert model.residual(5.0 * MV + 1e-6, IDEAL, 0.5 * MV) == pytest.approx(-0.5 * MV + 1e-6)
    assert model.residual(5.0 * MV - 1e-6, IDEAL, 0.5 * MV) == pytest.approx(0.5 * MV - 1e-6)


def test_saturated_search_leaves_the_offset():
    assert model.residual(-40 * MV, IDEAL, 0.5 * MV) == pytest.approx(-40 * MV + 32 * MV - 0.5 * MV)
    assert model.residual(40 * MV, IDEAL, 0.5 * MV) == pytest.approx(40 * MV - 31 * MV - 0.5 * MV)


def test_vector_search_matches_the_single_one():
    initials = np.linspace(-33 * MV, 33 * MV, 1321)
    weights = [0.61, 1.26, 2.47, 5.02, 9.9, 20.1]
    weights = [weight * MV for weight in weights]
    single = [model.residual(initial, weights, 0.3 * MV, 1e-6, 1e4) for initial in initials]
    assert np.allclose(model.residuals(initials, weights, 0.3 * MV, 1e-6, 1e4), single, rtol=0, atol=1e-12)


# tracking

# The search leaves 37 at 5.5 mV: 0.5 mV at 37, -0.5 mV at 38.
TRACKED = 5.5 * MV


def test_tracking_does_not_hunt():
    assert model.track(37, TRACKED, IDEAL, 50) == [37] * 50


@pytest.mark.parametrize("start, codes", [
    (39, [38, 37, 37, 37]),
    (38, [37, 37, 37, 37]),
    (36, [37, 37, 37, 37]),
    (35, [36, 37, 37, 37]),
])
def test_tracking_moves_one_step_a_cycle(start, codes):
    assert model.track(start, TRACKED, IDEAL, 4) == codes


def test_tracking_saturates_at_both_ends():
    assert model.track(61, 40 * MV, IDEAL, 4) == [62, 63, 63, 63]
    assert model.track(2, -40 * MV, IDEAL, 4) == [1, 0, 0, 0]
    # 63 reads not positive at -0.5 mV and 62 positive at 0.5 mV
    assert model.track(63, 30.5 * MV, IDEAL, 3) == [62, 62, 62]


def test_tracking_tests_only_k_at_the_top(monkeypatch):
    asked = []
    offset = model.calibration_offset

    def recorded(initial, code, weights):
        asked.append(code)
        return offset(initial, code, weights)

    monkeypatch.setattr(model, "calibration_offset", recorded)
    assert model.track(63, 40 * MV, IDEAL, 2) == [63, 63]
    assert asked == [63, 63]
    asked.clear()
    assert model.track(37, TRACKED, IDEAL, 1) == [37]
    assert asked == [37, 38]


def test_tracking_takes_the_detector_error():
    # 5 mV - 1 uV reads negative at 37, unless the detector adds 2 uV
    assert model.track(37, 5.0 * MV - 1e-6, IDEAL, 1) == [36]
    assert model.track(37, 5.0 * MV - 1e-6, IDEAL, 1, error=2e-6) == [37]


@pytest.mark.parametrize("weights", [IDEAL, [weight * MV for weight in (0.61, 1.26, 2.47, 5.02, 9.9, 20.1)]])
def test_tracking_ends_where_the_search_would(weights):
    for initial in np.linspace(-34 * MV, 34 * MV, 137):
        found, _ = model.search(initial, weights)
        for start in (0, 32, 63):
            codes = model.track(start, initial, weights, 64)
            assert codes[-1] == found
            assert codes[-2] == found


def test_no_cycles_leave_no_codes():
    assert model.track(37, TRACKED, IDEAL, 0) == []


@pytest.mark.parametrize("code, initial, weights, cycles", [
    (37, math.nan, IDEAL, 3),
    (37, math.inf, IDEAL, 3),
    (37, TRACKED, IDEAL[:-1], 3),
    (37, TRACKED, IDEAL + [64 * MV], 3),
    (37, TRACKED, IDEAL[:-1] + [math.nan], 3),
    (37, TRACKED, IDEAL, -1),
    (37, TRACKED, IDEAL, 2.5),
    (64, TRACKED, IDEAL, 3),
    (-1, TRACKED, IDEAL, 3),
    (37.0, TRACKED, IDEAL, 3),
])
def test_garbled_tracking_input_fails(code, initial, weights, cycles):
    with pytest.raises(model.ModelError):
        model.track(code, initial, weights, cycles)


def test_worst_residual_is_half_a_step_for_an_ideal_dac():
    assert model.worst_residual(IDEAL, 0.5 * MV) == pytest.approx(0.5 * MV, abs=2e-6)


def test_worst_residual_with_a_half_weight_bit():
    # bit 3 at 4 mV: nothing lies between 11 and 16 mV of the DAC, a 5 mV gap
    weights = list(IDEAL)
    weights[3] = 4 * MV
    assert model.worst_residual(weights, 0.5 * MV) == pytest.approx(4.5 * MV, abs=2e-6)


def test_worst_residual_takes_the_decision_noise_both_ways():
    clean = model.worst_residual(IDEAL, 0.5 * MV)
    noisy = model.worst_residual(IDEAL, 0.5 * MV, noise=0.1 * MV)
    assert noisy == pytest.approx(clean + model.DECISION_SIGMAS * 0.1 * MV, abs=2e-6)


def test_worst_residual_refuses_a_dead_bit():
    weights = list(IDEAL)
    weights[2] = 0.0
    with pytest.raises(model.ModelError):
        model.worst_residual(weights, 0.5 * MV)


def test_phase_b_gain():
    # 4.6 uS x 250 us / 5 pF = 230, a little less through a finite A0
    assert model.phase_b_gain(4.6e-6, 5e-12, math.inf) == pytest.approx(230.0)
    assert model.phase_b_gain(4.6e-6, 5e-12, 230.0) == pytest.approx(115.0)


# yield count

def test_share_within_counts_the_edges_inside():
    values = np.array([0.1, -0.5, 0.79, 0.8, -0.8, 0.81, -2.0]) * MV
    assert model.share_within(values, 0.8 * MV) == pytest.approx(500 / 7)
    assert model.share_within(values[::-1], 0.8 * MV) == pytest.approx(500 / 7)
    assert model.share_within(values, 0.4 * MV) == pytest.approx(100 / 7)


@pytest.mark.parametrize("values", [[], [0.1, math.nan]])
def test_share_within_refuses_bad_input(values):
    with pytest.raises(model.ModelError):
        model.share_within(values, 0.8 * MV)


def test_samples_without_spread_repeat_the_nominal_search():
    nominal = {"weights": IDEAL, "half": 0.5 * MV, "initial": 5.2 * MV, "error": 0.0, "noise": 0.0,
               "gain": math.inf}
    spreads = {"offset": 0.0, "scale": 0.0, "share": np.ones(model.BITS + 1) / (model.BITS + 1),
               "strength": np.zeros(model.BITS + 1)}
    residuals, initials, walks = yield_bench.samples(nominal, spreads, count=20)
    assert np.allclose(residuals, -0.3 * MV)
    assert np.allclose(initials, 5.2 * MV)
    assert walks[0][-1][0] == 37


def test_samples_are_fixed_by_the_seed():
    nominal = {"weights": IDEAL, "half": 0.5 * MV, "initial": 0.0, "error": 0.0, "noise": 10e-6,
               "gain": 1e5}
    spreads = {"offset": 1.4 * MV, "scale": 0.03, "share": np.array([2, 4, 8, 16, 32, 64, 1]) / 127,
               "strength": np.full(model.BITS + 1, 0.02)}
    first = yield_bench.samples(nominal, spreads, count=50)[0]
    second = yield_bench.samples(nominal, spreads, count=50)[0]
    assert np.array_equal(first, second)


def test_unit_spread_of_pelgrom_cells():
    # cells with a unit spread of 8% drawn many times give back 8%
    generator = np.random.default_rng(3)
    units = np.array([2, 4, 8, 16, 32, 64, 1])
    strengths = units * (1 + 0.08 / np.sqrt(units) * generator.standard_normal((4000, units.size)))
    shares = strengths / strengths.sum(axis=1)[:, None]
    assert yield_bench.unit_spread(shares, units) == pytest.approx(0.08, rel=0.05)


# noise

def test_thermal_noise_of_the_pair_and_loads():
    gm1 = 4.6e-6
    devices = [(1.0, gm1, 0.0)] * 4
    expected = math.sqrt(4 * model.BOLTZMANN * 300.15 * 4 * gm1) / gm1
    assert model.input_noise(1e4, gm1, devices, 27.0) == pytest.approx(expected, rel=1e-9)


def test_flicker_noise_falls_with_frequency():
    devices = [(0.0, 1e-6, 1e-20)]
    assert model.input_noise(1e2, 1e-6, devices, 27.0) == pytest.approx(10 * model.input_noise(1e4, 1e-6, devices, 27.0))


def test_decision_noise_of_white_input():
    frequency = np.logspace(1, 8, 2000)
    white = model.decision_noise(frequency, np.full(frequency.size, 100e-9))
    # about 100 nV x sqrt(1 / (2 T_B)), less the part below 1 / T_cal
    assert white == pytest.approx(100e-9 * math.sqrt(1 / (2 * model.PHASE_B_S)), rel=0.1)
    assert model.decision_noise(frequency, np.full(frequency.size, 200e-9)) == pytest.approx(2 * white)


def test_sampled_noise_adds_two_samples():
    frequency = np.linspace(model.CLOCK_HZ * 2, 1e6, 1001)
    density = np.full(frequency.size, 1e-6)
    expected = 1e-6 * math.sqrt(2 * (1e6 - 4e3))
    assert model.sampled_noise(frequency, density) == pytest.approx(expected, rel=1e-6)


def test_noise_spectrum_too_short_fails():
    with pytest.raises(model.ModelError):
        model.decision_noise([10.0, 100.0], [1e-7, 1e-7])


# parsing the bench's ngspice output

def test_dac_run_gives_the_weights():
    values = model_bench.figures((CASES / "model_dac.log").read_text(), model_bench.DAC_NAMES)
    weights, half = model_bench.dac_weights(values)
    assert weights == pytest.approx([0.625e-3, 1.25e-3, 2.5e-3, 5.0e-3, 10.0e-3, 20.0e-3])
    assert half == pytest.approx(0.3e-3)


@pytest.mark.parametrize("case", ["model_dac_missing.log", "model_dac_garbled.log"])
def test_dac_run_with_a_missing_or_garbled_line_fails(case):
    with pytest.raises(model_bench.BenchError):
        model_bench.figures((CASES / case).read_text(), model_bench.DAC_NAMES)


def test_figure_that_is_not_finite_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.figures("detector_error_v = nan\n", ["detector_error_v"])


@pytest.mark.parametrize("case", ["model_noise_cut.dat", "model_noise_nan.dat", "no_such_file.dat"])
def test_broken_noise_file_fails(case):
    with pytest.raises(model_bench.BenchError):
        model_bench.read_columns(str(CASES / case), ["frequency", "inoise_spectrum"])


def test_core_netlist():
    devices, capacitors, wiring = model_bench.read_core((CASES / "model_core.spice").read_text())
    assert [device["name"] for device in devices] == ["x0", "x1", "x2", "x3", "x4"]
    assert devices[4]["ratio"] == pytest.approx(1 / 0.3)
    sizes = model_bench.compensation(capacitors)
    assert sizes == {"cc1": [("58u", "58u")], "cc2": [("11.5u", "11.5u")]}
    assert wiring == [("TB", "OUT", pytest.approx(2.5e-15)), ("TB", "VSS", pytest.approx(1.2e-14))]


def test_core_groups_take_either_channel_end():
    class Core:
        pass
    core = Core()
    core.devices = model_bench.read_core((CASES / "model_core.spice").read_text())[0]
    assert [device["name"] for device in model_bench.group(core, "boost", ("OUT", "VDD"))] == ["x2", "x3"]
    with pytest.raises(model_bench.BenchError):
        model_bench.group(core, "v2", ("mirror", "VDD"))


def test_netlist_without_the_core_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.read_core(".subckt other A B\nR1 A B 1k\n.ends\n")


def test_stray_capacitor_in_the_core_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.compensation([("TB", "OUT", "58u", "58u"), ("TA", "VSS", "5u", "5u")])


@pytest.mark.parametrize("text, value", [("5f", 5e-15), ("58u", 58e-6), ("1meg", 1e6), ("2.5e-3", 2.5e-3)])
def test_spice_numbers(text, value):
    assert model_bench.spice_number(text) == pytest.approx(value)


def test_garbled_spice_number_fails():
    with pytest.raises(model_bench.BenchError):
        model_bench.spice_number("5..f")


def test_mismatch_header(tmp_path):
    library = tmp_path / "cornerMOSlv.lib"
    library.write_text(".LIB mos_ss\n.ENDL mos_ss\n.LIB mos_ss_mismatch\n.ENDL mos_ss_mismatch\n")
    plain = tmp_path / "cornerDIO.lib"
    plain.write_text(".LIB dio_ss\n.ENDL dio_ss\n")
    header = (f"* ss_cold\n.lib {library} mos_ss\n.lib {plain} dio_ss\n"
              ".option seed=1 reltol=1e-4 method=gear\n.temp -40\n")
    text = yield_bench.mismatch_header(header, 7)
    assert f".lib {library} mos_ss_mismatch" in text
    assert f".lib {plain} dio_ss\n" in text
    assert ".option seed=7 reltol=1e-4 method=gear" in text


def test_mismatch_header_without_a_mismatch_section_fails(tmp_path):
    plain = tmp_path / "cornerDIO.lib"
    plain.write_text(".LIB dio_tt\n.ENDL dio_tt\n")
    with pytest.raises(model_bench.BenchError):
        yield_bench.mismatch_header(f".lib {plain} dio_tt\n", 1)
    with pytest.raises(model_bench.BenchError):
        yield_bench.mismatch_header(f".lib {tmp_path / 'nokit.lib'} mos_tt\n", 1)


DAC = """.subckt alcub_trimdac VDD VSS VBT CAL T5 T4 T3 T2 T1 T0 TA TB
xtail tail VBT VSS VSS sg13_lv_nmos w=1u l=32u
xsplit1 bit1 VBT tail VSS sg13_lv_nmos w=1u l=4u m=4 $ 4 half units
xsplit0 bit0 VBT tail VSS sg13_lv_nmos w=1u l=4u m=2
xsplit_half half VBT tail VSS sg13_lv_nmos w=1u l=4u
xsteer0_a TA T0 bit0 VSS sg13_lv_nmos w=1u l=0.5u
{more}.ends
"""


def test_dac_splitters():
    more = "".join(f"xsplit{bit} bit{bit} VBT tail VSS sg13_lv_nmos w=1u l=4u m={2 << bit}\n" for bit in range(2, 6))
    bits, half = yield_bench.dac_splitters(DAC.format(more=more))
    assert [cell[0] for cell in bits] == [f"xsplit{bit}" for bit in range(6)]
    assert [cell[2] for cell in bits] == [2, 4, 8, 16, 32, 64]
    assert half == ("xsplit_half", "sg13_lv_nmos", 1)


def test_dac_without_a_bit_fails():
    more = "".join(f"xsplit{bit} bit{bit} VBT tail VSS sg13_lv_nmos w=1u l=4u m={2 << bit}\n" for bit in (2, 3, 5))
    with pytest.raises(model_bench.BenchError):
        yield_bench.dac_splitters(DAC.format(more=more))


# load and range of the block runs

def test_load_sets_the_non_dominant_pair():
    light = buffer(cl=100e-12, c_out=150e-15)
    heavy = buffer(cl=1e-9, c_out=150e-15)
    assert light.non_dominant_hz / heavy.non_dominant_hz == pytest.approx(math.sqrt(1.00015e-9 / 100.15e-12))
    assert heavy.capacitance()[3, 3] == pytest.approx(1e-9 + 150e-15 + 5e-12)


def test_anti_windup_mirrors_the_clamp_excess_into_tb():
    # MC carries 4 nA at rest; 200 mV up it carries 4 nA e^(200/35) = 1.22 uA
    amplifier = buffer(i_clamp=4e-9, gm_clamp=4e-9 / 0.035, windup_copy=1.0, i_windup_threshold=50e-9,
                       windup_ratio=0.5)
    rest = amplifier.currents(np.array([0.0, 0.0, 0.0, 0.0]), 0.0, 1e-3)
    clamped = amplifier.currents(np.array([0.0, 0.2, 0.0, 0.0]), 0.0, 1e-3)
    clamp = 4e-9 * math.exp(0.2 / 0.035)
    assert amplifier.anti_windup(0.0) == 0.0
    assert amplifier.anti_windup(0.2) == pytest.approx(0.5 * (clamp - 100e-9), rel=1e-6)
    # only TB takes it: the same v2 with MAW gone leaves TB alone
    plain = buffer(i_clamp=4e-9, gm_clamp=4e-9 / 0.035, windup_copy=1.0, i_windup_threshold=50e-9,
                   windup_ratio=0.0).currents(np.array([0.0, 0.2, 0.0, 0.0]), 0.0, 1e-3)
    assert clamped[0] - plain[0] == pytest.approx(0.5 * (clamp - 100e-9), rel=1e-6)
    assert rest[0] == pytest.approx(0.0, abs=1e-18)


def test_anti_windup_stays_off_below_both_thresholds():
    # 60 nA of clamp current passes the first 50 nA threshold but not the second
    amplifier = buffer(i_clamp=60e-9, gm_clamp=60e-9 / 0.035, windup_copy=1.0, i_windup_threshold=50e-9,
                       windup_ratio=0.5)
    assert amplifier.anti_windup(0.0) == 0.0
    assert amplifier.anti_windup_slope(0.0) == 0.0


def test_anti_windup_slope_matches_its_current():
    amplifier = buffer(i_clamp=4e-9, gm_clamp=4e-9 / 0.035, windup_copy=1.0, i_windup_threshold=50e-9,
                       windup_ratio=0.5)
    state = np.array([0.0, 0.2, 0.0, 0.0])
    step = 1e-6
    numeric = (amplifier.currents(state + [0.0, step, 0.0, 0.0], 0.0, 1e-3)[0]
               - amplifier.currents(state - [0.0, step, 0.0, 0.0], 0.0, 1e-3)[0]) / (2 * step)
    assert amplifier.slopes(state, 0.0, 1e-3)[0, 1] == pytest.approx(numeric, rel=1e-4)
    assert numeric > 0


def test_push_pull_rises_as_m8_lets_go():
    # 0.9 uA fixed less a third of M8's 1.2 uA leaves 0.5 uA at rest, 0.9 uA once M8 is cut off
    amplifier = buffer(i8=1.2e-6, gm8=1.2e-6 / 0.035, pull_ratio=12.0, pull_copy_ratio=1 / 3,
                       i_pull_fixed=0.9e-6)
    assert amplifier.pull_up(0.0) == pytest.approx(0.0)
    assert amplifier.pull_up(1.0) == pytest.approx(12 * 0.4e-6, rel=1e-3)
    # M8 at four times its rest current turns the diode off: the pull-up falls by its whole rest
    assert amplifier.pull_up(-0.035 * math.log(4)) == pytest.approx(-12 * 0.5e-6, rel=1e-3)
    assert amplifier.pull_up_slope(0.0) == pytest.approx(12 / 3 * 1.2e-6 / 0.035, rel=1e-6)
    assert amplifier.pull_up_slope(-0.1) == 0.0


def test_amplifier_has_no_default_load():
    values = {name: 1.0 for name in model.Amplifier.__dataclass_fields__ if name != "cl"}
    with pytest.raises(TypeError):
        model.Amplifier(**values)


FIXTURE = (Path(__file__).resolve().parent.parent / "benches" / "fixture.inc").read_text()


def test_fixture_takes_the_load_and_range():
    text = model_bench.fixture_with(FIXTURE, model_bench.RANGE1_LARGEST)
    changed = [(old, new) for old, new in zip(FIXTURE.splitlines(), text.splitlines()) if old != new]
    assert changed == [(".param cload=100p", ".param cload=1n"), (".param load_range=0", ".param load_range=1")]
    assert len(text.splitlines()) == len(FIXTURE.splitlines())


@pytest.mark.parametrize("parameters, reason", [({"vin": "0.6"}, "sets vin on 0"),
                                                ({"cload": "1x0p"}, "not a SPICE number")])
def test_fixture_refuses_an_unknown_or_garbled_parameter(parameters, reason):
    with pytest.raises(model_bench.BenchError, match=reason):
        model_bench.fixture_with(FIXTURE, parameters)


def test_run_names_of_the_two_loads():
    assert model_bench.suffix(model_bench.NOMINAL) == ""
    assert model_bench.suffix(model_bench.RANGE1_LARGEST) == "_cload_1n_load_range_1"


def test_load_run_gives_the_load():
    values = model_bench.load_figures((CASES / "model_load.log").read_text())
    assert values["c_load"] == pytest.approx(1e-9)
    assert values["c_cc1"] == pytest.approx(5.0312e-12)
    assert values["c_out_load"] == pytest.approx(145e-15)


@pytest.mark.parametrize("case, reason", [("model_load_missing.log", "no figure c_load"),
                                          ("model_load_negative.log", "not positive")])
def test_load_run_without_a_good_load_fails(case, reason):
    with pytest.raises(model_bench.BenchError, match=reason):
        model_bench.load_figures((CASES / case).read_text())


def test_model_bench_refuses_an_unknown_argument(capsys):
    assert model_bench.main(["--range2"]) == 2
    assert "usage" in capsys.readouterr().err
