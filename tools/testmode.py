#!/usr/bin/env python3
"""Production test through the controller at one corner: the shorted offset, the null of test_in and each mux channel."""
import argparse
import pathlib
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg.measure import MeasureError, null_agreement  # noqa: E402
from fg.runs import RunError, add_point_arguments, extracted_swaps, simulate  # noqa: E402

DECK = "benches/testpath.sp"
NAMES = ["output_offset_mv", "null_mv", "reading_outp_db", "reading_outn_db", "reading_diff_db",
         "normal_outp_db", "normal_outn_db", "error_pct", "diff_error_pct"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    add_point_arguments(parser)
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed, 0 for none")
    parser.add_argument("--minutes", type=float, default=10)
    args = parser.parse_args()

    try:
        swaps = extracted_swaps(DECK)
    except RunError as error:
        sys.exit(f"testmode: {error}")
    point = {key: value for key, value in vars(args).items() if value is not None}
    folder = ROOT / "build" / "testmode" / (f"{args.corner}_seed{args.seed}" if args.seed else args.corner)
    try:
        found = simulate(DECK, NAMES, swaps=swaps, folder=folder, post=["testpath"],
                         every=True, **point)
    except RunError as error:
        sys.exit(f"testmode: {error}")

    try:
        offset, total, tolerance = null_agreement(found["output_offset_mv"][0], found["reading_diff_db"][0],
                                                  found["null_mv"][0])
    except MeasureError as error:
        sys.exit(f"testmode: {error}")

    where = ", ".join(f"{key} {value}" for key, value in point.items() if key not in ("minutes", "seed"))
    sample = f"mismatch seed {args.seed}" if args.seed else "no mismatch"
    print(f"test mode through fg_testctl at {where}, every leaf extracted, {sample}")
    print(f"inputs shorted (command 1010_0101, then 1010_0110): output offset "
          f"{found['output_offset_mv'][0]:.4f} mV, outp minus outn read at test_out")
    print(f"input-referred shorted offset: {offset:.4f} mV over the pads' differential gain of "
          f"{found['reading_diff_db'][0]:.3f} dB")
    print(f"drive mode null: test_in at {found['null_mv'][0]:.4f} mV from the bridge common mode, "
          f"read at test_out on both channels")
    verdict = "within" if abs(total) <= tolerance else "outside"
    print(f"null plus input-referred offset: {total:.4f} mV, {verdict} the tolerance of {tolerance:.4f} mV")
    print(f"{'channel':<9}{'command':>11}{'test_out / test_in':>20}{'normal path':>13}{'error':>9}")
    for number, (channel, command) in enumerate((("outp", "1010_1001"), ("outn", "1010_1010"))):
        print(f"{channel:<9}{command:>11}{found[f'reading_{channel}_db'][0]:>17.3f} dB"
              f"{found[f'normal_{channel}_db'][0]:>10.3f} dB{found['error_pct'][number]:>8.3f} %")
    print(f"both channels as a complex difference against outp - outn: "
          f"{found['diff_error_pct'][0]:.3f} %")
    return 0 if verdict == "within" else 1


if __name__ == "__main__":
    sys.exit(main())
