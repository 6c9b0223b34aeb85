#!/usr/bin/env bash
# fault_spec_layout.sh VARIANT FAULT... -- the spec half of the layout faults:
# extracts the faulty layout that verify/faults.sh left in build/faults/<fault>/mag
# (a pin the fault removed becomes an open port), runs the short amplitude bench
# on it and the spec check; "caught" when the vout50 row FAILs.  Exit 1 if missed.
set -u
v=${1:?usage: fault_spec_layout.sh VARIANT FAULT...}; shift
cell=dr_$v
: "${PDK_ROOT:?PDK_ROOT not set}"; export PDK=ihp-sg13g2
MAGIC="magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
missed=0
for f in "$@"; do
    d=build/faults/$f
    [ -d "$d/mag" ] || { echo "$f (spec): missed, no $d/mag (run verify/faults.sh first)"; missed=1; continue; }
    rm -rf "$d/ext" "$d/bench"; mkdir -p "$d/ext" "$d/bench"
    if ! VARIANT=$v VARIANT_FILE=variants/$v.tcl MAG_DIR=$d/mag EXT_DIR=$d/ext OUT_NET=$d/$cell.pex.spice \
            $MAGIC verify/pex.tcl </dev/null >"$d/pex.log" 2>&1 || [ ! -s "$d/$cell.pex.spice" ]; then
        echo "$f (spec): missed, extraction failed (see $d/pex.log)"; missed=1; continue
    fi
    if ! DR_NETLIST=$d/$cell.pex.spice DR_OUT=$d/bench tclsh benches/run_bench.tcl "$v" pex short amplitude \
            >"$d/bench.log" 2>&1; then
        echo "$f (spec): missed, bench failed (see $d/bench.log)"; missed=1; continue
    fi
    row=$(tclsh benches/spec_check.tcl "$v" pex "$d/bench" 2>&1 | grep '^vout50 ')
    if echo "$row" | grep -q 'FAIL'; then
        echo "$f: caught, by spec check (vout50 FAIL: $(echo "$row" | grep -o '[-0-9.e]* mV @[^ ]*' | head -1))"
    else
        echo "$f (spec): missed, vout50 not failing: $row"; missed=1
    fi
done
exit $missed
