"""Tests of the model's equations, fits, device finder, ngspice readers and yield."""
import math
import os
import pathlib
import subprocess
import sys
import tempfile
import unittest

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from fg import blocks, model  # noqa: E402
from fg.blocks import BlockError  # noqa: E402
from fg.model import Flicker, ModelError  # noqa: E402

CASES = ROOT / "tests" / "cases"

# A three-point noise sweep in ngspice's ASCII rawfile layout, typed in: one pair device
# whose output noise equals the total, so its input-referred density is (total / gain)^2.
SWEEP_RAW = """\
Title: model block runs: operating point and noise of the chain
Plotname: Noise Spectral Density Curves
Flags: real
No. Variables: 5
No. Points: 3
Variables:
	0	frequency	frequency grid=3
	1	inoise_spectrum	voltage-density
	2	onoise_spectrum	voltage-density
	3	onoise.m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt	voltage-density
	4	onoise.m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt.1overf	voltage-density
Values:
 0	1.000000000000000e+02
	4.000000000000000e-09
	4.000000000000000e-07
	4.000000000000000e-07
	3.000000000000000e-07
 1	1.000000000000000e+03
	3.000000000000000e-09
	3.000000000000000e-07
	3.000000000000000e-07
	1.000000000000000e-07
 2	1.000000000000000e+04
	2.500000000000000e-09
	2.500000000000000e-07
	2.500000000000000e-07
	3.000000000000000e-08
"""


def example(**changes):
    """A hand-worked operating point at 300 K."""
    values = dict(temperature=300.0, gm1=2e-3, gm3=1e-3, rds1=50e3, rds3=200e3, rs=500e3, ron=(50.0, 50.0),
                  gamma_pair=0.75, gamma_load=2.0, gamma_switch=1.0, flicker_pair=Flicker(1e-22, 1.0),
                  flicker_load=Flicker(4e-22, 1.0), rest_floor=1e-20, flicker_rest=Flicker(0.0, 1.0),
                  bridge_resistance=2000.0)
    values.update(changes)
    return model.Parameters(**values)


class Equations(unittest.TestCase):
    def test_gain_by_hand(self):
        # 1 / (20 + 5 + 2 uS) = 37.04 kOhm, times 2 mS
        self.assertAlmostEqual(abs(model.gain(2e-3, 50e3, 200e3, 500e3)), 74.074, places=3)

    def test_pad_pole_on_half_the_output_resistance(self):
        # 2 pi 22.5 kHz x 10 pF x 18.52 kOhm = 0.02618, so the gain falls by 0.034 %
        normal = abs(model.gain(2e-3, 50e3, 200e3, 500e3))
        padded = abs(model.gain(2e-3, 50e3, 200e3, 500e3, 22.5e3, 10e-12))
        self.assertAlmostEqual(padded, 74.049, places=3)
        self.assertLess(padded, normal)

    def test_input_noise_by_hand(self):
        # pair 1.2426e-17, loads 1.6568e-17, switches 1.657e-18, rest 1e-20,
        # flicker 2.222e-21 and 8.889e-21 V^2/Hz at 22.5 kHz: 5.538 nV/rtHz
        self.assertAlmostEqual(model.input_noise(example(), 22.5e3) * 1e9, 5.538, places=3)

    def test_switch_term_follows_on_resistance(self):
        low = model.noise_terms(example(ron=(50.0, 50.0)))["switches"][0]
        high = model.noise_terms(example(ron=(500.0, 500.0)))["switches"][0]
        self.assertAlmostEqual(high / low, 10.0)
        self.assertAlmostEqual(low, 1.6568e-18, delta=1e-22)

    def test_error_sign_in_both_orders(self):
        self.assertAlmostEqual(model.percent_error(5.5e-9, 5.0e-9), 10.0)
        self.assertAlmostEqual(model.percent_error(5.0e-9, 5.5e-9), -9.0909, places=4)

    def test_bridge_noise_of_two_kilohm(self):
        self.assertAlmostEqual(model.bridge_noise(example()) * 1e9, 5.756, places=3)

    def test_offset_by_hand(self):
        # pair 0.1 mV a side, loads 0.2 mV scaled by 0.5: sqrt(2 x 0.01 + 2 x 0.01) = 0.2 mV
        self.assertAlmostEqual(model.offset_sigma(0.1e-3, 0.2e-3, 2e-3, 1e-3) * 1e3, 0.2, places=6)
        self.assertAlmostEqual(model.pelgrom(10e-3, 2800, 2) * 1e3, 0.1336, places=4)


# A steer stage typed in: the pair gated by vi and vm under one tail through a resistor a
# side, a pfet with its drain on vi that is no tail, and the real fg_servo's ports.
SERVO_CELL = """\
.subckt fg_servo vdda vss outp outn inp inn vbp en servo_en sel_bridge
XMT tf vbp vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=800 nf=40
XRFA tf sfa vss sky130_fd_pr__res_high_po W=1 L=11
XRFB tf sfb vss sky130_fd_pr__res_high_po W=1 L=11
XMFA inp vi sfa vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16
XMFB inn vm sfb vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16
XMZA vi ya vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=2 nf=1
XCI1 vi vm sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
.ends
"""

# What the servo run echoes, typed in: Gm / C = 2 pi 5 kHz x 0.2 / 100 = 62.83 /s,
# Gf = 20 uA / 0.2 V = 100 uA/V, differential noise 4 pA/rtHz = 2.828 pA/rtHz a side.
SERVO_LOG = """\
servo_a0 = 90
servo_vout = 100
servo_vc = 0.2
servo_steer = 2e-05
servo_gain_p = 3e-06
servo_gain_n = 3e-06
servo_gain_d = 6e-06
servo_noise_p = 1.2e-11
servo_noise_n = 1.6e-11
servo_noise_d = 4e-12
servo_noise_gain_p = 3.01e-06
servo_noise_gain_n = 2.99e-06
servo_noise_gain_d = 6e-06
"""


class ServoEquations(unittest.TestCase):
    def test_corner_by_hand(self):
        # 100 x 2 kOhm x 50 uA/V x 100 /s = 1000 /s, over 2 pi
        self.assertAlmostEqual(model.servo_corner(100, 2000, 50e-6, 100), 159.155, places=3)

    def test_highpass_leads_and_falls_to_zero(self):
        at_corner = model.highpass(200.0, 200.0)
        self.assertAlmostEqual(at_corner.real, 0.5)
        self.assertAlmostEqual(at_corner.imag, 0.5)
        self.assertAlmostEqual(abs(model.highpass(2000.0, 200.0)), 0.995037, places=6)
        self.assertAlmostEqual(abs(model.highpass(0.0, 200.0)), 0.0)

    def test_noise_of_two_uncorrelated_sides(self):
        # sqrt(2) x 2.5 pA/rtHz x 1 kOhm
        self.assertAlmostEqual(model.servo_noise(2.5e-12, 1000) * 1e9, 3.5355, places=4)

    def test_input_range_off(self):
        self.assertAlmostEqual(model.input_range(0.4, 100) * 1e3, 4.0)

    def test_input_range_on(self):
        # 60 uA steered whole: 30 uA a side into 1 kOhm, 60 mV differential, plus 2 mV
        self.assertAlmostEqual(model.servo_range(60e-6, 1000, 2e-3) * 1e3, 62.0)


class ServoRuns(unittest.TestCase):
    def cell(self, text=SERVO_CELL):
        return blocks.subcircuits(text)["fg_servo"]

    def test_tail_by_topology(self):
        self.assertEqual([device.name for device in model.steer_tail(self.cell()[1])], ["xmt"])

    def test_tail_of_a_drawn_cell_is_every_finger(self):
        # an extraction lists each finger, and its drain and source in either order
        text = SERVO_CELL.replace("XMT tf vbp vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=800 nf=40",
                                  "X1 tf vbp vdda vdda sky130_fd_pr__pfet_01v8 L=4 W=20\n"
                                  "X2 vdda vbp tf vdda sky130_fd_pr__pfet_01v8 L=4 W=20")
        text = text.replace("XMFB inn vm sfb vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=160 nf=16",
                            "X3 inn vm sfb vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=10\n"
                            "X4 sfb vm inn vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=10\n"
                            "X5 sfb sfb sfb vdda sky130_fd_pr__pfet_01v8_lvt L=2 W=10")
        self.assertEqual([device.name for device in model.steer_tail(self.cell(text)[1])], ["x1", "x2"])

    def test_no_pair_or_tail_fails(self):
        for text in (SERVO_CELL.replace("inn vm sfb", "inn vq sfb"), SERVO_CELL.replace("XMT tf", "XMT tq")):
            with self.subTest(text=text), self.assertRaises(ModelError):
                model.steer_tail(self.cell(text)[1])

    def test_probed_top(self):
        top = model.probed_top(blocks.TOP.read_text(), self.cell()[0])
        servo = [line.split() for line in top.splitlines() if line.split()[-1] == "fg_servo"]
        self.assertEqual(servo[0][5:7], ["inp_steer_p", "inn_steer_n"])
        # current from the servo's port into the input net reads positive
        self.assertIn("vsteer_p inp_steer_p inp 0", top)
        self.assertIn("hsteer_n steer_n 0 vsteer_n 1", top)
        self.assertEqual(sum(line.startswith("xinswitch") and "inp inn" in line for line in top.splitlines()), 1)

    def test_top_without_one_servo_fails(self):
        text = blocks.TOP.read_text()
        line = next(line for line in text.splitlines() if line.endswith("fg_servo"))
        for changed in (text.replace(line, ""), text.replace(line, line + "\n" + line.replace("xservo", "xtwo"))):
            with self.assertRaises(ModelError):
                model.probed_top(changed, self.cell()[0])

    def test_echoed_values(self):
        self.assertEqual(model.servo_values(SERVO_LOG)["servo_vc"], 0.2)
        for log in (SERVO_LOG.replace("servo_vc = 0.2\n", ""), SERVO_LOG.replace("= 0.2", "= 0.2x"),
                    SERVO_LOG.replace("= 0.2", "= nan"), SERVO_LOG.replace("= 0.2", "= ")):
            with self.subTest(log=log), self.assertRaises(ModelError):
                model.servo_values(log)

    def values(self, chain, vds=(0.5, -0.45), vdsat=0.3):
        """Loads at vds 0.5 V on outp and -0.45 V (drain named at the output's far end) on outn."""
        values = {"@m.xfg.xservo.xmt.msky130_fd_pr__pfet_01v8[id]": -60e-6}
        for (output, members), drain in zip(chain.loads.items(), vds):
            for device in members:
                element = blocks.mosfet(chain.path(chain.core, device), device)
                values[f"@{element}[vds]"] = drain
                values[f"@{element}[vdsat]"] = vdsat
        return values

    def test_fit_by_hand(self):
        chain = blocks.find_chain((CASES / "model_chain.spice").read_text(), blocks.TOP.read_text())
        servo = model.servo_fit(self.values(chain), model.servo_values(SERVO_LOG), chain,
                                ["@m.xfg.xservo.xmt.msky130_fd_pr__pfet_01v8[id]"])
        self.assertAlmostEqual(servo.gm_over_c, 62.832, places=3)
        self.assertAlmostEqual(servo.gf * 1e6, 100.0)
        self.assertAlmostEqual(servo.tail * 1e6, 60.0)
        self.assertAlmostEqual(servo.steer_noise * 1e12, 2.8284, places=4)
        self.assertAlmostEqual(servo.side_noise * 1e12, 14.142, places=3)
        # 2 x (0.45 - 0.3)
        self.assertAlmostEqual(servo.swing, 0.3)

    def test_fit_refuses_a_noise_gain_off_the_ac_gain(self):
        chain = blocks.find_chain((CASES / "model_chain.spice").read_text(), blocks.TOP.read_text())
        log = SERVO_LOG.replace("servo_noise_gain_d = 6e-06", "servo_noise_gain_d = 6.1e-06")
        with self.assertRaises(ModelError):
            model.servo_fit(self.values(chain), model.servo_values(log), chain,
                            ["@m.xfg.xservo.xmt.msky130_fd_pr__pfet_01v8[id]"])

    def test_fit_refuses_no_headroom(self):
        chain = blocks.find_chain((CASES / "model_chain.spice").read_text(), blocks.TOP.read_text())
        with self.assertRaises(ModelError):
            model.servo_fit(self.values(chain, vds=(0.5, 0.2)), model.servo_values(SERVO_LOG), chain,
                            ["@m.xfg.xservo.xmt.msky130_fd_pr__pfet_01v8[id]"])

    def test_deck_starts_each_noise_run_afresh(self):
        deck = model.servo_deck("header.spice", ["cells.spice"], "top.spice", "xservo", ["@q[gm]"], ["@t[id]"])
        self.assertIn(".options sparse", deck)
        self.assertIn("set num_threads=1", deck)
        runs = deck.split("\nnoise ")
        self.assertEqual(len(runs), 4)
        for before in runs[:-1]:
            tail = before.rsplit("optran", 1)[1]
            self.assertIn("\nop\nac lin 1 22500 22500", tail)
        self.assertIn("noise v(xfg.steer_p,xfg.steer_n) vemf", deck)

    def test_failed_run_raises(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = pathlib.Path(folder) / "servo.spice"
            cell.write_text(SERVO_CELL)
            with self.assertRaises(ModelError):
                model.servo_model(CASES / "no_such_header.spice", [CASES / "model_chain.spice", cell], folder)

    def test_report_lines(self):
        servo = model.Servo(a0=100, gm_over_c=100, gf=50e-6, tail=60e-6, steer_noise=2.5e-12,
                            side_noise=1e-11, swing=0.4)
        text = model.describe_servo(servo, 2000, {"corner": 150.0, "share": 3.4e-9, "range_off": 2e-3,
                                                  "range_on": 55e-3})
        self.assertIn("high-pass corner: model 159.2 Hz, transistors 150.0 Hz", text)
        self.assertIn("model 3.536 nV/rtHz, transistors 3.400 nV/rtHz", text)
        self.assertIn("input range: servo off model 4.00 mV", text)
        self.assertIn("servo on model 64.0 mV, transistors 55.0 mV", text)


class LoadFinder(unittest.TestCase):
    """The loads share the outputs with the power-down clamps; the widest gate net is the loads'."""

    def device(self, name, drain, gate, width):
        return blocks.Device(name, (drain, gate, "vss", "vss"), "sky130_fd_pr__nfet_01v8", (("w", str(width)),))

    def test_clamps_are_not_loads_in_either_order(self):
        loads = [self.device("m3", "outn", "vbn", 224), self.device("m4", "outp", "vbn", 224)]
        clamps = [self.device("mcn", "outn", "enb", 1), self.device("mcp", "outp", "enb", 1)]
        for devices in (loads + clamps, clamps + loads):
            found = blocks.loads(devices)
            self.assertEqual([d.name for d in found["outn"]], ["m3"])
            self.assertEqual([d.name for d in found["outp"]], ["m4"])

    def test_width_not_count_picks_the_loads(self):
        # eight fingers of the loads against sixteen narrow clamp fingers
        loads = [self.device(f"l{i}", "outp" if i % 2 else "outn", "vbn", 28) for i in range(8)]
        clamps = [self.device(f"c{i}", "outp" if i % 2 else "outn", "enb", 0.5) for i in range(16)]
        found = blocks.loads(clamps + loads)
        self.assertEqual(len(found["outp"]) + len(found["outn"]), 8)

    def test_no_loads(self):
        self.assertEqual(blocks.loads([]), {"outp": [], "outn": []})


class Band(unittest.TestCase):
    def test_flat_density(self):
        # 10 nV/rtHz over 6 kHz is 774.6 nV rms
        power = model.band_power(1e-16, [], 19.5e3, 25.5e3)
        self.assertAlmostEqual(math.sqrt(power) * 1e9, 774.6, places=1)

    def test_one_over_f_is_logarithmic(self):
        self.assertAlmostEqual(Flicker(1e-12, 1.0).band(19.5e3, 25.5e3), 2.6826e-13, delta=1e-17)

    def test_other_exponent_against_a_sum(self):
        law = Flicker(1.0, 0.5)
        frequency = np.linspace(19.5e3, 25.5e3, 200001)
        numeric = np.sum(law.at(frequency[:-1]) + law.at(frequency[1:])) / 2 * (frequency[1] - frequency[0])
        self.assertAlmostEqual(law.band(19.5e3, 25.5e3), 40.0896, places=3)
        self.assertAlmostEqual(law.band(19.5e3, 25.5e3), numeric, places=4)

    def test_nemi_of_the_example(self):
        # bridge 3.3136e-17 plus amplifier 3.0660e-17 V^2/Hz over 6 kHz, over 0.85 V/T
        self.assertAlmostEqual(model.nemi(example()) * 1e6, 0.7279, places=4)

    def test_nemi_of_the_bridge_alone(self):
        quiet = example(gamma_pair=0.0, gamma_load=0.0, gamma_switch=0.0, flicker_pair=Flicker(0.0, 1.0),
                        flicker_load=Flicker(0.0, 1.0), rest_floor=0.0)
        self.assertAlmostEqual(model.nemi(quiet) * 1e6, 0.5246, places=4)


class Fits(unittest.TestCase):
    frequency = np.logspace(2, 5.3, 34)

    def test_flicker_law_recovered(self):
        law = model.flicker_fit(self.frequency, 3e-13 / self.frequency ** 0.88)
        self.assertAlmostEqual(law.coefficient / 3e-13, 1.0, places=9)
        self.assertAlmostEqual(law.exponent, 0.88, places=9)

    def test_no_flicker(self):
        self.assertEqual(model.flicker_fit(self.frequency, np.zeros(34)).coefficient, 0.0)

    def test_partial_or_bad_flicker_fails(self):
        density = 1e-15 / self.frequency
        density[3] = 0
        with self.assertRaises(ModelError):
            model.flicker_fit(self.frequency, density)
        density[3] = np.nan
        with self.assertRaises(ModelError):
            model.flicker_fit(self.frequency, density)

    def test_floor(self):
        self.assertAlmostEqual(model.white_floor(np.full(34, 2.5e-17)), 2.5e-17)
        with self.assertRaises(ModelError):
            model.white_floor(np.full(2, 2.5e-17))


class Sweep(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.raw = pathlib.Path(self.folder.name) / "sweep.raw"
        self.raw.write_text(SWEEP_RAW)

    def tearDown(self):
        self.folder.cleanup()

    def test_read_raw(self):
        data = blocks.read_raw(self.raw)
        self.assertEqual(list(data["frequency"]), [100.0, 1000.0, 10000.0])
        self.assertAlmostEqual(data["inoise_spectrum"][1], 3e-9)

    def test_truncated_raw_fails(self):
        text = SWEEP_RAW
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sweep.raw"
            for cut in (len(text) - 30, text.index("Values:") + 3, text.index("Variables:")):
                path.write_text(text[:cut])
                with self.subTest(cut=cut), self.assertRaises(BlockError):
                    blocks.read_raw(path)

    def test_garbled_number_fails(self):
        text = SWEEP_RAW.replace("3.000000000000000e-09", "3.0000000000000x0e-09")
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "sweep.raw"
            path.write_text(text)
            with self.assertRaises(BlockError):
                blocks.read_raw(path)

    def test_missing_raw_fails(self):
        with self.assertRaises(BlockError):
            blocks.read_raw(CASES / "no_such.raw")

    def test_group_densities_refer_to_the_input(self):
        data = blocks.read_raw(self.raw)
        densities = model.group_densities(data, {"pair": ["xfg.xcore.x1"]})
        total, flicker = densities["pair"]
        self.assertAlmostEqual(total[0], 16e-18)
        self.assertAlmostEqual(flicker[0], 9e-18)
        self.assertAlmostEqual(densities["rest"][0][2], 0.0)

    def test_missing_group_fails(self):
        data = blocks.read_raw(self.raw)
        with self.assertRaises(ModelError):
            model.group_densities(data, {"pair": ["xfg.xcore.x1"], "loads": ["xfg.xcore.x7"]})

    def test_devices_that_miss_the_total_fail(self):
        data = blocks.read_raw(self.raw)
        data["onoise_spectrum"] = data["onoise_spectrum"] * 1.1
        with self.assertRaises(ModelError):
            model.group_densities(data, {"pair": ["xfg.xcore.x1"]})

    def test_vector_names(self):
        self.assertEqual(model.element("onoise.m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt"), ("xfg.xcore.x1", None))
        self.assertEqual(model.element("onoise.m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt.1overf"),
                         ("xfg.xcore.x1", "1overf"))
        self.assertEqual(model.element("onoise_r.xbridge.rtop_p_thermal"), ("xbridge.rtop_p", "thermal"))
        self.assertEqual(model.element("onoise_rref"), ("ref", None))
        self.assertIsNone(model.element("onoise_spectrum"))


class Printed(unittest.TestCase):
    queries = ["@m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[gm]", "reference_inoise"]

    def test_values(self):
        text = "@m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[gm] = 2.499513e-05\nreference_inoise = 5.01e-09\n"
        values = blocks.printed_values(text, self.queries)
        self.assertEqual(values[self.queries[0]], 2.499513e-05)

    def test_missing_value_fails(self):
        with self.assertRaises(BlockError):
            blocks.printed_values("@m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[gm] = 2.5e-05\n", self.queries)

    def test_garbled_value_fails(self):
        text = "@m.xfg.xcore.x1.msky130_fd_pr__pfet_01v8_lvt[gm] = 2.4.9e-05\nreference_inoise = 5e-09\n"
        with self.assertRaises(BlockError):
            blocks.printed_values(text, self.queries)


class Devices(unittest.TestCase):
    def chain(self, text=None):
        return blocks.find_chain(text or (CASES / "model_chain.spice").read_text(), blocks.TOP.read_text())

    def test_groups_by_model_and_nets(self):
        chain = self.chain()
        self.assertEqual([device.name for device in chain.pair["inp"]], ["x1", "x3"])
        self.assertEqual([device.name for device in chain.pair["inn"]], ["x2", "x4"])
        self.assertEqual([device.name for device in chain.loads["outn"]], ["x7"])
        self.assertEqual([device.name for device in chain.loads["outp"]], ["x8"])
        self.assertEqual([device.name for device in chain.switches["inp"]], ["xmbp"])
        self.assertEqual([device.name for device in chain.switches["inn"]], ["xmbn"])
        self.assertEqual(sorted(device.name for device in chain.sense), ["x11", "x12", "x13"])
        self.assertEqual((chain.core, chain.inswitch), ("xcore", "xinswitch"))
        self.assertEqual(chain.switches["inp"][0].size("w"), 60.0)

    def test_no_pair_fails(self):
        text = (CASES / "model_chain.spice").read_text().replace("inp outn xamp_tail", "vbp outn xamp_tail")
        text = text.replace("outn inp xamp_tail", "outn vbp xamp_tail")
        with self.assertRaises(BlockError):
            self.chain(text)

    def test_no_switch_fails(self):
        text = (CASES / "model_chain.spice").read_text().replace("XMbn inn gate_bridge bridge_n",
                                                                 "XMbn inn gate_bridge test_in")
        with self.assertRaises(BlockError):
            self.chain(text)

    def test_missing_cell_fails(self):
        text = (CASES / "model_chain.spice").read_text().split(".subckt fg_inswitch")[0]
        with self.assertRaises(BlockError):
            self.chain(text)

    def test_sense_resistance(self):
        edges = [("outp", "a", 100.0), ("a", "mid", 200.0), ("mid", "outn", 300.0), ("outp", "b", 600.0),
                 ("b", "outn", 600.0)]
        self.assertAlmostEqual(blocks.two_terminal_resistance(edges, "outp", "outn"), 400.0)
        self.assertAlmostEqual(blocks.two_terminal_resistance(edges[:3], "outn", "outp"), 600.0)

    def test_open_sense_network_fails(self):
        with self.assertRaises(BlockError):
            blocks.two_terminal_resistance([("outp", "a", 100.0), ("b", "outn", 100.0)], "outp", "outn")

    def test_resistor_parts(self):
        chain = self.chain()
        wrapped = [device for device in chain.sense if device.name == "x11"][0]
        self.assertEqual(blocks.resistor_parts("xfg.xcore.x11", wrapped),
                         ["r.xfg.xcore.x11.x0.rhead", "r.xfg.xcore.x11.x0.rbody"])


class Yield(unittest.TestCase):
    def test_count_and_normal_fit(self):
        samples = [{"gain_db": 35.0, "vcm_error_mv": -10.0}, {"gain_db": 36.0, "vcm_error_mv": 0.0},
                   {"gain_db": 37.0, "vcm_error_mv": 10.0}]
        for order in (samples, samples[::-1]):
            passing, failing, fits = model.low_supply_yield(order, 35.5, 100)
            self.assertEqual(passing, 2)
            self.assertEqual(fits["gain_db"], (36.0, 1.0))
            # mean 36 dB, sigma 1 dB: 2.28 % below 34 dB
            passing, failing, _ = model.low_supply_yield(order, 34.0, 100)
            self.assertEqual(passing, 3)
            self.assertAlmostEqual(failing, 0.022750, places=6)

    def test_both_tails(self):
        self.assertAlmostEqual(model.normal_fail(0.0, 50.0, -100.0, 100.0), 0.045500, places=6)
        self.assertAlmostEqual(model.normal_fail(60.0, 20.0, -100.0, 100.0), 0.022750, places=6)
        self.assertAlmostEqual(model.normal_fail(-60.0, 20.0, -100.0, 100.0), 0.022750, places=6)

    def test_common_mode_sample_counts(self):
        samples = [{"gain_db": 39.0, "vcm_error_mv": -120.0}, {"gain_db": 39.1, "vcm_error_mv": -40.0}]
        self.assertEqual(model.low_supply_yield(samples, 34, 100)[0], 1)

    def test_garbled_samples_fail(self):
        with tempfile.TemporaryDirectory() as folder:
            path = pathlib.Path(folder) / "samples.csv"
            for text in ("seed,gain_db,vcm_error_mv\n1,39.7,-44.3\n2,39.7\n", "seed,gain_db\n1,39.7\n",
                         "seed,gain_db,vcm_error_mv\n", "seed,gain_db,vcm_error_mv\n1,39.7,nope\n"):
                path.write_text(text)
                with self.subTest(text=text), self.assertRaises(ModelError):
                    model.read_samples(path)
        with self.assertRaises(ModelError):
            model.read_samples(CASES / "no_such.csv")

    def test_one_sample_is_no_fit(self):
        with self.assertRaises(ModelError):
            model.normal_fit([39.7])


class Command(unittest.TestCase):
    def run_bench(self, netlist, header):
        with tempfile.TemporaryDirectory() as folder:
            environment = {**os.environ, "SIGNOFF_HEADER": str(header), "SIGNOFF_NETLIST": str(netlist),
                           "SIGNOFF_DIR": folder, "SIGNOFF_CORNER": "tt", "SIGNOFF_TEMP": "27"}
            return subprocess.run([sys.executable, "-m", "fg.model"], cwd=ROOT, env=environment,
                                  capture_output=True, text=True)

    def test_failed_simulation_exits_non_zero(self):
        run = self.run_bench(CASES / "model_chain.spice", CASES / "no_such_header.spice")
        self.assertNotEqual(run.returncode, 0)
        self.assertNotIn("noise_error_pct", run.stdout)

    def test_missing_group_exits_non_zero(self):
        text = (CASES / "model_chain.spice").read_text().replace("sky130_fd_pr__nfet_01v8 ad=3.48",
                                                                 "sky130_fd_pr__nfet_01v8_lvt ad=3.48")
        with tempfile.TemporaryDirectory() as folder:
            netlist = pathlib.Path(folder) / "cells.spice"
            netlist.write_text(text)
            run = self.run_bench(netlist, CASES / "no_such_header.spice")
        self.assertNotEqual(run.returncode, 0)
        self.assertIn("no load device", run.stderr)
