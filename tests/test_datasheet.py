"""Clezta datasheet tests"""

import pytest

from scripts import datasheet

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
