#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# poly_spacing_standin.sh: poly_spacing fault planted and judged in a copy
# ----------------------------------------------------------------------------
# Stands in for signoff's faults item poly_spacing, which matches drc items by
# name and so misses a cell whose item turns into CELL/RULE when it fails.
set -euo pipefail
root=$(pwd)
copy=$(mktemp -d)
trap 'rm -rf "$copy"' EXIT

# clean build must pass
python3 tests/faults/drc_item.py build/signoff/saptl/report.json dly_se_x1 pass

# patched copy must fail Gat.b
rsync -a --exclude /build --exclude /.git ./ "$copy"/
cd "$copy"
patch -p1 -s < tests/faults/drop_poly_spacing.patch
make -s cells
signoff run signoff/saptl.toml --only drc > drc.txt || true
python3 "$root/tests/faults/drc_item.py" build/signoff/saptl/report.json dly_se_x1/Gat.b fail
