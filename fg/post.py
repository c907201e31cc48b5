"""Figures from bench data files: python3 -m fg.post KIND [--dir DIR] [options].

Every file is ngspice `wrdata` output with wr_singlescale and wr_vecnames. A figure
prints as `name = number` only after every figure of the run is measured, so a
failure prints none and exits non-zero.

chain     DIR/chain.txt: time, emf, vout.
testpath  DIR/testpath.txt: time, segment, vin (test_in), vout (test_out), emf, vp, vn
          (outp, outn). Segment 1 is drive mode on the outp channel, 2 on outn, 3 the
          normal path from the bridge; other rows are 0. Each segment is whole tone cycles.
cmloop    DIR/cmloop_CASE.txt: frequency and complex tian_v, tian_i, as
          fg.measure.tian_loop_gain describes.
"""
import argparse
import math
import os
import pathlib
import sys

import numpy as np

from fg import measure
from fg.measure import MeasureError


def load(directory, name, columns):
    path = directory / name
    data = measure.read_wrdata(path)
    return [measure.column(data, column, path) for column in columns]


def require_complex(values, name):
    if not np.iscomplexobj(values):
        raise MeasureError(f"{name} is real: write the complex vector, not its magnitude")
    return values


# benches

def chain(directory, args):
    time, emf, vout = load(directory, "chain.txt", ["time", "emf", "vout"])
    emf_amplitude, _, _ = measure.sine_fit(time, emf, args.freq, args.start)
    out_amplitude, _, _ = measure.sine_fit(time, vout, args.freq, args.start)
    return [("gain_db", measure.gain_db(out_amplitude, emf_amplitude))]


def segment_phasors(time, segment, columns, number, freq, name):
    """Phasors of each column over the rows of one segment, which must be one run of rows."""
    rows = np.flatnonzero(segment == number)
    if len(rows) < 2:
        raise MeasureError(f"{name}: no segment {number}")
    if rows[-1] - rows[0] + 1 != len(rows):
        raise MeasureError(f"{name}: segment {number} is not one run of rows")
    t = time[rows]
    return [measure.phasor(t, values[rows], freq, t[0]) for values in columns]


def testpath(directory, args):
    name = "testpath.txt"
    time, segment, vin, vout, emf, vp, vn = load(
        directory, name, ["time", "segment", "vin", "vout", "emf", "vp", "vn"])

    reading = {}
    for channel, number in (("outp", 1), ("outn", 2)):
        pad_in, pad_out = segment_phasors(time, segment, [vin, vout], number, args.freq, name)
        reading[channel] = pad_out / pad_in
    bridge, out_p, out_n, out_d = segment_phasors(time, segment, [emf, vp, vn, vp - vn], 3,
                                                  args.freq, name)
    normal = {"gp": out_p / bridge, "gn": out_n / bridge, "gd": out_d / bridge}

    figures = [("error_pct", 100 * (abs(reading["outp"]) / abs(normal["gp"]) - 1)),
               ("error_pct", 100 * (abs(reading["outn"]) / abs(normal["gn"]) - 1))]
    differential = measure.complex_difference(reading["outp"], reading["outn"])
    figures.append(("diff_error_pct", 100 * (abs(differential) / abs(normal["gd"]) - 1)))
    figures += [("reading_outp_db", measure.gain_db(abs(reading["outp"]), 1)),
                ("reading_outn_db", measure.gain_db(abs(reading["outn"]), 1)),
                ("reading_diff_db", measure.gain_db(abs(differential), 1)),
                ("normal_outp_db", measure.gain_db(abs(normal["gp"]), 1)),
                ("normal_outn_db", measure.gain_db(abs(normal["gn"]), 1))]
    return figures


def cmloop(directory, args):
    margins, unity = [], []
    for case in args.cases.split(","):
        name = f"cmloop_{case}.txt"
        freq, tian_v, tian_i = load(directory, name, ["frequency", "tian_v", "tian_i"])
        try:
            loop_gain = measure.tian_loop_gain(require_complex(tian_v, "tian_v"),
                                               require_complex(tian_i, "tian_i"))
            pm_deg, unity_hz = measure.phase_margin(freq, loop_gain)
        except MeasureError as error:
            raise MeasureError(f"{name}: {error}") from None
        margins.append(("pm_deg", pm_deg))
        unity.append(("unity_hz", unity_hz))
    return margins + unity


KINDS = {"chain": chain, "testpath": testpath, "cmloop": cmloop}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="fg.post", description=__doc__,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("kind", choices=sorted(KINDS))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"),
                        help="data folder, default $SIGNOFF_DIR")
    parser.add_argument("--freq", type=float, default=22.5e3, help="tone frequency, Hz")
    parser.add_argument("--start", type=float, help="start of the fit, s (chain)")
    parser.add_argument("--cases", default="normal,pad_outp,pad_outn", help="cmloop cases")
    args = parser.parse_args(argv)
    if not args.dir:
        parser.error("no data folder: give --dir or set SIGNOFF_DIR")
    if args.kind == "chain" and args.start is None:
        parser.error(f"{args.kind} needs --start")

    try:
        figures = KINDS[args.kind](pathlib.Path(args.dir), args)
        for name, value in figures:
            if not math.isfinite(value):
                raise MeasureError(f"{name} is not finite")
    except (MeasureError, OSError) as error:
        print(f"fg.post {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
