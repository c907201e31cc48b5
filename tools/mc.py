#!/usr/bin/env python3
"""Fixed-seed mismatch run of the ac bench at low supply: every sample and the count that pass."""
import argparse
import pathlib
import re
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
ROWS = {"gain_db": "lowsupply_gain", "vcm_error_mv": "lowsupply_cm"}
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text, names):
    """The last value printed as `name = number` for each name; a missing or garbled one raises."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return found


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
    args = parser.parse_args()

    limits = bounds()
    count = 0
    print(f"{'seed':>4} {'gain_db':>9} {'vcm_error_mv':>13}  pass")
    for seed in range(1, args.seeds + 1):
        run = subprocess.run([sys.executable, str(ROOT / "tools" / "sim.py"), "benches/ac.sp",
                              "--corner", args.corner, "--vdd", str(args.vdd), "--seed", str(seed),
                              "--dir", str(ROOT / "build" / "mc" / f"seed{seed}")],
                             cwd=ROOT, capture_output=True, text=True)
        if run.returncode:
            sys.exit(f"mc: seed {seed} failed\n{run.stderr}")
        values = figures(run.stdout, list(ROWS))
        good = passes(values, limits)
        count += good
        print(f"{seed:4d} {values['gain_db']:9.3f} {values['vcm_error_mv']:13.2f}  {'yes' if good else 'no'}")
    print(f"{count} of {args.seeds} samples pass at {args.corner}, {args.vdd} V")
    return 0 if count == args.seeds else 1


if __name__ == "__main__":
    sys.exit(main())
