#!/usr/bin/env bash
# The op bench at the crossings of the specification's ranges: every MOS corner against both
# resistor corners, at 1.62 and 1.98 V and at -40 and 125 C; the tc and line benches at the
# resistor corners against the opposite MOS corners and at ff, 1.62 V; and the startup bench
# at four crossings.
# usage: doc/vref/crossings.sh SCRATCH   (after make ref; one line a case)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=${1:?scratch folder}
mkdir -p "$scratch"
. "$here/models.sh"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

# one bench at one crossing: BENCH PROCESS RES VDD TEMP, printing the bench's lines
run() {
    local bench=$1 process=$2 res=$3 vdd=$4 temp=$5
    local deck=$scratch/${bench}_${process}_${res}_${vdd}_$temp.sp
    {
        head -n 1 "$root/benches/$bench.sp"
        models "$process" "$res" "$res"
        echo ".include $root/build/ref/vref.spice"
        echo ".temp $temp"
        echo ".param vdd=$vdd code=4 ramp=10u vlo=1.62 vhi=1.98"
        tail -n +2 "$root/benches/$bench.sp"
    } > "$deck"
    (cd "$scratch" && ngspice -b "$deck" 2>&1) | grep -E '^[a-z_0-9]+ = |^startup: ' | tr '\n' ' '
}

for process in ss ff sf fs; do
    for res in high low; do
        for vdd in 1.62 1.98; do
            for temp in -40 125; do
                echo "op $process res $res $vdd V $temp C: $(run op $process $res $vdd $temp)"
            done
        done
    done
done

for crossing in "ss low 1.62 -40" "ff high 1.98 125" "sf high 1.62 -40" "fs low 1.62 -40"; do
    set -- $crossing
    echo "startup $1 res $2 $3 V $4 C: $(run startup $1 $2 $3 $4)"
done

for crossing in "ss low 1.62" "ff high 1.98" "ff low 1.62" "ff high 1.62"; do
    set -- $crossing
    echo "tc $1 res $2 $3 V: $(run tc $1 $2 $3 27)"
    for temp in -40 125; do
        echo "line $1 res $2 $temp C: $(run line $1 $2 $3 $temp)"
    done
done

