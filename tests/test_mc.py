import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import mc  # noqa: E402
from fg import runs  # noqa: E402


class Figures(unittest.TestCase):
    def test_known_values(self):
        text = "gain_db             =  4.1e+01\ngain_db = 41.2233\nvcm_error_mv = -3.5\n"
        self.assertEqual(runs.figures(text, ["gain_db", "vcm_error_mv"]),
                         {"gain_db": 41.2233, "vcm_error_mv": -3.5})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            runs.figures("gain_db = 41\n", ["gain_db", "vcm_error_mv"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(ValueError):
            runs.figures("gain_db = 41\nvcm_error_mv = \n", ["gain_db", "vcm_error_mv"])

    def test_bounds_come_from_the_locked_rows(self):
        limits = mc.bounds()
        self.assertEqual(limits["gain_db"], (34, float("inf")))
        self.assertEqual(limits["vcm_error_mv"], (-100, 100))

    def test_pass_needs_every_figure(self):
        limits = {"gain_db": (34, float("inf")), "vcm_error_mv": (-100, 100)}
        self.assertTrue(mc.passes({"gain_db": 40, "vcm_error_mv": -60}, limits))
        self.assertFalse(mc.passes({"gain_db": 33.9, "vcm_error_mv": 0}, limits))
        self.assertFalse(mc.passes({"gain_db": 40, "vcm_error_mv": 101}, limits))
        self.assertFalse(mc.passes({"gain_db": 40, "vcm_error_mv": -101}, limits))


if __name__ == "__main__":
    unittest.main()
