set -eu

fail() {
    echo "flow: $*" >&2
    exit 1
}

root=$(cd "$(dirname "$0")/../.." && pwd)
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
[ -f "$FLOW_HOME/Makefile" ] || fail "no ORFS Makefile in $FLOW_HOME"
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] || fail "no sky130_fd_sc_hd Liberty under $PDK_ROOT"

# run folder
run="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$run"
run=$(cd "$run" && pwd)
rm -rf "$run/logs" "$run/objects" "$run/reports" "$run/results"
cd "$run"

# KLayout runs the macros that it finds in HOME, so the flow gets a HOME of its own
export HOME="$run/home"
mkdir -p "$HOME"

# the flow reads settings.mk from its working folder and leaves scratch files there, so it runs here
orfs() {
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" \
        WORK_HOME="$run" FLOW_VARIANT=base NUM_CORES=2 "$@"
}

# synthesis to the routed, finished block
orfs finish > flow.log 2>&1 || { tail -n 20 flow.log >&2; fail "the flow failed, see $run/flow.log"; }
results="$run/results/sky130hd/ingavar_ctrl/base"
logs="$run/logs/sky130hd/ingavar_ctrl/base"
for file in "$results/6_final.odb" "$results/6_final.gds" "$results/6_final.spef" \
    "$logs/5_2_route.json" "$logs/6_report.json"; do
    [ -s "$file" ] || fail "the flow left no $file"
done

# worst slack at each corner
orfs run RUN_SCRIPT="$root/logic/flow/figures.tcl" RUN_LOG_NAME_STEM=figures > figures.log 2>&1 ||
    fail "the timing session failed, see $run/figures.log"
[ ! -s "$run/reports/sky130hd/ingavar_ctrl/base/figures_check_setup.rpt" ] ||
    fail "check_setup is not clean, see $run/reports/sky130hd/ingavar_ctrl/base/figures_check_setup.rpt"
slack() {
    awk -v kind="$1" '
        $1 == "corner" && $3 == "setup" && $5 == "hold" {
            value = (kind == "setup") ? $4 : $6
            if (value !~ /^-?[0-9]+\.[0-9]+$/) { bad = 1; exit }
            seen[$2] = 1
            if (!count++ || value < worst) worst = value
        }
        END {
            if (bad || !seen["slow"] || !seen["fast"] || count != 2) exit 1
            print worst
        }' figures.log
}
setup=$(slack setup) || fail "no setup slack for both corners in $run/figures.log"
hold=$(slack hold) || fail "no hold slack for both corners in $run/figures.log"

# routing DRC and antenna violations after the last router pass, and max slew, capacitance
# and fanout violations of the final report at either corner
violations=$(python3 - "$logs/5_2_route.json" "$logs/6_report.json" <<'EOF'
import json
import sys

route = json.load(open(sys.argv[1]))
final = json.load(open(sys.argv[2]))
counts = [
    route["detailedroute__route__drc_errors"],
    route["detailedroute__antenna__violating__nets"],
    final["finish__timing__drv__max_slew"],
    final["finish__timing__drv__max_cap"],
    final["finish__timing__drv__max_fanout"],
]
if not all(isinstance(count, int) and count >= 0 for count in counts):
    sys.exit(f"unexpected counts {counts}")
print(sum(counts))
EOF
) || fail "violation counts missing from the flow's metrics"

echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
