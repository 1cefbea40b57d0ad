#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/../.." && pwd)
folder=${SIGNOFF_DIR:-$root/build/logic/reset}
mkdir -p "$folder"
rm -f "$folder/reset.vvp" "$folder/compile.log" "$folder/reset.log"

# compile
if ! iverilog -g2012 -o "$folder/reset.vvp" -s ingavar_ctrl_reset \
        "$root/logic/reset/ingavar_ctrl_reset.sv" "$root/logic/ingavar_ctrl.sv" > "$folder/compile.log" 2>&1; then
    cat "$folder/compile.log" >&2
    echo "iverilog could not compile the reset test; see $folder/compile.log" >&2
    exit 1
fi

# simulate
if ! vvp -n "$folder/reset.vvp" > "$folder/reset.log" 2>&1; then
    echo "vvp stopped on the reset test; see $folder/reset.log" >&2
    exit 1
fi

# every line is a case with unknown outputs or the summary, and the two agree
awk '
    /^case [0-9]+: .*, [0-9]+ unknown$/ {
        failed++
        total += $(NF - 1)
        print
        next
    }
    /^summary: [0-9]+ cases, [0-9]+ with unknown outputs, [0-9]+ unknown outputs$/ {
        summaries++
        cases = $2
        listed = $4
        counted = $8
        next
    }
    NF > 0 {
        print "unparsed line " NR " of the reset log: " $0 > "/dev/stderr"
        bad = 1
    }
    END {
        if (bad) exit 1
        if (summaries != 1) {
            print "the reset log holds " summaries + 0 " summary lines, not one" > "/dev/stderr"
            exit 1
        }
        if (cases != 128 || listed != failed || counted != total) {
            print "the reset summary disagrees with its case lines" > "/dev/stderr"
            exit 1
        }
        print "unknown_outputs = " counted
    }
' "$folder/reset.log"
