#!/usr/bin/env python3
"""Run one bench deck in plain ngspice at a corner of the locked table."""
import argparse
import os
import pathlib
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESCAP = {"typ": "typical", "high": "high", "low": "low"}
PARAM = {"typ": "nom", "high": "high", "low": "low"}


def corner(name):
    table = tomllib.loads(LIMITS.read_text())
    for entry in table["corner"]:
        if entry["name"] == name:
            return entry
    sys.exit(f"sim: no corner {name} in {LIMITS.name}")


def header(entry, vdd, temp, seed):
    process, res, cap = entry["process"], entry["res"], entry["cap"]
    mismatch = 1 if seed else 0
    lines = [f"* {entry['name']}: {process}, {vdd} V, {temp} C, res {res}, cap {cap}"]
    lines += [f".param MC_MM_SWITCH={mismatch}", ".param MC_PR_SWITCH=0",
              ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"continuous/parameters_fet_{process}.spice",
             f"continuous/parameters_res_{PARAM[res]}.spice",
             f"continuous/parameters_cap_{PARAM[cap]}.spice"]
    files += [f"continuous/models_{kind}.spice"
              for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}.spice",
              f"rescap/res_{RESCAP[res]}__cap_{RESCAP[cap]}__lin.spice"]
    lines += [f".include {KIT / f}" for f in files]
    lines += [f".option seed={seed or 1}", f".temp {temp}", f".param vdd={vdd}", f".param vddd={vdd}"]
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed, 0 for none")
    parser.add_argument("--dir", default=None, help="run folder")
    args = parser.parse_args()

    entry = corner(args.corner)
    vdd = args.vdd if args.vdd is not None else entry["vdd"]
    temp = args.temp if args.temp is not None else entry["temp"]
    deck = pathlib.Path(args.deck).resolve()
    text = deck.read_text().splitlines()
    title, body = text[0], [line for line in text[1:] if not line.lower().startswith(".lib")]

    run = pathlib.Path(args.dir or ROOT / "build" / "sim" / f"{deck.stem}_{args.corner}_{args.seed}")
    run.mkdir(parents=True, exist_ok=True)
    (run / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (run / "run.sp").write_text(title + "\n" + header(entry, vdd, temp, args.seed) + "\n".join(body) + "\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    (run / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    if result.returncode:
        sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
