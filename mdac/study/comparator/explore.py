#!/usr/bin/env python3
import argparse
import os
import re
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ngspice_run import fill, run_deck  # noqa: E402

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent.parent
WORK = ROOT / "build" / "study" / "comparator"
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "slow_hot": ("mos_ss", 1.08, 125),
    "fast_cold": ("mos_ff", 1.32, -40),
    "slow_cold": ("mos_ss", 1.08, -40),
    "fast_hot_low": ("mos_ff", 1.08, 125),
}
NOMINAL = 125.0  # mV, +-Vref/4


def candidate_text(candidate, overrides):
    text = (HERE / f"candidate_{candidate}.spice").read_text()
    for name, value in overrides.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        if not count:
            sys.exit(f"explore: candidate {candidate} has no parameter {name}")
    return text


def bisect(folder, candidate_spice, models, vdd, temp, seed, common_modes):
    """Upper and lower trip errors in mV at each common mode, from one ngspice run."""
    values = {"MODELS": models, "VDD": vdd, "TEMP": temp, "SEED": seed, "COMMON_MODES": " ".join(common_modes)}
    deck = fill((HERE / "bisect.sp").read_text(), values)
    stdout = run_deck(folder, {"candidate.spice": candidate_spice, "bisect.sp": deck}, "bisect.sp", 600, "explore")
    found = re.findall(r"^cm (\S+) trip_upper_mv = (\S+) trip_lower_mv = (\S+)$", stdout, re.MULTILINE)
    if len(found) != len(common_modes):
        sys.exit(f"explore: bisection failed in {folder}, see run.log")
    return [(float(upper) - NOMINAL, float(lower) + NOMINAL) for _, upper, lower in found]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("candidate", choices=["a", "b", "c"])
    parser.add_argument("--set", nargs="*", default=[], help="parameter overrides such as li=2u")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)
    text = candidate_text(args.candidate, overrides)
    tag = args.candidate + "".join(f"_{k}{v}" for k, v in overrides.items())

    # THRESHOLD OVER CORNERS AND COMMON MODE
    common_modes = ["0.55", "0.60", "0.65"]
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 2) as pool:
        jobs = {name: pool.submit(bisect, WORK / tag / name, text, models, vdd, temp, 1, common_modes)
                for name, (models, vdd, temp) in CORNERS.items()}
        print(f"candidate {args.candidate} {overrides}: upper trip error (mV) at common modes {', '.join(common_modes)} V")
        for name, job in jobs.items():
            print(f"  {name:<13}" + "".join(f"{upper:8.1f}" for upper, _ in job.result()))

        # MISMATCH AT TT
        if args.samples:
            samples = [pool.submit(bisect, WORK / tag / f"sample_{seed}", text, "mos_tt_mismatch", 1.2, 27, seed, ["0.60"])
                       for seed in range(1, args.samples + 1)]
            values = [job.result()[0] for job in samples]
            for index, side in enumerate(("upper", "lower")):
                errors = [v[index] for v in values]
                print(f"  {side} offset over {len(errors)} samples: mean {statistics.mean(errors):.1f} mV, "
                      f"sigma {statistics.stdev(errors):.1f} mV")


if __name__ == "__main__":
    main()
