#!/bin/sh
# ------------------------------------------------------------------------------
# seq_tb.sh        sequencer testbench on the RTL and the netlist
# ------------------------------------------------------------------------------
set -eu

out=${SIGNOFF_DIR:?SIGNOFF_DIR must name the run folder}
cells=${PDK_ROOT:?PDK_ROOT must name the kit}/sky130A/libs.ref/sky130_fd_sc_hd/verilog
netlist=build/seq/sram_seq.v

for file in "$netlist" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    if [ ! -f "$file" ]; then
        echo "$file is missing (run make seq first)" >&2
        exit 1
    fi
done

# ==== Compile and run =========================================================
# The kit's functional cell models need UNIT_DELAY, which gives each
# flip-flop a 1 ns clock-to-output delay.
run() {
    view=$1
    shift
    if ! iverilog -g2012 -o "$out/seq_$view.vvp" "$@" > "$out/seq_${view}_compile.log" 2>&1; then
        cat "$out/seq_${view}_compile.log" >&2
        echo "$view: compile failed" >&2
        exit 1
    fi
    if ! timeout 300 vvp -n "$out/seq_$view.vvp" > "$out/seq_$view.log" 2>&1; then
        tail -n 20 "$out/seq_$view.log" >&2
        echo "$view: simulation failed" >&2
        exit 1
    fi
}

run rtl benches/seq_tb.sv rtl/sram_seq.sv
run netlist -DNETLIST -DFUNCTIONAL -DUNIT_DELAY=#1 benches/seq_tb.sv "$netlist" \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"

# ==== Figures =================================================================
figure() {
    value=$(sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2")
    if [ -z "$value" ]; then
        echo "$1 missing from $2" >&2
        exit 1
    fi
    echo "$value"
}

echo "simulated views: RTL (rtl/sram_seq.sv) and gate-level netlist ($netlist)"
grep -h -E '^(rtl|netlist): ' "$out/seq_rtl.log" "$out/seq_netlist.log"
grep -h -E ' ns: ' "$out/seq_rtl.log" "$out/seq_netlist.log" || true

failures_rtl=$(figure failures_rtl "$out/seq_rtl.log")
failures_netlist=$(figure failures_netlist "$out/seq_netlist.log")
unknown_rtl=$(figure unknown_outputs_rtl "$out/seq_rtl.log")
unknown_netlist=$(figure unknown_outputs_netlist "$out/seq_netlist.log")

echo "failures_rtl = $failures_rtl"
echo "failures_netlist = $failures_netlist"
echo "failures = $((failures_rtl + failures_netlist))"
echo "unknown_outputs_rtl = $unknown_rtl"
echo "unknown_outputs_netlist = $unknown_netlist"
echo "unknown_outputs = $((unknown_rtl + unknown_netlist))"
