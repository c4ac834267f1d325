"""Behavioural model of the ALCUB buffer: settling, residual offset after self-trim, input noise."""

import math
from dataclasses import dataclass

import numpy as np
from scipy.integrate import solve_ivp

BOLTZMANN = 1.380649e-23
KELVIN = 273.15

LOW_V = 0.6
HIGH_V = 0.9
BAND = 0.01

BITS = 6
START_CODE = 0b100000
TOP_CODE = (1 << BITS) - 1
CLOCK_HZ = 2e3
PHASE_B_S = 0.5 / CLOCK_HZ
# the wait edge after reset, then one edge a bit
CALIBRATION_S = (BITS + 1) / CLOCK_HZ
DECISION_SIGMAS = 3.0


class ModelError(Exception):
    pass


# ---- settling

@dataclass
class Amplifier:
    """The RNMC-FF amplifier about one operating point, its transconductors in weak inversion.

    Nodes are TB (stage 1 output, v1), v2 (stage 2 output), the stage-3 mirror node and OUT.
    Currents are in A, conductances in S, capacitances in F, and cl is the load on OUT as the
    block run measured it. tail_low and tail_high are the tail currents with the higher input
    at the low and the high end of the signal range; i2, i8, i10 and i_ff are the rest
    currents of M6, M8 (and M9), M10 and M11. The v2 clamp MC carries i_clamp at rest with a
    slope gm_clamp from its source. The enhancer's copy of M8 is copy_ratio times M8, its
    threshold i_threshold, and M14 repeats the difference enhancer_ratio times. The clamp's
    current less i_windup_threshold is copied windup_copy times, less the same threshold again,
    and MAW feeds windup_ratio times that back into TB.

    In range 1 the slice's M8e, M9e and M10e count with M8, M9 and M10, since its mirror runs
    at the same density and follows the mirror node. Its push-pull pull-up M14e repeats
    pull_ratio times what its diode carries, the fixed i_pull_fixed less pull_copy_ratio times
    M8's current. In range 0 pull_ratio is zero.
    """
    gm1: float
    tail_low: float
    tail_high: float
    g1: float
    gm2: float
    i2: float
    g2: float
    gmf: float
    i_ff: float
    gm8: float
    i8: float
    gm9: float
    gm10: float
    i10: float
    go: float
    gm_clamp: float
    i_clamp: float
    copy_ratio: float
    i_threshold: float
    enhancer_ratio: float
    windup_copy: float
    i_windup_threshold: float
    windup_ratio: float
    pull_ratio: float
    pull_copy_ratio: float
    i_pull_fixed: float
    cc1: float
    cc2: float
    c_tb: float
    c_v2: float
    c_mirror: float
    c_out: float
    cl: float

    @property
    def gm3(self):
        """Gm3 = gm8 gm10 / gm9, the PMOS transconductor through the 1:r mirror."""
        return self.gm8 * self.gm10 / self.gm9

    @property
    def gbw_hz(self):
        """GBW = Gm1 / (2 pi CC1)."""
        return self.gm1 / (2 * math.pi * self.cc1)

    @property
    def dc_gain(self):
        """A0 = Gm1 (Gm2 Gm3 / (g1 g2') + Gmf / g1) / go, where g2' holds the clamp's conductance."""
        g2 = self.g2 + self.gm_clamp
        return self.gm1 * (self.gm2 * self.gm3 / (self.g1 * g2) + self.gmf / self.g1) / self.go

    @property
    def non_dominant_hz(self):
        """Natural frequency of the non-dominant pole pair, sqrt(Gm2 Gm3 / (CC2 CL)) / (2 pi)."""
        return math.sqrt(self.gm2 * self.gm3 / (self.cc2 * (self.cl + self.c_out))) / (2 * math.pi)

    def tail(self, level):
        """Tail current when the higher input sits at level, linear in level through the tail's DIBL."""
        fraction = (level - LOW_V) / (HIGH_V - LOW_V)
        return self.tail_low + fraction * (self.tail_high - self.tail_low)

    def capacitance(self):
        """Node capacitance matrix for x = (v1, v2, vm, vo)."""
        return np.array([
            [self.c_tb + self.cc1 + self.cc2, -self.cc2, 0.0, -self.cc1],
            [-self.cc2, self.c_v2 + self.cc2, 0.0, 0.0],
            [0.0, 0.0, self.c_mirror, 0.0],
            [-self.cc1, 0.0, 0.0, self.cl + self.c_out + self.cc1],
        ])

    def currents(self, state, vd, tail):
        """Currents into the nodes, C dx/dt, for deviations x from the operating point.

        v1: (C_tb + CC1 + CC2) dv1 - CC2 dv2 - CC1 dvo = -i1(vd) - g1 v1 + i_aw(v2)
        v2: (C_v2 + CC2) dv2 - CC2 dv1                 = i6(-v1) - g2 v2 - i_MC(v2)
        vm: C_mirror dvm                               = i8(-v2) - i9(vm)
        vo: (CL + C_out + CC1) dvo - CC1 dv1           = i11(-v1) - i10(vm) - go vo + i14(v2) + i14e(v2)
        """
        v1, v2, vm, vo = state
        return np.array([
            -pair_current(vd, self.gm1, tail) - self.g1 * v1 + self.anti_windup(v2),
            transconductor(-v1, self.gm2, self.i2) - self.g2 * v2 - transconductor(v2, self.gm_clamp, self.i_clamp),
            transconductor(-v2, self.gm8, self.i8) - transconductor(vm, self.gm9, self.i8),
            (transconductor(-v1, self.gmf, self.i_ff) - transconductor(vm, self.gm10, self.i10) - self.go * vo
             + self.enhancer(v2) + self.pull_up(v2)),
        ])

    def excess(self, v2):
        """i15 = I_threshold - copy of M8 once M8's copy falls below the threshold, else 0."""
        copy = self.copy_ratio * (self.i8 + transconductor(-v2, self.gm8, self.i8))
        return max(0.0, self.i_threshold - copy)

    def excess_slope(self, v2):
        copy = self.copy_ratio * (self.i8 + transconductor(-v2, self.gm8, self.i8))
        if copy >= self.i_threshold:
            return 0.0
        return self.copy_ratio * transconductor_slope(-v2, self.gm8, self.i8)

    def anti_windup(self, v2):
        """i_aw = R max(0, c max(0, i_MC - I_w) - I_w), the clamp's excess mirrored into TB."""
        clamp = self.i_clamp + transconductor(v2, self.gm_clamp, self.i_clamp)
        copy = self.windup_copy * max(0.0, clamp - self.i_windup_threshold)
        return self.windup_ratio * max(0.0, copy - self.i_windup_threshold)

    def anti_windup_slope(self, v2):
        clamp = self.i_clamp + transconductor(v2, self.gm_clamp, self.i_clamp)
        if self.windup_copy * (clamp - self.i_windup_threshold) <= self.i_windup_threshold:
            return 0.0
        return self.windup_ratio * self.windup_copy * transconductor_slope(v2, self.gm_clamp, self.i_clamp)

    def enhancer(self, v2):
        """i14 = R i15, M14 repeating the diode M15."""
        return self.enhancer_ratio * self.excess(v2)

    def enhancer_slope(self, v2):
        return self.enhancer_ratio * self.excess_slope(v2)

    def pull_level(self, v2):
        copy = self.pull_copy_ratio * (self.i8 + transconductor(-v2, self.gm8, self.i8))
        return max(0.0, self.i_pull_fixed - copy)

    def pull_up(self, v2):
        """i14e = R_e (I_fixed - copy of M8), as its change from rest."""
        return self.pull_ratio * (self.pull_level(v2) - self.pull_level(0.0))

    def pull_up_slope(self, v2):
        if self.pull_level(v2) <= 0.0:
            return 0.0
        return self.pull_ratio * self.pull_copy_ratio * transconductor_slope(-v2, self.gm8, self.i8)

    def slopes(self, state, vd, tail):
        """d currents / d state."""
        v1, v2, vm, _ = state
        return np.array([
            [-self.g1, self.anti_windup_slope(v2), 0.0, pair_slope(vd, self.gm1, tail)],
            [-transconductor_slope(-v1, self.gm2, self.i2),
             -self.g2 - transconductor_slope(v2, self.gm_clamp, self.i_clamp), 0.0, 0.0],
            [0.0, -transconductor_slope(-v2, self.gm8, self.i8), -transconductor_slope(vm, self.gm9, self.i8), 0.0],
            [-transconductor_slope(-v1, self.gmf, self.i_ff), self.enhancer_slope(v2) + self.pull_up_slope(v2),
             -transconductor_slope(vm, self.gm10, self.i10), -self.go],
        ])


def pair_current(vd, gm1, tail):
    """i1 = I_tail tanh(Gm1 vd / I_tail): the weak-inversion pair, linear for small vd, slewing at I_tail."""
    return tail * math.tanh(gm1 * vd / tail)


def pair_slope(vd, gm1, tail):
    return gm1 / math.cosh(gm1 * vd / tail) ** 2


# A device driven this far past its rest level has left weak inversion long before.
EXPONENT_LIMIT = 30.0


def transconductor(v, gm, current):
    """i = I_D (exp(gm v / I_D) - 1): a weak-inversion device's change of current for a gate move v."""
    return current * math.expm1(min(gm * v / current, EXPONENT_LIMIT))


def transconductor_slope(v, gm, current):
    return gm * math.exp(min(gm * v / current, EXPONENT_LIMIT))


def step_response(amplifier, start, end, duration, points=4001):
    """Output of the unity-gain buffer after its input steps from start to end at t = 0."""
    inverse = np.linalg.inv(amplifier.capacitance())
    step = end - start

    def inputs(state):
        output = start + state[3]
        return end - output, amplifier.tail(max(end, output))

    def derivative(_, state):
        return inverse @ amplifier.currents(state, *inputs(state))

    def jacobian(_, state):
        return inverse @ amplifier.slopes(state, *inputs(state))

    time = np.linspace(0.0, duration, points)
    solution = solve_ivp(derivative, (0.0, duration), np.zeros(4), method="Radau", t_eval=time,
                         jac=jacobian, rtol=1e-7, atol=1e-10, max_step=duration / 2000)
    if not solution.success:
        raise ModelError(f"step {start:.3f} -> {end:.3f} V: {solution.message}")
    final = start + step * closed_loop_gain(amplifier)
    return time, start + solution.y[3], final


def closed_loop_gain(amplifier):
    """A0 / (1 + A0), the buffer's DC gain."""
    gain = amplifier.dc_gain
    return gain / (1.0 + gain)


def settling_time(time, output, final, step, band=BAND):
    """Time of the last exit from the band of band * |step| around final; interpolated between rows."""
    error = np.abs(np.asarray(output) - final)
    limit = band * abs(step)
    outside = np.nonzero(error > limit)[0]
    if outside.size == 0:
        return float(time[0])
    last = outside[-1]
    if last == len(time) - 1:
        raise ModelError("response still outside the band at the end of the run")
    fraction = (error[last] - limit) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]))


def settle(amplifier, start, end, duration=40e-6):
    """Settling time in s of a step from start to end."""
    time, output, final = step_response(amplifier, start, end, duration)
    return settling_time(time, output, final, end - start)


def worst(first, second):
    """The larger of two figures, refusing one that is missing or not finite."""
    for value in (first, second):
        if value is None or not math.isfinite(value):
            raise ModelError(f"figure {value!r} is not a number")
    return max(first, second)


def error_pct(model, transistors):
    """|model - transistors| / transistors in %."""
    if not transistors > 0:
        raise ModelError(f"transistor figure {transistors!r} is not positive")
    return 100.0 * abs(model - transistors) / transistors


# ---- offset after the search

def dac_offset(code, weights):
    """Offset the trim DAC removes at code: the sum of the weights of the set bits (weights[k] for bit k)."""
    return sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)


def calibration_offset(initial, code, weights):
    """Input offset during calibration at code, for an offset of initial at code 100000."""
    return initial - (dac_offset(code, weights) - dac_offset(START_CODE, weights))


def decision_errors(error):
    """One input-referred detector error a decision, MSB first, from a number or a sequence of BITS."""
    errors = np.broadcast_to(np.asarray(error, dtype=float), (BITS,))
    if not np.all(np.isfinite(errors)):
        raise ModelError("detector error not finite")
    return errors


def search(initial, weights, error=0.0):
    """The sign-only search of alcub_cal: MSB first from 100000, a bit kept while the offset reads positive.

    The detector reads the sign of the offset plus error (input-referred, one value or one a
    decision). Returns the final code and each code tried with the offset there, then the
    final code with its offset, all with the half cell on TB.
    """
    errors = decision_errors(error)
    code = START_CODE
    walk = []
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = code | 1 << bit
        offset = calibration_offset(initial, trial, weights)
        walk.append((trial, offset))
        code = trial if offset + errors[step] > 0 else trial & ~(1 << bit)
    walk.append((code, calibration_offset(initial, code, weights)))
    return code, walk


def residual(initial, weights, half, error=0.0, gain=math.inf):
    """Offset in buffer mode after the search: the half cell moves to TA and lowers it by half."""
    code, _ = search(initial, weights, error)
    return buffer_offset(calibration_offset(initial, code, weights), half, gain)


def buffer_offset(offset, half, gain=math.inf):
    """(V_cal - half) A0 / (1 + A0): the offset once CAL falls, through the loop's finite gain."""
    closed = 1.0 if math.isinf(gain) else gain / (1.0 + gain)
    return (offset - half) * closed


def residuals(initials, weights, half, error=0.0, gain=math.inf):
    """residual() for an array of initial offsets at once."""
    errors = decision_errors(error)
    initials = np.asarray(initials, dtype=float)
    codes = np.full(initials.shape, START_CODE)
    base = dac_offset(START_CODE, weights)
    table = np.array([dac_offset(code, weights) - base for code in range(TOP_CODE + 1)])
    for step, bit in enumerate(range(BITS - 1, -1, -1)):
        trial = codes | 1 << bit
        keep = initials - table[trial] + errors[step] > 0
        codes = np.where(keep, trial, trial & ~(1 << bit))
    return buffer_offset(initials - table[codes], half, gain)


def track(code, initial, weights, cycles, error=0.0):
    """Codes after each background cycle from code, for an offset of initial at code 100000.

    A cycle reads the sign of the offset at k and at k + 1 with the half cell on TB, as the
    search does, and moves to k - 1 if k reads not positive, to k + 1 if k + 1 still reads
    positive, and stays otherwise. At 111111 only k is read. The code stops at 000000.
    """
    if isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= TOP_CODE:
        raise ModelError(f"code {code!r} outside 0..{TOP_CODE}")
    if isinstance(cycles, bool) or not isinstance(cycles, (int, np.integer)) or cycles < 0:
        raise ModelError(f"cycles {cycles!r} is not a count")
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (BITS,) or not np.all(np.isfinite(weights)):
        raise ModelError(f"trim weights {weights.tolist()} are not {BITS} finite values")
    if not math.isfinite(initial) or not math.isfinite(error):
        raise ModelError(f"offset {initial!r} or detector error {error!r} not finite")

    def positive(trial):
        return calibration_offset(initial, trial, weights) + error > 0

    codes = []
    for _ in range(cycles):
        if not positive(code):
            code = max(code - 1, 0)
        elif code < TOP_CODE and positive(code + 1):
            code += 1
        codes.append(int(code))
    return codes


def trim_span(weights):
    """Initial offsets that some code cancels exactly: from code 000000 to code 111111."""
    low = -dac_offset(START_CODE, weights)
    high = dac_offset(TOP_CODE, weights) - dac_offset(START_CODE, weights)
    return low, high


def worst_residual(weights, half, error=0.0, noise=0.0, gain=math.inf, resolution=1e-6):
    """Largest |residual| over initial offsets swept across the trim span.

    The detector's error is taken as error and as error -/+ DECISION_SIGMAS times the decision
    noise, so that a decision near a code boundary may go either way.
    """
    if any(weight <= 0 or not math.isfinite(weight) for weight in list(weights) + [half]):
        raise ModelError(f"trim weights {list(weights)} and half cell {half} must be positive")
    low, high = trim_span(weights)
    initials = np.arange(low, high + resolution / 2, resolution)
    result = 0.0
    for shift in (-DECISION_SIGMAS * noise, 0.0, DECISION_SIGMAS * noise):
        result = max(result, float(np.max(np.abs(residuals(initials, weights, half, error + shift, gain)))))
    return result


def phase_b_gain(gm1, cc1, gain):
    """Output change over phase B per volt of input offset: 1 / (1 / A0 + CC1 / (Gm1 T_B))."""
    return 1.0 / (1.0 / gain + cc1 / (gm1 * PHASE_B_S))


def share_within(values, limit):
    """Share in % of values with |value| <= limit."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ModelError("no finite values to count")
    return 100.0 * np.count_nonzero(np.abs(values) <= limit) / values.size


# ---- noise

def thermal_density(gamma, gm, temperature_c):
    """S_white = 4 k T gamma gm, drain current noise in A^2/Hz."""
    return 4 * BOLTZMANN * (temperature_c + KELVIN) * gamma * gm


def input_noise(frequency, gm1, devices, temperature_c):
    """Input-referred noise in V/rtHz: v_n^2 = sum(4 k T gamma gm + K_f / f) / Gm1^2.

    devices lists (gamma, gm, K_f) of each pair and load device, K_f being its flicker
    current density at 1 Hz. The load devices' noise reaches TB one to one through the mirror.
    """
    total = sum(thermal_density(gamma, gm, temperature_c) + flicker / frequency
                for gamma, gm, flicker in devices)
    return math.sqrt(total) / gm1


def sampled_noise(frequency, density):
    """rms of the detector's noise frozen when its zeroing opens and again at the decision.

    Noise slower than 1 / T_B is the same at both instants and cancels, so the density
    (V/rtHz) is integrated from there on, and the two samples add in power.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = frequency >= 1.0 / PHASE_B_S
    if np.count_nonzero(keep) < 2:
        raise ModelError("detector noise spectrum does not reach past 1 / T_B")
    return math.sqrt(2.0 * np.trapezoid(density[keep] ** 2, frequency[keep]))


def decision_noise(frequency, density, detector_v=0.0, gain_b=math.inf):
    """Input-referred rms noise of one decision, an estimate from .noise.

    The decision takes the offset averaged over phase B, so the amplifier's input noise
    density (V/rtHz) is weighted by sinc^2(f T_B), from 1 / T_cal on, since slower noise stays
    through the whole calibration and is trimmed with the offset. detector_v is the
    detector's sampled noise, divided by the phase B gain. ngspice has no periodic noise
    analysis, so both terms come from .noise at an operating point.
    """
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    keep = frequency >= 1.0 / CALIBRATION_S
    if np.count_nonzero(keep) < 2:
        raise ModelError("noise spectrum does not reach past 1 / T_cal")
    weighted = density[keep] ** 2 * np.sinc(frequency[keep] * PHASE_B_S) ** 2
    amplifier = np.trapezoid(weighted, frequency[keep])
    return math.sqrt(amplifier + (detector_v / gain_b) ** 2)
