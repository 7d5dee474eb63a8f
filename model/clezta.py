"""Clezta channel model"""

import re
from dataclasses import dataclass, asdict

import numpy as np
from scipy import integrate, optimize, signal

ELECTRON_C = 1.602176634e-19
PAIR_ENERGY_EV = 4.64
FULL_SCALE_ELECTRONS = 11.11e3
TEST_CAPACITANCE_F = 0.1e-12
STRIP_CAPACITANCE_F = 3.9e-12
COLLECTION_S = 80e-9
CLOCK_S = 10e-9


class ModelError(RuntimeError):
    """Simulator output that cannot give a model parameter."""


@dataclass
class Amplifier:
    """Charge amplifier: Cf with a finite loop gain, the closed loop's two poles.

    charge gain   A_q(C) = 1 / (Cf + (C + Cf) / A0)        C: strip plus test capacitor
    poles         1 / (1 + s a1(C) + s^2 a2(C)),  a1 and a2 linear in C
    """

    feedback_f: float
    loop_gain: float
    a1_s: float
    a1_per_f: float
    a2_s2: float
    a2_per_f: float
    sign: float = -1.0

    def charge_gain(self, capacitance):
        return 1.0 / (self.feedback_f + (capacitance + self.feedback_f) / self.loop_gain)

    def denominator(self, capacitance):
        return [self.a2_s2 + self.a2_per_f * capacitance, self.a1_s + self.a1_per_f * capacitance, 1.0]


@dataclass
class Shaper:
    """CR-RC^2 shaper as a rational transfer in s, fitted to its AC response.

    H(s) = s (n0 + n1 s + n2 s^2 + n3 s^3) / (1 + d1 s + ... + d5 s^5)

    The CR and the active stage's two poles are the three slow roots of the denominator; the
    OTA and the Sallen-Key stage's feedthrough add the fast poles and the zeros.
    """

    numerator: list
    denominator: list

    def polynomials(self):
        """(numerator, denominator) in descending powers of s, for scipy."""
        return [*self.numerator[::-1], 0.0], [*self.denominator[::-1], 1.0]

    def poles_s(self):
        """Time constants of the poles, slowest first; a complex pair gives 1/|p| twice."""
        return sorted((1.0 / abs(root) for root in np.roots(self.polynomials()[1])), reverse=True)

    def response(self, s):
        numerator, denominator = self.polynomials()
        return np.polyval(numerator, s) / np.polyval(denominator, s)


@dataclass
class Chain:
    amplifier: Amplifier
    shaper: Shaper
    capacitance_f: float = STRIP_CAPACITANCE_F + TEST_CAPACITANCE_F

    def transfer(self):
        """Shaper output per injected charge, as (numerator, denominator) in s."""
        amplifier = self.amplifier
        gain = amplifier.sign * amplifier.charge_gain(self.capacitance_f)
        shaper_numerator, shaper_denominator = self.shaper.polynomials()
        numerator = np.multiply(gain, shaper_numerator)
        denominator = np.polymul(amplifier.denominator(self.capacitance_f), shaper_denominator)
        return numerator, denominator

    def pulse(self, charge_c, collection_s=COLLECTION_S, step_s=0.1e-9, length_s=2e-6):
        """Shaper output for a charge collected at a constant current over collection_s."""
        time = np.arange(0.0, length_s, step_s)
        collected = charge_c * np.clip(time / max(collection_s, step_s), 0.0, 1.0)
        _, output, _ = signal.lsim(signal.lti(*self.transfer()), collected, time)
        return time, output

    def peak(self, charge_c, collection_s=COLLECTION_S):
        """Signed extreme of the shaper pulse."""
        _, output = self.pulse(charge_c, collection_s)
        return output[np.argmax(np.abs(output))]

    def peaking_time(self, collection_s=1e-9):
        time, output = self.pulse(-ELECTRON_C * FULL_SCALE_ELECTRONS, collection_s)
        return time[np.argmax(np.abs(output))]

    def impulse(self, step_s, length_s, collection_s=COLLECTION_S):
        """Shaper output per coulomb, sampled at step_s, for the event simulation."""
        _, output = self.pulse(1.0, collection_s, step_s, length_s)
        return output


# ---- fits to the block runs ----

def fit_amplifier(capacitances, transfers, frequencies):
    """Fit Cf, A0 and the closed-loop poles to test-capacitor-to-OUT AC transfers.

    Each transfer, up to 20 MHz, is V(OUT)/V(TEST) = -C_test A_q / (1 + s a1 + s^2 a2) x
    s tau_f / (1 + s tau_f), where tau_f is the bench's DC path across Cf, near R_dc Cf.
    """
    if len(capacitances) < 2 or len(capacitances) != len(transfers):
        raise ModelError("the amplifier fit needs transfers at two capacitances or more")
    frequencies = np.asarray(frequencies)
    band = frequencies <= 2e7
    s = 2j * np.pi * frequencies[band]
    gains, poles = [], []
    for transfer in transfers:
        transfer = np.asarray(transfer)
        if transfer.shape != frequencies.shape or not np.all(np.isfinite(transfer)):
            raise ModelError("an amplifier transfer is missing points or holds no number")
        transfer = transfer[band]

        def residual(p):
            gain, a1, a2, tau_f = p[0], p[1] * 1e-9, p[2] * 1e-18, p[3] * 1e-6
            model = gain * (s * tau_f / (1 + s * tau_f)) / (1 + s * a1 + s * s * a2)
            error = (model - transfer) / np.abs(transfer)
            return np.concatenate([error.real, error.imag])

        middle = np.argmin(np.abs(np.abs(s) - 2 * np.pi * 1e6))
        start = [transfer[middle].real, 10.0, 100.0, 40.0]
        fit = optimize.least_squares(residual, start, x_scale=[abs(start[0]), 10.0, 100.0, 40.0])
        if not fit.success or np.max(np.abs(fit.fun)) > 0.05:
            raise ModelError(f"the amplifier fit leaves {np.max(np.abs(fit.fun)):.3f} of relative error")
        gains.append(fit.x[0] / TEST_CAPACITANCE_F)
        poles.append((fit.x[1] * 1e-9, fit.x[2] * 1e-18))
    gains, poles = np.array(gains), np.array(poles)
    capacitances = np.asarray(capacitances)
    sign = np.sign(gains[0])
    if not np.all(np.sign(gains) == sign):
        raise ModelError("the charge gain changes sign between capacitances")

    # 1 / A_q = Cf (1 + 1/A0) + C / A0 is a line in C whose slope, 1/A0, cannot be negative
    # Above about 1e5 the slope is within the fit's error, and the bound gives A0 = infinity.
    matrix = np.column_stack([capacitances / 1e-12, np.ones_like(capacitances)])
    fit = optimize.lsq_linear(matrix, 1e15 / np.abs(gains), bounds=([0.0, 0.0], [np.inf, np.inf]))
    slope, intercept = fit.x[0] * 1e-3, fit.x[1] * 1e-15
    if intercept <= 0:
        raise ModelError("the charge gain gives no feedback capacitance")
    loop_gain = 1.0 / slope if slope > 0 else np.inf
    feedback = intercept / (1.0 + slope)
    a1_per_f, a1 = np.polyfit(capacitances, poles[:, 0], 1)
    a2_per_f, a2 = np.polyfit(capacitances, poles[:, 1], 1)
    return Amplifier(feedback, loop_gain, a1, a1_per_f, a2, a2_per_f, float(sign))


SHAPER_ORDERS = ((1, 3), (2, 4), (3, 5), (4, 5))


def fit_shaper(frequencies, transfer):
    """The shaper's rational transfer of lowest order (zeros, poles) that fits within 5 %."""
    errors = []
    for zeros, poles in SHAPER_ORDERS:
        try:
            return fit_rational(frequencies, transfer, zeros, poles)
        except ModelError as error:
            errors.append(f"{zeros}/{poles}: {error}")
    raise ModelError("no shaper fit: " + "; ".join(errors))


def fit_rational(frequencies, transfer, zeros, poles, iterations=12):
    """Fit s N(s) / D(s) to V(SH)/V(OUT) from 10 kHz to 50 MHz.

    Sanathanan-Koerner iteration: H D = N is linear in the coefficients, and each pass weighs
    the points by 1 / |H D| of the last, so the result minimises the relative error.
    """
    frequencies, transfer = np.asarray(frequencies), np.asarray(transfer)
    if transfer.shape != frequencies.shape or not np.all(np.isfinite(transfer)):
        raise ModelError("the shaper transfer is missing points or holds no number")
    band = (frequencies >= 1e4) & (frequencies <= 5e7)
    if np.count_nonzero(band) < 2 * (zeros + poles):
        raise ModelError("the shaper transfer has too few points between 10 kHz and 50 MHz")
    unit = 1e-7
    s, measured = 2j * np.pi * frequencies[band] * unit, transfer[band]
    weight = 1.0 / np.abs(measured)
    for _ in range(iterations):
        columns = [s ** (1 + power) for power in range(zeros)]
        columns += [-measured * s ** power for power in range(1, poles + 1)]
        matrix = np.column_stack(columns) * weight[:, None]
        target = measured * weight
        solution = np.linalg.lstsq(np.vstack([matrix.real, matrix.imag]),
                                   np.concatenate([target.real, target.imag]), rcond=None)[0]
        denominator = 1 + sum(solution[zeros + power - 1] * s ** power for power in range(1, poles + 1))
        weight = 1.0 / np.abs(measured * denominator)
    numerator = [solution[power] * unit ** (1 + power) for power in range(zeros)]
    denominator = [solution[zeros + power - 1] * unit ** power for power in range(1, poles + 1)]
    shaper = Shaper(numerator, denominator)

    # judge the fit where the pulse has its energy
    inner = (frequencies >= 1e4) & (frequencies <= 1e7)
    error = np.abs(shaper.response(2j * np.pi * frequencies[inner]) / transfer[inner] - 1)
    if np.max(error) > 0.05 or np.any(np.real(np.roots(shaper.polynomials()[1])) >= 0):
        raise ModelError(f"{np.max(error):.3f} of relative error or an unstable pole")
    return shaper


def gain_positions(positions_v, gains):
    """Charge gain against OUT's distance from its baseline, as a quadratic in volts."""
    positions_v, gains = np.asarray(positions_v), np.asarray(gains)
    if positions_v.size < 3 or positions_v.size != gains.size:
        raise ModelError("the gain across the window needs three positions or more")
    return np.polyfit(positions_v, gains / np.interp(0.0, np.sort(positions_v), gains[np.argsort(positions_v)]), 2)


def out_move(window_gain, start_v, linear_v):
    """OUT's move from start_v for a charge that would move it by linear_v at the baseline's gain.

    dV/dx = g(V) from x = 0 to linear_v, with g the charge gain against OUT's distance from its
    baseline, normalised there; a move that leaves the measured positions fails.
    """
    measured = np.asarray(window_gain["out_v"])
    shape = gain_positions(measured, window_gain["transfer"])
    solution = integrate.solve_ivp(lambda _, v: np.polyval(shape, v), (0.0, linear_v), [start_v],
                                   rtol=1e-10, atol=1e-12)
    end = solution.y[0, -1]
    low, high = np.min(measured), np.max(measured)
    margin = 1e-6 * (high - low)
    if not (low - margin <= min(start_v, end) and max(start_v, end) <= high + margin):
        raise ModelError(f"OUT goes from {start_v * 1e3:.2f} to {end * 1e3:.2f} mV, outside the gain measured "
                         f"from {low * 1e3:.2f} to {high * 1e3:.2f} mV")
    return end - start_v


# ---- noise ----

def enc_electrons(output_rms_v, chain):
    """ENC: rms output noise over the peak of one electron collected at once."""
    per_electron = abs(chain.peak(-ELECTRON_C, 1e-9))
    if not output_rms_v > 0:
        raise ModelError("the output noise is not positive")
    return output_rms_v / per_electron


def spectrum_rms(frequencies, density):
    """rms of a noise density (V/sqrt(Hz)) over its band."""
    frequencies, density = np.asarray(frequencies), np.asarray(density)
    if frequencies.size < 10 or np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("the noise spectrum is short, negative or not a number")
    return float(np.sqrt(np.trapezoid(density ** 2, frequencies)))


def noise_versus_capacitance(capacitances, spectra):
    """Per frequency, output noise power as a + b C + c C^2 (parallel, cross, series terms)."""
    capacitances = np.asarray(capacitances)
    power = np.asarray(spectra) ** 2
    if power.shape[0] != capacitances.size or capacitances.size < 3:
        raise ModelError("noise against capacitance needs spectra at three capacitances")
    return np.polyfit(capacitances, power, 2)


def shares(totals):
    """Each block's share of the output noise power, from ngspice's per-device rms totals.

    Names are onoise_total.m.PATH or onoise_total_r.PATH; a device's parts (.id, .1overf,
    _thermal and so on) are left out, since its total holds them.
    """
    groups = {}
    for name, value in totals.items():
        match = re.match(r"onoise_total[._][a-z]+\.(.+)$", name)
        if not match:
            continue
        path = match.group(1).split(".")
        if path[-1] in NOISE_PARTS or path[-1].endswith(("_thermal", "_1overf")):
            continue
        block = BLOCKS.get(path[0], "bench")
        if block == "loads" and len(path) > 2:
            block = BLOCKS.get(path[1], "loads")
        groups[block] = groups.get(block, 0.0) + value ** 2
    total = sum(groups.values())
    if not total > 0:
        raise ModelError("no device noise totals")
    return {block: power / total for block, power in sorted(groups.items())}


NOISE_PARTS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
BLOCKS = {"xa": "csa", "xb": "bias", "xd": "detector", "xl": "loads", "xshaper": "shaper",
          "xwindow": "window", "xdisc": "discriminator", "xsup": "supply", "xpins": "pins"}


# ---- events: pile-up and the reset dead time ----

@dataclass
class Sequencer:
    defer_s: float = 400e-9
    reset_s: float = 600e-9
    blank_s: float = 1.5e-6
    synchroniser_s: float = 2 * CLOCK_S


@dataclass
class Window:
    """Where the window comparators and the discriminator trip.

    high_v, low_v      OUT's rise and fall from its baseline after a reset to a window request
    threshold_v        VTHR - VREF in the counting sense, set on the board
    offset_v           discriminator's trip midpoint less VTHR
    hysteresis_v       discriminator's rising trip less its falling one
    baseline_v         shaper baseline less VREF, no leakage
    leakage_shift_v_a  the shaper baseline's move per ampere of leakage into IN, from the transistors;
                       None leaves it to the model's own ramp response
    high_delay_s, low_delay_s  each window comparator's delay from OUT's crossing to its request,
                       for a photon's edge
    release            OUT's level after a reset's release against its level before the reset:
                       (levels before, levels after, their change per ampere of leakage), each
                       from OUT's baseline; None releases OUT to its baseline

    The window and the threshold have no default: the model bench reads them from each corner's
    runs (model/bench.py). The offsets default to none.
    """

    high_v: float
    low_v: float
    threshold_v: float
    offset_v: float = 0.0
    hysteresis_v: float = 0.0
    baseline_v: float = 0.0
    leakage_shift_v_a: float | None = None
    high_delay_s: float = 0.0
    low_delay_s: float = 0.0
    release: tuple | None = None

    def released(self, before_v, leakage_a):
        """OUT's level, from its baseline, once a reset from before_v has released it."""
        if self.release is None:
            return 0.0
        levels, after, per_ampere = (np.asarray(values, float) for values in self.release)
        return float(np.interp(before_v, levels, after) + leakage_a * np.interp(before_v, levels, per_ampere))

    def static_shift(self, chain, leakage_a):
        """Shaper baseline less VREF that the event simulation does not make itself.

        The simulation passes OUT's leakage ramp through the shaper, which settles at the ramp's
        slope times n0 (H(s) / s at s = 0); the rest of the measured shift is added here.
        """
        shift = self.baseline_v
        if self.leakage_shift_v_a is not None and leakage_a != 0.0:
            own = chain.shaper.numerator[0] * ramp_slope(chain, 1.0)
            shift += (self.leakage_shift_v_a - own) * leakage_a
        return shift

    def trip_levels(self, chain, leakage_a, counting):
        """Discriminator's firing and re-arming levels for the simulated pulse, in the counting sense."""
        fire = (self.threshold_v + counting * (self.offset_v - self.static_shift(chain, leakage_a))
                + self.hysteresis_v / 2)
        return fire, fire - self.hysteresis_v


def ramp_slope(chain, leakage_a):
    """OUT's slope (V/s) for a leakage current into IN."""
    return chain.amplifier.sign * chain.amplifier.charge_gain(chain.capacitance_f) * leakage_a


def photon_train(rate_hz, duration_s, seed, low_kev=20.0, high_kev=50.0):
    """Poisson arrivals with energies uniform between low_kev and high_kev, as electrons."""
    generator = np.random.default_rng(seed)
    count = generator.poisson(rate_hz * duration_s)
    times = np.sort(generator.uniform(0.0, duration_s, count))
    energies = generator.uniform(low_kev, high_kev, count)
    return times, energies * 1e3 / PAIR_ENERGY_EV


def count(times_s, electrons, chain, window=None, sequencer=None, leakage_a=0.0, step_s=1e-9, gap_s=10e-6):
    """Counts of a photon train: the shaped sum against the threshold, outside blanking.

    OUT integrates every charge and the leakage; rising high_v over its baseline or falling low_v
    under it starts the sequencer's delay, the reset pulse returns OUT to baseline, and blanking runs from the
    pulse's start to blank_s after its end. A request that comes during the blanking starts the
    next pulse at its next clock, with no delay, as rtl/seq.sv does. Events more than gap_s apart
    are simulated as separate stretches, OUT's level carried between them. Returns (hits, resets,
    blanked seconds).
    """
    if window is None:
        raise ModelError("the count needs the corner's window (model/bench.py measures it)")
    sequencer = sequencer or Sequencer()
    times_s, electrons = np.asarray(times_s, float), np.asarray(electrons, float)
    if times_s.size != electrons.size or np.any(np.diff(times_s) < 0) or np.any(times_s < 0):
        raise ModelError("event times must be sorted, not negative, and match the charges")
    gain = chain.amplifier.sign * chain.amplifier.charge_gain(chain.capacitance_f)
    response = out_response(chain, step_s), shaper_step(chain, step_s)
    counting = np.sign(chain.peak(-ELECTRON_C))
    drift = ramp_slope(chain, leakage_a)
    levels = window.trip_levels(chain, leakage_a, counting)

    hits, resets, blanked, level, clock = 0, 0, 0.0, 0.0, 0.0
    for cluster in np.split(np.arange(times_s.size), np.nonzero(np.diff(times_s) > gap_s)[0] + 1):
        if cluster.size == 0:
            continue

        # leakage between stretches: each time it fills the window, a reset with no event near; its
        # slow crossing is in the trip distances, and the comparators' fast-edge delay is not added
        begin = max(clock, times_s[cluster[0]] - 1e-6)
        cycle = sequencer.synchroniser_s + sequencer.defer_s + sequencer.reset_s
        while drift != 0.0:
            edge = window.high_v if drift > 0 else -window.low_v
            reach = (edge - level) / drift
            if clock + max(reach, 0.0) + cycle > begin:
                break
            clock += max(reach, 0.0) + cycle
            level = window.released(edge + drift * (cycle - sequencer.reset_s), leakage_a)
            resets += 1
            blanked += sequencer.reset_s + min(sequencer.blank_s, begin - clock)
        level += drift * (begin - clock)
        found = _stretch(times_s[cluster] - begin, electrons[cluster], level, gain, drift, response, counting,
                         levels, window, sequencer, step_s, leakage_a)
        hits, resets, blanked = hits + found[0], resets + found[1], blanked + found[2]
        level, clock = found[3], begin + found[4]
    return hits, resets, blanked


def _stretch(times_s, electrons, level, gain, drift, response, counting, levels, window, sequencer, step_s,
             leakage_a=0.0):
    """One stretch of events from OUT's starting level; returns its counts, end level and length."""
    samples = int(np.ceil((times_s[-1] + 5e-6) / step_s))
    current = np.zeros(samples)
    np.add.at(current, np.minimum((times_s / step_s).astype(int), samples - 1), -ELECTRON_C * electrons)
    out_steps, sh_steps = response

    # OUT: each charge collected over its collection time through the amplifier's poles, and the
    # leakage ramp; resets found in time order
    moves = signal.fftconvolve(current, np.diff(out_steps, prepend=0.0))[:samples]
    out = level + np.cumsum(moves) * gain + drift * step_s * np.arange(samples)
    blanked = np.zeros(samples, bool)
    resets, index, blank_end = 0, 0, 0
    synchroniser = int(round(sequencer.synchroniser_s / step_s))
    while True:
        outside = np.nonzero((out[index:] > window.high_v) | (out[index:] < -window.low_v))[0]
        if outside.size == 0:
            break
        crossed = index + outside[0]
        request = crossed + int(round((window.high_delay_s if out[crossed] > 0 else window.low_delay_s) / step_s))
        # during blanking the sequencer goes from BLANK to PULSE on the clock that sees the request
        delay = CLOCK_S if request < blank_end else sequencer.defer_s
        start = request + synchroniser + int(round(delay / step_s))
        if start >= samples:
            break
        end = min(samples, start + int(round(sequencer.reset_s / step_s)))
        blank_end = min(samples, end + int(round(sequencer.blank_s / step_s)))
        release = window.released(out[start - 1], leakage_a)
        out[start:] -= out[end - 1] - release
        out[start:end] = release
        blanked[start:blank_end] = True
        resets += 1
        index = end

    # shaper output: OUT's moves through the shaper's step response
    shaped = signal.fftconvolve(np.diff(out, prepend=level), sh_steps)[:samples]

    # discriminator: one hit a crossing in the counting sense, re-armed below its falling trip
    rising = firings(counting * shaped, *levels)
    sensed = np.minimum(rising + synchroniser, samples - 1)
    hits = int(np.count_nonzero(~blanked[sensed]))
    return hits, resets, float(np.count_nonzero(blanked) * step_s), float(out[-1]), samples * step_s


def out_response(chain, step_s, collection_s=COLLECTION_S):
    """OUT's move for a charge collected at a constant current over collection_s, through the
    amplifier's closed-loop poles, per unit of its final move; sampled at step_s until it settles."""
    amplifier = chain.amplifier
    length = collection_s + 40 * (amplifier.a1_s + amplifier.a1_per_f * chain.capacitance_f) + 20 * step_s
    time = np.arange(0.0, length, step_s)
    collected = np.clip(time / max(collection_s, step_s), 0.0, 1.0)
    _, output, _ = signal.lsim(signal.lti([1.0], amplifier.denominator(chain.capacitance_f)), collected, time)
    return output


def shaper_step(chain, step_s, length_s=3e-6):
    """The shaper's output for a unit step of OUT, sampled at step_s."""
    time = np.arange(0.0, length_s, step_s)
    _, output = signal.step(signal.lti(*chain.shaper.polynomials()), T=time)
    return output


def firings(level, fire, rearm):
    """Indices where a comparator with hysteresis fires: level rises above fire, having been
    below rearm since its last firing (or since the start)."""
    if rearm > fire:
        raise ModelError("a re-arming level above the firing level is negative hysteresis")
    level = np.asarray(level)
    above, below = level > fire, level < rearm
    ups = np.nonzero(above[1:] & ~above[:-1])[0] + 1
    downs = np.nonzero(below[1:] & ~below[:-1])[0] + 1
    fired, armed, next_down = [], not above[0], 0
    for up in ups:
        while next_down < downs.size and downs[next_down] < up:
            armed, next_down = True, next_down + 1
        if armed:
            fired.append(up)
            armed = False
    return np.array(fired, dtype=int)


def parameters(chain, window, sequencer=None):
    """All model parameters as plain numbers, for the record files."""
    return {"amplifier": asdict(chain.amplifier), "shaper": asdict(chain.shaper),
            "capacitance_f": chain.capacitance_f, "window": asdict(window),
            "sequencer": asdict(sequencer or Sequencer())}


def from_parameters(values):
    return Chain(Amplifier(**values["amplifier"]), Shaper(**values["shaper"]), values["capacitance_f"])


def window_from_parameters(values):
    """The corner's window and discriminator from the record; a record without them fails."""
    try:
        return Window(**values["window"])
    except (KeyError, TypeError) as error:
        raise ModelError(f"the record's window is missing or garbled: {error}") from None
