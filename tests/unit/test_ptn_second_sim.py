#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_ptn_second_sim.py: D_PTN second simulation and its comparison
# ----------------------------------------------------------------------------
import contextlib
import copy
import importlib.util
import io
import math
import tempfile
import unittest
from pathlib import Path
from unittest import mock

ROOT  = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests/cases"
spec  = importlib.util.spec_from_file_location("ptn_second_sim", ROOT / "tools/ptn_second_sim.py")
second_sim = importlib.util.module_from_spec(spec)
spec.loader.exec_module(second_sim)
Failed = second_sim.Failed

STACK_CDL     = ROOT / "cells/sap_ptn4/sap_ptn4.cdl"
AMPLIFIER_CDL = ROOT / "cells/sap_bsa_x1/sap_bsa_x1.cdl"
VDD           = 0.3
STEP          = 0.1e-6
TAU           = 5e-6


# ---- synthetic bench run -----------------------------------------------------
def ramp(t, at, width, low, high):
    if t <= at:
        return low
    if t >= at + width:
        return high
    return low + (high - low) * (t - at) / width


def bench_folder(folder, tau=TAU, printed=None):
    """A carry4 run folder of two vectors, the second the worst: GO rises at
    19 and 94 us and falls at 79 us, ROOT crosses VDD/2 0.4 us after each GO
    edge, and SB follows VDD*(1 - exp(-t/tau)) from the second ROOT crossing."""
    folder = Path(folder)
    rises, fall, stop = (19e-6, 94e-6), 79e-6, 154e-6
    root_at = rises[1] + 0.4e-6
    expected = tau * math.log(1 / (1 - 0.25))
    lines = [" time v(go) v(pre) v(root) v(s) v(sb) v(en) v(y) v(yb) v(done)"]
    for k in range(round(stop / STEP) + 1):
        t = k * STEP
        go = ramp(t, rises[0] + STEP, STEP, 0, VDD) - ramp(t, fall + STEP, STEP, 0, VDD) \
            + ramp(t, rises[1] + STEP, STEP, 0, VDD)
        pre = VDD - ramp(t, rises[0] + 0.2e-6, STEP, 0, VDD) + ramp(t, fall + 0.2e-6, STEP, 0, VDD) \
            - ramp(t, rises[1] + 0.2e-6, STEP, 0, VDD)
        root = ramp(t, rises[0] + 0.3e-6, 0.2e-6, 0, VDD) - ramp(t, fall + 0.3e-6, 0.2e-6, 0, VDD) \
            + ramp(t, rises[1] + 0.3e-6, 0.2e-6, 0, VDD)
        en = ramp(t, rises[0] + 3e-6, STEP, 0, VDD) - ramp(t, fall + 3e-6, STEP, 0, VDD) \
            + ramp(t, rises[1] + 3e-6, STEP, 0, VDD)
        sb = VDD * (1 - math.exp(-(t - root_at) / tau)) if t > root_at else 0.0
        lines.append(" ".join(f"{value:.10e}" for value in (t, go, pre, root, 0.0, sb, en, 0.0, VDD, VDD)))
    (folder / "path.txt").write_text("\n".join(lines) + "\n")
    go_points = [(0, 0), (rises[0], 0), (rises[0] + STEP, VDD), (fall, VDD), (fall + STEP, 0),
                 (rises[1], 0), (rises[1] + STEP, VDD)]
    (folder / "path.sp").write_text("* carry4 on the extracted cells\nvgo go_in 0 pwl("
                                       + " ".join(f"{t:.9g} {v:.6g}" for t, v in go_points) + ")\n.end\n")
    models = second_sim.KIT / "libs.tech/ngspice/models"
    (folder / "header.spice").write_text(f"* tt_0p30V_25C\n.lib {models}/cornerMOSlv.lib mos_tt\n"
                                         f".lib {models}/cornerMOShv.lib mos_tt\n.temp 25\n.param vdd=0.3\n")
    log = (CASES / "ptn_command.txt").read_text()
    (folder / "command.log").write_text(log.replace("d_ptn_ns = 2876.82", f"d_ptn_ns = {printed or expected * 1e9:.6g}"))
    return expected


@contextlib.contextmanager
def one_run_per_deck():
    """ngspice once for each deck and cells file; a second simulation of
    the same pair takes the first one's waveforms."""
    simulate, waves = second_sim.simulate, {}

    def once(folder, deck):
        key = (deck, (Path(folder) / "cells.spice").read_text())
        if key not in waves:
            waves[key] = simulate(folder, deck)
        return copy.deepcopy(waves[key])

    with mock.patch.object(second_sim, "simulate", once):
        yield


def bench_waves(differential_mv, root_mv=(0, 300, 300, 300)):
    """Four samples 1 us apart with S at 0 and SB at the given differential."""
    return {"time": [0.0, 1e-6, 2e-6, 3e-6], "root": [v * 1e-3 for v in root_mv],
            "s": [0.0] * 4, "sb": [v * 1e-3 for v in differential_mv]}


# ---- tests -------------------------------------------------------------------
class Capacitance(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "ptn_sap_ptn4_extracted.spice").read_text()
        self.nets = second_sim.schematic_nets(STACK_CDL.read_text(), "sap_ptn4")

    def lumped(self, text=None):
        return second_sim.extracted_capacitance(text or self.text, "sap_ptn4", self.nets)

    def test_schematic_nets(self):
        self.assertEqual(self.nets[:3], ["ROOT", "PRE", "G0"])
        for net in ("N0", "N3", "M0", "M3", "VSS"):
            self.assertIn(net, self.nets)
        self.assertEqual(len(self.nets), len(set(self.nets)))

    def test_sums_of_the_fixture(self):
        lumped = self.lumped()
        expected = {"S": 1.75, "SB": 1.7, "N0": 1.2, "N1": 1.2, "ROOT": 0.1, "VDD": 0.1, "M0": 0.3, "G0": 0.0}
        for net, femto in expected.items():
            self.assertAlmostEqual(lumped[net], femto * 1e-15, delta=1e-21, msg=net)
        self.assertNotIn("VSS", lumped)

    def test_either_order_counts_on_both(self):
        for line in ("C1 SB S 0.5f", "C1 S SB 0.5f"):
            lumped = self.lumped(self.text.replace("C1 SB S 0.5f", line))
            self.assertAlmostEqual(lumped["S"], 1.75e-15, delta=1e-21, msg=line)
            self.assertAlmostEqual(lumped["SB"], 1.7e-15, delta=1e-21, msg=line)

    def test_missing_net_fails(self):
        text = "\n".join(line for line in self.text.split("\n") if " M0 " not in f" {line.upper()} ")
        with self.assertRaisesRegex(Failed, "no net M0"):
            self.lumped(text)

    def test_extra_net_fails(self):
        with self.assertRaisesRegex(Failed, "X9 is not in the schematic"):
            self.lumped(self.text.replace("C6 m0 VSS 0.3f", "C6 x9 VSS 0.3f"))

    def test_garbled_capacitor_fails(self):
        for line in ("C6 m0 VSS abc", "C6 m0 VSS", "C6 m0 VSS -0.3f", "C6 m0 m0 0.3f", "C6 m0 VSS 0.3f 1"):
            with self.assertRaises(Failed, msg=line):
                self.lumped(self.text.replace("C6 m0 VSS 0.3f", line))

    def test_other_cell_fails(self):
        with self.assertRaises(Failed):
            self.lumped(self.text.replace("sap_ptn4", "sap_other"))

    def test_numbers(self):
        self.assertAlmostEqual(second_sim.number("1.2578e-16"), 1.2578e-16)
        self.assertAlmostEqual(second_sim.number("55.5f"), 55.5e-15)
        for word in ("f1", "nan", ""):
            with self.assertRaises(Failed, msg=word):
                second_sim.number(word)


class Schematic(unittest.TestCase):
    def test_capacitors_inside_the_cell(self):
        text = second_sim.schematic_with(STACK_CDL.read_text(), "sap_ptn4", [("S", "SB", 1e-15), ("N0", "VSS", 2e-15)])
        _, body = second_sim.subcircuit(text, "sap_ptn4")
        self.assertIn("CX0 S SB 1e-15", body)
        self.assertIn("CX1 N0 VSS 2e-15", body)
        self.assertTrue(any(line.startswith("XMNP3 ") for line in body))

    def test_capacitors_keep_their_nets(self):
        text = (CASES / "ptn_sap_ptn4_extracted.spice").read_text()
        nets = second_sim.schematic_nets(STACK_CDL.read_text(), "sap_ptn4")
        capacitors = second_sim.extracted_capacitors(text, "sap_ptn4", nets)
        self.assertIn(("SB", "S", 0.5e-15), capacitors)
        self.assertNotIn(("S", "VSS", 0.5e-15), capacitors)

    def test_other_schematic_fails(self):
        with self.assertRaises(Failed):
            second_sim.schematic_with(".SUBCKT other A B\n.ENDS\n", "sap_ptn4", [("A", "B", 1e-15)])
        with self.assertRaises(Failed):
            second_sim.schematic_nets(".SUBCKT sap_ptn4 A B\nR1 A B 1k\n.ENDS\n", "sap_ptn4")


class BenchLog(unittest.TestCase):
    def setUp(self):
        self.text = (CASES / "ptn_command.txt").read_text()

    def test_fixture(self):
        found = second_sim.bench_log(self.text)
        self.assertEqual((found["index"], found["name"], found["a"], found["b"], found["ci"]),
                         (1, "propagate, CI low", 0b1111, 0, 0))
        self.assertAlmostEqual(found["d_ptn"], 2876.82e-9)

    def test_bad_logs_fail(self):
        cases = {
            "no d_ptn": self.text.replace("d_ptn_ns = 2876.82\n", ""),
            "d_ptn twice": self.text + "d_ptn_ns = 2876.82\n",
            "d_ptn garbled": self.text.replace("2876.82", "n/a"),
            "d_ptn empty": self.text.replace("2876.82", ""),
            "d_ptn zero": self.text.replace("2876.82", "0"),
            "no worst vector": self.text.replace("worst vector 1", "vector 1"),
            "worst vector twice": "worst vector 0: propagate, CI high, operands 1111 and 0000, carry in 1\n" + self.text,
            "short operand": self.text.replace("operands 1111", "operands 111"),
        }
        for name, text in cases.items():
            with self.assertRaises(Failed, msg=name):
                second_sim.bench_log(text)

    def test_operands(self):
        vector = {"a": 0b1110, "b": 0, "ci": 1}
        levels = second_sim.operand_levels(vector, VDD)
        self.assertEqual([levels[f"p{bit}"] for bit in range(4)], [0, VDD, VDD, VDD])
        self.assertEqual([levels[f"pb{bit}"] for bit in range(4)], [VDD, 0, 0, 0])
        self.assertEqual([levels[f"g{bit}"] for bit in range(4)], [0] * 4)
        self.assertEqual([levels[f"gb{bit}"] for bit in range(4)], [VDD] * 4)
        self.assertEqual((levels["ci"], levels["cib"]), (VDD, 0))
        self.assertEqual(second_sim.carry_out(vector), 0)
        self.assertEqual(second_sim.carry_out({"a": 0b1111, "b": 0, "ci": 1}), 1)

    def test_deck_parameters(self):
        self.assertEqual(second_sim.header_vdd("* tt\n.param vdd=0.3\n"), 0.3)
        for text in ("* no vdd\n", ".param vdd=0.3\n.param vdd=0.3\n", ".param vdd=low\n", ".param vdd=0\n"):
            with self.assertRaises(Failed, msg=text):
                second_sim.header_vdd(text)
        self.assertEqual(second_sim.deck_parameter(".param c_island = 5.97f\n", "c_island"), 5.97e-15)
        with self.assertRaises(Failed):
            second_sim.deck_parameter(".param setup = 0.25\n", "c_island")


class Window(unittest.TestCase):
    def test_go_edges(self):
        rises, falls = second_sim.go_edges("vgo go_in 0 pwl(0 0 1e-6 0 1.1e-6 0.3 5e-6 0.3 5.1e-6 0 8e-6 0 8.1e-6 0.3)",
                                           VDD)
        self.assertEqual((rises, falls), ([1e-6, 8e-6], [5e-6]))
        for deck in ("* no source\n", "vgo go_in 0 pwl(0 0 1e-6)\n", "vgo go_in 0 pwl(0 0 1e-6 x)\n"):
            with self.assertRaises(Failed, msg=deck):
                second_sim.go_edges(deck, VDD)

    def test_window_in_either_order(self):
        waves = {"time": [0.0, 10e-6, 10.1e-6, 20e-6], "go": [0.0, 0.0, VDD, VDD]}
        for falls in ([2e-6, 6e-6, 15e-6, 18e-6], [18e-6, 15e-6, 6e-6, 2e-6]):
            begin, end, go = second_sim.bench_window(waves, [10e-6], falls, 0, VDD)
            self.assertAlmostEqual(begin, 8e-6)
            self.assertAlmostEqual(end, 15e-6)
            self.assertAlmostEqual(go, 10.05e-6)

    def test_missing_vector_or_edge_fails(self):
        waves = {"time": [0.0, 10e-6, 20e-6], "go": [0.0, 0.0, 0.0]}
        with self.assertRaises(Failed):
            second_sim.bench_window(waves, [5e-6], [], 1, VDD)
        with self.assertRaises(Failed):
            second_sim.bench_window(waves, [5e-6], [], 0, VDD)

    def test_pwl_copy(self):
        text = second_sim.pwl_copy([0.0, 1e-6, 2e-6, 3e-6], [0.0, 0.1, 0.2, 0.3], 0.5e-6, 2.5e-6)
        self.assertEqual(text, "pwl(0 0.05 5e-07 0.1 1.5e-06 0.2 2e-06 0.25)")

    def test_waveform_file(self):
        self.assertEqual(second_sim.read_waves(" time v(s)\n 0 1\n 1 2\n")["s"], [1.0, 2.0])
        for text in ("", " time v(s)\n 0 1\n", " time v(s)\n 0 1\n 1\n", " time v(s)\n 0 1\n 1 x\n", " t v(s)\n 0 1\n 1 2\n"):
            with self.assertRaises(Failed, msg=text):
                second_sim.read_waves(text)


class Measurement(unittest.TestCase):
    def test_first_crossing_by_interpolation(self):
        t = [0.0, 1.0, 2.0, 3.0, 4.0]
        self.assertAlmostEqual(second_sim.crossing(t, [0, 1, 0, 1, 0], 0.5, True, 0, 4), 0.5)
        self.assertAlmostEqual(second_sim.crossing(t, [0, 1, 0, 1, 0], 0.5, True, 1, 4), 2.5)
        self.assertAlmostEqual(second_sim.crossing(t, [0, 1, 0, 1, 0], 0.5, False, 0, 4), 1.5)
        self.assertIsNone(second_sim.crossing(t, [0, 1, 0, 1, 0], 0.5, True, 0.6, 2.4))

    def test_d_ptn(self):
        # ROOT crosses 150 mV at 0.5 us and SB - S crosses 75 mV at 2.5 us.
        found = second_sim.d_ptn(bench_waves([0, 50, 50, 100]), 0, 0.0, 3e-6, VDD, 0.25)
        self.assertAlmostEqual(found, 2e-6, delta=1e-15)

    def test_winner_follows_the_carry(self):
        waves = bench_waves([0, 50, 50, 100])
        waves["s"], waves["sb"] = waves["sb"], waves["s"]
        self.assertAlmostEqual(second_sim.d_ptn(waves, 1, 0.0, 3e-6, VDD, 0.25), 2e-6, delta=1e-15)
        with self.assertRaises(Failed):
            second_sim.d_ptn(waves, 0, 0.0, 3e-6, VDD, 0.25)

    def test_crossing_that_never_comes_fails(self):
        with self.assertRaisesRegex(Failed, "did not reach"):
            second_sim.d_ptn(bench_waves([0, 50, 70, 74.9]), 0, 0.0, 3e-6, VDD, 0.25)
        with self.assertRaisesRegex(Failed, "did not reach"):
            second_sim.d_ptn(bench_waves([0, 50, 50, 100]), 0, 0.0, 2e-6, VDD, 0.25)
        with self.assertRaisesRegex(Failed, "ROOT"):
            second_sim.d_ptn(bench_waves([0, 50, 50, 100], root_mv=(0, 100, 140, 149)), 0, 0.0, 3e-6, VDD, 0.25)


class Comparison(unittest.TestCase):
    def test_ratio_bounds(self):
        self.assertAlmostEqual(second_sim.ratio(70.0, 100.0), 0.7)
        self.assertAlmostEqual(second_sim.ratio(140.0, 100.0), 1.4)
        self.assertAlmostEqual(second_sim.ratio(70.1, 100.0), 0.701)
        self.assertAlmostEqual(second_sim.ratio(139.9, 100.0), 1.399)
        for second in (69.9, 140.1):
            with self.assertRaises(Failed, msg=second):
                second_sim.ratio(second, 100.0)

    def test_factor_of_two_both_ways(self):
        for second, bench in ((50.0, 100.0), (100.0, 50.0)):
            with self.assertRaises(Failed, msg=(second, bench)):
                second_sim.ratio(second, bench)

    def test_no_delay_fails(self):
        for second, bench in ((0.0, 100.0), (100.0, 0.0), (-80.0, -100.0)):
            with self.assertRaises(Failed, msg=(second, bench)):
                second_sim.ratio(second, bench)

    def test_missing_inputs_fail(self):
        with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()), \
                contextlib.redirect_stderr(io.StringIO()) as errors:
            self.assertEqual(second_sim.main(["--run", str(Path(folder) / "absent"), "--out", folder]), 1)
            self.assertIn("ptn_second_sim:", errors.getvalue())


class Simulation(unittest.TestCase):
    def options(self, run, out):
        return ["--run", str(run), "--out", str(out),
                "--extracted", str(CASES / "ptn_sap_ptn4_extracted.spice"),
                "--bsa-extracted", str(CASES / "ptn_sap_bsa_x1_extracted.spice"),
                "--schematic", str(STACK_CDL), "--bsa-schematic", str(AMPLIFIER_CDL),
                "--bsa-deck", str(ROOT / "benches/bsa.sp")]

    # The three runs below differ in the bench's figures alone, so their
    # second simulations are one deck, which ngspice runs once.
    def test_synthetic_bench(self):
        with tempfile.TemporaryDirectory() as folder, one_run_per_deck():
            run = Path(folder) / "run"
            run.mkdir()
            expected = bench_folder(run)
            found = second_sim.second_simulation(
                run, Path(folder) / "out", {"sap_ptn4": STACK_CDL, "sap_bsa_x1": AMPLIFIER_CDL},
                {"sap_ptn4": CASES / "ptn_sap_ptn4_extracted.spice",
                 "sap_bsa_x1": CASES / "ptn_sap_bsa_x1_extracted.spice"}, ROOT / "benches/bsa.sp")
            self.assertAlmostEqual(found["replay"], expected, delta=1e-3 * expected)
            self.assertAlmostEqual(found["table"]["sap_ptn4"]["S"], 1.75e-15, delta=1e-21)
            self.assertAlmostEqual(found["table"]["sap_bsa_x1"]["NB"], 0.5e-15, delta=1e-21)
            self.assertTrue(0 < found["second"] < 50e-6, found["second"])
            deck = (Path(folder) / "out/second.sp").read_text()
            self.assertIn("cisland xbsa.nn 0 5.97e-15", deck)
            # vector 1 has carry out 0, so SB wins and its input carries the offset
            offset = second_sim.offset_v(AMPLIFIER_CDL.read_text(), second_sim.MISMATCH.read_text())
            self.assertIn(f"voff_sb sb_in sb {-offset:.6g}", deck)
            self.assertIn("voff_s s_in s 0", deck)

            # A bench value 1.35 times shorter passes, one 0.6 times shorter fails.
            second = found["second"]
            for bench, code in ((second / 1.35, 0), (second / 0.6, 1)):
                bench_folder(run, tau=bench / math.log(4 / 3))
                with contextlib.redirect_stdout(io.StringIO()) as printed, \
                        contextlib.redirect_stderr(io.StringIO()) as errors:
                    self.assertEqual(second_sim.main(self.options(run, Path(folder) / "out")), code, errors.getvalue())
                self.assertIn("d_ptn_ns: bench", printed.getvalue())
                if code:
                    self.assertIn("is outside 0.7 to 1.4", errors.getvalue())

    def test_printed_value_off_its_waveforms_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            run = Path(folder) / "run"
            run.mkdir()
            expected = bench_folder(run)
            bench_folder(run, printed=expected * 1.01e9)
            with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
                self.assertEqual(second_sim.main(self.options(run, Path(folder) / "out")), 1)
            self.assertIn("waveforms give", errors.getvalue())

    def test_missing_or_garbled_setup_differential_fails(self):
        for line in ("", "setup_pct = 25%\n", "setup_pct = 125\n"):
            with tempfile.TemporaryDirectory() as folder:
                run = Path(folder) / "run"
                run.mkdir()
                bench_folder(run)
                log = run / "command.log"
                log.write_text(log.read_text().replace("setup_pct = 25\n", line))
                with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()) as errors:
                    self.assertEqual(second_sim.main(self.options(run, Path(folder) / "out")), 1, line)
                self.assertIn("setup", errors.getvalue())

    def test_ngspice_error_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(Failed):
                second_sim.simulate(Path(folder), "* broken\nxnone a b no_such_cell\n.tran 1n 10n\n.end\n")


if __name__ == "__main__":
    unittest.main()
