#!/usr/bin/env bash
# faults.sh VARIANT -- plants each layout fault that the variant's kind
# declares (layout_faults: name, check, spec row) into a copy of the good
# variant (build/<v>/ must hold its .mag, geo.tcl, CDL, spec.res) under
# build/faults/<fault>/ and runs the check that must catch it: kit LVS
# (lvs; lvs-prop: a property error), kit DRC (drc:RULE), and where a spec
# row is named, extraction + the kind's fault benches (lib/daisy.tcl get
# fault_benches, at the typical corner, only what the row reads) + the spec
# check, where that row must FAIL at a corner where the good cell meets it
# (lib/fault_verdict.tcl).  One line per fault "<fault>: caught|missed, by ...".
# Exit 1 if any is missed.  The good variant's files are not touched.
set -u
v=${1:?usage: faults.sh VARIANT}; cell=dr_$v; b=build/$v
: "${PDK_ROOT:?PDK_ROOT not set}"; export PDK=ihp-sg13g2
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
for f in "$b/$cell.gds" "$b/geo.tcl" "$b/$cell.cdl"; do
    [ -r "$f" ] || { echo "faults: $f missing (make VARIANT=$v gds netlist)"; exit 2; }
done
faults=$(tclsh lib/daisy.tcl get variants/$v.tcl layout_faults) || exit 2
benches=$(tclsh lib/daisy.tcl get variants/$v.tcl fault_benches) || exit 2
missed=0

# check_lvs FAULT DIR WANT: the kit LVS must reject the faulty GDS
check_lvs() {
    GDS=$2/$cell.gds CDL=$b/$cell.cdl RUN_DIR=$2/lvs RPT=$2/lvs.rpt verify/lvs.sh "$v" >"$2/check.log" 2>&1
    local rc=$? pe; pe=$(awk '$1=="property_errors"{print $2}' "$2/lvs.rpt" 2>/dev/null)
    if [ $rc -eq 1 ] && { [ "$3" != lvs-prop ] || [ "${pe:-0}" -gt 0 ]; }; then
        echo "$1: caught, by kit LVS (property errors ${pe:-0}; $(grep -m1 -v '^result\|^property_errors\|^circuit' "$2/lvs.rpt"))"
    else echo "$1: missed, kit LVS returned $rc ($(head -1 "$2/check.log"))"; return 1; fi
}

# check_drc FAULT DIR RULE: the kit DRC must flag RULE (private name for drc.sh)
check_drc() {
    local fv=fault_$1; mkdir -p build/$fv
    "${PYTHON_EXE:-python3}" - "$2/$cell.gds" "$cell" "build/$fv/dr_$fv.gds" <<'PY'
import sys, klayout.db as k
ly = k.Layout(); ly.read(sys.argv[1]); ly.cell(sys.argv[2]).name = "dr_" + sys.argv[3].split("/")[-2]; ly.write(sys.argv[3])
PY
    verify/drc.sh $fv >"$2/check.log" 2>&1
    local n; n=$(awk -v r="$3" '$1==r{print $2}' build/$fv/drc.rpt 2>/dev/null)
    if [ -n "$n" ] && [ "$n" -gt 0 ]; then echo "$1: caught, by kit DRC rule $3 ($n markers)"
    else echo "$1: missed, kit DRC shows no $3 ($(head -1 "$2/check.log"))"; return 1; fi
}

# check_spec FAULT DIR ROW: the extracted faulty cell must fail spec row ROW
check_spec() {
    mkdir -p "$2/ext" "$2/bench"
    if ! VARIANT_FILE=variants/$v.tcl GDS=$2/$cell.gds EXT_DIR=$2/ext OUT_NET=$2/$cell.pex.spice \
            $MAGIC verify/pex.tcl </dev/null >"$2/pex.log" 2>&1; then
        echo "$1 (spec): missed, extraction failed (see $2/pex.log)"; return 1; fi
    # the typical corner and only what the row reads (lib/bench.tcl)
    if ! DR_NETLIST=$2/$cell.pex.spice DR_OUT=$2/bench DR_TYPICAL_ONLY=1 DR_ROWS=$3 \
            tclsh lib/bench.tcl "$v" pex short $benches >"$2/bench.log" 2>&1; then
        echo "$1 (spec): missed, bench failed (see $2/bench.log)"; return 1; fi
    tclsh lib/spec_check.tcl "$v" pex "$2/bench" >"$2/spec.txt" 2>&1
    local verdict; verdict=$(tclsh lib/fault_verdict.tcl $b/pex/spec.res "$2/bench/spec.res" "$3" 2>&1)
    case $verdict in
        caught*) echo "$1: caught, by spec row $3 (${verdict#caught: })" ;;
        *)       echo "$1 (spec): missed, $verdict"; return 1 ;;
    esac
}

while read -r fault check row; do
    [ -n "$fault" ] || continue
    d=build/faults/$fault; rm -rf "$d"; mkdir -p "$d/mag"
    cp "$b"/mag/*.mag "$d/mag/"
    if ! VARIANT_FILE=variants/$v.tcl FAULT=$fault DIR=$d/mag GEO=$b/geo.tcl $MAGIC lib/fault_plant.tcl \
            </dev/null >"$d/plant.log" 2>&1 || [ ! -s "$d/mag/$cell.gds" ]; then
        echo "$fault: missed, fault could not be planted ($(grep -h '^error' "$d/plant.log"))"; missed=1; continue
    fi
    mv "$d/mag/$cell.gds" "$d/$cell.gds"
    case $check in
        lvs|lvs-prop) check_lvs "$fault" "$d" "$check" || missed=1 ;;
        drc:*)        check_drc "$fault" "$d" "${check#drc:}" || missed=1 ;;
        *)            echo "$fault: missed, unknown check '$check'"; missed=1 ;;
    esac
    [ "$row" = - ] || check_spec "$fault" "$d" "$row" || missed=1
done <<<"$faults"
exit $missed
