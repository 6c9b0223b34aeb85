#!/usr/bin/env bash
# drc.sh VARIANT -- kit KLayout DRC (run_drc.py, every rule except the
# density/fill rules, --no_density) on build/VARIANT/dr_VARIANT.gds.
# Writes build/VARIANT/drc/ (run dir, .lyrdb) and build/VARIANT/drc.rpt:
#   one line per violated rule "RULE COUNT", closing "total N".
# Exit 0 only when N = 0.
set -eu
v=${1:?usage: drc.sh VARIANT}
: "${PDK_ROOT:?PDK_ROOT not set}" "${PYTHON_EXE:=python3}"
b=build/$v; cell=dr_$v; gds=$b/$cell.gds
[ -r "$gds" ] || { echo "drc: $gds missing (make $gds)"; exit 2; }
mp=${JOBS:-$(nproc)}
rm -rf "$b/drc"; mkdir -p "$b/drc"
# run_drc.py exits non-zero when it finds violations: judge by its .lyrdb
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" \
        --path="$gds" --topcell="$cell" --run_dir="$b/drc" --mp="$mp" --no_density \
        > "$b/drc/run.log" 2>&1 || true
dbs=$(ls "$b"/drc/*.lyrdb 2>/dev/null || true)
[ -n "$dbs" ] || { echo "drc: no .lyrdb in $b/drc (see $b/drc/run.log)"; exit 2; }
"$PYTHON_EXE" - "$b/drc.rpt" $dbs <<'PY'
import sys, collections, xml.etree.ElementTree as ET
out, dbs = sys.argv[1], sys.argv[2:]
n = collections.Counter()
for f in dbs:
    r = ET.parse(f).getroot()
    for it in r.iter('item'):
        n[it.findtext('category').strip("'")] += 1
with open(out + '.tmp', 'w') as fh:
    for k in sorted(n): fh.write(f"{k} {n[k]}\n")
    fh.write(f"total {sum(n.values())}\n")
import os; os.replace(out + '.tmp', out)
PY
tot=$(awk '$1=="total"{print $2}' "$b/drc.rpt")
if [ "$tot" != 0 ]; then
    echo "drc: $v has $tot violations: $(grep -v '^total' "$b/drc.rpt" | tr '\n' ' ')"; exit 1
fi
echo "drc: $v clean"
