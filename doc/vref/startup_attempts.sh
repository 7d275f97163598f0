#!/usr/bin/env bash
# The start-up attempts of the design note: the built netlist with its ref_startup subcircuit
# replaced by each attempt's, run through the startup bench at every corner and through an
# operating point that prints the sense node X and the injector's current.
# usage: doc/vref/startup_attempts.sh SCRATCH [ATTEMPT ...]   (after make ref; needs signoff)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
scratch=${1:?scratch folder}
shift
mkdir -p "$scratch"
scratch=$(cd "$scratch" && pwd)
pfet=sky130_fd_pr__pfet_01v8
nfet=sky130_fd_pr__nfet_01v8

# ATTEMPT: units, unit length, pull-down gate, M13 width, MIM side on X (0: none), M15 W/L (none)
declare -A attempts=(
    [pg20]="20 20 PG 5 0 none"
    [vcb32]="32 15 VCB 7.5 0 none"
    [pg30]="30 15 PG 7.5 0 none"
    [follower]="8 15 G 7.5 8 none"
    [pre20]="8 15 G 7.5 8 0.42/20"
    [pre8]="8 15 G 7.5 8 0.42/8"
    [pre4]="8 15 G 7.5 8 0.42/4"
    [nomim]="8 15 G 7.5 0 0.42/4"
)
order="pg20 vcb32 pg30 follower pre20 pre8 pre4 nomim"

# the attempt's ref_startup, devices without junction areas
startup() {
    local units=$1 length=$2 gate=$3 w13=$4 mim=$5 pre=$6 i
    echo ".subckt ref_startup VDD VSS PG VG2 VCB G8"
    echo "XM12 VG2 X VDD VDD $pfet L=1 W=1"
    [ "$pre" = none ] || echo "XM15 G8 X VDD VDD $pfet L=${pre#*/} W=${pre%/*}"
    echo "XM13 Y PG VDD VDD $pfet L=4 W=$w13"
    echo "XM13C X VCB Y VDD $pfet L=1 W=1"
    if [ "$gate" = G ]; then
        echo "XM16 VDD PG G VSS $nfet L=1 W=0.42"
        echo "XM17 G VG2 VSS VSS $nfet L=8 W=0.42"
    fi
    local nodes=(X)
    for ((i = 1; i < units; i++)); do nodes+=("X$i"); done
    nodes+=(VSS)
    for ((i = 0; i < units; i++)); do
        echo "XM14_$((i + 1)) ${nodes[i]} $gate ${nodes[i + 1]} VSS $nfet L=$length W=0.42"
    done
    [ "$mim" = 0 ] || echo "XCX X VSS sky130_fd_pr__cap_mim_m3_1 W=$mim L=$mim MF=1"
    echo ".ends"
}

. "$(dirname "$0")/models.sh"

for name in ${*:-$order}; do
    [ -n "${attempts[$name]:-}" ] || { echo "startup_attempts: no attempt $name" >&2; exit 1; }
    project=$scratch/$name
    rm -rf "$project"
    mkdir -p "$project/build/ref"
    cp -r "$root/signoff" "$root/benches" "$project/"
    startup ${attempts[$name]} > "$project/startup.spice"
    awk -v sub_file="$project/startup.spice" '
        /^\.subckt ref_startup / { while ((getline line < sub_file) > 0) print line; skip = 1; next }
        skip && /^\.ends/ { skip = 0; next }
        !skip' "$root/build/ref/vref.spice" > "$project/build/ref/vref.spice"
    grep -q '^x_startup VDD VSS pg vg2 vcb d9 ref_startup$' "$project/build/ref/vref.spice"

    # operating point: X, the injector's current and the supply current
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$project/.spiceinit"
    for corner in "ss high high 1.62" "tt nom nom 1.8" "ff low low 1.98"; do
        set -- $corner
        for temp in -40 27 125; do
            deck=$project/op_$1_$temp.sp
            {
                echo "start-up attempt $name at $1, $4 V, $temp C"
                models $1 $2 $3
                echo ".include build/ref/vref.spice"
                echo ".temp $temp"
                echo "vdd vdd 0 $4"
                echo "et0 trim0 0 vdd 0 0"
                echo "et1 trim1 0 vdd 0 0"
                echo "et2 trim2 0 vdd 0 1"
                echo "xdut vdd 0 vref trim0 trim1 trim2 vref"
                echo ".control"
                echo "set num_threads=1"
                echo "op"
                echo "let idd = -i(vdd) * 1e9"
                echo "let x = v(xdut.x_startup.x)"
                echo "let m12 = abs(@m.xdut.x_startup.xm12.msky130_fd_pr__pfet_01v8[id]) * 1e9"
                echo "let vref = v(vref) * 1e3"
                echo 'echo "op: X $&x V, M12 $&m12 nA, supply $&idd nA, VREF $&vref mV"'
                echo ".endc"
                echo ".end"
            } > "$deck"
            line=$(cd "$project" && ngspice -b "$deck" 2>&1 | grep '^op: ' || true)
            echo "$name op $1 $temp C: ${line:-no operating point}"
        done
    done

    # the startup bench; a missed row makes signoff sim exit 1
    out=$(cd "$project" && signoff sim signoff/vref.toml startup --schematic 2>&1) || true
    grep '^startup \|^row ' <<< "$out" | sed "s/^/$name /" || { echo "$out" >&2; echo "startup_attempts: $name printed no figure" >&2; exit 1; }
done
