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
CORNERS = {
    "tt": ("mos_tt", 1.2, 27),
    "slow_hot": ("mos_ss", 1.08, 125),
    "fast_cold": ("mos_ff", 1.32, -40),
    "slow_cold": ("mos_ss", 1.08, -40),
}
COMMON_MODES = ["0.55", "0.60", "0.65"]
NOMINAL = 125.0  # mV, +-Vref/4
STEPS = 14


def cell_text(overrides):
    text = (HERE / "comparator.spice").read_text()
    for name, value in overrides.items():
        text, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", text, count=1)
        if not count:
            sys.exit(f"run: the cell has no parameter {name}")
    return text


def simulate(folder, cell, models, caps, vdd, temp, seed, vcml, latch, common_modes, decide):
    values = {"MODELS": models, "CAPLIB": caps, "VDD": vdd, "TEMP": temp, "SEED": seed, "VCML": vcml,
              "COMMON_MODES": " ".join(common_modes), "STEPS": STEPS, "DECIDE": int(decide), "LATCH": f"{latch}n"}
    deck = fill((HERE / "bench.sp").read_text(), values)
    stdout = run_deck(folder, {"comparator.spice": cell, "bench.sp": deck}, "bench.sp", 1800, "run")
    trips = re.findall(r"^cm (\S+) trip_upper_mv = (\S+) trip_lower_mv = (\S+)$", stdout, re.MULTILINE)
    if len(trips) != len(common_modes):
        sys.exit(f"run: simulation failed in {folder}, see run.log")
    divider = re.search(r"^divider step_upper_mv = (\S+) step_lower_mv = (\S+) step_at_latch_mv = (\S+)$", stdout, re.MULTILINE)
    decisions = re.findall(r"^cm (\S+) overdrive (\S+) decide_upper_ns = (\S+) decide_lower_ns = (\S+) "
                           r"out_upper = (\S+) out_lower = (\S+) settle_upper_mv = (\S+)$", stdout, re.MULTILINE)
    return {
        "trips": [(float(upper), float(lower)) for _, upper, lower in trips],
        "divider": tuple(float(v) for v in divider.groups()),
        "decisions": [tuple(float(v) for v in row[2:]) for row in decisions],
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--set", nargs="*", default=[], help="cell parameter overrides such as wi=4u")
    parser.add_argument("--vcml", type=float, default=0.8)
    parser.add_argument("--latch", type=float, default=2.4, help="latch edge in ns (top plates open at 2.0, bottom plates move at 2.1)")
    parser.add_argument("--corners", nargs="*", default=list(CORNERS))
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples at tt, seeds 1 to N")
    parser.add_argument("--work", type=Path, default=HERE / "runs")
    args = parser.parse_args()
    overrides = dict(item.split("=", 1) for item in args.set)
    cell = cell_text(overrides)
    tag = f"vcml{args.vcml}_latch{args.latch}" + "".join(f"_{k}{v}" for k, v in overrides.items())
    workers = min(8, os.cpu_count() or 2)

    with ThreadPoolExecutor(max_workers=workers) as pool:

        # THRESHOLD AND DECISION TIME OVER CORNERS
        jobs = {name: pool.submit(simulate, args.work / tag / name, cell, models, "cap_typ", vdd, temp, 1,
                                  args.vcml, args.latch, COMMON_MODES, True)
                for name, (models, vdd, temp) in CORNERS.items() if name in args.corners}
        print(f"VCML {args.vcml} V, latch edge {args.latch} ns, {overrides}")
        print(f"{'corner':<10} {'cm':>5} {'upper':>8} {'error':>6} {'lower':>8} {'error':>6} "
              f"{'t_up-':>6} {'t_up+':>6} {'t_lo-':>6} {'t_lo+':>6} {'settle':>7}")
        for name, job in jobs.items():
            result = job.result()
            for index, cm in enumerate(COMMON_MODES):
                upper, lower = result["trips"][index]
                below, above = result["decisions"][2 * index], result["decisions"][2 * index + 1]
                half = CORNERS[name][1] / 2
                ok = below[2] < half and below[3] < half and above[2] > half and above[3] > half
                print(f"{name:<10} {cm:>5} {upper:8.2f} {abs(upper - NOMINAL):6.2f} {lower:8.2f} {abs(lower + NOMINAL):6.2f} "
                      f"{below[0]:6.3f} {above[0]:6.3f} {below[1]:6.3f} {above[1]:6.3f} {above[4]:7.2f}"
                      + ("" if ok else "  wrong decision at 1 mV"))
            settled, _, edge = result["divider"]
            print(f"{name:<10} top-plate step at zero input: settled {settled:.2f} mV upper, {result['divider'][1]:.2f} mV lower, "
                  f"{edge:.2f} mV upper at the latch edge ({(edge - settled) / settled * NOMINAL:.2f} mV referred to the input)")

        # MISMATCH AT TT
        if args.samples:
            samples = [pool.submit(simulate, args.work / tag / f"sample_{seed}", cell, "mos_tt_mismatch",
                                   "cap_typ_mismatch", 1.2, 27, seed, args.vcml, args.latch, ["0.60"], False)
                       for seed in range(1, args.samples + 1)]
            values = [job.result()["trips"][0] for job in samples]
            print("seed  upper  lower")
            for seed, (upper, lower) in enumerate(values, 1):
                print(f"{seed:4d} {upper:7.2f} {lower:7.2f}")
            for index, side in enumerate(("upper", "lower")):
                trips = [v[index] for v in values]
                print(f"{side} trip over {len(trips)} samples: mean {statistics.mean(trips):.2f} mV, "
                      f"sigma {statistics.stdev(trips):.2f} mV, min {min(trips):.2f}, max {max(trips):.2f}")


if __name__ == "__main__":
    main()
