"""Tests of fg.runs and of the corner table of tools/sim.py."""
import pathlib
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import sim  # noqa: E402
import sweep  # noqa: E402
from fg import runs  # noqa: E402

# mismatch sample of the known-answer test mode case: its input offset is -0.51 mV at tt, every leaf extracted
OFFSET_SEED = 270
# Listed miss: seed 161 was this case's sample while only fg_core was extracted; with every leaf
# extracted, its mismatch draws changed and its shorted offset is 0.19 mV, under the 0.5 mV that
# the case needs. It stays in as an expected failure.
MISSED_OFFSET_SEED = 161


class Values(unittest.TestCase):
    def test_every_value_in_order(self):
        text = "pm_deg = 80.5\nunity_hz = 1e5\npm_deg = 77.25\n"
        self.assertEqual(runs.every_value(text, ["pm_deg"]), {"pm_deg": [80.5, 77.25]})

    def test_missing_figure_fails(self):
        with self.assertRaises(ValueError):
            runs.every_value("pm_deg = 80\n", ["pm_deg", "unity_hz"])

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            runs.every_value("pm_deg = 8O.5\n", ["pm_deg"])

    def test_worst_in_either_order(self):
        for values in ([36.9, 39.2], [39.2, 36.9]):
            self.assertEqual(runs.worst(values, "low"), 36.9)
            self.assertEqual(runs.worst(values, "high"), 39.2)
        for values in ([-0.46, 0.2], [0.2, -0.46]):
            self.assertEqual(runs.worst(values, "zero"), -0.46)
        for values in ([0.46, -0.2], [-0.2, 0.46]):
            self.assertEqual(runs.worst(values, "zero"), 0.46)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(ValueError):
            runs.worst([], "low")


class SweepTable(unittest.TestCase):
    def test_rows_take_each_points_worst(self):
        benches = {"ac": ("ac.sp", None, {"gain_db": "low"}), "cmloop": ("cmloop.sp", None, {"pm_deg": "low"})}
        points = [("ss", 1.98, -40, None), ("ff", 1.62, 85, "high")]
        results = [{"gain_db": [39.1]}, {"pm_deg": [81.0, 78.5, 79.0]},
                   {"gain_db": [36.9]}, {"pm_deg": [77.0, 82.0]}]
        rows = sweep.table(points, benches, results)
        self.assertEqual(rows[0], (points[0], {"gain_db": 39.1, "pm_deg": 78.5}))
        self.assertEqual(rows[1], (points[1], {"gain_db": 36.9, "pm_deg": 77.0}))

    def test_a_missing_figure_fails(self):
        benches = {"ac": ("ac.sp", None, {"gain_db": "low"})}
        with self.assertRaises(KeyError):
            sweep.table([("tt", None, None, None)], benches, [{"vn_nv": [5.0]}])

    def test_signoff_benches_keep_their_post_options(self):
        self.assertEqual(sweep.signoff_bench("cmloop"), ("benches/cmloop.sp", ["cmloop"]))
        self.assertEqual(sweep.signoff_bench("ac"), ("benches/ac.sp", None))
        deck, post = sweep.signoff_bench("testpath")
        self.assertEqual(post, ["testpath"])
        with self.assertRaises(KeyError):
            sweep.signoff_bench("nobench")

    def test_labels_are_make_lines(self):
        self.assertEqual(sweep.label("ff", 1.98, 85, "high"), "make sim CORNER=ff VDD=1.98 TEMP=85 RES=high CAP=high")
        self.assertEqual(sweep.label("ss", 1.98, -40, None), "make sim CORNER=ss VDD=1.98 TEMP=-40")


class Corners(unittest.TestCase):
    def test_named_corner(self):
        entry = sim.corner("ss_cold")
        self.assertEqual((entry["process"], entry["vdd"], entry["temp"], entry["res"]), ("ss", 1.62, -40, "high"))

    def test_process_names_take_the_locked_passives(self):
        expected = {"tt": "typ", "ss": "high", "ff": "low"}
        for process, passives in expected.items():
            entry = sim.corner(process)
            self.assertEqual((entry["process"], entry["res"], entry["cap"]), (process, passives, passives))
            self.assertEqual((entry["vdd"], entry["temp"]), (1.8, 27))

    def test_unknown_name_fails(self):
        with self.assertRaises(sim.CornerError):
            sim.corner("nokit")

    def test_swap_of_a_missing_include_fails(self):
        lines = [".include build/netlist/fg_core.spice", "x1 a b c"]
        self.assertEqual(sim.swap_includes(lines, {"build/netlist/fg_core.spice": "other.spice"})[0],
                         ".include other.spice")
        with self.assertRaises(sim.CornerError):
            sim.swap_includes(lines, {"build/netlist/fg_amp.spice": "other.spice"})


class MakeTargets(unittest.TestCase):
    """The make targets as the specification types them."""

    def make(self, *arguments, timeout=600):
        run = subprocess.run(["make", "--no-print-directory", *arguments], cwd=ROOT,
                             capture_output=True, text=True, timeout=timeout)
        self.assertEqual(run.returncode, 0, run.stdout + run.stderr)
        return run.stdout

    def test_sim_at_a_process_corner(self):
        out = runs.figures(self.make("sim", "CORNER=ss", "VDD=1.62", "TEMP=-40"),
                           ["gain_db", "vcm_error_mv", "vn_nv", "m5_headroom_mv"])
        self.assertGreater(out["gain_db"], 34)
        self.assertLess(out["vn_nv"], 7)
        self.assertGreater(out["m5_headroom_mv"], 50)

    def test_mc_at_low_supply(self):
        out = self.make("mc", "VDD=1.62")
        self.assertIn("40 of 40 samples pass at ss_cold, 1.62 V", out)

    def test_model_nemi_and_yield(self):
        out = self.make("model")
        nemi = re.search(r"^NEMI over 19.5 to 25.5 kHz at 0.85 Vrms/T: (\S+) uT$", out, re.MULTILINE)
        self.assertIsNotNone(nemi, out)
        self.assertTrue(0.3 < float(nemi.group(1)) < 1.0, out)
        self.assertRegex(out, r"\d+ of 40 samples pass")
        self.assertRegex(out, r"estimated failing fraction \S+, yield")
        self.assertRegex(out, r"input range: servo off model \S+ mV .*transistors \S+ mV; "
                              r"servo on model \S+ mV, transistors \S+ mV")

    def test_tail_headroom_at_every_corner(self):
        # 1.62 - 0.6 - Vsg1 must leave Vdsat5 + 50 mV at every corner.
        rows = [line.split(" | ") for line in self.make("devices").splitlines()]
        column = rows[0].index("m5_headroom_mv")
        self.assertEqual(len(rows) - 1, 5)
        for row in rows[1:]:
            self.assertGreater(float(row[column]), 50, row[0])

    def test_layout_ext_sim(self):
        out = self.make("layout", "ext-sim")
        rows = {line.split()[0]: line.split()[1:] for line in out.splitlines() if line.split()}
        for name in ("gain_db", "vn_nv"):
            schematic, extracted = map(float, rows[name])
            self.assertGreater(extracted, 0, name)
            self.assertLess(abs(extracted / schematic - 1), 0.05, name)

    def check_testmode(self, seed):
        # One mismatch sample with a clear offset, so the shorted offset over the gain must
        # meet the null read at test_out. A hung co-simulation must fail here, not stall CI.
        out = self.make("testmode", f"SEED={seed}", timeout=300)
        readings = [line.split() for line in out.splitlines() if line.startswith(("outp ", "outn "))]
        self.assertEqual([row[:2] for row in readings], [["outp", "1010_1001"], ["outn", "1010_1010"]])
        for row in readings:
            reading, normal, error = float(row[2]), float(row[4]), float(row[6])
            self.assertGreater(reading, 30, row)
            self.assertLess(abs(reading - normal), 0.2, row)
            self.assertLess(abs(error), 2, row)

        number = r"(-?\d+\.\d+)"
        output = re.search(rf"output offset {number} mV", out)
        offset = re.search(rf"input-referred shorted offset: {number} mV over .* gain of {number} dB", out)
        null = re.search(rf"drive mode null: test_in at {number} mV", out)
        total = re.search(rf"null plus input-referred offset: {number} mV, within the tolerance of {number} mV", out)
        self.assertTrue(output and offset and null and total, out)
        self.assertGreaterEqual(abs(float(offset.group(1))), 0.5, f"seed {seed} lost its offset\n{out}")
        self.assertAlmostEqual(float(offset.group(1)), float(output.group(1)) / 10 ** (float(offset.group(2)) / 20),
                               delta=2e-4)
        self.assertAlmostEqual(float(null.group(1)), -float(offset.group(1)), delta=float(total.group(2)))

    def test_testmode_through_the_controller(self):
        self.check_testmode(OFFSET_SEED)

    @unittest.expectedFailure
    def test_testmode_listed_miss_seed_161(self):
        self.check_testmode(MISSED_OFFSET_SEED)


class RootFiles(unittest.TestCase):
    """$ROOT in a deck, as tools/sim.py places it."""

    def test_sim_args_are_linked_in_lower_case(self):
        with tempfile.TemporaryDirectory() as folder:
            run = pathlib.Path(folder)
            lines = ['.model ctl d_cosim simulation="ivlng" sim_args=["$ROOT/build/fg_testctl.vvp"]',
                     ".include $ROOT/benches/bridge.spice"]
            out = sim.place_root_files(lines, run)
            self.assertEqual(out[0], '.model ctl d_cosim simulation="ivlng" sim_args=["fg_testctl.vvp"]')
            self.assertEqual(out[1], f".include {ROOT}/benches/bridge.spice")
            self.assertEqual((run / "fg_testctl.vvp").resolve(), ROOT / "build" / "fg_testctl.vvp")

    def test_a_missing_sim_args_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(sim.CornerError):
                sim.place_root_files(['.model ctl d_cosim sim_args=["$ROOT/build/nothing.vvp"]'],
                                     pathlib.Path(folder))


if __name__ == "__main__":
    unittest.main()
