"""fg_outmux breaks before it makes, at the slow cold and the fast hot corner."""
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg import runs  # noqa: E402

DECK = "benches/blocks/outmux_switching.sp"


class BreakBeforeMake(unittest.TestCase):
    def test_channels_never_on_together(self):
        # two drive cases: the bench's 1 kOhm drivers and the controller's output inverters
        for corner in ("ss_cold", "ff_hot"):
            with self.subTest(corner=corner):
                found = runs.simulate(DECK, ["overlap_ns", "gap_ns", "make_ns"], corner=corner,
                                      folder=ROOT / "build" / "outmux_switching" / corner, every=True)
                self.assertEqual(found["overlap_ns"], [0.0, 0.0])
                self.assertEqual(len(found["gap_ns"]), 2)
                for gap in found["gap_ns"]:
                    self.assertGreater(gap, 0.2)
                for make in found["make_ns"]:
                    self.assertGreater(make, 0)
                    self.assertLess(make, 20)


if __name__ == "__main__":
    unittest.main()
