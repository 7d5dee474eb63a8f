"""Local-loop post-processing tests on synthetic impedances"""

import math

import numpy as np
import pytest

from clezta import local, measure

FREQ = np.geomspace(1e6, 3e9, 348)
S = 2j * np.pi * FREQ


def pair(f_mhz, zeta):
    omega = 2 * np.pi * f_mhz * 1e6
    return complex(-zeta * omega, omega * math.sqrt(1 - zeta ** 2))


def impedance(poles, residues, direct):
    z = np.full(S.shape, direct, dtype=complex)
    for pole, residue in zip(poles, residues):
        z += residue / (S - pole) + np.conj(residue) / (S - np.conj(pole))
    return z


MAIN = pair(19, 0.6)
LOOP1 = pair(240, 0.1)
LOOP2 = pair(400, 0.5)
LOOP1_ALONE = pair(180, 0.06)
LOOP2_ALONE = pair(470, 0.35)


def write_impedance(path, z):
    lines = [f"{f:.9e} {v.real:.9e} {f:.9e} {v.imag:.9e}" for f, v in zip(FREQ, z)]
    path.write_text("\n".join(lines) + "\n")


def write_tian(folder, gain):
    # with i1 = v2 = i2 = 0 Tian's expression reduces to T = v1 / (1 - v1)
    v1 = gain / (1 + gain)
    zero = np.zeros(FREQ.shape)
    rows = [f"{f:.9e} {a:.9e} {f:.9e} {b:.9e} {f:.9e} 0 {f:.9e} 0" for f, a, b in zip(FREQ, v1.real, v1.imag)]
    (folder / "local_tian_v.txt").write_text("\n".join(rows) + "\n")
    rows = [f"{f:.9e} {a:.9e} {f:.9e} {a:.9e} {f:.9e} 0 {f:.9e} 0" for f, a in zip(FREQ, zero)]
    (folder / "local_tian_i.txt").write_text("\n".join(rows) + "\n")


def two_pole_gain(crossover_hz, second_hz):
    # T = wu / (s (1 + s / w2)) crosses at crossover_hz when wu is chosen so
    w2 = 2 * np.pi * second_hz
    wc = 2 * np.pi * crossover_hz
    wu = wc * math.sqrt(1 + (wc / w2) ** 2)
    return wu / (S * (1 + S / w2))


def write_case(folder, swap=False):
    write_tian(folder, two_pole_gain(14e6, 14e6 * 2.75))
    whole = [MAIN, LOOP1, LOOP2]
    residues = {"x": [7e9, 3e10j, 1e10], "q": [2e10, 8e10, 5e10], "p": [1e9, 4e10j, 2e11], "g": [3e9, 3e10, 3e11]}
    for name, values in residues.items():
        write_impedance(folder / f"local_{name}.txt", impedance(whole, values, 50.0))
    first, second = (LOOP2_ALONE, LOOP1_ALONE) if swap else (LOOP1_ALONE, LOOP2_ALONE)
    write_impedance(folder / "local_x_alone.txt", impedance([MAIN, first], [7e9, 3e10], 30.0))
    write_impedance(folder / "local_q_alone.txt", impedance([MAIN, first], [2e10, 6e10j], 300.0))
    write_impedance(folder / "local_p_alone.txt", impedance([MAIN, second], [1e9, 1e11], 20.0))
    write_impedance(folder / "local_g_alone.txt", impedance([MAIN, second], [3e9, 2e11], 500.0))


def figures(printed):
    values = {}
    for line in printed.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_two_pole_loop_known_margins():
    # zeta 0.5 is 51.8 deg, zeta 0.1 is 11.4 deg, zeta 1/sqrt(2) is 65.5 deg
    assert local.two_pole_loop(0.5)[1] == pytest.approx(51.83, abs=0.05)
    assert local.two_pole_loop(0.1)[1] == pytest.approx(11.42, abs=0.05)
    assert local.two_pole_loop(1 / math.sqrt(2))[1] == pytest.approx(65.53, abs=0.05)
    assert local.two_pole_loop(0.25)[1] < local.two_pole_loop(0.5)[1] - 20
    assert local.two_pole_loop(0.1)[2] == pytest.approx(14.02, abs=0.05)
    with pytest.raises(measure.MeasureError):
        local.two_pole_loop(-0.05)


def test_main_loop_margin_and_crossings():
    # w2 = wc gives 45 deg; 2.75 wc gives 70 deg
    crossover, margin, changes = local.main_loop(FREQ, two_pole_gain(14e6, 14e6))
    assert crossover == pytest.approx(14e6, rel=0.01)
    assert margin == pytest.approx(45.0, abs=0.3)
    assert changes == 1
    crossover, margin, _ = local.main_loop(FREQ, two_pole_gain(14e6, 14e6 * 2.75))
    assert margin == pytest.approx(70.0, abs=0.3)


def test_main_loop_counts_a_late_crossing():
    gain = two_pole_gain(14e6, 14e6 * 2.75)
    # a band-pass resonance at 240 MHz, Q of 10, that lifts the gain to about 3 there
    shape = S / (2 * np.pi * 240e6 * 10)
    bump = 1 + 300 * shape / (1 + (S / (2 * np.pi * 240e6)) ** 2 + shape)
    _, _, changes = local.main_loop(FREQ, gain * bump)
    assert changes == 3


def test_main_loop_never_crossing_fails():
    with pytest.raises(measure.MeasureError):
        local.main_loop(FREQ, np.full(FREQ.shape, 0.5 + 0j))


def test_fit_recovers_poles():
    responses = [impedance([MAIN, LOOP1, LOOP2], values, 50.0)
                 for values in ([7e9, 3e10j, 1e10], [3e9, 3e10, 3e11])]
    poles, error, strength = local.fit_poles(FREQ, responses)
    assert error < 1e-3
    for expected in (MAIN, LOOP1, LOOP2):
        nearest = min(poles, key=lambda p: abs(p - expected))
        assert abs(nearest) == pytest.approx(abs(expected), rel=0.01)
        assert local.damping(nearest)[1] == pytest.approx(local.damping(expected)[1], rel=0.02)
        assert strength[poles.index(nearest)] > local.SIGNIFICANT


def strong(*poles):
    return list(poles), [1.0] * len(poles)


def test_loop_pair_matches_nearest_in_both_orders():
    low, high = 2 * np.pi * 42e6, 2 * np.pi * 1.5e9
    whole = [MAIN, LOOP1, LOOP2]
    assert local.loop_pair(strong(MAIN, LOOP1_ALONE), strong(*whole), low, high)[0] == LOOP1
    assert local.loop_pair(strong(MAIN, LOOP1_ALONE), strong(*whole[::-1]), low, high)[0] == LOOP1
    assert local.loop_pair(strong(LOOP2_ALONE, MAIN), strong(*whole), low, high)[0] == LOOP2
    with pytest.raises(measure.MeasureError):
        local.loop_pair(strong(MAIN), strong(*whole), low, high)
    with pytest.raises(measure.MeasureError):
        local.loop_pair(strong(pair(1200, 0.2)), strong(*whole), low, high)


def test_loop_pair_takes_the_strongest_in_both_orders():
    low, high = 2 * np.pi * 42e6, 2 * np.pi * 1.5e9
    whole = strong(MAIN, LOOP1, LOOP2)
    weak_first = ([LOOP2_ALONE, LOOP1_ALONE], [0.05, 3.0])
    weak_last = ([LOOP1_ALONE, LOOP2_ALONE], [3.0, 0.5])
    assert local.loop_pair(weak_first, whole, low, high)[1] == LOOP1_ALONE
    assert local.loop_pair(weak_last, whole, low, high)[1] == LOOP1_ALONE
    assert local.loop_pair(([LOOP2_ALONE, LOOP1_ALONE], [3.0, 0.5]), whole, low, high)[1] == LOOP2_ALONE


def test_report_names_each_loop(tmp_path, capsys):
    write_case(tmp_path)
    local.report(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["main_fc_mhz"] == pytest.approx(14.0, rel=0.01)
    assert values["main_pm_deg"] == pytest.approx(70.0, abs=0.5)
    assert values["main_crossings"] == 1
    assert values["loop1_fn_mhz"] == pytest.approx(240, rel=0.01)
    assert values["loop1_zeta"] == pytest.approx(0.1, rel=0.02)
    assert values["loop1_pm_est_deg"] == pytest.approx(11.4, abs=0.3)
    assert values["loop2_fn_mhz"] == pytest.approx(400, rel=0.01)
    assert values["loop2_zeta"] == pytest.approx(0.5, rel=0.02)
    assert values["loop2_pm_est_deg"] == pytest.approx(51.8, abs=0.5)
    assert values["loop1_fc_ratio"] == pytest.approx(values["loop1_fc_est_mhz"] / 14.0, rel=0.01)


def test_report_swapped_holds_swap_the_loops(tmp_path, capsys):
    write_case(tmp_path, swap=True)
    local.report(tmp_path)
    values = figures(capsys.readouterr().out)
    assert values["loop1_fn_mhz"] == pytest.approx(400, rel=0.01)
    assert values["loop2_fn_mhz"] == pytest.approx(240, rel=0.01)


def test_report_missing_file_fails(tmp_path):
    write_case(tmp_path)
    (tmp_path / "local_g_alone.txt").unlink()
    with pytest.raises(measure.MeasureError):
        local.report(tmp_path)


def test_report_garbled_file_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "local_q.txt"
    path.write_text(path.read_text().replace("e+", "x+", 3))
    with pytest.raises(measure.MeasureError):
        local.report(tmp_path)


def test_report_short_sweep_fails(tmp_path):
    write_case(tmp_path)
    path = tmp_path / "local_p.txt"
    path.write_text("\n".join(path.read_text().splitlines()[:200]) + "\n")
    with pytest.raises(measure.MeasureError):
        local.report(tmp_path)


def test_fold_margin_known_branches():
    assert local.fold_margin(435.07) == pytest.approx(75.07)
    assert local.fold_margin(-284.93) == pytest.approx(75.07)
    assert local.fold_margin(75.07) == pytest.approx(75.07)
    assert local.fold_margin(-180.0) == pytest.approx(180.0)
    assert local.fold_margin(180.0) == pytest.approx(180.0)
    assert local.fold_margin(-10.0) == pytest.approx(-10.0)


def test_main_loop_margin_read_two_turns_later():
    # a delay of two whole turns at the crossover leaves the 70 deg loop's margin where it was
    gain = two_pole_gain(14e6, 14e6 * 2.75) * np.exp(-S * 2 / 14e6)
    crossover, margin, _ = local.main_loop(FREQ, gain)
    assert crossover == pytest.approx(14e6, rel=0.01)
    assert margin == pytest.approx(70.0, abs=0.5)


def test_main_loop_inverted_loop_has_a_negative_margin():
    # the same loop with its sign inverted starts half a turn away and has 70 - 180 deg
    _, margin, _ = local.main_loop(FREQ, -two_pole_gain(14e6, 14e6 * 2.75))
    assert margin == pytest.approx(-110.0, abs=0.5)
