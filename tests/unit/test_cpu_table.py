#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_cpu_table.py: processor time sampling and its table
# ----------------------------------------------------------------------------
import contextlib
import importlib.util
import io
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT  = Path(__file__).resolve().parents[2]
spec  = importlib.util.spec_from_file_location("cpu_table", ROOT / "tools/cpu_table.py")
cpu   = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cpu)
Failed = cpu.Failed

CORNERS = ["tt_1p20V_25C", "ss_1p08V_125C", "tt_0p30V_25C", "ss_0p27V_m40C"]
BUSY    = "import time\nend = time.process_time() + 1.0\nwhile time.process_time() < end:\n    pass\ntime.sleep(0.3)\n"


def row(cwd, seconds=1.0, comm="ngspice", command="ngspice -b deck.sp"):
    return {"pid": "1", "parent": "1", "start": "1", "seconds": seconds, "comm": comm, "cwd": str(cwd),
            "command": command}


class Recording(unittest.TestCase):
    def test_against_the_childs_own_processor_time(self):
        # The recorded time of a busy child against what wait4 gives for it
        with tempfile.TemporaryDirectory() as folder:
            child = subprocess.Popen([sys.executable, "-c", BUSY])
            samples = Path(folder) / "samples.tsv"
            recorder = subprocess.Popen([sys.executable, str(ROOT / "tools/cpu_table.py"), "record", "--pid",
                                         str(child.pid), "--out", str(samples), "--period", "0.05"],
                                        stdout=subprocess.DEVNULL)
            _, _, usage = os.wait4(child.pid, 0)
            self.assertEqual(recorder.wait(timeout=60), 0)
            own = usage.ru_utime + usage.ru_stime
            found = [item for item in cpu.read_samples(samples) if item["pid"] == str(child.pid)]
            self.assertEqual(len(found), 1)
            self.assertGreater(own, 0.9)
            self.assertLess(abs(found[0]["seconds"] - own), 0.15, (found[0]["seconds"], own))

    def test_limit_by_count(self):
        child = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(5)"])
        try:
            with tempfile.TemporaryDirectory() as folder, self.assertRaisesRegex(Failed, "after 3 samples"):
                cpu.record(Path(folder) / "samples.tsv", child.pid, 0.01, 3)
        finally:
            child.kill()
            child.wait()


class Descendants(unittest.TestCase):
    def test_only_the_watched_tree(self):
        seen = {(10, 1): (1, 0.0, "bash", "/", ""), (11, 2): (10, 5.0, "make", "/", ""),
                (12, 3): (11, 7.0, "ngspice", "/", ""), (13, 4): (1, 9.0, "other", "/", ""),
                (14, 5): (13, 1.0, "child of other", "/", "")}
        self.assertEqual(sorted(pid for pid, _ in cpu.descendants(seen, 10)), [10, 11, 12])
        self.assertEqual(sorted(pid for pid, _ in cpu.descendants(seen, 13)), [13, 14])


class Samples(unittest.TestCase):
    def read(self, text):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "samples.tsv"
            path.write_text(text)
            return cpu.read_samples(path)

    def test_lines(self):
        rows = self.read("# header\n12\t1\t345\t1.50\tngspice\trun\tngspice -b a.sp\n")
        self.assertEqual((rows[0]["pid"], rows[0]["seconds"], rows[0]["cwd"]), ("12", 1.5, "run"))

    def test_garbled_or_empty_fails(self):
        for text in ("", "# only a header\n", "12\t1\t345\t1.5\tngspice\trun\n",
                     "12\t1\t345\tfast\tngspice\trun\tx\n", "12\t1\t345\t-1\tngspice\trun\tx\n",
                     "x\t1\t345\t1.5\tngspice\trun\tx\n", "12\tone\t345\t1.5\tngspice\trun\tx\n"):
            with self.assertRaises(Failed, msg=text):
                self.read(text)


class Placing(unittest.TestCase):
    def setUp(self):
        self.temporary = tempfile.TemporaryDirectory()
        self.root = Path(self.temporary.name) / "project"
        self.folder = self.root / "build/signoff/saptl"
        # fault copies, which signoff makes outside the project
        self.copy = Path(self.temporary.name) / "signoff-abc/main"
        self.clean = Path(self.temporary.name) / "signoff-cde/main"
        self.stranger = Path(self.temporary.name) / "signoff-abd/main"
        (self.folder / "faults/se_early").mkdir(parents=True)
        (self.folder / "faults/se_early/build.log.cmd").write_text(f"cd {self.copy} && make cells\n")
        (self.folder / "faults/clean-b852ead1.log.cmd").write_text(f"cd {self.clean} && make test\n")

    def tearDown(self):
        self.temporary.cleanup()

    def place(self, item):
        return cpu.place(item, self.folder, self.root, CORNERS, cpu.copies(self.folder))

    def test_checks_benches_and_corners(self):
        self.assertEqual(self.place(row(self.folder / "spec/carry4/tt_0p30V_25C")), ("spec", "carry4", "tt_0p30V_25C"))
        self.assertEqual(self.place(row(self.folder / "models/sap_drv_x1/ss_0p27V_m40C", command="ngspice -b arcs1-0.sp")),
                         ("models", "arcs", "ss_0p27V_m40C"))
        self.assertEqual(self.place(row(self.folder / "models/sap_drv_x1/ss_0p27V_m40C", comm="vvp", command="vvp b")),
                         ("models", "vvp", "ss_0p27V_m40C"))
        self.assertEqual(self.place(row(self.folder / "drc", comm="klayout", command="klayout -b -r x.drc")),
                         ("drc", "klayout", "-"))

    def test_faults_in_their_copy_and_in_the_run_folder(self):
        self.assertEqual(self.place(row(self.copy, comm="apsis")), ("faults", "se_early", "-"))
        self.assertEqual(self.place(row(self.copy / "build")), ("faults", "se_early", "-"))
        self.assertEqual(self.place(row(self.folder / "faults/se_early/run/spec/carry4/ss_0p27V_m40C")),
                         ("faults", "se_early", "ss_0p27V_m40C"))
        self.assertEqual(self.place(row(self.stranger, comm="apsis")), ("other", "apsis", "-"))
        self.assertEqual(self.place(row(self.clean, comm="make")), ("faults", "clean", "-"))

    def test_project_and_signoff_itself(self):
        self.assertEqual(self.place(row(self.root, comm="make")), ("project", "make", "-"))
        self.assertEqual(self.place(row(self.root / "build/char/tt_0p30V_25C/sap_drv_x1")),
                         ("project", "build/char", "tt_0p30V_25C"))
        self.assertEqual(self.place(row(self.folder, comm="python3")), ("signoff", "python3", "-"))

    def test_sums_and_least(self):
        rows = [row(self.folder / "spec/carry4/tt_0p30V_25C", 100.0), row(self.folder / "spec/carry4/tt_0p30V_25C", 50.0),
                row(self.folder / "spec/carry4/ss_0p27V_m40C", 70.0), row(self.root, 0.4, comm="make")]
        sums, counts = cpu.table(rows, self.folder, self.root, CORNERS)
        self.assertEqual(sums[("spec", "carry4")], {"tt_0p30V_25C": 150.0, "ss_0p27V_m40C": 70.0})
        self.assertEqual(counts[("spec", "carry4")], 3)
        text = cpu.render(sums, counts, CORNERS, 1.0)
        self.assertIn("spec  carry4  3  -  -  150  70  -  220", text)
        self.assertNotIn("project", text)
        self.assertIn("every sampled process: 220 s", text)

    def test_kinds(self):
        for name, expected in (("arcs1-0", "arcs"), ("logic", "logic"), ("path_1", "path"),
                               ("clean-b852ead1", "clean"), ("sta.tt", "sta.tt")):
            self.assertEqual(cpu.kind(name), expected, name)
        self.assertEqual(cpu.deck_kind("ngspice -b leakage.sp", "ngspice"), "leakage")
        self.assertEqual(cpu.deck_kind("magic -dnull", "magic"), "magic")

    def test_missing_folder_or_garbled_limits_fail(self):
        samples = Path(self.temporary.name) / "samples.tsv"
        samples.write_text(f"12\t1\t345\t1.5\tngspice\t{self.root}\tx\n")
        limits = Path(self.temporary.name) / "limits.toml"
        limits.write_text('[[corner]]\nname = "tt"\n')
        options = ["table", str(samples), "--root", str(self.root), "--limits", str(limits), "--folder"]
        with contextlib.redirect_stderr(io.StringIO()), contextlib.redirect_stdout(io.StringIO()):
            self.assertEqual(cpu.main(options + [str(self.folder)]), 0)
            self.assertEqual(cpu.main(options + [str(self.folder / "absent")]), 1)
            for text in ("kind = [\n", "kind = 'cells'\n", "[[corner]]\nname = 3\n"):
                limits.write_text(text)
                self.assertEqual(cpu.main(options + [str(self.folder)]), 1, text)


if __name__ == "__main__":
    unittest.main()
