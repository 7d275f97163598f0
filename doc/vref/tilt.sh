#!/usr/bin/env bash
# VREF slope at tt with every high poly unit of the block swapped for an ideal resistor of a chosen temperature coefficient.
# usage: doc/vref/tilt.sh SCRATCH   (needs PDK_ROOT and build/ref/vref.spice from make ref, about three minutes)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:?scratch folder}
netlist=$root/build/ref/vref.spice
models=$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice
[ -f "$netlist" ] || { echo "tilt: $netlist is missing, run make ref first" >&2; exit 1; }
rm -rf "$scratch"
mkdir -p "$scratch"

# one deck in its own folder, in the ngspice mode of the sign-off
run() {
    local folder=$scratch/$1 title=$2 cells=$3 body=$4
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$folder/.spiceinit"
    {
        echo "$title"
        echo ".lib \"$models\" tt"
        echo ".temp 27"
        echo ".param vdd=1.8 code=4"
        if [ -n "$cells" ]; then
            echo ".include \"$cells\""
        fi
        echo "$body"
    } > "$folder/deck.sp"
    (cd "$folder" && ngspice -b deck.sp > run.log 2>&1) || { echo "tilt: $1: ngspice failed, see $folder/run.log" >&2; exit 1; }
    if grep -qiE '^(error|fatal)|failed' "$folder/run.log"; then
        echo "tilt: $1: see $folder/run.log" >&2
        exit 1
    fi
}

figure() {
    awk -v name="$2" '$1 == name && $2 == "=" {value = $3} END {if (value == "") exit 1; print value}' "$scratch/$1/run.log" ||
        { echo "tilt: $1 printed no $2" >&2; exit 1; }
}

# one unit at 1 uA
# The unit's coefficient is taken as its chord from -40 to 125 C, the span of the slope, because
# the kit gives the body a tc2 on top of its tc1 and gives the heads no coefficient at all.
run unit "one high poly unit against temperature" "" "vu ru 0 0.0726
xu ru 0 0 sky130_fd_pr__res_high_po_0p35 l=72
.control
set num_threads=1
dc temp -40 125 1
let r = -v(ru) / i(vu)
meas dc r27 find r at=27
meas dc rcold find r at=-40
meas dc rhot find r at=125
let tc = (rhot - rcold) / (r27 * 165)
echo \"tc = \$&tc\"
.endc
.end"
unit=$(figure unit r27)
unit_tc=$(figure unit tc)
unit_tc=$(printf '%.4e' "$unit_tc")
printf 'unit %.1f ohm at 27 C, %s /K from -40 to 125 C\n' "$unit" "$unit_tc"

# the block with ideal units
ideal() {
    local path=$scratch/$1.spice
    sed -E "s/^X(\S+) (\S+) (\S+) \S+ sky130_fd_pr__res_high_po_0p35 L=72 mult=1 m=1$/R\1 \2 \3 $unit tc1=$2${3:+ tc2=$3}/" "$netlist" > "$path"
    if grep -q 'res_high_po' "$path" || [ "$(grep -c "^R.* tc1=$2" "$path")" -ne "$(grep -c res_high_po_0p35 "$netlist")" ]; then
        echo "tilt: not every unit of $netlist was replaced" >&2
        exit 1
    fi
    echo "$path"
}

# VREF and supply current at 27 C
op_title=$(head -n 1 "$root/benches/op.sp")
op_body=$(tail -n +2 "$root/benches/op.sp")
run op_kit "$op_title" "$netlist" "$op_body"
cells=$(ideal op_ideal "$unit_tc")
run op_ideal "$op_title" "$cells" "$op_body"
for figure in vref_mv idd_ua; do
    kit=$(figure op_kit $figure)
    copy=$(figure op_ideal $figure)
    awk -v n=$figure -v k="$kit" -v c="$copy" 'BEGIN {printf "%-8s kit %.4f  ideal %.4f  %+.3f %%\n", n, k, c, (c - k) / k * 100}'
done
echo

# tc bench against the coefficient
printf '%-22s %10s %10s %10s %14s %12s\n' units "V-40 (mV)" "V27 (mV)" "V125 (mV)" "slope (ppm/C)" "box (ppm/C)"
variants=(
    "kit units|"
    "$unit_tc|$unit_tc"
    "$unit_tc + 1e-3|$(awk -v t="$unit_tc" 'BEGIN {printf "%.6e", t + 1e-3}')"
    "$unit_tc - 1e-3|$(awk -v t="$unit_tc" 'BEGIN {printf "%.6e", t - 1e-3}')"
    "0|0"
    "-1.47e-3, tc2 2.7e-6|-1.47e-3 2.7e-6"
)
slopes=()
index=0
for variant in "${variants[@]}"; do
    label=${variant%%|*}
    coefficients=${variant#*|}
    index=$((index + 1))
    if [ -z "$coefficients" ]; then
        cells=$netlist
    else
        cells=$(ideal tc$index $coefficients)
    fi
    run tc$index "$(head -n 1 "$root/benches/tc.sp")" "$cells" "$(tail -n +2 "$root/benches/tc.sp")"
    v27=$(figure tc$index v27)
    cold=$(figure tc$index vcold_mv)
    hot=$(figure tc$index vhot_mv)
    box=$(figure tc$index tc_ppm)
    slope=$(awk -v v="$v27" -v c="$cold" -v h="$hot" 'BEGIN {printf "%.2f", (h - c) / (v * 1000 * 165) * 1e6}')
    slopes[index]=$slope
    awk -v n="$label" -v v="$v27" -v c="$cold" -v h="$hot" -v s="$slope" -v b="$box" \
        'BEGIN {printf "%-22s %10.2f %10.2f %10.2f %14.2f %12.2f\n", n, c, v * 1000, h, s, b}'
done
echo

# tilt per 1e-3/K, and what the classic xhigh coefficient would do
awk -v up="${slopes[3]}" -v down="${slopes[4]}" -v own="${slopes[2]}" -v classic="${slopes[6]}" -v t="$unit_tc" 'BEGIN {
    tilt = (up - down) / 2
    chord = -1.47e-3 + 2.7e-6 * ((125 - 27)^2 - (-40 - 27)^2) / 165
    printf "tilt %.2f ppm/C per 1e-3/K\n", tilt
    printf "classic xhigh body, %.4e /K from -40 to 125 C: %+.1f ppm/C from the tilt, %+.1f ppm/C run\n", chord, tilt * (chord - t) / 1e-3, classic - own
}'
