"""Clezta model tests"""

from pathlib import Path

import numpy as np
import pytest
from scipy import signal

from clezta.measure import crrc2
from model import bench, clezta

CASES = Path(__file__).resolve().parent / "cases"
TAU = 100e-9
CF = 40e-15
FREQUENCIES = np.logspace(3, np.log10(2e8), 107)


def ideal_shaper(frequencies, tau=TAU, gain=1.0):
    s = 2j * np.pi * frequencies
    return gain * s * tau / (1 + s * tau) ** 3


# a synthetic window for the count tests: 65 mV up, 66 mV down, 5 mV threshold, no offsets
WINDOW = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3)

# the sequencer's phases as the case file declares them: 400, 410, 50 and 430 ns
SEQUENCER = clezta.Sequencer.from_rtl(CASES / "seq_phases.sv")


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
    hits, resets, _ = clezta.count(times, electrons, chain, clezta.Window(high_v=10.0, low_v=10.0, threshold_v=5e-3),
                                   SEQUENCER)
    assert (hits, resets) == (10, 0)


def test_photons_below_threshold_never_count():
    chain = ideal_chain()
    times = np.arange(1, 11) * 10e-6
    hits, _, _ = clezta.count(times, np.full(10, 2000.0), chain, clezta.Window(high_v=10.0, low_v=10.0, threshold_v=5e-3),
                              SEQUENCER)
    assert hits == 0


def test_window_fill_resets_and_blanks():
    # three photons of 32 mV on OUT cross the 65 mV edge at 6.0025 us: RESET 6.4225 to 6.8325 us,
    # SETTLE to 6.8825, BLANK to 7.3125; the photons at 6.5 and 7 us are lost, the one at 12 us counts
    chain = ideal_chain()
    times = np.array([2e-6, 4e-6, 6e-6, 6.5e-6, 7e-6, 12e-6])
    electrons = np.full(6, 8000.0)
    hits, resets, blanked = clezta.count(times, electrons, chain, WINDOW, SEQUENCER)
    assert resets == 1
    # the train's own start (SETTLE and BLANK after the power-up reset) and the reset's dead time
    assert blanked == pytest.approx(480e-9 + 890e-9, rel=0.01)
    assert hits == 4


def test_request_during_blanking_resets_at_once():
    # three photons of 32 mV on OUT trip the 65 mV window at 4.0025 us: RESET from 4.4225 us, BLANK
    # from 4.8825 to 5.3125 us; three more trip it again at 5.1025 us, inside BLANK, and the
    # sequencer starts RESET at its next clock, 5.1325 us, so blanking ends at 6.0225 us and the
    # photon at 6.1 us counts (after a DEFER it would fall in blanking until 6.4125 us)
    chain = ideal_chain()
    times = np.array([2e-6, 3e-6, 4e-6, 4.9e-6, 5.0e-6, 5.1e-6, 6.1e-6])
    found = clezta.account(times, np.full(7, 8000.0), chain, WINDOW, SEQUENCER)
    assert found.resets == 2
    assert found.hits == 4
    assert found.reset_starts_s == pytest.approx([4.4225e-6, 5.1325e-6], abs=5e-9)
    assert list(found.fates) == ["counted"] * 3 + ["blanked"] * 3 + ["counted"]
    assert found.blanked_s == pytest.approx(480e-9 + (5.1325e-6 - 4.4225e-6) + 890e-9, rel=0.01)


def test_photons_in_wrong_order_fail():
    with pytest.raises(clezta.ModelError):
        clezta.count([2e-6, 1e-6], [8000.0, 8000.0], ideal_chain(), WINDOW, SEQUENCER)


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
        cycle = edge / drift + 20e-9 + 400e-9 + 410e-9
        _, resets, blanked = clezta.count([1e-3], [100.0], chain, WINDOW, SEQUENCER, leakage_a=leakage)
        assert abs(resets - 1e-3 / cycle) < 1.5
        assert blanked == pytest.approx(480e-9 + resets * 890e-9, rel=0.05)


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
    assert clezta.count(times, np.full(10, 2000.0), chain, moved_up, SEQUENCER)[0] == 10
    assert clezta.count(times, np.full(10, 2000.0), chain, moved_down, SEQUENCER)[0] == 0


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
    return {**clezta.parameters(chain, window, SEQUENCER),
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
    prompt = clezta.count(times, electrons, chain, WINDOW, SEQUENCER)
    late = clezta.count(times, electrons, chain, clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3,
                                                               high_delay_s=1e-6, low_delay_s=1e-6), SEQUENCER)
    assert (prompt[0], prompt[1]) == (1, 1)
    assert (late[0], late[1]) == (2, 1)


def release_table(before_high=66e-3, before_low=-66e-3, after=(0.1e-3, -0.1e-3), leak=0.0, slope=0.0, pulse=0.6):
    """Synthetic release-deck table: OUT about a 1.3 V baseline, the release deck's steps and resets
    of `pulse` us, released at 3.1 and 5.6 us."""
    time = np.linspace(0, 6.6e-6, 13201)
    us = time * 1e6
    out = np.full_like(time, 1.3 + leak)
    out[(us >= 1.58) & (us < 3.1 - pulse)] = 1.3 + before_high
    out[(us >= 3.1)] = 1.3 + after[0] + leak + slope * (us[us >= 3.1] - 3.1)
    out[(us >= 4.08) & (us < 5.6 - pulse)] = 1.3 + before_low
    out[(us >= 5.6)] = 1.3 + after[1] + leak + slope * (us[us >= 5.6] - 5.6)
    return np.array([time, out])


def test_release_levels_read_both_sides_in_order():
    before, after, per_ampere = bench.release_levels(release_table(), release_table(leak=-0.2e-3), pulse_us=0.6)
    assert before == pytest.approx([-66e-3, 0.0, 66e-3], abs=1e-9)
    assert after == pytest.approx([-0.1e-3, 0.0, 0.1e-3], abs=1e-9)
    assert per_ampere == pytest.approx([-2e6] * 3, rel=1e-6)
    # a drift after the release is taken back to it
    _, after, _ = bench.release_levels(release_table(after=(0.3e-3, -0.5e-3), slope=-2.5e-3), release_table(),
                                       pulse_us=0.6)
    assert after == pytest.approx([-0.5e-3, 0.0, 0.3e-3], abs=1e-9)


def test_release_levels_take_the_pulse_from_the_sequencer():
    # the level before a reset is read before the pulse that rtl/seq.sv runs
    pulse = clezta.read_phases()["RESET"] * 1e6
    before, _, _ = bench.release_levels(release_table(pulse=pulse), release_table(pulse=pulse))
    assert before == pytest.approx([-66e-3, 0.0, 66e-3], abs=1e-9)


def test_release_levels_of_a_short_or_one_sided_run_fail():
    with pytest.raises(clezta.ModelError):
        bench.release_levels(release_table()[:, :11000], release_table(), pulse_us=0.6)
    with pytest.raises(clezta.ModelError):
        bench.release_levels(release_table(before_low=30e-3), release_table(), pulse_us=0.6)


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
    assert clezta.count(times, electrons, chain, WINDOW, SEQUENCER)[1] == 1
    assert clezta.count(times, electrons, chain, lifted, SEQUENCER)[1] == 2


# ---- the sequencer's phases from its RTL ----

def phases_case(tmp_path, old=None, new=None):
    """The case file, one line changed, in a scratch folder."""
    text = (CASES / "seq_phases.sv").read_text()
    if old is not None:
        assert old in text
        text = text.replace(old, new)
    path = tmp_path / "seq.sv"
    path.write_text(text)
    return path


def test_phases_are_read_as_clocks_less_one():
    lengths = clezta.read_phases(CASES / "seq_phases.sv")
    assert lengths == pytest.approx({"DEFER": 400e-9, "RESET": 410e-9, "SETTLE": 50e-9, "BLANK": 430e-9})
    assert SEQUENCER.dead_s == pytest.approx(890e-9)
    assert SEQUENCER.synchroniser_s == pytest.approx(20e-9)


def test_phases_of_another_width_are_read(tmp_path):
    path = phases_case(tmp_path, "localparam logic [6:0] BLANK_COUNT  = 7'd42;",
                       "localparam logic [8:0] BLANK_COUNT = 9'd299;")
    assert clezta.read_phases(path)["BLANK"] == pytest.approx(3e-6)


def test_missing_phase_line_fails_naming_it(tmp_path):
    path = phases_case(tmp_path, "    localparam logic [6:0] SETTLE_COUNT = 7'd4;    // 50 ns: the amplifier's "
                       "settling after release\n", "")
    with pytest.raises(clezta.ModelError, match="SETTLE_COUNT"):
        clezta.read_phases(path)
    # the sequencer before the hold, with a PULSE_COUNT and no RESET_COUNT, fails too
    path = phases_case(tmp_path, "RESET_COUNT  = 7'd40", "PULSE_COUNT  = 7'd59")
    with pytest.raises(clezta.ModelError, match="RESET_COUNT"):
        clezta.read_phases(path)
    with pytest.raises(clezta.ModelError):
        clezta.read_phases(tmp_path / "nowhere.sv")


@pytest.mark.parametrize("garbled", ["7'd4x", "7'h4", "4", "7'd", "7'd4 + 1"])
def test_garbled_phase_value_fails_naming_it(tmp_path, garbled):
    path = phases_case(tmp_path, "SETTLE_COUNT = 7'd4;", f"SETTLE_COUNT = {garbled};")
    with pytest.raises(clezta.ModelError, match="SETTLE_COUNT"):
        clezta.read_phases(path)


def test_phase_value_wider_than_its_bits_fails(tmp_path):
    for old, new in (("7'd42", "7'd200"), ("7'd42", "8'd42")):
        path = phases_case(tmp_path, f"BLANK_COUNT  = {old}", f"BLANK_COUNT  = {new}")
        with pytest.raises(clezta.ModelError, match="BLANK_COUNT"):
            clezta.read_phases(path)


def test_repeated_phase_line_fails_naming_it(tmp_path):
    line = "    localparam logic [6:0] DEFER_COUNT  = 7'd39;"
    path = phases_case(tmp_path, line, line + "\n" + line.replace("7'd39", "7'd19"))
    with pytest.raises(clezta.ModelError, match="DEFER_COUNT"):
        clezta.read_phases(path)


def test_phase_used_by_another_localparam_is_not_its_declaration(tmp_path):
    line = "    localparam logic [6:0] BLANK_COUNT  = 7'd42;"
    path = phases_case(tmp_path, line, line + "\n    localparam logic [7:0] LONGEST = RESET_COUNT + 8'd1;")
    assert clezta.read_phases(path)["RESET"] == pytest.approx(410e-9)


def test_sequencer_with_some_lengths_by_hand_fails():
    with pytest.raises(clezta.ModelError):
        clezta.Sequencer(defer_s=400e-9)


# ---- the hold ----

TRIP_E = 20000.0   # 80 mV on OUT: past the 65 mV edge within its own collection


def test_reset_step_and_pedestal_inside_the_hold_leave_no_pulse():
    # an 80 mV photon is reset to a 0.5 mV pedestal: a -79.5 mV step on OUT, which through the
    # shaper alone would be a 21.5 mV pulse of the other sign
    chain = ideal_chain()
    window = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3, release=([-1.0, 1.0], [0.5e-3] * 2, [0.0] * 2))
    found = clezta.trace([1e-6], [TRIP_E], chain, window, SEQUENCER)
    assert found.starts.size == 1
    start, opening = found.starts[0], found.openings[0]
    assert (opening - start) * found.step_s == pytest.approx(460e-9)
    assert np.all(found.held[start:opening]) and not np.any(found.held[opening:])
    assert found.out[start - 1] == pytest.approx(80e-3, rel=0.01)
    assert found.out[opening] == pytest.approx(0.5e-3, abs=1e-6)
    peak = abs(chain.peak(-clezta.ELECTRON_C * TRIP_E))
    assert np.max(np.abs(found.shaped[opening:])) < 1e-4 * peak
    assert np.all(found.shaped[start:opening] == 0.0)
    # the photon's own pulse was there before RESET
    assert np.max(found.shaped[:start]) == pytest.approx(peak, rel=0.01)


def ramp_response(chain, slope, time):
    """The shaper's response to OUT rising at slope from time 0, from scipy's own simulation."""
    _, output, _ = signal.lsim(signal.lti(*chain.shaper.polynomials()), slope * time, time)
    return output


def test_leakage_level_goes_in_the_hold_and_returns_through_the_shaper():
    chain = ideal_chain()
    slope = clezta.ramp_slope(chain, 100e-12)
    level = chain.shaper.numerator[0] * slope
    # settled on the leakage ramp, a photon trips the window; the ramp (down) cannot reach 66 mV
    # in the few microseconds run
    found = clezta.trace([1e-6], [TRIP_E], chain, WINDOW, SEQUENCER, leakage_a=100e-12)
    start, opening = found.starts[0], found.openings[0]
    assert level < 0 and abs(level) > 1e-4
    assert found.shaped[int(0.9e-6 / found.step_s)] == pytest.approx(level, rel=0.01)
    assert found.shaped[opening - 1] == 0.0
    time = np.arange(found.end - opening) * found.step_s
    expected = ramp_response(chain, slope, time)
    assert np.max(np.abs(found.shaped[opening:] - expected)) < 0.01 * abs(level)
    # 100 ns after HOLD opens the level is back by a share that only the shaper's poles give
    back = found.shaped[opening + 100] / level
    assert back == pytest.approx(expected[100] / level, abs=0.01) and 0.01 < back < 0.2


def test_photon_in_reset_is_lost_with_its_charge():
    # RESET runs 1.485 to 1.895 us after the 80 mV photon at 1 us
    chain = ideal_chain()
    found = clezta.trace([1e-6, 1.6e-6], [TRIP_E, 8000.0], chain, WINDOW, SEQUENCER)
    assert found.starts[0] * found.step_s == pytest.approx(1.485e-6, abs=2e-9)
    assert list(found.fates) == ["counted", "blanked"]
    assert found.hits.size == 1
    assert abs(found.out[found.openings[0] + 100]) < 1e-4


def test_photon_in_settle_moves_out_but_is_not_counted():
    # a 300 ns SETTLE (1.895 to 2.195 us) holds the whole of a photon's collection at 1.95 us
    chain = ideal_chain()
    long_settle = clezta.Sequencer(400e-9, 410e-9, 300e-9, 430e-9)
    found = clezta.trace([1e-6, 1.95e-6], [TRIP_E, 5000.0], chain, WINDOW, long_settle)
    opening = found.openings[0]
    assert opening * found.step_s == pytest.approx(2.195e-6, abs=2e-9)
    assert found.out[opening] == pytest.approx(20e-3, rel=0.01)
    assert np.max(np.abs(found.shaped[opening:])) < 1e-6
    assert list(found.fates) == ["counted", "blanked"] and found.hits.size == 1
    # an 80 mV one there takes OUT past the window: its request is seen in SETTLE, and RESET
    # starts at the next clock, with no DEFER
    found = clezta.trace([1e-6, 1.95e-6], [TRIP_E, TRIP_E], chain, WINDOW, long_settle)
    assert found.starts.size == 2
    crossed = 1.95e-6 + 65 / 80 * 80e-9
    assert found.starts[1] * found.step_s == pytest.approx(crossed + 30e-9, abs=3e-9)
    assert list(found.fates) == ["counted", "blanked"]


def test_photon_after_blank_is_counted():
    # blanking ends at 2.375 us; a photon at 2.4 us counts, and so does one at 2.3 us, whose edge
    # reaches the sequencer after blanking ends; one at 2.2 us fires inside it and does not
    chain = ideal_chain()
    for arrival, fate in ((2.4e-6, "counted"), (2.3e-6, "counted"), (2.2e-6, "blanked")):
        found = clezta.trace([1e-6, arrival], [TRIP_E, 8000.0], chain, WINDOW, SEQUENCER)
        assert found.blank_ends[0] * found.step_s == pytest.approx(2.375e-6, abs=2e-9)
        assert list(found.fates) == ["counted", fate]
        assert found.hits.size == (2 if fate == "counted" else 1)


# ---- the bookkeeping between stretches ----

def test_leakage_crossing_before_a_stretch_resets_at_its_time():
    # 100 pA drives OUT down through the 66 mV edge at t_c; a photon 1.5 us later opens a stretch
    # whose natural start, 1 us before it, comes after the crossing but before that reset's
    # blanking ends. The reset must start t_sync + t_defer after t_c and blank until t_c + 1.31 us,
    # so the photon counts; carried past the edge into the stretch, the request would have come at
    # the stretch's start and blanked it
    chain = ideal_chain()
    crossed = 66e-3 / abs(clezta.ramp_slope(chain, 100e-12))
    found = clezta.account([crossed + 1.5e-6], [8000.0], chain, WINDOW, SEQUENCER, leakage_a=100e-12)
    assert found.reset_starts_s[0] == pytest.approx(crossed + 420e-9, abs=3e-9)
    assert found.resets == 1
    assert found.hits == 1 and list(found.fates) == ["counted"]


def test_leakage_resets_long_before_a_stretch_are_played_at_their_period():
    chain = ideal_chain()
    slope = abs(clezta.ramp_slope(chain, 100e-12))
    found = clezta.account([200e-6], [8000.0], chain, WINDOW, SEQUENCER, leakage_a=100e-12)
    # the first at 66 mV from the baseline, then from the release (at the baseline) each 66 mV of
    # ramp after RESET ends
    first = 66e-3 / slope + 420e-9
    period = 66e-3 / slope + 420e-9 + 410e-9
    assert np.diff(found.reset_starts_s) == pytest.approx(np.full(found.resets - 1, period), abs=3e-9)
    assert found.reset_starts_s[0] == pytest.approx(first, abs=3e-9)
    assert found.hits == 1


# ---- count loss by cause ----

def test_loss_by_cause_of_a_constructed_train():
    # an 80 mV photon at 2 us crosses the 65 mV edge at 2.065 us and requests a reset: RESET from
    # 2.485 to 2.895 us. One photon arrives in that delay (2.4 us), one in RESET (2.7 us); one of
    # 2000 electrons is under the threshold; two of 8000 electrons 20 ns apart at 20 us pile up
    chain = ideal_chain()
    times = np.array([2e-6, 2.4e-6, 2.7e-6, 10e-6, 20e-6, 20.02e-6])
    electrons = np.array([TRIP_E, 8000.0, 8000.0, 2000.0, 8000.0, 8000.0])
    found = clezta.account(times, electrons, chain, WINDOW, SEQUENCER)
    assert list(found.fates) == ["counted", "delay", "blanked", "other", "other", "counted"]
    threshold = clezta.threshold_electrons(chain, WINDOW)
    assert 2000 < threshold < 8000
    loss = clezta.count_loss(found, electrons, threshold)
    assert loss["photons"] == 5 and found.hits == 2
    assert loss["loss"] == pytest.approx(60.0)
    assert (loss["blanked"], loss["delay"], loss["other"]) == pytest.approx((20.0, 20.0, 20.0))


def test_loss_under_the_trip_is_told_from_pile_up():
    # a 4 mV offset puts the trip near 9 mV: photons of 8000 electrons (8.7 mV) lie above the 5 mV
    # threshold and under the trip; two of 12000 electrons 20 ns apart pile up
    chain = ideal_chain()
    window = clezta.Window(high_v=10.0, low_v=10.0, threshold_v=5e-3, offset_v=4e-3)
    trip = clezta.trip_electrons(chain, window, 0.0)
    threshold = clezta.threshold_electrons(chain, window)
    assert trip == pytest.approx(9e-3 / 5e-3 * threshold)
    times = np.array([2e-6, 12e-6, 22e-6, 22.02e-6, 32e-6])
    electrons = np.array([8000.0, 8000.0, 12000.0, 12000.0, 12000.0])
    found = clezta.account(times, electrons, chain, window, SEQUENCER)
    loss = clezta.count_loss(found, electrons, threshold, trip)
    assert found.hits == 2
    assert loss["loss"] == pytest.approx(60.0)
    assert (loss["other"], loss["under_trip"]) == pytest.approx((60.0, 40.0))
    # the same train under a trip at the threshold loses only the piled-up photon
    found = clezta.account(times, electrons, chain, WINDOW, SEQUENCER)
    loss = clezta.count_loss(found, electrons, threshold, clezta.trip_electrons(chain, WINDOW, 0.0))
    assert (loss["loss"], loss["under_trip"]) == pytest.approx((20.0, 0.0))


def test_loss_of_no_photon_above_threshold_fails():
    chain = ideal_chain()
    found = clezta.account([2e-6], [100.0], chain, WINDOW, SEQUENCER)
    with pytest.raises(clezta.ModelError):
        clezta.count_loss(found, [100.0], clezta.threshold_electrons(chain, WINDOW))
    with pytest.raises(clezta.ModelError):
        clezta.count_loss(found, [100.0, 9000.0], 10.0)


def test_threshold_electrons_follow_the_peak():
    chain = ideal_chain()
    double = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=10e-3)
    assert clezta.threshold_electrons(chain, double) == pytest.approx(2 * clezta.threshold_electrons(chain, WINDOW))
    assert abs(chain.peak(-clezta.ELECTRON_C * clezta.threshold_electrons(chain, WINDOW))) == pytest.approx(5e-3)


def test_worst_loss_is_picked_in_both_orders():
    assert bench.worst([3.5, 7.25]) == 7.25
    assert bench.worst([7.25, 3.5]) == 7.25
    with pytest.raises(clezta.ModelError):
        bench.worst([])
    with pytest.raises(clezta.ModelError):
        bench.worst([3.5, float("nan")])


def loss(sequencer, leakage_a=100e-12):
    chain = ideal_chain()
    times, electrons = clezta.photon_train(250e3, 300 / 250e3, 3, 25.0, 50.0)
    found = clezta.account(times, electrons, chain, WINDOW, sequencer, leakage_a, step_s=2e-9)
    return clezta.count_loss(found, electrons, clezta.threshold_electrons(chain, WINDOW))["loss"]


def test_factor_of_two_in_a_phase_moves_the_loss_its_way():
    lengths = (SEQUENCER.defer_s, SEQUENCER.reset_s, SEQUENCER.settle_s, SEQUENCER.blank_s)
    base = loss(SEQUENCER)
    longer_blank = loss(clezta.Sequencer(*lengths[:3], 2 * lengths[3]))
    shorter_blank = loss(clezta.Sequencer(*lengths[:3], lengths[3] / 2))
    longer_reset = loss(clezta.Sequencer(lengths[0], 2 * lengths[1], *lengths[2:]))
    print(f"loss {base:.2f} %, blank x2 {longer_blank:.2f} %, /2 {shorter_blank:.2f} %, reset x2 {longer_reset:.2f} %")
    assert shorter_blank < base < longer_blank
    assert base < longer_reset


def test_bench_count_losses_print_the_worse_sign(capsys):
    chain = ideal_chain()
    found = bench.count_losses(chain, WINDOW, SEQUENCER, photons=100)
    bench.print_count_losses(found)
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    for rate_name in ("250k", "10k"):
        signs = [float(lines[f"count_loss_{rate_name}_{sign}_pct"]) for sign in ("leak_in", "leak_out")]
        assert float(lines[f"count_loss_{rate_name}_pct"]) == pytest.approx(max(signs), abs=1e-3)
        for sign in ("leak_in", "leak_out"):
            parts = [float(lines[f"count_loss_{rate_name}_{sign}_{cause}_pct"]) for cause in ("blanked", "delay", "other")]
            assert sum(parts) == pytest.approx(float(lines[f"count_loss_{rate_name}_{sign}_pct"]), abs=2e-3)
            nominal = float(lines[f"count_loss_{rate_name}_{sign}_nominal_pct"])
            assert nominal >= float(lines[f"count_loss_{rate_name}_{sign}_pct"]) - 1e-3
            assert 0 <= float(lines[f"count_loss_{rate_name}_{sign}_under_trip_pct"]) <= nominal + 1e-3
            assert 0 < float(lines[f"blanked_time_{rate_name}_{sign}_pct"]) < 100


def test_bench_count_losses_with_a_trip_above_every_photon(capsys):
    # a discriminator offset of 60 mV puts its trip over every photon of the trains: none counts
    chain = ideal_chain()
    window = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3, offset_v=60e-3)
    found = bench.count_losses(chain, window, SEQUENCER, photons=50)
    for signs in found.values():
        for figures in signs.values():
            assert figures["loss"] == pytest.approx(100.0)
    assert "no photon fires the discriminator alone" in capsys.readouterr().out
