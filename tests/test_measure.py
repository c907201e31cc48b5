"""Known-answer tests of fg.measure and fg.post; run with python3 -m pytest or python3 -m unittest."""
import math
import os
import pathlib
import shutil
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from fg import measure  # noqa: E402
from fg.measure import MeasureError  # noqa: E402

TONE = 22.5e3


def clustered_time(t_end, seed):
    # steps from 0.05 to 0.6 us, denser on rising half-cycles so an unweighted fit would be biased
    rng = np.random.default_rng(seed)
    t = [0.0]
    while t[-1] < t_end:
        dense = math.sin(2 * math.pi * TONE * t[-1]) > 0
        t.append(t[-1] + rng.uniform(0.05e-6, 0.15e-6 if dense else 0.6e-6))
    return np.array(t)


def post(kind, *options, env=None):
    # One BLAS thread: starting numpy's thread pool costs more than these small fits.
    env = dict(os.environ if env is None else env, OPENBLAS_NUM_THREADS="1")
    run = subprocess.run([sys.executable, "-m", "fg.post", kind, *options], cwd=ROOT,
                         capture_output=True, text=True, env=env, timeout=60)
    figures = [line.split(" = ") for line in run.stdout.splitlines() if " = " in line]
    return run.returncode, [(name, float(value)) for name, value in figures]


def values(figures, name):
    return [value for figure, value in figures if figure == name]


# measurement functions

class SineFit(unittest.TestCase):
    def test_amplitude_phase_offset_on_uneven_steps(self):
        t = clustered_time(7.3 / TONE, seed=1)
        w = 2 * np.pi * TONE
        y = 0.5 + 2e-3 * np.cos(w * t - 1.2) + 4e-4 * np.cos(2 * w * t + 0.7)
        amplitude, phase, offset = measure.sine_fit(t, y, TONE, start=0.4 / TONE)
        self.assertAlmostEqual(amplitude / 2e-3, 1, delta=1e-4)
        self.assertAlmostEqual(phase, -1.2, delta=2e-4)
        self.assertAlmostEqual(offset, 0.5, delta=1e-7)
        self.assertAlmostEqual(measure.phasor(t, y, TONE, 0.4 / TONE), 2e-3 * np.exp(-1.2j), delta=5e-7)

    def test_independent_of_step_pattern(self):
        readings = []
        for seed in (2, 3):
            t = clustered_time(5.5 / TONE, seed)
            readings.append(measure.phasor(t, np.sin(2 * np.pi * TONE * t), TONE, start=0.0))
        self.assertAlmostEqual(readings[0] / readings[1], 1, delta=1e-7)
        self.assertAlmostEqual(readings[0], np.exp(-0.5j * np.pi), delta=1e-7)

    def test_refuses_bad_records(self):
        t = np.linspace(0, 3 / TONE, 301)
        y = np.sin(2 * np.pi * TONE * t)
        with self.assertRaises(MeasureError):
            measure.sine_fit(t, y, TONE, start=1.2 / TONE)
        with self.assertRaises(MeasureError):
            measure.sine_fit(t, np.where(t > 2 / TONE, np.nan, y), TONE, start=0.0)
        with self.assertRaises(MeasureError):
            measure.sine_fit(t[::-1], y[::-1], TONE, start=0.0)
        with self.assertRaises(MeasureError):
            measure.sine_fit(t, y, TONE, start=-1e-6)


class Arithmetic(unittest.TestCase):
    def test_gain_db(self):
        self.assertAlmostEqual(measure.gain_db(2.0, 1.0), 6.0206, places=4)
        self.assertAlmostEqual(measure.gain_db(1.0, 100.0), -40.0, places=9)
        with self.assertRaises(MeasureError):
            measure.gain_db(0.0, 1.0)

    def test_zero_crossing_both_slopes(self):
        x = np.linspace(0, 4, 9)
        self.assertAlmostEqual(measure.zero_crossing(x, 2 * x - 2.7), 1.35, places=12)
        self.assertAlmostEqual(measure.zero_crossing(x, 2.7 - 2 * x), 1.35, places=12)
        with self.assertRaises(MeasureError):
            measure.zero_crossing(x, x + 1)

    def test_zero_crossing_takes_the_first_in_either_order(self):
        x = np.linspace(0, 4, 9)
        y = (x - 1.0) * (x - 3.0)
        self.assertAlmostEqual(measure.zero_crossing(x, y), 1.0, places=12)
        self.assertAlmostEqual(measure.zero_crossing(x[::-1], y[::-1]), 3.0, places=12)

    def test_complex_difference(self):
        gain = 30 * np.exp(-0.3j)
        self.assertAlmostEqual(measure.complex_difference(gain / 2, -gain / 2), gain, places=12)
        self.assertAlmostEqual(measure.complex_difference(-gain / 2, gain / 2), -gain, places=12)


class NullAgreement(unittest.TestCase):
    # 53.7 mV shorted at a differential gain of 39.4 dB (93.33) is 0.5754 mV at the input
    gain_db = 39.4
    gain = 10 ** (39.4 / 20)

    def test_known_offset(self):
        offset, total, tolerance = measure.null_agreement(-53.7, self.gain_db, 0.5756)
        self.assertAlmostEqual(offset, -53.7 / self.gain, places=12)
        self.assertAlmostEqual(offset, -0.57541, delta=1e-5)
        self.assertAlmostEqual(total, 0.5756 - 53.7 / self.gain, places=12)
        self.assertAlmostEqual(tolerance, 0.01875 + 0.02 * 53.7 / self.gain, places=12)
        self.assertLessEqual(abs(total), tolerance)

    def test_a_factor_of_two_or_a_swapped_sign_is_outside(self):
        for null in (2 * 0.5754, 0.5754 / 2, -0.5754):
            with self.subTest(null=null):
                _, total, tolerance = measure.null_agreement(-53.7, self.gain_db, null)
                self.assertGreater(abs(total), tolerance)
        _, total, tolerance = measure.null_agreement(-53.7, self.gain_db - 6.02, 0.5754)
        self.assertGreater(abs(total), tolerance)

    def test_tolerance_grows_with_the_offset_either_way(self):
        self.assertAlmostEqual(measure.null_tolerance_mv(0), 0.01875, places=12)
        self.assertAlmostEqual(measure.null_tolerance_mv(-1), 0.03875, places=12)
        self.assertAlmostEqual(measure.null_tolerance_mv(1), 0.03875, places=12)

    def test_refuses_bad_readings(self):
        for offset, gain, null in ((math.nan, 39.4, 0.5), (-53.7, math.inf, 0.5), (-53.7, 0.0, 0.5),
                                   (-53.7, -3.0, 0.5), (-53.7, 39.4, math.nan)):
            with self.subTest(offset=offset, gain=gain, null=null), self.assertRaises(MeasureError):
                measure.null_agreement(offset, gain, null)


class PhaseMargin(unittest.TestCase):
    freq = np.logspace(1, 8, 141)

    def test_single_pole(self):
        gain, pole = 1000.0, 1e3
        pm_deg, unity_hz = measure.phase_margin(self.freq, gain / (1 + 1j * self.freq / pole))
        root = math.sqrt(gain**2 - 1)
        self.assertAlmostEqual(pm_deg, 180 - math.degrees(math.atan(root)), delta=0.01)
        self.assertAlmostEqual(unity_hz / (pole * root), 1, delta=1e-3)

    def test_first_crossing_in_either_order(self):
        freq = np.array([1.0, 10.0, 100.0, 1000.0])
        magnitude = np.array([10.0, 0.1, 10.0, 0.1])
        for first, second in ((-30.0, -150.0), (-150.0, -30.0)):
            phase = np.radians([0.0, first, second, second])
            pm_deg, unity_hz = measure.phase_margin(freq, magnitude * np.exp(1j * phase))
            self.assertAlmostEqual(pm_deg, 180 + first / 2, places=9)
            self.assertAlmostEqual(unity_hz, math.sqrt(10.0), places=9)

    def test_refuses_loops_without_a_crossing(self):
        single_pole = 1000 / (1 + 1j * self.freq / 1e3)
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.freq[:40], single_pole[:40])
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.freq, single_pole / 2000)
        with self.assertRaises(MeasureError):
            measure.phase_margin(self.freq, -single_pole)


def middlebrook_loop_gain(freq, bridge):
    # tian_loop.sp by nodal analysis: nodes a, b, m; ports a and b open at the break
    gm1, gm2, r1, r2, ri, c1, c2 = 0.2e-3, 0.4e-3, 10e3, 10e3, 10e3, 1e-9, 2e-9
    loop = []
    for s in 2j * np.pi * freq:
        y = np.array([[1 / r2 + s * c2, 0, -gm2],
                      [0, 1 / ri + s * bridge, -s * bridge],
                      [0, gm1 - s * bridge, 1 / r1 + s * c1 + s * bridge]])
        ports = y[:2, :2] - np.outer(y[:2, 2], y[2, :2]) / y[2, 2]
        (y11, y12), (y21, y22) = ports
        tv = (y12 + y22) / (y11 + y21)
        ti = (y11 + y12) / (y21 + y22)
        loop.append((tv * ti - 1) / (tv + ti + 2))
    return np.array(loop)


class TianLoop(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.run_dir = pathlib.Path(tempfile.mkdtemp(prefix="tian_"))
        run = subprocess.run(["ngspice", "-b", str(CASES / "tian_loop.sp")], cwd=cls.run_dir,
                             capture_output=True, text=True, timeout=60)
        if run.returncode:
            raise RuntimeError(f"ngspice failed:\n{run.stdout}\n{run.stderr}")

    @classmethod
    def tearDownClass(cls):
        shutil.rmtree(cls.run_dir)

    def loop_gain(self, case):
        data = measure.read_wrdata(self.run_dir / f"cmloop_{case}.txt")
        return data["frequency"], measure.tian_loop_gain(data["tian_v"], data["tian_i"])

    def test_loop_gain_matches_nodal_analysis(self):
        for case, bridge in (("two_pole", 0.0), ("bridged", 200e-12)):
            freq, loop = self.loop_gain(case)
            expected = middlebrook_loop_gain(freq, bridge)
            self.assertLess(np.max(np.abs(loop / expected - 1)), 1e-5, case)

    def test_phase_margin_of_known_loops(self):
        # T0 = 4 at a pole of 15.9 kHz: unity where |T| = 1, single pole 180 - atan(sqrt(15)),
        # two coincident poles 180 - 2 atan(sqrt(3)) = 60 degrees
        pole = 1 / (2 * math.pi * 10e3 * 1e-9)
        for case, poles, root in (("one_pole", 1, math.sqrt(15)), ("two_pole", 2, math.sqrt(3))):
            pm_deg, unity_hz = measure.phase_margin(*self.loop_gain(case))
            self.assertAlmostEqual(pm_deg, 180 - poles * math.degrees(math.atan(root)), delta=0.01)
            self.assertAlmostEqual(unity_hz / (pole * root), 1, delta=1e-3)

    def test_swapped_probe_sides_are_refused(self):
        data = measure.read_wrdata(self.run_dir / "cmloop_two_pole.txt")
        with self.assertRaises(MeasureError):
            measure.phase_margin(data["frequency"], measure.tian_loop_gain(data["tian_i"], data["tian_v"]))

    def test_post_cmloop_in_either_order(self):
        expected = {"one_pole": 104.4775, "two_pole": 60.0}
        for cases in (["one_pole", "two_pole"], ["two_pole", "one_pole"]):
            code, figures = post("cmloop", "--dir", str(self.run_dir), "--cases", ",".join(cases))
            self.assertEqual(code, 0)
            margins = values(figures, "pm_deg")
            self.assertEqual(len(margins), 2)
            for margin, case in zip(margins, cases):
                self.assertAlmostEqual(margin, expected[case], delta=0.01)
            self.assertEqual(len(values(figures, "unity_hz")), 2)

    def test_post_cmloop_failures_print_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            folder = pathlib.Path(folder)
            shutil.copy(self.run_dir / "cmloop_two_pole.txt", folder)
            lines = (self.run_dir / "cmloop_one_pole.txt").read_text().splitlines()
            (folder / "cmloop_short.txt").write_text("\n".join(lines[:100]) + "\n")
            lines[50] = lines[50].replace(lines[50].split()[3], "nan", 1)
            (folder / "cmloop_nan.txt").write_text("\n".join(lines) + "\n")
            for case in ("short", "nan", "missing"):
                code, figures = post("cmloop", "--dir", str(folder), "--cases", f"two_pole,{case}")
                self.assertNotEqual(code, 0, case)
                self.assertEqual(figures, [], case)


# post end to end on known files

def write_testpath(path, readings, normal, seed=3):
    """A testpath.txt as the bench writes it: idle rows, then the outp, outn and normal segments.

    readings: complex test_out / test_in of each channel; normal: complex outp and outn over emf.
    Segments are five whole cycles on clustered steps, and each has its own DC level.
    """
    period = 1 / TONE
    starts = [20e-6, 20e-6 + 6 * period, 20e-6 + 12 * period]
    time = clustered_time(starts[2] + 5.02 * period, seed)
    segment = np.zeros_like(time)
    for number, start in enumerate(starts, start=1):
        segment[(time >= start) & (time <= start + 5.02 * period)] = number
    tone = 1e-3 * np.exp(2j * np.pi * TONE * time)
    vin = 0.6 + tone.real
    emf = tone.real
    reading = np.where(segment == 1, readings[0], readings[1])
    vout = 0.5 + (reading * tone).real
    vp = 0.51 + (normal[0] * tone).real
    vn = 0.49 + (normal[1] * tone).real
    columns = [time, segment, vin, vout, emf, vp, vn]
    lines = ["time segment vin vout emf vp vn"]
    lines += [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


class PostFiles(unittest.TestCase):
    # measure_chain.txt: emf 42.5 uVrms, vout 60 times larger with an offset and a 2nd harmonic.
    # testpath.txt: H_outp = 25 at -0.4 rad, H_outn = 24.5 at 2.75 rad at the pad;
    # normal path gp = 25.5 at -0.41 rad, gn = 24.8 at 2.73 rad.
    outp = 25 * np.exp(-0.4j)
    outn = 24.5 * np.exp(2.75j)
    gp = 25.5 * np.exp(-0.41j)
    gn = 24.8 * np.exp(2.73j)

    def setUp(self):
        self.folder = pathlib.Path(tempfile.mkdtemp(prefix="measure_"))
        shutil.copy(CASES / "measure_chain.txt", self.folder / "chain.txt")
        write_testpath(self.folder / "testpath.txt", (self.outp, self.outn), (self.gp, self.gn))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def edit(self, name, change):
        path = self.folder / name
        lines = path.read_text().splitlines()
        path.write_text("\n".join(change(lines)) + "\n")

    def chain(self, *options):
        return post("chain", "--dir", str(self.folder), "--start", "20e-6", *options)

    def run_testpath(self):
        return post("testpath", "--dir", str(self.folder))

    def assertFails(self, result):
        code, figures = result
        self.assertNotEqual(code, 0)
        self.assertEqual(figures, [])

    def test_chain_gain(self):
        code, figures = self.chain()
        self.assertEqual(code, 0)
        self.assertEqual(len(figures), 1)
        self.assertAlmostEqual(values(figures, "gain_db")[0], 20 * math.log10(60), delta=1e-3)

    def test_chain_reads_the_folder_from_the_environment(self):
        env = dict(os.environ, SIGNOFF_DIR=str(self.folder))
        code, figures = post("chain", "--start", "20e-6", env=env)
        self.assertEqual((code, len(figures)), (0, 1))
        env.pop("SIGNOFF_DIR")
        self.assertFails(post("chain", "--start", "20e-6", env=env))

    def test_testpath_errors_in_channel_order(self):
        code, figures = self.run_testpath()
        self.assertEqual(code, 0)
        expected = [100 * (abs(self.outp) / abs(self.gp) - 1), 100 * (abs(self.outn) / abs(self.gn) - 1)]
        for value, answer in zip(values(figures, "error_pct"), expected, strict=True):
            self.assertAlmostEqual(value, answer, delta=5e-3)
        difference = 100 * (abs(self.outp - self.outn) / abs(self.gp - self.gn) - 1)
        self.assertAlmostEqual(values(figures, "diff_error_pct")[0], difference, delta=5e-3)
        self.assertAlmostEqual(values(figures, "reading_outn_db")[0], 20 * math.log10(24.5), delta=1e-3)
        self.assertAlmostEqual(values(figures, "reading_diff_db")[0], 20 * math.log10(abs(self.outp - self.outn)),
                               delta=1e-3)

    def test_testpath_channels_swapped(self):
        write_testpath(self.folder / "testpath.txt", (self.outn, self.outp), (self.gp, self.gn))
        code, figures = self.run_testpath()
        self.assertEqual(code, 0)
        expected = [100 * (abs(self.outn) / abs(self.gp) - 1), 100 * (abs(self.outp) / abs(self.gn) - 1)]
        for value, answer in zip(values(figures, "error_pct"), expected, strict=True):
            self.assertAlmostEqual(value, answer, delta=5e-3)
        self.assertAlmostEqual(values(figures, "reading_diff_db")[0], 20 * math.log10(abs(self.outn - self.outp)),
                               delta=1e-3)

    def test_missing_file(self):
        (self.folder / "testpath.txt").unlink()
        self.assertFails(self.run_testpath())

    def test_missing_segment(self):
        self.edit("testpath.txt", lambda lines: [line.replace(" 2.000000000000e+00 ", " 0.000000000000e+00 ")
                                                 for line in lines])
        self.assertFails(self.run_testpath())

    def test_broken_segment(self):
        def cut(lines):
            rows = [number for number, line in enumerate(lines) if line.split()[1:2] == ["1.000000000000e+00"]]
            middle = rows[len(rows) // 2]
            fields = lines[middle].split()
            fields[1] = "0.000000000000e+00"
            return lines[:middle] + [" ".join(fields)] + lines[middle + 1:]
        self.edit("testpath.txt", cut)
        self.assertFails(self.run_testpath())

    def test_missing_column(self):
        self.edit("chain.txt", lambda lines: [" ".join(line.split()[:2]) for line in lines])
        self.assertFails(self.chain())
        self.edit("testpath.txt", lambda lines: [" ".join(line.split()[:6]) for line in lines])
        self.assertFails(self.run_testpath())

    def test_garbled_line(self):
        self.edit("testpath.txt", lambda lines: lines[:200] + ["2.1e-04 1 0.5 garbled 0 0 0"] + lines[201:])
        self.assertFails(self.run_testpath())
        self.edit("chain.txt", lambda lines: lines[:300] + [lines[300].rsplit(maxsplit=1)[0]] + lines[301:])
        self.assertFails(self.chain())

    def test_nan(self):
        self.edit("chain.txt", lambda lines: lines[:300] + [lines[300].split()[0] + " nan 0.5"] + lines[301:])
        self.assertFails(self.chain())

    def test_too_little_data(self):
        self.assertFails(self.chain("--start", "150e-6"))


if __name__ == "__main__":
    unittest.main()
