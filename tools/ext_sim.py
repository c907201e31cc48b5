#!/usr/bin/env python3
"""Gain and noise of the whole chain at one corner, with every drawn leaf extracted beside the leaves as drawn in xschem."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg.runs import RunError, add_point_arguments, extracted_swaps, run_all  # noqa: E402

FIGURES = {"benches/ac.sp": ["gain_db", "vcm_error_mv"], "benches/noise.sp": ["vn_nv"]}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_point_arguments(parser)
    args = parser.parse_args()

    try:
        views = {"schematic": {deck: [] for deck in FIGURES},
                 "extracted": {deck: extracted_swaps(deck) for deck in FIGURES}}
    except RunError as error:
        sys.exit(f"ext-sim: {error}")
    point = {key: value for key, value in vars(args).items() if value is not None}
    jobs = [{"deck": deck, "names": names, "swaps": swaps[deck], **point}
            for swaps in views.values() for deck, names in FIGURES.items()]
    try:
        results = run_all(jobs)
    except RunError as error:
        sys.exit(f"ext-sim: {error}")

    table = {view: {} for view in views}
    for job, values in zip(jobs, results):
        view = "extracted" if job["swaps"] else "schematic"
        table[view].update(values)
    where = ", ".join(f"{key} {value}" for key, value in point.items())
    print(f"whole chain at {where}: every leaf from its schematic and from its extraction")
    print(f"{'figure':<14}{'schematic':>11}{'extracted':>11}")
    for names in FIGURES.values():
        for name in names:
            print(f"{name:<14}{table['schematic'][name]:>11.3f}{table['extracted'][name]:>11.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
