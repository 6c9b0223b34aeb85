#!/usr/bin/env bash
# area.sh VARIANT -- area [um^2] of the top cell's boundary (bounding box of
# everything drawn) in build/VARIANT/dr_VARIANT.gds -> build/VARIANT/area.txt
# (one line: "<area> <width> <height>", um^2 um um).  Env GDS and TXT
# replace the input and output (the alternative layout of docs/area.md).
set -eu
v=${1:?usage: area.sh VARIANT}
gds=${GDS:-build/$v/dr_$v.gds}
txt=${TXT:-build/$v/area.txt}
[ -r "$gds" ] || { echo "area: $gds missing"; exit 2; }
"${PYTHON_EXE:-python3}" - "$gds" "dr_$v" "$txt" <<'PY'
import sys, os, klayout.db as kdb
gds, cell, out = sys.argv[1:4]
ly = kdb.Layout(); ly.read(gds)
c = ly.cell(cell)
if c is None: sys.exit(f"area: no cell {cell} in {gds}")
b = c.dbbox()
with open(out + ".tmp", "w") as fh:
    fh.write(f"{b.width() * b.height():.3f} {b.width():.3f} {b.height():.3f}\n")
os.replace(out + ".tmp", out)
PY
echo "area: $v $(cat "$txt")"
