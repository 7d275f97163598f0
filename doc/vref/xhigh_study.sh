#!/usr/bin/env bash
# The tc and line sweeps of one xhigh attempt as a fresh operating point a point, from the decks
# that signoff sim wrote in the attempt's folder (same models, corner and netlist).
# usage: doc/vref/xhigh_study.sh ATTEMPT [TC_STEP_C]   (ATTEMPT is a folder that xhigh.sh wrote)
# The continuous xhigh body overflows in ngspice's Newton steps, and some points that ngspice
# calls converged sit off the working state. A point with any node beyond 2.1 V in magnitude,
# or M9's gate under 0.2 V, is therefore solved again with reltol=1e-5, then gminsteps=0, then
# gmin=1e-13, and a point that none of them brings back is counted as unresolved.
set -uo pipefail
scratch=${1:?attempt folder}; step=${2:-1}
out=$scratch/study; rm -rf "$out"; mkdir -p "$out"; cd "$out"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\n' > .spiceinit
sig=$scratch/build/signoff

# node list from one op at tt
body() { awk '/^\.control/{skip=1} !skip{print} /^\.endc/{skip=0}' "$1" | grep -v '^\.end$'; }
tt=$sig/vref.sim.tc/spec/tc/tt_code_4
cp "$tt/cells.spice" cells.spice
{ body "$tt/run.sp"; printf '.control\nset num_threads=1\nop\nprint all > names.txt\n.endc\n.end\n'; } > names.sp
ngspice -b names.sp > names.log 2>&1
grep -v "#" names.txt | awk "NF == 3 {print \"v(\" \$1 \")\"}" | sort -u > nodes.txt
check=$(awk 'BEGIN{printf "let bad = 0\n"} {line = line sprintf(" + (abs(%s) gt 2.1)", $0); n++; if (n % 25 == 0) {print "let bad = bad" line; line=""}} END{if (line != "") print "let bad = bad" line}' nodes.txt)

# deck: $1 run.sp, $2 kind (tc|line), $3 extra option line, $4 points
deck() {
    local set
    if [ "$2" = tc ]; then set='option temp=$&x'; else set='alter vdd = $&x'; fi
    body "$1" | sed "s|^.include cells.spice|.include $(basename "$5").cells.spice|"
    [ -n "$3" ] && echo ".option $3"
    echo ".control"
    echo "set num_threads=1"
    echo "compose points values $(for p in $4 ${4%% *}; do awk -v p=$p "BEGIN{printf \"%s \", p + 1000}"; done)"
    echo "let j = 0"
    echo "while j < length(points)"
    echo "  let x = points[j] - 1000"
    echo "  reset"
    echo "  $set"
    echo "  op"
    echo "$check"
    echo '  echo "P $&x $&v(vref) $&i(vdd) $&v(xdut.vg9) $&bad"'
    echo "  let j = j + 1"
    echo "end"
    echo ".endc"
    echo ".end"
}

runs=()
for dir in $sig/vref.sim.tc/spec/tc/*/; do
    name=tc_$(basename "$dir"); cp "$dir/cells.spice" $name.cells.spice
    printf '%s\n' "$dir" > $name.dir; echo tc > $name.kind
    seq -40 $step 125 | tr '\n' ' ' > $name.points0; runs+=($name)
done
for dir in $sig/vref.sim.line/spec/line/*vlo_1.62/; do
    name=line_$(basename "$dir"); cp "$dir/cells.spice" $name.cells.spice
    printf '%s\n' "$dir" > $name.dir; echo line > $name.kind
    awk 'BEGIN{for (k = 0; k <= 36; k++) printf "%.2f ", 1.62 + k * 0.01}' > $name.points0; runs+=($name)
done

options=("" "reltol=1e-5" "gminsteps=0" "gmin=1e-13")
for pass in 0 1 2 3; do
    todo=()
    for name in "${runs[@]}"; do
        [ -s $name.points$pass ] || continue
        deck "$(cat $name.dir)/run.sp" "$(cat $name.kind)" "${options[$pass]}" "$(cat $name.points$pass)" $name > $name.pass$pass.sp
        todo+=($name.pass$pass)
    done
    [ ${#todo[@]} -gt 0 ] || break
    printf '%s\n' "${todo[@]}" | xargs -P 3 -I{} sh -c 'ngspice -b {}.sp > {}.log 2>&1'
    for name in "${runs[@]}"; do
        [ -f $name.pass$pass.log ] || continue
        grep '^P ' $name.pass$pass.log | awk -v p=$pass '{print $0, p}' > $name.got$pass
        awk '$6 == 0 && $5 > 0.2' $name.got$pass >> $name.good
        awk '$6 != 0 || $5 <= 0.2 {printf "%s ", $2}' $name.got$pass > $name.points$((pass + 1))
    done
done

for name in "${runs[@]}"; do
    sort -g -k2,2 -u $name.good > $name.sorted
    retried=$(awk '$7 > 0' $name.sorted | wc -l)
    left=$(cat $name.points4 2>/dev/null | wc -w)
    case $name in
        tc_*) awk -v n=$name -v r=$retried -v l=$left 'NR==1{mn=$3;mx=$3;c=$3} {if($3<mn)mn=$3; if($3>mx)mx=$3; h=$3; if($2==27){v27=$3; i27=$4}; k++}
            END{printf "%s points=%d retried=%d unresolved=%d v27=%.2f idd27=%.4f cold=%.2f hot=%.2f min=%.2f max=%.2f tc_box=%.1f slope=%+.1f\n", n,k,r,l,v27*1e3,-i27*1e6,c*1e3,h*1e3,mn*1e3,mx*1e3,(mx-mn)/(v27*165)*1e6,(h-c)/(v27*165)*1e6}' $name.sorted ;;
        line_*) awk -v n=$name -v r=$retried -v l=$left 'NR==1{mn=$3;mx=$3} {if($3<mn)mn=$3; if($3>mx)mx=$3; k++}
            END{printf "%s points=%d retried=%d unresolved=%d reg_mv_per_v=%.3f\n", n,k,r,l,(mx-mn)/0.36*1e3}' $name.sorted ;;
    esac
done | tee summary.txt
