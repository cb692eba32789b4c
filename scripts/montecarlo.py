#!/usr/bin/env python3
# Untrimmed spread over mismatch
import argparse
import pathlib
import statistics
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[1]))
from model.blocks import read_figures  # noqa: E402

CURRENTS = ("i_code0_ua", "i_code16_ua", "i_code31_ua")
CORNERS = ("tt", "slow_cold", "fast_hot")
TARGET_UA = 10.0


def spread(dies, target=TARGET_UA):
    """Mean and sigma of the code-16 current, and the dies whose code range misses the target."""
    if len(dies) < 2:
        raise ValueError("a spread needs two dies or more")
    middle = [die["i_code16_ua"] for die in dies]
    mean = statistics.fmean(middle)
    misses = [index for index, die in enumerate(dies) if die["i_code0_ua"] > target or die["i_code31_ua"] < target]
    return {"mean_ua": mean, "sigma_pct": 100 * statistics.stdev(middle) / mean, "misses": misses}


def simulate(corner, samples):
    """Run the trim sweep on fixed-seed dies at one corner, and read each die's log."""
    # The part is trimmed at 27 C, so its code range is judged there at every corner.
    command = ["signoff", "sim", "signoff/bias.toml", "trimsweep", "--corner", corner, "--at", "temp=27", "--samples", str(samples)]
    print("montecarlo:", " ".join(command), flush=True)
    subprocess.run(command, check=True, stdout=subprocess.DEVNULL)
    folder = pathlib.Path("build/signoff/bias.sim.trimsweep/spec/trimsweep")
    dies = []
    for sample in range(1, samples + 1):
        logs = sorted(folder.glob(f"{corner}_temp_27*_sample_{sample}/run.log"))
        if len(logs) != 1:
            raise FileNotFoundError(f"expected one log of sample {sample} at {corner} in {folder}, found {len(logs)}")
        dies.append(read_figures(logs[0].read_text(), CURRENTS))
    return dies


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--corners", default=",".join(CORNERS))
    args = parser.parse_args()

    # report one corner a line
    print(f"{'corner':<10} {'dies':>4} {'mean uA':>8} {'sigma %':>8} {'misses':>6}")
    for corner in args.corners.split(","):
        result = spread(simulate(corner, args.samples))
        print(f"{corner:<10} {args.samples:>4} {result['mean_ua']:>8.3f} {result['sigma_pct']:>8.3f} {len(result['misses']):>6}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
