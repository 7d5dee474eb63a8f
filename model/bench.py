"""Clezta model bench"""

import json
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from clezta.measure import MeasureError, read_table
from model import clezta

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
STRIPS_F = (1.9e-12, 3.9e-12, 7.9e-12)
NOMINAL_STRIP_F = 3.9e-12
FULL_SCALE_STEP_V = -17.8e-3
EVENT_S = 3e-6


def deck(source, folder, header, netlist, params=None):
    """Write a bench deck into its run folder behind the corner's header and netlist."""
    lines = (BENCHES / source).read_text().splitlines()
    body = []
    for line in lines[1:]:
        match = re.match(r"\.include\s+(\S+)", line, re.IGNORECASE)
        if match:
            line = f".include {(BENCHES / match.group(1)).resolve()}"
        for name, value in (params or {}).items():
            for card in (".param", ".csparam"):
                if line.startswith(f"{card} {name}="):
                    line = f"{card} {name}={value}"
        body.append(line)
    text = [lines[0], f".include {header}", f".include {netlist}"] + body
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / source
    path.write_text("\n".join(text) + "\n")
    return path


def simulate(path):
    """Run ngspice in the deck's folder; a failed run ends the bench."""
    print(f"running {path.parent.name}/{path.name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=path.parent, capture_output=True, text=True)
    log = path.with_suffix(".log")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.MULTILINE):
        raise clezta.ModelError(f"ngspice failed on {path}; see {log}")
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
    """AC and noise runs at each strip capacitance; at 4 pF also the device noise, VDDP and window runs."""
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
            run.update({"vddp": vddp_re + 1j * vddp_im, "totals": noise_totals(log), "positions": positions(log)})
        runs.append(run)
    return runs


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


def main():
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
        folder = Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"error: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    try:
        runs = block_runs(folder, header, netlist)
        chain, nominal = build(runs)
        transistors = chain_run(folder, header, netlist)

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

        # parameters for the records
        levels, gains = nominal["positions"]
        record = clezta.parameters(chain)
        record["noise"] = {"capacitances_f": [run["capacitance"] for run in runs],
                           "frequency_hz": nominal["noise_frequency"].tolist(),
                           "density_v": [run["density"].tolist() for run in runs]}
        record["noise_shares"] = noise_shares
        record["enc_e"] = clezta.enc_electrons(rms, chain)
        record["vddp_noise_e_per_nv"] = clezta.enc_electrons(supply_rms, chain)
        record["vddp_transfer"] = {"frequency_hz": nominal["frequency"].tolist(),
                                   "magnitude": np.abs(nominal["vddp"]).tolist()}
        record["chain_peak_v"] = transistors
        record["window_gain"] = {"out_v": [levels[key] - levels["0"] for key in gains],
                                 "transfer": list(gains.values())}
        (folder / "model_parameters.json").write_text(json.dumps(record, indent=1))
    except clezta.ModelError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
