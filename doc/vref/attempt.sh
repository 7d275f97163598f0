#!/usr/bin/env bash
# One sizing attempt: the working tree's reference with sed edits applied to a scratch copy
# of ref/schematic.tcl, netlisted and run through the op, tc and line benches at tt, ss and ff.
# usage: doc/vref/attempt.sh SCRATCH ['SED EXPRESSION' ...]   (needs PDK_ROOT, xschem, signoff)
# BENCHES and CORNER narrow the run, for example BENCHES=tc CORNER=tt.
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:?scratch folder}; shift
rm -rf "$scratch"
mkdir -p "$scratch/build/ref/sheets"
cp -r "$root/ref" "$root/benches" "$root/signoff" "$scratch/"
for edit in "$@"; do
    before=$(md5sum < "$scratch/ref/schematic.tcl")
    sed -i -e "$edit" "$scratch/ref/schematic.tcl"
    if [ "$before" = "$(md5sum < "$scratch/ref/schematic.tcl")" ]; then
        echo "attempt: the edit '$edit' changed nothing" >&2
        exit 1
    fi
done
cd "$scratch"
tclsh ref/schematic.tcl ref
(cd ref && xschem -n -s -q -x --rcfile xschemrc --tcl "set top_is_subckt 1" -o ../build/ref vref.sch > /dev/null)
grep -q '^\.subckt vref ' build/ref/vref.spice
# a row that the attempt misses makes signoff sim exit 1, and is part of the result
for bench in ${BENCHES:-op tc line}; do
    out=$(signoff sim signoff/vref.toml "$bench" --schematic --samples 0 ${CORNER:+--corner "$CORNER"} 2>&1) || true
    grep "^$bench \|^row " <<< "$out" || { echo "$out" >&2; echo "attempt: bench $bench printed no figure" >&2; exit 1; }
done
