#!/usr/bin/env bash
# The resistor units and the two terms of VREF at tt under the kit's classic and continuous libraries.
# usage: doc/vref/twosets.sh SCRATCH   (needs build/ref/vref.spice from make ref; about a minute)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:?scratch folder}
netlist=$root/build/ref/vref.spice
[ -f "$netlist" ] || { echo "twosets: $netlist is missing, run make ref first" >&2; exit 1; }
kit=$PDK_ROOT/sky130A/libs.tech

for set in classic:ngspice continuous:combined; do
    name=${set%%:*}
    folder=$scratch/$name
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
    cat > "$folder/deck.sp" <<EOF
resistor units and the terms of VREF, $name models
.lib $kit/${set##*:}/sky130.lib.spice tt
.include $netlist
.option noopiter
vhigh high 0 0.0726
xhigh high 0 0 sky130_fd_pr__res_high_po_0p35 l=72
vxhigh xhigh 0 0.0726
xxhigh xhigh 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=9.87
vdd vdd 0 1.8
et0 trim0 0 vdd 0 0
et1 trim1 0 vdd 0 0
et2 trim2 0 vdd 0 1
xdut vdd 0 vref trim0 trim1 trim2 vref
.control
set num_threads=1
foreach celsius -40 27 125
    set temp = \$celsius
    op
    let high = -0.0726 / i(vhigh) / 1000
    let xhigh = -0.0726 / i(vxhigh) / 1000
    let vgs9 = v(xdut.vg9) * 1000
    let dvgs = v(xdut.s4) * 1000
    let vref = v(vref) * 1000
    echo "$name \$celsius C: high 0.35/72 \$&high kohm, xhigh 0.35/9.87 \$&xhigh kohm, VGS9 \$&vgs9 mV, dVGS \$&dvgs mV, VREF \$&vref mV"
end
.endc
.end
EOF
    (cd "$folder" && ngspice -b deck.sp > run.out 2>&1) || { echo "twosets: $name: ngspice failed, see $folder/run.out" >&2; exit 1; }
    if grep -qi '^error' "$folder/run.out"; then
        echo "twosets: $name: ngspice printed an error, see $folder/run.out" >&2
        exit 1
    fi
    [ "$(grep -c "^$name " "$folder/run.out")" = 3 ] || { echo "twosets: $name: not every temperature printed" >&2; exit 1; }
    grep "^$name " "$folder/run.out"
done
