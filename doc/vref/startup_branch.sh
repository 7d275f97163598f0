#!/usr/bin/env bash
# The start-up branch alone, from the built netlist: the current its M14 stack pulls from X held
# at VDD, with PG, the cascode gate and M2's gate at VDD, VDD and 0 V (the core off) and at their
# working values at the same corner and temperature (the core on, from the block's op).
# usage: doc/vref/startup_branch.sh SCRATCH   (after make ref; one line a case)
set -euo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
scratch=${1:?scratch folder}
mkdir -p "$scratch"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > "$scratch/.spiceinit"

# a copy of ref_startup with X brought out as a port
sed -n '/^\.subckt ref_startup /,/^\.ends/p' "$root/build/ref/vref.spice" |
    sed -e '1s/ref_startup/startup_branch/' -e '1s/$/ X/' > "$scratch/startup.spice"
grep -q '^\.subckt startup_branch VDD VSS PG VG2 VCB G8 X$' "$scratch/startup.spice"

. "$(dirname "$0")/models.sh"

for corner in "ss high high 1.62 -40" "tt nom nom 1.8 27" "ff low low 1.98 -40" "ff low low 1.98 125"; do
    set -- $corner
    process=$1 vdd=$4 temp=$5
    deck=$scratch/branch_${process}_$temp.sp
    {
        echo "start-up branch at $process, $vdd V, $temp C"
        models $1 $2 $3
        echo ".include $root/build/ref/vref.spice"
        echo ".include startup.spice"
        echo ".temp $temp"
        echo "vdd vdd 0 $vdd"
        echo "et0 trim0 0 vdd 0 0"
        echo "et1 trim1 0 vdd 0 0"
        echo "et2 trim2 0 vdd 0 1"
        echo "xdut vdd 0 vref trim0 trim1 trim2 vref"
        echo "vpg pg 0 $vdd"
        echo "vcb vcb 0 $vdd"
        echo "vg2 vg2 0 0"
        echo "vg8 g8 0 0"
        echo "vx x 0 $vdd"
        echo "xbranch vdd 0 pg vg2 vcb g8 x startup_branch"
        echo ".control"
        echo "set num_threads=1"
        echo "op"
        echo "let off_na = -i(vx) * 1e9"
        echo "let off_gate = v(xbranch.g)"
        echo 'set offna = "$&off_na"'
        echo 'set offgate = "$&off_gate"'
        echo "let working_pg = v(xdut.pg)"
        echo "let working_vcb = v(xdut.vcb)"
        echo "let working_vg2 = v(xdut.vg2)"
        echo "let working_d9 = v(xdut.d9)"
        echo "alter vpg dc = working_pg"
        echo "alter vcb dc = working_vcb"
        echo "alter vg2 dc = working_vg2"
        echo "alter vg8 dc = working_d9"
        echo "op"
        echo "let on_na = -i(vx) * 1e9"
        echo "let gate = v(xbranch.g)"
        echo 'echo "branch: core off $offna nA with G at $offgate V, core on $&on_na nA with G at $&gate V"'
        echo ".endc"
        echo ".end"
    } > "$deck"
    line=$(cd "$scratch" && ngspice -b "$deck" 2>&1 | grep '^branch: ' || true)
    [ -n "$line" ] || { echo "startup_branch: $process $temp C: no figures (see $deck)" >&2; exit 1; }
    echo "$process $vdd V $temp C: ${line#branch: }"
done
