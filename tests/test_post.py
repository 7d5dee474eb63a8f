"""Bench post-processing tests on synthetic waveforms"""

import re
from pathlib import Path

import numpy as np
import pytest

from clezta import measure, post
from model import clezta as model_clezta

TAU = 100e-9


def write_table(path, time, *columns):
    rows = []
    for index, t in enumerate(time):
        rows.append(" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns))
    path.write_text("\n".join(rows) + "\n")


PHASES = Path(__file__).resolve().parent / "cases" / "seq_phases.sv"
# the case's SETTLE and BLANK, 50 and 430 ns
CASE_SETTLE_US, CASE_BLANK_US = 0.05, 0.43


def lin_waveforms(bend=0.0, blank_us=CASE_BLANK_US, blank_error=0.0):
    """Shaper output for the lin bench's events: 12 mV per full scale, a peak bent by `bend`; the
    events after the two late resets arrive blank_us after HOLD opens, each on a shaper level that
    stays blank_error V off its later baseline through the pulse."""
    us = np.arange(0, 33.4, 0.002)
    time = us * 1e-6
    shaped = np.full(time.shape, 1.0)
    test = np.zeros(time.shape)
    hold = np.where(us < 1.0 + CASE_SETTLE_US, 1.8, 0.0)
    for start, charge in post.LIN_EVENTS:
        amplitude = 0.0443 * charge * (1 + bend * abs(charge))
        shaped = shaped + measure.crrc2(time, TAU, amplitude, start * 1e-6)
    for reset in post.LIN_BLANK_RESETS:
        opened = reset + 0.41 + CASE_SETTLE_US
        hold[(us >= reset) & (us < opened)] = 1.8
        event = opened + blank_us
        shaped = shaped + measure.crrc2(time, TAU, 0.0443 * (1 + bend), event * 1e-6)
        shaped[(us >= event) & (us < event + 0.6)] += blank_error
        after = us >= event
        test[after] -= 0.0178 * np.clip((us[after] - event) / 0.08, 0.0, 1.0)
    out = np.full(time.shape, 1.3)
    return time, shaped, out, hold, test


def lin_figures(tmp_path, capsys, **kwargs):
    write_table(tmp_path / "lin.txt", *lin_waveforms(**kwargs))
    post.lin(tmp_path, PHASES)
    return printed_figures(capsys.readouterr().out)


def test_lin_straight_line(tmp_path, capsys):
    figures = lin_figures(tmp_path, capsys)
    assert figures["inl_pct"] < 0.05
    assert figures["fs_peak_mv"] == pytest.approx(0.2707 * 44.3, rel=0.01)


def test_lin_bent_line(tmp_path, capsys):
    # a gain 4 % higher at full scale than at half scale is about 1 % off one line
    assert 0.5 < lin_figures(tmp_path, capsys, bend=0.04)["inl_pct"] < 2.0


@pytest.mark.parametrize("error", [0.0003, -0.0003])
def test_lin_event_on_an_unsettled_baseline(tmp_path, capsys, error):
    # 0.3 mV left at the end of blanking is 2.5 % of the full-scale peak on one of 14 events
    inl = lin_figures(tmp_path, capsys, blank_error=error)["inl_pct"]
    assert 1.0 < inl < 3.0


def test_lin_event_away_from_the_end_of_blanking_fails(tmp_path):
    write_table(tmp_path / "lin.txt", *lin_waveforms(blank_us=0.53))
    with pytest.raises(measure.MeasureError):
        post.lin(tmp_path, PHASES)


def test_lin_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.lin(tmp_path, PHASES)


def window_waveforms(high_threshold, low_threshold, pedestal, step=0.0445, drift=0.0, first_step=None,
                     leakage=0.0):
    """OUT of the window bench: each side's event and approach to its threshold, then a reset.

    Each threshold is the distance from the baseline that the reset before it left; the reset
    leaves the baseline `pedestal` past its start in the direction of the trip, OUT drifts by
    `drift` V/us after each release, and by `leakage` V/us all the time.
    """
    us = np.arange(0, 9.9, 0.002)
    out = np.full(us.shape, 1.3)
    high = np.zeros(us.shape)
    low = np.zeros(us.shape)
    reset = np.zeros(us.shape)
    base = 1.3
    starts = [side[1] - 0.5 for side in post.WINDOW_SIDES] + [us[-1] + 1]
    for index, ((side, event, approach, end), threshold) in enumerate(zip(post.WINDOW_SIDES, (high_threshold, low_threshold))):
        size = step if first_step is None or side < 0 else first_step
        part = (us >= starts[index]) & (us < starts[index + 1])
        trip = approach + (threshold - size) / 0.025
        ramp = np.clip(np.minimum(us, trip + 0.03) - approach, 0, None)
        level = base + side * size * np.clip((us - event) / 0.08, 0, 1) + side * 0.025 * ramp
        pulse_start, pulse_end = trip + 0.42, trip + 1.02
        after = base + side * pedestal
        level = np.where(us >= pulse_start, after + drift * np.clip(us - pulse_end, 0, None), level)
        out = np.where(part, level, out)
        request = high if side > 0 else low
        request[(us >= trip) & (us < pulse_start + 0.05)] = 1.8
        reset[(us >= pulse_start) & (us < pulse_end)] = 1.8
        base = after + drift * (starts[index + 1] - pulse_end)
    out = out + leakage * us
    return us * 1e-6, out, high, low, reset


@pytest.mark.parametrize("high_threshold,low_threshold", [(0.0645, 0.0700), (0.0700, 0.0645)])
def test_window_picks_the_nearer_and_the_farther_side(tmp_path, capsys, high_threshold, low_threshold):
    write_table(tmp_path / "window.txt", *window_waveforms(high_threshold, low_threshold, 0.002))
    post.window(tmp_path)
    printed = capsys.readouterr().out
    figure = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
    near, far = min(high_threshold, low_threshold), max(high_threshold, low_threshold)
    assert figure["hold_fs"] == pytest.approx((near - 0.002) / 0.0445, rel=0.02)
    assert figure["reset_fs"] == pytest.approx((far - 0.002) / 0.0445 + 2, rel=0.02)
    assert figure["hold_worst_fs"] == pytest.approx((near - 0.008) / 0.0445, rel=0.02)
    assert figure["reset_worst_fs"] == pytest.approx((far + 0.004) / 0.0445 + 2, rel=0.02)


def test_window_baseline_taken_at_the_release(tmp_path, capsys):
    # OUT keeps drifting at 20 mV/us after the switch opens; the baseline is its level at the release
    write_table(tmp_path / "window.txt", *window_waveforms(0.0645, 0.0645, 0.002, drift=-0.02))
    post.window(tmp_path)
    hold = float(capsys.readouterr().out.split("hold_fs = ")[1].split()[0])
    assert hold == pytest.approx((0.0645 - 0.002) / 0.0445, rel=0.02)


def test_window_leakage_slope_is_removed(tmp_path, capsys):
    # the leakage moves OUT by -2.5 mV/us throughout: the step keeps its size, and the high side's
    # distance grows by the leakage's fall from the trip to the release, 1.02 us later
    write_table(tmp_path / "window.txt", *window_waveforms(0.0645, 0.0700, 0.002, leakage=-0.0025))
    post.window(tmp_path)
    printed = capsys.readouterr().out
    figure = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines() if " = " in line}
    assert figure["hold_fs"] == pytest.approx((0.0645 - 0.002 + 0.0025 * 1.02) / 0.0445, rel=0.003)


def test_window_trip_after_the_approach_fails(tmp_path):
    write_table(tmp_path / "window.txt", *window_waveforms(0.0645 + 0.05, 0.0645, 0.002))
    with pytest.raises(measure.MeasureError):
        post.window(tmp_path)


def test_window_step_of_the_wrong_sign_fails(tmp_path):
    write_table(tmp_path / "window.txt", *window_waveforms(0.0645, 0.0645, 0.002, first_step=-0.0445))
    with pytest.raises(measure.MeasureError):
        post.window(tmp_path)


def test_window_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        post.window(tmp_path)


RECOVERY_FILES = [name for name, _ in post.RECOVERY_RUNS]


def recovery_waveforms(side, tail, blank_end=3.26):
    """Shaper after a reset pulse from 2.37 to 2.78 us: an exponential tail `tail` V at the pulse end;
    BUSY from the window's request at 1.95 us to the end of blanking."""
    us = np.arange(0, 5.6, 0.002)
    time = us * 1e-6
    shaped = np.full(us.shape, 1.0003)
    after = us >= 2.78
    shaped[after] += tail * np.exp(-(us[after] - 2.78) / 0.5)
    shaped += measure.crrc2(time, TAU, side * 0.0443, 5.2e-6)
    out = np.full(us.shape, 1.3)
    reset = np.where((us >= 2.37) & (us < 2.78), 1.8, 0.0)
    busy = np.where(((us >= 1.95) & (us < blank_end)) | (us < 0.95), 1.8, 0.0)
    return time, shaped, out, reset, busy


def write_recovery(folder, tails, blank_ends=None):
    for index, ((name, side), tail) in enumerate(zip(post.RECOVERY_RUNS, tails)):
        blank_end = blank_ends[index] if blank_ends else 3.26
        write_table(folder / name, *recovery_waveforms(side, tail, blank_end))


def printed_figure(printed, name):
    return float(printed.split(f"{name} = ")[1].split()[0])


FULL_SCALE_PEAK_V = 0.2707 * 0.0443


@pytest.mark.parametrize("tails", [(0.01, 0.001, 0.0, -0.002), (0.001, 0.0, -0.002, -0.01)])
def test_recovery_takes_the_worse_run(tmp_path, capsys, tails):
    write_recovery(tmp_path, tails)
    post.recovery(tmp_path)
    printed = capsys.readouterr().out
    worst = max(abs(tail) for tail in tails)
    # 2 us after the pulse, and from the end of blanking at 3.26 us on
    assert printed_figure(printed, "residual_pct") == pytest.approx(100 * worst * np.exp(-4.0) / FULL_SCALE_PEAK_V, rel=0.03)
    assert printed_figure(printed, "blank_end_pct") == pytest.approx(
        100 * worst * np.exp(-0.48 / 0.5) / FULL_SCALE_PEAK_V, rel=0.03)
    assert printed_figure(printed, "dead_time_us") == pytest.approx(0.89, abs=0.003)


@pytest.mark.parametrize("blank_ends", [(3.26, 3.5, 3.26, 3.3), (3.3, 3.26, 3.5, 3.26)])
def test_recovery_dead_time_takes_the_longest(tmp_path, capsys, blank_ends):
    write_recovery(tmp_path, (0.0, 0.0, 0.0, 0.0), blank_ends)
    post.recovery(tmp_path)
    assert printed_figure(capsys.readouterr().out, "dead_time_us") == pytest.approx(3.5 - 2.37, abs=0.003)


def test_recovery_averages_the_clock_kick(tmp_path, capsys):
    """A 0.3 ns kick of 0.5 mV after every clock edge, in the baseline too, is no residual; a tail is."""
    sides = {}
    for tail in (0.0, 0.01):
        time, shaped, out, reset, busy = recovery_waveforms(1, tail)
        us = time * 1e6
        edges = np.arange(0, 560) * 0.01
        kicks = (edges[:, None] + np.linspace(0, 0.0003, 7)).ravel()
        fine = np.unique(np.concatenate([us, kicks, edges - 1e-6, edges + 0.0003 + 1e-6]))
        phase = fine - np.floor(fine / 0.01 + 1e-6) * 0.01
        shaped = np.interp(fine, us, shaped) + np.where(phase <= 0.0003 + 1e-9, 0.0005, 0.0)
        write_recovery(tmp_path, (0.0, 0.0, 0.0, 0.0))
        write_table(tmp_path / RECOVERY_FILES[0], fine * 1e-6, shaped, np.full(fine.shape, 1.3),
                    np.interp(fine, us, reset), np.interp(fine, us, busy))
        post.recovery(tmp_path)
        sides[tail] = printed_figure(capsys.readouterr().out, "residual_pct")
    # the kick alone would read 0.0005 / 0.012 = 4 %
    assert sides[0.0] < 0.05
    assert sides[0.01] == pytest.approx(100 * 0.01 * np.exp(-4.0) / FULL_SCALE_PEAK_V, rel=0.05)


def test_recovery_garbled_file_fails(tmp_path):
    write_recovery(tmp_path, (0.01, 0.0, 0.0, 0.0))
    (tmp_path / RECOVERY_FILES[1]).write_text("0 1 0 1 0 x 0 0\n")
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path)


def test_recovery_missing_run_fails(tmp_path):
    write_recovery(tmp_path, (0.01, 0.0, 0.0, 0.0))
    (tmp_path / RECOVERY_FILES[3]).unlink()
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path)


def test_recovery_blanking_that_ends_inside_the_pulse_fails(tmp_path):
    write_recovery(tmp_path, (0.0, 0.0, 0.0, 0.0), (3.26, 2.6, 3.26, 3.26))
    with pytest.raises(measure.MeasureError):
        post.recovery(tmp_path)


def function_waveforms(hits, resets, start_level=1.3):
    us = np.arange(0, 8.0, 0.002)
    hit = np.zeros(us.shape)
    for t in hits:
        hit[(us >= t) & (us < t + 0.01)] = 1.8
    reset = np.zeros(us.shape)
    reset[us < 0.51] = 1.8
    for t in resets:
        reset[(us >= t) & (us < t + 0.41)] = 1.8
    out = np.full(us.shape, start_level)
    shaped = np.full(us.shape, 1.0)
    return us * 1e-6, shaped, hit, reset, out


def function_errors(tmp_path, capsys, *args, **kwargs):
    write_table(tmp_path / "function.txt", *function_waveforms(*args, **kwargs))
    post.function(tmp_path)
    return float(capsys.readouterr().out.split("errors = ")[1].split()[0])


def test_function_counts_expected_events(tmp_path, capsys):
    assert function_errors(tmp_path, capsys, [2.45, 6.35], [4.95, 6.65]) == 0


def test_function_counts_a_missed_and_an_extra_event(tmp_path, capsys):
    assert function_errors(tmp_path, capsys, [6.35, 3.0], [4.95, 6.65]) == 2
    assert function_errors(tmp_path, capsys, [2.45, 6.35], [4.95]) == 1


def test_function_false_operating_point_fails(tmp_path):
    write_table(tmp_path / "function.txt", *function_waveforms([2.45, 6.35], [4.95, 6.65], start_level=0.5))
    with pytest.raises(measure.MeasureError):
        post.function(tmp_path)


def printed_figures(printed):
    return dict((name, float(value)) for name, value in
                (line.split(" = ") for line in printed.splitlines() if " = " in line))


def write_loop(path, gain, freq):
    # with i1 = v2 = i2 = 0 Tian's expression reduces to T = v1 / (1 - v1)
    v1 = gain / (1 + gain)
    rows = [f"{f:.9e} {a:.9e} {f:.9e} {b:.9e} {f:.9e} 0 {f:.9e} 0" for f, a, b in zip(freq, v1.real, v1.imag)]
    path.write_text("\n".join(rows) + "\n")
    (path.parent / path.name.replace("_v.txt", "_i.txt")).write_text(
        "\n".join(f"{f:.9e} 0 {f:.9e} 0 {f:.9e} 0 {f:.9e} 0" for f in freq) + "\n")


def two_pole(freq, crossover, margin_deg):
    """T = wu / (s (1 + s / w2)) with the given crossover and phase margin."""
    s = 2j * np.pi * freq
    wc = 2 * np.pi * crossover
    w2 = wc * np.tan(np.radians(margin_deg))
    wu = wc * np.sqrt(1 + (wc / w2) ** 2)
    return wu / (s * (1 + s / w2))


def test_pm_prints_both_states(tmp_path, capsys):
    freq = np.geomspace(1e3, 1e9, 241)
    write_loop(tmp_path / "pm_0_v.txt", two_pole(freq, 14e6, 76.0), freq)
    # the closed switch's loop read one turn later must print the same margin
    write_loop(tmp_path / "pm_1_v.txt", two_pole(freq, 16e6, 58.0) * np.exp(-2j * np.pi * freq / 16e6), freq)
    post.pm(tmp_path)
    values = printed_figures(capsys.readouterr().out)
    assert values["pm_deg"] == pytest.approx(76.0, abs=0.5)
    assert values["fc_mhz"] == pytest.approx(14.0, rel=0.02)
    assert values["pm_reset_deg"] == pytest.approx(58.0, abs=0.5)
    assert values["reset_crossings"] == 1


def test_pm_missing_state_fails(tmp_path):
    freq = np.geomspace(1e3, 1e9, 241)
    write_loop(tmp_path / "pm_0_v.txt", two_pole(freq, 14e6, 76.0), freq)
    with pytest.raises(measure.MeasureError):
        post.pm(tmp_path)


SUPPLY_MA = {"VDDP": 0.46, "VDDA": 0.25, "VDDD": 0.05, "IREF": 0.01}


def test_supply_current_sums_every_pin():
    time = np.linspace(0, 3e-6, 301)
    currents = {name: np.full(time.shape, value * 1e-3) for name, value in SUPPLY_MA.items()}
    total = measure.supply_current(time, currents, 1.2e-6, 2.2e-6)
    assert total * 1e3 == pytest.approx(0.77, rel=1e-6)


@pytest.mark.parametrize("left_out", sorted(SUPPLY_MA))
def test_supply_current_fails_without_a_pin(left_out):
    time = np.linspace(0, 3e-6, 301)
    currents = {name: np.full(time.shape, value * 1e-3) for name, value in SUPPLY_MA.items() if name != left_out}
    with pytest.raises(measure.MeasureError):
        measure.supply_current(time, currents, 1.2e-6, 2.2e-6)


def idle_waveforms(busy_end_us, start_level=1.3):
    us = np.arange(0, 3.0, 0.002)
    busy = np.where((us > 0.1) & (us < busy_end_us), 1.8, 0.0)
    reset = np.where((us > 0.1) & (us < 0.7), 1.8, 0.0)
    return us * 1e-6, np.full(us.shape, start_level), busy, reset


def write_idle(folder, busy_end_us=2.2, scale=None, columns=None):
    write_table(folder / "idle.txt", *idle_waveforms(busy_end_us))
    time = np.linspace(0, 3e-6, 301)
    scale = scale or {}
    pins = columns or measure.SUPPLY_PINS
    write_table(folder / "idle_supply.txt", time,
                *[np.full(time.shape, SUPPLY_MA[name] * scale.get(name, 1.0) * 1e-3) for name in pins])


def idle_figure(capsys):
    return float(capsys.readouterr().out.split("idd_ma = ")[1].split()[0])


def test_idle_sums_every_pin(tmp_path, capsys):
    write_idle(tmp_path)
    post.idle(tmp_path)
    assert idle_figure(capsys) == pytest.approx(0.77, rel=1e-6)


def test_idle_doubled_pin_moves_the_figure(tmp_path, capsys):
    write_idle(tmp_path, scale={"VDDA": 2.0})
    post.idle(tmp_path)
    assert idle_figure(capsys) == pytest.approx(1.02, rel=1e-6)


def test_idle_current_is_taken_after_the_power_up_reset(tmp_path, capsys):
    # current is 1 mA higher on every pin through the power-up reset and blanking
    write_table(tmp_path / "idle.txt", *idle_waveforms(2.2))
    time = np.linspace(0, 3e-6, 3001)
    high = np.where(time < 2.2e-6, 1e-3, 0.0)
    write_table(tmp_path / "idle_supply.txt", time, *[high + SUPPLY_MA[name] * 1e-3 for name in measure.SUPPLY_PINS])
    post.idle(tmp_path)
    assert idle_figure(capsys) == pytest.approx(0.77, rel=1e-6)


def test_idle_fails_while_busy(tmp_path):
    write_idle(tmp_path, busy_end_us=2.8)
    with pytest.raises(measure.MeasureError):
        post.idle(tmp_path)


def test_idle_supply_table_short_of_a_column_fails(tmp_path):
    write_idle(tmp_path, columns=measure.SUPPLY_PINS[:3])
    with pytest.raises(measure.MeasureError):
        post.idle(tmp_path)


def test_idle_missing_table_fails(tmp_path):
    write_idle(tmp_path)
    (tmp_path / "idle_supply.txt").unlink()
    with pytest.raises(measure.MeasureError):
        post.idle(tmp_path)


def psr_waveforms(responses_mv, fs_peak_mv=12.0):
    """Shaper output of the psr bench: a CR-RC^2 response to each step, then a full-scale event."""
    us = np.arange(0, 9.3, 0.002)
    time = us * 1e-6
    shaped = np.full(time.shape, 1.0)
    for (name, start), response in zip(post.PSR_STEPS, responses_mv):
        shaped += measure.crrc2(time, TAU, response * 1e-3 / 0.2707, start * 1e-6)
    shaped += measure.crrc2(time, TAU, fs_peak_mv * 1e-3 / 0.2707, post.PSR_EVENT_US * 1e-6)
    return time, shaped, np.full(time.shape, 1.3)


def psr_return_waveforms(response_mv, end_us=4.1, out_v=1.3):
    """Shaper output of the psr bench's second run: the VDDP step's response alone."""
    us = np.arange(0, end_us, 0.002)
    time = us * 1e-6
    start = post.PSR_RETURN_STEP[1]
    shaped = 1.0 + measure.crrc2(time, TAU, response_mv * 1e-3 / 0.2707, start * 1e-6)
    return time, shaped, np.full(time.shape, out_v)


def write_psr(folder, responses_mv, return_mv, fs_peak_mv=12.0, **return_options):
    write_table(folder / "psr.txt", *psr_waveforms(responses_mv, fs_peak_mv))
    write_table(folder / "psr_return.txt", *psr_return_waveforms(return_mv, **return_options))


def test_psr_scales_each_step_by_the_full_scale_peak(tmp_path, capsys):
    write_psr(tmp_path, [30.0, -0.6, 0.12], 0.9)
    post.psr(tmp_path)
    values = printed_figures(capsys.readouterr().out)
    assert values["fs_peak_mv"] == pytest.approx(12.0, rel=0.01)
    assert values["vddp_mv_per_mv"] == pytest.approx(30.0, rel=0.02)
    assert values["vdda_mv_per_mv"] == pytest.approx(-0.6, rel=0.02)
    assert values["vdda_fs"] == pytest.approx(0.05, rel=0.02)
    assert values["vddd_fs"] == pytest.approx(0.01, rel=0.02)


def test_psr_inverted_event_fails(tmp_path):
    write_psr(tmp_path, [1.0, 1.0, 1.0], 1.0, fs_peak_mv=-12.0)
    with pytest.raises(measure.MeasureError):
        post.psr(tmp_path)


@pytest.mark.parametrize("grounded, returned", [(30.0, 0.9), (0.9, 30.0), (30.0, -2.0)])
def test_psr_return_run_read_from_its_own_file(tmp_path, capsys, grounded, returned):
    write_psr(tmp_path, [grounded, -0.6, 0.12], returned)
    post.psr(tmp_path)
    values = printed_figures(capsys.readouterr().out)
    assert values["vddp_mv_per_mv"] == pytest.approx(grounded, rel=0.02)
    assert values["vddp_return_mv_per_mv"] == pytest.approx(returned, rel=0.02)
    assert values["vddp_return_fs"] == pytest.approx(abs(returned) / 12.0, rel=0.02)


def test_psr_without_the_return_run_fails(tmp_path):
    write_table(tmp_path / "psr.txt", *psr_waveforms([30.0, -0.6, 0.12]))
    with pytest.raises(measure.MeasureError):
        post.psr(tmp_path)


def test_psr_return_run_cut_short_fails(tmp_path):
    write_psr(tmp_path, [30.0, -0.6, 0.12], 0.9, end_us=3.5)
    with pytest.raises(measure.MeasureError):
        post.psr(tmp_path)


def test_psr_return_run_from_a_false_operating_point_fails(tmp_path):
    write_psr(tmp_path, [30.0, -0.6, 0.12], 0.9, out_v=0.2)
    with pytest.raises(measure.MeasureError):
        post.psr(tmp_path)


# ---- rate bench ----

RATE_EVENTS = [(0.3e-6, 9000.0), (0.35e-6, 5000.0), (2.0e-6, 8000.0), (4.0e-6, 11110.0)]


def write_events(path, events=RATE_EVENTS):
    lines = ["# generated by a test", "time_s,electrons"] + [f"{t:.6e},{e:.1f}" for t, e in events]
    path.write_text("\n".join(lines) + "\n")


def rate_waveforms(hits, resets, events=RATE_EVENTS, start_level=1.3):
    """HIT pulses of one clock, the power-up reset to 0.71 us, 0.6 us window resets, TEST's ramps."""
    time, shaped, hit, reset, out = function_waveforms(hits, [], start_level)
    us = time * 1e6
    reset[:] = 0.0
    reset[us < 0.71] = 1.8
    for t in resets:
        reset[(us >= t) & (us < t + 0.41)] = 1.8
    test = np.zeros(us.shape)
    for start, electrons in events:
        step = -17.8e-3 * electrons / 11.11e3
        test += step * np.clip((us - 2.3 - start * 1e6) / 0.08, 0, 1)
    return time, shaped, hit, reset, out, test


def rate_figures(tmp_path, capsys, hits, resets, **kwargs):
    write_events(tmp_path / "events.csv")
    write_table(tmp_path / "rate.txt", *rate_waveforms(hits, resets, **kwargs))
    post.rate(tmp_path, tmp_path / "events.csv")
    printed = capsys.readouterr().out
    return {name: float(printed.split(f"{name} = ")[1].split()[0])
            for name in ("photons", "hits", "resets", "first_release_us")}


def test_rate_counts_three_hits_and_two_resets(tmp_path, capsys):
    figures = rate_figures(tmp_path, capsys, [2.7, 4.5, 6.5], [3.1, 5.2])
    assert figures["photons"] == 4
    assert figures["hits"] == 3
    assert figures["resets"] == 2
    assert figures["first_release_us"] == pytest.approx(0.71, abs=0.003)


def test_rate_power_up_reset_is_not_counted(tmp_path, capsys):
    assert rate_figures(tmp_path, capsys, [2.7], [])["resets"] == 0


def test_rate_missing_file_fails(tmp_path):
    write_events(tmp_path / "events.csv")
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")
    write_table(tmp_path / "rate.txt", *rate_waveforms([2.7], [3.1]))
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "absent.csv")


def test_rate_garbled_file_fails(tmp_path):
    write_events(tmp_path / "events.csv")
    write_table(tmp_path / "rate.txt", *rate_waveforms([2.7], [3.1]))
    text = (tmp_path / "rate.txt").read_text().splitlines()
    text[50] = text[50].replace("e", "x", 1)
    (tmp_path / "rate.txt").write_text("\n".join(text) + "\n")
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")
    (tmp_path / "rate.txt").write_text("\n".join(text[:40]) + "\n0 1 2\n")
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")


def test_rate_garbled_events_fail(tmp_path):
    write_table(tmp_path / "rate.txt", *rate_waveforms([2.7], [3.1]))
    (tmp_path / "events.csv").write_text("time_s,electrons\n1e-6,abc\n")
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")
    (tmp_path / "events.csv").write_text("t,e\n1e-6,5000\n")
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")


def test_rate_other_train_fails(tmp_path):
    # the deck ran a train with one photon fewer than the CSV holds
    write_events(tmp_path / "events.csv")
    write_table(tmp_path / "rate.txt", *rate_waveforms([2.7], [3.1], events=RATE_EVENTS[:-1]))
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")


def test_rate_false_operating_point_fails(tmp_path):
    write_events(tmp_path / "events.csv")
    write_table(tmp_path / "rate.txt", *rate_waveforms([2.7], [3.1], start_level=0.5))
    with pytest.raises(measure.MeasureError):
        post.rate(tmp_path, tmp_path / "events.csv")


# ---- decks that run the sequencer's phases by hand ----

BENCHES = Path(__file__).resolve().parent.parent / "benches"
DECK_PHASES = {"trst": "RESET", "tsettle": "SETTLE", "tblank": "BLANK"}
SPICE_SCALE = {"n": 1e-9, "u": 1e-6}


def deck_phases(text):
    """The phase lengths (s) that a deck's `.param trst=... tsettle=... tblank=...` line sets."""
    found = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for name, value, unit in re.findall(r"(\w+)=([\d.]+)([nu])", line):
                if name in DECK_PHASES:
                    found[DECK_PHASES[name]] = float(value) * SPICE_SCALE[unit]
    return found


@pytest.mark.parametrize("deck", ["lin.spice", "model_release.spice"])
def test_deck_phases_follow_the_sequencer(deck):
    phases = deck_phases((BENCHES / deck).read_text())
    assert phases, f"{deck} sets no phase length"
    expected = model_clezta.read_phases()
    for phase, length in phases.items():
        assert length == pytest.approx(expected[phase], abs=1e-12), f"{deck}: {phase}"


def test_deck_phases_read_a_changed_length():
    phases = deck_phases(".param trst=380n tsettle=120n tblank=0.49u\n")
    assert phases == {"RESET": pytest.approx(380e-9), "SETTLE": pytest.approx(120e-9), "BLANK": pytest.approx(490e-9)}
