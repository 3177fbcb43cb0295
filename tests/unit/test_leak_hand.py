#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_leak_hand.py: hand sum of the carry4 standby leakage
# ----------------------------------------------------------------------------
import importlib.util
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
spec  = importlib.util.spec_from_file_location("leak_hand", ROOT / "tools/leak_hand.py")
leak_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(leak_hand)
Failed = leak_hand.Failed

VDD     = 0.3
MODELS  = leak_hand.KIT / "libs.tech/ngspice/models"
HEADER  = f"* tt\n.lib {MODELS}/cornerMOSlv.lib mos_tt\n.temp 25\n.param vdd={VDD}\n"
LOG     = "worst vector 3: kill at bit 0\nerrors = 0\nleak_standby_nw = 0.0250\nd_carry_ns = 70\n"
FIXTURE = "leak_cell"


def bias(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


def term(name, watts):
    return {"cell": "sap_ptn4", "device": name, "class": "off, holding", "watts": watts}


# ---- netlist -----------------------------------------------------------------
class Parser(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "leak_cell.spice").read_text()

    def test_fixture_devices(self):
        found = leak_hand.devices(self.text, FIXTURE)
        self.assertEqual([device.name for device in found], ["X0", "X1", "X2"])
        self.assertEqual([device.kind for device in found], ["n", "p", "n"])
        self.assertEqual(found[1].nets, {"d": "Y", "g": "A", "s": "VDD", "b": "VDD"})
        self.assertEqual(found[1].parameters["w"], "0.3u")
        self.assertEqual(found[2].parameters, {"w": "0.6u", "l": "0.5u"})

    def test_garbled_lines_fail(self):
        line = "X2 mid AB VSS VSS sg13_lv_nmos w=0.6u l=0.5u"
        for garbled in ("X2 mid AB VSS VSS sg13_hv_nmos w=0.6u l=0.5u", "X2 mid AB VSS VSS",
                        "X2 mid AB VSS VSS sg13_lv_nmos l=0.5u", "X2 mid AB VSS VSS sg13_lv_nmos w0.6u l=0.5u",
                        "X2 mid AB VSS VSS sg13_lv_nmos w=abc l=0.5u", "X2 mid AB VSS VSS sg13_lv_nmos w=0 l=0.5u",
                        "R2 mid VSS 1k"):
            with self.assertRaises(Failed, msg=garbled):
                leak_hand.devices(self.text.replace(line, garbled), FIXTURE)

    def test_missing_cell_fails(self):
        with self.assertRaises(Failed):
            leak_hand.devices(self.text, "sap_other")
        capacitors = "\n".join(line for line in self.text.split("\n") if not line.startswith(("X", "+")))
        with self.assertRaises(Failed):
            leak_hand.devices(capacitors, FIXTURE)

    def test_nets_in_the_standby_deck(self):
        ports = ["ROOT", "PRE", "GB0", "VDD", "VSS"]
        self.assertEqual(leak_hand.top_net("sap_ptn4", ports, "GB0"), "gb0")
        self.assertEqual(leak_hand.top_net("sap_ptn4", ports, "VDD"), "vddb")
        self.assertEqual(leak_hand.top_net("sap_ptn4", ports, "VSS"), "0")
        self.assertEqual(leak_hand.top_net("sap_ptn4", ports, "m0"), "xptn.m0")

    def test_run_holds_the_same_devices(self):
        texts = {FIXTURE: self.text}
        first = "X0 Y A VSS VSS sg13_lv_nmos ad=55.5f pd=0.74u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0"
        last = "X2 mid AB VSS VSS sg13_lv_nmos w=0.6u l=0.5u"
        reordered = self.text.replace(first, "FIRST").replace(last, first).replace("FIRST", last)
        leak_hand.same_devices("* other cells\n" + reordered.replace(" w=", "  w="), texts)
        for changed in (self.text.replace("w=0.6u", "w=0.7u"), self.text.replace(last + "\n", "")):
            with self.assertRaises(Failed):
                leak_hand.same_devices(changed, texts)

    def test_numbers(self):
        self.assertAlmostEqual(leak_hand.number("0.15u"), 0.15e-6)
        self.assertAlmostEqual(leak_hand.number("55.5f"), 55.5e-15)
        for word in ("u1", "nan", ""):
            with self.assertRaises(Failed, msg=word):
                leak_hand.number(word)

    def test_header_vdd(self):
        self.assertAlmostEqual(leak_hand.header_vdd(HEADER), VDD)
        for header in ("* none\n", HEADER + ".param vdd=0.4\n", HEADER.replace("vdd=0.3", "vdd=high"),
                       HEADER.replace("vdd=0.3", "vdd=-0.3")):
            with self.assertRaises(Failed, msg=header):
                leak_hand.header_vdd(header)


# ---- classification ------------------------------------------------------------
class Classification(unittest.TestCase):
    edge = leak_hand.OFF_BELOW * VDD
    hold = leak_hand.HOLD_ABOVE * VDD

    def test_n_on_either_side_of_the_threshold(self):
        self.assertEqual(leak_hand.classify("n", bias(VDD, self.edge - 1e-6, 0, 0), VDD), "off, holding")
        self.assertEqual(leak_hand.classify("n", bias(VDD, self.edge + 1e-6, 0, 0), VDD), "on")

    def test_p_on_either_side_of_the_threshold(self):
        self.assertEqual(leak_hand.classify("p", bias(0, VDD - self.edge + 1e-6, VDD, VDD), VDD), "off, holding")
        self.assertEqual(leak_hand.classify("p", bias(0, VDD - self.edge - 1e-6, VDD, VDD), VDD), "on")

    def test_drive_from_the_lower_end_whichever_is_drain(self):
        self.assertAlmostEqual(leak_hand.drive("n", bias(0.05, 0.1, 0.25, 0)), 0.05)
        self.assertAlmostEqual(leak_hand.drive("n", bias(0.25, 0.1, 0.05, 0)), 0.05)
        self.assertAlmostEqual(leak_hand.drive("p", bias(0.2, 0.1, 0.3, 0.3)), 0.2)
        self.assertAlmostEqual(leak_hand.drive("p", bias(0.3, 0.1, 0.2, 0.3)), 0.2)

    def test_held_voltage_on_either_side_of_its_limit(self):
        self.assertEqual(leak_hand.classify("n", bias(self.hold + 1e-6, 0, 0, 0), VDD), "off, holding")
        self.assertEqual(leak_hand.classify("n", bias(self.hold - 1e-6, 0, 0, 0), VDD), "off, idle")
        self.assertEqual(leak_hand.classify("n", bias(0, 0, self.hold + 1e-6, 0), VDD), "off, holding")

    def test_off_term_takes_the_drain(self):
        currents = {"d": 2e-12, "g": 0.0, "s": -1.5e-12, "b": -0.5e-12}
        self.assertAlmostEqual(leak_hand.off_term("n", bias(VDD, 0, 0, 0), currents), 0.6e-12)
        swapped = {"d": -1.5e-12, "g": 0.0, "s": 2e-12, "b": -0.5e-12}
        self.assertAlmostEqual(leak_hand.off_term("n", bias(0, 0, VDD, 0), swapped), 0.6e-12)
        pmos = {"d": -1.5e-12, "g": 0.0, "s": 1e-12, "b": 0.5e-12}
        self.assertAlmostEqual(leak_hand.off_term("p", bias(0, VDD, VDD, VDD), pmos), 0.45e-12)

    def test_hand_sum_classes_and_left_out(self):
        found = leak_hand.devices((CASES / "leak_cell.spice").read_text(), FIXTURE)
        nets = [bias("y", "a", "0", "0"), bias("y", "a", "vddb", "vddb"), bias("mid", "gb0", "0", "0")]
        voltages = [bias(0, VDD, 0, 0), bias(0, VDD, VDD, VDD), bias(0, VDD, 0, 0)]
        currents = [{"d": 0.0, "g": 1e-15, "s": -1e-15, "b": 0.0},
                    {"d": -2e-12, "g": 0.0, "s": 2e-12, "b": 0.0},
                    {"d": 0.0, "g": 4e-15, "s": -4e-15, "b": 0.0}]
        counts, terms, left_out = leak_hand.hand_sum(found, nets, voltages, currents, VDD)
        self.assertEqual(counts, {"on": 2, "off, holding": 1, "off, idle": 0, "gate on a high input": 1})
        self.assertEqual([(term["device"], term["class"]) for term in terms],
                         [("X1", "off, holding"), ("X2", "gate on a high input")])
        self.assertAlmostEqual(terms[0]["watts"], 0.6e-12)
        self.assertAlmostEqual(terms[1]["watts"], 1.2e-15)
        self.assertAlmostEqual(left_out[0]["watts"], 0.3e-15)
        self.assertAlmostEqual(sum(term["watts"] for term in left_out), 0.3e-15)


class Ranking(unittest.TestCase):
    def test_unequal_values_in_both_orders(self):
        rising = [term("X0", 1e-12), term("X1", 2e-12), term("X2", 3e-12), term("X3", 4e-12)]
        for terms in (rising, list(reversed(rising))):
            self.assertEqual([found["device"] for found in leak_hand.largest(terms)], ["X3", "X2", "X1"])

    def test_ties_keep_their_order(self):
        terms = [term("X0", 1e-12), term("X1", 2e-12), term("X2", 2e-12)]
        self.assertEqual([found["device"] for found in leak_hand.largest(terms, 2)], ["X1", "X2"])

    def test_report(self):
        result = {"vdd": VDD, "devices": 2, "counts": dict.fromkeys(leak_hand.CLASSES, 1),
                  "terms": [term("X0", 1e-12), term("X1", 3e-12)], "left_out": [term("X0", 0.0), term("X1", 1e-13)]}
        with mock.patch("builtins.print") as printing:
            self.assertAlmostEqual(leak_hand.report("tt_0p30V_25C", result), 4e-3)
        lines = "\n".join(str(call.args[0]) for call in printing.call_args_list)
        self.assertIn("largest 1: sap_ptn4 X1 (off, holding) 3 pW", lines)
        self.assertIn("left out by the classification: 0.1 pW (2.5% of the hand sum), most by sap_ptn4 X1", lines)

    def test_report_needs_a_positive_sum(self):
        result = {"vdd": VDD, "devices": 1, "counts": dict.fromkeys(leak_hand.CLASSES, 0), "terms": [term("X0", 0.0)],
                  "left_out": [term("X0", 0.0)]}
        with mock.patch("builtins.print"), self.assertRaises(Failed):
            leak_hand.report("tt_0p30V_25C", result)


# ---- comparison ----------------------------------------------------------------
class Comparison(unittest.TestCase):
    def bench(self, text):
        with tempfile.TemporaryDirectory(prefix="leak_") as folder:
            path = Path(folder) / "command.log"
            path.write_text(text)
            return leak_hand.bench_value(path)

    def test_bench_value(self):
        self.assertAlmostEqual(self.bench(LOG), 0.025)

    def test_bad_logs_fail(self):
        cases = {"missing": LOG.replace("leak_standby_nw = 0.0250\n", ""), "twice": LOG + "leak_standby_nw = 0.0250\n",
                 "garbled": LOG.replace("0.0250", "0.02x"), "nan": LOG.replace("0.0250", "nan"),
                 "empty value": LOG.replace("0.0250", ""), "zero": LOG.replace("0.0250", "0"), "empty": ""}
        for name, text in cases.items():
            with self.assertRaises(Failed, msg=name):
                self.bench(text)

    def test_ratio_just_inside_and_outside(self):
        self.assertAlmostEqual(leak_hand.ratio(1.5 * 0.999999, 1.0), 1.5 * 0.999999)
        self.assertAlmostEqual(leak_hand.ratio(1.000001 / 1.5, 1.0), 1.000001 / 1.5)
        for hand in (1.5 * 1.000001, 0.999999 / 1.5):
            with self.assertRaises(Failed, msg=hand):
                leak_hand.ratio(hand, 1.0)

    def test_ratio_both_ways(self):
        for hand, bench in ((2.0, 1.0), (1.0, 2.0)):
            with self.assertRaises(Failed, msg=(hand, bench)):
                leak_hand.ratio(hand, bench)

    def test_no_leakage_fails(self):
        for hand, bench in ((0.0, 1.0), (1.0, 0.0), (-1.0, -1.0)):
            with self.assertRaises(Failed, msg=(hand, bench)):
                leak_hand.ratio(hand, bench)

    def test_missing_run_fails(self):
        with tempfile.TemporaryDirectory(prefix="leak_") as folder:
            with mock.patch("builtins.print"):
                self.assertEqual(leak_hand.main(["--run", folder, "--out", folder]), 1)
                (Path(folder) / "command.log").write_text(LOG.replace("0.0250", "n/a"))
                self.assertEqual(leak_hand.main(["--run", folder, "--out", folder]), 1)
                (Path(folder) / "command.log").write_text(LOG)
                self.assertEqual(leak_hand.main(["--run", folder, "--out", folder]), 1)


# ---- ngspice -------------------------------------------------------------------
class Simulation(unittest.TestCase):
    def biased(self):
        found = leak_hand.devices((CASES / "leak_cell.spice").read_text(), FIXTURE)
        return [(found[0], bias(VDD, 0, 0, 0)), (found[1], bias(0, VDD, VDD, VDD))]

    def test_off_currents_of_the_fixture(self):
        with tempfile.TemporaryDirectory(prefix="leak_") as folder:
            currents = leak_hand.device_currents(Path(folder), HEADER, self.biased())
        self.assertGreater(currents[0]["d"], 1e-14)
        self.assertLess(currents[0]["d"], 1e-10)
        self.assertLess(currents[1]["d"], -1e-14)
        self.assertGreater(currents[1]["d"], -1e-10)

    def test_failed_run_fails(self):
        header = HEADER.replace(str(MODELS), "/opt/pdk/nokit/models")
        with tempfile.TemporaryDirectory(prefix="leak_") as folder:
            with self.assertRaises(Failed):
                leak_hand.device_currents(Path(folder), header, self.biased())

    def test_run_without_values_fails(self):
        deck = "* no values\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n"
        with tempfile.TemporaryDirectory(prefix="leak_") as folder:
            with mock.patch.object(leak_hand, "device_deck", lambda header, biased: deck):
                with self.assertRaises(Failed):
                    leak_hand.device_currents(Path(folder), HEADER, self.biased())

    def test_printed_once_and_a_number(self):
        self.assertAlmostEqual(leak_hand.printed("i(vd0) = -1.5e-12\n", "i(vd0)"), -1.5e-12)
        for log in ("", "i(vd0) = -1.5e-12\ni(vd0) = -1.5e-12\n", "i(vd0) = nan\n", "i(vd0) = abc\n"):
            with self.assertRaises(Failed, msg=log):
                leak_hand.printed(log, "i(vd0)")

    def test_inputs_must_be_ports(self):
        ports = {"sap_ptn4": ["ROOT", "PRE", "VDD", "VSS"]}
        with self.assertRaises(Failed):
            leak_hand.standby_deck(HEADER, [], ports, [])


if __name__ == "__main__":
    unittest.main()
