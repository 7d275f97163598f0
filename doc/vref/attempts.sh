#!/usr/bin/env bash
# The recorded sizing attempts of the reference, each as edits to the working tree's
# ref/schematic.tcl, run through op, tc and line at tt, ss and ff with attempt.sh.
# usage: doc/vref/attempts.sh SCRATCH [NAME ...]   (about a minute an attempt)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
scratch=${1:?scratch folder}; shift

# M1 without its low-threshold cascode, straight onto M2
plain=(
    's/^    x_m1c ref_m1c .*$//'
    's/^    x_ptat ref_ptat_mirror {D1 d1 /    x_ptat ref_ptat_mirror {D1 vg2 /'
)
# M1 cascoded instead by its own unit group on the cascode gate
m1c=(
    's/^    x_m1c ref_m1c .*$//'
    's/^foreach {name count} {C3 7 /foreach {name count} {C1 7 C3 7 /'
    's/^writeleaf ref_cascodes {G S3 D3 /writeleaf ref_cascodes {G S1 D1 S3 D3 /'
    's/^    x_casc ref_cascodes {G vcb S3 d3 /    x_casc ref_cascodes {G vcb S1 d1 D1 vg2 S3 d3 /'
)
# the pair in 4/4 um units, the NMOS cascodes eight units of 20/1 um each, R1 14, R2 34, M9 7/3 um
wide=(
    's/^set n {2 8}/set n {4 4}/'
    's/^group M2C 1 nfet_01v8_lvt {10 1}/group M2C 8 nfet_01v8_lvt {20 1}/'
    's/^group M4C 1 nfet_01v8_lvt {10 1}/group M4C 8 nfet_01v8_lvt {20 1}/'
    's/^group DUMMY 2 nfet_01v8_lvt {10 1}/group DUMMY 2 nfet_01v8_lvt {20 1}/'
    's/^series R1 15 /series R1 14 /'
    's/^series R2 36 /series R2 34 /'
    's/^group M9 8 nfet_01v8 {5.5 3}/group M9 8 nfet_01v8 {7 3}/'
    's/^group DUMMY 2 nfet_01v8 {5.5 3}/group DUMMY 2 nfet_01v8 {7 3}/'
)
# the NMOS cascodes two units of 10/1 um each, R1 14, R2 34, M9 7/3 um
narrow=(
    's/^group M2C 1 /group M2C 2 /'
    's/^group M4C 1 /group M4C 2 /'
    's/^series R1 15 /series R1 14 /'
    's/^series R2 36 /series R2 34 /'
    's/^group M9 8 nfet_01v8 {5.5 3}/group M9 8 nfet_01v8 {7 3}/'
    's/^group DUMMY 2 nfet_01v8 {5.5 3}/group DUMMY 2 nfet_01v8 {7 3}/'
)

# M9 in the 6/3 um units of Reference I, before the slope was set between the two model sets
six=(
    's/^group M9 8 nfet_01v8 {5.5 3}/group M9 8 nfet_01v8 {6 3}/'
    's/^group DUMMY 2 nfet_01v8 {5.5 3}/group DUMMY 2 nfet_01v8 {6 3}/'
)

run() {
    local name=$1; shift
    echo "== $name"
    "$here/attempt.sh" "$scratch/$name" "$@"
}

names=${*:-1 2 3 4 5 6 7}
for name in $names; do
    case $name in
        1) run 1 "${m1c[@]}" "${wide[@]}" ;;
        2) run 2 "${m1c[@]}" "${narrow[@]}" ;;
        3) run 3 "${m1c[@]}" "${six[@]}" ;;
        4) run 4 "${plain[@]}" "${wide[@]}" ;;
        5) run 5 "${plain[@]}" "${six[@]}" ;;
        6) run 6 "${six[@]}" ;;
        7) run 7 ;;
        *) echo "attempts: no attempt $name" >&2; exit 1 ;;
    esac
done
