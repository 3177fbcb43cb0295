#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# test_layout_cases.py: cases for the layout case table
# ----------------------------------------------------------------------------
import contextlib
import copy
import io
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


# apsis cell output of the two cases with a layout
NAND2 = {
    "placement": "nand2        placement 5 sites, density 2, span 3 (optimal), width bound 4 sites, "
                 "breaks N 0 (bound 0) P 0 (bound 0), 0.03 s, 9953 z3 resources",
    "routing":   "nand2        routing 5 nets, 4 Metal2 shapes, 7 Via1 cuts (optimal), solved in 1.20 s, "
                 "2000 z3 resources",
    "width":     "nand2        width 2.40 um (5 sites), area 9.0720 um^2",
}
AOI31 = [
    "aoi31        placement 6 sites, density 2, span 6 (optimal), width bound 6 sites, "
    "breaks N 0 (bound 0) P 0 (bound 0), 0.07 s, 54313 z3 resources",
    "aoi31        routing 9 nets, 0 Metal2 shapes, 0 Via1 cuts (best found, optimum not proven), "
    "solved in 4.00 s, 3000 z3 resources",
]


def run(report=None, misses=None, kit=None, nand2=None):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        report_path = folder / "report.json"
        if report is None:
            report_path.write_text((fixture / "report.json").read_text())
        elif report != "missing":
            report_path.write_text(report)
        misses_path = folder / "misses.txt"
        misses_path.write_text((fixture / "misses.txt").read_text() if misses is None else misses)
        outputs = folder / "out"
        outputs.mkdir()
        if nand2 != "missing":
            (outputs / "nand2.txt").write_text("\n".join(nand2 if nand2 is not None else NAND2.values()) + "\n")
        (outputs / "aoi31.txt").write_text("\n".join(AOI31) + "\n")
        out = folder / "out.rst"
        code = layout_cases.main([str(report_path), str(fixture / "cases"), str(fixture / "lef"), str(outputs),
                                  str(kit or fixture / "kit.lef"), str(misses_path), str(out)])
        return code, out.read_text() if out.exists() else ""


def row(*cells):
    return "".join(f"   * - {cell}\n" if n == 0 else f"     - {cell}\n" for n, cell in enumerate(cells))


# table from the fixture: nand2 is 5 sites against the kit's 4 (2.40 and 1.92 um)
code, text = run()
expect("fixture runs", code == 0)
expect("nand2 ratio and figures", row("nand2", 5, "sg13g2_nand2_1", 4, "1.25", 2, 3, 4, 7, "pass") in text)
expect("aoi31 has no kit cell and fails drc", row("aoi31", 6, "none", "-", "-", 2, 6, 0, 0, "fail") in text)
expect("xor2 has no layout and no figures", row("xor2", "-", "sg13g2_xor2_1", 9, "-", "-", "-", "-", "-", "no layout")
       in text)
expect("headers", row("Case", "Sites", "Kit cell", "Kit sites", "Ratio", "Density", "Span", "Metal2 shapes",
                      "Via1 cuts", "drc") in text)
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
    code = layout_cases.main([str(fixture / "report.json"), str(fixture / "cases"), folder, folder,
                              str(fixture / "kit.lef"), str(fixture / "misses.txt"), str(Path(folder) / "out.rst")])
    expect("no case with a layout fails", code != 0)
expect("unparsed miss line", run(misses="xor2 has no colon\n")[0] != 0)

# apsis output of a case with a layout that must fail, with the case and file named
garbled_placement = NAND2["placement"].replace("density 2", "density two")
garbled_routing = NAND2["routing"].replace("4 Metal2 shapes", "4 Metal2 shape")
outputs = {
    "no output file": "missing",
    "empty output file": [],
    "no placement line": [NAND2["routing"], NAND2["width"]],
    "no routing line": [NAND2["placement"], NAND2["width"]],
    "placement line of another case": [NAND2["placement"].replace("nand2 ", "nand2b"), NAND2["routing"]],
    "doubled placement line": [NAND2["placement"], NAND2["placement"], NAND2["routing"]],
    "doubled routing line": [NAND2["placement"], NAND2["routing"], NAND2["routing"].replace("4 Metal2", "5 Metal2")],
    "garbled placement line": [garbled_placement, NAND2["routing"]],
    "garbled routing line": [NAND2["placement"], garbled_routing],
    "placement line without span": [NAND2["placement"].replace(", span 3", ""), NAND2["routing"]],
    "routing line indented": [NAND2["placement"], " " + NAND2["routing"]],
}
for name, nand2 in outputs.items():
    message = io.StringIO()
    with contextlib.redirect_stderr(message):
        code, text = run(nand2=nand2)
    expect(f"{name} fails", code != 0 and text == "")
    expect(f"{name} names the case and file", "nand2: " in message.getvalue() and "nand2.txt" in message.getvalue())
with tempfile.TemporaryDirectory() as folder:
    kit = Path(folder) / "kit.lef"
    kit.write_text("MACRO sg13g2_nand2_1\n  CLASS CORE ;\nEND sg13g2_nand2_1\n")
    expect("kit macro without SIZE", run(kit=kit)[0] != 0)
try:
    layout_cases.sites(2.50)
    expect("width off the site grid", False)
except layout_cases.Garbled:
    expect("width off the site grid", True)

# library cells: figures from make cells' output and sites from their LEF
SAP = ["sap_bsa_x1   placement 37 sites, density 4, span 54 (read from cells/sap_bsa_x1/sap_bsa_x1.placement, "
       "roomy pitch), width bound 32 sites, breaks N 4 (bound 2) P 3 (bound 2), 0.00 s, 0 z3 resources",
       "sap_bsa_x1   routing 13 nets, 30 Metal2 shapes, 15 Via1 cuts (optimal), solved in 29.99 s, 23961413 z3 resources",
       "sap_bsa_x1   width 24.48 um (51 sites), area 92.5344 um^2"]
SAP_LEF = "MACRO sap_bsa_x1\n  SIZE 24.48 BY 3.78 ;\nEND sap_bsa_x1\n"


def library(lines=None, lef=SAP_LEF):
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        if lines is not None:
            (folder / "cell_sap_bsa_x1.txt").write_text("\n".join(lines) + "\n")
        if lef is not None:
            (folder / "sap_bsa_x1.lef").write_text(lef)
        return layout_cases.cell_rows(["sap_bsa_x1"], folder, folder)


found = library(SAP)
expect("library cell figures", found == [{"case": "sap_bsa_x1", "sites": 51,
                                          "figures": {"density": 4, "span": 54, "metal2": 30, "via1": 15}}])
text = layout_cases.render([], "pass", "run", found)
expect("library table", row("sap_bsa_x1", 51, 4, 54, 30, 15) in text and "2 Library cells" in text)
for name, lines, lef in (("no cell output", None, SAP_LEF), ("no routing line", SAP[:1], SAP_LEF),
                         ("garbled routing line", [SAP[0], SAP[1].replace("15 Via1", "15 via1")], SAP_LEF),
                         ("no LEF", SAP, None), ("LEF of another cell", SAP, SAP_LEF.replace("sap_bsa_x1", "sap_x"))):
    try:
        library(lines, lef)
        expect(f"library: {name} fails", False)
    except (layout_cases.Garbled, OSError):
        expect(f"library: {name} fails", True)


print(f"{passed} passed, {failed} failed")
sys.exit(1 if failed else 0)
