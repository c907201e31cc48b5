"""Known-answer tests of tools/antenna.py, and the check on every drawn cell, through the KLayout interpreter."""
import os
import pathlib
import random
import re
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from gds_cases import GeneratedLayouts, interpreter  # noqa: E402
sys.path.insert(0, str(ROOT))
from fg import runs  # noqa: E402

SCRIPT = ROOT / "tools" / "antenna.py"
LAYOUTS = ROOT / "build" / "layout"

# An NMOS with a 1 x 0.15 um gate, its poly led up to a contact stack that ends on metal2.
GATE = [(65, 20, (0, 0, 1, 1)), (66, 20, (0.425, -0.2, 0.575, 2.0)), (66, 20, (0.3, 2.0, 0.7, 2.4)),
        (66, 44, (0.415, 2.115, 0.585, 2.285)), (67, 20, (0.3, 2.0, 0.7, 2.4)),
        (67, 44, (0.415, 2.115, 0.585, 2.285)), (68, 20, (0.2, 1.9, 0.8, 2.5)),
        (68, 44, (0.37, 2.07, 0.63, 2.33))]
GATE_AREA = 0.15
M2_HEIGHT = 0.36


def stub(length):
    """A metal2 stub 0.14 um wide from the gate's via, and its sidewall ratio."""
    box = (0.3, 2.13, 0.3 + length, 2.27)
    perimeter = 2 * (length + 0.14)
    return (69, 20, box), perimeter * M2_HEIGHT / GATE_AREA


# A 1 x 1 um diffusion joined to the gate's metal1, away from the gate
DIODE = [(65, 20, (10, 1.7, 11, 2.7)), (66, 44, (10.415, 2.115, 10.585, 2.285)), (67, 20, (10.3, 2.0, 10.7, 2.4)),
         (67, 44, (10.415, 2.115, 10.585, 2.285)), (68, 20, (0.2, 1.9, 10.8, 2.5))]

LONG, LONG_RATIO = stub(100)
SHORT, SHORT_RATIO = stub(50)
CASES = {name: {"top": {"shapes": shapes}} for name, shapes in {
    "long_stub": GATE + [LONG],
    "short_stub": GATE + [SHORT],
    "long_stub_diode": GATE + [LONG] + DIODE,
    "no_transistor": [(69, 20, (0, 0, 100, 0.14))],
}.items()}


def check(*paths):
    return subprocess.run([interpreter(), str(SCRIPT), *map(str, paths)], capture_output=True, text=True,
                          timeout=600)


def worst(stdout, layer):
    found = re.search(rf"worst ratio/limit by layer: .*\b{layer} (\d+)/(\d+)", stdout)
    if not found:
        raise AssertionError(f"no {layer} ratio in:\n{stdout}")
    return int(found.group(1)), int(found.group(2))


class KnownAnswers(GeneratedLayouts):
    CASES = CASES
    PREFIX = "antenna_"

    def test_long_stub_on_a_small_gate_fails(self):
        run = check(self.folder / "long_stub.gds")
        self.assertEqual(run.returncode, 1, run.stderr)
        self.assertIn("1 violations", run.stdout)
        ratio, allowed = worst(run.stdout, "m2")
        self.assertAlmostEqual(ratio, LONG_RATIO, delta=0.02 * LONG_RATIO)
        self.assertEqual(allowed, 400)

    def test_half_the_stub_passes(self):
        run = check(self.folder / "short_stub.gds")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        ratio, _ = worst(run.stdout, "m2")
        self.assertAlmostEqual(ratio, SHORT_RATIO, delta=0.02 * SHORT_RATIO)

    def test_diode_raises_the_limit(self):
        run = check(self.folder / "long_stub_diode.gds")
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        ratio, allowed = worst(run.stdout, "m2")
        self.assertAlmostEqual(ratio, LONG_RATIO, delta=0.02 * LONG_RATIO)
        # 400 + 2200 + 400 per um2 of a 1 um2 diode
        self.assertEqual(allowed, 3000)

    def test_one_failing_file_fails_the_run(self):
        run = check(self.folder / "short_stub.gds", self.folder / "long_stub.gds")
        self.assertEqual(run.returncode, 1)
        self.assertIn("short_stub.gds: 0 violations", run.stdout)
        self.assertIn("long_stub.gds: 1 violations", run.stdout)

    def assertFails(self, *paths):
        run = check(*paths)
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertTrue(run.stderr.strip())
        self.assertNotIn("Traceback", run.stderr)

    def test_missing_file(self):
        self.assertFails(self.folder / "no_such.gds")

    def test_garbled_file(self):
        path = self.folder / "noise.gds"
        path.write_bytes(random.Random(3).randbytes(4096))
        self.assertFails(path)

    def test_layout_without_transistors(self):
        self.assertFails(self.folder / "no_transistor.gds")

    def test_no_arguments(self):
        self.assertFails()

    def test_missing_kit(self):
        run = subprocess.run([interpreter(), str(SCRIPT), str(self.folder / "short_stub.gds")],
                             capture_output=True, text=True, timeout=120,
                             env={**os.environ, "PDK_ROOT": str(self.folder / "nokit")})
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("technology file", run.stderr)


class DrawnCells(unittest.TestCase):
    def test_no_violations(self):
        paths = [LAYOUTS / f"{cell}.gds" for cell in runs.DRAWN]
        for path in paths:
            self.assertTrue(path.is_file(), f"{path} is missing; make layout builds it")
        run = check(*paths)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        for path in paths:
            self.assertIn(f"{path}: 0 violations", run.stdout)
        # the MIMs' top plates reach metal4 through via3, so both cells must report that step
        for cell in ("fg_core", "fg_servo"):
            worst(next(line for line in run.stdout.splitlines() if f"{cell}.gds: " in line), "v3")


if __name__ == "__main__":
    unittest.main()
