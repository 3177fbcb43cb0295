#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_nb_second_sim.py: NB second simulation and its comparison
# ----------------------------------------------------------------------------
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
spec  = importlib.util.spec_from_file_location("nb_second_sim", ROOT / "tools/nb_second_sim.py")
second_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second_sim)
Failed = second_sim.Failed


class Capacitance(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "sap_bsa_x1_extracted.spice").read_text()

    def test_sums_of_the_fixture(self):
        ground, between = second_sim.boost_capacitance(self.text)
        self.assertAlmostEqual(ground["NB"], 0.53e-15, delta=1e-20)
        self.assertAlmostEqual(ground["NN"], 0.52e-15, delta=1e-20)
        self.assertAlmostEqual(between, 0.05e-15, delta=1e-20)

    def test_either_end_first(self):
        for line in ("C9 NB VSS 1f", "C9 VSS NB 1f"):
            ground, _ = second_sim.boost_capacitance(self.text.replace("C7 B VSS 0.30f", line))
            self.assertAlmostEqual(ground["NB"], 1.53e-15, delta=1e-20, msg=line)

    def test_missing_net_fails(self):
        text = "\n".join(line for line in self.text.split("\n") if " NN " not in f" {line} ")
        with self.assertRaises(Failed):
            second_sim.boost_capacitance(text)

    def test_garbled_capacitor_fails(self):
        for line in ("C0 NB VSS abc", "C0 NB VSS", "C0 NB VSS -1f"):
            with self.assertRaises(Failed, msg=line):
                second_sim.boost_capacitance(self.text.replace("C0 NB VSS 0.35f", line))

    def test_other_cell_fails(self):
        with self.assertRaises(Failed):
            second_sim.boost_capacitance(self.text.replace("sap_bsa_x1", "sap_other"))

    def test_numbers(self):
        self.assertAlmostEqual(second_sim.number("0.35f"), 0.35e-15)
        self.assertAlmostEqual(second_sim.number("1.0e-16"), 1e-16)
        self.assertAlmostEqual(second_sim.number("2meg"), 2e6)
        for word in ("f1", "nan", ""):
            with self.assertRaises(Failed, msg=word):
                second_sim.number(word)


class Schematic(unittest.TestCase):
    def test_capacitors_inside_the_cell(self):
        text = second_sim.schematic_with((ROOT / "cells/sap_bsa_x1/sap_bsa_x1.cdl").read_text(),
                                         {"NB": 1e-15, "NN": 2e-15}, 3e-16)
        body = second_sim.subcircuit(text, "sap_bsa_x1")
        self.assertIn("CXNB NB VSS 1e-15", body)
        self.assertIn("CXNN NN VSS 2e-15", body)
        self.assertIn("CXNBNN NB NN 3e-16", body)
        self.assertIn("\nXMN3 ", body)

    def test_other_schematic_fails(self):
        with self.assertRaises(Failed):
            second_sim.schematic_with(".SUBCKT other A B\n.ENDS\n", {"NB": 0, "NN": 0}, 0)


class Comparison(unittest.TestCase):
    def test_ratio_bounds(self):
        self.assertAlmostEqual(second_sim.ratio(-80.0, -100.0), 0.8)
        self.assertAlmostEqual(second_sim.ratio(-125.0, -100.0), 1.25)
        for second in (-79.0, -126.0):
            with self.assertRaises(Failed, msg=second):
                second_sim.ratio(second, -100.0)

    def test_factor_of_two_both_ways(self):
        for second, bench in ((-50.0, -100.0), (-100.0, -50.0)):
            with self.assertRaises(Failed, msg=(second, bench)):
                second_sim.ratio(second, bench)

    def test_no_boost_fails(self):
        for second, bench in ((0.0, -80.0), (-80.0, 0.0), (5.0, 5.0)):
            with self.assertRaises(Failed, msg=(second, bench)):
                second_sim.ratio(second, bench)

    def test_bench_value_at_the_typical_corner(self):
        self.assertAlmostEqual(second_sim.bench_value(CASES / "bsa_values.csv"), -83.9136)

    def test_bench_value_in_either_order(self):
        lines = (CASES / "bsa_values.csv").read_text().strip().split("\n")
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "values.csv"
            path.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
            self.assertAlmostEqual(second_sim.bench_value(path), -83.9136)

    def test_bad_values_fail(self):
        text = (CASES / "bsa_values.csv").read_text()
        typical = "bsa_boost_present,tt_0p30V_25C,-83.9136,mV,schematic"
        cases = {
            "missing": text.replace(typical, ""),
            "twice": text + typical + "\n",
            "garbled": text.replace("-83.9136", "n/a"),
            "unit": text.replace("-83.9136,mV", "-0.0839,V"),
            "empty": "",
        }
        with tempfile.TemporaryDirectory() as folder:
            for name, body in cases.items():
                path = Path(folder) / f"{name}.csv"
                path.write_text(body)
                with self.assertRaises(Failed, msg=name):
                    second_sim.bench_value(path)

    def test_missing_inputs_fail(self):
        self.assertEqual(second_sim.main(["--bench-mv", "-80", "--extracted", str(CASES / "absent.spice")]), 1)
        self.assertEqual(second_sim.main(["--values", str(CASES / "absent.csv"),
                                          "--extracted", str(CASES / "sap_bsa_x1_extracted.spice")]), 1)


class Simulation(unittest.TestCase):
    def test_fixture_boosts_and_compares(self):
        with tempfile.TemporaryDirectory() as folder:
            second, _, _ = second_sim.second_simulation(
                CASES / "sap_bsa_x1_extracted.spice", ROOT / "cells/sap_bsa_x1/sap_bsa_x1.cdl",
                ROOT / "benches/bsa.sp", ROOT / "signoff/saptl.toml", folder)
        self.assertLess(second, -50.0)
        self.assertAlmostEqual(second_sim.ratio(second, second * 1.1), 1 / 1.1)
        with self.assertRaises(Failed):
            second_sim.ratio(second, second * 2)


if __name__ == "__main__":
    unittest.main()
