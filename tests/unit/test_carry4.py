#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_carry4.py: carry4 bench vectors, offset and measurements
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import tempfile
import math
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
spec  = importlib.util.spec_from_file_location("carry4", ROOT / "benches/carry4.py")
carry4 = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carry4)
Failed = carry4.Failed
spec  = importlib.util.spec_from_file_location("carry4_plot", ROOT / "tools/carry4_plot.py")
plot  = importlib.util.module_from_spec(spec)
spec.loader.exec_module(plot)

PAIR = """.SUBCKT pair S SB NB TA TB VSS
MN1 TA S NB VSS sg13_lv_nmos w={w} l={l}
MN2 TB SB NB VSS sg13_lv_nmos w={w2} l={l}
MPX TA TB VSS VSS sg13_lv_pmos w=0.15u l=0.13u
.ENDS
"""
MISMATCH = ".param sg13g2_lv_nmos_delvto_mm  = 0.0039\n.param sg13g2_lv_pmos_delvto_mm  = 0.0022\n"


def pair(w="0.15u", l="0.25u", w2=None):
    return PAIR.format(w=w, l=l, w2=w2 or w)


class Offset(unittest.TestCase):
    def test_hand_value_of_the_paper_pair(self):
        # 3 * sqrt(2) * 3.9 mV / sqrt(0.15 * 0.25) = 85.45 mV
        self.assertAlmostEqual(carry4.offset_v(pair(), MISMATCH) * 1e3, 85.45, delta=0.01)

    def test_wider_pair_of_the_plan(self):
        # 0.6/1.0 um: 3 * sqrt(2) * 3.9 / sqrt(0.6) = 21.36 mV
        self.assertAlmostEqual(carry4.offset_v(pair("0.6u", "1.0u"), MISMATCH) * 1e3, 21.36, delta=0.01)

    def test_kit_library_gives_the_same(self):
        self.assertAlmostEqual(carry4.offset_v(pair(), carry4.MISMATCH.read_text()) * 1e3, 85.45, delta=0.01)

    def test_schematic_pair_is_read(self):
        self.assertGreater(carry4.offset_v(carry4.BSA_CDL.read_text(), MISMATCH), 0)

    def test_unequal_pair_fails(self):
        with self.assertRaises(Failed):
            carry4.offset_v(pair(w2="0.30u"), MISMATCH)

    def test_missing_half_fails(self):
        with self.assertRaises(Failed):
            carry4.offset_v(pair().replace("MN2 TB SB", "MN2 TB XX"), MISMATCH)

    def test_pmos_pair_fails(self):
        with self.assertRaises(Failed):
            carry4.offset_v(pair().replace("S NB VSS sg13_lv_nmos", "S NB VSS sg13_lv_pmos"), MISMATCH)

    def test_missing_parameter_fails(self):
        with self.assertRaises(Failed):
            carry4.offset_v(pair(), ".param sg13g2_lv_pmos_delvto_mm = 0.0022\n")

    def test_garbled_size_fails(self):
        with self.assertRaises(Failed):
            carry4.offset_v(pair(w="wide"), MISMATCH)


class Vectors(unittest.TestCase):
    def test_set(self):
        every = carry4.vectors()
        self.assertEqual(len(every), 2 + 2 * carry4.BITS + carry4.RANDOM)
        self.assertEqual([(v["a"], v["b"], v["ci"], v["carry"]) for v in every[:2]], [(15, 0, 1, 1), (15, 0, 0, 0)])
        for bit in range(carry4.BITS):
            generate, kill = every[2 + 2 * bit], every[3 + 2 * bit]
            self.assertEqual((generate["a"] & generate["b"], generate["carry"]), (1 << bit, 1))
            self.assertEqual(((kill["a"] | kill["b"]) & (1 << bit), kill["ci"], kill["carry"]), (0, 1, 0))

    def test_fixed_seed(self):
        self.assertEqual(carry4.vectors(), carry4.vectors())

    def test_carry(self):
        self.assertEqual(carry4.carry_out(8, 8, 0), 1)
        self.assertEqual(carry4.carry_out(7, 8, 0), 0)
        self.assertEqual(carry4.carry_out(7, 8, 1), 1)


class Crossing(unittest.TestCase):
    times = [0.0, 1.0, 2.0, 3.0]
    values = [0.0, 0.0, 1.0, 1.0]

    def test_interpolated(self):
        self.assertAlmostEqual(carry4.crossing(self.times, self.values, 0.25, True, 0, 3), 1.25)

    def test_just_inside_and_just_outside_the_window(self):
        self.assertAlmostEqual(carry4.crossing(self.times, self.values, 0.25, True, 0, 1.2501), 1.25)
        self.assertIsNone(carry4.crossing(self.times, self.values, 0.25, True, 0, 1.2499))
        self.assertIsNone(carry4.crossing(self.times, self.values, 0.25, True, 1.2501, 3))

    def test_sense(self):
        self.assertIsNone(carry4.crossing(self.times, self.values, 0.25, False, 0, 3))
        self.assertAlmostEqual(carry4.crossing(self.times, [1 - v for v in self.values], 0.75, False, 0, 3), 1.25)

    def test_never(self):
        self.assertIsNone(carry4.crossing(self.times, [0.0] * 4, 0.25, True, 0, 3))


def waves(carry=1, done=True, winner=0.3, loser=0.0, setup_at=2.0, nb=None):
    """Hand-made waveforms of one vector: GO at 1, ROOT at 1.5, setup at
    setup_at, EN at 4, winning output at 5, DONE at 6, NB at 0 V unless
    given."""
    times = [0.0, 1.0, 1.5, 2.0, 3.0, 4.0, 5.0, 6.0, 7.0, 8.0]

    def edge(at, high=0.3):
        return [0.0 if t < at else high for t in times]
    differential = [0.0 if t < setup_at else 0.2 for t in times]
    high, low = ("s", "sb") if carry else ("sb", "s")
    out = {"time": times, "go": edge(1.0), "pre": [0.3] * 10, "root": edge(1.5), high: differential, low: [0.0] * 10,
           "en": edge(4.0), "done": edge(6.0) if done else [0.0] * 10, carry4.NB: nb or [0.0] * 10}
    win, lose = ("y", "yb") if carry else ("yb", "y")
    out[win] = edge(5.0, winner)
    out[lose] = [loser] * 10
    return out


class Measure(unittest.TestCase):
    vector = {"carry": 1}

    def test_right_vector(self):
        found = carry4.measure(waves(), self.vector, 0.0, 1.0, 8.0, 0.3, 0.25)
        self.assertEqual(found["faults"], [])
        parts = carry4.terms(found)
        self.assertAlmostEqual(sum(parts[name] for name in ("d_driver", "d_ptn", "d_wait", "d_bsa", "d_nor")),
                               parts["d_carry"])
        self.assertGreater(parts["d_wait"], 0)

    def test_se_margin_by_hand(self):
        # GO 0.5, ROOT 1.25, EN 3.5 halfway between samples; the 0.075 V
        # differential comes 0.375 of the way from 1.5 to 2, at 1.6875
        parts = carry4.terms(carry4.measure(waves(), self.vector, 0.0, 1.0, 8.0, 0.3, 0.25))
        self.assertAlmostEqual(parts["d_ptn"], 1.6875 - 1.25)
        self.assertAlmostEqual(parts["se_margin_pct"], 100 * (3.5 - 1.6875) / (1.6875 - 0.5))

    def test_early_enable_gives_a_negative_margin(self):
        parts = carry4.terms(carry4.measure(waves(setup_at=5.0), self.vector, 0.0, 1.0, 8.0, 0.3, 0.25))
        self.assertLess(parts["se_margin_pct"], 0)

    def test_wrong_output_is_an_error(self):
        found = carry4.measure(waves(loser=0.3), self.vector, 0.0, 1.0, 8.0, 0.3, 0.25)
        self.assertEqual(len(found["faults"]), 1)

    def test_output_just_inside_and_outside_ten_percent(self):
        self.assertEqual(carry4.measure(waves(winner=0.2701), self.vector, 0, 1, 8, 0.3, 0.25)["faults"], [])
        self.assertEqual(len(carry4.measure(waves(winner=0.2699), self.vector, 0, 1, 8, 0.3, 0.25)["faults"]), 1)
        self.assertEqual(carry4.measure(waves(loser=0.0299), self.vector, 0, 1, 8, 0.3, 0.25)["faults"], [])
        self.assertEqual(len(carry4.measure(waves(loser=0.0301), self.vector, 0, 1, 8, 0.3, 0.25)["faults"]), 1)

    def test_done_never_rising_is_an_error_and_no_delay(self):
        found = carry4.measure(waves(done=False), self.vector, 0.0, 1.0, 8.0, 0.3, 0.25)
        self.assertEqual(len(found["faults"]), 2)
        self.assertIsNone(carry4.terms(found))

    def test_done_after_the_window_is_an_error(self):
        # DONE crosses 0.15 V at 5.5, after this window's end
        found = carry4.measure(waves(), self.vector, 0.0, 1.0, 5.4, 0.3, 0.25)
        self.assertTrue(found["faults"])

    def test_other_sense(self):
        found = carry4.measure(waves(carry=0), {"carry": 0}, 0.0, 1.0, 8.0, 0.3, 0.25)
        self.assertEqual(found["faults"], [])

    def test_lowest_nb_counts_from_go_to_the_window_end(self):
        # samples at 0, 1, 1.5, 2, 3, 4, 5, 6, 7, 8: a dip before GO and one
        # after the window's end are left out
        nb = [-0.2, 0.0, -0.01, -0.03, -0.06, -0.04, 0.0, 0.0, -0.09, -0.3]
        self.assertAlmostEqual(carry4.measure(waves(nb=nb), self.vector, 0.0, 1.0, 6.5, 0.3, 0.25)["nb_min"], -0.06)
        self.assertAlmostEqual(carry4.measure(waves(nb=nb), self.vector, 0.0, 1.0, 7.0, 0.3, 0.25)["nb_min"], -0.09)

    def test_missing_nb_fails(self):
        found = waves()
        del found[carry4.NB]
        with self.assertRaises(KeyError):
            carry4.measure(found, self.vector, 0.0, 1.0, 8.0, 0.3, 0.25)


class Worst(unittest.TestCase):
    def found(self, setup):
        return {"go": 1.0, "setup": setup}

    def test_both_orders(self):
        self.assertEqual(carry4.worst([self.found(2.0), self.found(3.0)]), 1)
        self.assertEqual(carry4.worst([self.found(3.0), self.found(2.0)]), 0)

    def test_never_reached_is_worst(self):
        self.assertEqual(carry4.worst([self.found(9.0), self.found(None)]), 1)
        self.assertEqual(carry4.worst([self.found(None), self.found(9.0)]), 0)

    def test_tie_keeps_the_first(self):
        self.assertEqual(carry4.worst([self.found(2.0), self.found(2.0)]), 0)

    def test_missing_go_fails(self):
        with self.assertRaises(Failed):
            carry4.worst([{"go": None, "setup": 2.0}])

    def test_empty_fails(self):
        with self.assertRaises(Failed):
            carry4.worst([])


class Inputs(unittest.TestCase):
    def test_waves(self):
        columns = carry4.read_waves(" time v(go)\n 0 0\n 1 0.3\n")
        self.assertEqual(columns["go"], [0.0, 0.3])

    def test_garbled_waves_fail(self):
        for text in ("", " time v(go)\n", " time v(go)\n 0 0\n 1\n", " time v(go)\n 0 0\n 1 nan?\n",
                     " t v(go)\n 0 0\n 1 0.3\n", " time v(go)\n 0 0\n 1 nan\n"):
            with self.assertRaises(Failed):
                carry4.read_waves(text)

    def test_printed(self):
        self.assertEqual(carry4.printed("en_done_ns = 4.5\n", "en_done_ns"), 4.5)
        for text in ("", "en_done_ns = 4.5\nen_done_ns = 4.6\n", "en_done_ns = failed\n"):
            with self.assertRaises(Failed):
                carry4.printed(text, "en_done_ns")

    def test_window(self):
        timing = carry4.Timing(2.0, 1.0, 0.3)
        self.assertEqual(timing.window, 7.0)
        self.assertEqual(timing.end(0), timing.start(1))
        with self.assertRaises(Failed):
            carry4.Timing(0.0, 1.0, 0.3)
        with self.assertRaises(Failed):
            carry4.Timing(1.0, -1.0, 0.3)

    def test_settings_by_supply(self):
        self.assertIn("abstol=1e-15", carry4.settings(0.3)[0])
        self.assertIn("abstol=1e-15", carry4.settings(0.5999)[0])
        self.assertIn("chgtol=1e-16", carry4.settings(0.3)[0])
        self.assertNotIn("chgtol", carry4.settings(1.2)[0])
        self.assertNotIn("abstol", carry4.settings(0.6)[0])
        self.assertNotIn("abstol", carry4.settings(1.2)[0])
        self.assertEqual(carry4.Timing(8.0, 1.0, 0.3).step, 8.0 / 80)
        self.assertEqual(carry4.Timing(8.0, 1.0, 1.2).step, 8.0 / 20)

    def test_pwl_times_must_rise(self):
        with self.assertRaises(Failed):
            carry4.pwl([(0.0, 0.0), (1.0, 1.0), (1.0, 0.0)])


class BsaFigures(unittest.TestCase):
    def test_setup_share(self):
        self.assertAlmostEqual(carry4.setup_share("setup_pct = 13\n"), 0.13)
        for text in ("", "setup_pct = 0\n", "setup_pct = 100\n", "setup_pct = -5\n", "setup_pct = 1e\n",
                     "setup_pct = 13\nsetup_pct = 17\n"):
            with self.assertRaises(Failed, msg=text):
                carry4.setup_share(text)

    def test_offset_just_inside_and_just_outside(self):
        offset = 21.36e-3
        self.assertAlmostEqual(carry4.same_offset("offset_mv = 21.40\n", offset), 21.40e-3)
        self.assertAlmostEqual(carry4.same_offset("offset_mv = 21.32\n", offset), 21.32e-3)
        for text in ("offset_mv = 21.42\n", "offset_mv = 21.30\n", "offset_mv = 85.45\n", "", "offset_mv = x\n"):
            with self.assertRaises(Failed, msg=text):
                carry4.same_offset(text, offset)

    def test_bench_offset_is_the_schematic_pair(self):
        deck = carry4.BSA_DECK.read_text()
        stated = [line.split("=", 1)[1].strip() for line in deck.splitlines() if line.startswith(".param offset")]
        self.assertEqual(len(stated), 1)
        computed = carry4.offset_v(carry4.BSA_CDL.read_text(), carry4.MISMATCH.read_text())
        carry4.same_offset(f"offset_mv = {carry4.number(stated[0]) * 1e3}\n", computed)


class Parts(unittest.TestCase):
    def test_both_sides_of_the_split(self):
        count = carry4.RANDOM
        self.assertEqual(carry4.part_of(0, count), (0, 0))
        self.assertEqual(carry4.part_of(15, count), (0, 15))
        self.assertEqual(carry4.part_of(16, count), (1, 0))
        self.assertEqual(carry4.part_of(31, count), (1, 15))
        self.assertEqual([carry4.part_name("path", part) for part in (0, 1)], ["path", "path_1"])

    def test_vector_files_on_both_sides_of_each_boundary(self):
        self.assertEqual(carry4.PATH_SET, 10)
        self.assertEqual(carry4.vector_file(0), ("path", 0))
        self.assertEqual(carry4.vector_file(4), ("path", 4))
        self.assertEqual(carry4.vector_file(5), ("path_1", 0))
        self.assertEqual(carry4.vector_file(9), ("path_1", 4))
        self.assertEqual(carry4.vector_file(10), ("random", 0))
        self.assertEqual(carry4.vector_file(25), ("random", 15))
        self.assertEqual(carry4.vector_file(26), ("random_1", 0))
        self.assertEqual(carry4.vector_file(41), ("random_1", 15))
        for index in (-1, 42):
            with self.assertRaises(Failed, msg=index):
                carry4.vector_file(index)

    def test_path_set_is_the_structured_vectors(self):
        names = [vector["name"] for vector in carry4.vectors()[:carry4.PATH_SET]]
        self.assertTrue(all(not name.startswith("random") for name in names))
        self.assertTrue(carry4.vectors()[carry4.PATH_SET]["name"].startswith("random"))

    def test_each_vector_is_measured_in_its_own_part(self):
        timing = carry4.Timing(1.0, 1.0, 1.2)
        vector_list = [{"name": "first", "carry": 1}, {"name": "second", "carry": 0}]
        found = carry4.measure_run([slot_waves(timing, "y"), slot_waves(timing, "yb")], vector_list, timing, 0.3, 0.25)
        self.assertEqual([item["faults"] for item in found], [[], []])
        found = carry4.measure_run([slot_waves(timing, "yb"), slot_waves(timing, "y")], vector_list, timing, 0.3, 0.25)
        self.assertTrue(all(item["faults"] for item in found))


def slot_waves(timing, winner, done_at=None):
    """Waveforms of one slot in which every signal steps up with GO, or DONE
    at done_at after GO where given, run a little past the slot's end as the
    bench runs past its last slot."""
    end = timing.end(0)
    rows = {"time": [], **{name: [] for name in ("go", "pre", "root", "s", "sb", "en", "y", "yb", "done", carry4.NB)}}
    for k in range(405):
        t = end * k / 400
        on = 0.3 if t > timing.go_at(0) else 0.0
        done = on if done_at is None else (0.3 if t > timing.go_at(0) + done_at else 0.0)
        for name, value in (("time", t), ("go", on), ("pre", 0), ("root", on), ("en", on), ("done", done),
                            ("s", on if winner == "y" else 0), ("sb", on if winner == "yb" else 0),
                            ("y", on if winner == "y" else 0), ("yb", on if winner == "yb" else 0),
                            (carry4.NB, -on / 5)):
            rows[name].append(value)
    return rows


class Window(unittest.TestCase):
    """The path set's worst GO-to-setup time sizes the window; a slower
    vector of the others widens it past their slots."""

    def found(self, setup):
        return {"go": 1.0, "setup": None if setup is None else 1.0 + setup}

    def test_path_set_sets_the_window_in_both_orders(self):
        path = [self.found(2.0), self.found(3.0)]
        self.assertEqual(carry4.window_setter(path, [self.found(1.0), self.found(2.5)]), 1)
        self.assertEqual(carry4.window_setter(path[::-1], [self.found(2.5), self.found(1.0)]), 0)

    def test_slower_random_vector_sets_the_window_in_both_orders(self):
        path = [self.found(2.0), self.found(3.0)]
        self.assertEqual(carry4.window_setter(path, [self.found(1.0), self.found(3.5)]), 3)
        self.assertEqual(carry4.window_setter(path, [self.found(3.5), self.found(1.0)]), 2)
        self.assertEqual(carry4.window_setter(path, [self.found(3.0001), self.found(1.0)]), 2)

    def test_tie_stays_with_the_path_set(self):
        self.assertEqual(carry4.window_setter([self.found(3.0)], [self.found(3.0)]), 0)

    def test_random_vector_that_never_reached_it_sets_it(self):
        self.assertEqual(carry4.window_setter([self.found(3.0)], [self.found(1.0), self.found(None)]), 2)

    def test_missing_go_or_empty_path_set_fails(self):
        with self.assertRaises(Failed):
            carry4.window_setter([self.found(3.0)], [{"go": None, "setup": 2.0}])
        with self.assertRaises(Failed):
            carry4.window_setter([], [self.found(3.0)])

    def test_window_just_inside_and_just_past_the_slot(self):
        timing = carry4.Timing(1.0, 1.0, 0.3)
        vector_list = [{"name": "random 0", "carry": 1}]
        waves = [slot_waves(timing, "y")]
        inside = timing.window * (1 + 0.5 * carry4.SLOT_TOLERANCE)
        self.assertEqual(carry4.measure_run(waves, vector_list, timing, 0.3, 0.25, inside)[0]["faults"], [])
        self.assertEqual(carry4.measure_run(waves, vector_list, timing, 0.3, 0.25, timing.window * 0.999)[0]["faults"],
                         [])
        past = timing.window * (1 + 2 * carry4.SLOT_TOLERANCE)
        self.assertEqual(carry4.measure_run(waves, vector_list, timing, 0.3, 0.25, past)[0]["faults"],
                         ["the window ends 4 s after GO, past its simulated slot, which ends 4 s after GO"])

    def test_a_slower_random_vector_counts_as_wrong_with_both_times(self):
        # The path set's worst reached setup 1 s after GO, so the random run's
        # slot holds a window of 3 * 1 + 1 s; a random vector at 1.5 s widens it.
        slot = carry4.Timing(1.0, 1.0, 0.3)
        window = carry4.window_of(1.5, 1.0)
        found = carry4.measure_run([slot_waves(slot, "y")], [{"name": "random 0", "carry": 1}], slot, 0.3, 0.25, window)
        self.assertEqual(found[0]["faults"], ["the window ends 5.5 s after GO, past its simulated slot, which ends 4 s "
                                              "after GO"])

    def test_window_without_end_counts_as_wrong(self):
        slot = carry4.Timing(1.0, 1.0, 0.3)
        window = carry4.window_of(math.inf, 1.0)
        found = carry4.measure_run([slot_waves(slot, "y")], [{"name": "random 0", "carry": 1}], slot, 0.3, 0.25, window)
        self.assertEqual(len(found[0]["faults"]), 1)
        self.assertIn("no end", found[0]["faults"][0])

    def test_judged_at_the_end_of_the_window_not_the_slot(self):
        # DONE rises 3 s after GO: inside a slot of 4 s, after a window of 2.5 s
        timing = carry4.Timing(1.0, 1.0, 0.3)
        waves = [slot_waves(timing, "y", done_at=3.0)]
        self.assertEqual(carry4.measure_run(waves, [{"name": "x", "carry": 1}], timing, 0.3, 0.25)[0]["faults"], [])
        self.assertTrue(carry4.measure_run(waves, [{"name": "x", "carry": 1}], timing, 0.3, 0.25, 2.5)[0]["faults"])


def run_waves(vector_list, timing, reaches, wrong=(), vdd=0.3, dips=None):
    """Waveforms of a run whose vector k reaches the setup differential
    reaches[k] after GO, raises EN at 1.5 and its output and DONE at 1.6 and
    1.7 times that, and holds them to the end of its slot; the vectors in
    wrong raise the losing output. NB steps to dips[k] with EN, or to -60 mV."""
    rows = {name: [] for name in ("time", "go", "pre", "root", "s", "sb", "en", "y", "yb", "done", carry4.NB)}
    tiny = 1e-9
    for k, vector in enumerate(vector_list):
        go, reach, end = timing.go_at(k), reaches[k], timing.end(k)
        edges = {"go": go, "root": go + 0.01 * reach, "en": go + 1.5 * reach, "out": go + 1.6 * reach,
                 "done": go + 1.7 * reach, "setup": go + reach}
        winner, side = ("y", "s") if vector["carry"] else ("yb", "sb")
        if k in wrong:
            winner = "yb" if winner == "y" else "y"
        times = {timing.start(k) + tiny, end}
        times |= {at for at in edges.values() if at < end} | {at - tiny for at in edges.values() if at < end}
        for t in sorted(times):
            on = {name: vdd if t >= at else 0.0 for name, at in edges.items()}
            rows["time"].append(t)
            for name in ("go", "root", "en", "done"):
                rows[name].append(on[name])
            rows["pre"].append(vdd - on["go"])
            for name in ("s", "sb"):
                rows[name].append(on["setup"] if name == side else 0.0)
            for name in ("y", "yb"):
                rows[name].append(on["out"] if name == winner else 0.0)
            rows[carry4.NB].append((dips[k] if dips else -0.06) * on["en"] / vdd)
    return rows


class Flow(unittest.TestCase):
    """The whole bench with its simulations replaced by synthetic runs:
    EN to DONE is 1 s, so the path set's slot holds a window of 37 s."""

    def run_bench(self, path_reaches, random_reaches, wrong=(), dips=None):
        offset = carry4.offset_v(carry4.BSA_CDL.read_text(), carry4.MISMATCH.read_text())
        saved = carry4.bsa_run, carry4.run_vectors

        def fake_run(folder, name, header, netlist, vector_list, timing, vdd, offset, setup, first=0):
            reaches = path_reaches if name == "path" else random_reaches
            size = carry4.part_size(len(vector_list))
            waves = []
            for low in range(0, len(vector_list), size):
                chunk = vector_list[low:low + size]
                part_dips = [dips.get(first + low + k, -0.08) for k in range(len(chunk))] if dips else None
                waves.append(run_waves(chunk, timing, reaches[low:low + size],
                                       {k - low - first for k in wrong if 0 <= k - low - first < len(chunk)},
                                       dips=part_dips))
            return waves, 1e-12
        carry4.bsa_run = lambda folder, header, netlist: f"setup_pct = 25\noffset_mv = {offset * 1e3}\nen_done_ns = 1e9\n"
        carry4.run_vectors = fake_run
        try:
            with tempfile.TemporaryDirectory() as folder, contextlib.redirect_stdout(io.StringIO()) as printed:
                carry4.carry4(Path(folder), "", "", 0.3)
                table = (Path(folder) / "carry4_vectors.txt").read_text()
        finally:
            carry4.bsa_run, carry4.run_vectors = saved
        return printed.getvalue(), table

    def test_path_set_worst_sets_the_window(self):
        printed, table = self.run_bench([1.0 + 0.1 * k for k in range(10)], [1.0] * 32)
        self.assertIn("worst vector 9:", printed)
        self.assertIn("errors = 0", printed)
        self.assertIn("window 6.7 s", printed)
        self.assertIn("se_margin_pct = ", printed)

    def test_slower_random_vector_in_both_orders(self):
        for late in (10, 41):
            randoms = [1.0] * 32
            randoms[late - 10] = 2.5
            printed, table = self.run_bench([1.0 + 0.1 * k for k in range(10)], randoms)
            self.assertIn(f"worst vector {late}:", printed)
            self.assertIn(f"vector {late} (random {late - 10}) reached the setup differential 2.5 s after GO, later "
                          f"than the path set's worst at 1.9 s", printed)
            # the window of 8.5 s passes the 6.7 s slot of each random vector
            self.assertIn("errors = 32", printed)
            self.assertIn("the window ends 8.5 s after GO, past its simulated slot, which ends 6.7 s after GO", table)

    def test_wrong_worst_vector_prints_no_timing(self):
        printed, _ = self.run_bench([1.0 + 0.1 * k for k in range(10)], [1.0] * 32, wrong={9})
        self.assertIn("errors = 1", printed)
        self.assertIn("no timing figures: worst vector 9", printed)
        self.assertNotIn("d_carry_ns", printed)

    def test_weakest_boost_over_every_vector_in_both_orders(self):
        for weak, weaker in ((3, 30), (30, 3)):
            printed, table = self.run_bench([1.0 + 0.1 * k for k in range(10)], [1.0] * 32,
                                            dips={weak: -0.0501, weaker: -0.0499})
            self.assertIn(f"weakest boost in vector {weaker} ", printed)
            self.assertIn("nb_min_mv = -49.9\n", printed)
            self.assertIn(f"\n{weaker} ", table)
            self.assertIn(" -50.1 'right'", table)

    def test_wrong_vector_elsewhere_keeps_the_timing(self):
        printed, _ = self.run_bench([1.0 + 0.1 * k for k in range(10)], [1.0] * 32, wrong={20})
        self.assertIn("errors = 1", printed)
        self.assertIn("vector 20 (random 10) is wrong", printed)
        self.assertIn("d_carry_ns", printed)


class Stopped(unittest.TestCase):
    def test_report_of_a_run_that_stopped(self):
        import tempfile
        vector_list = [{"name": "first", "carry": 1}, {"name": "second", "carry": 1}]
        timing = carry4.Timing(1.0, 1.0, 1.2)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "w.txt"
            self.assertIn("no waveforms", carry4.stopped_report(path, vector_list, timing, 0.3, 0.25))
            end = timing.end(0)
            rows = [" time v(go) v(pre) v(root) v(s) v(sb) v(en) v(y) v(yb) v(done) v(xbsa.nb)"]
            for k in range(101):
                t = end * k / 100
                go = 0.3 if t > timing.go_at(0) else 0.0
                rows.append(f" {t} {go} 0 {go} {0.05 * go} 0 {go} {go} 0 {go} 0")
            rows.append(f" {end * 1.01} 0 0 0 0 0 0 0 0 0 0")
            path.write_text("\n".join(rows) + "\n")
            text = carry4.stopped_report(path, vector_list, timing, 0.3, 0.25)
            self.assertIn("after 1 of 2 vectors", text)
            self.assertIn("peaked at 15 mV", text)


class Plot(unittest.TestCase):
    def waves(self):
        return {"time": [0.0, 1.0, 2.0, 3.0, 4.0, 5.0], "go": [0, 0.3, 0.3, 0, 0.3, 0.3],
                **{name: [0.0] * 6 for name in plot.TRACES if name != "go"}}

    def test_window_of_the_second_vector(self):
        self.assertEqual(plot.window(self.waves(), 0, 0.3), (1.0, 3.0))
        self.assertEqual(plot.window(self.waves(), 1, 0.3), (4.0, 5.0))

    def test_vector_past_the_run_fails(self):
        with self.assertRaises(plot.Failed):
            plot.window(self.waves(), 2, 0.3)

    def test_log_must_name_one_worst_vector(self):
        self.assertEqual(plot.worst_index("worst vector 3: kill at bit 0\n")[0], 3)
        for text in ("", "worst vector 3: a\nworst vector 4: b\n"):
            with self.assertRaises(plot.Failed):
                plot.worst_index(text)

    def test_waves_missing_a_trace_fail(self):
        with self.assertRaises(plot.Failed):
            plot.read_waves(" time v(go)\n 0 0\n 1 0.3\n")


if __name__ == "__main__":
    unittest.main()
