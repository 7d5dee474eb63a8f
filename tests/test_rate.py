"""Rate-agreement bench tests: the train, its PWL, the figure and the model's count of the run."""

import numpy as np
import pytest

from clezta import measure, post
from model import clezta, rate
from tests.test_model import SEQUENCER, ideal_chain

WINDOW = clezta.Window(high_v=65e-3, low_v=66e-3, threshold_v=5e-3)


def test_hit_excess_is_known_in_both_orders():
    assert rate.hit_excess(10, 10) == -2
    assert rate.hit_excess(12, 10) == 0
    assert rate.hit_excess(13, 10) == rate.hit_excess(7, 10) == 1
    # above 40 hits the 5 % share takes over from the two counts
    assert rate.hit_excess(104, 100) == pytest.approx(-1)
    assert rate.hit_excess(94, 100) == pytest.approx(1)
    # a model that counts twice or half fails
    assert rate.hit_excess(20, 10) > 0 and rate.hit_excess(5, 10) > 0
    with pytest.raises(clezta.ModelError):
        rate.hit_excess(-1, 10)


def test_train_is_fixed():
    times, electrons = rate.train()
    again = rate.train()
    assert np.array_equal(times, again[0]) and np.array_equal(electrons, again[1])
    assert times.size == 30
    assert np.all(electrons > 25e3 / clezta.PAIR_ENERGY_EV) and np.all(electrons < 50e3 / clezta.PAIR_ENERGY_EV)
    assert times[-1] < rate.TRAIN_DURATION_S


def test_pwl_steps_by_each_charge_over_the_collection_time():
    times, electrons = np.array([1e-6, 1.05e-6]), np.array([11.11e3, 5.555e3])
    knots, volts = rate.pwl_points(times, electrons)
    start = rate.START_S + 1e-6
    assert np.interp(start, knots, volts) == pytest.approx(0.0)
    # halfway through the first ramp, and after both: -17.8 mV per full-scale charge, negative
    assert np.interp(start + 40e-9, knots, volts) == pytest.approx(-8.9e-3)
    assert volts[-1] == pytest.approx(-17.8e-3 * 1.5)
    assert np.interp(start + 0.05e-6 + 80e-9, knots, volts) == pytest.approx(-17.8e-3 * 1.5)


def test_written_events_read_back_and_garbled_ones_fail(tmp_path):
    times, electrons = rate.train()
    path = tmp_path / "events.csv"
    rate.write_csv(path, times, electrons, "a test")
    read_times, read_electrons = post.read_events(path)
    assert read_times == pytest.approx(times, rel=1e-6) and read_electrons == pytest.approx(electrons, abs=0.1)
    path.write_text(path.read_text().replace(",", ";", 3))
    with pytest.raises(measure.MeasureError):
        post.read_events(path)
    with pytest.raises(measure.MeasureError):
        post.read_events(tmp_path / "missing.csv")
    pwl = tmp_path / "events.spice"
    rate.write_pwl(pwl, times, electrons, "a test")
    assert ".csparam tstop=" in pwl.read_text()


def counts(first_release_us=0.7, end_us=None):
    times, electrons = np.array([5e-6, 15e-6, 25e-6]), np.array([8000.0, 8000.0, 8000.0])
    last = (rate.START_S + times[-1]) * 1e6
    return {"times_s": times, "electrons": electrons, "hit_us": [], "reset_us": [],
            "first_release_us": first_release_us, "end_us": last + 2.0 if end_us is None else end_us}


def test_model_count_of_a_run():
    # three photons of 32 mV on OUT, 10 us apart: all count, and the third fills the 65 mV window
    hits, resets, _ = rate.model_count(counts(), ideal_chain(), WINDOW, SEQUENCER, leakage_a=0.0)
    assert (hits, resets) == (3, 1)


def test_model_count_of_a_short_or_late_run_fails():
    with pytest.raises(clezta.ModelError):
        rate.model_count(counts(end_us=20.0), ideal_chain(), WINDOW, SEQUENCER)
    with pytest.raises(clezta.ModelError):
        rate.model_count(counts(first_release_us=2.5), ideal_chain(), WINDOW, SEQUENCER)


def test_bench_without_signoff_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert rate.main() == 1
