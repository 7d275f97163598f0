#!/usr/bin/env bash
# TC slope at tt against one unit more or less of each count that sets the temperature null.
# usage: doc/vref/slopes.sh SCRATCH   (about two minutes; prints one line a variant)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
scratch=${1:?scratch folder}
variants=(
    "as drawn|"
    "M11 8 units|s/^group M11 9 /group M11 8 /"
    "M11 10 units|s/^group M11 9 /group M11 10 /"
    "M10 6 units|s/^group M10 7 /group M10 6 /"
    "M10 8 units|s/^group M10 7 /group M10 8 /"
    "R1 14 units|s/^series R1 15 /series R1 14 /"
    "R1 16 units|s/^series R1 15 /series R1 16 /"
    "R2 35 units|s/^series R2 36 /series R2 35 /"
    "R2 37 units|s/^series R2 36 /series R2 37 /"
)
for variant in "${variants[@]}"; do
    name=${variant%%|*}
    edit=${variant#*|}
    line=$(BENCHES=tc CORNER=tt "$here/attempt.sh" "$scratch" ${edit:+"$edit"} | grep '^tc tt')
    v27=$(sed -n 's/.*v27=\([0-9.eE+-]*\).*/\1/p' <<< "$line")
    cold=$(sed -n 's/.*vcold_mv=\([0-9.eE+-]*\).*/\1/p' <<< "$line")
    hot=$(sed -n 's/.*vhot_mv=\([0-9.eE+-]*\).*/\1/p' <<< "$line")
    box=$(sed -n 's/.*tc_ppm=\([0-9.eE+-]*\).*/\1/p' <<< "$line")
    [ -n "$v27" ] && [ -n "$cold" ] && [ -n "$hot" ] && [ -n "$box" ] || { echo "slopes: $name: cannot read \"$line\"" >&2; exit 1; }
    awk -v n="$name" -v v="$v27" -v c="$cold" -v h="$hot" -v b="$box" \
        'BEGIN {printf "%-14s VREF(27 C) %.2f mV  slope %+.1f ppm/C  box %.1f ppm/C\n", n, v * 1000, (h - c) / (v * 1000 * 165) * 1e6, b}'
done
