#!/bin/sh
# Stands in for ngspice in the classic suite: prints the recorded output of the run
# folder's section from $CLASSIC_REPLAY, and exits with SECTION.status where one is given.
section=$(basename "$PWD")
out="$CLASSIC_REPLAY/$section.out"
[ -f "$out" ] || { echo "replay: no $out"; exit 1; }
cat "$out"
[ -f "$CLASSIC_REPLAY/$section.status" ] && exit "$(cat "$CLASSIC_REPLAY/$section.status")"
exit 0
