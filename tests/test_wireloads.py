"""Known-answer tests of tools/wireloads.py."""
import pathlib
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "wireloads_extracted.spice"
sys.path.insert(0, str(ROOT / "tools"))
import wireloads  # noqa: E402

NETS = ["vbn", "vbp", "outp", "outn"]


class Totals(unittest.TestCase):
    def test_sums_by_hand(self):
        # vbn 40 + 2 (coupling to outp), vbp 15, outp 30 + 2, outn 31.5; the other cell's 1 pF and the MIM are not counted
        sums = wireloads.totals(CASE.read_text(), "fg_core", NETS)
        expected = {"vbn": 42e-15, "vbp": 15e-15, "outp": 32e-15, "outn": 31.5e-15}
        for net, value in expected.items():
            self.assertAlmostEqual(sums[net] / value, 1.0, places=9, msg=net)

    def test_coupling_counts_on_both_nets_in_either_order(self):
        for line in ("C1 a b 3f", "C1 b a 3f"):
            text = f".subckt cell a b vss\n{line}\nC2 a vss 1f\nC3 b vss 1f\n.ends\n"
            self.assertEqual(wireloads.totals(text, "cell", ["a", "b"]), {"a": 4e-15, "b": 4e-15})

    def test_suffixes(self):
        for text, value in (("1.5f", 1.5e-15), ("2p", 2e-12), ("3fF", 3e-15), ("4e-15", 4e-15), ("1meg", 1e6)):
            self.assertAlmostEqual(wireloads.spice_number(text) / value, 1.0, places=12, msg=text)

    def test_missing_net_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.totals(CASE.read_text(), "fg_core", NETS + ["vcm_sense"])

    def test_missing_cell_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.totals(CASE.read_text(), "fg_amp", NETS)

    def test_garbled_value_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.totals(".subckt cell a vss\nC1 a vss 3x5f\n.ends\n", "cell", ["a"])

    def test_short_line_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.totals(".subckt cell a vss\nC1 a vss\n.ends\n", "cell", ["a"])

    def test_output_subcircuit(self):
        with tempfile.TemporaryDirectory() as folder:
            out = pathlib.Path(folder) / "wires.spice"
            self.assertEqual(wireloads.main([str(CASE), str(out)]), 0)
            text = out.read_text()
        self.assertIn(".subckt fg_core_wires vss vbn vbp outp outn", text)
        self.assertIn("cwire_vbn vbn vss 42.000f", text)
        self.assertIn("cwire_outn outn vss 31.500f", text)

    def test_unreadable_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(wireloads.main([str(pathlib.Path(folder) / "none.spice"),
                                             str(pathlib.Path(folder) / "out.spice")]), 1)


if __name__ == "__main__":
    unittest.main()
