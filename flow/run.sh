#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh        stock ORFS flow of the sequencer to a routed block
# ------------------------------------------------------------------------------
set -eu

root=$(pwd)
out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
flow=${FLOW_HOME:-/opt/orfs/flow}
work=$out/orfs
mkdir -p "$work"

# ==== Flow ====================================================================
start=$(date +%s)
if ! make -C "$flow" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
        finish > "$out/flow.log" 2>&1; then
    tail -n 40 "$out/flow.log"
    echo "flow failed, see $out/flow.log" >&2
    exit 1
fi
echo "flow wall time: $(( $(date +%s) - start )) s"

# ==== Sign-off timing and routing =============================================
results=$work/results/sky130hd/sram_seq/base
logs=$work/logs/sky130hd/sram_seq/base
SEQ_RESULTS=$results SEQ_LOGS=$logs SEQ_SDC=$root/flow/constraint.sdc \
    openroad -no_init -no_splash -threads 2 -exit "$root/flow/final_sta.tcl" \
    > "$out/final_sta.log" 2>&1 || { cat "$out/final_sta.log"; exit 1; }
grep -E '^(setup_slack_ns|hold_slack_ns|violations) = ' "$out/final_sta.log" > "$out/figures.txt" || true

for name in setup_slack_ns hold_slack_ns violations; do
    if ! grep -q "^$name = " "$out/figures.txt"; then
        cat "$out/final_sta.log"
        echo "$name missing" >&2
        exit 1
    fi
done
cat "$out/figures.txt"
