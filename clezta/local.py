"""Clezta charge amplifier local-loop damping from driving-point impedances

The local loops have no break point that a bench can reach, so their damping is estimated from
the closed-loop poles. A current probe at a node inside a loop sees Z = Z_dead / (1 + T), whose
poles are the circuit's natural frequencies. A rational fit with poles common to the probed nodes
gives those poles, and each loop's pair is named by the run in which the other loop is held.
Each pair is then read as the closed-loop poles of a two-pole loop T = wu / (s (1 + s / w2)):
wn^2 = wu w2 and 2 zeta wn = w2, so the crossover and phase margin follow from zeta alone. This is
an estimate: the real loops have more poles, and they load each other and the main loop.
"""

import math

import numpy as np

from clezta import measure

# the fit's share of the sweep: pairs above the top half of the sweep only shape its tail
BAND_TOP = 0.5
# local-loop pairs are looked for above this multiple of the main-loop crossover
BAND_BOTTOM = 3.0
FIT_PAIRS = 7
FIT_ITERATIONS = 25
FIT_TOLERANCE = 0.05
SIGNIFICANT = 0.1


def read_impedance(path):
    """Frequency and complex voltage of a wrdata file of re(v) and im(v)."""
    freq, real, imag = measure.read_table(path, 2)
    if np.any(freq <= 0):
        raise measure.MeasureError(f"{path}: frequencies that are not positive")
    return freq, real + 1j * imag


def read_tian(voltage_path, current_path):
    """Main-loop gain from Tian's two runs (series voltage, then shunt current) at one break."""
    freq, v1r, v1i, i1r, i1i = measure.read_table(voltage_path, 4)
    freq2, v2r, v2i, i2r, i2i = measure.read_table(current_path, 4)
    if freq.size != freq2.size or np.any(np.abs(freq - freq2) > 1e-6 * freq):
        raise measure.MeasureError("Tian's two runs have different frequencies")
    v1, i1 = v1r + 1j * v1i, i1r + 1j * i1i
    v2, i2 = v2r + 1j * v2i, i2r + 1j * i2i
    return freq, -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def main_loop(freq, gain):
    """Crossover (Hz), phase margin (deg) and the number of unity crossings of a loop gain."""
    above = np.abs(gain) > 1
    changes = int(np.count_nonzero(above[1:] != above[:-1]))
    falls = np.flatnonzero(above[:-1] & ~above[1:])
    if falls.size == 0:
        raise measure.MeasureError("the main loop gain never falls through unity")
    k = falls[0]
    x0, x1 = math.log(freq[k]), math.log(freq[k + 1])
    m0, m1 = math.log(abs(gain[k])), math.log(abs(gain[k + 1]))
    share = m0 / (m0 - m1)
    crossover = math.exp(x0 + share * (x1 - x0))
    phase = np.unwrap(np.angle(gain))
    at = phase[k] + share * (phase[k + 1] - phase[k])
    return crossover, fold_margin(180.0 + math.degrees(at)), changes


def fold_margin(margin):
    """A phase margin in degrees folded into (-180, 180], whatever branch its phase was read on."""
    return 180.0 - (180.0 - margin) % 360.0


def _basis(s, poles):
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            columns.append(1 / (s - pole) + 1 / (s - np.conj(pole)))
            columns.append(1j / (s - pole) - 1j / (s - np.conj(pole)))
    return np.array(columns).T


def _relocate(poles, weights):
    size = len(weights)
    state = np.zeros((size, size))
    entry = np.zeros(size)
    k = 0
    for pole in poles:
        if pole.imag == 0:
            state[k, k] = pole.real
            entry[k] = 1
            k += 1
        else:
            state[k:k + 2, k:k + 2] = [[pole.real, pole.imag], [-pole.imag, pole.real]]
            entry[k] = 2
            k += 2
    zeros = np.linalg.eigvals(state - np.outer(entry, weights))
    # reflect unstable poles so that each iteration starts stable, as vector fitting does
    zeros = np.where(zeros.real > 0, -zeros.real + 1j * zeros.imag, zeros)
    found = []
    for zero in sorted(zeros, key=abs):
        if abs(zero.imag) <= 1e-9 * abs(zero):
            found.append(complex(zero.real, 0.0))
        elif zero.imag > 0:
            found.append(complex(zero))
    return found


def _solve(matrix, target):
    rows = np.vstack([matrix.real, matrix.imag])
    values = np.concatenate([target.real, target.imag])
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    return np.linalg.lstsq(rows / scale, values, rcond=None)[0] / scale


def fit_poles(freq, responses, pairs=FIT_PAIRS, iterations=FIT_ITERATIONS):
    """Poles common to several responses by vector fitting, with relative weighting.

    Returns the poles (one of each conjugate pair, imaginary part positive; real poles with zero
    imaginary part) in rad/s, the largest relative error of the fitted responses, and each pole's
    strength: the height of its term at its own frequency over the response there, the largest
    over the responses. A pole that the fit needs only to shape the data has a small strength.
    """
    freq = np.asarray(freq, dtype=float)
    if len(responses) == 0:
        raise measure.MeasureError("no response to fit")
    for response in responses:
        if response.shape != freq.shape:
            raise measure.MeasureError("a response and the frequencies differ in length")
        if np.any(response == 0) or not np.all(np.isfinite(response)):
            raise measure.MeasureError("a response with zero or non-finite values")
    s = 2j * np.pi * freq
    starts = np.geomspace(2 * np.pi * freq[0], 2 * np.pi * freq[-1], pairs)
    poles = [complex(-omega / 100, omega) for omega in starts]
    count = len(responses)
    for _ in range(iterations):
        phi = _basis(s, poles)
        size = phi.shape[1]
        blocks, targets = [], []
        for index, response in enumerate(responses):
            weight = 1 / np.abs(response)
            block = np.zeros((s.size, count * (size + 1) + size), dtype=complex)
            block[:, index * (size + 1):index * (size + 1) + size] = phi
            block[:, index * (size + 1) + size] = 1
            block[:, count * (size + 1):] = -response[:, None] * phi
            blocks.append(block * weight[:, None])
            targets.append(response * weight)
        solution = _solve(np.vstack(blocks), np.concatenate(targets))
        poles = _relocate(poles, solution[count * (size + 1):])

    phi = np.hstack([_basis(s, poles), np.ones((s.size, 1))])
    error = 0.0
    strength = np.zeros(len(poles))
    for response in responses:
        weight = 1 / np.abs(response)
        coefficients = _solve(phi * weight[:, None], response * weight)
        error = max(error, float(np.max(np.abs(phi @ coefficients - response) / np.abs(response))))
        k = 0
        for index, pole in enumerate(poles):
            # the resonant term's height at its own frequency over the response there
            size = np.abs(response[np.argmin(np.abs(np.log(freq * 2 * np.pi / abs(pole))))])
            if pole.imag == 0:
                term = abs(coefficients[k]) / abs(pole.real)
                k += 1
            else:
                term = abs(complex(coefficients[k], -coefficients[k + 1])) / abs(pole.real)
                k += 2
            strength[index] = max(strength[index], term / size)
    return poles, error, strength


def damping(pole):
    """Natural frequency (rad/s) and damping ratio of a complex pole."""
    return abs(pole), -pole.real / abs(pole)


def two_pole_loop(zeta):
    """Crossover over natural frequency, phase margin (deg) and closed-loop peaking (dB)."""
    if zeta <= 0:
        raise measure.MeasureError(f"a pole pair with damping {zeta:.3g} is not stable")
    ratio = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    margin = math.degrees(math.atan2(2 * zeta, ratio))
    if zeta < 1 / math.sqrt(2):
        peak = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    else:
        peak = 0.0
    return ratio, margin, peak


def loop_pair(alone, whole, low, high):
    """The loop's pole pair in the whole circuit.

    alone and whole are (poles, strengths) from fit_poles, alone from the run with the other loop
    held. Pairs between low and high (rad/s) of strength at least SIGNIFICANT count. The strongest
    such pair alone is the loop's own, and the whole circuit's pair nearest to it in log frequency
    is returned with it.
    """
    def band(poles, strengths):
        return [(p, w) for p, w in zip(poles, strengths)
                if p.imag > 0 and low <= abs(p) <= high and w >= SIGNIFICANT]

    own = band(*alone)
    if not own:
        raise measure.MeasureError(
            f"no complex pole pair between {low / 2e6 / math.pi:.3g} and {high / 2e6 / math.pi:.3g} MHz "
            "with the other loop held")
    pair_alone = max(own, key=lambda item: item[1])[0]
    candidates = band(*whole)
    if not candidates:
        raise measure.MeasureError("no complex pole pair in the local-loop band of the whole circuit")
    pair_whole = min((p for p, _ in candidates), key=lambda p: abs(math.log(abs(p) / abs(pair_alone))))
    if abs(math.log(abs(pair_whole) / abs(pair_alone))) > math.log(2):
        raise measure.MeasureError(
            f"the pair at {abs(pair_alone) / 2e6 / math.pi:.3g} MHz alone has no match within 2x in the whole circuit")
    return pair_whole, pair_alone


def report(folder):
    freq, gain = read_tian(folder / "local_tian_v.txt", folder / "local_tian_i.txt")
    crossover, margin, changes = main_loop(freq, gain)
    measure.print_figure("main_fc_mhz", crossover / 1e6)
    measure.print_figure("main_pm_deg", margin)
    measure.print_figure("main_crossings", changes)
    late = freq > BAND_BOTTOM * crossover
    if not np.any(late):
        raise measure.MeasureError("the sweep ends below three times the main-loop crossover")
    measure.print_figure("main_late_gain_db", 20 * math.log10(float(np.max(np.abs(gain[late])))))

    names = ["x", "q", "p", "g"]
    whole = []
    for name in names:
        node_freq, impedance = read_impedance(folder / f"local_{name}.txt")
        if node_freq.size != freq.size or np.any(np.abs(node_freq - freq) > 1e-6 * freq):
            raise measure.MeasureError(f"local_{name}.txt: frequencies differ from the main-loop runs")
        whole.append(impedance)
    whole_poles, whole_error, whole_strength = fit_poles(freq, whole)
    if whole_error > FIT_TOLERANCE:
        raise measure.MeasureError(f"the whole-circuit fit is {100 * whole_error:.2g} % off the impedances")
    measure.print_figure("fit_error_pct", 100 * whole_error)

    low = 2 * math.pi * BAND_BOTTOM * crossover
    high = 2 * math.pi * BAND_TOP * freq[-1]
    loops = [("loop1", ["x", "q"]), ("loop2", ["p", "g"])]
    for label, nodes in loops:
        alone = [read_impedance(folder / f"local_{name}_alone.txt")[1] for name in nodes]
        alone_poles, alone_error, alone_strength = fit_poles(freq, alone)
        if alone_error > FIT_TOLERANCE:
            raise measure.MeasureError(f"{label}: the fit with the other loop held is {100 * alone_error:.2g} % off")
        pair, own = loop_pair((alone_poles, alone_strength), (whole_poles, whole_strength), low, high)
        natural, zeta = damping(pair)
        ratio, pm_est, peak = two_pole_loop(zeta)
        fpeak = natural * math.sqrt(max(1 - 2 * zeta ** 2, 0.0)) / (2 * math.pi)
        crossing = natural * ratio / (2 * math.pi)
        own_natural, own_zeta = damping(own)
        print(f"{label}: pair at {natural / 2e6 / math.pi:.1f} MHz, zeta {zeta:.3f}; "
              f"alone {own_natural / 2e6 / math.pi:.1f} MHz, zeta {own_zeta:.3f}")
        measure.print_figure(f"{label}_fn_mhz", natural / (2e6 * math.pi))
        measure.print_figure(f"{label}_zeta", zeta)
        measure.print_figure(f"{label}_peak_db", peak)
        measure.print_figure(f"{label}_fpeak_mhz", fpeak / 1e6)
        measure.print_figure(f"{label}_fc_est_mhz", crossing / 1e6)
        measure.print_figure(f"{label}_fc_ratio", crossing / crossover)
        measure.print_figure(f"{label}_pm_est_deg", pm_est)
        measure.print_figure(f"{label}_alone_zeta", own_zeta)

