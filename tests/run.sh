#!/usr/bin/env bash
# run.sh -- runs every tests/t_* script; each exits 0 (pass) or non-zero (fail)
# and prints its own detail.  Closing line: "N passed, N failed".
set -u
cd "$(dirname "$0")/.."
pass=0; fail=0; failed=()
for t in tests/t_*; do
    [ -x "$t" ] || continue
    name=$(basename "$t")
    if out=$("$t" 2>&1); then
        pass=$((pass+1)); echo "PASS $name"
    else
        fail=$((fail+1)); failed+=("$name"); echo "FAIL $name"
    fi
    printf '%s\n' "$out" | sed 's/^/    /'
done
[ $fail -gt 0 ] && echo "failed: ${failed[*]}"
echo "$pass passed, $fail failed"
[ $fail -eq 0 ]
