#!/usr/bin/env bash
# lvs.sh VARIANT -- kit KLayout LVS (run_lvs.py --run_mode=deep) of
# build/VARIANT/dr_VARIANT.gds against build/VARIANT/dr_VARIANT.cdl.
# Writes build/VARIANT/lvs/ (run dir) and build/VARIANT/lvs.rpt:
#   "result match|mismatch", "property_errors N", then the log's summary lines.
# Exit 0 only on a match with no property errors.
set -eu
v=${1:?usage: lvs.sh VARIANT}
: "${PDK_ROOT:?PDK_ROOT not set}" "${PYTHON_EXE:=python3}"
b=build/$v; cell=dr_$v
gds=${GDS:-$b/$cell.gds}; cdl=${CDL:-$b/$cell.cdl}; rd=${RUN_DIR:-$b/lvs}; rpt=${RPT:-$b/lvs.rpt}
for f in "$gds" "$cdl"; do [ -r "$f" ] || { echo "lvs: $f missing"; exit 2; }; done
rm -rf "$rd"; mkdir -p "$rd"
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py" \
    --layout="$gds" --netlist="$cdl" --topcell="$cell" --run_dir="$rd" --run_mode=deep \
    > "$rd/run.log" 2>&1 || true
db=$(ls "$rd"/*.lvsdb 2>/dev/null | head -1 || true)
[ -n "$db" ] || { echo "lvs: no .lvsdb in $rd (see $rd/run.log)"; exit 2; }
"$PYTHON_EXE" - "$db" "$rpt" "$cell" <<'PY'
import sys, os, klayout.db as kdb
dbf, rpt, cell = sys.argv[1:4]
l = kdb.LayoutVsSchematic(); l.read(dbf)
xref = l.xref()
res, perr, lines = "match", 0, []
for c in xref.each_circuit_pair():
    st = str(c.status())
    name = (c.first().name if c.first() else "-") + "/" + (c.second().name if c.second() else "-")
    lines.append(f"circuit {name} {st}")
    if c.status() != kdb.NetlistCrossReference.Match: res = "mismatch"
    for d in xref.each_device_pair(c):
        s = d.status()
        if s == kdb.NetlistCrossReference.MatchWithWarning or s == kdb.NetlistCrossReference.Mismatch:
            # a paired device whose parameters differ comes out as MatchWithWarning
            if s == kdb.NetlistCrossReference.MatchWithWarning: perr += 1
            else: res = "mismatch"
            a = d.first().expanded_name() if d.first() else "-"
            b = d.second().expanded_name() if d.second() else "-"
            lines.append(f"device {a}/{b} {s}")
    for n in xref.each_net_pair(c):
        if n.status() != kdb.NetlistCrossReference.Match:
            a = n.first().expanded_name() if n.first() else "-"
            b = n.second().expanded_name() if n.second() else "-"
            lines.append(f"net {a}/{b} {n.status()}")
    for p in xref.each_pin_pair(c):
        if p.status() != kdb.NetlistCrossReference.Match:
            a = p.first().expanded_name() if p.first() else "-"
            b = p.second().expanded_name() if p.second() else "-"
            lines.append(f"pin {a}/{b} {p.status()}")
    # KLayout pairs a floating layout net with a schematic pin and still says
    # Match: demand the same top-level pin names on both sides
    if c.first() and c.second() and c.first().name.lower() == cell.lower():
        lp = sorted(p.name().lower() for p in c.first().each_pin())
        sp = sorted(p.name().lower() for p in c.second().each_pin())
        if lp != sp:
            res = "mismatch"
            lines.append(f"pins layout {' '.join(lp)} schematic {' '.join(sp)}")
if perr: res = "mismatch"
with open(rpt + ".tmp", "w") as fh:
    fh.write(f"result {res}\nproperty_errors {perr}\n" + "\n".join(lines) + "\n")
os.replace(rpt + ".tmp", rpt)
PY
# the kit deck's own verdict must agree: an empty extraction (no devices
# recognised) gives no circuit pairs above and would otherwise pass
if ! grep -qh "Congratulations! Netlists match" "$rd"/*.log; then
    sed -i 's/^result match/result mismatch (kit deck: netlists do not match)/' "$rpt"
fi
if ! grep -q '^result match' "$rpt"; then
    echo "lvs: $v does not match: $(grep -v '^circuit\|^result' "$rpt" | head -5 | tr '\n' ';')"; exit 1
fi
echo "lvs: $v match"
