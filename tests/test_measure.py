"""Measurement tests against a known CR-RC^2 response"""

import numpy as np
import pytest

from clezta import measure

TAU = 100e-9
TIME = np.linspace(0, 3e-6, 30001)


def shaped(amplitude, start=1e-6):
    return 1.0 + measure.crrc2(TIME, TAU, amplitude, start)


def test_crrc2_peak_and_time():
    v = measure.crrc2(TIME, TAU, 1.0, 0.0)
    assert np.max(v) == pytest.approx(2 * np.exp(-2), rel=1e-6)
    assert TIME[np.argmax(v)] == pytest.approx(2 * TAU, rel=1e-3)


def test_pulse_peak_positive_and_negative():
    for amplitude in (0.05, -0.05):
        v = shaped(amplitude)
        sign = 1 if amplitude > 0 else -1
        peak = measure.pulse_peak(TIME, v, 1e-6, 1.6e-6, 1.0, sign)
        assert peak == pytest.approx(0.2707 * amplitude, rel=1e-3)


def test_pulse_peak_inverted_sign_fails_tolerance():
    # a negative pulse measured as positive gives no plausible positive peak
    v = shaped(-0.05)
    peak = measure.pulse_peak(TIME, v, 1e-6, 1.6e-6, 1.0, 1)
    assert peak < 0.2707 * 0.05 * 0.5


def test_pulse_peak_catches_factor_two():
    v = shaped(0.1)
    peak = measure.pulse_peak(TIME, v, 1e-6, 1.6e-6, 1.0, 1)
    assert peak != pytest.approx(0.2707 * 0.05, rel=0.1)


def test_rise_time_of_single_pole_step_both_ways():
    tau = 10e-9
    step = np.where(TIME > 1e-6, 1 - np.exp(-(TIME - 1e-6) / tau), 0.0)
    for sign in (1, -1):
        rise, height = measure.rise_time(TIME, sign * step, 0.9e-6, (0.5e-6, 0.9e-6), (2e-6, 2.5e-6))
        assert rise == pytest.approx(np.log(9) * tau, rel=0.02)
        assert height == pytest.approx(sign, rel=1e-3)


def test_rise_time_swapped_windows_give_inverted_step():
    tau = 10e-9
    step = np.where(TIME > 1e-6, 1 - np.exp(-(TIME - 1e-6) / tau), 0.0)
    with pytest.raises(measure.MeasureError):
        measure.rise_time(TIME, step, 0.9e-6, (2e-6, 2.5e-6), (0.5e-6, 0.9e-6))


def test_nonlinearity_of_a_line_is_zero_and_of_a_bend_is_found():
    charges = np.array([-1, -0.5, -0.25, 0.25, 0.5, 1.0])
    inl, slope = measure.nonlinearity_percent(charges, 0.27 * charges + 0.01, 1.0)
    assert inl == pytest.approx(0.0, abs=1e-9)
    assert slope == pytest.approx(0.27)
    bent = 0.27 * charges * (1 - 0.02 * charges**2)
    inl, _ = measure.nonlinearity_percent(charges, bent, 1.0)
    assert 0.3 < inl < 1.5


def test_nonlinearity_needs_distinct_charges():
    with pytest.raises(measure.MeasureError):
        measure.nonlinearity_percent([1, 1, 1], [0.2, 0.3, 0.4], 1.0)


def test_settle_time_and_unsettled_run():
    v = 1 - np.exp(-TIME / 100e-9)
    t = measure.settle_time(TIME, v, 1.0, 1e-3)
    assert t == pytest.approx(np.log(1000) * 100e-9, rel=0.01)
    ramp = TIME * 1e6
    with pytest.raises(measure.MeasureError):
        measure.settle_time(TIME, ramp, 0.0, 1e-3)


def test_count_errors_missed_and_extra_in_both_orders():
    windows = [(0, 1, 1), (1, 2, 0), (2, 3, 2)]
    assert measure.count_errors([0.5, 2.1, 2.2], windows) == 0
    assert measure.count_errors([0.5, 2.1], windows) == 1
    assert measure.count_errors([0.5, 1.5, 2.1, 2.2], windows) == 1
    assert measure.count_errors([0.5, 2.1, 2.2, 5.0], windows) == 1
    assert measure.count_errors([2.2, 2.1, 0.5], windows) == 0


def test_rising_edges_ignores_falling():
    v = np.where((TIME > 1e-6) & (TIME < 2e-6), 1.8, 0.0)
    edges = measure.rising_edges(TIME, v, 0.9)
    assert edges.size == 1
    assert edges[0] == pytest.approx(1e-6, abs=1e-9)


def test_read_table_rejects_missing_and_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "absent.txt", 1)
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-9 nan?\n2e-9 3\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad, 1)
    short = tmp_path / "short.txt"
    short.write_text("0 1 0\n1 2 1\n2 3 2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(short, 1)
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 5\n1 2 1 6\n2 3 2 7\n")
    time, first, second = measure.read_table(good, 2)
    assert list(second) == [5, 6, 7]


def test_largest_excursion_keeps_the_sign():
    time = np.linspace(0, 2e-6, 2001)
    up = 1.0 + measure.crrc2(time, 100e-9, 2e-3, 0.5e-6)
    down = 1.0 - measure.crrc2(time, 100e-9, 4e-3, 0.5e-6)
    assert measure.largest_excursion(time, up, 0.5e-6, 2e-6, 1.0) == pytest.approx(0.2707 * 2e-3, rel=0.01)
    assert measure.largest_excursion(time, down, 0.5e-6, 2e-6, 1.0) == pytest.approx(-0.2707 * 4e-3, rel=0.01)


def test_largest_excursion_picks_the_larger_in_both_orders():
    time = np.linspace(0, 2e-6, 2001)
    small, large = measure.crrc2(time, 100e-9, 1e-3, 0.2e-6), measure.crrc2(time, 100e-9, 3e-3, 1.0e-6)
    for wave in (small - large, large - small):
        found = measure.largest_excursion(time, wave, 0, 2e-6, 0.0)
        assert abs(found) == pytest.approx(0.2707 * 3e-3, rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.largest_excursion(time, small, 3e-6, 4e-6, 0.0)


def kicked_steps(low, high, kick, period=10e-9, span=50e-9):
    """A level of `low` that steps to `high` halfway, with a 0.2 ns kick of `kick` after every
    clock edge, sampled a hundred times more densely during each kick, as ngspice does."""
    times, values = [], []
    for n in range(int(round(span / period))):
        edge = n * period
        value = low if edge < span / 2 else high
        dense = np.linspace(edge, edge + 0.2e-9, 101)
        times += list(dense) + [edge + 0.2e-9 + 1e-12, edge + period - 1e-12]
        values += [value + kick] * 101 + [value, value]
    return np.array(times), np.array(values)


def test_level_weighs_time_not_samples():
    time, value = kicked_steps(1.0, 1.0, 0.1)
    # 2 % of the time at +0.1 V: a mean of the samples would read about +0.098
    assert measure.level(time, value, 0, 50e-9) == pytest.approx(1.002, abs=2e-4)


def test_period_means_follow_the_step_in_order():
    time, value = kicked_steps(1.0, 1.01, 0.1)
    means = measure.period_means(time, value, 0, 50e-9, 10e-9)
    assert means.size == 5
    assert means[0] == pytest.approx(1.002, abs=2e-4)
    assert means[-1] == pytest.approx(1.012, abs=2e-4)
    reverse = measure.period_means(time, value[::-1].copy(), 0, 50e-9, 10e-9)
    assert reverse[0] > reverse[-1]


def test_period_means_need_a_whole_period():
    time, value = kicked_steps(1.0, 1.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.period_means(time, value, 0, 5e-9, 10e-9)
