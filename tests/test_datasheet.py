"""Clezta datasheet tests"""

import json

import pytest

from scripts import datasheet, readme_results

LOG = """running channel/rate.spice
model: 16 hits, 8 resets, blanked 7.12 us
photons = 30
photons_above_trip = 27
hits_transistors = 16
hits_model = 17
hit_excess = -1
"""


def rate_logs(tmp_path, text=LOG, corners=datasheet.CORNERS):
    for corner in corners:
        folder = tmp_path / "rate" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)
    return tmp_path


def test_rate_agreement_reads_each_corner(tmp_path):
    points = datasheet.rate_agreement(rate_logs(tmp_path))
    assert list(points) == list(datasheet.CORNERS)
    assert points["ss_cold"] == {"photons": 30, "photons_above_trip": 27, "hits_transistors": 16, "hits_model": 17}


def test_rate_agreement_of_a_missing_corner_fails(tmp_path):
    with pytest.raises(SystemExit):
        datasheet.rate_agreement(rate_logs(tmp_path, corners=("tt", "ff_hot")))


@pytest.mark.parametrize("change", [("photons_above_trip = 27\n", ""),
                                    ("hits_transistors = 16", "hits_transistors = sixteen"),
                                    ("hits_model = 17\n", "hits_model = 17\nhits_model = 18\n"),
                                    ("photons_above_trip = 27", "photons_above_trip = 31")])
def test_rate_agreement_of_a_short_or_garbled_log_fails(tmp_path, change):
    with pytest.raises(SystemExit):
        datasheet.rate_agreement(rate_logs(tmp_path, LOG.replace(*change)))


# figures as the sign-off run records them in report.json (charge gains in mV/fC)
SPREAD = {"charge_gain_spread_pct": 35.296, "spec.charge_gain_bottom": 21.504, "spec.charge_gain_top": 29.094}


def report(tmp_path, figures=SPREAD):
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "figures": figures}))
    return path


def test_charge_gain_note_gives_the_spread_and_its_ends(tmp_path):
    note = readme_results.charge_gain_note(report(tmp_path))
    assert "spreads 35 % over the corners (21.5 to 29.1 mV/fC)" in note
    assert "the 5 % stretch aim, which is not met" in note


def test_charge_gain_note_of_a_spread_within_the_aim(tmp_path):
    note = readme_results.charge_gain_note(report(tmp_path, {"charge_gain_spread_pct": 4.0,
                                                             "spec.charge_gain_bottom": 25.0,
                                                             "spec.charge_gain_top": 26.0}))
    assert "spreads 4 % over the corners (25.0 to 26.0 mV/fC)" in note and "which is met" in note


@pytest.mark.parametrize("figures", [{**SPREAD, "spec.charge_gain_bottom": 29.094, "spec.charge_gain_top": 21.504},
                                     {key: value for key, value in SPREAD.items() if key != "charge_gain_spread_pct"},
                                     {**SPREAD, "spec.charge_gain_top": "n/a"},
                                     {**SPREAD, "spec.charge_gain_bottom": -21.504}])
def test_charge_gain_note_of_swapped_missing_or_garbled_figures_fails(tmp_path, figures):
    with pytest.raises(SystemExit):
        readme_results.charge_gain_note(report(tmp_path, figures))


def test_charge_gain_note_of_a_missing_or_unreadable_report_fails(tmp_path):
    with pytest.raises(SystemExit):
        readme_results.charge_gain_note(tmp_path / "report.json")
    (tmp_path / "report.json").write_text("{\"figures\": ")
    with pytest.raises(SystemExit):
        readme_results.charge_gain_note(tmp_path / "report.json")


def test_characteristics_notes_the_hysteresis_ramp_and_the_spread(tmp_path):
    values = [{"row": "discriminator_hysteresis", "where": corner, "value": value}
              for corner, value in (("tt", "0.272"), ("ss_cold", "0.258"))]
    lines = datasheet.characteristics(values, "a test run", report(tmp_path))
    assert "| discriminator_hysteresis | 0.258 | 0.272 | 0.272 | mV | at most 0.5 | schematic |" in lines
    assert datasheet.HYSTERESIS_NOTE in lines and "1 mV/us" in datasheet.HYSTERESIS_NOTE
    assert lines[-1] == readme_results.charge_gain_note(report(tmp_path))
    assert datasheet.HYSTERESIS_NOTE not in datasheet.characteristics(values[:0], "a test run", report(tmp_path))
