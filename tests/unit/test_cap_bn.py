#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_cap_bn.py: boost capacitor parsing and C_BN measurement
# ----------------------------------------------------------------------------
import importlib.util
import os
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
spec  = importlib.util.spec_from_file_location("cap_bn", ROOT / "tools/cap_bn.py")
cap_bn = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cap_bn)
Failed = cap_bn.Failed

# Gate oxide over NWell (TGOXNW, target 2.45 nm) from SG13G2_os_process_spec.pdf
# Rev. 1.2, section 2.16, measured by Cox extrapolation (note A.x). The model
# card's toxo of 1.9704 nm is the physical thickness before poly depletion and
# the inversion-layer offset, and the simulated plateau sits 30% below it.
EPSILON_0 = 8.8541878e-12
EPSILON_R = 3.9
OXIDE     = 2.45e-9
COX       = EPSILON_R * EPSILON_0 / OXIDE
TOLERANCE = 0.25
CAPACITOR = "MPCB  NN   NB   NN   NN  sg13_lv_pmos w=0.98u l=1.24u"


def near_hand(value, hand):
    return abs(value / hand - 1) <= TOLERANCE


# ---- CDL ---------------------------------------------------------------------
class Parser(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "cap_bn_before.spice").read_text()

    def with_capacitor(self, line):
        return self.text.replace(CAPACITOR, line)

    def test_capacitor_ahead_of_other_pmos(self):
        device = cap_bn.read_capacitor(CASES / "cap_bn_before.spice")
        self.assertEqual(device.name, "MPCB")
        self.assertAlmostEqual(device.width, 0.98e-6, delta=1e-12)
        self.assertAlmostEqual(device.length, 1.24e-6, delta=1e-12)

    def test_capacitor_behind_other_pmos(self):
        device = cap_bn.read_capacitor(CASES / "cap_bn_after.spice")
        self.assertEqual(device.name, "MPCB")
        self.assertAlmostEqual(device.width, 0.98e-6, delta=1e-12)
        self.assertAlmostEqual(device.length, 1.24e-6, delta=1e-12)

    def test_cell_capacitor(self):
        device = cap_bn.read_capacitor(cap_bn.CDL)
        self.assertEqual(device.name, "MPCB")
        self.assertEqual(device.model, "sg13_lv_pmos")

    def test_lower_case_nets(self):
        device = cap_bn.boost_capacitor(self.with_capacitor("mpcb nn nb nn nn sg13_lv_pmos w=0.98u l=1.24u"))
        self.assertEqual(device.name, "mpcb")

    def test_size_limits(self):
        device = cap_bn.boost_capacitor(self.with_capacitor("MPCB NN NB NN NN sg13_lv_pmos w=1n l=1n"))
        self.assertAlmostEqual(device.width, 1e-9, delta=1e-15)
        for line in ("MPCB NN NB NN NN sg13_lv_pmos w=0 l=1.24u",
                     "MPCB NN NB NN NN sg13_lv_pmos w=0.98u l=-1n"):
            with self.assertRaises(Failed, msg=line):
                cap_bn.boost_capacitor(self.with_capacitor(line))

    def test_missing_cdl_fails(self):
        with self.assertRaises(Failed):
            cap_bn.read_capacitor(CASES / "cap_bn_absent.cdl")
        self.assertEqual(cap_bn.main([str(CASES / "cap_bn_absent.cdl"), "--out", tempfile.gettempdir()]), 1)

    def test_no_capacitor_fails(self):
        with self.assertRaises(Failed):
            cap_bn.boost_capacitor(self.with_capacitor(""))

    def test_two_capacitors_fail(self):
        with self.assertRaises(Failed):
            cap_bn.boost_capacitor(self.with_capacitor(CAPACITOR + "\n" + CAPACITOR.replace("MPCB", "MPCC")))

    def test_garbled_capacitor_fails(self):
        for line in ("MPCB NN NB NN NN sg13_lv_pmos w=0.98u",
                     "MPCB NN NB NN NN sg13_lv_pmos w=abc l=1.24u",
                     "MPCB NN NB NN NN w=0.98u l=1.24u",
                     "MPCB NN NB NN NN sg13_lv_pmos w=0.98u l=1.24u 2",
                     "MPCB NN NB NN"):
            with self.assertRaises(Failed, msg=line):
                cap_bn.boost_capacitor(self.with_capacitor(line))


# ---- ngspice log -------------------------------------------------------------
class Log(unittest.TestCase):
    def setUp(self):
        self.log = (CASES / "cap_bn_run_log.txt").read_text()

    def with_value(self, word):
        return self.log.replace("1.494187e-14", word)

    def test_reads_the_fixture(self):
        values = cap_bn.capacitances(self.log)
        self.assertEqual(list(values), ["vgb_m0p3", "vgb_m1p2", "vgb_p1p2"])
        self.assertAlmostEqual(values["vgb_m0p3"], 5.570137e-15, delta=1e-21)
        self.assertAlmostEqual(values["vgb_m1p2"], 1.494187e-14, delta=1e-21)
        self.assertAlmostEqual(values["vgb_p1p2"], 1.436158e-14, delta=1e-21)

    def test_capacitance_limits(self):
        self.assertAlmostEqual(cap_bn.capacitances(self.with_value("1e-18"))["vgb_m1p2"], 1e-18)
        for word in ("0", "-1e-18"):
            with self.assertRaises(Failed, msg=word):
                cap_bn.capacitances(self.with_value(word))

    def test_garbled_value_fails(self):
        for word in ("nan", "inf", "1.49e-14x", "failed", ""):
            with self.assertRaises(Failed, msg=word):
                cap_bn.capacitances(self.with_value(word))

    def test_missing_value_fails(self):
        with self.assertRaises(Failed):
            cap_bn.capacitances(self.log.replace("cap_vgb_p1p2", "cap_other"))
        with self.assertRaises(Failed):
            cap_bn.capacitances("")

    def test_value_twice_fails(self):
        with self.assertRaises(Failed):
            cap_bn.capacitances(self.log + "cap_vgb_m0p3 = 5.5e-15\n")

    def test_ngspice_error_fails(self):
        with self.assertRaises(Failed):
            cap_bn.capacitances(self.log + "Error: no such vector vvgb_m0p3#branch\n")


# ---- simulation --------------------------------------------------------------
class Simulation(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.device = cap_bn.read_capacitor(cap_bn.CDL)
        with tempfile.TemporaryDirectory(prefix="cap_bn_") as folder:
            cls.values = cap_bn.measure(cls.device, folder)

    def test_largest_near_hand_value(self):
        hand = COX * self.device.width * self.device.length * self.device.count
        largest = max(self.values.values())
        self.assertTrue(near_hand(largest, hand), f"largest C_BN {largest * 1e15:.2f} fF, hand {hand * 1e15:.2f} fF")
        self.assertFalse(near_hand(2 * largest, hand))
        self.assertFalse(near_hand(largest / 2, hand))

    def test_depletion_below_both_plateaus(self):
        self.assertLess(self.values["vgb_m0p3"], self.values["vgb_m1p2"])
        self.assertLess(self.values["vgb_m0p3"], self.values["vgb_p1p2"])

    def test_unknown_model_fails(self):
        device = cap_bn.Device("MPCB", "nokit_pmos", {"w": "0.98u", "l": "1.24u"})
        with tempfile.TemporaryDirectory(prefix="cap_bn_") as folder:
            with self.assertRaises(Failed):
                cap_bn.measure(device, folder)

    def test_missing_kit_fails(self):
        with tempfile.TemporaryDirectory(prefix="cap_bn_") as folder:
            with self.assertRaises(Failed):
                cap_bn.measure(self.device, folder, Path("/opt/pdk/nokit"))

    def test_missing_ngspice_fails(self):
        with tempfile.TemporaryDirectory(prefix="cap_bn_") as folder:
            with mock.patch.dict(os.environ, {"PATH": folder}):
                with self.assertRaises(Failed):
                    cap_bn.measure(self.device, folder)


if __name__ == "__main__":
    unittest.main()
