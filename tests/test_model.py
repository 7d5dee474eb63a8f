"""Clezta model tests"""

import numpy as np
import pytest

from clezta.measure import crrc2
from model import bench, clezta

TAU = 100e-9
CF = 40e-15
FREQUENCIES = np.logspace(3, np.log10(2e8), 107)


def ideal_shaper(frequencies, tau=TAU, gain=1.0):
    s = 2j * np.pi * frequencies
    return gain * s * tau / (1 + s * tau) ** 3


# a synthetic window for the count tests: 65 mV up, 66 mV down, 5 mV threshold, no offsets
WINDOW = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3)


def ideal_chain(tau=TAU, gain=1.0):
    amplifier = clezta.Amplifier(CF, 1e6, 0.1e-9, 0.0, 0.0, 0.0, -1.0)
    return clezta.Chain(amplifier, clezta.fit_shaper(FREQUENCIES, ideal_shaper(FREQUENCIES, tau, gain)), 4e-12)


def amplifier_transfers(capacitances, feedback=CF, loop_gain=2000.0, a1=10e-9, a2=60e-18):
    s = 2j * np.pi * FREQUENCIES
    transfers = []
    for capacitance in capacitances:
        gain = 1.0 / (feedback + (capacitance + feedback) / loop_gain)
        high_pass = s * 40e-6 / (1 + s * 40e-6)
        poles = 1 + s * a1 * capacitance / 4e-12 + s * s * a2
        transfers.append(-clezta.TEST_CAPACITANCE_F * gain * high_pass / poles)
    return transfers


# ---- the shaper and the peak ----

def test_crrc2_peak_is_known():
    chain = ideal_chain()
    charge = -clezta.ELECTRON_C * clezta.FULL_SCALE_ELECTRONS
    expected = abs(charge) / CF * 2 * np.exp(-2)
    assert chain.peak(charge, 1e-9) == pytest.approx(expected, rel=0.01)
    assert chain.peaking_time() == pytest.approx(2 * TAU, rel=0.02)


def test_crrc2_pulse_follows_the_reference_shape():
    chain = ideal_chain()
    time, output = chain.pulse(-1e-15, 0.1e-9, 0.1e-9, 1e-6)
    reference = crrc2(time, TAU, 1e-15 / CF)
    assert np.max(np.abs(output - reference)) < 0.01 * np.max(reference)


def test_collection_time_lowers_and_delays_the_peak():
    chain = ideal_chain()
    assert abs(chain.peak(-1e-15, 80e-9)) < abs(chain.peak(-1e-15, 1e-9))
    slow = chain.pulse(-1e-15, 80e-9)[1]
    fast = chain.pulse(-1e-15, 1e-9)[1]
    assert np.argmax(slow) > np.argmax(fast)


def test_factor_of_two_in_gain_fails_the_agreement():
    assert bench.error_percent(ideal_chain(gain=2.0).peak(-1e-15), ideal_chain().peak(-1e-15)) > 5
    assert bench.error_percent(ideal_chain().peak(-1e-15), ideal_chain(gain=2.0).peak(-1e-15)) > 5


def test_inverted_sign_fails_the_agreement():
    peak = ideal_chain().peak(-1e-15)
    assert bench.error_percent(-peak, peak) > 100
    assert bench.error_percent(peak, -peak) > 100


def test_agreement_within_limit_passes():
    assert bench.error_percent(1.02, 1.0) == pytest.approx(2.0)
    assert bench.error_percent(-0.98, -1.0) == pytest.approx(2.0)


def test_zero_or_nan_peak_fails():
    with pytest.raises(clezta.ModelError):
        bench.error_percent(1.0, 0.0)
    with pytest.raises(clezta.ModelError):
        bench.error_percent(float("nan"), 1.0)


def test_peak_picks_the_larger_excursion_in_both_orders():
    time = np.arange(0, 3e-6, 1e-9)
    up = 2.0 * np.exp(-((time - 1e-6) / 50e-9) ** 2)
    down = -1.0 * np.exp(-((time - 2e-6) / 50e-9) ** 2)
    quiet = np.zeros_like(time)
    assert bench.chain_peak(time, up + down, time, quiet, 0.0) == pytest.approx(2.0, rel=1e-3)
    swapped = -2.0 * np.exp(-((time - 2e-6) / 50e-9) ** 2) + np.exp(-((time - 1e-6) / 50e-9) ** 2)
    assert bench.chain_peak(time, swapped, time, quiet, 0.0) == pytest.approx(-2.0, rel=1e-3)


def test_chain_peak_removes_the_quiet_tail():
    time = np.arange(0, 4e-6, 1e-9)
    tail = 1e-3 * np.exp(-time / 1e-6)
    pulse = crrc2(time, TAU, 0.0443, 3e-6)
    assert bench.chain_peak(time, tail + pulse, time[::3], tail[::3]) == pytest.approx(0.0443 * 0.2707, rel=2e-3)


def test_chain_that_ends_early_fails():
    time = np.arange(0, 3.2e-6, 1e-9)
    with pytest.raises(clezta.ModelError):
        bench.chain_peak(time, time * 0, time, time * 0)


# ---- fits ----

def test_amplifier_fit_recovers_feedback_and_loop_gain():
    capacitances = [2e-12, 4e-12, 8e-12]
    amplifier = clezta.fit_amplifier(capacitances, amplifier_transfers(capacitances), FREQUENCIES)
    assert amplifier.feedback_f == pytest.approx(CF, rel=0.01)
    assert amplifier.loop_gain == pytest.approx(2000.0, rel=0.05)
    assert amplifier.sign == -1.0
    assert amplifier.charge_gain(4e-12) == pytest.approx(1 / (CF + 4.04e-12 / 2000), rel=0.01)


def test_amplifier_fit_with_one_capacitance_fails():
    with pytest.raises(clezta.ModelError):
        clezta.fit_amplifier([4e-12], amplifier_transfers([4e-12]), FREQUENCIES)


def test_amplifier_fit_of_garbled_transfer_fails():
    transfers = amplifier_transfers([2e-12, 4e-12])
    transfers[1] = transfers[1][:-5]
    with pytest.raises(clezta.ModelError):
        clezta.fit_amplifier([2e-12, 4e-12], transfers, FREQUENCIES)
    transfers = amplifier_transfers([2e-12, 4e-12])
    transfers[0][10] = np.nan
    with pytest.raises(clezta.ModelError):
        clezta.fit_amplifier([2e-12, 4e-12], transfers, FREQUENCIES)


def test_shaper_fit_finds_the_three_poles():
    shaper = clezta.fit_shaper(FREQUENCIES, ideal_shaper(FREQUENCIES))
    assert shaper.poles_s()[:3] == pytest.approx([TAU] * 3, rel=0.05)


def test_shaper_fit_of_noise_fails():
    generator = np.random.default_rng(1)
    transfer = generator.normal(size=FREQUENCIES.size) + 1j * generator.normal(size=FREQUENCIES.size)
    with pytest.raises(clezta.ModelError):
        clezta.fit_shaper(FREQUENCIES, transfer)


# ---- noise ----

def test_enc_of_a_known_noise():
    chain = ideal_chain()
    per_electron = clezta.ELECTRON_C / CF * 2 * np.exp(-2)
    assert clezta.enc_electrons(100 * per_electron, chain) == pytest.approx(100, rel=0.01)


def test_spectrum_rms_of_white_noise():
    frequencies = np.linspace(0, 1e6, 1001)
    assert clezta.spectrum_rms(frequencies, np.full(1001, 1e-8)) == pytest.approx(1e-5, rel=1e-6)
    with pytest.raises(clezta.ModelError):
        clezta.spectrum_rms(frequencies, -np.ones(1001))


def test_noise_against_capacitance_separates_series_and_parallel():
    capacitances = np.array([2e-12, 4e-12, 8e-12])
    spectra = [np.sqrt(1e-16 + 3e-16 * (c / 4e-12) ** 2) * np.ones(5) for c in capacitances]
    parallel = clezta.noise_versus_capacitance(capacitances, spectra)[2]
    assert parallel == pytest.approx(np.full(5, 1e-16), rel=1e-6)


def test_noise_shares_group_devices_by_block():
    totals = {"onoise_total": 5.0, "onoise_total.m.xa.x0.msky130_fd_pr__pfet_01v8_lvt": 4.0,
              "onoise_total.m.xa.x0.msky130_fd_pr__pfet_01v8_lvt.id": 3.9,
              "onoise_total_r.xl.xshaper.xrd.rbody": 3.0, "onoise_total_r.xl.xshaper.xrd.rbody_thermal": 3.0}
    assert clezta.shares(totals) == pytest.approx({"csa": 16 / 25, "shaper": 9 / 25})
    with pytest.raises(clezta.ModelError):
        clezta.shares({"onoise_total": 1.0})


# ---- simulator output ----

def test_missing_table_fails(tmp_path):
    with pytest.raises(clezta.ModelError):
        bench.table(tmp_path / "model_ac.txt", 4)


def test_garbled_table_fails(tmp_path):
    path = tmp_path / "model_noise.txt"
    path.write_text(" 1e3 0.5\n 2e3 0.6\n 3e3 nan-ish\n")
    with pytest.raises(clezta.ModelError):
        bench.table(path, 1)
    path.write_text(" 1e3 0.5 1e3 0.1\n 2e3 0.6 2e3 0.1\n 3e3 0.7 3e3 0.1\n")
    with pytest.raises(clezta.ModelError):
        bench.table(path, 1)


def test_missing_noise_totals_fail():
    with pytest.raises(clezta.ModelError):
        bench.noise_totals("Note: no noise here\n")
    with pytest.raises(clezta.ModelError):
        bench.noise_totals("begin noise totals\ninoise_total = 1\nend noise totals")


def test_missing_gain_positions_fail():
    with pytest.raises(clezta.ModelError):
        bench.positions("position 0 1.3\ngain 0 2.49\n")


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main() == 1


# ---- counts ----

def test_isolated_photons_above_threshold_all_count():
    chain = ideal_chain()
    times = np.arange(1, 11) * 10e-6
    electrons = np.full(10, 8000.0)
    hits, resets, _ = clezta.count(times, electrons, chain, clezta.Window(high_v=10.0, low_v=10.0, threshold_v=5e-3))
    assert (hits, resets) == (10, 0)


def test_photons_below_threshold_never_count():
    chain = ideal_chain()
    times = np.arange(1, 11) * 10e-6
    hits, _, _ = clezta.count(times, np.full(10, 2000.0), chain, clezta.Window(high_v=10.0, low_v=10.0, threshold_v=5e-3))
    assert hits == 0


def test_window_fill_resets_and_blanks():
    chain = ideal_chain()
    times = np.array([2e-6, 4e-6, 6e-6, 6.5e-6, 7e-6, 12e-6])
    electrons = np.full(6, 8000.0)
    hits, resets, blanked = clezta.count(times, electrons, chain, WINDOW)
    assert resets == 1
    assert blanked == pytest.approx(600e-9 + 1.5e-6, rel=0.01)
    assert hits == 4


def test_request_during_blanking_resets_at_once():
    # three photons of 32 mV on OUT trip the 65 mV window at 4 us: pulse 4.42 to 5.02 us, blanking
    # to 6.52 us; three more trip it again at 5.7 us, inside the blanking, and the sequencer pulses
    # at its next clock, so the blanking ends at 7.8 us and the photon at 8 us counts
    chain = ideal_chain()
    times = np.array([2e-6, 3e-6, 4e-6, 5.3e-6, 5.5e-6, 5.7e-6, 8e-6])
    hits, resets, blanked = clezta.count(times, np.full(7, 8000.0), chain, WINDOW)
    assert resets == 2
    assert hits == 4
    assert blanked == pytest.approx(5.73e-6 + 0.6e-6 + 1.5e-6 - 4.42e-6, rel=0.01)


def test_photons_in_wrong_order_fail():
    with pytest.raises(clezta.ModelError):
        clezta.count([2e-6, 1e-6], [8000.0, 8000.0], ideal_chain(), WINDOW)


def test_photon_train_is_seeded():
    first = clezta.photon_train(1e6, 1e-4, 7)
    second = clezta.photon_train(1e6, 1e-4, 7)
    assert np.array_equal(first[0], second[0]) and np.array_equal(first[1], second[1])
    assert 60 < first[0].size < 140
    assert np.all((first[1] > 20e3 / 4.64) & (first[1] < 50e3 / 4.64))


def test_leakage_alone_fills_the_window_at_its_period():
    chain = ideal_chain()
    drift = chain.amplifier.charge_gain(chain.capacitance_f) * 100e-12
    # the ideal chain's amplifier inverts: positive leakage drives OUT down, to the 66 mV edge
    for leakage, edge in ((100e-12, 66e-3), (-100e-12, 65e-3)):
        cycle = edge / drift + 20e-9 + 400e-9 + 600e-9
        _, resets, blanked = clezta.count([1e-3], [100.0], chain, WINDOW, leakage_a=leakage)
        assert abs(resets - 1e-3 / cycle) < 1.5
        assert blanked == pytest.approx(resets * 2.1e-6, rel=0.05)


def test_gain_across_the_window_is_normalised_at_the_baseline():
    positions = [0.1, -0.1, 0.0, 0.05, -0.05]
    gains = [2.5 * (1 + 0.02 * v + 0.3 * v * v) for v in positions]
    assert clezta.gain_positions(positions, gains) == pytest.approx([0.3, 0.02, 1.0], rel=1e-6)
    with pytest.raises(clezta.ModelError):
        clezta.gain_positions([0.0, 0.1], [2.5, 2.6])


# ---- offsets, window and discriminator from the block runs ----

def offsets_tables(baseline=-0.3e-3, shift=-0.28e-3, out=1.30, high=60e-3, low=61e-3):
    """Synthetic offsets-deck tables: SH - VREF at baseline, the leakage run's SH shifted once OUT ramps."""
    time = np.linspace(0, 5e-6, 5001)
    vref = np.full_like(time, 1.0)
    sh = 1.0 + baseline + np.zeros_like(time)
    out_v = np.where(time < 1e-6, 1.25, out)
    quiet = np.array([time, sh, vref, out_v, out_v + high, out_v - low])
    leak_sh = sh + shift * np.clip((time - 1e-6) / 2e-6, 0, 1)
    leak = np.array([time, leak_sh, vref, out_v, out_v + high, out_v - low])
    return quiet, leak


def test_offsets_read_baseline_shift_and_thresholds():
    found = bench.offsets(*offsets_tables())
    assert found["baseline_v"] == pytest.approx(-0.3e-3, abs=1e-9)
    assert found["leakage_shift_v_a"] * 100e-12 == pytest.approx(-0.28e-3, abs=1e-9)
    assert (found["high_threshold_v"], found["low_threshold_v"]) == pytest.approx((60e-3, 61e-3))
    # the two sides in the other order stay apart
    found = bench.offsets(*offsets_tables(high=61e-3, low=60e-3))
    assert (found["high_threshold_v"], found["low_threshold_v"]) == pytest.approx((61e-3, 60e-3))


def test_offsets_with_swapped_thresholds_or_a_short_run_fail():
    quiet, leak = offsets_tables()
    swapped = quiet[[0, 1, 2, 3, 5, 4]]
    with pytest.raises(clezta.ModelError):
        bench.offsets(swapped, leak)
    with pytest.raises(clezta.ModelError):
        bench.offsets(quiet[:, :3000], leak[:, :3000])


def comparator_table(offset=1e-3, hysteresis=2e-3, over_high=0.4e-3, over_low=0.6e-3, high_lag=30e-9, low_lag=20e-9):
    """Synthetic comparator-deck table: triangles on INP, OUT high and OUT low, then a 30 mV edge in
    80 ns on the two window inputs at 30 us; ideal comparators, the window ones late by a lag."""
    time = np.linspace(0, 36e-6, 36001)
    ramp = np.interp(time, [0, 5e-6, 15e-6, 25e-6, 30e-6, 30.08e-6, 33e-6, 33.08e-6],
                     [-5e-3, -5e-3, 5e-3, -5e-3, -5e-3, 25e-3, 25e-3, -5e-3])

    def comparator(difference, trip_up, trip_down, lag=0.0):
        state, output = False, np.zeros_like(time)
        for index, value in enumerate(difference):
            if not state and value > trip_up:
                state = True
            elif state and value < trip_down:
                state = False
            output[index] = 1.8 * state
        return np.interp(time - lag, time, output)

    vthr = np.full_like(time, 1.005)
    inp = vthr + 2 * np.where(time < 25e-6, ramp, -5e-3)
    disc = comparator(inp - vthr, offset + hysteresis / 2, offset - hysteresis / 2)
    thh, thl = np.full_like(time, 1.36), np.full_like(time, 1.24)
    outh, outl = thh + ramp, thl - ramp
    whi = comparator(outh - thh, over_high, over_high - 1e-3, high_lag)
    wlo = comparator(thl - outl, over_low, over_low - 1e-3, low_lag)
    return np.array([time, inp, vthr, disc, outh, thh, whi, outl, thl, wlo])


def test_comparators_read_offset_hysteresis_and_trips():
    found = bench.comparators(comparator_table())
    assert found["offset_v"] == pytest.approx(1e-3, abs=2e-5)
    assert found["hysteresis_v"] == pytest.approx(2e-3, abs=4e-5)
    # the slow triangle moves 1 mV/us, so a lag of 30 ns reads 0.03 mV further
    assert (found["high_trip_v"], found["low_trip_v"]) == pytest.approx((0.43e-3, 0.62e-3), abs=5e-6)
    assert (found["high_delay_s"], found["low_delay_s"]) == pytest.approx((30e-9, 20e-9), abs=1.5e-9)
    found = bench.comparators(comparator_table(offset=-1e-3, over_high=0.6e-3, over_low=0.4e-3, high_lag=20e-9,
                                               low_lag=30e-9))
    assert found["offset_v"] == pytest.approx(-1e-3, abs=2e-5)
    assert (found["high_trip_v"], found["low_trip_v"]) == pytest.approx((0.62e-3, 0.43e-3), abs=5e-6)
    assert (found["high_delay_s"], found["low_delay_s"]) == pytest.approx((20e-9, 30e-9), abs=1.5e-9)


def test_comparator_that_switches_before_its_input_fails():
    with pytest.raises(clezta.ModelError):
        bench.comparators(comparator_table(high_lag=-30e-9))


def test_comparator_that_never_switches_fails():
    table = comparator_table()
    table[3] = 0.0
    with pytest.raises(clezta.ModelError):
        bench.comparators(table)


def test_window_of_adds_the_comparator_trips():
    window = bench.window_of({"high_threshold_v": 60e-3, "low_threshold_v": 61e-3, "baseline_v": -0.3e-3,
                              "leakage_shift_v_a": -2.8e6},
                             {"high_trip_v": 0.4e-3, "low_trip_v": 0.6e-3, "offset_v": 1e-3, "hysteresis_v": 2e-3,
                              "high_delay_s": 30e-9, "low_delay_s": 20e-9},
                             5e-3)
    assert (window.high_v, window.low_v) == pytest.approx((60.4e-3, 61.6e-3))
    assert window.threshold_v == 5e-3 and window.offset_v == 1e-3 and window.hysteresis_v == 2e-3
    assert (window.high_delay_s, window.low_delay_s) == (30e-9, 20e-9)


def test_pins_threshold_is_read_from_the_benches():
    assert 0 < bench.pins_threshold() < 0.05


def test_firings_need_rearming_below_the_falling_trip():
    level = np.array([0, 6, 4, 6, 2, 6, 0], float)
    assert list(clezta.firings(level, 5, 3)) == [1, 5]
    assert list(clezta.firings(level, 5, 5)) == [1, 3, 5]
    with pytest.raises(clezta.ModelError):
        clezta.firings(level, 3, 5)


def test_static_shift_and_trip_levels_follow_their_signs():
    chain = ideal_chain()
    window = clezta.Window(high_v=60e-3, low_v=60e-3, threshold_v=5e-3, offset_v=1e-3, hysteresis_v=2e-3,
                           baseline_v=-0.3e-3)
    assert window.static_shift(chain, 0.0) == pytest.approx(-0.3e-3)
    fire, rearm = window.trip_levels(chain, 0.0, 1.0)
    assert (fire, rearm) == pytest.approx((5e-3 + 1.3e-3 + 1e-3, 5e-3 + 1.3e-3 - 1e-3))
    fire, _ = window.trip_levels(chain, 0.0, -1.0)
    assert fire == pytest.approx(5e-3 - 1.3e-3 + 1e-3)
    # a measured leakage shift replaces the model's own: with the model's own, nothing is added
    own = chain.shaper.numerator[0] * clezta.ramp_slope(chain, 1.0)
    same = clezta.Window(high_v=60e-3, low_v=60e-3, threshold_v=5e-3, leakage_shift_v_a=own)
    assert same.static_shift(chain, 100e-12) == pytest.approx(0.0, abs=1e-12)
    double = clezta.Window(high_v=60e-3, low_v=60e-3, threshold_v=5e-3, leakage_shift_v_a=2 * own)
    assert double.static_shift(chain, 100e-12) == pytest.approx(own * 100e-12)


def test_a_lower_effective_threshold_counts_more_small_photons():
    chain = ideal_chain()
    times = np.arange(1, 11) * 10e-6
    peak = abs(chain.peak(-clezta.ELECTRON_C * 2000.0))
    low = clezta.Window(high_v=10.0, low_v=10.0, threshold_v=peak + 0.5e-3, offset_v=0.0, baseline_v=1e-3)
    high = clezta.Window(high_v=10.0, low_v=10.0, threshold_v=peak + 0.5e-3, offset_v=0.0, baseline_v=-1e-3)
    counting = np.sign(chain.peak(-clezta.ELECTRON_C))
    moved_up, moved_down = (low, high) if counting > 0 else (high, low)
    assert clezta.count(times, np.full(10, 2000.0), chain, moved_up)[0] == 10
    assert clezta.count(times, np.full(10, 2000.0), chain, moved_down)[0] == 0


def test_count_without_a_window_fails():
    with pytest.raises(clezta.ModelError):
        clezta.count([1e-6], [8000.0], ideal_chain())


def test_out_move_follows_the_gain_and_its_range():
    flat = {"out_v": [-0.1, 0.0, 0.1], "transfer": [2.0, 2.0, 2.0]}
    assert clezta.out_move(flat, 0.05, 0.03) == pytest.approx(0.03, rel=1e-6)
    # gain falling by 10 % per 100 mV above the baseline: a move up is shorter than one down
    sloped = {"out_v": [-0.1, 0.0, 0.1], "transfer": [2.2, 2.0, 1.8]}
    up, down = clezta.out_move(sloped, 0.0, 0.05), clezta.out_move(sloped, 0.0, -0.05)
    assert up < 0.05 < -down
    with pytest.raises(clezta.ModelError):
        clezta.out_move(flat, 0.09, 0.03)


LIN_DECK = """* test
VTST tsts 0 pwl(0 0 3u 0 3.08u -17.8m 4.5u -17.8m
+ 4.58u 0 6u 0)
"""


def test_lin_events_are_read_from_the_deck():
    assert bench.lin_events(LIN_DECK, [(3.0, 1), (4.5, -1)]) == pytest.approx([(0.0, 1.0), (1.0, -1.0)])
    with pytest.raises(clezta.ModelError):
        bench.lin_events(LIN_DECK, [(3.0, -1)])
    with pytest.raises(clezta.ModelError):
        bench.lin_events(LIN_DECK.replace("-17.8m 4.5u", "-17.8m 4.5q"), [(3.0, 1)])
    with pytest.raises(clezta.ModelError):
        bench.lin_events("* no source\n", [(3.0, 1)])


# ---- records ----

def record_values(chain, high=60e-3, low=66e-3, curvature=0.0):
    """A synthetic model record: its window and a gain measured out to the window plus two steps."""
    step = chain.amplifier.charge_gain(chain.capacitance_f) * clezta.ELECTRON_C * clezta.FULL_SCALE_ELECTRONS
    out_v = np.linspace(-(low + 2 * step), high + 2 * step, 9)
    window = clezta.Window(high_v=high, low_v=low, threshold_v=5e-3)
    return {**clezta.parameters(chain, window),
            "window_gain": {"out_v": out_v.tolist(), "transfer": (2.5 * (1 + curvature * out_v ** 2)).tolist()}}


def test_linearity_record_starts_across_the_corner_window():
    from model import records
    chain = ideal_chain()
    rows, inl = records.linearity(chain, record_values(chain))
    starts = sorted({float(row[0]) for row in rows})
    assert starts[0] == pytest.approx(-66.0) and starts[-1] == pytest.approx(60.0)
    assert inl == pytest.approx(0.0, abs=1e-6)
    # a gain that bends with position shows, and more for a stronger bend
    _, bent = records.linearity(chain, record_values(chain, curvature=5.0))
    _, more = records.linearity(chain, record_values(chain, curvature=10.0))
    assert 0 < bent < more


def test_linearity_record_beyond_the_measured_gain_fails():
    from model import records
    chain = ideal_chain()
    values = record_values(chain)
    values["window_gain"]["out_v"] = [v / 3 for v in values["window_gain"]["out_v"]]
    with pytest.raises(clezta.ModelError):
        records.linearity(chain, values)


def test_record_without_window_or_lin_comparison_fails():
    from model import records
    chain = ideal_chain()
    values = record_values(chain)
    with pytest.raises(clezta.ModelError):
        records.lin_events(values)
    del values["window"]
    with pytest.raises(clezta.ModelError):
        clezta.window_from_parameters(values)


def test_lin_comparison_rows_give_the_model_less_the_transistors():
    from model import records
    values = {"lin": {"events_fs": [[0.0, 1.0], [1.0, -1.0]], "transistor_peaks_v": [0.010, -0.010],
                      "model_peaks_v": [0.0101, -0.0099], "transistor_inl_pct": 0.1, "model_inl_pct": 0.05}}
    rows, theirs, ours = records.lin_events(values)
    # the model above the first peak and below the second in size: +1 % and -1 %
    assert [float(row[4]) for row in rows] == pytest.approx([1.0, -1.0])
    assert (theirs, ours) == (0.1, 0.05)


def test_window_comparator_delay_moves_the_reset():
    # an 80 mV photon leaves the 65 mV window at once; the next photon, 600 ns later, falls in the
    # reset unless the comparator's delay holds the request back by a microsecond
    chain = ideal_chain()
    times, electrons = np.array([2e-6, 2.6e-6]), np.array([20000.0, 8000.0])
    prompt = clezta.count(times, electrons, chain, WINDOW)
    late = clezta.count(times, electrons, chain, clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3,
                                                               high_delay_s=1e-6, low_delay_s=1e-6))
    assert (prompt[0], prompt[1]) == (1, 1)
    assert (late[0], late[1]) == (2, 1)


def release_table(before_high=66e-3, before_low=-66e-3, after=(0.1e-3, -0.1e-3), leak=0.0, slope=0.0):
    """Synthetic release-deck table: OUT about a 1.3 V baseline, the release deck's steps and resets."""
    time = np.linspace(0, 6.6e-6, 13201)
    us = time * 1e6
    out = np.full_like(time, 1.3 + leak)
    out[(us >= 1.58) & (us < 2.5)] = 1.3 + before_high
    out[(us >= 3.1)] = 1.3 + after[0] + leak + slope * (us[us >= 3.1] - 3.1)
    out[(us >= 4.08) & (us < 5.0)] = 1.3 + before_low
    out[(us >= 5.6)] = 1.3 + after[1] + leak + slope * (us[us >= 5.6] - 5.6)
    return np.array([time, out])


def test_release_levels_read_both_sides_in_order():
    before, after, per_ampere = bench.release_levels(release_table(), release_table(leak=-0.2e-3))
    assert before == pytest.approx([-66e-3, 0.0, 66e-3], abs=1e-9)
    assert after == pytest.approx([-0.1e-3, 0.0, 0.1e-3], abs=1e-9)
    assert per_ampere == pytest.approx([-2e6] * 3, rel=1e-6)
    # a drift after the release is taken back to it
    _, after, _ = bench.release_levels(release_table(after=(0.3e-3, -0.5e-3), slope=-2.5e-3), release_table())
    assert after == pytest.approx([-0.5e-3, 0.0, 0.3e-3], abs=1e-9)


def test_release_levels_of_a_short_or_one_sided_run_fail():
    with pytest.raises(clezta.ModelError):
        bench.release_levels(release_table()[:, :11000], release_table())
    with pytest.raises(clezta.ModelError):
        bench.release_levels(release_table(before_low=30e-3), release_table())


def test_released_level_follows_the_level_before_and_the_leakage():
    window = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3,
                           release=([-66e-3, 0.0, 66e-3], [-0.1e-3, 0.0, 0.3e-3], [-2e6, -1e6, 0.0]))
    assert window.released(66e-3, 0.0) == pytest.approx(0.3e-3)
    assert window.released(33e-3, 0.0) == pytest.approx(0.15e-3)
    assert window.released(-66e-3, 100e-12) == pytest.approx(-0.3e-3)
    assert window.released(-66e-3, -100e-12) == pytest.approx(0.1e-3)
    assert clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3).released(66e-3, 100e-12) == 0.0


def test_release_level_carries_into_the_next_window_fill():
    # the first photon resets the window; released 40 mV up, OUT then leaves it again with the next
    # photon's 32 mV, where a release at the baseline does not
    chain = ideal_chain()
    times, electrons = np.array([2e-6, 6e-6]), np.array([20000.0, 8000.0])
    sign = np.sign(chain.amplifier.sign * -1.0)
    release = ([-1.0, 0.0, 1.0], [sign * 40e-3] * 3, [0.0] * 3)
    lifted = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3, release=release)
    assert clezta.count(times, electrons, chain, WINDOW)[1] == 1
    assert clezta.count(times, electrons, chain, lifted)[1] == 2
