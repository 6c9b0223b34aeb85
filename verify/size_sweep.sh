#!/usr/bin/env bash
# size_sweep.sh -- the layout generator over the size-sweep cases in
# tests/cases/layout/*.tcl (sizes the sizing may move to: thin/wide diodes,
# minimum/maximum/odd caps, a pair): for each case GDS (lib/layout_build.tcl),
# CDL (lib/daisy.tcl), kit LVS; then one kit DRC run over all cases.
# Writes build/cases/<case>/ and build/cases/sweep.rpt, one line per case:
#   "<case> drc <N violations> lvs <match|mismatch|error>"
# Exit 0 only when every case is DRC clean and LVS matches.
set -u
: "${PDK_ROOT:?PDK_ROOT not set}"
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
root=build/cases; mkdir -p $root
cases=(); declare -A lvs
for f in tests/cases/layout/*.tcl; do
    v=$(basename "$f" .tcl); cases+=("$v"); d=$root/$v
    rm -rf "$d"; mkdir -p "$d"
    if ! VARIANT_FILE=$f OUT=$d $MAGIC lib/layout_build.tcl </dev/null >"$d/layout.log" 2>&1 \
       || ! tclsh lib/daisy.tcl netlist "$f" "$d" >"$d/netlist.log" 2>&1; then
        lvs[$v]=error; continue
    fi
    GDS=$d/dr_$v.gds CDL=$d/dr_$v.cdl RUN_DIR=$d/lvs RPT=$d/lvs.rpt verify/lvs.sh "$v" >"$d/lvs.log" 2>&1
    case $? in 0) lvs[$v]=match;; 1) lvs[$v]=mismatch;; *) lvs[$v]=error;; esac
done
built=(); for v in "${cases[@]}"; do [ -s "$root/$v/dr_$v.gds" ] && built+=("$v"); done
[ ${#built[@]} -gt 0 ] && BROOT=$root CHIP=$root/chip verify/drc_chip.sh "${built[@]}" >"$root/drc.log" 2>&1
bad=0; : > $root/sweep.rpt.tmp
for v in "${cases[@]}"; do
    n=$(awk '$1=="total"{print $2}' "$root/$v/drc.rpt" 2>/dev/null); n=${n:-error}
    echo "$v drc $n lvs ${lvs[$v]}" >> $root/sweep.rpt.tmp
    [ "$n" = 0 ] && [ "${lvs[$v]}" = match ] || bad=1
done
mv $root/sweep.rpt.tmp $root/sweep.rpt
cat $root/sweep.rpt
exit $bad
