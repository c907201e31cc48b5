#!/usr/bin/env python3
"""Fixed-seed mismatch run of the ac bench at low supply: every sample and the count that pass."""
import argparse
import csv
import pathlib
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg.runs import RunError, run_all  # noqa: E402

LIMITS = ROOT / "signoff" / "preamp.limits.toml"
ROWS = {"gain_db": "lowsupply_gain", "vcm_error_mv": "lowsupply_cm"}


def bounds():
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text())["spec"]}
    return {figure: (rows[row].get("min", float("-inf")), rows[row].get("max", float("inf")))
            for figure, row in ROWS.items()}


def passes(values, limits):
    return all(limits[name][0] <= values[name] <= limits[name][1] for name in limits)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--vdd", type=float, default=1.62)
    parser.add_argument("--seeds", type=int, default=40)
    parser.add_argument("--csv", type=pathlib.Path, help="also write the samples here")
    args = parser.parse_args()

    limits = bounds()
    seeds = range(1, args.seeds + 1)
    jobs = [{"deck": "benches/ac.sp", "names": list(ROWS), "corner": args.corner, "vdd": args.vdd,
             "seed": seed, "folder": ROOT / "build" / "mc" / f"seed{seed}"} for seed in seeds]
    try:
        results = run_all(jobs)
    except RunError as error:
        sys.exit(f"mc: {error}")

    count = 0
    print(f"{'seed':>4} {'gain_db':>9} {'vcm_error_mv':>13}  pass")
    for seed, values in zip(seeds, results):
        good = passes(values, limits)
        count += good
        print(f"{seed:4d} {values['gain_db']:9.3f} {values['vcm_error_mv']:13.2f}  {'yes' if good else 'no'}")
    print(f"{count} of {args.seeds} samples pass at {args.corner}, {args.vdd} V, core from its schematic")

    if args.csv:
        args.csv.parent.mkdir(parents=True, exist_ok=True)
        with open(args.csv, "w", newline="") as handle:
            table = csv.writer(handle)
            table.writerow(["seed", *ROWS])
            for seed, values in zip(seeds, results):
                table.writerow([seed, *(values[name] for name in ROWS)])
    return 0 if count == args.seeds else 1


if __name__ == "__main__":
    sys.exit(main())
