#!/usr/bin/env python3
"""Run one bench deck in plain ngspice at a corner of the locked table, or at a process corner."""
import argparse
import os
import pathlib
import re
import shutil
import subprocess
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "preamp.limits.toml"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A" / "libs.tech" / "combined"
RESCAP = {"typ": "typical", "high": "high", "low": "low"}
PARAM = {"typ": "nom", "high": "high", "low": "low"}
NOMINAL = {"vdd": 1.8, "temp": 27}


class CornerError(ValueError):
    pass


def corner(name, limits=LIMITS):
    """The named corner of the locked table, or a process name (tt, ss, ff).

    A process name takes res and cap as every locked corner of that process has them,
    and 1.8 V, 27 C unless overridden.
    """
    table = tomllib.loads(pathlib.Path(limits).read_text())["corner"]
    for entry in table:
        if entry["name"] == name:
            return dict(entry)
    matches = [entry for entry in table if entry["process"] == name]
    if not matches:
        known = sorted({entry["name"] for entry in table} | {entry["process"] for entry in table})
        raise CornerError(f"no corner or process {name} in {pathlib.Path(limits).name} "
                          f"(known: {', '.join(known)})")
    passives = {(entry["res"], entry["cap"]) for entry in matches}
    if len(passives) != 1:
        raise CornerError(f"the locked {name} corners differ in res and cap: {sorted(passives)}")
    res, cap = passives.pop()
    return {"name": name, "process": name, "res": res, "cap": cap, **NOMINAL}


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


def swap_includes(lines, swaps):
    """Replace `.include OLD` by `.include NEW` for each OLD=NEW; an OLD the deck lacks is an error."""
    out = list(lines)
    for old, new in swaps.items():
        hits = [number for number, line in enumerate(out)
                if line.split()[:2] == [".include", old]]
        if not hits:
            raise CornerError(f"the deck has no .include {old}")
        for number in hits:
            out[number] = f".include {new}"
    return out


def place_root_files(lines, run):
    """Expand $ROOT in the deck as signoff does.

    A co-simulation file named in sim_args is linked into the run folder under its
    lower-case name and named there without a path, because ngspice lowers the case of
    sim_args paths and Icarus can hang on a file it cannot find. Other $ROOT paths
    become absolute. A missing file is an error.
    """
    def link(match):
        path = ROOT / match.group(1)
        if not path.is_file():
            raise CornerError(f"{path} is missing: build it first")
        name = path.name.lower()
        (run / name).unlink(missing_ok=True)
        (run / name).symlink_to(path)
        return f'"{name}"'

    out = []
    for line in lines:
        if "sim_args" in line.lower():
            line = re.sub(r'"\$ROOT/([^"]+)"', link, line)
        out.append(line.replace("$ROOT", str(ROOT)))
    return out


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", help="named corner or process (tt, ss, ff)")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res", choices=sorted(RESCAP), help="override the corner's res")
    parser.add_argument("--cap", choices=sorted(RESCAP), help="override the corner's cap")
    parser.add_argument("--seed", type=int, default=0, help="mismatch seed, 0 for none")
    parser.add_argument("--swap", action="append", default=[], metavar="OLD=NEW",
                        help="include NEW where the deck includes OLD (an extracted cell)")
    parser.add_argument("--dir", default=None, help="run folder")
    parser.add_argument("--minutes", type=float, default=30,
                        help="time-out, so a hung co-simulation fails")
    args = parser.parse_args()

    try:
        entry = corner(args.corner)
        entry.update({key: value for key, value in (("res", args.res), ("cap", args.cap)) if value})
        swaps = dict(item.split("=", 1) for item in args.swap)
        deck = pathlib.Path(args.deck).resolve()
        text = deck.read_text().splitlines()
        title = text[0]
        body = swap_includes([line for line in text[1:] if not line.lower().startswith(".lib")], swaps)
    except (CornerError, ValueError, OSError) as error:
        sys.exit(f"sim: {error}")
    vdd = args.vdd if args.vdd is not None else entry["vdd"]
    temp = args.temp if args.temp is not None else entry["temp"]

    tag = "_".join([deck.stem, args.corner, str(args.seed)] + (["extracted"] if swaps else []))
    run = pathlib.Path(args.dir or ROOT / "build" / "sim" / tag)
    # Data of an earlier run must not pass for this one's.
    build = ROOT / "build"
    if run.resolve() != build and run.resolve().is_relative_to(build):
        shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True, exist_ok=True)
    try:
        body = place_root_files(body, run)
    except CornerError as error:
        sys.exit(f"sim: {error}")
    (run / ".spiceinit").write_text(f"set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\n"
                                    f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (run / "run.sp").write_text(title + "\n" + header(entry, vdd, temp, args.seed) + "\n".join(body) + "\n")
    try:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True,
                                timeout=60 * args.minutes)
    except subprocess.TimeoutExpired:
        sys.exit(f"sim: {deck.name} did not finish in {args.minutes:g} minutes")
    (run / "run.log").write_text(result.stdout + result.stderr)
    sys.stdout.write(result.stdout)
    if result.returncode:
        sys.stderr.write(result.stderr)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
