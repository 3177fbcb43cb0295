#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# poly_spacing_standin.sh: poly_spacing fault judged from signoff's own runs
# ----------------------------------------------------------------------------
# Stands in for signoff's faults item poly_spacing, which matches drc items by
# name and so misses a cell whose item turns into CELL/RULE when it fails. The
# patched copy is the one signoff itself built and ran.
set -euo pipefail
reports=build/signoff/saptl
python3 tests/faults/drc_item.py $reports/report.json dly_se_x1 pass
python3 tests/faults/drc_item.py $reports/faults/poly_spacing/run/report.json dly_se_x1/Gat.b fail
