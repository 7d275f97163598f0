#!/usr/bin/env bash
# The reference on xhigh poly units, each attempt as edits to the working tree's
# ref/schematic.tcl, run through op, tc and line at tt, ss and ff with attempt.sh.
# usage: doc/vref/xhigh.sh SCRATCH [NAME ...]   (about seven minutes an attempt)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
scratch=${1:?scratch folder}; shift

# 0.35/9.87 um xhigh units read 72.59 kohm at tt, 27 C on the continuous models, the 72.60 kohm of
# the 0.35/72 um high poly unit, so every count keeps its meaning
length=9.87
xhigh=(
    's/res_high_po_0p35/res_xhigh_po_0p35/g'
    "s/^set r {72}/set r {$length}/"
)

# The units make ngspice's DC sweeps on the continuous models end in overflow errors, or settle
# with nodes inside a resistor string near 1e15 V, so tc_box and line_regulation stay unmeasured.

# every resistor of the netlist must be an xhigh unit of the new length
check() {
    local netlist=$1/build/ref/vref.spice
    local total found
    if grep -q res_high_po "$netlist"; then
        echo "xhigh: $netlist still has high poly units" >&2
        exit 1
    fi
    total=$(grep -c "sky130_fd_pr__res_" "$netlist" || true)
    found=$(grep -c "sky130_fd_pr__res_xhigh_po_0p35 L=$length " "$netlist" || true)
    if [ "$total" = 0 ] || [ "$found" != "$total" ]; then
        echo "xhigh: $netlist has $found xhigh units of $length um among $total resistors" >&2
        exit 1
    fi
}

# R2 one unit fewer, which moves the slope at tt by about -42 ppm/C
r2=('s/^series R2 36 /series R2 35 /')
# M9 in units of 6 or 6.5 um against the block's 5.5 um, the finer step on the slope
m9six=(
    's/^group M9 8 nfet_01v8 {5.5 3}/group M9 8 nfet_01v8 {6 3}/'
    's/^group DUMMY 2 nfet_01v8 {5.5 3}/group DUMMY 2 nfet_01v8 {6 3}/'
)
m9wide=(
    's/^group M9 8 nfet_01v8 {5.5 3}/group M9 8 nfet_01v8 {6.5 3}/'
    's/^group DUMMY 2 nfet_01v8 {5.5 3}/group DUMMY 2 nfet_01v8 {6.5 3}/'
)

run() {
    local name=$1; shift
    echo "== $name"
    "$here/attempt.sh" "$scratch/$name" "${xhigh[@]}" "$@"
    check "$scratch/$name"
}

names=${*:-m9-6 r2-m9-6 r2 r2-m9-6.5}
for name in $names; do
    case $name in
        m9-6) run m9-6 "${m9six[@]}" ;;
        r2-m9-6) run r2-m9-6 "${r2[@]}" "${m9six[@]}" ;;
        r2) run r2 "${r2[@]}" ;;
        r2-m9-6.5) run r2-m9-6.5 "${r2[@]}" "${m9wide[@]}" ;;
        *) echo "xhigh: no attempt $name" >&2; exit 1 ;;
    esac
done
