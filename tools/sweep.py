#!/usr/bin/env python3
"""Benches at a set of points, outside sign-off: one row of worst figures for each point."""
import argparse
import pathlib
import shlex
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg.runs import RunError, run_all, worst  # noqa: E402

LIMITS = ROOT / "signoff" / "preamp.limits.toml"
CONFIG = ROOT / "signoff" / "preamp.toml"

# Crossings of the specification's ranges: process, vdd, temp, and res and cap where they
# differ from the locked corners of that process (passives against transistors).
CROSSINGS = [
    ("ss", 1.98, -40, None), ("ss", 1.98, 85, None),
    ("ff", 1.62, -40, None), ("ff", 1.62, 85, None),
    ("tt", 1.62, 27, None), ("tt", 1.98, 27, None),
    ("ff", 1.98, -40, "high"), ("ff", 1.98, 85, "high"),
    ("ss", 1.62, -40, "low"), ("ss", 1.62, 85, "low"),
]


def signoff_bench(name):
    """Deck and fg.post options of a bench of signoff/preamp.toml, so both run it alike."""
    for entry in tomllib.loads(CONFIG.read_text())["bench"]:
        if entry["name"] == name:
            post = entry.get("post")
            return entry["deck"], shlex.split(post.split("fg.post", 1)[1]) if post else None
    raise KeyError(f"no bench {name} in {CONFIG.name}")


# bench: deck, post step, and each figure with the direction of its worst value
BLOCKS = {
    "ac": (*signoff_bench("ac"), {"gain_db": "low", "vcm_error_mv": "zero"}),
    "noise": (*signoff_bench("noise"), {"vn_nv": "high"}),
    "cmloop": (*signoff_bench("cmloop"), {"pm_deg": "low"}),
    "testpath": (*signoff_bench("testpath"), {"error_pct": "zero"}),
    "inswitch": ("benches/blocks/inswitch.sp", None, {"ron_bridge_ohm": "high", "bbm_ns": "low"}),
    "outmux": ("benches/blocks/outmux.sp", None, {"ron_outp_ohm": "high", "ron_outn_ohm": "high"}),
    "outmux_switching": ("benches/blocks/outmux_switching.sp", None, {"overlap_ns": "high", "gap_ns": "low"}),
}
DEVICES = {
    "devices": ("benches/devices.sp", None, {
        "m5_headroom_mv": "low", "gm1_ms": "low", "gm3_ms": "high", "vn_nv": "high",
        "m1m2_thermal_nv": "high", "m1m2_flicker_nv": "high", "m3m4_thermal_nv": "high",
        "m3m4_flicker_nv": "high", "switches_nv": "high", "rest_nv": "high"}),
}


def locked_corners():
    return [(entry["name"], None, None, None) for entry in tomllib.loads(LIMITS.read_text())["corner"]]


SETS = {"crossings": (CROSSINGS, BLOCKS), "devices": (locked_corners, DEVICES)}


def label(corner, vdd, temp, passives):
    if vdd is None:
        return corner
    line = f"make sim CORNER={corner} VDD={vdd} TEMP={temp}"
    return line + (f" RES={passives} CAP={passives}" if passives else "")


def jobs(points, benches, name):
    for corner, vdd, temp, passives in points:
        for bench, (deck, post, directions) in benches.items():
            tag = "_".join(str(part) for part in (bench, corner, vdd, temp, passives) if part is not None)
            yield {"deck": deck, "names": list(directions), "corner": corner, "vdd": vdd, "temp": temp,
                   "res": passives, "cap": passives, "folder": ROOT / "build" / name / tag,
                   "post": post, "every": True}


def table(points, benches, results):
    """Rows of (point, {figure: worst value}); results come point by point, bench by bench."""
    width = len(benches)
    rows = []
    for index, point in enumerate(points):
        found = {}
        for values in results[index * width:(index + 1) * width]:
            found.update(values)
        rows.append((point, {name: worst(found[name], direction)
                             for _, _, directions in benches.values()
                             for name, direction in directions.items()}))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("set", choices=sorted(SETS))
    args = parser.parse_args()

    points, benches = SETS[args.set]
    points = points() if callable(points) else points
    work = list(jobs(points, benches, args.set))
    try:
        results = run_all(work)
    except RunError as error:
        sys.exit(f"sweep: {error}")

    rows = table(points, benches, results)
    names = list(rows[0][1])
    print(" | ".join(["point"] + names))
    for point, values in rows:
        print(" | ".join([label(*point)] + [f"{values[name]:.4g}" for name in names]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
