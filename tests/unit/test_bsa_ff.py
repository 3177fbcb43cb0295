#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_bsa_ff.py: ff header and peak reading of bsa_ff
# ----------------------------------------------------------------------------
import importlib.util
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
spec  = importlib.util.spec_from_file_location("bsa_ff", ROOT / "benches/bsa_ff.py")
bsa_ff = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bsa_ff)


class Header(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "bsa_ff_header.spice").read_text()

    def test_ff_sections_temperature_and_supply(self):
        header = bsa_ff.ff_header(self.text)
        self.assertIn("cornerMOSlv.lib mos_ff", header)
        self.assertIn("cornerMOShv.lib mos_ff", header)
        self.assertIn("cornerDIO.lib dio_ff", header)
        self.assertNotIn("mos_ss", header)
        self.assertIn(".temp -40\n", header)
        self.assertIn(".param vdd=1.2\n", header)
        self.assertNotIn("vdd=0.27", header)

    def test_typical_header(self):
        header = bsa_ff.ff_header(self.text.replace("mos_ss", "mos_tt").replace(".temp -40", ".temp 25"))
        self.assertIn("cornerMOSlv.lib mos_ff", header)
        self.assertIn(".temp -40\n", header)

    def test_header_without_models_fails(self):
        text = "\n".join(line for line in self.text.split("\n") if "cornerMOSlv" not in line)
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.ff_header(text)

    def test_header_without_supply_fails(self):
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.ff_header(self.text.replace(".param vdd=0.27", ""))

    def test_header_with_two_supplies_fails(self):
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.ff_header(self.text + ".param vdd=1.08\n")


class Peak(unittest.TestCase):
    def setUp(self):
        self.log = (CASES / "bsa_run_log.txt").read_text()

    def with_peak(self, word):
        return self.log.replace("1.420957e+00", word)

    def test_reads_the_peak(self):
        self.assertAlmostEqual(bsa_ff.peak(self.log), 1.420957)

    def test_bounds(self):
        self.assertAlmostEqual(bsa_ff.peak(self.with_peak("9.99")), 9.99)
        self.assertAlmostEqual(bsa_ff.peak(self.with_peak("0.001")), 0.001)
        for word in ("10.01", "0", "-0.5"):
            with self.assertRaises(bsa_ff.Failed, msg=word):
                bsa_ff.peak(self.with_peak(word))

    def test_missing_peak_fails(self):
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.peak(self.log.replace("vgs_peak_v", "vgs_other"))
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.peak("")

    def test_garbled_peak_fails(self):
        for word in ("failed", "nan", "1.4x"):
            with self.assertRaises(bsa_ff.Failed, msg=word):
                bsa_ff.peak(self.with_peak(word))

    def test_two_peaks_fail(self):
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.peak(self.log + "vgs_peak_v = 1.3\n")

    def test_ngspice_error_fails(self):
        with self.assertRaises(bsa_ff.Failed):
            bsa_ff.peak("Error: Transient op failed, timestep too small\n" + self.log)


if __name__ == "__main__":
    unittest.main()
