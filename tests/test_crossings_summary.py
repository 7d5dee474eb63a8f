"""Crossing summary tests on written signoff sim logs"""

import importlib.util
from pathlib import Path

SPEC = importlib.util.spec_from_file_location("crossings_summary", Path(__file__).resolve().parent.parent / "crossings" / "summary.py")
summary = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(summary)

SS_HOT = """\
window ss_hot: hold_fs=1.3687, reset_fs=3.8314, hold_worst_fs=1.2151, reset_worst_fs=3.9865
function ss_hot: hits=2, resets=2, errors=0
rise ss_hot temp=0: rise_ns=23.582, gain_mv_fc=21.504
rise ss_hot: rise_ns=27.685, gain_mv_fc=21.517
row rise_time, met on the schematic: 27.6847 ns (at most 50) at ss_hot temp=70; 2 values from 23.582 to 27.685
row window_reset_offset, met on the schematic: 3.98653 full-scale steps (at most 4) at ss_hot
row function, met on the schematic: 0 (at most 0) at ss_hot
Not a sign-off. Schematic of comp, ota, winref; runs in build/crossings/ss_hot/spec
"""

VDDP_LOW = """\
window_split vddp_low: hold_fs=1.50, reset_fs=4.0400, hold_worst_fs=1.34, reset_worst_fs=4.1
"""


def write(folder, corner, benches, log, time="61.2 90.0 6.0"):
    (folder / f"{corner}.benches").write_text(benches + "\n")
    (folder / f"{corner}.log").write_text(log)
    if time is not None:
        (folder / f"{corner}.time").write_text(time + "\n")


def test_rows_figures_and_times(tmp_path):
    write(tmp_path, "ss_hot", "window function rise", SS_HOT.replace("3.98653 full-scale steps (at most 4)",
                                                                     "4.01234 full-scale steps (at most 4)")
          .replace("row window_reset_offset, met", "row window_reset_offset, missed"))
    write(tmp_path, "vddp_low", "window_split", VDDP_LOW, time=None)
    corners = [summary.read_corner(tmp_path, name) for name in ("ss_hot", "vddp_low")]
    text, complete = summary.summary(corners)
    assert complete
    assert "| rise_time | at most 50 | ns | 27.6847 |  |" in text
    assert "| window_reset_offset | at most 4 | full-scale steps | **4.01234 missed** |  |" in text
    assert "| function | at most 0 |  | 0 |  |" in text
    # the split deck's figures sit under the bench's own name, at their corner
    assert "| window.reset_fs | 3.8314 | 4.0400 |" in text
    assert "| function.errors | 0 |  |" in text
    # the temperature lines are left out, the worst kept
    assert "rise." not in text
    assert "| ss_hot | window function rise | 1.0 | 1.6 |" in text
    assert "| vddp_low | window_split | not recorded |  |" in text
    assert "- ss_hot: window_reset_offset" in text


def test_bench_without_figures_fails(tmp_path):
    write(tmp_path, "ss_hot", "window function rise recovery", SS_HOT)
    text, complete = summary.summary([summary.read_corner(tmp_path, "ss_hot")])
    assert not complete
    assert "- ss_hot: recovery: no figures" in text
    assert summary.main(["x", str(tmp_path), "ss_hot"]) == 1


def test_bench_error_fails(tmp_path):
    log = SS_HOT.replace("function ss_hot: hits=2, resets=2, errors=0",
                         "function ss_hot: the post of bench function exited with 1: too late to judge")
    write(tmp_path, "ss_hot", "window function rise", log)
    text, complete = summary.summary([summary.read_corner(tmp_path, "ss_hot")])
    assert not complete
    assert "function: the post of bench function exited with 1" in text
    assert "function.errors" not in text


def test_garbled_figure_and_row_fail(tmp_path):
    log = SS_HOT.replace("errors=0", "errors=x").replace("(at most 50)", "[at most 50]")
    write(tmp_path, "ss_hot", "window function rise", log)
    corner = summary.read_corner(tmp_path, "ss_hot")
    assert any(problem.startswith("unread row line: row rise_time") for problem in corner.problems)
    assert any(problem.startswith("function: ") for problem in corner.problems)
    assert not summary.summary([corner])[1]


def test_missing_corner_fails(tmp_path):
    write(tmp_path, "ss_hot", "window function rise", SS_HOT)
    assert summary.main(["x", str(tmp_path), "ss_hot", "ss_cold"]) == 1
    assert summary.main(["x", str(tmp_path), "ss_hot"]) == 0


def test_bench_swept_in_temperature_alone_has_figures(tmp_path):
    # pm prints one line a temperature and none without `at`: it gave figures
    log = SS_HOT + ("pm ss_hot temp=0: pm_deg=78.975, crossings=1\n"
                    "pm ss_hot temp=70: pm_deg=78.655, crossings=1\n")
    write(tmp_path, "ss_hot", "window function rise pm", log)
    corner = summary.read_corner(tmp_path, "ss_hot")
    assert corner.problems == []
    assert corner.swept["pm"]["temp=70"]["pm_deg"] == "78.655"
    # a swept line that can't be read still fails
    write(tmp_path, "ss_hot", "window function rise pm", log.replace("pm_deg=78.655", "pm_deg=nan?"))
    assert any(problem.startswith("pm: ") for problem in summary.read_corner(tmp_path, "ss_hot").problems)


def test_time_of_a_run_with_a_missed_row(tmp_path):
    # /usr/bin/time writes its note above the figures when signoff sim exits 1 on a missed row
    write(tmp_path, "ss_hot", "window function rise", SS_HOT)
    (tmp_path / "ss_hot.time").write_text("Command exited with non-zero status 1\n102.33 187.17 4.75\n")
    text, _ = summary.summary([summary.read_corner(tmp_path, "ss_hot")])
    assert "| ss_hot | window function rise | 1.7 | 3.2 |" in text
