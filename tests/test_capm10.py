"""Known-answer tests of tools/capm10.py, run through the KLayout interpreter."""
import pathlib
import random
import subprocess
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from gds_cases import GeneratedLayouts, interpreter  # noqa: E402

SCRIPT = ROOT / "tools" / "capm10.py"
LAYOUTS = ROOT / "build" / "layout"
# drawn cells, and whether each holds a MIM
CELLS = {"fg_core": True, "fg_inswitch": False, "fg_outmux": False, "fg_servo": True}

CONVERTER = """
import sys

import klayout.db as db

layout = db.Layout()
layout.read(sys.argv[1])
layout.write(sys.argv[2])
"""

CAPM = (89, 44, (0, 0, 10, 10))
INSIDE = (3, 3, 7, 7)
# One 4x4 um shape inside the capm per layer: 4 marker edges each
LAYERS = {"nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "li1": (67, 20), "met1": (68, 20)}


def flat(*shapes):
    return {"top": {"shapes": [CAPM, *shapes]}}


CASES = {
    "field": flat(),
    "met2_plate": flat((69, 20, (-1, -1, 11, 11))),
    "diff_straddle": flat((65, 20, (8, 3, 12, 7))),
    "diff_under_whole": flat((65, 20, (-1, -1, 11, 11))),
    "two_diff_islands": flat((65, 20, (1, 1, 3, 3)), (65, 20, (6, 6, 8, 8))),
    "pins": flat((67, 16, INSIDE), (68, 16, INSIDE)),
    "labels_and_vias": flat((67, 5, INSIDE), (67, 44, INSIDE), (68, 5, INSIDE), (68, 44, INSIDE)),
    "all_layers": flat(*[(*pair, INSIDE) for pair in LAYERS.values()]),
    "hierarchy": {"top": {"instances": [["mim", 100, 50], ["device", 100, 50]]},
                  "mim": {"shapes": [CAPM]}, "device": {"shapes": [(65, 20, INSIDE)]}},
    "no_capm": {"top": {"shapes": [(65, 20, INSIDE)]}},
    "two_tops": {"top": {"shapes": [CAPM]}, "spare": {"shapes": [CAPM, (65, 20, INSIDE)]}},
    "no_cells": {},
    **{f"{name}_inside": flat((*pair, INSIDE)) for name, pair in LAYERS.items()},
}


def check(path):
    return subprocess.run([interpreter(), str(SCRIPT), str(path)], capture_output=True, text=True, timeout=120)


class CapmLayouts(GeneratedLayouts):
    CASES = CASES
    PREFIX = "capm10_"

    def markers(self, path):
        run = check(path)
        self.assertEqual(run.returncode, 0, run.stderr)
        counts = {}
        for line in run.stdout.splitlines():
            name, value = line.split(" = ")
            self.assertNotIn(name, counts)
            counts[name] = int(value)
        return counts

    def case(self, name):
        return self.markers(self.folder / f"{name}.gds")


class KnownAnswers(CapmLayouts):
    def test_diff_inside_gives_its_four_edges(self):
        self.assertEqual(self.case("diff_inside"), {"capm10_markers": 5, "diff": 4, "diff_overlap": 1})

    def test_diff_under_the_whole_mim_is_one_overlap(self):
        self.assertEqual(self.case("diff_under_whole"), {"capm10_markers": 1, "diff_overlap": 1})

    def test_each_overlap_counts(self):
        self.assertEqual(self.case("two_diff_islands"), {"capm10_markers": 10, "diff": 8, "diff_overlap": 2})

    def test_field_only_is_clean(self):
        self.assertEqual(self.case("field"), {"capm10_markers": 0})

    def test_met2_plate_is_allowed(self):
        self.assertEqual(self.case("met2_plate"), {"capm10_markers": 0})

    def test_straddling_diff_keeps_its_three_inner_edges(self):
        self.assertEqual(self.case("diff_straddle"), {"capm10_markers": 4, "diff": 3, "diff_overlap": 1})

    def test_every_layer_is_checked(self):
        for name in LAYERS:
            with self.subTest(layer=name):
                self.assertEqual(self.case(f"{name}_inside"),
                                 {"capm10_markers": 5, name: 4, f"{name}_overlap": 1})

    def test_markers_add_up_over_layers(self):
        expected = {key: value for name in LAYERS for key, value in ((name, 4), (f"{name}_overlap", 1))}
        self.assertEqual(self.case("all_layers"), {"capm10_markers": 30, **expected})

    def test_wildcard_datatypes(self):
        self.assertEqual(self.case("pins"), {"capm10_markers": 10, "li1": 4, "li1_overlap": 1,
                                             "met1": 4, "met1_overlap": 1})
        self.assertEqual(self.case("labels_and_vias"), {"capm10_markers": 0})

    def test_shapes_in_child_cells(self):
        self.assertEqual(self.case("hierarchy"), {"capm10_markers": 5, "diff": 4, "diff_overlap": 1})


class Failures(CapmLayouts):
    def assertFails(self, path):
        run = check(path)
        self.assertNotEqual(run.returncode, 0, run.stdout)
        self.assertTrue(run.stderr.strip())
        self.assertNotIn("Traceback", run.stderr)
        self.assertNotIn("capm10_markers", run.stdout)

    def test_missing_file(self):
        self.assertFails(self.folder / "no_such.gds")

    def test_garbled_files(self):
        noise = random.Random(10).randbytes(4096)
        for name, content in (("noise", noise), ("truncated", b"\x00\x06\x00\x02" + noise)):
            with self.subTest(file=name):
                path = self.folder / f"{name}.gds"
                path.write_bytes(content)
                self.assertFails(path)

    def test_oasis_file(self):
        path = self.folder / "diff_inside.oas"
        run = subprocess.run([interpreter(), "-c", CONVERTER, str(self.folder / "diff_inside.gds"), str(path)],
                             capture_output=True, text=True, timeout=120)
        self.assertEqual(run.returncode, 0, run.stderr)
        self.assertFails(path)

    def test_unusable_layouts(self):
        for name in ("no_capm", "two_tops", "no_cells"):
            with self.subTest(case=name):
                self.assertFails(self.folder / f"{name}.gds")


class DrawnCells(unittest.TestCase):
    def test_no_markers(self):
        for cell, has_mim in CELLS.items():
            with self.subTest(cell=cell):
                path = LAYOUTS / f"{cell}.gds"
                self.assertTrue(path.is_file(), f"{path} is missing; make layout builds it")
                run = check(path)
                if has_mim:
                    self.assertEqual(run.returncode, 0, run.stderr)
                    self.assertEqual(run.stdout, "capm10_markers = 0\n", f"capm.10 markers on {cell}")
                else:
                    # The tool refuses a layout without capm, which is what a cell without a MIM must give.
                    self.assertNotEqual(run.returncode, 0, run.stdout)
                    self.assertIn("has no capm", run.stderr)


if __name__ == "__main__":
    unittest.main()
