#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_benches.py       types out the top level and whole-circuit benches
# ------------------------------------------------------------------------------
"""Writes cells/sram128x32.spice, benches/pattern.sp, benches/wake.sp and
benches/power.sp with their schedules. Run from the project root."""

import json
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

ROWS, COLUMNS, BITS = 64, 64, 32
BENCH_ROWS = range(16)                   # real rows, at the top of the decode
BENCH_BITS = range(24, 32)               # real slices, at the far end of the wordline
ABSENT_SLICES = BITS - len(BENCH_BITS)
ABSENT_LATCHES = 40 - 16
EDGE = "8e-11"                           # input edge, 80 ps
SOURCE_OHMS = 100                        # source impedance of every input

# ==== Loads of the parts outside a bench ======================================
# Load of one drawn column slice on each control pin, extracted, with the
# 6.4 um of line that crosses it (benches/slice_pins.sp, charge over swing at
# tt, rise and fall averaged). SLICE_PREB_WIRE_FF is the line alone, for the
# benches that hold the outside columns' precharge devices themselves.
SLICE_PIN_FF = {"preb": 9.92, "cs": 6.67, "csb": 6.74, "wen": 6.02, "sae": 10.21, "clamp": 3.22}
SLICE_PREB_WIRE_FF = 1.59
LATCH_CLOCK_FF = {"lck": 1.5, "lckb": 1.5}
LATCH_WIRE_FF = 1.0
Q_PIN_FF = 10.0


def column(bit, a0):
    return 2 * bit + a0


def checkerboard(row, col):
    return (row + col) % 2


def word_value(row, a0):
    """Every bit of a word holds the same checkerboard value, (row + A[0]) mod 2."""
    return checkerboard(row, a0)


def tick(cycles):
    """A time in the deck, in cycles of tclk_ns."""
    return f"{{{cycles:g}*tclk_ns*1n}}"


# ==== Schedules =================================================================
# Rising edge k of CLK is at (k + 1) cycles. Inputs for edge k change at the
# falling edge before it, (k + 0.5) cycles, once EN is down.

RESET_RELEASE = 1.6


def first_access(release):
    """The sequencer's reset synchroniser lets go on the second edge after RST_N
    rises, the next edge is the release r, and the first access follows at r+2."""
    edge_after = int(release)
    return edge_after + 4


def pattern_order():
    """(row, A[0]) as (0, 0) (1, 0) (3, 1) (2, 1) (4, 0) (5, 0) ..., so that D
    toggles every access and every other read follows a read of the other
    value on the same column, whose line is then the one left low."""
    order = []
    for group in range(0, 16, 4):
        order += [(group, 0), (group + 1, 0), (group + 3, 1), (group + 2, 1)]
    return order


def pattern_schedule():
    order = pattern_order()
    accesses, edge = [], first_access(RESET_RELEASE)
    for inverse in (0, 1):
        for row, a0 in order:
            accesses.append({"edge": edge, "op": "write", "row": row, "a0": a0,
                             "value": word_value(row, a0) ^ inverse})
            edge += 1
        for row, a0 in order:
            accesses.append({"edge": edge, "op": "read", "row": row, "a0": a0,
                             "value": word_value(row, a0) ^ inverse})
            edge += 1
        if not inverse:
            after_first_pass = edge
    written = {(row, column(bit, a0)) for row, a0 in order for bit in BENCH_BITS}

    def cells_at(flipped):
        return {f"{row},{col}": checkerboard(row, col) ^ ((row, col) in written and flipped)
                for row in BENCH_ROWS for col in real_columns()}
    return {
        "bench": "pattern",
        "edges": edge + 1,
        "pd": [],
        "reset": [[0, RESET_RELEASE]],
        "accesses": accesses,
        "start": cells_at(True),
        "checks": [{"before_edge": after_first_pass, "cells": cells_at(False)},
                   {"before_edge": edge + 1, "cells": cells_at(True)}],
        "q_zero": [],
        "ready_edges": [access["edge"] for access in accesses],
        "quiet": [],
        "releases": [first_access(RESET_RELEASE) - 2],
    }


def wake_schedule():
    # The cells start from .ic and the monitor checks every kept bit at the
    # end, so the first wake reads one word of 1s, which moves Q off 0, and the
    # entry write follows on the next edge.
    start = first_access(3.3)
    entry = start + 1
    accesses = [{"edge": start, "op": "read", "row": 0, "a0": 1, "value": word_value(0, 1)},
                {"edge": entry, "op": "write", "row": 3, "a0": 0, "value": 1 - word_value(3, 0)}]
    release = entry + 6
    first = release + 2
    for step, (row, a0) in enumerate(((3, 0), (2, 1), (3, 1))):
        value = word_value(row, a0) ^ ((row, a0) == (3, 0))
        accesses.append({"edge": first + step, "op": "read", "row": row, "a0": a0, "value": value})
    last = first + 3
    cells = {f"{row},{col}": checkerboard(row, col) for row in BENCH_ROWS for col in real_columns()}
    end = dict(cells)
    for bit in BENCH_BITS:
        end[f"3,{column(bit, 0)}"] ^= 1
    return {
        "bench": "wake",
        "edges": last + 1,
        # PD is high from the start, low for the first release, high again on
        # the edge of the entry write, and low from the second release on.
        "pd": [[0, 3.5], [entry + 0.5, release + 0.5]],
        # reset at power-up and once more while parked
        "reset": [[0, RESET_RELEASE], [2.6, 3.3]],
        "accesses": accesses,
        "start": cells,
        "checks": [{"before_edge": last + 1, "cells": end}],
        "q_zero": [start + 0.9, release + 2.9],
        "ready_edges": [access["edge"] for access in accesses],
        "quiet": [[0, start + 1], [entry + 2, first + 1]],
        "releases": [start - 2, release],
    }


def power_schedule():
    # Even rows with A[0] alternating. Each read follows the write of its own
    # word, so the order of the words does not bear on it.
    accesses, edge = [], first_access(RESET_RELEASE)
    for row, a0 in [(row, (index - row) % 2) for index, row in enumerate(range(0, 16, 2))]:
        value = word_value(row, a0) ^ 1
        accesses.append({"edge": edge, "op": "write", "row": row, "a0": a0, "value": value})
        accesses.append({"edge": edge + 1, "op": "read", "row": row, "a0": a0, "value": value})
        edge += 2
    return {"bench": "power", "edges": edge + 1, "pd": [], "reset": [[0, RESET_RELEASE]],
            "accesses": accesses, "window": [edge - 8, edge],
            "start": {f"{row},{col}": checkerboard(row, col) for row in BENCH_ROWS for col in real_columns()}}


def access_energy(schedule, first, last):
    """Energy of the bank per write and per read, each cycle of the window on
    its own, with the outside columns counted as in p_mw."""
    outside = (COLUMNS - 2 * len(BENCH_BITS)) / (2 * len(BENCH_BITS))
    measures, terms = [], {"write": [], "read": []}
    for access in schedule["accesses"]:
        edge = access["edge"]
        if not first <= edge < last:
            continue
        name = f"{access['op']}{edge}"
        cycle = f"from={tick(edge + 1)} to={tick(edge + 2)}"
        measures += [f".meas tran qv_{name} integ i(VVDD) {cycle}",
                     f".meas tran qa_{name} integ i(VVDDA) {cycle}",
                     f".meas tran qc_{name} integ i(VCOL) {cycle}"]
        terms[access["op"]].append(f"-qv_{name}*vdd-qa_{name}*vdda+qc_{name}*vdd*{outside:g}")
    for op, parts in terms.items():
        measures.append(f".meas tran e_{op}_pj param='({'+'.join(f'({part})' for part in parts)})/{len(parts)}*1e12'")
    return measures


def real_columns():
    return [column(bit, a0) for bit in BENCH_BITS for a0 in (0, 1)]


# ==== Stimulus =================================================================

def level_wave(name, changes, initial, supply="vdd"):
    """PWL of a pin from (cycle, level) pairs, through the source impedance."""
    points, level = [("0", initial)], initial
    for cycle, new in sorted(changes):
        if new == level:
            continue
        points += [(tick(cycle), level), (f"{{{cycle:g}*tclk_ns*1n+{EDGE}}}", new)]
        level = new
    body = " ".join(f"{time} {{{value}*{supply}}}" for time, value in points)
    return [f"V{name} {name}_source 0 PWL({body})", f"R{name} {name}_source {name} {SOURCE_OHMS}"]


def stimulus(schedule):
    lines = ["* clock", f"VCLK clk_source 0 PULSE(0 {{vdd}} {tick(1)} {EDGE} {EDGE} {{0.5*tclk_ns*1n-{EDGE}}} {tick(1)})",
             f"RCLK clk_source clk {SOURCE_OHMS}", ""]

    reset = [(start, 0) for start, _ in schedule["reset"][1:]] + [(end, 1) for _, end in schedule["reset"]]
    lines += ["* reset and power-down"] + level_wave("rst_n", reset, 0)
    pd_spans = schedule["pd"]
    pd_initial = 1 if pd_spans and pd_spans[0][0] == 0 else 0
    pd_changes = [(start, 1) for start, _ in pd_spans if start > 0] + [(end, 0) for _, end in pd_spans]
    lines += level_wave("pd", pd_changes, pd_initial) + [""]

    pins = {"ce": [], "we": [], **{f"a{n}": [] for n in range(7)}, **{f"d{bit}": [] for bit in BENCH_BITS}}
    for access in schedule["accesses"]:
        change = access["edge"] + 0.5
        address = (access["row"] << 1) | access["a0"]
        pins["ce"].append((change, 1))
        pins["we"].append((change, int(access["op"] == "write")))
        for n in range(7):
            pins[f"a{n}"].append((change, (address >> n) & 1))
        if access["op"] == "write":
            for bit in BENCH_BITS:
                pins[f"d{bit}"].append((change, access["value"]))
        pins["ce"].append((access["edge"] + 1.5, 0))
    for name in pins:
        merged = {}
        for cycle, level in pins[name]:
            merged[cycle] = level
        pins[name] = sorted(merged.items())
    lines.append("* inputs, changing at the falling edge")
    for name, changes in pins.items():
        lines += level_wave(name, changes, 0)
    return lines


# ==== Netlists =================================================================

def latch_line(name, pin):
    return f"Xl{name} {pin} lck lckb {name}t {name}c vddp 0 latch"


def core(with_far_columns, with_column_meter):
    """The whole circuit of a bench: 16 latches, full decode, 16 x 16 cells, 8 slices."""
    # Supply nodes are not named vdd or vdda: ngspice 45 cuts a node that shares
    # a parameter's name off its devices on a long subcircuit call.
    lines = ["* supplies", "VVDD vdd_rail 0 {vdd}", "VVDDA vdda_rail 0 {vdda}", ""]
    lines += ["* sequencer, header and isolation on VDD",
              "Xseq clk pd rst_n cken ready clamp iso sleep0 sleep1 vdd_rail 0 sram_seq",
              "Xhdr sleep0 sleep1 vdd_rail vddp 0 header", ""]
    lines += ["* input latches: A[6:0], WE and the data of the bench's bits"]
    lines += [latch_line(f"a{n}", f"a{n}") for n in range(7)]
    lines += [latch_line("we", "we")]
    lines += [latch_line(f"d{bit}", f"d{bit}") for bit in BENCH_BITS]
    lines += ["", "* clocks and timing",
              "Xck clk ce cken clamp en lck lckb vddp 0 clkgen",
              "Xst en clk wet wec preb wen sae vddp 0 senstim", ""]
    address = " ".join(f"a{n}t a{n}c" for n in range(1, 7))
    wordlines = " ".join(f"wl{row}" for row in range(ROWS))
    lines += ["* row decode", f"Xrow {address} en clamp {wordlines} vddp 0 rowdec", ""]

    lines += ["* wordline loads: 48 cells as estimates, then the bench's 16 real cells"]
    for row in range(ROWS):
        if row in BENCH_ROWS:
            lines.append(f"Xwl{row} wl{row} wlf{row} 0 wl_c48")
        else:
            lines.append(f"Xwl{row} wl{row} wlf{row} 0 wl_c64")
    lines += ["", "* cells"]
    for row in BENCH_ROWS:
        for col in real_columns():
            lines.append(f"Xc{row}_{col} bl{col} blb{col} wlf{row} vdda_rail 0 bitcell")
    lines += ["", "* rows 16 to 63 of the real columns"]
    lines += [f"Xbr{col} bl{col} blb{col} vdda_rail 0 bl_rest48" for col in real_columns()]

    rail = "vddpc" if with_column_meter else "vddp"
    lines += ["", "* column slices and isolation"]
    if with_column_meter:
        lines.append("* ammeter of the slices' rail, for the per-column energy")
        lines.append("VCOL vddp vddpc 0")
    for bit in BENCH_BITS:
        even, odd = column(bit, 0), column(bit, 1)
        lines.append(f"Xs{bit} bl{even} blb{even} bl{odd} blb{odd} preb a0t a0c wen sae clamp "
                     f"d{bit}t d{bit}c qi{bit} {rail} 0 colslice")
    lines += [f"Xi{bit} qi{bit} iso q{bit} vdd_rail 0 sram_iso" for bit in BENCH_BITS]
    lines += [f"CQ{bit} q{bit} 0 {Q_PIN_FF:g}f" for bit in BENCH_BITS]

    lines += ["", f"* the {ABSENT_SLICES} slices outside the bench, at the drawn slice's extracted load"]
    for pin, farads in SLICE_PIN_FF.items():
        node = {"cs": "a0t", "csb": "a0c"}.get(pin, pin)
        if pin == "preb" and with_far_columns:
            farads = SLICE_PREB_WIRE_FF     # their precharge devices are in the bench below
        lines.append(f"CX{pin} {node} 0 {ABSENT_SLICES * farads:g}f")
    lines += [f"* the {ABSENT_LATCHES} latches outside the bench (estimates)"]
    for pin, farads in LATCH_CLOCK_FF.items():
        lines.append(f"CX{pin} {pin} 0 {ABSENT_LATCHES * (farads + LATCH_WIRE_FF):g}f")
    if with_far_columns:
        lines += ["", "* bitlines of the 48 columns outside the bench, charged through their precharge",
                  "Xfar preb vddp 0 far_columns48"]
    return lines


def initial_conditions(schedule):
    lines = ["* stored data at the start"]
    for key, value in schedule["start"].items():
        row, col = key.split(",")
        high, low = ("q", "qb") if value else ("qb", "q")
        lines.append(f".ic v(xc{row}_{col}.{high})={{vdda}} v(xc{row}_{col}.{low})=0")
    return lines


def deck(title, schedule, core_lines, extra_ic, control):
    edges = schedule["edges"]
    lines = [title, "* Generated by scripts/gen_benches.py; edit the generator, not this file.", "",
             ".param tclk_ns=10", ".param wire_scale=1", "",
             ".include ../build/seq/sram_seq.spice", ".include ../build/seq/sram_iso.spice",
             ".include ../cells/colslice.spice", ".include ../cells/rowdec.spice", ".include wlload.spice", ".include arrayload.spice", ""]
    lines += core_lines + [""] + stimulus(schedule) + [""]
    lines += initial_conditions(schedule) + extra_ic + [""]
    # KLU halves the run time of this size of circuit. The run starts from the
    # initial conditions (uic), because the bench begins parked with VDDP
    # collapsed, where an operating point only adds minutes of gmin stepping.
    lines += [".option klu", f".tran 0.2n {tick(edges + 1)} uic", ""] + control + [".end", ""]
    return "\n".join(lines)


FINE = ["clk", "sae", "ready", "iso", "clamp", "vddp"] + [f"q{bit}" for bit in BENCH_BITS]
SUPPLY_CURRENT = "i(vvdd)"


def monitors(schedule, wordlines):
    """Behavioural monitors that only sense nodes. Each check point gets the
    count of real cells that differ from their expected value, and the wake
    bench gets the highest wordline, so that the run saves a few vectors
    instead of 256 cells and 64 wordlines."""
    lines = ["* monitors: sense only, no load on the circuit"]
    for number, check in enumerate(schedule["checks"]):
        terms = []
        for key, expected in sorted(check["cells"].items()):
            row, col = key.split(",")
            relation = "<" if expected else ">"
            terms.append(f"(v(xc{row}_{col}.q){relation}0.5*vdda)")
        lines.append(f"Bcheck{number} check{number} 0 V='" + terms[0])
        lines += [f"+ +{term}" for term in terms[1:]]
        lines[-1] += "'"
    if wordlines:
        peak = f"v({wordlines[0]})"
        for name in wordlines[1:]:
            peak = f"max({peak},v({name}))"
        lines.append(f"Bwlpeak wlpeak 0 V='{peak}'")
    return lines


def monitor_nodes(schedule, wordlines):
    return [f"check{number}" for number in range(len(schedule["checks"]))] + (["wlpeak"] if wordlines else [])


def data_lines(bench, saved):
    vectors = " ".join(f"v({name})" for name in saved) + f" {SUPPLY_CURRENT}"
    return [
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=7",
        "run",
        f"wrdata {bench}_fine.txt {vectors}",
        ".endc",
    ]


def save_line(names):
    return ".save " + " ".join(f"v({name})" for name in names) + f" {SUPPLY_CURRENT}"


def main():
    benches, cells = ROOT / "benches", ROOT / "cells"

    pattern = pattern_schedule()
    measured = FINE + [f"xs{bit}.{side}" for bit in BENCH_BITS for side in ("dl", "dlb")]
    saved = measured + monitor_nodes(pattern, [])
    (benches / "pattern.sp").write_text(deck(
        "* sram128x32 pattern bench: checkerboard and inverse through 16 words",
        pattern, core(True, False) + [""] + monitors(pattern, []), [],
        [save_line(saved)] + data_lines("pattern", saved)))

    wake = wake_schedule()
    wordlines = [f"wl{row}" for row in range(ROWS)]
    saved = measured + monitor_nodes(wake, wordlines)
    (benches / "wake.sp").write_text(deck(
        "* sram128x32 wake bench: collapsed rail, forced latches, entry on a write",
        wake, core(True, False) + [""] + monitors(wake, wordlines), forced_states(),
        [save_line(saved)] + data_lines("wake", saved)))

    for name, schedule in (("pattern", pattern), ("wake", wake)):
        (benches / f"{name}_schedule.json").write_text(json.dumps(schedule, indent=1) + "\n")

    power = power_schedule()
    first, last = power["window"]
    window = f"from={tick(first + 1)} to={tick(last + 1)}"
    measures = [
        f".meas tran q_vdd integ i(VVDD) {window}",
        f".meas tran q_vdda integ i(VVDDA) {window}",
        f".meas tran q_col integ i(VCOL) {window}",
        f".meas tran e_col_pj param='q_col*vdd/{2 * len(BENCH_BITS)}/{last - first}*1e12'",
        f".meas tran p_bench_mw param='-(q_vdd*vdd+q_vdda*vdda)/({last - first}*tclk_ns*1n)*1e3'",
        f".meas tran p_mw param='p_bench_mw+q_col*vdd*{(COLUMNS - 2 * len(BENCH_BITS)) / (2 * len(BENCH_BITS)):g}"
        f"/({last - first}*tclk_ns*1n)*1e3'",
    ] + access_energy(power, first, last)
    (benches / "power.sp").write_text(deck(
        "* sram128x32 power bench: write and read alternating",
        power, core(False, True), [], [save_line(["clk", "vddp"])] + measures))

    (cells / "sram128x32.spice").write_text(top_level())
    return 0


def forced_states():
    """The wake bench starts with the rail and bitlines collapsed and latches set the wrong way."""
    lines = ["* collapsed rail and bitlines", ".ic v(vddp)=0"]
    lines += [f".ic v(bl{col})=0 v(blb{col})=0" for col in real_columns()]
    lines += ["* gating latch set and address latches on row 5", ".ic v(xck.s)={vdd} v(xck.sb)=0"]
    for n in range(7):
        level = (5 << 1) >> n & 1
        lines.append(f".ic v(xla{n}.s)={{{1 - level}*vdd}} v(xla{n}.sb)={{{level}*vdd}}")
    lines += ["* one sense latch holding a 1", f".ic v(xs{BENCH_BITS[0]}.xsa.a)=0 v(xs{BENCH_BITS[0]}.xsa.b)={{vdd}}"]
    return lines


def top_level():
    lines = ["* ------------------------------------------------------------------------------",
             "* sram128x32.spice     periphery of the 128 x 32 bank",
             "* ------------------------------------------------------------------------------",
             "* Generated by scripts/gen_benches.py; edit the generator, not this file.",
             "* Needs colslice.spice, rowdec.spice and the sequencer netlists of build/seq.", ""]
    pins = (["CLK", "CE", "WE"] + [f"A{n}" for n in range(7)] + [f"D{bit}" for bit in range(BITS)]
            + [f"Q{bit}" for bit in range(BITS)] + ["PD", "RST_N", "READY"] + [f"WL{row}" for row in range(ROWS)]
            + [f"BL{col} BLB{col}" for col in range(COLUMNS)] + ["VDD", "VSS"])
    lines.append(".subckt sram128x32 " + " ".join(pins))
    lines += ["", "* sequencer, header", "Xseq CLK PD RST_N cken READY clamp iso sleep0 sleep1 VDD VSS sram_seq",
              "Xhdr sleep0 sleep1 VDD vddp VSS header", "", "* input latches"]
    lines += [f"Xla{n} A{n} lck lckb a{n}t a{n}c vddp VSS latch" for n in range(7)]
    lines += ["Xlwe WE lck lckb wet wec vddp VSS latch"]
    lines += [f"Xld{bit} D{bit} lck lckb d{bit}t d{bit}c vddp VSS latch" for bit in range(BITS)]
    lines += ["", "* clocks, timing and decode", "Xck CLK CE cken clamp en lck lckb vddp VSS clkgen",
              "Xst en CLK wet wec preb wen sae vddp VSS senstim",
              "Xrow " + " ".join(f"a{n}t a{n}c" for n in range(1, 7)) + " en clamp "
              + " ".join(f"WL{row}" for row in range(ROWS)) + " vddp VSS rowdec", "", "* columns and isolation"]
    for bit in range(BITS):
        even, odd = column(bit, 0), column(bit, 1)
        lines.append(f"Xs{bit} BL{even} BLB{even} BL{odd} BLB{odd} preb a0t a0c wen sae clamp d{bit}t d{bit}c qi{bit} vddp VSS colslice")
    lines += [f"Xi{bit} qi{bit} iso Q{bit} VDD VSS sram_iso" for bit in range(BITS)]
    lines += ["", ".ends sram128x32", ""]
    return "\n".join(lines)


if __name__ == "__main__":
    sys.exit(main())
