"""Clezta bench post-processing"""

import os
import sys
from pathlib import Path

import numpy as np

from clezta import measure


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


# events of the function bench: (start, stop, hits expected), times in us
FUNCTION_HITS = [
    (0.0, 2.4, 0),    # power-up reset and blanking
    (2.4, 3.4, 1),    # full-scale photon
    (3.4, 4.4, 0),    # a fifth of full scale, under the threshold
    (4.4, 5.4, 0),    # full scale of the other sign
    (5.4, 6.4, 1),    # full-scale photon
    (6.4, 8.5, 1),    # full-scale photon that trips the window, counted before the reset
    (8.5, 10.0, 0),   # photon inside the blanking after the reset
    (10.0, 11.0, 1),  # photon after the channel has recovered
]
FUNCTION_RESETS = [(2.3, 6.4, 0), (6.4, 7.6, 1), (7.6, 11.0, 0)]


def function(folder):
    time, shaped, hit, reset, out, vref = measure.read_table(folder / "function.txt", 5)
    us = time * 1e6
    logic_high = 0.5 * max(np.max(hit), np.max(reset))
    if logic_high < 0.5:
        raise measure.MeasureError("no logic level reached 1 V on HIT or RST")
    hits = measure.rising_edges(us, hit, logic_high)
    late = us >= 2.3
    resets = measure.rising_edges(us[late], reset[late], logic_high)
    errors = measure.count_errors(hits, FUNCTION_HITS) + measure.count_errors(resets, FUNCTION_RESETS)
    print(f"hits at {', '.join(f'{t:.3f}' for t in hits)} us; resets at {', '.join(f'{t:.3f}' for t in resets)} us")
    measure.print_figure("errors", errors)


BENCHES = {"startup": startup, "rise": rise, "function": function}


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
