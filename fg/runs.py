"""Bench decks run in plain ngspice through tools/sim.py, and the figures they print."""
import concurrent.futures
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^(\w+) = (\S+)$")


# The drawn leaves, each simulated from its extraction where a run asks for the layout
DRAWN = ("fg_core", "fg_inswitch", "fg_outmux", "fg_servo")


class RunError(RuntimeError):
    pass


def extracted_swaps(deck):
    """Swaps that put every drawn leaf's extraction where the deck includes its schematic; a missing
    extraction raises."""
    lines = (ROOT / deck).read_text().splitlines()
    swaps = []
    for cell in DRAWN:
        schematic, extracted = f"build/netlist/{cell}.spice", f"build/extracted/{cell}.spice"
        if [".include", schematic] not in [line.split()[:2] for line in lines]:
            continue
        if not (ROOT / extracted).is_file():
            raise RunError(f"no {extracted}; make extract builds it")
        swaps.append(f"{schematic}={extracted}")
    return swaps


def every_value(text, names):
    """Every value printed as `name = number` for each name, in order; a missing or garbled one raises."""
    found = {name: [] for name in names}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match and match.group(1) in names:
            found[match.group(1)].append(float(match.group(2)))
    missing = [name for name in names if not found[name]]
    if missing:
        raise ValueError(f"no figure {', '.join(missing)}")
    return found


def figures(text, names):
    """The last value printed as `name = number` for each name."""
    return {name: values[-1] for name, values in every_value(text, names).items()}


def worst(values, toward):
    """The value farthest toward `low`, `high` or `zero` (largest magnitude)."""
    if not values:
        raise ValueError("no values")
    pick = {"low": min, "high": max, "zero": lambda items: max(items, key=abs)}[toward]
    return pick(values)


def simulate(deck, names, corner="tt", vdd=None, temp=None, res=None, cap=None, seed=0,
             swaps=(), folder=None, post=None, every=False, minutes=None):
    """Run one deck at one point and return its figures; a failed run or missing figure raises.

    post is an fg.post kind with its options, run on the deck's data after ngspice, whose
    figures are read after the deck's. every returns each figure's list of values.
    """
    command = [sys.executable, str(ROOT / "tools" / "sim.py"), deck, "--corner", corner,
               "--seed", str(seed)]
    for option, value in (("--vdd", vdd), ("--temp", temp), ("--res", res), ("--cap", cap),
                          ("--dir", folder), ("--minutes", minutes)):
        if value is not None:
            command += [option, str(value)]
    for swap in swaps:
        command += ["--swap", swap]
    run = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if run.returncode:
        raise RunError(f"{deck} at {corner}: ngspice failed\n{run.stderr.strip()}")
    text = run.stdout
    if post:
        if folder is None:
            raise RunError(f"{deck}: a post step needs the run folder")
        run = subprocess.run([sys.executable, "-m", "fg.post", *post, "--dir", str(folder)],
                             cwd=ROOT, capture_output=True, text=True,
                             env={**os.environ, "OPENBLAS_NUM_THREADS": "1"})
        if run.returncode:
            raise RunError(f"{deck} at {corner}: fg.post {post[0]} failed\n{run.stderr.strip()}")
        text += run.stdout
    try:
        return (every_value if every else figures)(text, names)
    except ValueError as error:
        raise RunError(f"{deck} at {corner}: {error}") from None


def add_point_arguments(parser):
    """The options of a simulation point, as make passes them from CORNER, VDD, TEMP, RES and CAP."""
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--temp", type=float)
    parser.add_argument("--res")
    parser.add_argument("--cap")


def workers():
    """Parallel ngspice runs: JOBS from the environment, else the cores less one."""
    return max(1, int(os.environ.get("JOBS") or (os.cpu_count() or 2) - 1))


def run_all(jobs):
    """Run simulate(**job) for every job on a pool; results in the jobs' order."""
    with concurrent.futures.ThreadPoolExecutor(workers()) as pool:
        return list(pool.map(lambda job: simulate(**job), jobs))
