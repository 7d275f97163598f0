#!/usr/bin/env bash
# The make classic run of one netlist under the kit's classic library and again under its
# continuous library, each in sections tt, ss, ff, hh and ll, summed up a section a line.
# usage: doc/vref/sets.sh NETLIST SCRATCH   (about ten minutes on two cores)
# Figures are read from every run's output even where ngspice printed errors, which the
# line counts, so that an attempt the check fails can still be recorded.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
netlist=$(cd "$(dirname "${1:?netlist}")" && pwd)/$(basename "$1")
scratch=${2:?scratch folder}
mkdir -p "$scratch"
kit=$PDK_ROOT/sky130A/libs.tech

for set in classic:ngspice continuous:combined; do
    name=${set%%:*}
    (cd "$root" && tclsh classic/classic.tcl -netlist "$netlist" -library "$kit/${set##*:}/sky130.lib.spice" \
        -out "$scratch/$name" > "$scratch/$name.out" 2>&1)
    echo "$name set: $(tail -n 1 "$scratch/$name.out")"
done

printf '%-10s %-4s %9s %9s %9s %10s %7s\n' set section tc_box idd_ua vref_mv line_worst errors
for name in classic continuous; do
    for section in tt ss ff hh ll; do
        out=$scratch/$name/$section/run.out
        [ -f "$out" ] || { printf '%-10s %-4s no output\n' "$name" "$section"; continue; }
        awk -v set="$name" -v section="$section" '
            /^classic: point / {point = $3; vdd = ""; temp = ""
                for (i = 4; i <= NF; i++) {split($i, pair, "="); if (pair[1] == "vdd") vdd = pair[2]; if (pair[1] == "temp") temp = pair[2]}}
            /^Error/ {errors++}
            point == "op" && temp == 27 && vdd == 1.8 && $1 == "idd_ua" {idd = $3}
            point == "op" && temp == 27 && $1 == "vref_mv" {vref = $3}
            point == "tc" && $1 == "tc_ppm" {tc = $3}
            point == "line" && $1 == "reg_mv_per_v" && $3 + 0 > line + 0 {line = $3}
            END {printf "%-10s %-4s %9s %9s %9s %10s %7d\n", set, section, tc, idd, vref, line, errors}
        ' "$out"
    done
done
