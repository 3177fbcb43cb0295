#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_char_hand.py: characterised Liberty figures against hand values
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT     = Path(__file__).resolve().parents[2]
CASES    = ROOT / "tests/cases"
FIXTURES = ROOT / "tests/fixtures"
TOOL     = ROOT / "tools/char_hand.py"
spec  = importlib.util.spec_from_file_location("char_hand", TOOL)
char_hand = importlib.util.module_from_spec(spec)
spec.loader.exec_module(char_hand)
Failed = char_hand.Failed

DRV     = (CASES / "char_hand_drv.lib").read_text()
DLY_SE  = (CASES / "char_hand_dly_se.lib").read_text()
SETUP   = ROOT / "cells/dly_se_x1/dly_se_x1.char"
KIT     = (FIXTURES / "char_hand_kit.lib").read_text()
NETLIST = CASES / "char_hand_drv.spice"
REPORT  = CASES / "char_hand_leakage.txt"
# The interpreter with the klayout module, as make passes it to ctest.
PYTHON  = os.environ.get("KLAYOUT_PY") or os.environ.get("PYTHON_EXE") or sys.executable
# tt_0p30V_25C leakage of sap_drv_x1, !GO and GO, in pW
LOW_VDD = {"47.9944": "4.80273", "32.329": "2.37297"}


def parsed(text, path="test.lib"):
    return char_hand.parse_liberty(text, path)


def quiet():
    """Silences print and stderr of a tool call."""
    stack = contextlib.ExitStack()
    stack.enter_context(mock.patch("builtins.print"))
    stack.enter_context(contextlib.redirect_stderr(io.StringIO()))
    return stack


def lib_folder(folder, texts):
    """CORNER/apsis_CORNER.lib for each corner's text."""
    for name, text in texts.items():
        path = char_hand.corner_lib(folder, name)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    return folder


def low_vdd(text):
    text = text.replace("nom_voltage : 1.2;", "nom_voltage : 0.3;")
    for high, low in LOW_VDD.items():
        text = text.replace(f"value : {high};", f"value : {low};")
    return text


class Run:
    """A scratch folder with the fixture netlist as the extracted sap_drv_x1."""

    def __enter__(self):
        self.folder = tempfile.TemporaryDirectory(prefix="char_hand_")
        self.path = Path(self.folder.name)
        (self.path / "extracted").mkdir()
        shutil.copy(NETLIST, self.path / "extracted/sap_drv_x1.spice")
        return self

    def __exit__(self, *exc):
        self.folder.cleanup()

    def args(self, texts, **more):
        lib_folder(self.path / "lib", texts)
        values = {name: str(self.path / name) for name in ("lib", "extracted", "gds", "out")}
        return mock.Mock(**(values | more))


# ---- Liberty reader ------------------------------------------------------------
class Liberty(unittest.TestCase):
    def test_fixture(self):
        library = parsed(DRV)
        self.assertEqual(char_hand.cell_names(library), ["sap_drv_x1", "dly_se_x1"])
        drv = char_hand.cell(library, "sap_drv_x1")
        self.assertAlmostEqual(char_hand.area(drv), 7.2576)
        self.assertAlmostEqual(char_hand.leakage(drv, "!GO"), 47.9944)
        self.assertAlmostEqual(char_hand.leakage(drv, "GO"), 32.329)
        self.assertEqual(char_hand.input_pins(drv), ["GO"])
        slews, loads, values = char_hand.table(drv, "ROOT", "GO", "cell_fall")
        self.assertEqual(slews, [0.02, 0.04, 0.08, 0.16, 0.32])
        self.assertEqual(loads, [0.0005, 0.002, 0.005, 0.012, 0.03])
        self.assertEqual(values[0][4], 0.312524)
        self.assertEqual(values[4][0], 0.18402)

    def test_garbled_tables_fail(self):
        row = '"0.0557205, 0.0635721, 0.0768857, 0.10595, 0.179695"'
        cases = {"short row": row.replace(", 0.179695", ""), "long row": row.replace("0.179695", "0.179695, 0.2"),
                 "no number": row.replace("0.10595", "0.10x95"), "nan": row.replace("0.10595", "nan"),
                 "underscore": row.replace("0.10595", "0.105_95"), "empty entry": row.replace("0.10595", ""),
                 "row missing": row + ', \\\n"0.1, 0.2, 0.3, 0.4, 0.5"'}
        for name, garbled in cases.items():
            with self.assertRaises(Failed, msg=name):
                char_hand.table(char_hand.cell(parsed(DRV.replace(row, garbled)), "sap_drv_x1"), "ROOT", "GO",
                                "cell_rise")

    def test_garbled_indices_fail(self):
        index = 'index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");'
        for garbled in (index.replace("0.04", "0.02"), index.replace("0.16, 0.32", "0.32, 0.16"),
                        index.replace("0.08", "x"), ""):
            text = DRV.replace(index, garbled, 1)
            with self.assertRaises(Failed, msg=garbled):
                char_hand.table(char_hand.cell(parsed(text), "sap_drv_x1"), "ROOT", "GO", "cell_rise")

    def test_missing_table_fails(self):
        for old, new in (("cell_fall (", "fall_other ("), ('related_pin : "GO"', 'related_pin : "PRE"'),
                         ("pin (ROOT)", "pin (ROOTB)")):
            drv = char_hand.cell(parsed(DRV.replace(old, new)), "sap_drv_x1")
            with self.assertRaises(Failed, msg=new):
                char_hand.table(drv, "ROOT", "GO", "cell_fall")

    def test_missing_or_doubled_state_fails(self):
        for text in (DRV.replace('when : "GO";', 'when : "PRE";'), DRV.replace('when : "!GO";', 'when : "GO";'),
                     DRV.replace("value : 32.329;", "value : 32.3y;"), DRV.replace("value : 32.329;", "value : 0;")):
            with self.assertRaises(Failed):
                char_hand.leakage(char_hand.cell(parsed(text), "sap_drv_x1"), "GO")

    def test_garbled_syntax_fails(self):
        cases = {"no semicolon": DRV.replace("area : 7.2576;", "area : 7.2576"),
                 "no value": DRV.replace("area : 7.2576;", "area : ;"),
                 "open group": DRV.rstrip()[:-1], "extra brace": DRV + "}\n", "open comment": DRV + "/* end",
                 "open string": DRV.replace('when : "GO";', 'when : "GO;'),
                 "stray mark": DRV.replace("area : 7.2576;", "area ) 7.2576;"),
                 "two libraries": DRV + DRV, "empty": ""}
        for name, text in cases.items():
            with self.assertRaises(Failed, msg=name):
                parsed(text)

    def test_units(self):
        for old, new in (('time_unit : "1ns"', 'time_unit : "1ps"'), ("(1,pf)", "(1,ff)"),
                         ('leakage_power_unit : "1pW"', 'leakage_power_unit : "1nW"')):
            with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
                path = Path(folder) / "units.lib"
                path.write_text(DRV.replace(old, new))
                with self.assertRaises(Failed, msg=new):
                    char_hand.read_liberty(path)

    def test_missing_file_is_named(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(Failed, "nowhere/tt_1p20V_25C/apsis_tt_1p20V_25C.lib"):
                char_hand.read_liberty(char_hand.corner_lib(Path(folder) / "nowhere", "tt_1p20V_25C"))

    def test_kit_fixture_with_a_multi_line_string(self):
        library = parsed(KIT)
        self.assertEqual(char_hand.cell_names(library), ["sg13g2_inv_1", "sg13g2_lgcp_1"])
        table = char_hand.cell(library, "sg13g2_lgcp_1").groups[0]
        self.assertEqual(table.args, ["CLK GATE", "int_GATE"])
        self.assertIn("H - : - : N", table.attribute("table"))
        self.assertEqual(char_hand.input_pins(char_hand.cell(library, "sg13g2_inv_1")), ["A"])

    def test_when_levels(self):
        self.assertEqual(char_hand.when_levels("!GO", ["GO"], "x"), {"GO": 0})
        self.assertEqual(char_hand.when_levels("GO&!PRE", ["GO", "PRE"], "x"), {"GO": 1, "PRE": 0})
        for when in ("PRE", "GO&GO", "GO&!GO", "GO&PRE"):
            with self.assertRaises(Failed, msg=when):
                char_hand.when_levels(when, ["GO"], "x")


# ---- windows -------------------------------------------------------------------
class Windows(unittest.TestCase):
    windows = {"leakage": (1 / char_hand.LEAK_RATIO, char_hand.LEAK_RATIO),
               "delay": (char_hand.DELAY_LOW, char_hand.DELAY_HIGH), "kit": (char_hand.KIT_LOW, char_hand.KIT_HIGH),
               "area": (1 - char_hand.AREA_TOLERANCE, 1 + char_hand.AREA_TOLERANCE)}

    def test_limits(self):
        self.assertEqual(self.windows["leakage"], (1 / 1.25, 1.25))
        self.assertEqual(self.windows["delay"], (0.7, 1.4))
        self.assertEqual(self.windows["kit"], (0.8, 1.25))
        self.assertEqual(self.windows["area"], (0.999, 1.001))

    def test_just_inside_and_outside(self):
        for name, (low, high) in self.windows.items():
            for hand in (low * 1.000001, high * 0.999999):
                self.assertAlmostEqual(char_hand.compare(hand, 1.0, low, high), hand, msg=name)
            for hand in (low * 0.999999, high * 1.000001):
                with self.assertRaises(Failed, msg=(name, hand)):
                    char_hand.compare(hand, 1.0, low, high)

    def test_both_orders(self):
        for hand, characterised in ((2.0, 1.0), (1.0, 2.0)):
            for name, (low, high) in self.windows.items():
                with self.assertRaises(Failed, msg=(name, hand)):
                    char_hand.compare(hand, characterised, low, high)

    def test_leakage_states_swapped_fail(self):
        # sap_drv_x1 at tt_1p20V_25C: 47.99 pW with GO low, 32.33 pW with GO high
        for hand, characterised in ((47.99, 32.33), (32.33, 47.99)):
            with self.assertRaises(Failed, msg=(hand, characterised)):
                char_hand.compare(hand, characterised, 1 / char_hand.LEAK_RATIO, char_hand.LEAK_RATIO)

    def test_no_value_fails(self):
        for hand, characterised in ((0.0, 1.0), (1.0, 0.0), (-1.0, -1.0), (float("nan"), 1.0), (1.0, float("inf"))):
            with self.assertRaises(Failed, msg=(hand, characterised)):
                char_hand.compare(hand, characterised, 0.5, 2.0)

    def test_judged_prints_and_returns_the_failure(self):
        with mock.patch("builtins.print") as printing:
            self.assertIsNone(char_hand.judged("x", 1.0, 1.0, 0.8, 1.25, "line"))
            self.assertIn("ratio 0.5000", char_hand.judged("x", 1.0, 2.0, 0.8, 1.25, "line"))
        lines = [call.args[0] for call in printing.call_args_list]
        self.assertEqual(lines, ["line, ratio hand/Liberty 1.0000, limit 0.8 to 1.25: pass",
                                 "line, ratio hand/Liberty 0.5000, limit 0.8 to 1.25: FAIL"])


class Corners(unittest.TestCase):
    def test_names(self):
        self.assertEqual(char_hand.corner("tt_1p20V_25C"), ("tt", 1.2, 25.0))
        self.assertEqual(char_hand.corner("ss_0p27V_m40C"), ("ss", 0.27, -40.0))
        for name in ("tt_1.2V_25C", "xx_1p20V_25C", "tt_1p20V", ""):
            with self.assertRaises(Failed, msg=name):
                char_hand.corner(name)

    def test_against_the_liberty(self):
        char_hand.corner("tt_1p20V_25C", parsed(DRV))
        for name in ("tt_0p30V_25C", "tt_1p20V_m40C"):
            with self.assertRaises(Failed, msg=name):
                char_hand.corner(name, parsed(DRV))

    def test_header(self):
        header = char_hand.corner_header("tt", 0.3, 25)
        for line in ("cornerMOSlv.lib mos_tt", "cornerMOShv.lib mos_tt", "cornerRES.lib res_typ",
                     "cornerCAP.lib cap_typ", "cornerHBT.lib hbt_typ", "cornerDIO.lib dio_tt", ".temp 25",
                     ".param vdd=0.3"):
            self.assertIn(line, header)


# ---- 1: leakage ------------------------------------------------------------------
def bias(d, g, s, b):
    return {"d": d, "g": g, "s": s, "b": b}


class LeakageSum(unittest.TestCase):
    def devices(self):
        return char_hand.leak_hand.devices(NETLIST.read_text(), "sap_drv_x1")

    def test_terms_at_go_high(self):
        vdd = 1.2
        # X0 n on (GO high, PRE low), X1 n off holding ROOT, X2 p on with its gate low, X3 p off holding PRE
        voltages = [bias(0, vdd, 0, 0), bias(vdd, 0, 0, 0), bias(vdd, 0, vdd, vdd), bias(vdd, vdd, 0, vdd)]
        currents = [{"d": -0.5e-12, "g": 1e-12, "s": -0.5e-12, "b": 0.0}, {"d": 3e-12, "g": 0.0, "s": -3e-12, "b": 0.0},
                    {"d": 5e-12, "g": -10e-12, "s": 5e-12, "b": 0.0}, {"d": 0.0, "g": 0.0, "s": -13e-12, "b": 13e-12}]
        terms = char_hand.off_sum(self.devices(), voltages, currents, vdd)
        self.assertEqual([(name, kind) for name, kind, _ in terms],
                         [("X0", "gate"), ("X1", "off"), ("X1", "gate"), ("X2", "gate"), ("X3", "off"), ("X3", "gate")])
        watts = [value for _, _, value in terms]
        for found, expected in zip(watts, (1.2e-12, 3.6e-12, 0.0, 12e-12, 15.6e-12, 0.0)):
            self.assertAlmostEqual(found * 1e12, expected * 1e12)

    def test_off_on_either_side_of_half_vdd(self):
        found = self.devices()[:1]
        currents = [{"d": 0.0, "g": 0.0, "s": -1e-12, "b": 1e-12}]
        vdd = 1.2
        for gate, kinds in ((0.6 - 1e-6, ["off", "gate"]), (0.6 + 1e-6, ["gate"])):
            terms = char_hand.off_sum(found, [bias(0, gate, vdd, 0)], currents, vdd)
            self.assertEqual([kind for _, kind, _ in terms], kinds, msg=gate)


class LeakageRun(unittest.TestCase):
    texts = {"tt_1p20V_25C": DRV, "tt_0p30V_25C": low_vdd(DRV)}

    def test_fixture_passes_at_both_corners(self):
        with Run() as run, mock.patch("builtins.print") as printing:
            char_hand.check_leakage(run.args(self.texts))
        lines = "\n".join(str(call.args[0]) for call in printing.call_args_list)
        self.assertEqual(lines.count(": pass"), 4)
        self.assertIn("leakage sap_drv_x1 tt_0p30V_25C GO: off X1", lines)

    def test_factor_outside_fails_both_ways(self):
        for old, new in (("value : 32.329;", "value : 52.329;"), ("value : 47.9944;", "value : 30.9944;")):
            with Run() as run, quiet(), mock.patch.object(char_hand, "LEAK_CORNERS", ("tt_1p20V_25C",)):
                with self.assertRaisesRegex(Failed, "outside"):
                    char_hand.check_leakage(run.args({"tt_1p20V_25C": DRV.replace(old, new)}))

    def test_missing_inputs_fail(self):
        with Run() as run, quiet():
            with self.assertRaisesRegex(Failed, "tt_0p30V_25C/apsis_tt_0p30V_25C.lib"):
                char_hand.check_leakage(run.args({"tt_1p20V_25C": DRV}))
            with self.assertRaisesRegex(Failed, "leakage_power"):
                char_hand.check_leakage(run.args(self.texts | {"tt_1p20V_25C": DRV.replace('"GO"', '"!GO"')}))
            (run.path / "extracted/sap_drv_x1.spice").unlink()
            with self.assertRaisesRegex(Failed, "extracted/sap_drv_x1.spice"):
                char_hand.check_leakage(run.args(self.texts))

    def test_wrong_kit_fails(self):
        header = char_hand.corner_header("tt", 1.2, 25, kit=Path("/opt/pdk/nokit"))
        with tempfile.TemporaryDirectory(prefix="char_hand_") as folder, self.assertRaises(Failed):
            char_hand.standby(Path(folder), header, NETLIST, "sap_drv_x1", {"GO": 1}, 1.2)

    def test_cell_without_the_input_fails(self):
        with self.assertRaisesRegex(Failed, "no port PRE"):
            char_hand.point_deck("", NETLIST, "sap_drv_x1", ["GO", "VDD", "VSS"], {"PRE": 1}, [])


# ---- 2: delay --------------------------------------------------------------------
class DelayParts(unittest.TestCase):
    def devices(self):
        return char_hand.leak_hand.devices(NETLIST.read_text(), "sap_drv_x1")

    def test_step_picks_the_least_slew_and_largest_loads_in_either_order(self):
        values = [[1.0, 2.0, 4.0], [10.0, 20.0, 40.0]]
        self.assertEqual(char_hand.delay_step([0.1, 0.2], [1.0, 2.0, 3.0], values), (2.0, 2.0, 3.0))
        self.assertEqual(char_hand.delay_step([0.2, 0.1], [1.0, 2.0, 3.0], values), (20.0, 2.0, 3.0))
        self.assertEqual(char_hand.delay_step([0.1, 0.2], [3.0, 2.0, 1.0], values), (-1.0, 2.0, 3.0))
        with self.assertRaises(Failed):
            char_hand.delay_step([0.1], [1.0], [[1.0]])

    def test_drivers_of_root(self):
        self.assertEqual([device.name for device in char_hand.drivers(self.devices(), "ROOT", "p")], ["X2"])
        self.assertEqual([device.name for device in char_hand.drivers(self.devices(), "ROOT", "n")], ["X1"])
        self.assertEqual([device.name for device in char_hand.drivers(self.devices(), "PRE", "p")], ["X3"])

    def test_drivers_that_cannot_be_used_fail(self):
        text = NETLIST.read_text()
        line = "X2 ROOT PRE VDD VDD sg13_lv_pmos ad=0.31875p pd=2.35u as=0.14925p ps=1.19u w=0.75u l=0.13u pre_layout=0"
        for garbled in (line.replace(" ad=0.31875p", ""), line.replace("VDD VDD", "VDD PRE"),
                        line.replace("ROOT PRE", "PRE PRE")):
            found = char_hand.leak_hand.devices(text.replace(line, garbled), "sap_drv_x1")
            with self.assertRaises(Failed, msg=garbled):
                char_hand.drivers(found, "ROOT", "p")

    def test_bias_with_the_output_at_either_end(self):
        x1, x2 = self.devices()[1], self.devices()[2]
        self.assertEqual(char_hand.drive_bias(x1, "ROOT", 1.2, 0.6), {"d": 0.6, "s": 0.0, "g": 1.2, "b": 0.0})
        self.assertEqual(char_hand.drive_bias(x2, "ROOT", 1.2, 1.2), {"d": 0.0, "s": 1.2, "g": 0.0, "b": 1.2})
        x1.nets["d"], x1.nets["s"] = x1.nets["s"], x1.nets["d"]
        self.assertEqual(char_hand.drive_bias(x1, "ROOT", 1.2, 0.6), {"s": 0.6, "d": 0.0, "g": 1.2, "b": 0.0})


class DelayRun(unittest.TestCase):
    rise = '"0.0557205, 0.0635721, 0.0768857, 0.10595, 0.179695"'
    fall = '"0.0783186, 0.0927307, 0.117941, 0.173103, 0.312524"'

    def check(self, text):
        with Run() as run:
            char_hand.check_delay(run.args({"tt_1p20V_25C": text}))

    def test_fixture_passes(self):
        with mock.patch("builtins.print") as printing:
            self.check(DRV)
        lines = "\n".join(str(call.args[0]) for call in printing.call_args_list)
        self.assertEqual(lines.count(": pass"), 2)
        self.assertIn("X2 (p)", lines)
        self.assertIn("X1 (n)", lines)

    def test_swapped_edges_fail(self):
        swapped = DRV.replace("cell_rise (", "SWAP (").replace("cell_fall (", "cell_rise (")
        swapped = swapped.replace("SWAP (", "cell_fall (")
        with quiet(), self.assertRaisesRegex(Failed, "delay rise.*delay fall"):
            self.check(swapped)

    def test_factor_two_fails_both_ways(self):
        for old, new in ((self.rise, self.rise.replace("0.179695", f"{0.10595 + 2 * 0.073745:.6g}")),
                         (self.fall, self.fall.replace("0.312524", f"{0.173103 + 0.5 * 0.139421:.6g}"))):
            with quiet(), self.assertRaisesRegex(Failed, "outside"):
                self.check(DRV.replace(old, new))

    def test_delay_that_does_not_grow_fails(self):
        with quiet(), self.assertRaisesRegex(Failed, "does not grow"):
            self.check(DRV.replace(self.rise, self.rise.replace("0.179695", "0.10595")))


# ---- 3: kit inverter ---------------------------------------------------------------
class KitStates(unittest.TestCase):
    first = '    leakage_power () {\n      value : 82.469;\n      when : "A&!Y";\n    }\n'
    second = '    leakage_power () {\n      value : 43.5374;\n      when : "!A&Y";\n    }\n'

    def inverter(self, text=KIT):
        return char_hand.cell(parsed(text), "sg13g2_inv_1")

    def test_report(self):
        self.assertEqual(char_hand.deck_leakage(REPORT), {"!A": 4.06588e-11, "A": 7.95287e-11})

    def test_garbled_reports_fail(self):
        text = REPORT.read_text()
        cases = {"no unit": text.replace("7.95287e-11 W", "7.95287e-11"),
                 "other unit": text.replace("e-11 W", "e-11 pW"),
                 "no number": text.replace("7.95287e-11", "7.9x"), "twice": text + "A 1e-11 W\n",
                 "zero": text.replace("7.95287e-11", "0"), "comment only": text.split("\n")[0] + "\n", "empty": ""}
        for name, garbled in cases.items():
            with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
                path = Path(folder) / "leakage.txt"
                path.write_text(garbled)
                with self.assertRaises(Failed, msg=name):
                    char_hand.deck_leakage(path)
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(Failed, "nowhere/leakage.txt"):
                char_hand.deck_leakage(Path(folder) / "nowhere/leakage.txt")

    def test_states_in_both_orders(self):
        expected = {("A", "A&!Y", 82.469), ("!A", "!A&Y", 43.5374)}
        swapped = KIT.replace(self.first + self.second, self.second + self.first)
        self.assertNotEqual(swapped, KIT)
        for kit in (KIT, swapped):
            for ours in ({"A": 8e-11, "!A": 4e-11}, {"!A": 4e-11, "A": 8e-11}):
                pairs = char_hand.matched(ours, self.inverter(kit))
                self.assertEqual({(state, when, value) for state, _, when, value in pairs}, expected)
                self.assertEqual({state: watts for state, watts, _, _ in pairs}, ours)

    def test_unmatched_states_fail(self):
        for ours, kit in (({"A": 8e-11}, KIT), ({"A": 8e-11, "!A": 4e-11, "B": 1e-11}, KIT),
                          ({"A": 8e-11, "!A": 4e-11}, KIT.replace(self.second, "")),
                          ({"A": 8e-11, "!A": 4e-11}, KIT.replace('"!A&Y"', '"A&Y"')),
                          ({"A&!Y": 8e-11, "!A": 4e-11}, KIT)):
            with self.assertRaises(Failed, msg=(ours, kit.count("leakage_power"))):
                char_hand.matched(ours, self.inverter(kit))


class KitRun(unittest.TestCase):
    def main(self, folder, *more):
        with quiet():
            return char_hand.main(["--only", "kit", "--out", str(folder), *more])

    def test_kit_inverter_passes(self):
        with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
            self.assertEqual(self.main(folder), 0)
            report = Path(folder) / "inv/char/tt_1p20V_25C/sg13g2_inv_1/leakage.txt"
            self.assertEqual(set(char_hand.deck_leakage(report)), {"A", "!A"})

    def test_kit_value_outside_fails(self):
        with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
            path = Path(folder) / "kit.lib"
            for old, new in (("value : 43.5374;", "value : 32.0;"), ("value : 82.469;", "value : 100.0;")):
                path.write_text(KIT.replace(old, new))
                self.assertEqual(self.main(folder, "--kit-lib", str(path)), 1, new)

    def test_missing_tools_and_files_fail(self):
        with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
            self.assertEqual(self.main(folder, "--apsis", str(Path(folder) / "apsis")), 1)
            self.assertEqual(self.main(folder, "--kit-setup", str(Path(folder) / "none.char")), 1)
            self.assertEqual(self.main(folder, "--kit-lib", str(Path(folder) / "none.lib")), 1)
            with self.assertRaisesRegex(Failed, "no apsis binary"):
                char_hand.run_apsis(Path(folder) / "apsis", REPORT, REPORT, folder)


# ---- 4: area -----------------------------------------------------------------------
GDS_WRITER = """
import sys
import klayout.db as db
path, name, boxes = sys.argv[1], sys.argv[2], sys.argv[3:]
layout = db.Layout()
layout.dbu = 0.001
cell = layout.create_cell(name)
for box in boxes:
    layer, datatype, left, bottom, right, top = (int(value) for value in box.split(","))
    cell.shapes(layout.layer(layer, datatype)).insert(db.Box(left, bottom, right, top))
layout.write(path)
"""


def write_gds(folder, name, *boxes):
    folder.mkdir(parents=True, exist_ok=True)
    done = subprocess.run([PYTHON, "-c", GDS_WRITER, str(folder / f"{name}.gds"), name, *boxes],
                          capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError(f"{PYTHON} could not write a GDS: {done.stderr}")


class AreaLimits(unittest.TestCase):
    widths = {"sap_drv_x1": 1.92, "dly_se_x1": 6.24}

    def check(self, ratio):
        """The area comparison with sap_drv_x1's Liberty area at boundary / ratio."""
        text = DRV.replace("area : 7.2576;", f"area : {1.92 * 3.78 / ratio:.10g};")
        with Run() as run, quiet(), mock.patch.object(char_hand, "boundary",
                                                      lambda path, name: (self.widths[name], 3.78)):
            char_hand.check_area(run.args({"tt_1p20V_25C": text}))

    def test_just_inside(self):
        for ratio in (1.000999, 0.999001):
            self.check(ratio)

    def test_just_past_both_ways(self):
        for ratio in (1.001001, 0.998999):
            with self.assertRaisesRegex(Failed, "area sap_drv_x1", msg=ratio):
                self.check(ratio)

    def test_no_cell_fails(self):
        text = DRV[:DRV.index("  cell (sap_drv_x1)")] + "}\n"
        with Run() as run, quiet(), self.assertRaisesRegex(Failed, "no cell"):
            char_hand.check_area(run.args({"tt_1p20V_25C": text}))


class AreaGds(unittest.TestCase):
    boundary = "189,4,0,0,1920,3780"

    def run_tool(self, folder, env=None):
        lib_folder(folder / "lib", {"tt_1p20V_25C": DRV})
        done = subprocess.run([PYTHON, str(TOOL), "--only", "area", "--lib", str(folder / "lib"), "--gds",
                               str(folder / "gds"), "--out", str(folder / "out")],
                              capture_output=True, text=True, env=env)
        return done.returncode, done.stdout + done.stderr

    def test_boundaries_pass(self):
        with tempfile.TemporaryDirectory(prefix="char_hand_") as name:
            folder = Path(name)
            write_gds(folder / "gds", "sap_drv_x1", self.boundary, "8,0,0,0,2500,4000")
            write_gds(folder / "gds", "dly_se_x1", "189,4,0,0,6240,3780")
            code, log = self.run_tool(folder)
            self.assertEqual(code, 0, log)
            self.assertIn("area sap_drv_x1: prBoundary 1.92 x 3.78 um", log)
            self.assertIn("area dly_se_x1: prBoundary 6.24 x 3.78 um", log)

    def test_bad_boundaries_fail(self):
        cases = {"two boxes": (self.boundary, "189,4,0,0,100,3780"), "none": ("8,0,0,0,1920,3780",),
                 "wider": ("189,4,0,0,1925,3780",), "missing": None}
        for case, boxes in cases.items():
            with tempfile.TemporaryDirectory(prefix="char_hand_") as name:
                folder = Path(name)
                if boxes:
                    write_gds(folder / "gds", "sap_drv_x1", *boxes)
                write_gds(folder / "gds", "dly_se_x1", "189,4,0,0,6240,3780")
                code, log = self.run_tool(folder)
                self.assertEqual(code, 1, case)
                self.assertIn("sap_drv_x1", log, case)

    def test_missing_klayout_module_fails(self):
        with tempfile.TemporaryDirectory(prefix="char_hand_") as name:
            folder = Path(name)
            write_gds(folder / "gds", "sap_drv_x1", self.boundary)
            write_gds(folder / "gds", "dly_se_x1", "189,4,0,0,6240,3780")
            (folder / "shadow/klayout").mkdir(parents=True)
            (folder / "shadow/klayout/__init__.py").write_text("raise ImportError('no klayout here')\n")
            code, log = self.run_tool(folder, os.environ | {"PYTHONPATH": str(folder / "shadow")})
            self.assertEqual(code, 1)
            self.assertIn("klayout Python module is missing", log)


# ---- 5: output slew ----------------------------------------------------------------
def fall_log(seconds):
    return f"Circuit: dly_se_x1\nhigh = 1.0e-03\nlow = 1.1e-03\nen_fall_s = {seconds:.9g}\n"


class SlewParts(unittest.TestCase):
    def test_point_is_the_largest_slew_and_least_load_in_either_order(self):
        values = [[1.0, 2.0], [3.0, 4.0]]
        self.assertEqual(char_hand.corner_point([0.1, 0.2], [1.0, 2.0], values), (0.2, 1.0, 3.0))
        self.assertEqual(char_hand.corner_point([0.2, 0.1], [1.0, 2.0], values), (0.2, 1.0, 1.0))
        self.assertEqual(char_hand.corner_point([0.1, 0.2], [2.0, 1.0], values), (0.2, 1.0, 4.0))

    def test_fixture_points(self):
        group = char_hand.cell(parsed(DLY_SE), "dly_se_x1")
        self.assertEqual(char_hand.corner_point(*char_hand.table(group, "EN", "PRE", "fall_transition")),
                         (3.36e6, 0.0005, 144756.0))
        self.assertEqual(char_hand.corner_point(*char_hand.table(group, "EN", "GO", "fall_transition")),
                         (3.36e6, 0.0005, 142723.0))

    def test_first_step_by_hand(self):
        # ramp 3.36 ms / 0.6 = 5.6 ms; scale 1 + 0.5 / 20; window 6 ramps plus 12 x 5.9 ms x scale;
        # gate delay 420 us x scale / 4 = 107.625 us is the least of the three bounds
        grid = char_hand.char_grid(SETUP, "ss_0p27V_m40C")
        ramp, window, step = char_hand.first_step(grid, 3.36e6, 0.0005)
        self.assertAlmostEqual(ramp, 5.6e-3)
        self.assertAlmostEqual(window, 6 * 5.6e-3 + 12 * 5.9e-3 * 1.025)
        self.assertAlmostEqual(step, 107.625e-6)
        _, _, step = char_hand.first_step(grid | {"gate_delay_ns": 1e9}, 3.36e6, 0.0005)
        self.assertAlmostEqual(step, (6 * 5.6e-3 + 12 * 5.9e-3 * 1.025) / 100)
        _, _, step = char_hand.first_step(grid | {"gate_delay_ns": 1e9, "longest_delay_ns": 1e9}, 3.36e6, 0.0005)
        self.assertAlmostEqual(step, 5.6e-3 / 4)

    def test_missing_or_garbled_setup_fails(self):
        text = SETUP.read_text()
        with tempfile.TemporaryDirectory(prefix="char_hand_") as folder:
            path = Path(folder) / "dly_se_x1.char"
            for garbled in (text.replace("[corner.ss_0p27V_m40C]", "[corner.nokit]"),
                            text.replace("self_load_ff = 20", ""), text.replace("settle       = 12", "settle = 0"),
                            text.replace("gate_delay_ns    = 420000", "gate_delay_ns = \"x\""), "[grid\n"):
                path.write_text(garbled)
                with self.assertRaises(Failed, msg=garbled[:40]):
                    char_hand.char_grid(path, "ss_0p27V_m40C")
            with self.assertRaisesRegex(Failed, "no .char file"):
                char_hand.char_grid(Path(folder) / "none.char", "ss_0p27V_m40C")

    def test_decks_drive_the_pair_as_apsis_char(self):
        pre = char_hand.slew_deck("", "x.spice", "PRE", 1e-3, 10e-3, 1e-6, 0.0005, 0.27)
        self.assertIn("vpre pre 0 pwl(0 0 0.001 0 0.002 0.27 0.011 0.27 0.012 0)", pre)
        self.assertIn("vgo go 0 pwl(0 0.27 0.001 0.27 0.002 0 0.011 0 0.012 0.27)", pre)
        self.assertIn("tran 1e-06 0.011 0 1e-06", pre)
        self.assertIn("fall=1 from=0.001", pre)
        self.assertIn("cload en 0 5e-16", pre)
        go = char_hand.slew_deck("", "x.spice", "GO", 1e-3, 10e-3, 1e-6, 0.0005, 0.27)
        self.assertIn("vgo go 0 pwl(0 0 0.001 0 0.002 0.27 0.011 0.27 0.012 0)", go)
        self.assertIn("tran 1e-06 0.021 0 1e-06", go)
        self.assertIn("fall=1 from=0.011", go)
        self.assertIn("when v(en)=0.216 fall=1", go)
        self.assertIn("when v(en)=0.054 fall=1", go)


class SlewRun(unittest.TestCase):
    def check(self, seconds, text=DLY_SE):
        with Run() as run:
            shutil.copy(NETLIST, run.path / "extracted/dly_se_x1.spice")
            logs = iter(fall_log(value) if isinstance(value, float) else value for value in seconds)
            with mock.patch.object(char_hand, "run_ngspice", side_effect=lambda *args: next(logs)):
                char_hand.check_slew(run.args({"ss_0p27V_m40C": text}, slew_setup=str(SETUP)))

    def test_just_inside_passes_in_both_senses(self):
        with mock.patch("builtins.print") as printing:
            self.check([144756e-9 / 1.049999, 142723e-9 / 0.950001])
        lines = "\n".join(str(call.args[0]) for call in printing.call_args_list)
        self.assertEqual(lines.count(": pass"), 2)
        self.assertIn("first step 107625 ns, second run 10762.5 ns", lines)

    def test_just_past_fails_in_both_senses(self):
        for seconds in ([144756e-9 / 1.050001, 142723e-9], [144756e-9, 142723e-9 / 0.949999]):
            with quiet(), self.assertRaisesRegex(Failed, "outside 0.95 to 1.05"):
                self.check(seconds)

    def test_present_liberty_against_the_converged_edge_fails(self):
        # 114.4 us and 115.4 us: the falling edges of a run with a tenth of the step
        with quiet(), self.assertRaisesRegex(Failed, "slew PRE: ratio 1.26.*slew GO: ratio 1.23"):
            self.check([114390e-9, 115400e-9])

    def test_missing_or_garbled_inputs_fail(self):
        with quiet():
            with self.assertRaisesRegex(Failed, "printed 0 times"):
                self.check(["Circuit: dly_se_x1\n", fall_log(1e-4)])
            with self.assertRaisesRegex(Failed, "no number"):
                self.check(["en_fall_s = x\n", fall_log(1e-4)])
            with self.assertRaisesRegex(Failed, "2 timing groups related to PRE"):
                self.check([144756e-9], DLY_SE.replace('related_pin : "GO"', 'related_pin : "PRE"'))
            with self.assertRaisesRegex(Failed, "ss_0p27V_m40C/apsis_ss_0p27V_m40C.lib"):
                with Run() as run:
                    shutil.copy(NETLIST, run.path / "extracted/dly_se_x1.spice")
                    char_hand.check_slew(run.args({}, slew_setup=str(SETUP)))
            with self.assertRaisesRegex(Failed, "extracted/dly_se_x1.spice"):
                with Run() as run:
                    char_hand.check_slew(run.args({"ss_0p27V_m40C": DLY_SE}, slew_setup=str(SETUP)))


# ---- command line --------------------------------------------------------------------
class CommandLine(unittest.TestCase):
    def test_missing_folders_fail(self):
        with Run() as run:
            for only in ("leakage", "delay", "area", "slew"):
                with quiet():
                    self.assertEqual(char_hand.main(["--only", only, "--lib", str(run.path / "lib"), "--extracted",
                                                     str(run.path / "extracted"), "--gds", str(run.path / "gds"),
                                                     "--out", str(run.path / "out")]), 1, only)

    def test_unknown_check_is_refused(self):
        with quiet(), self.assertRaises(SystemExit):
            char_hand.main(["--only", "power"])


if __name__ == "__main__":
    unittest.main()
