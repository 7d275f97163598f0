#!/usr/bin/env bash
# zero_state.sp at the sign-off corners' model files, supplies and -40, 27 and 125 C
# usage: doc/vref/zero_state_corners.sh SCRATCH   (after make ref; one line a run)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=${1:?scratch folder}
mkdir -p "$scratch"
lib=$PDK_ROOT/sky130A/libs.tech/combined
for corner in "tt 1.8 nom typical__cap_typical nom" "ss 1.62 high high__cap_high high" "ff 1.98 low low__cap_low low"; do
    set -- $corner
    process=$1 vdd=$2 res=$3 rescap=$4 cap=$5
    for temp in -40 27 125; do
        deck=$scratch/$process.$temp.sp
        {
            echo "zero_state.sp at $process, $vdd V, $temp C"
            echo ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"
            for file in continuous/parameters_fet_$process continuous/parameters_res_$res continuous/parameters_cap_$cap \
                continuous/models_global continuous/models_fet continuous/models_resistors continuous/models_capacitors \
                corners/$process rescap/res_$rescap; do
                echo ".include \"$lib/$file.spice\""
            done
            sed -e '1d' -e '/^\.lib /d' -e "s|\.\./\.\./build/ref/vref.spice|$root/build/ref/vref.spice|" \
                -e "s/^\.temp 27/.temp $temp/" -e "s/\b1\.8\b/$vdd/g" "$here/zero_state.sp"
        } > "$deck"
        out=$(cd "$scratch" && ngspice -b "$deck" 2>&1)
        idd=$(sed -n 's/^idd_ua = //p' <<< "$out")
        vref=$(sed -n 's/^vref_mv = //p' <<< "$out")
        op=$(sed -n 's/^vref_op_mv = //p' <<< "$out")
        [ -n "$idd" ] && [ -n "$vref" ] && [ -n "$op" ] || { echo "zero_state_corners: $process $temp C: no figures" >&2; exit 1; }
        printf '%s %s V %4s C: after 300 us %.2f mV and %.4f uA, operating point %.2f mV\n' "$process" "$vdd" "$temp" "$vref" "$idd" "$op"
    done
done
