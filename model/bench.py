"""Clezta model bench"""

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

from clezta import post
from clezta.measure import MeasureError, crossing, level, nonlinearity_percent, pulse_peak, read_table
from model import clezta

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STRIPS_F = (1.9e-12, 3.9e-12, 7.9e-12)
NOMINAL_STRIP_F = 3.9e-12
FULL_SCALE_STEP_V = -17.8e-3
EVENT_S = 3e-6


def deck(source, folder, header, netlist, params=None, includes=None):
    """Write a bench deck into its run folder behind the corner's header and netlist.

    includes maps an included file's name to a file of the run folder that stands in its place.
    An included file that names $ROOT (the co-simulated logic's library) is copied into the run
    folder with the project's root put in, as signoff does for its own decks.
    """
    lines = (BENCHES / source).read_text().splitlines()
    folder.mkdir(parents=True, exist_ok=True)
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            name = match.group(1)
            included = Path((includes or {}).get(Path(name).name, BENCHES / name)).resolve()
            if not included.is_file():
                raise clezta.ModelError(f"{source} includes {name}, which does not exist")
            text = included.read_text()
            if "$ROOT" in text:
                included = (folder / included.name).resolve()
                included.write_text(text.replace("$ROOT", str(ROOT)))
            line = f".include {included}"
        for name, value in (params or {}).items():
            for card in (".param", ".csparam"):
                if line.startswith(f"{card} {name}="):
                    line = f"{card} {name}={value}"
        body.append(line)
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    path = folder / source
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(path):
    """Run ngspice in the deck's folder; a failed run ends the bench."""
    print(f"running {path.parent.name}/{path.name}", flush=True)
    started = time.monotonic()
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise clezta.ModelError(f"ngspice failed on {path}; see {log}")
    print(f"  {path.name} took {time.monotonic() - started:.0f} s", flush=True)
    return result.stdout


def table(path, columns):
    """An ngspice wrdata table; a missing, short or garbled one ends the bench."""
    try:
        return read_table(path, columns)
    except MeasureError as error:
        raise clezta.ModelError(str(error)) from None


def noise_totals(log):
    """Per-device output noise totals printed between the deck's markers."""
    match = re.search(r"begin noise totals\n(.*?)\nend noise totals", log, re.DOTALL)
    if not match:
        raise clezta.ModelError("the noise totals are missing from the log")
    totals = {}
    for line in match.group(1).splitlines():
        found = re.match(r"\s*(onoise_total\S*)\s*=\s*(\S+)", line)
        if found:
            totals[found.group(1)] = float(found.group(2))
    if "onoise_total" not in totals:
        raise clezta.ModelError("no onoise_total among the noise totals")
    return totals


def positions(log):
    """OUT's level and the 1 MHz transfer at each bias shift of the gain-across-window runs."""
    levels = {key: float(value) for key, value in re.findall(r"^position (\S+) (\S+)$", log, re.MULTILINE)}
    gains = {key: float(value) for key, value in re.findall(r"^gain (\S+) (\S+)$", log, re.MULTILINE)}
    if "0" not in gains or len(gains) < 3 or set(gains) != set(levels):
        raise clezta.ModelError("the gain-across-window lines are missing")
    return levels, gains


def block_runs(folder, header, netlist):
    """AC and noise runs at each strip capacitance; at 4 pF also the device noise and VDDP runs."""
    runs = []
    for index, strip in enumerate(STRIPS_F):
        nominal = strip == NOMINAL_STRIP_F
        path = deck("model_blocks.spice", folder / f"blocks_{index}", header, netlist,
                    {"cstrip": f"{strip:.4g}", "nominal": int(nominal)})
        log = simulate(path)
        frequency, out_re, out_im, sh_re, sh_im = table(path.parent / "model_ac.txt", 4)
        noise_frequency, density = table(path.parent / "model_noise.txt", 1)
        run = {"capacitance": strip + clezta.TEST_CAPACITANCE_F, "frequency": frequency,
               "out": out_re + 1j * out_im, "sh": sh_re + 1j * sh_im,
               "noise_frequency": noise_frequency, "density": density}
        if nominal:
            _, vddp_re, vddp_im = table(path.parent / "model_vddp.txt", 2)
            run.update({"vddp": vddp_re + 1j * vddp_im, "totals": noise_totals(log)})
        runs.append(run)
    return runs


# ---- offsets and the window, from the offsets and comparator runs ----

# the offsets deck releases the reset at 1 us; times in us
IN_RESET_US = (0.5, 0.95)
RELEASED_US = (1.5, 2.0)
RAMPED_US = (4.0, 5.0)
LEAKAGE_A = 100e-12


def offsets(quiet, leak, leakage_a=LEAKAGE_A):
    """Shaper baseline, its shift with leakage, and the window thresholds about OUT's baseline.

    quiet and leak are the offsets deck's tables (time, SH, VREF, OUT, VTHH, VTHL) without and
    with leakage_a into IN. The static baseline is SH - VREF while the switch is closed; OUT's
    baseline is its level after the release, pedestal included, where the thresholds are also
    read; the shift is the leakage run's SH less the quiet run's once the shaper has settled on
    OUT's ramp.
    """
    try:
        q_us, l_us = quiet[0] * 1e6, leak[0] * 1e6
        if q_us[-1] < RAMPED_US[1] or l_us[-1] < RAMPED_US[1]:
            raise clezta.ModelError("an offsets run ends before the shaper has settled on the ramp")
        baseline = level(q_us, quiet[1] - quiet[2], *IN_RESET_US)
        out = level(q_us, quiet[3], *RELEASED_US)
        high = level(q_us, quiet[4], *RELEASED_US) - out
        low = out - level(q_us, quiet[5], *RELEASED_US)
        quiet_sh = np.interp(l_us, q_us, quiet[1] - quiet[2])
        shift = level(l_us, leak[1] - leak[2] - quiet_sh, *RAMPED_US)
    except MeasureError as error:
        raise clezta.ModelError(f"offsets run: {error}") from None
    if not (high > 0 and low > 0):
        raise clezta.ModelError(f"the window thresholds sit {high * 1e3:.2f} and {-low * 1e3:.2f} mV from OUT, "
                                "not on either side of it")
    return {"baseline_v": baseline, "leakage_shift_v_a": shift / leakage_a, "out_v": out,
            "high_threshold_v": high, "low_threshold_v": low}


def trips(time, signal, reference, output):
    """Signal less reference where a comparator's output rises and then falls again."""
    logic_high = 0.5 * np.max(output)
    if logic_high < 0.5:
        raise clezta.ModelError("a comparator output never reached 1 V")
    try:
        up = crossing(time, output, logic_high, time[0], 1)
        down = crossing(time, output, logic_high, up, -1)
    except MeasureError as error:
        raise clezta.ModelError(f"comparator run: {error}") from None
    difference = signal - reference
    return float(np.interp(up, time, difference)), float(np.interp(down, time, difference))


# the comparator deck's photon-like crossing of the window thresholds starts here (s)
FAST_CROSSING_S = 30e-6


def delay(time, difference, output, trip, start=FAST_CROSSING_S):
    """Time from the difference's rise through trip to the comparator output's rise, after start."""
    logic_high = 0.5 * np.max(output)
    try:
        crossed = crossing(time, difference, trip, start, 1)
        switched = crossing(time, output, logic_high, start, 1)
    except MeasureError as error:
        raise clezta.ModelError(f"comparator run: {error}") from None
    if switched < crossed:
        raise clezta.ModelError(f"a window comparator switched {(crossed - switched) * 1e9:.1f} ns before its "
                                "input crossed its trip")
    return switched - crossed


def comparators(table):
    """Discriminator offset and hysteresis, how far past VTHH and VTHL OUT goes for a request, and
    how long after that crossing a photon's fast edge raises the request.

    table is the comparator deck's (time, INP, VTHR, DISC, OUT high, VTHH, WHI, OUT low, VTHL, WLO).
    """
    time, inp, vthr, disc, outh, thh, whi, outl, thl, wlo = table
    slow = time < FAST_CROSSING_S
    rise, fall = trips(time[slow], inp[slow], vthr[slow], disc[slow])
    high, _ = trips(time[slow], outh[slow], thh[slow], whi[slow])
    low, _ = trips(time[slow], thl[slow], outl[slow], wlo[slow])
    if rise < fall:
        raise clezta.ModelError(f"the discriminator trips at {rise * 1e3:.3f} mV rising and {fall * 1e3:.3f} mV "
                                "falling: negative hysteresis")
    return {"offset_v": (rise + fall) / 2, "hysteresis_v": rise - fall, "high_trip_v": high, "low_trip_v": low,
            "high_delay_s": delay(time, outh - thh, whi, high), "low_delay_s": delay(time, thl - outl, wlo, low)}


def window_of(found, compared, threshold_v):
    """The model's window and discriminator from the offsets and comparator runs."""
    return clezta.Window(high_v=found["high_threshold_v"] + compared["high_trip_v"],
                         low_v=found["low_threshold_v"] + compared["low_trip_v"], threshold_v=threshold_v,
                         offset_v=compared["offset_v"], hysteresis_v=compared["hysteresis_v"],
                         baseline_v=found["baseline_v"], leakage_shift_v_a=found["leakage_shift_v_a"],
                         high_delay_s=compared["high_delay_s"], low_delay_s=compared["low_delay_s"],
                         release=found.get("release"))


def pins_threshold():
    """VTHR - VREF of the benches' pins (benches/pins.spice), the threshold every bench sets."""
    text = (BENCHES / "pins.spice").read_text()
    vthr = re.search(r"^\.subckt pins .*\bvthr=(\S+)", text, re.MULTILINE | re.IGNORECASE)
    vref = re.search(r"^VREFS VREFS 0 (\S+)", text, re.MULTILINE)
    if not vthr or not vref:
        raise clezta.ModelError("benches/pins.spice gives no VTHR or VREF")
    return float(vthr.group(1)) - float(vref.group(1))


# the release deck's resets end at these times (us); OUT is read from 0.15 to 0.45 us after each,
RELEASES_US = (1.0, 3.1, 5.6)
BEFORE_US = (0.15, 0.05)
FIT_US = (0.15, 0.45)


def release_levels(quiet, leak, leakage_a=LEAKAGE_A, pulse_us=None):
    """OUT's level at each reset's release against its level before the reset, from the release
    deck's runs without and with leakage_a into IN.

    Each level is OUT's straight line from 0.15 to 0.45 us after the release, taken back to the
    release, less the quiet run's level after the power-up reset; the level before a reset is
    OUT's mean over the 100 ns before it starts, pulse_us (the sequencer's reset pulse, from
    rtl/seq.sv unless given) before its release. Returns the levels before, the quiet run's release
    levels and the leakage run's, less the quiet ones, per ampere.
    """
    if pulse_us is None:
        pulse_us = clezta.read_phases()["RESET"] * 1e6
    found = []
    for time, out in (quiet, leak):
        us = time * 1e6
        if us[-1] < RELEASES_US[-1] + FIT_US[1]:
            raise clezta.ModelError("a release run ends before its last release has been read")
        levels, before = [], []
        try:
            for release in RELEASES_US:
                window = (us >= release + FIT_US[0]) & (us <= release + FIT_US[1])
                slope, intercept = np.polyfit(us[window] - release, out[window], 1)
                levels.append(intercept)
                start = release - pulse_us if release > RELEASES_US[0] else None
                before.append(level(us, out, start - BEFORE_US[0], start - BEFORE_US[1]) if start else None)
        except (MeasureError, np.linalg.LinAlgError, TypeError) as error:
            raise clezta.ModelError(f"release run: {error}") from None
        found.append((levels, before))
    (quiet_levels, quiet_before), (leak_levels, _) = found
    reference = quiet_levels[0]
    before = [0.0] + [value - reference for value in quiet_before[1:]]
    after = [value - reference for value in quiet_levels]
    per_ampere = [(theirs - ours) / leakage_a for theirs, ours in zip(leak_levels, quiet_levels)]
    order = np.argsort(before)
    if not (before[order[0]] < 0 < before[order[-1]]):
        raise clezta.ModelError("the release run did not take OUT to both sides of its baseline before a reset")
    return ([float(before[i]) for i in order], [float(after[i]) for i in order],
            [float(per_ampere[i]) for i in order])


def window_runs(folder, header, netlist):
    """Offsets and comparator runs; the corner's window and discriminator."""
    path = deck("model_offsets.spice", folder / "offsets", header, netlist)
    simulate(path)
    found = offsets(table(path.parent / "model_offsets_quiet.txt", 5), table(path.parent / "model_offsets_leak.txt", 5))
    levels = {"vthh": f"{found['out_v'] + found['high_threshold_v']:.5f}",
              "vthl": f"{found['out_v'] - found['low_threshold_v']:.5f}"}
    path = deck("model_comparators.spice", folder / "comparators", header, netlist, levels)
    simulate(path)
    compared = comparators(table(path.parent / "model_comparators.txt", 9))
    path = deck("model_release.spice", folder / "release", header, netlist)
    simulate(path)
    found["release"] = release_levels(table(path.parent / "model_release_quiet.txt", 1),
                                      table(path.parent / "model_release_leak.txt", 1))
    return window_of(found, compared, pins_threshold()), found


# ---- gain across the window and the lin bench's events ----

DC_PATH_OHM = 1e9


def position_run(folder, header, netlist, chain, window, events):
    """The 1 MHz charge gain at OUT positions out to the farther window edge plus one full-scale
    step, and as far as the lin deck's events take OUT."""
    step = chain.amplifier.charge_gain(chain.capacitance_f) * clezta.ELECTRON_C * clezta.FULL_SCALE_ELECTRONS
    reach = max([max(window.high_v, window.low_v) + step] + [abs(start + charge) * step for start, charge in events])
    span = 1.05 * reach / DC_PATH_OHM
    path = deck("model_positions.spice", folder / "positions", header, netlist, {"span": f"{span:.4g}"})
    levels, gains = positions(simulate(path))
    return {"out_v": [levels[key] - levels["0"] for key in gains], "transfer": list(gains.values())}


def lin_events(deck_text, events, full_scale_step_v=FULL_SCALE_STEP_V):
    """Start position and charge (full-scale steps on OUT) of each event of the lin deck.

    Positions come from the deck's TEST source: its level just before each event, in full-scale
    steps. Each event's own step of TEST must be its charge, or the deck and the events disagree.
    """
    match = re.search(r"^VTST\s+\S+\s+\S+\s+pwl\((.*?)\)", deck_text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise clezta.ModelError("the lin deck has no VTST pwl")
    words = match.group(1).replace("+", " ").split()

    def value(word):
        number = re.fullmatch(r"(-?[\d.]+(?:e-?\d+)?)(u|m)?", word, re.IGNORECASE)
        if not number:
            raise clezta.ModelError(f"the lin deck's VTST holds {word!r}, not a number")
        return float(number.group(1)) * {"u": 1e-6, "m": 1e-3, None: 1.0}[number.group(2) and number.group(2).lower()]

    numbers = [value(word) for word in words]
    if len(numbers) % 2:
        raise clezta.ModelError("the lin deck's VTST has an odd number of values")
    times, volts = np.array(numbers[0::2]), np.array(numbers[1::2])
    found = []
    for start_us, charge in events:
        before = float(np.interp(start_us * 1e-6 - 1e-12, times, volts))
        after = float(np.interp(start_us * 1e-6 + 0.2e-6, times, volts))
        if abs((after - before) / full_scale_step_v - charge) > 1e-3:
            raise clezta.ModelError(f"the lin deck's step at {start_us} us is {(after - before) / full_scale_step_v:+.3f} "
                                    f"full scale, its event {charge:+.3f}")
        found.append((before / full_scale_step_v, charge))
    return found


def lin_run(folder, header, netlist):
    """The lin bench's transistor peaks at its events, measured as clezta.post.lin does."""
    path = deck("lin.spice", folder / "lin", header, netlist)
    simulate(path)
    time, shaped, *_ = table(path.parent / "lin.txt", 4)
    us = time * 1e6
    peaks = []
    try:
        for start, charge in post.LIN_EVENTS:
            base = level(us, shaped, start - 0.1, start)
            peaks.append(pulse_peak(us, shaped, start, start + 0.6, base, 1 if charge > 0 else -1))
    except MeasureError as error:
        raise clezta.ModelError(f"lin run: {error}") from None
    return np.array(peaks)


def model_lin_peaks(chain, window_gain, events):
    """The model's peaks at the lin deck's start positions and charges.

    OUT moves by the charge through A_q g(V); the shaper is linear over its 12 mV, so each peak is
    the full-scale peak times OUT's move over one full-scale step.
    """
    step = chain.amplifier.charge_gain(chain.capacitance_f) * clezta.ELECTRON_C * clezta.FULL_SCALE_ELECTRONS
    full_scale_peak = chain.peak(-clezta.ELECTRON_C * clezta.FULL_SCALE_ELECTRONS)
    return np.array([full_scale_peak * clezta.out_move(window_gain, start * step, charge * step) / step
                     for start, charge in events])


def lin_nonlinearity(transistor_peaks, model_peaks):
    """The lin bench's figure, inl_pct, for the transistors' peaks and for the model's."""
    charges = [charge * clezta.FULL_SCALE_ELECTRONS for _, charge in post.LIN_EVENTS]
    try:
        return tuple(nonlinearity_percent(charges, peaks, clezta.FULL_SCALE_ELECTRONS)[0]
                     for peaks in (transistor_peaks, model_peaks))
    except MeasureError as error:
        raise clezta.ModelError(f"lin events: {error}") from None


def chain_run(folder, header, netlist):
    """Transistor chain's full-scale peak: the event run less the quiet run."""
    path = deck("model_chain.spice", folder / "chain", header, netlist)
    simulate(path)
    event_time, event_sh, _ = table(path.parent / "model_chain_event.txt", 2)
    quiet_time, quiet_sh, _ = table(path.parent / "model_chain_quiet.txt", 2)
    return chain_peak(event_time, event_sh, quiet_time, quiet_sh)


def chain_peak(event_time, event_sh, quiet_time, quiet_sh, start=EVENT_S):
    """Signed extreme of the event run's difference from the quiet run after the event."""
    if event_time[-1] < start + 0.5e-6 or quiet_time[-1] < start + 0.5e-6:
        raise clezta.ModelError("a chain run ends before the pulse does")
    difference = event_sh - np.interp(event_time, quiet_time, quiet_sh)
    after = event_time >= start
    index = np.argmax(np.abs(difference[after]))
    return float(difference[after][index])


def error_percent(model, transistors):
    """Model's distance from the transistors, in % of the transistors' figure."""
    if not np.isfinite(model) or not np.isfinite(transistors) or transistors == 0:
        raise clezta.ModelError("a peak is zero or not a number")
    if np.sign(model) != np.sign(transistors):
        return 100.0 + 100.0 * abs(model - transistors) / abs(transistors)
    return 100.0 * abs(model - transistors) / abs(transistors)


def build(runs):
    """Model chain at 4 pF from the block runs."""
    frequency = runs[0]["frequency"]
    amplifier = clezta.fit_amplifier([run["capacitance"] for run in runs], [run["out"] for run in runs],
                                     frequency)
    nominal = runs[STRIPS_F.index(NOMINAL_STRIP_F)]
    shaper = clezta.fit_shaper(frequency, nominal["sh"] / nominal["out"])
    return clezta.Chain(amplifier, shaper, nominal["capacitance"]), nominal


def model_from_blocks(folder, header, netlist):
    """Chain, window and discriminator at the corner, from the block runs; also the runs themselves."""
    runs = block_runs(folder, header, netlist)
    chain, nominal = build(runs)
    window, found = window_runs(folder, header, netlist)
    return chain, window, runs, nominal, found


def print_window(chain, window, found=None, leakage_a=LEAKAGE_A):
    """The offsets and window that the model uses, as figures."""
    own = chain.shaper.numerator[0] * clezta.ramp_slope(chain, leakage_a)
    print(f"baseline_offset_mv = {window.baseline_v * 1e3:.4f}")
    print(f"leakage_shift_mv = {window.leakage_shift_v_a * leakage_a * 1e3:.4f}")
    print(f"model_leakage_shift_mv = {own * 1e3:.4f}")
    print(f"disc_offset_mv = {window.offset_v * 1e3:.4f}")
    print(f"disc_hysteresis_mv = {window.hysteresis_v * 1e3:.4f}")
    print(f"window_high_mv = {window.high_v * 1e3:.3f}")
    print(f"window_low_mv = {window.low_v * 1e3:.3f}")
    print(f"window_high_delay_ns = {window.high_delay_s * 1e9:.1f}")
    print(f"window_low_delay_ns = {window.low_delay_s * 1e9:.1f}")
    if window.release is not None:
        for before, after, per_ampere in zip(*window.release):
            side = "high" if before > 0 else "low" if before < 0 else "baseline"
            print(f"release_{side}_mv = {after * 1e3:.3f}")
            print(f"release_{side}_leak_mv = {(after + per_ampere * leakage_a) * 1e3:.3f}")
    if found is not None:
        print(f"out_baseline_v = {found['out_v']:.5f}")


# ---- count loss: the model's count of fixed-seed trains ----

LOSS_RATES_HZ = {"250k": 250e3, "10k": 10e3}
LOSS_PHOTONS = 6000
LOSS_SEED = 20270115
LOSS_LOW_KEV, LOSS_HIGH_KEV = 25.0, 50.0
LEAKAGES_A = {"leak_in": LEAKAGE_A, "leak_out": -LEAKAGE_A}


def worst(figures):
    """The worst of a row's figures, the largest loss."""
    figures = list(figures)
    if not figures or not all(np.isfinite(figures)):
        raise clezta.ModelError("a count loss is missing or not a number")
    return max(figures)


def count_losses(chain, window, sequencer, photons=LOSS_PHOTONS):
    """Count loss of 25 to 50 keV photons at each rate, with 100 pA of leakage into IN and out of it.

    One fixed-seed train a rate, about `photons` long; for each rate and sign, count_loss's figures
    in % of the photons whose pulse alone fires the discriminator at that corner and leakage
    (trip_electrons), the share of time blanked and the resets. That is the loss to the rate: a
    photon under the untrimmed trip is not counted at any rate. The loss in % of the photons above
    the nominal threshold is kept beside it (nominal), with the part of it under the trip.
    """
    threshold = clezta.threshold_electrons(chain, window)
    kev = clezta.PAIR_ENERGY_EV / 1e3
    print(f"  threshold {threshold * kev:.2f} keV; the discriminator's trip with 100 pA into IN "
          f"{clezta.trip_electrons(chain, window, LEAKAGE_A) * kev:.2f} keV, out of IN "
          f"{clezta.trip_electrons(chain, window, -LEAKAGE_A) * kev:.2f} keV", flush=True)
    found = {}
    for index, (rate_name, rate_hz) in enumerate(LOSS_RATES_HZ.items()):
        duration = photons / rate_hz
        times, electrons = clezta.photon_train(rate_hz, duration, LOSS_SEED + index, LOSS_LOW_KEV, LOSS_HIGH_KEV)
        for sign, leakage in LEAKAGES_A.items():
            counted = clezta.account(times, electrons, chain, window, sequencer, leakage)
            trip = clezta.trip_electrons(chain, window, leakage)
            nominal = clezta.count_loss(counted, electrons, threshold, trip)
            if np.any(electrons > trip):
                figures = clezta.count_loss(counted, electrons, trip)
            else:
                # a trip above every photon of the train counts none of them: the loss is then
                # taken against the nominal threshold, where it is all of them
                print(f"  {rate_hz / 1e3:g} kcps, {sign}: no photon fires the discriminator alone (trip "
                      f"{trip * kev:.1f} keV); the loss is taken against the nominal threshold", flush=True)
                figures = dict(nominal)
            figures.update({"nominal": nominal["loss"], "under_trip": nominal["under_trip"],"blanked_time": 100.0 * counted.blanked_s / duration, "resets": counted.resets,
                            "hits": counted.hits, "train": times.size})
            found.setdefault(rate_name, {})[sign] = figures
            print(f"  {rate_hz / 1e3:g} kcps, {sign}: {counted.hits} hits of {figures['photons']} photons above "
                  f"the trip, {nominal['photons']} above threshold ({times.size} in all), {counted.resets} resets",
                  flush=True)
    return found


def print_count_losses(found):
    """Each rate's worst loss of the two leakage signs, then each sign's loss and its causes (blanked,
    delay, other), its loss against the nominal threshold and the part of that under the trip, and
    its blanking."""
    for rate_name, signs in found.items():
        print(f"count_loss_{rate_name}_pct = {worst(figures['loss'] for figures in signs.values()):.3f}")
        for sign, figures in signs.items():
            print(f"count_loss_{rate_name}_{sign}_pct = {figures['loss']:.3f}")
            for cause in ("blanked", "delay", "other", "nominal", "under_trip"):
                print(f"count_loss_{rate_name}_{sign}_{cause}_pct = {figures[cause]:.3f}")
            print(f"blanked_time_{rate_name}_{sign}_pct = {figures['blanked_time']:.3f}")
            print(f"resets_{rate_name}_{sign} = {figures['resets']}")
        for sign, figures in signs.items():
            print(f"photons_above_trip_{rate_name}_{sign} = {figures['photons']}")


def print_sequencer(sequencer):
    """The phase lengths read from rtl/seq.sv."""
    for phase, length in (("defer", sequencer.defer_s), ("reset", sequencer.reset_s),
                          ("settle", sequencer.settle_s), ("blank", sequencer.blank_s)):
        print(f"seq_{phase}_ns = {length * 1e9:.0f}")
    print(f"seq_dead_ns = {sequencer.dead_s * 1e9:.0f}")


def signoff_run():
    """The corner's header, netlist and run folder that signoff gives a command bench, or None."""
    try:
        return os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return None


def main():
    if (run := signoff_run()) is None:
        return 1
    header, netlist, folder = run
    try:
        sequencer = clezta.Sequencer.from_rtl()
        chain, window, runs, nominal, found = model_from_blocks(folder, header, netlist)

        # count loss of the chain and window at this corner, with the phases of rtl/seq.sv
        print("count loss: 25 to 50 keV photons, 100 pA of either sign", flush=True)
        started = time.monotonic()
        print_sequencer(sequencer)
        losses = None
        try:
            losses = count_losses(chain, window, sequencer)
            print_count_losses(losses)
        except clezta.ModelError as error:
            # The count-loss rows then read no figure and fail as not measured. A line beginning
            # with "error:" would void every figure of the bench, the chain's own too.
            print(f"count loss not computed: {error}")
        print(f"count_loss_s = {time.monotonic() - started:.1f}")

        transistors = chain_run(folder, header, netlist)
        events = lin_events((BENCHES / "lin.spice").read_text(), post.LIN_EVENTS)
        window_gain = position_run(folder, header, netlist, chain, window, events)
        lin_peaks = lin_run(folder, header, netlist)
        model_peaks = model_lin_peaks(chain, window_gain, events)

        # peak against the transistors
        charge = clezta.TEST_CAPACITANCE_F * FULL_SCALE_STEP_V
        model = chain.peak(charge)
        print(f"peak_mv = {model * 1e3:.4f}")
        print(f"chain_peak_mv = {transistors * 1e3:.4f}")
        print(f"peak_err_pct = {error_percent(model, transistors):.3f}")

        # gain, shape and noise
        print(f"gain_mv_fc = {chain.amplifier.charge_gain(chain.capacitance_f) * 1e-12:.3f}")
        print(f"cf_ff = {chain.amplifier.feedback_f * 1e15:.2f}")
        print(f"inverse_loop_gain_ppm = {1e6 / chain.amplifier.loop_gain:.3f}")
        print(f"csa_a1_ns = {chain.amplifier.denominator(chain.capacitance_f)[1] * 1e9:.2f}")
        for index, tau in enumerate(chain.shaper.poles_s()[:3], 1):
            print(f"shaper_tau{index}_ns = {tau * 1e9:.2f}")
        print(f"peaking_ns = {chain.peaking_time() * 1e9:.1f}")
        rms = clezta.spectrum_rms(nominal["noise_frequency"], nominal["density"])
        print(f"enc_e = {clezta.enc_electrons(rms, chain):.1f}")
        supply_rms = clezta.spectrum_rms(nominal["frequency"], 1e-9 * np.abs(nominal["vddp"]))
        print(f"vddp_noise_e_per_nv = {clezta.enc_electrons(supply_rms, chain):.1f}")
        noise_shares = clezta.shares(nominal["totals"])
        for block, share in noise_shares.items():
            print(f"noise_share_{block}_pct = {100 * share:.2f}")

        # offsets and window; the lin bench's events in the model
        print_window(chain, window, found)
        lin_inl, model_inl = lin_nonlinearity(lin_peaks, model_peaks)
        for (start, charge), theirs, ours in zip(events, lin_peaks, model_peaks):
            print(f"lin event {charge:+.2f} FS from {start:+.2f} FS: transistors {theirs * 1e3:+.3f} mV, "
                  f"model {ours * 1e3:+.3f} mV")
        print(f"lin_inl_pct = {lin_inl:.4f}")
        print(f"model_lin_inl_pct = {model_inl:.4f}")
        print(f"lin_inl_difference_pct = {model_inl - lin_inl:.4f}")

        # parameters for the records
        record = clezta.parameters(chain, window, sequencer)
        record["count_loss"] = losses
        record["noise"] = {"capacitances_f": [run["capacitance"] for run in runs],
                           "frequency_hz": nominal["noise_frequency"].tolist(),
                           "density_v": [run["density"].tolist() for run in runs]}
        record["noise_shares"] = noise_shares
        record["enc_e"] = clezta.enc_electrons(rms, chain)
        record["vddp_noise_e_per_nv"] = clezta.enc_electrons(supply_rms, chain)
        record["vddp_transfer"] = {"frequency_hz": nominal["frequency"].tolist(),
                                   "magnitude": np.abs(nominal["vddp"]).tolist()}
        record["chain_peak_v"] = transistors
        record["window_gain"] = window_gain
        record["lin"] = {"events_fs": events, "transistor_peaks_v": lin_peaks.tolist(),
                         "model_peaks_v": model_peaks.tolist(), "transistor_inl_pct": lin_inl,
                         "model_inl_pct": model_inl}
        (folder / "model_parameters.json").write_text(json.dumps(record, indent=1))
    except clezta.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
