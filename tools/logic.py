#!/usr/bin/env python3
"""Icarus runs of the fg_testctl bench and reset test."""
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"
DESIGN = ROOT / "rtl" / "fg_testctl.sv"
BENCHES = {
    "fg_testctl_tb": ("failures", "commands", "checks"),
    "fg_testctl_reset_tb": ("reset_unknowns", "checks"),
}


class LogicError(RuntimeError):
    pass


def counts(output, names):
    """Each `name = integer` printed exactly once; a missing, repeated or garbled one raises."""
    found = {}
    for line in output.splitlines():
        match = re.match(r"^(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in names:
            continue
        if match.group(1) in found:
            raise LogicError(f"{match.group(1)} printed twice")
        if not re.fullmatch(r"\d+", match.group(2)):
            raise LogicError(f"unreadable {match.group(1)} {match.group(2)!r}")
        found[match.group(1)] = int(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"no {', '.join(missing)} in the simulation output")
    return found


def simulate(bench, folder):
    image = folder / f"{bench}.vvp"
    compiled = subprocess.run([IVERILOG, "-g2012", "-Wall", "-o", str(image), str(DESIGN),
                               str(ROOT / "rtl" / "tb" / f"{bench}.sv")], capture_output=True, text=True)
    if compiled.returncode != 0:
        raise LogicError(f"{bench} does not compile:\n{compiled.stderr}")
    ran = subprocess.run([VVP, "-n", str(image)], capture_output=True, text=True)
    (folder / f"{bench}.log").write_text(ran.stdout + ran.stderr)
    if ran.returncode != 0 or "$finish called" not in ran.stdout:
        raise LogicError(f"{bench} did not finish (code {ran.returncode}):\n{ran.stdout[-2000:]}{ran.stderr}")
    return ran.stdout


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    for bench, names in BENCHES.items():
        found = counts(simulate(bench, folder), names)
        figure = names[0]
        details = ", ".join(f"{found[name]} {name}" for name in names[1:])
        print(f"{bench}: {details}")
        print(f"{figure} = {found[figure]}")


if __name__ == "__main__":
    try:
        main()
    except (LogicError, OSError) as error:
        sys.exit(f"logic: {error}")
