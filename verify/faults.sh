#!/usr/bin/env bash
# faults.sh [VARIANT] -- plants each layout fault into a copy of the good
# variant (default tap1_fwd; build/<v>/ must hold its GDS, .mag, geo.tcl, CDL)
# under build/faults/<fault>/ and runs the kit check that must catch it.
# Prints one line per fault "<fault>: caught|missed, by <check> (<detail>)";
# exits 1 if any fault is missed.  The good variant's files are not touched.
set -u
v=${1:-tap1_fwd}; cell=dr_$v; b=build/$v
: "${PDK_ROOT:?PDK_ROOT not set}"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
for f in "$b/$cell.gds" "$b/geo.tcl" "$b/$cell.cdl"; do
    [ -r "$f" ] || { echo "faults: $f missing (make VARIANT=$v gds netlist)"; exit 2; }
done
missed=0
# fault  check  expectation (drc: rule ID that must appear; lvs prop: a property error)
while read -r fault check rule; do
    d=build/faults/$fault; rm -rf "$d"; mkdir -p "$d/mag"
    cp "$b"/mag/*.mag "$d/mag/"
    if ! FAULT=$fault DIR=$d/mag GEO=$b/geo.tcl CELL=$cell $MAGIC verify/fault_edit.tcl \
            </dev/null >"$d/edit.log" 2>&1 || [ ! -s "$d/mag/$cell.gds" ]; then
        echo "$fault: missed, fault could not be planted ($(grep -h '^error' "$d/edit.log"))"; missed=1; continue
    fi
    mv "$d/mag/$cell.gds" "$d/$cell.gds"
    if [ "$check" = lvs ]; then
        GDS=$d/$cell.gds CDL=$b/$cell.cdl RUN_DIR=$d/lvs RPT=$d/lvs.rpt verify/lvs.sh "$v" >"$d/check.log" 2>&1
        rc=$?
        pe=$(awk '$1=="property_errors"{print $2}' $d/lvs.rpt 2>/dev/null)
        if [ $rc -eq 1 ] && { [ "$rule" != prop ] || [ "${pe:-0}" -gt 0 ]; }; then
            why=$(grep -m1 -v '^result\|^property_errors\|^circuit' $d/lvs.rpt)
            echo "$fault: caught, by kit LVS (property errors ${pe:-0}; $why)"
        else
            echo "$fault: missed, kit LVS returned $rc ($(head -1 $d/check.log))"; missed=1
        fi
    else
        mkdir -p "build/faults/$fault/drcv"
        # drc.sh works on build/<name>/dr_<name>.gds: give it a private name
        fv=fault_$fault; mkdir -p build/$fv
        cp "$d/$cell.gds" build/$fv/dr_$fv.gds
        "${PYTHON_EXE:-python3}" - build/$fv/dr_$fv.gds "$cell" "dr_$fv" <<'PY'
import sys, klayout.db as k
ly = k.Layout(); ly.read(sys.argv[1]); ly.cell(sys.argv[2]).name = sys.argv[3]; ly.write(sys.argv[1])
PY
        verify/drc.sh $fv >"$d/check.log" 2>&1
        n=$(awk -v r="$rule" '$1==r{print $2}' build/$fv/drc.rpt 2>/dev/null)
        if [ -n "$n" ] && [ "$n" -gt 0 ]; then
            echo "$fault: caught, by kit DRC rule $rule ($n markers)"
        else
            echo "$fault: missed, kit DRC shows no $rule ($(head -1 $d/check.log))"; missed=1
        fi
    fi
done <<'LIST'
strap_open lvs -
out_short lvs -
mim_close drc MIM.b
m2_width lvs prop
via_rf lvs -
LIST
exit $missed
