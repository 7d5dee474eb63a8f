"""Threshold dispersion measurement tests on synthetic waveforms"""

import csv
import math

import numpy as np
import pytest

from clezta import dispersion, measure
from model.clezta import FULL_SCALE_ELECTRONS, PAIR_ENERGY_EV

TAU = 100e-9


def waveforms(offset_mv=0.0, hysteresis_mv=0.25, baseline_mv=0.0, peak_mv=11.7, ramp_mv=10.0, inverted=False):
    """The deck's waveforms: an ideal comparator with the given offset and hysteresis on SH less VTHR."""
    end = dispersion.PEAK_US[1]
    us = np.arange(0.0, end, 0.002)
    time = us * 1e-6
    vref = np.full(time.shape, 1.0)
    corners = [0, dispersion.DOWN_RAMP_US[0], dispersion.DOWN_RAMP_US[1], dispersion.UP_RAMP_US[1], end]
    ramp = np.interp(us, corners, [ramp_mv, ramp_mv, -ramp_mv, ramp_mv, ramp_mv])
    vthr = 1.0 + 1e-3 * ramp
    charge_at = dispersion.PEAK_US[0] * 1e-6
    sh = 1.0 + 1e-3 * baseline_mv + measure.crrc2(time, TAU, 1e-3 * peak_mv / 0.2707, charge_at)
    diff_mv = 1e3 * (sh - vthr)
    disc = np.zeros(time.shape)
    high = False
    for index, value in enumerate(diff_mv):
        if not high and value >= offset_mv + hysteresis_mv / 2:
            high = True
        elif high and value <= offset_mv - hysteresis_mv / 2:
            high = False
        disc[index] = 1.8 if high != inverted else 0.0
    return time, sh, vref, vthr, disc


def write_run(folder, seed=1, **settings):
    folder.mkdir(parents=True)
    time, *columns = waveforms(**settings)
    rows = [" ".join(f"{t:.9e} {column[index]:.9e}" for column in columns) for index, t in enumerate(time)]
    (folder / "dispersion.txt").write_text("\n".join(rows) + "\n")
    (folder / "run.sp").write_text(f"* run at tt\n.option seed={seed} \n.temp 27\n")


@pytest.mark.parametrize("offset_mv,baseline_mv", [(0.3, -0.5), (-0.3, 0.5)])
def test_known_offset_and_baseline(offset_mv, baseline_mv):
    found = dispersion.measure_run(*waveforms(offset_mv, 0.25, baseline_mv, 11.7))
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=0.01)
    assert found["hysteresis_mv"] == pytest.approx(0.25, abs=0.01)
    assert found["baseline_mv"] == pytest.approx(baseline_mv, abs=0.001)
    assert found["threshold_mv"] == pytest.approx(offset_mv + 0.125 - baseline_mv, abs=0.01)
    assert found["peak_mv"] == pytest.approx(11.7, rel=0.01)
    assert found["ramp_high_mv"] == pytest.approx(10.0, abs=0.01)
    assert found["ramp_low_mv"] == pytest.approx(-10.0, abs=0.01)


def test_trips_where_the_threshold_meets_the_shaper():
    found = dispersion.measure_run(*waveforms(0.5, 0.2, 1.0))
    # DISC rises where VTHR falls to the baseline less the offset and half the hysteresis
    assert found["rise_trip_mv"] == pytest.approx(1.0 - 0.6, abs=0.01)
    assert found["fall_trip_mv"] == pytest.approx(1.0 - 0.4, abs=0.01)


def test_inverted_discriminator_fails():
    with pytest.raises(measure.MeasureError):
        dispersion.measure_run(*waveforms(inverted=True))


def test_threshold_outside_the_ramp_fails():
    with pytest.raises(measure.MeasureError, match="expected once"):
        dispersion.measure_run(*waveforms(offset_mv=6.0, ramp_mv=5.0))


def test_silent_discriminator_fails():
    time, sh, vref, vthr, disc = waveforms()
    with pytest.raises(measure.MeasureError, match="never switched"):
        dispersion.measure_run(time, sh, vref, vthr, np.zeros(time.shape))


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such file"):
        dispersion.measure_folder(tmp_path)
    (tmp_path / "dispersion.txt").write_text("0 1 0 1\n1e-9 x 1e-9 1\n")
    with pytest.raises(measure.MeasureError):
        dispersion.measure_folder(tmp_path)


def test_electrons_and_kev():
    # a full-scale peak of 12 mV puts 1.2 mV at a tenth of full scale
    assert float(dispersion.electrons(1.2, 12.0)) == pytest.approx(FULL_SCALE_ELECTRONS / 10)
    assert float(dispersion.electrons(-1.2, 12.0)) == pytest.approx(-FULL_SCALE_ELECTRONS / 10)
    assert float(dispersion.kev(1000.0)) == pytest.approx(PAIR_ENERGY_EV)


def test_summary_adds_in_quadrature():
    offsets = np.array([0.3, -0.3, 0.3, -0.3])
    baselines = np.array([0.4, 0.4, -0.4, -0.4])
    table = {"offset_mv": offsets, "baseline_mv": baselines, "threshold_mv": offsets - baselines,
             "peak_mv": np.full(4, 11.11)}
    rows = {row["part"]: row for row in dispersion.summarise(table)}
    spread = 0.3 * math.sqrt(4 / 3)
    assert rows["discriminator input offset"]["sigma_mv"] == pytest.approx(spread)
    assert rows["shaper baseline against VREF"]["sigma_mv"] == pytest.approx(spread * 4 / 3)
    assert rows["sum in quadrature"]["sigma_mv"] == pytest.approx(spread * 5 / 3)
    assert rows["sum in quadrature"]["sigma_e"] == pytest.approx(spread * 5 / 3 * 1000)
    assert rows["sum in quadrature"]["sigma_kev"] == pytest.approx(spread * 5 / 3 * PAIR_ENERGY_EV)


@pytest.mark.parametrize("order", [1, -1])
def test_ramp_check_takes_the_narrower_end(order):
    trips = np.array([0.0, 0.2, -0.2, 0.1, -0.1])
    table = {"rise_trip_mv": trips, "fall_trip_mv": trips + 0.25,
             "ramp_high_mv": np.array([8.0, 0.8, 8.0, 8.0, 8.0])[::order],
             "ramp_low_mv": np.full(5, -8.0)}
    with pytest.raises(measure.MeasureError, match="sigma both ways"):
        dispersion.check_ramp(table)
    table["ramp_high_mv"] = np.array([8.0, 7.9, 8.0, 8.0, 8.0])[::order]
    dispersion.check_ramp(table)


def test_record_writes_samples_and_sigma(tmp_path):
    offsets = [0.2, -0.2, 0.6, -0.6]
    for number, offset in enumerate(offsets, 1):
        write_run(tmp_path / "run" / "spec" / "dispersion" / f"tt_sample_{number}", seed=number,
                  offset_mv=offset, baseline_mv=-offset / 2, peak_mv=11.11)
    datasheet = tmp_path / "datasheet.md"
    datasheet.write_text(f"# Sheet\n\n{dispersion.MARK_BEGIN}\nstale table\n{dispersion.MARK_END}\n\nafter\n")
    record = tmp_path / "dispersion.csv"
    assert dispersion.main(["x", "record", str(tmp_path / "run"), "--samples", "4", "--csv", str(record),
                            "--datasheet", str(datasheet)]) == 0
    lines = record.read_text().splitlines()
    assert lines[0].startswith("# generated by `make dispersion`")
    assert "--samples 4" in lines[0]
    rows = list(csv.reader(lines[1:]))
    samples = [row for row in rows[1:5]]
    assert [int(row[1]) for row in samples] == [1, 2, 3, 4]
    assert float(samples[2][3]) == pytest.approx(0.6, abs=0.01)
    assert float(samples[2][8]) == pytest.approx(600, abs=15)
    summary = {row[0]: row for row in rows if row and row[0].startswith(("discriminator", "shaper", "sum"))}
    spread = float(np.std(offsets, ddof=1))
    assert float(summary["discriminator input offset"][2]) == pytest.approx(spread, abs=0.01)
    assert float(summary["shaper baseline against VREF"][2]) == pytest.approx(spread / 2, abs=0.005)
    assert float(summary["sum in quadrature"][3]) == pytest.approx(1000 * spread * math.sqrt(1.25), rel=0.02)
    text = datasheet.read_text()
    assert "stale table" not in text and text.endswith("after\n") and "sum in quadrature" in text


def test_record_needs_every_sample(tmp_path):
    for number in (1, 3):
        write_run(tmp_path / "spec" / "dispersion" / f"tt_sample_{number}", seed=number)
    assert dispersion.main(["x", "record", str(tmp_path), "--samples", "3", "--csv", str(tmp_path / "d.csv"),
                            "--datasheet", ""]) == 1
    assert not (tmp_path / "d.csv").exists()


def test_record_needs_the_seed(tmp_path):
    for number in (1, 2):
        write_run(tmp_path / "spec" / "dispersion" / f"tt_sample_{number}", seed=number)
    (tmp_path / "spec" / "dispersion" / "tt_sample_2" / "run.sp").write_text("* no seed\n")
    with pytest.raises(measure.MeasureError, match="seed"):
        dispersion.collect(tmp_path, 2)
