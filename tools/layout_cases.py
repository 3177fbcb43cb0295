#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# layout_cases.py: widths, figures and checks of the layout test cases
# ----------------------------------------------------------------------------
import argparse
import json
import re
import sys
from pathlib import Path

# kit cell of the same function, where the kit has one
KIT = {
    "inv": "sg13g2_inv_1", "inv_x1": "sg13g2_inv_1", "inv_x2": "sg13g2_inv_2", "buf": "sg13g2_buf_1",
    "nand2": "sg13g2_nand2_1", "nand2_x1": "sg13g2_nand2_1", "nand3": "sg13g2_nand3_1", "nand4": "sg13g2_nand4_1",
    "nor2": "sg13g2_nor2_1", "nor3": "sg13g2_nor3_1", "nor4": "sg13g2_nor4_1",
    "and2": "sg13g2_and2_1", "and3": "sg13g2_and3_1", "or2": "sg13g2_or2_1", "or3": "sg13g2_or3_1",
    "aoi21": "sg13g2_a21oi_1", "aoi22": "sg13g2_a22oi_1", "aoi221": "sg13g2_a221oi_1", "oai21": "sg13g2_o21ai_1",
    "xor2": "sg13g2_xor2_1", "xnor2": "sg13g2_xnor2_1", "mux2": "sg13g2_mux2_1",
    "nand2b": "sg13g2_nand2b_1", "nor2b": "sg13g2_nor2b_1",
}
CHECKS = ["drc", "lvs", "lef", "original"]
SITE_UM = 0.48

# lines of apsis cell after the case name, and the figures taken from each
FIGURES = {
    "placement": (r"placement \d+ sites, density (\d+), span (\d+) \(", ("density", "span")),
    "routing":   (r"routing \d+ nets, (\d+) Metal2 shapes, (\d+) Via1 cuts \(", ("metal2", "via1")),
}


class Garbled(Exception):
    pass


def lef_sizes(text, origin):
    sizes = {}
    for macro, body in re.findall(r"^MACRO\s+(\S+)(.*?)^END\s+\1", text, re.S | re.M):
        found = re.search(r"^\s*SIZE\s+([\d.]+)\s+BY\s+([\d.]+)\s*;", body, re.M)
        if not found:
            raise Garbled(f"{origin}: MACRO {macro} has no SIZE")
        sizes[macro] = float(found.group(1))
    return sizes


def sites(width_um):
    count = width_um / SITE_UM
    if abs(count - round(count)) > 1e-6:
        raise Garbled(f"width {width_um} um is not a whole number of sites")
    return int(round(count))


def apsis_figures(case, path):
    if not path.is_file():
        raise Garbled(f"{case}: {path} is missing")
    lines = path.read_text().splitlines()
    figures = {}
    for kind, (pattern, names) in FIGURES.items():
        found = [line for line in lines if line.split()[:2] == [case, kind]]
        if not found:
            raise Garbled(f"{case}: {path} has no {kind} line")
        if len(found) > 1:
            raise Garbled(f"{case}: {path} has {len(found)} {kind} lines")
        match = re.match(re.escape(case) + " +" + pattern, found[0])
        if not match:
            raise Garbled(f"{case}: {path}: unparsed {kind} line {found[0]!r}")
        figures.update(zip(names, (int(value) for value in match.groups())))
    return figures


def cell_status(report, check, cell):
    section = report["checks"].get(check)
    if section is None or "items" not in section:
        raise Garbled(f"report has no {check} section")
    states = [item["status"] for item in section["items"]
              if item["name"] == cell or item["name"].startswith(cell + "/")]
    if not states:
        return "not run"
    for worst in ("error", "fail"):
        if worst in states:
            return worst
    return "pass"


def build_table(report, cases, our_sizes, kit_sizes, misses, outputs):
    rows = []
    for case in cases:
        kit = KIT.get(case)
        kit_sites = sites(kit_sizes[kit]) if kit else None
        if case in our_sizes:
            ours = sites(our_sizes[case])
            figures = apsis_figures(case, Path(outputs) / f"{case}.txt")
            states = [cell_status(report, check, case) for check in CHECKS]
        else:
            ours = None
            figures = {}
            states = ["no layout"] * len(CHECKS)
        ratio = ours / kit_sites if ours and kit_sites else None
        rows.append({"case": case, "sites": ours, "kit": kit, "kit_sites": kit_sites, "ratio": ratio,
                     "figures": figures, "states": states, "miss": misses.get(case, "")})
    return rows


def errors(report):
    found = []
    for check in CHECKS + ["abutment"]:
        section = report["checks"].get(check)
        if section is None or "items" not in section:
            raise Garbled(f"report has no {check} section")
        found += [f"{check} {item['name']}: {item['text']}" for item in section["items"] if item["status"] == "error"]
    return found


def abutment_status(report):
    section = report["checks"].get("abutment")
    if section is None or "items" not in section:
        raise Garbled("report has no abutment section")
    failing = [item for item in section["items"] if item["status"] != "pass"]
    return "pass" if not failing else "; ".join(f"{item['status']} {item['name']}: {item['text']}" for item in failing)


def cell_rows(cells, outputs, lefs):
    """Sites and layout figures of each library cell as make cells printed
    them (build/reports/cell_NAME.txt) and its LEF gives its size."""
    rows = []
    for cell in cells:
        sizes = lef_sizes((Path(lefs) / f"{cell}.lef").read_text(), str(Path(lefs) / f"{cell}.lef"))
        if cell not in sizes:
            raise Garbled(f"{cell}: {lefs}/{cell}.lef has no MACRO {cell}")
        rows.append({"case": cell, "sites": sites(sizes[cell]),
                     "figures": apsis_figures(cell, Path(outputs) / f"cell_{cell}.txt")})
    return rows


def render(rows, abutment, run, library=()):
    clean = [row for row in rows if all(state == "pass" for state in row["states"])]
    ratios = [row["ratio"] for row in rows if row["ratio"] is not None]
    mean = sum(ratios) / len(ratios) if ratios else None
    lines = [
        ".. " + "=" * 67,
        ".. layout_cases.rst  Generated by tools/layout_cases.py, do not edit",
        ".. " + "=" * 67,
        "",
        "=================",
        "Layout test cases",
        "=================",
        "",
        "1 Widths and checks",
        "===================",
        "",
        "Every case in tests/cases is laid out by ``apsis cell`` and checked by",
        f"{run}.",
        "The widths are in 0.48 um sites. The kit width is the SIZE of the kit cell",
        "of the same function in the kit's LEF, and the ratio is the case's width",
        "over it. The density and span are those of the placement, and the Metal2",
        "shapes and Via1 cuts those of the routing, as ``apsis cell`` printed them.",
        "A change to the placer or the router that moves any of them changes this",
        "table. The cases are listed in the table below.",
        "",
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Case",
        "     - Sites",
        "     - Kit cell",
        "     - Kit sites",
        "     - Ratio",
        "     - Density",
        "     - Span",
        "     - Metal2 shapes",
        "     - Via1 cuts",
    ]
    lines += [f"     - {check}" for check in CHECKS]
    for row in rows:
        lines += [
            f"   * - {row['case']}",
            f"     - {row['sites'] if row['sites'] is not None else '-'}",
            f"     - {row['kit'] or 'none'}",
            f"     - {row['kit_sites'] if row['kit_sites'] is not None else '-'}",
            f"     - {'%.2f' % row['ratio'] if row['ratio'] is not None else '-'}",
        ]
        lines += [f"     - {row['figures'].get(name, '-')}" for name in ("density", "span", "metal2", "via1")]
        lines += [f"     - {state}" for state in row["states"]]
    if library:
        lines += ["", "2 Library cells", "===============", "",
                  "The cells of the library are laid out by ``make cells`` from cells/NAME/NAME.cdl,",
                  "with the same figures, and listed in the table below. Their drawn checks are",
                  "those of ``signoff run signoff/saptl.toml``.", "",
                  ".. list-table::", "   :header-rows: 1", "",
                  "   * - Cell", "     - Sites", "     - Density", "     - Span", "     - Metal2 shapes",
                  "     - Via1 cuts"]
        for row in library:
            lines += [f"   * - {row['case']}", f"     - {row['sites']}"]
            lines += [f"     - {row['figures'][name]}" for name in ("density", "span", "metal2", "via1")]
    summary = "3 Summary" if library else "2 Summary"
    lines += ["", summary, "=" * len(summary), ""]
    lines.append(f"{len(clean)} of {len(rows)} cases are clean in drc, lvs, lef and original.")
    if mean is not None:
        lines.append(f"The mean width of the cases with a layout and a kit cell of the same function ({len(ratios)})")
        lines.append(f"is {mean:.2f} times the kit's.")
    lines += ["", f"Abutment of all cases together: {abutment}.", ""]
    missing = [row for row in rows if row["miss"]]
    if missing:
        lines.append("The cases below have no layout, and their error is given.")
        lines.append("")
        for row in missing:
            lines.append(f"- {row['case']}: {row['miss']}")
        lines.append("")
    return "\n".join(lines)


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("report")
    parser.add_argument("cases")
    parser.add_argument("lefs")
    parser.add_argument("outputs")
    parser.add_argument("kit_lef")
    parser.add_argument("misses")
    parser.add_argument("out")
    parser.add_argument("--run", default="``signoff run build/cases/cases.toml --only drc,lvs,abutment,lef,original``")
    parser.add_argument("--cells", nargs="*", default=[], help="library cells, laid out by make cells")
    parser.add_argument("--cell-outputs", default="build/reports", help="folder of make cells' cell_NAME.txt")
    parser.add_argument("--cell-lefs", default="build/lef", help="folder of the library cells' LEF")
    args = parser.parse_args(argv)
    try:
        report = json.loads(Path(args.report).read_text())
        if "checks" not in report:
            raise Garbled(f"{args.report} has no checks")
        cases = sorted(path.stem for path in Path(args.cases).glob("*.cdl"))
        if not cases:
            raise Garbled(f"no case in {args.cases}")
        ours = {}
        for path in sorted(Path(args.lefs).glob("*.lef")):
            ours.update(lef_sizes(path.read_text(), str(path)))
        kit_sizes = lef_sizes(Path(args.kit_lef).read_text(), args.kit_lef)
        missing_kit = [KIT[case] for case in cases if case in KIT and KIT[case] not in kit_sizes]
        if missing_kit:
            raise Garbled(f"kit LEF lacks {', '.join(sorted(set(missing_kit)))}")
        misses = {}
        for line in Path(args.misses).read_text().splitlines():
            if not line.strip():
                continue
            name, colon, text = line.partition(":")
            if not colon:
                raise Garbled(f"{args.misses}: unparsed line {line!r}")
            misses[name.strip()] = text.strip()
        # A check that could not run fails the step; one that ran and failed is listed.
        broken = errors(report)
        if broken:
            raise Garbled("checks that could not run: " + "; ".join(broken))
        rows = build_table(report, cases, ours, kit_sizes, misses, args.outputs)
        if all(row["sites"] is None for row in rows):
            raise Garbled("no case has a layout")
        library = cell_rows(args.cells, args.cell_outputs, args.cell_lefs)
        text = render(rows, abutment_status(report), args.run, library)
    except (OSError, ValueError, KeyError, Garbled) as error:
        print(f"layout_cases: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
