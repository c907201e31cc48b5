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
        # vbn 40 + 2 + 0.5 (to outp) + 2.1 (to outn), vbp 15, outp 30 + 2 + 0.5, outn 31.5 + 2.1;
        # the other cell's 1 pF and the MIM are not counted
        sums = wireloads.totals(CASE.read_text(), "fg_core", NETS)
        expected = {"vbn": 44.6e-15, "vbp": 15e-15, "outp": 32.5e-15, "outn": 33.6e-15}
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
        self.assertIn("cwire_vbn vbn vss 44.600f", text)
        self.assertIn("cwire_outn outn vss 33.600f", text)

    def test_unreadable_input_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(wireloads.main([str(pathlib.Path(folder) / "none.spice"),
                                             str(pathlib.Path(folder) / "out.spice")]), 1)



class Coupling(unittest.TestCase):
    def test_pair_by_hand(self):
        # outp to vbn: C1 2f and C7 0.5f, written in both orders; outn to vbn: C6 2.1f
        text = CASE.read_text()
        for first, second in (("outp", "vbn"), ("vbn", "outp")):
            self.assertAlmostEqual(wireloads.coupling(text, "fg_core", first, second) / 2.5e-15, 1.0, places=9)
        self.assertAlmostEqual(wireloads.coupling(text, "fg_core", "outn", "vbn") / 2.1e-15, 1.0, places=9)

    def test_imbalance_in_both_orders(self):
        self.assertAlmostEqual(wireloads.imbalance(2.5e-15, 2.1e-15), 0.4 / 2.1, places=12)
        self.assertAlmostEqual(wireloads.imbalance(2.1e-15, 2.5e-15), 0.4 / 2.1, places=12)
        self.assertEqual(wireloads.imbalance(1e-15, 1e-15), 0.0)

    def test_missing_coupling_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.coupling(CASE.read_text(), "fg_core", "outp", "outn")

    def test_missing_cell_or_garbled_value_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.coupling(CASE.read_text(), "fg_amp", "outp", "vbn")
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.coupling(".subckt cell a b\nC1 a b 3x5f\n.ends\n", "cell", "a", "b")

    def test_imbalance_of_nothing_fails(self):
        with self.assertRaises(wireloads.WireLoadError):
            wireloads.imbalance(0.0, 1e-15)


class DrawnCore(unittest.TestCase):
    """The drawn core's outputs couple alike to vbn, the Miller capacitors' common plate, and carry
    the same total capacitance."""

    def test_outputs_couple_alike_to_vbn(self):
        extracted = ROOT / "build" / "extracted" / "fg_core.spice"
        self.assertTrue(extracted.is_file(), f"{extracted} is missing; make netlist extracts it")
        text = extracted.read_text()
        outp = wireloads.coupling(text, "fg_core", "outp", "vbn")
        outn = wireloads.coupling(text, "fg_core", "outn", "vbn")
        self.assertLessEqual(wireloads.imbalance(outp, outn), 0.01,
                             f"outp to vbn {outp * 1e15:.2f} fF, outn to vbn {outn * 1e15:.2f} fF")

    def test_outputs_carry_alike(self):
        extracted = ROOT / "build" / "extracted" / "fg_core.spice"
        self.assertTrue(extracted.is_file(), f"{extracted} is missing; make netlist extracts it")
        total = wireloads.totals(extracted.read_text(), "fg_core", ["outp", "outn"])
        self.assertLessEqual(wireloads.imbalance(total["outp"], total["outn"]), 0.01,
                             f"outp {total['outp'] * 1e15:.1f} fF, outn {total['outn'] * 1e15:.1f} fF")

if __name__ == "__main__":
    unittest.main()
