#!/bin/sh
# prints every figure that the named benches printed in a finished signoff run, one line a case
# usage: tools/run_figures.sh RUN_FOLDER BENCH...
run=$1
shift
[ -d "$run/spec" ] || { echo "no signoff run in $run" >&2; exit 1; }
status=0
for bench in "$@"; do
    [ -d "$run/spec/$bench" ] || { echo "$bench: not run in $run" >&2; status=1; continue; }
    for folder in "$run/spec/$bench"/*/; do
        case=$(basename "$folder")
        logs=$(ls "$folder"run.log "$folder"post.log "$folder"command.log 2>/dev/null)
        figures=$(cat $logs /dev/null | grep -E '^[a-z][a-z0-9_]* *= *[-+0-9.eE]+$' | awk -F'=' '{ gsub(/ /, ""); printf "%s=%.5g\n", $1, $2 }' | paste -sd ' ' -)
        [ -n "$figures" ] || { echo "$bench $case: no figures in $folder" >&2; status=1; continue; }
        echo "$bench $case: $figures"
    done
done
exit $status
