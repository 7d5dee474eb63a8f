"""Clezta channel model"""

import re
from dataclasses import dataclass, asdict
from pathlib import Path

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


# ---- the sequencer's phases, read from rtl/seq.sv ----

SEQUENCER_RTL = Path(__file__).resolve().parent.parent / "rtl" / "seq.sv"
PHASES = ("DEFER", "RESET", "SETTLE", "BLANK")


def read_phases(path=SEQUENCER_RTL):
    """Each phase's length (s) from the sequencer's localparam lines.

    Each phase has one line `localparam logic [M:0] PHASE_COUNT = W'dN;`, a comment after it
    allowed, where W = M + 1 bits hold N, the phase's length in clocks less one. A missing,
    repeated or garbled line fails, naming it.
    """
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ModelError(f"{path}: {error.strerror}") from None
    lengths = {}
    for phase in PHASES:
        name = f"{phase}_COUNT"
        found = [line for line in lines if re.search(rf"\blocalparam\b[^=]*\b{name}\b", line)]
        if not found:
            raise ModelError(f"{path}: no localparam line for {name}")
        if len(found) > 1:
            raise ModelError(f"{path}: {name} is declared {len(found)} times")
        match = re.fullmatch(rf"\s*localparam\s+logic\s*\[\s*(\d+)\s*:\s*0\s*\]\s*{name}\s*=\s*(\d+)'d(\d+)\s*;\s*(//.*)?",
                             found[0])
        if not match:
            raise ModelError(f"{path}: the {name} line is garbled: {found[0].strip()!r}")
        top, width, value = (int(group) for group in match.groups()[:3])
        if width != top + 1 or value >= 2 ** width:
            raise ModelError(f"{path}: {name} = {width}'d{value} does not fit logic [{top}:0]")
        lengths[phase] = (value + 1) * CLOCK_S
    return lengths


@dataclass
class Sequencer:
    """The sequencer's phases in seconds, as rtl/seq.sv runs them.

    A window request passes the two-clock synchroniser; from IDLE, DEFER runs defer_s, then RESET
    (RST and HOLD high) reset_s, SETTLE (HOLD alone) settle_s and BLANK blank_s, then IDLE again.
    Blanking runs from RESET's first clock to BLANK's end. A request seen in SETTLE or BLANK starts
    RESET at the next clock, with no DEFER; one in RESET is ignored.

    Sequencer() reads the four lengths from rtl/seq.sv (read_phases); lengths given by hand are
    for tests and trials.
    """

    defer_s: float | None = None
    reset_s: float | None = None
    settle_s: float | None = None
    blank_s: float | None = None
    synchroniser_s: float = 2 * CLOCK_S

    def __post_init__(self):
        given = [self.defer_s, self.reset_s, self.settle_s, self.blank_s]
        if all(length is None for length in given):
            lengths = read_phases()
            self.defer_s, self.reset_s, self.settle_s, self.blank_s = (lengths[phase] for phase in PHASES)
        elif any(length is None for length in given):
            raise ModelError("a sequencer needs all four phase lengths, or none to read them from rtl/seq.sv")

    @classmethod
    def from_rtl(cls, path=SEQUENCER_RTL):
        lengths = read_phases(path)
        return cls(*(lengths[phase] for phase in PHASES))

    @property
    def dead_s(self):
        """First clock of RESET to the end of BLANK."""
        return self.reset_s + self.settle_s + self.blank_s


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


# ---- events: pile-up, the hold and the reset dead time ----

# a stretch starts this long before its first event, or before an earlier leakage crossing,
# and runs this long after its last event
LEAD_S = 1e-6
TAIL_S = 5e-6

FATES = ("counted", "blanked", "delay", "other")


@dataclass
class Account:
    """A photon train's count.

    hits, resets and blanked_s (the union of every blanking, the train's first included);
    reset_starts_s, each RESET's first clock; fates, one of FATES a photon: counted (a counted
    hit fired after it arrived and before the next photon did), blanked (it arrived in RESET,
    SETTLE or BLANK), delay (it arrived between a window request and its RESET, so its pulse
    ends in the blanking) or other (pile-up, or under the threshold).
    """

    hits: int
    resets: int
    blanked_s: float
    reset_starts_s: np.ndarray
    fates: np.ndarray


@dataclass
class Trace:
    """One stretch on its grid of step_s from its start.

    out and shaped are OUT and SH less their baselines; held is where HOLD was closed and
    blanked where blanking ran; requests, starts, openings and blank_ends are each reset's window
    request, RESET's first clock, HOLD's opening and blanking's end; hits are the counted
    firings; end is the stretch's length and level_v OUT there. All times are sample indices.
    """

    step_s: float
    out: np.ndarray
    shaped: np.ndarray
    held: np.ndarray
    blanked: np.ndarray
    requests: np.ndarray
    starts: np.ndarray
    openings: np.ndarray
    blank_ends: np.ndarray
    hits: np.ndarray
    fates: np.ndarray
    end: int
    level_v: float


@dataclass
class _Channel:
    """What every stretch of one count shares."""

    window: Window
    sequencer: Sequencer
    leakage_a: float
    step_s: float
    gain: float
    drift: float
    out_steps: np.ndarray
    shaper_steps: np.ndarray
    ramp: np.ndarray
    counting: float
    levels: tuple


def _channel(chain, window, sequencer, leakage_a, step_s):
    steps = shaper_step(chain, step_s)
    counting = np.sign(chain.peak(-ELECTRON_C))
    return _Channel(window=window, sequencer=sequencer, leakage_a=leakage_a, step_s=step_s,
                    gain=chain.amplifier.sign * chain.amplifier.charge_gain(chain.capacitance_f),
                    drift=ramp_slope(chain, leakage_a), out_steps=out_response(chain, step_s), shaper_steps=steps,
                    ramp=np.cumsum(steps) * step_s, counting=counting,
                    levels=window.trip_levels(chain, leakage_a, counting))


def account(times_s, electrons, chain, window=None, sequencer=None, leakage_a=0.0, step_s=1e-9, gap_s=10e-6):
    """The count of a photon train, with each photon's fate (Account).

    OUT, from its baseline, is the sum of the charges through the amplifier's poles and the leakage
    ramp, OUT(t) = OUT(0) + A_q sum q_i r(t - t_i) + s t (s = ramp_slope), less what the resets take.
    OUT rising high_v over its baseline or falling low_v under it raises a request after the window
    comparator's delay; through the synchroniser, from IDLE it starts DEFER, seen in SETTLE or BLANK
    it starts RESET at the next clock (Sequencer). RESET holds OUT at window.released(OUT before it)
    and drops what arrives in it; OUT moves on from there once RST opens.

    The hold. The shaper, step response g and ramp response R(t) = integral of g from 0 to t, sees
    OUT only while HOLD is open; with b the last opening of HOLD (or the stretch's start),
        SH(t) = integral from b to t of g(t - u) dOUT(u)      while HOLD is open,
        SH(t) = 0 (its baseline)                               while HOLD is closed (RESET, SETTLE).
    So the reset step, the release pedestal, the charge and leakage ramp of RESET and SETTLE never
    reach the shaper, and after HOLD opens the leakage level returns as s R(t - b), to s n0. A photon
    in RESET is lost with OUT's move; one in SETTLE moves OUT (the window sees it) and is blanked.
    Left out: with HOLD closed the CR node sits at VREF and the active stage decays from its state
    at RESET's start with its own two poles; the model takes SH to its baseline at once, so earlier
    pulses' tails are clamped, not left to run, and the active stage's remainder at HOLD's opening
    (a few % of its level at RESET's start when the hold lasts four or five tau) is dropped. The hold
    switch's release on the CR node is not in it either.

    The discriminator fires where counting x SH rises over its firing level, re-armed below its
    falling one (Window.trip_levels); a firing counts if it reaches the sequencer, through its
    synchroniser, outside blanking.

    Bookkeeping. The train starts at the end of a reset (RST falling, as after RST_N's release),
    OUT at its baseline: HOLD opens settle_s later and blanking ends blank_s after that. Events
    more than gap_s apart are simulated as separate stretches on a grid of step_s, each from LEAD_S
    before its first event. Between stretches the leakage's resets are played analytically, each
    from OUT's crossing of the window edge (the comparators' fast-edge delay is not added to a slow
    crossing), as long as its blanking ends before the next stretch begins; otherwise the stretch
    begins LEAD_S before that crossing, so that the reset comes at its true time. The shaper's
    returning leakage level is carried into a stretch as s (R(t - b) - R(t)), t from its start.
    """
    if window is None:
        raise ModelError("the count needs the corner's window (model/bench.py measures it)")
    times_s, electrons = np.asarray(times_s, float), np.asarray(electrons, float)
    if times_s.size != electrons.size or np.any(np.diff(times_s) < 0) or np.any(times_s < 0):
        raise ModelError("event times must be sorted, not negative, and match the charges")
    sequencer = sequencer or Sequencer()
    channel = _channel(chain, window, sequencer, leakage_a, step_s)
    drift = channel.drift

    # the train's start: the end of a reset
    level, clock = 0.0, 0.0
    opened, blank_until = sequencer.settle_s, sequencer.settle_s + sequencer.blank_s
    blanks, starts, hits = [(0.0, blank_until)], [], 0
    fates = np.full(times_s.size, "other", dtype="<U7")
    for cluster in np.split(np.arange(times_s.size), np.nonzero(np.diff(times_s) > gap_s)[0] + 1):
        if cluster.size == 0:
            continue
        first = times_s[cluster[0]]
        if first < clock:
            raise ModelError(f"an event at {first * 1e6:.3f} us falls in the last stretch's tail; gap_s is too short")
        natural = max(clock, first - LEAD_S)
        begin = natural

        # leakage resets between stretches
        while drift != 0.0:
            edge = window.high_v if drift > 0 else -window.low_v
            crossed = clock + max((edge - level) / drift, 0.0)
            if crossed >= natural:
                break
            seen = crossed + sequencer.synchroniser_s
            start = seen + (CLOCK_S if seen < blank_until else sequencer.defer_s)
            opening = start + sequencer.reset_s + sequencer.settle_s
            blank_end = opening + sequencer.blank_s
            if blank_end > natural:
                begin = max(clock, crossed - LEAD_S)
                break
            level = window.released(level + drift * (start - clock), leakage_a)
            clock, opened, blank_until = start + sequencer.reset_s, opening, blank_end
            starts.append(start)
            blanks.append((start, blank_end))
        level += drift * (begin - clock)

        found = _stretch(times_s[cluster] - begin, electrons[cluster], level, opened - begin, blank_until - begin,
                         channel)
        hits += found.hits.size
        starts += list(begin + found.starts * step_s)
        blanks += [(begin + start * step_s, begin + end * step_s) for start, end in zip(found.starts, found.blank_ends)]
        fates[cluster] = found.fates
        if found.starts.size:
            opened, blank_until = begin + found.openings[-1] * step_s, begin + found.blank_ends[-1] * step_s
        clock, level = begin + found.end * step_s, found.level_v
    return Account(hits, len(starts), _union_s(blanks), np.array(starts), fates)


def count(times_s, electrons, chain, window=None, sequencer=None, leakage_a=0.0, step_s=1e-9, gap_s=10e-6):
    """(hits, resets, blanked seconds) of a photon train; see account."""
    found = account(times_s, electrons, chain, window, sequencer, leakage_a, step_s, gap_s)
    return found.hits, found.resets, found.blanked_s


def trace(times_s, electrons, chain, window, sequencer, leakage_a=0.0, step_s=1e-9, level_v=0.0, opened_s=-np.inf,
          blank_until_s=-np.inf):
    """A train as one stretch from time 0, with its traces (Trace), for plots and tests.

    By default the channel has long settled: OUT at level_v, HOLD open and blanking over.
    """
    times_s, electrons = np.asarray(times_s, float), np.asarray(electrons, float)
    if times_s.size == 0 or times_s.size != electrons.size or np.any(np.diff(times_s) < 0) or np.any(times_s < 0):
        raise ModelError("event times must be sorted, not negative, and match the charges")
    return _stretch(times_s, electrons, level_v, opened_s, blank_until_s,
                    _channel(chain, window, sequencer, leakage_a, step_s))


def _stretch(times_s, electrons, level, opened_s, blank_until_s, channel):
    """One stretch of events from OUT's level at its start; HOLD last opened at opened_s and
    blanking ends at blank_until_s, both from the stretch's start (either may lie before it)."""
    step, window, sequencer = channel.step_s, channel.window, channel.sequencer

    def samples(seconds):
        return int(round(seconds / step))

    def sample_at(seconds):
        return int(np.ceil(seconds / step)) if np.isfinite(seconds) else (-1 if seconds < 0 else 2 ** 62)

    # room after the events for a reset requested at their end to run to its blanking's end
    events = int(np.ceil((times_s[-1] + TAIL_S) / step))
    room = samples(max(window.high_delay_s, window.low_delay_s) + sequencer.synchroniser_s + sequencer.defer_s
                   + sequencer.dead_s) + 2 * samples(CLOCK_S) + 1
    total = events + room
    arrivals = np.minimum((times_s / step).astype(int), events - 1)
    current = np.zeros(total)
    np.add.at(current, arrivals, -ELECTRON_C * electrons)

    # OUT: each charge collected over its collection time through the amplifier's poles, and the
    # leakage ramp; resets found in time order
    moves = signal.fftconvolve(current, np.diff(channel.out_steps, prepend=0.0))[:total]
    out = level + np.cumsum(moves) * channel.gain + channel.drift * step * np.arange(total)
    synchroniser, clock = samples(sequencer.synchroniser_s), samples(CLOCK_S)
    blank_end = sample_at(blank_until_s)
    requests, starts, openings, blank_ends = [], [], [], []
    index, stop = 0, None
    while True:
        outside = np.nonzero((out[index:] > window.high_v) | (out[index:] < -window.low_v))[0]
        if outside.size == 0:
            break
        crossed = index + outside[0]
        request = crossed + samples(window.high_delay_s if out[crossed] > 0 else window.low_delay_s)
        seen = request + synchroniser
        start = seen + (clock if seen < blank_end else samples(sequencer.defer_s))
        end = start + samples(sequencer.reset_s)
        opening = end + samples(sequencer.settle_s)
        if (crossed >= events and crossed >= blank_end) or opening + samples(sequencer.blank_s) >= total:
            # past the events: the next stretch, or the play between stretches, takes this crossing at its time
            stop = crossed
            break
        blank_end = opening + samples(sequencer.blank_s)
        release = window.released(out[start - 1], channel.leakage_a)
        out[start:] -= out[end - 1] - release
        out[start:end] = release
        requests.append(request)
        starts.append(start)
        openings.append(opening)
        blank_ends.append(blank_end)
        index = end
    finish = stop if stop is not None else max([events] + blank_ends)

    # where HOLD was closed and where blanking ran
    held, blanked = np.zeros(finish, bool), np.zeros(finish, bool)
    held[:max(sample_at(opened_s), 0)] = True
    blanked[:max(sample_at(blank_until_s), 0)] = True
    delayed = np.zeros(total, bool)
    for request, start, opening, end in zip(requests, starts, openings, blank_ends):
        held[start:opening] = True
        blanked[start:end] = True
        delayed[request:start] = True

    # shaper output: OUT's moves while HOLD is open, each run of it from the shaper's baseline
    shaped = np.zeros(finish)
    edges = np.flatnonzero(np.diff(np.concatenate([[0], (~held).astype(int), [0]])))
    for first, last in zip(edges[0::2], edges[1::2]):
        steps = np.diff(out[first:last], prepend=level if first == 0 else out[first])
        shaped[first:last] = signal.fftconvolve(steps, channel.shaper_steps)[:last - first]
        if first == 0 and channel.drift != 0.0:
            # the leakage ramp since HOLD's last opening before the stretch
            since = np.arange(last) - sample_at(opened_s) if np.isfinite(opened_s) else np.full(last, 2 ** 62)
            ramp = channel.ramp
            shaped[:last] += channel.drift * (ramp[np.minimum(since, ramp.size - 1)]
                                              - ramp[np.minimum(np.arange(last), ramp.size - 1)])

    # discriminator: one hit a crossing in the counting sense, re-armed below its falling trip,
    # counted if the synchronised crossing reaches the sequencer outside blanking
    rising = firings(channel.counting * shaped, *channel.levels)
    sensed = np.minimum(rising + synchroniser, finish - 1)
    hits = rising[~blanked[sensed]]

    # each photon's fate
    fates = np.full(times_s.size, "other", dtype="<U7")
    fates[delayed[arrivals]] = "delay"
    fates[blanked[np.minimum(arrivals, finish - 1)]] = "blanked"
    owners = np.searchsorted(arrivals, hits, side="right") - 1
    fates[owners[owners >= 0]] = "counted"
    return Trace(step, out[:finish], shaped, held, blanked, np.array(requests, int), np.array(starts, int),
                 np.array(openings, int), np.array(blank_ends, int), hits, fates, finish, float(out[finish]))


def _union_s(intervals):
    """Length of the union of (start, end) intervals."""
    length, reach = 0.0, -np.inf
    for start, end in sorted(intervals):
        if end > reach:
            length += end - max(start, reach)
            reach = end
    return length


# ---- count loss ----

def threshold_electrons(chain, window):
    """The threshold as a photon's electrons: threshold_v over the peak of one electron."""
    return window.threshold_v / abs(chain.peak(-ELECTRON_C))


def trip_electrons(chain, window, leakage_a):
    """The smallest photon, in electrons, whose pulse alone fires the discriminator on the settled
    baseline: its firing level less the shaper's own leakage level, over one electron's peak."""
    counting = np.sign(chain.peak(-ELECTRON_C))
    fire, _ = window.trip_levels(chain, leakage_a, counting)
    own = chain.shaper.numerator[0] * ramp_slope(chain, leakage_a)
    return (fire - counting * own) / abs(chain.peak(-ELECTRON_C))


def count_loss(found, electrons, threshold_e, trip_e=None):
    """Count loss in % of the photons above threshold_e, and its parts by cause, in % of them too.

    loss = 100 (1 - hits / photons above threshold); blanked and delay are the photons above
    threshold of those fates; other is the rest of the loss (pile-up, net of photons under the
    threshold that pile-up lifts over it), so that the three add up to the loss. Given trip_e
    (trip_electrons), under_trip is the part of other that lies above threshold_e but under it:
    photons lost to the discriminator's offsets and the baseline's shifts, not to pile-up.
    """
    electrons = np.asarray(electrons, float)
    if electrons.size != found.fates.size:
        raise ModelError("the count's fates and the photons do not match")
    above = electrons > threshold_e
    photons = int(np.count_nonzero(above))
    if photons == 0:
        raise ModelError("no photon lies above the threshold")
    loss = 100.0 * (1.0 - found.hits / photons)
    blanked = 100.0 * np.count_nonzero(above & (found.fates == "blanked")) / photons
    delay = 100.0 * np.count_nonzero(above & (found.fates == "delay")) / photons
    figures = {"photons": photons, "loss": float(loss), "blanked": float(blanked), "delay": float(delay),
               "other": float(loss - blanked - delay)}
    if trip_e is not None:
        under = above & (electrons < trip_e) & (found.fates == "other")
        figures["under_trip"] = 100.0 * np.count_nonzero(under) / photons
    return figures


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
