#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_layout_cases.py: cases for the layout case table
# ----------------------------------------------------------------------------
import copy
import json
import sys
import tempfile
from pathlib import Path

root = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(root / "tools"))
import layout_cases  # noqa: E402

fixture = root / "tests/cases/layout_report"
passed = failed = 0


def expect(name, condition):
    global passed, failed
    if condition:
        passed += 1
    else:
        failed += 1
        print(f"wrong: {name}")


def run(report=None, misses=None, kit=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        report_path = folder / "report.json"
        if report is None:
            report_path.write_text((fixture / "report.json").read_text())
        elif report != "missing":
            report_path.write_text(report)
        misses_path = folder / "misses.txt"
        misses_path.write_text((fixture / "misses.txt").read_text() if misses is None else misses)
        out = folder / "out.rst"
        code = layout_cases.main([str(report_path), str(fixture / "cases"), str(fixture / "lef"),
                                  str(kit or fixture / "kit.lef"), str(misses_path), str(out)])
        return code, out.read_text() if out.exists() else ""


# table from the fixture: nand2 is 5 sites against the kit's 4 (2.40 and 1.92 um)
code, text = run()
expect("fixture runs", code == 0)
expect("nand2 ratio 1.25", "   * - nand2\n     - 5\n     - sg13g2_nand2_1\n     - 4\n     - 1.25" in text)
expect("aoi31 has no kit cell and fails drc", "   * - aoi31\n     - 6\n     - none\n     - -\n     - -\n     - fail" in text)
expect("xor2 miss listed", "- xor2: apsis: xor2: routing is unsatisfiable" in text)
expect("one clean case", "1 of 3 cases are clean" in text)
expect("mean over cases with a kit cell", "function (1)\nis 1.25 times" in text)

# worst state of a cell, both orders
report = json.loads((fixture / "report.json").read_text())
for order in (["error", "fail"], ["fail", "error"]):
    changed = copy.deepcopy(report)
    changed["checks"]["drc"]["items"] = [{"name": "nand2", "status": order[0], "text": ""},
                                         {"name": "nand2/M1.b", "status": order[1], "text": ""}]
    expect(f"error outranks fail ({order[0]} first)", layout_cases.cell_status(changed, "drc", "nand2") == "error")

# inputs that must fail
expect("missing report", run(report="missing")[0] != 0)
expect("garbled report", run(report="{not json")[0] != 0)
without = copy.deepcopy(report)
del without["checks"]["lvs"]
expect("report without lvs", run(report=json.dumps(without))[0] != 0)
for check in ("drc", "abutment"):
    broken = copy.deepcopy(report)
    broken["checks"][check]["items"][0]["status"] = "error"
    broken["checks"][check]["items"][0]["text"] = "build/cases/gds/nand2.gds is not a readable layout"
    expect(f"an error item of {check} fails", run(report=json.dumps(broken))[0] != 0)
with tempfile.TemporaryDirectory() as folder:
    code = layout_cases.main([str(fixture / "report.json"), str(fixture / "cases"), folder,
                              str(fixture / "kit.lef"), str(fixture / "misses.txt"), str(Path(folder) / "out.rst")])
    expect("no case with a layout fails", code != 0)
expect("unparsed miss line", run(misses="xor2 has no colon\n")[0] != 0)
with tempfile.TemporaryDirectory() as folder:
    kit = Path(folder) / "kit.lef"
    kit.write_text("MACRO sg13g2_nand2_1\n  CLASS CORE ;\nEND sg13g2_nand2_1\n")
    expect("kit macro without SIZE", run(kit=kit)[0] != 0)
try:
    layout_cases.sites(2.50)
    expect("width off the site grid", False)
except layout_cases.Garbled:
    expect("width off the site grid", True)

print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
