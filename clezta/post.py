"""Clezta bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

from clezta import local, measure
from model import clezta as model_clezta


# charge amplifier baseline over the corners, with room for the pedestal
BASELINE_RANGE_V = (0.9, 1.7)


def check_baseline(us, out, name):
    """Fail on a run that started from a false operating point (the amplifier not in reset)."""
    start = measure.level(us, out, 0.0, 0.05)
    low, high = BASELINE_RANGE_V
    if not low <= start <= high:
        raise measure.MeasureError(f"{name}: OUT starts at {start:.3f} V, outside {low}..{high} V: "
                                   "the operating point is false")


def run_folder():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise measure.MeasureError("SIGNOFF_DIR is not set")
    return Path(folder)


def startup(folder):
    time, vbn, out = measure.read_table(folder / "startup.txt", 2)
    settled = 0.0
    for name, wave in (("vbn", vbn), ("out", out)):
        final = measure.level(time, wave, time[-1] - 10e-6, time[-1])
        settled = max(settled, measure.settle_time(time, wave, final, 1e-3))
    measure.print_figure("settle_us", settled * 1e6)


FULL_SCALE_FC = 1.78


def rise(folder):
    time, out = measure.read_table(folder / "rise.txt", 1)
    us = time * 1e6

    # remove the leakage drift, fitted ahead of the step
    before = (us > 1.6) & (us < 1.99)
    slope, offset = np.polyfit(us[before], out[before], 1)
    flat = out - (slope * us + offset)

    rise_s, step = measure.rise_time(time, flat, 1.99e-6, (1.9e-6, 1.99e-6), (2.45e-6, 2.6e-6))
    if step <= 0:
        raise measure.MeasureError(f"an electron charge gave a step of {step * 1e3:.2f} mV, not a positive one")
    measure.print_figure("rise_ns", rise_s * 1e9)
    measure.print_figure("gain_mv_fc", step * 1e3 / FULL_SCALE_FC)


# events of the function bench: (start, stop, edges expected), times in us
FUNCTION_HITS = [
    (0.0, 2.3, 0),    # power-up reset and blanking
    (2.3, 2.9, 1),    # full-scale photon
    (2.9, 3.5, 0),    # a fifth of full scale, under the threshold
    (3.5, 5.5, 0),    # three full-scale holes, the window trip and its reset
    (5.5, 6.2, 0),    # full-scale photon in the blanking after the reset, once HOLD has opened
    (6.2, 8.0, 1),    # full-scale photon after blanking, which trips the window and is counted
]
FUNCTION_RESETS = [(1.0, 4.5, 0), (4.5, 5.2, 1), (5.2, 6.2, 0), (6.2, 8.0, 1)]


# the power-up reset pulse ends before this time (us); a reset that starts later is a window's
RESET_COUNT_FROM_US = 1.0


def hits_and_resets(us, hit, reset):
    """Times (us) of the rising edges of HIT, and of RST from RESET_COUNT_FROM_US on, at half the
    higher of the two logic levels."""
    logic_high = 0.5 * max(np.max(hit), np.max(reset))
    if logic_high < 0.5:
        raise measure.MeasureError("no logic level reached 1 V on HIT or RST")
    hits = measure.rising_edges(us, hit, logic_high)
    late = us >= RESET_COUNT_FROM_US
    resets = measure.rising_edges(us[late], reset[late], logic_high)
    return hits, resets


def function(folder):
    time, shaped, hit, reset, out = measure.read_table(folder / "function.txt", 4)
    us = time * 1e6
    check_baseline(us, out, "function.txt")
    hits, resets = hits_and_resets(us, hit, reset)
    errors = measure.count_errors(hits, FUNCTION_HITS) + measure.count_errors(resets, FUNCTION_RESETS)
    print(f"hits at {', '.join(f'{t:.3f}' for t in hits)} us; resets at {', '.join(f'{t:.3f}' for t in resets)} us")
    base = measure.level(us, shaped, 2.2, 2.29)
    peak = measure.pulse_peak(us, shaped, 2.3, 2.8, base, 1)
    expected_hits = sum(count for _, _, count in FUNCTION_HITS)
    expected_resets = sum(count for _, _, count in FUNCTION_RESETS)
    print(f"The first full-scale photon peaked {peak * 1e3:.2f} mV above the shaper's baseline. "
          f"The channel counted {len(hits)} photons ({expected_hits} expected) and made {len(resets)} "
          f"window resets ({expected_resets} expected): {errors} errors.")
    measure.print_figure("hits", len(hits))
    measure.print_figure("resets", len(resets))
    measure.print_figure("errors", errors)


# idle window of the idle bench, after the power-up reset and blanking (us)
IDLE_WINDOW = (2.5, 3.0)

# BUSY is high from the release of RST_N at 0.1 us through the power-up reset and blanking
IDLE_BUSY_FROM_US = 0.5


def idle(folder):
    """Idle current of the whole channel, once BUSY has fallen after the power-up reset."""
    time, out, busy, reset = measure.read_table(folder / "idle.txt", 3)
    us = time * 1e6
    check_baseline(us, out, "idle.txt")
    logic_high = 0.5 * np.max(busy)
    if logic_high < 0.5:
        raise measure.MeasureError("BUSY never reached 1 V: the sequencer did not run its power-up reset")
    busy_end = measure.crossing(us, busy, logic_high, IDLE_BUSY_FROM_US, -1)
    window = (us >= IDLE_WINDOW[0]) & (us <= IDLE_WINDOW[1])
    if busy_end > IDLE_WINDOW[0] or np.max(busy[window]) > logic_high or np.max(reset[window]) > logic_high:
        raise measure.MeasureError(f"BUSY fell at {busy_end:.3f} us: the sequencer is not idle from "
                                   f"{IDLE_WINDOW[0]} to {IDLE_WINDOW[1]} us")
    time, *currents = measure.read_table(folder / "idle_supply.txt", len(measure.SUPPLY_PINS))
    pins = dict(zip(measure.SUPPLY_PINS, currents))
    for name, current in pins.items():
        milliamps = measure.level(time, current, IDLE_WINDOW[0] * 1e-6, IDLE_WINDOW[1] * 1e-6) * 1e3
        print(f"{name}: {milliamps:.5f} mA")
    total = measure.supply_current(time, pins, IDLE_WINDOW[0] * 1e-6, IDLE_WINDOW[1] * 1e-6)
    print(f"BUSY fell at {busy_end:.3f} us; mean over {IDLE_WINDOW[0]} to {IDLE_WINDOW[1]} us")
    measure.print_figure("idd_ma", total * 1e3)


FULL_SCALE_ELECTRONS = 11.11e3

# events of the lin bench: (time in us, charge in full-scale electron charges)
LIN_EVENTS = [
    (3.0, 1), (4.5, -1), (6.0, -0.5), (7.5, 0.5),        # centre
    (11.5, 1), (13.0, -1), (14.5, -0.5), (16.0, 0.5),    # upper edge
    (20.0, -1), (21.5, 1), (23.0, 0.5), (24.5, -0.5),    # lower edge
]


# the lin bench's resets at its end (us), each followed by a full-scale electron event that arrives
# as blanking ends, the first with 100 pA of leakage into IN, the second with 100 pA out of it
LIN_BLANK_RESETS = [27.0, 30.54]
# the shaper's baseline for those events is read this long after each, once its pulse has gone (us)
LIN_BLANK_BASELINE = (1.5, 1.9)


def lin_blank_event(us, hold, test, reset_us, blank_us):
    """Start of the event after the reset at reset_us, which must arrive as blanking ends: HOLD's
    fall plus the sequencer's blanking."""
    logic_high = 0.5 * np.max(hold)
    if logic_high < 0.5:
        raise measure.MeasureError("HOLD never reached 1 V")
    opened = measure.crossing(us, hold, logic_high, reset_us, -1)
    before = measure.level(us, test, opened, opened + 0.05)
    start = measure.crossing(us, test, before - 0.5e-3, opened, -1) - 0.08 * 0.5e-3 / 17.8e-3
    if abs(start - (opened + blank_us)) > 0.005:
        raise measure.MeasureError(f"the event after the reset at {reset_us} us starts {(start - opened) * 1e3:.1f} ns "
                                   f"after HOLD opens, where the sequencer's blanking ends {blank_us * 1e3:.0f} ns after it")
    return start


def lin(folder, sequencer_rtl=None):
    time, shaped, out, hold, test = measure.read_table(folder / "lin.txt", 4)
    us = time * 1e6
    charges, peaks = [], []
    for start, charge in LIN_EVENTS:
        base = measure.level(us, shaped, start - 0.1, start)
        sign = 1 if charge > 0 else -1
        peaks.append(measure.pulse_peak(us, shaped, start, start + 0.6, base, sign))
        charges.append(charge * FULL_SCALE_ELECTRONS)
        position = measure.level(us, out, start - 0.1, start)
        print(f"{charge:+.2f} FS at {start:5.1f} us, OUT {position:.4f} V: peak {peaks[-1] * 1e3:+.3f} mV")

    # events at the end of blanking, against the baseline that the shaper then holds with leakage
    try:
        phases = model_clezta.read_phases(*([sequencer_rtl] if sequencer_rtl else []))
    except model_clezta.ModelError as error:
        raise measure.MeasureError(str(error)) from None
    for reset_us, leakage in zip(LIN_BLANK_RESETS, ("into", "out of")):
        start = lin_blank_event(us, hold, test, reset_us, phases["BLANK"] * 1e6)
        base = measure.level(us, shaped, start + LIN_BLANK_BASELINE[0], start + LIN_BLANK_BASELINE[1])
        peaks.append(measure.pulse_peak(us, shaped, start, start + 0.6, base, 1))
        charges.append(FULL_SCALE_ELECTRONS)
        print(f"+1.00 FS at {start:.3f} us as blanking ends, 100 pA {leakage} IN: peak {peaks[-1] * 1e3:+.3f} mV "
              f"from the shaper's later baseline {base:.5f} V")
    inl, slope = measure.nonlinearity_percent(charges, peaks, FULL_SCALE_ELECTRONS)
    measure.print_figure("inl_pct", inl)
    measure.print_figure("fs_peak_mv", slope * FULL_SCALE_ELECTRONS * 1e3)


# offset and hysteresis allowed to the window untrimmed, 3 sigma, applied in the worst direction
WINDOW_OFFSET_V = 6e-3


# the window bench's two sides: (side, full-scale event, start and end of the approach), in us
WINDOW_SIDES = [(1, 2.4, 2.6, 4.4), (-1, 6.2, 6.6, 8.4)]

# OUT settles this long after an event starts (80 ns collection and the amplifier's rise)
WINDOW_SETTLE_US = 0.15


def line_at(us, value, start, stop, at):
    """Value at `at` of a straight line fitted to the waveform between two times."""
    mask = (us >= start) & (us <= stop)
    if np.count_nonzero(mask) < 3:
        raise measure.MeasureError(f"too few points from {start:.3f} to {stop:.3f} us")
    slope, offset = np.polyfit(us[mask] - at, value[mask], 1)
    return float(offset)


def window_side(us, out, high, low, reset, side, event, approach, end):
    """Distance from the post-reset baseline to the threshold on one side, and the full-scale step.

    The leakage keeps OUT moving, so the step is the difference of the lines fitted before and
    after the event, taken at the middle of its collection time, and the baseline is the line
    fitted after the release, taken at the release.
    """
    logic_high = 0.5 * max(np.max(high), np.max(low), np.max(reset))
    if logic_high < 0.5:
        raise measure.MeasureError("no logic level reached 1 V")
    middle = event + 0.04
    step = (line_at(us, out, event + WINDOW_SETTLE_US, approach - 0.01, middle)
            - line_at(us, out, event - 0.3, event - 0.02, middle))
    if side * step <= 0:
        raise measure.MeasureError(f"the full-scale event at {event} us moved OUT by {step * 1e3:.2f} mV, the wrong way")
    request = high if side > 0 else low
    trip = measure.crossing(us, request, logic_high, event, 1)
    if trip > end:
        raise measure.MeasureError(f"the {'high' if side > 0 else 'low'} threshold tripped at {trip:.3f} us, "
                                   f"after the approach ended at {end} us")
    trip_level = float(np.interp(trip, us, out))
    pulse_start = measure.crossing(us, reset, logic_high, trip, 1)
    pulse_end = measure.crossing(us, reset, logic_high, pulse_start, -1)
    if pulse_end + 0.4 > us[-1]:
        raise measure.MeasureError(f"the reset after the trip at {trip:.3f} us ended at {pulse_end:.3f} us, too late to judge")
    base = line_at(us, out, pulse_end + 0.1, pulse_end + 0.4, pulse_end)
    removed = side * (float(np.interp(pulse_start, us, out)) - base)
    distance = side * (trip_level - base)
    print(f"{'high' if side > 0 else 'low'} side: step {step * 1e3:+.2f} mV, trip at {trip:.3f} us and {trip_level:.4f} V, "
          f"reset {pulse_start:.3f} to {pulse_end:.3f} us, baseline after {base:.4f} V, "
          f"distance {distance * 1e3:.2f} mV, removed {removed / abs(step):.2f} FS")
    return distance, abs(step)


def window(folder):
    time, out, high, low, reset = measure.read_table(folder / "window.txt", 4)
    us = time * 1e6
    check_baseline(us, out, "window.txt")
    sides = [window_side(us, out, high, low, reset, *side) for side in WINDOW_SIDES]
    hold = min(distance / step for distance, step in sides)
    reset = max(distance / step + 2 for distance, step in sides)
    hold_worst = min((distance - WINDOW_OFFSET_V) / step for distance, step in sides)
    reset_worst = max((distance + WINDOW_OFFSET_V) / step + 2 for distance, step in sides)
    measure.print_figure("hold_fs", hold)
    measure.print_figure("reset_fs", reset)
    measure.print_figure("hold_worst_fs", hold_worst)
    measure.print_figure("reset_worst_fs", reset_worst)


# the sequencer's clock period (100 MHz)
CLOCK_US = 0.01

# recovery bench: the full-scale event that scales the residual, and the runs of its deck as
# (file, event sign); the files end in _in for 100 pA of leakage into IN and _out for 100 pA out
RECOVERY_EVENT_US = 5.2
RECOVERY_RUNS = [("recovery_electrons_in.txt", 1), ("recovery_holes_in.txt", -1),
                 ("recovery_electrons_out.txt", 1), ("recovery_holes_out.txt", -1)]
# the specification's recovery is read from this long after the reset pulse ends
RECOVERY_AFTER_US = 2.0


def recovery_side(path, side):
    """One run of the recovery bench: the shaper's residual 2 us after the reset pulse and from the
    end of blanking on, each the largest distance of a clock period's mean from the baseline in %
    of the full-scale peak, the dead time from RST's rise to BUSY's fall, and the extra resets."""
    time, shaped, out, reset, busy = measure.read_table(path, 4)
    us = time * 1e6
    check_baseline(us, out, path.name)
    if np.max(reset) < 1.0 or np.max(busy) < 1.0:
        raise measure.MeasureError(f"{path.name}: RST or BUSY never reached 1 V")
    logic_high = 0.5 * np.max(reset)
    base = measure.level(us, shaped, 1.5, 1.85)
    pulses = measure.rising_edges(us, reset, logic_high)
    pulses = pulses[pulses > 1.0]
    if pulses.size == 0:
        raise measure.MeasureError(f"{path.name}: the 3.5 full-scale event gave no reset")
    pulse_end = measure.crossing(us, reset, logic_high, pulses[0], -1)
    blank_end = measure.crossing(us, busy, 0.5 * np.max(busy), pulses[0], -1)
    if blank_end < pulse_end:
        raise measure.MeasureError(f"{path.name}: BUSY fell at {blank_end:.3f} us, before the reset pulse ended")
    stop = RECOVERY_EVENT_US - 0.05
    if pulse_end + RECOVERY_AFTER_US >= stop:
        raise measure.MeasureError(f"{path.name}: the reset ended at {pulse_end:.3f} us, too late to judge")
    # each 10 ns clock period is averaged: the clock kicks the shaper for a fraction of a ns at every
    # edge, in the baseline as much as after the reset, and that kick is no error of the baseline
    late = measure.period_means(us, shaped, pulse_end + RECOVERY_AFTER_US, stop, CLOCK_US)
    counting = measure.period_means(us, shaped, blank_end, stop, CLOCK_US)
    residual = float(np.max(np.abs(late - base)))
    blank_residual = float(np.max(np.abs(counting - base)))
    mask = (us >= pulse_end + RECOVERY_AFTER_US) & (us <= stop)
    kick = float(np.max(np.abs(shaped[mask] - base)))
    before = measure.level(us, shaped, stop - 0.1, stop)
    peak = measure.pulse_peak(us, shaped, RECOVERY_EVENT_US, RECOVERY_EVENT_US + 0.4, before, side)
    dead = blank_end - pulses[0]
    print(f"{path.name}: reset {pulses[0]:.3f} to {pulse_end:.3f} us, blanking to {blank_end:.3f} us "
          f"(dead time {dead * 1e3:.0f} ns), baseline {base:.5f} V, residual {residual * 1e6:.1f} uV "
          f"2 us after the pulse and {blank_residual * 1e6:.1f} uV from the end of blanking on, largest "
          f"sample {kick * 1e6:.1f} uV, full-scale peak {peak * 1e3:+.3f} mV, {pulses.size} reset(s) after 1 us")
    return {"residual_pct": 100.0 * residual / abs(peak), "blank_end_pct": 100.0 * blank_residual / abs(peak),
            "dead_time_us": dead, "extra_resets": pulses.size - 1}


def recovery(folder):
    runs = [recovery_side(folder / name, side) for name, side in RECOVERY_RUNS]
    for name in ("residual_pct", "blank_end_pct", "dead_time_us"):
        measure.print_figure(name, max(run[name] for run in runs))
    measure.print_figure("extra_resets", sum(run["extra_resets"] for run in runs))


# psr bench: each supply source steps by 1 mV at these times (us); a full-scale event follows
PSR_STEPS = [("vddp", 2.5), ("vdda", 4.5), ("vddd", 6.5)]
PSR_STEP_MV = 1.0
PSR_EVENT_US = 8.5
PSR_RESPONSE_US = 1.5
# the second run, with the detector returned to VDDP, steps VDDP alone and ends after its response
PSR_RETURN_STEP = ("vddp_return", 2.5)


def psr_response(us, shaped, start):
    """Shaper's largest excursion in the 1.5 us after a supply step, from its level before."""
    before = measure.level(us, shaped, start - 0.2, start)
    return measure.largest_excursion(us, shaped, start, start + PSR_RESPONSE_US, before)


def psr(folder):
    time, shaped, out = measure.read_table(folder / "psr.txt", 2)
    us = time * 1e6
    check_baseline(us, out, "psr.txt")
    base = measure.level(us, shaped, PSR_EVENT_US - 0.2, PSR_EVENT_US)
    peak = measure.pulse_peak(us, shaped, PSR_EVENT_US, PSR_EVENT_US + 0.8, base, 1)
    if peak <= 0:
        raise measure.MeasureError(f"a full-scale electron event gave a shaper peak of {peak * 1e3:.3f} mV")
    measure.print_figure("fs_peak_mv", peak * 1e3)
    responses = [(name, psr_response(us, shaped, start)) for name, start in PSR_STEPS]

    # VDDP again, with the detector's return on VDDP; the first run's event scales it
    time, shaped, out = measure.read_table(folder / "psr_return.txt", 2)
    us = time * 1e6
    check_baseline(us, out, "psr_return.txt")
    name, start = PSR_RETURN_STEP
    if us[-1] < start + PSR_RESPONSE_US:
        raise measure.MeasureError(f"psr_return.txt ends at {us[-1]:.2f} us, before the VDDP step's response ends")
    responses.append((name, psr_response(us, shaped, start)))

    for name, response in responses:
        measure.print_figure(f"{name}_mv_per_mv", response * 1e3 / PSR_STEP_MV)
        measure.print_figure(f"{name}_fs", abs(response) / peak)


def loop_margins(folder, runs):
    """Crossover, margin and unity crossings of each main-loop state from Tian's two runs."""
    for prefix, names in runs:
        freq, gain = local.read_tian(folder / f"{prefix}_v.txt", folder / f"{prefix}_i.txt")
        crossover, margin, changes = local.main_loop(freq, gain)
        for name, value in zip(names, (margin, changes, crossover / 1e6)):
            if name:
                measure.print_figure(name, value)


def pm(folder):
    loop_margins(folder, [("pm_0", ("pm_deg", "crossings", "fc_mhz")),
                          ("pm_1", ("pm_reset_deg", "reset_crossings", "reset_fc_mhz"))])


def ota(folder):
    loop_margins(folder, [("ota", ("pm_deg", "crossings", "fc_mhz"))])


# the rate bench: its photon train (scripts/rate_events.py) and the full-scale step on TEST
RATE_EVENTS = Path(__file__).resolve().parent.parent / "tests" / "cases" / "rate_events.csv"
RATE_FULL_SCALE_STEP_V = -17.8e-3


def read_events(path):
    """(times in s, electrons) of a photon-train CSV: '#' comment lines, a time_s,electrons header."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].replace(" ", "") != "time_s,electrons":
        raise measure.MeasureError(f"{path}: the header is not time_s,electrons")
    rows = []
    for line in lines[1:]:
        try:
            rows.append([float(field) for field in line.split(",")])
        except ValueError:
            raise measure.MeasureError(f"{path}: not a number: {line[:60]}") from None
        if len(rows[-1]) != 2:
            raise measure.MeasureError(f"{path}: {line[:60]}: expected two fields")
    data = np.array(rows).reshape(-1, 2)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) < 0) or np.any(data[:, 1] <= 0):
        raise measure.MeasureError(f"{path}: times that go backwards or charges that are not positive")
    return data[:, 0], data[:, 1]


def rate_counts(folder, events=None):
    """Hits and resets of the rate bench, with its photon train, as a dict.

    The hits and resets are found as in function(). first_release_us is the end of the power-up
    reset pulse, from which OUT integrates the leakage: the model's clock starts there. The step
    of TEST over the run must be the train's total charge, or the deck ran another train.
    """
    time, shaped, hit, reset, out, test = measure.read_table(Path(folder) / "rate.txt", 5)
    us = time * 1e6
    check_baseline(us, out, "rate.txt")
    times_s, electrons = read_events(events or RATE_EVENTS)
    expected = RATE_FULL_SCALE_STEP_V * float(np.sum(electrons)) / FULL_SCALE_ELECTRONS
    seen = float(test[-1] - test[0])
    if abs(seen - expected) > 0.01 * abs(expected) + 1e-4:
        raise measure.MeasureError(f"TEST stepped by {seen * 1e3:.2f} mV, the train by {expected * 1e3:.2f} mV: "
                                   "the deck ran another photon train")
    hits, resets = hits_and_resets(us, hit, reset)
    logic_high = 0.5 * max(np.max(hit), np.max(reset))
    return {"times_s": times_s, "electrons": electrons, "hit_us": hits, "reset_us": resets,
            "first_release_us": measure.crossing(us, reset, logic_high, 0.0, -1), "end_us": float(us[-1])}


def rate(folder, events=None):
    counts = rate_counts(folder, events)
    print(f"hits at {', '.join(f'{t:.3f}' for t in counts['hit_us'])} us; "
          f"resets at {', '.join(f'{t:.3f}' for t in counts['reset_us'])} us")
    measure.print_figure("photons", counts["times_s"].size)
    measure.print_figure("hits", len(counts["hit_us"]))
    measure.print_figure("resets", len(counts["reset_us"]))
    measure.print_figure("first_release_us", counts["first_release_us"])
    measure.print_figure("end_us", counts["end_us"])


BENCHES = {"pm": pm, "ota": ota, "psr": psr, "startup": startup, "rise": rise, "lin": lin, "function": function, "idle": idle, "window": window,
           "recovery": recovery, "local": local.report, "rate": rate}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m clezta.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](run_folder())
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
