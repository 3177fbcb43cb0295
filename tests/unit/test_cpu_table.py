#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_cpu_table.py: processor time table of a signoff run folder
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
spec  = importlib.util.spec_from_file_location("cpu_table", ROOT / "tools/cpu_table.py")
cpu   = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu)
Failed = cpu.Failed

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p30V_25C", "ss_0p27V_m40C"]
EPOCH   = 1_800_000_000.0


def process(folder, relative, start, end, marker=".log.cmd"):
    """A finished process: its start marker written at start, its log at end
    (seconds after EPOCH)."""
    log = Path(folder) / relative
    log.parent.mkdir(parents=True, exist_ok=True)
    first = log.with_name(log.name + ".cmd") if marker == ".log.cmd" else log.with_suffix(".sp")
    first.write_text("ngspice -b deck.sp\n")
    log.write_text("done\n")
    os.utime(first, (EPOCH + start, EPOCH + start))
    os.utime(log, (EPOCH + end, EPOCH + end))
    return log


class Shares(unittest.TestCase):
    def test_alone_and_shared(self):
        # A alone from 0 to 10, B from 5 to 15: on one core they share 5 to 10
        taken, peak = cpu.shares([("a", 0.0, 10.0), ("b", 5.0, 15.0)], 1)
        self.assertEqual([round(value, 6) for value in taken], [7.5, 7.5])
        self.assertEqual(peak, 2)
        taken, peak = cpu.shares([("a", 0.0, 10.0), ("b", 5.0, 15.0)], 2)
        self.assertEqual(taken, [10.0, 10.0])

    def test_three_on_two_cores(self):
        taken, peak = cpu.shares([("a", 0.0, 3.0), ("b", 0.0, 3.0), ("c", 0.0, 3.0)], 2)
        self.assertEqual([round(value, 6) for value in taken], [2.0, 2.0, 2.0])
        self.assertEqual(peak, 3)

    def test_one_ends_as_the_next_starts(self):
        taken, peak = cpu.shares([("a", 0.0, 4.0), ("b", 4.0, 6.0)], 1)
        self.assertEqual(taken, [4.0, 2.0])
        self.assertEqual(peak, 1)
        taken, peak = cpu.shares([("a", 0.0, 4.0), ("b", 3.999, 6.0)], 1)
        self.assertEqual(peak, 2)
        self.assertLess(taken[0], 4.0)

    def test_peak_in_both_orders(self):
        crowded = [("a", 0.0, 1.0), ("b", 0.0, 1.0), ("c", 0.0, 1.0)]
        alone = [("d", 5.0, 9.0)]
        self.assertEqual(cpu.shares(crowded + alone, 2)[1], 3)
        self.assertEqual(cpu.shares(alone + crowded, 2)[1], 3)

    def test_no_core_fails(self):
        with self.assertRaises(Failed):
            cpu.shares([("a", 0.0, 1.0)], 0)


class Folder(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.folder = Path(self.temporary.name)

    def tearDown(self):
        self.temporary.cleanup()

    def test_checks_benches_and_corners(self):
        process(self.folder, "drc/back.log", 0, 20)
        process(self.folder, "models/sap_drv_x1/tt_1p20V_25C/logic.log", 20, 30)
        process(self.folder, "models/sap_drv_x1/tt_1p20V_25C/arcs1-0.log", 20, 40)
        process(self.folder, "models/sap_drv_x1/ss_0p27V_m40C/arcs2-3.log", 40, 45)
        process(self.folder, "spec/bsa/tt_0p30V_25C/deck.log", 45, 50)
        rows, counts, peak, span, untimed = cpu.table(self.folder, 2, CORNERS)
        self.assertEqual(rows[("drc", "back")], {"-": 20.0})
        self.assertEqual(rows[("models", "logic")], {"tt_1p20V_25C": 10.0})
        self.assertEqual(rows[("models", "arcs")], {"tt_1p20V_25C": 20.0, "ss_0p27V_m40C": 5.0})
        self.assertEqual(rows[("spec", "bsa")], {"tt_0p30V_25C": 5.0})
        self.assertEqual((counts[("models", "arcs")], peak, span, untimed), (2, 2, 50.0, []))

    def test_command_bench_counts_its_ngspice_runs(self):
        # The bench's own process waits 0 to 100 while its two runs take 10 to 90
        # at once; on one core they share it.
        corner = "spec/carry4/ss_0p27V_m40C"
        process(self.folder, f"{corner}/command.log", 0, 100)
        process(self.folder, f"{corner}/path.log", 10, 90, marker=".sp")
        process(self.folder, f"{corner}/path_1.log", 10, 90, marker=".sp")
        rows, counts, _, _, _ = cpu.table(self.folder, 1, CORNERS)
        self.assertEqual(rows[("spec", "carry4")], {"ss_0p27V_m40C": 80.0})
        self.assertEqual(counts[("spec", "carry4")], 2)

    def test_lone_command_log_counts(self):
        process(self.folder, "spec/bsa_ff/command.log", 0, 30)
        rows, _, _, _, _ = cpu.table(self.folder, 2, CORNERS)
        self.assertEqual(rows[("spec", "bsa_ff")], {"-": 30.0})

    def test_faults_by_name(self):
        # The copy's signoff run waits 0 to 50 for its bench and extraction,
        # which are counted; its build before it is counted as one process.
        process(self.folder, "faults/se_early/build.log", 0, 30)
        process(self.folder, "faults/se_early/run.log", 30, 80)
        process(self.folder, "faults/se_early/run/cells/dly_se_x1/extract.log", 31, 33)
        process(self.folder, "faults/se_early/run/spec/carry4/ss_0p27V_m40C/path.log", 40, 50, marker=".sp")
        process(self.folder, "faults/clean-b852ead1.log", 80, 85)
        rows, counts, _, _, _ = cpu.table(self.folder, 2, CORNERS)
        self.assertEqual(rows[("faults", "se_early")], {"-": 32.0, "ss_0p27V_m40C": 10.0})
        self.assertEqual(counts[("faults", "se_early")], 3)
        self.assertEqual(rows[("faults", "clean")], {"-": 5.0})

    def test_run_log_without_processes_below_counts(self):
        process(self.folder, "faults/min_arc/run.log", 0, 6)
        process(self.folder, "faults/gp_swap/run/drc/back.log", 1, 2)
        rows, _, _, _, _ = cpu.table(self.folder, 2, CORNERS)
        self.assertEqual(rows[("faults", "min_arc")], {"-": 6.0})

    def test_untimed_log_is_listed(self):
        process(self.folder, "drc/back.log", 0, 20)
        (self.folder / "drc/extra.log").write_text("no marker\n")
        *_, untimed = cpu.table(self.folder, 2, CORNERS)
        self.assertEqual(untimed, [self.folder / "drc/extra.log"])
        text = cpu.render(*cpu.table(self.folder, 2, CORNERS), CORNERS, 2)
        self.assertIn("untimed", text)

    def test_unfinished_process_fails(self):
        (self.folder / "drc").mkdir()
        (self.folder / "drc/back.log.cmd").write_text("klayout\n")
        with self.assertRaisesRegex(Failed, "did not finish"):
            cpu.table(self.folder, 2, CORNERS)

    def test_log_older_than_its_start_fails(self):
        process(self.folder, "drc/back.log", 20, 10)
        with self.assertRaisesRegex(Failed, "before its process started"):
            cpu.table(self.folder, 2, CORNERS)

    def test_empty_folder_fails(self):
        with self.assertRaises(Failed):
            cpu.table(self.folder, 2, CORNERS)

    def test_missing_folder_or_garbled_limits_fail(self):
        limits = self.folder / "limits.toml"
        limits.write_text('[[corner]]\nname = "tt"\n')
        with contextlib.redirect_stderr(io.StringIO()):
            self.assertEqual(cpu.main([str(self.folder / "absent"), "--cores", "2", "--limits", str(limits)]), 1)
            for text in ("kind = [\n", "kind = 'cells'\n", "[[corner]]\nname = 3\n"):
                limits.write_text(text)
                self.assertEqual(cpu.main([str(self.folder), "--cores", "2", "--limits", str(limits)]), 1, text)

    def test_kinds(self):
        for name, expected in (("arcs1-0.log", "arcs"), ("logic.log", "logic"), ("netgen.log", "netgen"),
                               ("path_1.log", "path"), ("leakage.log", "leakage"), ("clean-b852ead1.log", "clean"),
                               ("sta.tt.log", "sta.tt")):
            self.assertEqual(cpu.kind(Path(name)), expected, name)


if __name__ == "__main__":
    unittest.main()
