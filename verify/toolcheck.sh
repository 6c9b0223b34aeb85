#!/usr/bin/env bash
# toolcheck.sh -- every tool and the PDK the flow needs; one line per missing item, exit 1.
set -u
miss=0
say() { echo "toolcheck: $*" >&2; miss=1; }
for t in ngspice magic netgen klayout xschem openvaf tclsh; do
    command -v "$t" >/dev/null 2>&1 || say "missing tool '$t' on PATH (install it; see README)"
done
if [ -z "${PDK_ROOT:-}" ]; then say "PDK_ROOT is not set (need \$PDK_ROOT/ihp-sg13g2)"
elif [ ! -d "$PDK_ROOT/ihp-sg13g2/libs.tech" ]; then say "PDK missing: $PDK_ROOT/ihp-sg13g2/libs.tech not found"
fi
if [ -z "${PYTHON_EXE:-}" ] || ! "$PYTHON_EXE" -c 'import klayout.db' >/dev/null 2>&1; then
    say "PYTHON_EXE '${PYTHON_EXE:-unset}' cannot import klayout.db (the kit's run_drc.py/run_lvs.py need it)"
fi
[ $miss = 0 ] && echo "toolcheck: ok"
exit $miss
