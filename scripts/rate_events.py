"""Photon train of the count-rate run: a CSV for the record and the test capacitor's PWL.

    python3 scripts/rate_events.py [--rate 1e6] [--duration 18e-6] [--seed 5]
        [--csv tests/cases/rate_events.csv] [--pwl build/rate/rate_events.spice]

The train is model.clezta.photon_train(rate, duration, seed): Poisson arrivals, energies uniform
in 20..50 keV, as electrons. The deck (benches/rate.spice) shifts every arrival by START_S, after the
power-up reset and its blanking, as benches/function.spice does with its first photon. Each event
ramps the test source by -17.8 mV per full-scale electron charge (11.11e3 electrons on the 0.1 pF
test capacitor) over the 80 ns CZT collection time.
"""

import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import clezta, rate  # noqa: E402

START_S = rate.START_S
RATE_HZ, DURATION_S, SEED = 1e6, 180e-6, 5
CSV = ROOT / "tests/cases/rate_events.csv"
PWL = ROOT / "build/rate/rate_events.spice"


def train(rate_hz=RATE_HZ, duration_s=DURATION_S, seed=SEED):
    return clezta.photon_train(rate_hz, duration_s, seed)


def read_csv(path):
    """(times_s, electrons) of a train CSV; the first line is the generator's comment."""
    path = Path(path)
    lines = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not lines or lines[0].split(",") != ["time_s", "electrons"]:
        raise ValueError(f"{path}: expected a header time_s,electrons")
    rows = np.array([[float(field) for field in line.split(",")] for line in lines[1:]]).reshape(-1, 2)
    return rows[:, 0], rows[:, 1]


# the writers are model.rate's, which the rate-agreement bench also uses
write_csv, pwl_points, write_pwl = rate.write_csv, rate.pwl_points, rate.write_pwl


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--rate", type=float, default=RATE_HZ)
    parser.add_argument("--duration", type=float, default=DURATION_S)
    parser.add_argument("--seed", type=int, default=SEED)
    parser.add_argument("--csv", default=str(CSV))
    parser.add_argument("--pwl", default=str(PWL))
    args = parser.parse_args(argv)
    command = (f"python3 scripts/rate_events.py --rate {args.rate:g} --duration {args.duration:g} "
               f"--seed {args.seed}")
    times_s, electrons = train(args.rate, args.duration, args.seed)
    write_csv(args.csv, times_s, electrons, command)
    write_pwl(args.pwl, times_s, electrons, command)
    print(f"{len(times_s)} photons over {args.duration * 1e6:g} us at {args.rate:g}/s, seed {args.seed}: "
          f"{args.csv}, {args.pwl}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
