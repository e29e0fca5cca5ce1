#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# size_decoder.py        path-effort sizing of the row decoder
# ------------------------------------------------------------------------------
"""Size the decoder for equal stage effort from the measured logical-effort table.

    python3 scripts/size_decoder.py [--table tables/le_tt.csv] [--csv tables/decoder_sizes.csv]
"""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from lechar import CharError, read_table  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
W_MIN = 0.42

# ==== Loads (estimates until the core is drawn) ================================
WIRE_FF_UM      = 0.20            # long metal line with neighbours
WL_CELLS        = 64
WL_CELL_FF      = 0.80            # two access gates, charge over swing at tt
WL_WIRE_FF      = 204.8 * 0.30    # 64 x 3.2 um of strapped poly, 0.3 fF/um
WL_OHM          = 200.0
PRE_LINE_UM     = 154.0           # predecode line along eight rowdrv8
PRE_LINE_OHM    = 154.0 * 0.4     # metal 2 at 0.3 um
EN_LINE_UM      = 100.0           # clkgen to the three predecoders
ADDR_LINE_UM    = 60.0            # address latch to its predecoder
CLK_WIRE_UM     = 20.0            # pin to the first gates inside clkgen
SENSTIM_EN_FF   = 11.0            # EN input of senstim and its stub
CLK_PIN_FF      = 50.0            # limit on the CLK pin
CLK_PIN_MARGIN  = 2.0

ROWS_PER_LINE   = 16              # row NAND3 inputs on one predecode line
EN_FANOUT       = 12              # predecoder NAND3 inputs on EN
ADDR_FANOUT     = 2               # predecoder NAND3 inputs on one address rail

# The first CKB inverter hangs on the CLK pin at minimum size (per input, um).
CKB_WN          = 0.42
CKB_WP          = 0.84

# Precharge branch: the PREB NOR2 takes this much input width on the CLK pin,
# and the rest of the pin goes to the EN NAND2.
PRE_PIN_UM      = 13.00
PREB_CELLS      = 64              # precharge cells on PREB
PRE_GATE_UM     = 1.50 + 1.50 + 0.84
PREB_LINE_UM    = 64 * 3.2        # PREB along the column pitch

# PREB is timed at 90% of its swing, not at 50%, so the branch keeps four
# stages even where two are a few ps faster to 50%. Four leave the driver an
# effort below 2 and so a shorter tail into 0.35 pF.
PRE_STAGES      = (4,)
EN_LCK_NOR_UM   = 0.42 + 3.00     # latch-clock NOR2 input on EN

# Largest finger in each cell; rowdrv8 must fit 2.4 um of row pitch.
FINGER_MAX = {"rowdrv8": 1.45, "predec2to4": 2.00, "clkgen": 4.00, "latch": 4.00,
              "senstim": 4.00}


class SizingError(RuntimeError):
    pass


# ==== Stages ===================================================================
@dataclass
class Stage:
    name: str            # tag of the devices in the netlist
    cell: str
    gate: str            # row of the logical-effort table
    edge: str            # output edge that the path times
    copies: int = 1      # inputs of the next stage on this output
    fixed_ff: float = 0.0
    note: str = ""
    cin: float = 0.0     # results
    cout: float = 0.0
    g: float = 0.0
    p: float = 0.0
    wn: float = 0.0
    wp: float = 0.0
    fingers_n: int = 1
    fingers_p: int = 1
    finger_wn: float = 0.0
    finger_wp: float = 0.0


def snap(width):
    return max(W_MIN, round(width / GRID) * GRID)


def split_fingers(width, limit):
    count = max(1, math.ceil(width / limit - 1e-9))
    finger = snap(width / count)
    return count, finger


def wl_load_ff():
    return WL_CELLS * WL_CELL_FF + WL_WIRE_FF


def timed_stages(pairs):
    """CLK pin to wordline; pairs adds inverter pairs to the EN driver."""
    stages = [Stage("cnand", "clkgen", "nand2_lo", "fall", note="CLK nearest the output")]
    for k in range(pairs):
        stages.append(Stage(f"cbuf{2 * k + 1}", "clkgen", "inv_hi", "rise"))
        stages.append(Stage(f"cbuf{2 * k + 2}", "clkgen", "inv_lo", "fall"))
    stages += [
        Stage("cinv", "clkgen", "inv_hi", "rise", copies=EN_FANOUT,
              note="drives EN"),
        Stage("pnand", "predec2to4", "nand3_lo", "fall", note="EN nearest the output"),
        Stage("pinv", "predec2to4", "inv_hi", "rise", copies=ROWS_PER_LINE,
              fixed_ff=PRE_LINE_UM * WIRE_FF_UM, note="drives a predecode line"),
        Stage("rnand", "rowdrv8", "nand3_lo", "fall"),
        Stage("rinv", "rowdrv8", "inv_hi", "rise", note="drives the wordline"),
    ]
    return stages


def lck_nor_en_ff(table):
    return EN_LCK_NOR_UM * table[("inv", "avg")]["cin_ff_um"]


def pre_pin_ff(table):
    return PRE_PIN_UM * table[("inv", "avg")]["cin_ff_um"]


def clk_nand_budget(table):
    """CLK pin limit less the precharge branch, CKB and the wire in clkgen."""
    cin = table[("inv", "avg")]["cin_ff_um"]
    side = (CKB_WN + CKB_WP) * cin + pre_pin_ff(table) + CLK_WIRE_UM * WIRE_FF_UM
    return CLK_PIN_FF - CLK_PIN_MARGIN - side


def preb_load_ff(table):
    """Gates of every precharge cell and the PREB line."""
    return PREB_CELLS * PRE_GATE_UM * table[("inv", "avg")]["cin_ff_um"] + PREB_LINE_UM * WIRE_FF_UM


def precharge_stages(count):
    """CLK pin to PREB: a NOR2 with chain, then inverters, PREB rising with CLK."""
    stages = [Stage("prenor", "senstim", "nor2_lo", "fall", note="CLK and chain")]
    for k in range(count - 2):
        gate, edge = ("inv_hi", "rise") if k % 2 == 0 else ("inv_lo", "fall")
        stages.append(Stage(f"prebuf{k + 1}", "senstim", gate, edge))
    stages.append(Stage("preinv", "senstim", "inv_hi", "rise", note="drives PREB"))
    return stages


def lookup(table, gate, edge):
    key = (gate, edge)
    if key not in table:
        raise SizingError(f"table has no row for {gate} {edge}")
    return table[key]


def size_backward(stages, table, f, load_ff, en_extra_ff):
    """Size from the load toward the input at stage effort f."""
    cout = load_ff
    for i in reversed(range(len(stages))):
        stage = stages[i]
        row = lookup(table, stage.gate, stage.edge)
        stage.g, stage.p = row["g"], row["p"]
        stage.cout = cout
        stage.cin = stage.g * cout / f
        if i > 0:
            feeder = stages[i - 1]
            extra = en_extra_ff if feeder.name == "cinv" else 0.0
            cout = feeder.copies * stage.cin + feeder.fixed_ff + extra
    return stages[0].cin


def solve_effort(stages, table, cin_target, load_ff, en_extra_ff):
    """Stage effort f that makes the first input equal cin_target."""
    low, high = 1.01, 100.0
    if size_backward(stages, table, high, load_ff, en_extra_ff) > cin_target:
        raise SizingError("path cannot reach the load even at stage effort 100")
    if size_backward(stages, table, low, load_ff, en_extra_ff) < cin_target:
        raise SizingError("input capacitance is larger than the path needs")
    for _ in range(200):
        mid = math.sqrt(low * high)
        if size_backward(stages, table, mid, load_ff, en_extra_ff) > cin_target:
            low = mid
        else:
            high = mid
    f = math.sqrt(low * high)
    size_backward(stages, table, f, load_ff, en_extra_ff)
    return f


def path_figures(stages, load_ff):
    """G, B, H, F over a sized path, each stage's branching from its sizes."""
    G = float(np.prod([s.g for s in stages]))
    branching = []
    for i, stage in enumerate(stages):
        onpath = stages[i + 1].cin if i + 1 < len(stages) else stage.cout
        branching.append(stage.cout / onpath)
    B = float(np.prod(branching))
    H = load_ff / stages[0].cin
    return G, B, H, G * B * H


def assign_widths(stages, table):
    for stage in stages:
        row = lookup(table, stage.gate, stage.edge)
        width = stage.cin / row["cin_ff_um"]
        share_n = row["wn_um"] / (row["wn_um"] + row["wp_um"])
        limit = FINGER_MAX[stage.cell]
        stage.fingers_n, stage.finger_wn = split_fingers(width * share_n, limit)
        stage.fingers_p, stage.finger_wp = split_fingers(width * (1.0 - share_n), limit)
        stage.wn = stage.fingers_n * stage.finger_wn
        stage.wp = stage.fingers_p * stage.finger_wp


def delay_ps(stages, tau_ps):
    return tau_ps * sum(s.g * s.cout / s.cin + s.p for s in stages)


def wire_delay_ps(stages):
    """Elmore delay of the predecode line and the wordline, as distributed RC."""
    pinv = next(s for s in stages if s.name == "pinv")
    line = 0.5 * PRE_LINE_OHM * pinv.cout * 1e-3
    wordline = 0.5 * WL_OHM * wl_load_ff() * 1e-3
    return line + wordline


# ==== Address path =============================================================
def address_buffers(table, f, pnand_cin):
    """Latch output buffers at stage effort f into the predecoder's address inputs.

    Buffers are added until the first one loads the latch's minimum storage
    inverter with no more than stage effort f."""
    row = lookup(table, "inv", "avg")
    minimum = (W_MIN + 2 * W_MIN) * row["cin_ff_um"]
    cout = ADDR_FANOUT * pnand_cin + ADDR_LINE_UM * WIRE_FF_UM
    caps = []
    while True:
        cin = row["g"] * cout / f
        caps.append((cout, max(cin, minimum)))
        if cin <= f * minimum / row["g"] or len(caps) > 6:
            break
        cout = cin
    stages = []
    for k, (cout, cin) in enumerate(reversed(caps)):
        stage = Stage(f"lbuf{k + 1}", "latch", "inv", "avg")
        stage.cin, stage.cout, stage.g, stage.p = cin, cout, row["g"], row["p"]
        stages.append(stage)
    stages[-1].fixed_ff = ADDR_LINE_UM * WIRE_FF_UM
    stages[-1].copies = ADDR_FANOUT
    return stages


# ==== Sizing ===================================================================
def best_stage_effort(p_inv):
    """rho with p_inv + rho * (1 - ln rho) = 0, the delay-optimal stage effort."""
    low, high = 1.5, 10.0
    for _ in range(100):
        mid = 0.5 * (low + high)
        if p_inv + mid * (1.0 - math.log(mid)) > 0:
            low = mid
        else:
            high = mid
    return 0.5 * (low + high)


def size(table):
    """Size the timed path from the CLK NAND2 input that the pin budget leaves.

    A larger input only shortens the path, so the whole budget is used.  The
    count of stages is the one of 6, 8 or 10 (the counts that keep the
    wordline active high) with the least delay."""
    inverter = lookup(table, "inv", "avg")
    tau = inverter["tau_ps"]
    rho = best_stage_effort(inverter["p"])
    load = wl_load_ff()
    budget = clk_nand_budget(table)
    en_extra = EN_LINE_UM * WIRE_FF_UM + SENSTIM_EN_FF + lck_nor_en_ff(table)
    cin_clk = budget

    options = []
    for pairs in (0, 1, 2):
        stages = timed_stages(pairs)
        f = solve_effort(stages, table, cin_clk, load, en_extra)
        options.append((delay_ps(stages, tau), pairs, f, stages))
    _, pairs, f, timed = min(options, key=lambda item: item[0])
    assign_widths(timed, table)

    precharge_options = []
    for count in PRE_STAGES:
        stages = precharge_stages(count)
        fp = solve_effort(stages, table, pre_pin_ff(table), preb_load_ff(table), 0.0)
        precharge_options.append((delay_ps(stages, tau), count, fp, stages))
    _, _, f_pre, precharge = min(precharge_options, key=lambda item: item[0])
    assign_widths(precharge, table)

    pnand = next(s for s in timed if s.name == "pnand")
    buffers = address_buffers(table, f, pnand.cin)
    assign_widths(buffers, table)
    shared = [s for s in timed if s.cell in ("predec2to4", "rowdrv8")]

    return {
        "tau": tau, "rho": rho, "load": load, "cin_clk": cin_clk, "budget": budget,
        "en_extra": en_extra, "timed": timed, "address": buffers + shared, "f": f,
        "options": [(d, len(s), fo) for d, _, fo, s in options],
        "precharge": precharge, "f_pre": f_pre, "pre_load": preb_load_ff(table),
        "pre_cin": pre_pin_ff(table),
        "pre_options": [(d, n, fo) for d, n, fo, _ in precharge_options],
    }


# ==== Report ===================================================================
def table_rows(result):
    rows = []
    for path, stages in (("timed", result["timed"]), ("address", result["address"][:-4]),
                         ("precharge", result["precharge"])):
        for stage in stages:
            rows.append({
                "path": path, "stage": stage.name, "cell": stage.cell, "gate": stage.gate,
                "edge": stage.edge, "g": stage.g, "cin_ff": stage.cin, "cout_ff": stage.cout,
                "effort": stage.g * stage.cout / stage.cin,
                "wn_um": stage.wn, "nf_n": stage.fingers_n, "wfn_um": stage.finger_wn,
                "wp_um": stage.wp, "nf_p": stage.fingers_p, "wfp_um": stage.finger_wp,
            })
    return rows


def report(result):
    out = []
    out.append(f"tau {result['tau']:.2f} ps; wordline {result['load']:.1f} fF and {WL_OHM:.0f} ohm; "
               f"wire {WIRE_FF_UM} fF/um")
    out.append(f"best stage effort rho = {result['rho']:.2f} from the inverter's p")
    out.append(f"CLK NAND2 input {result['cin_clk']:.1f} fF (budget {result['budget']:.1f} fF "
               f"within the {CLK_PIN_FF:.0f} fF pin); EN carries {result['en_extra']:.1f} fF "
               "besides the predecoders")
    out.append("")
    out.append("Stage count (timed path, polarity kept):")
    for d, n, f in result["options"]:
        out.append(f"  N = {n:2d}   f = {f:5.2f}   D = {d:6.1f} ps")
    out.append("")
    for title, stages in (("Timed path, CLK pin to far-end wordline", result["timed"]),
                          ("Address path, latch output buffer to far-end wordline", result["address"])):
        G, B, H, F = path_figures(stages, result["load"])
        n = len(stages)
        out.append(f"{title}")
        out.append(f"  G = {G:.3f}   B = {B:.1f}   H = {H:.2f}   F = {F:.0f}   N = {n}   "
                   f"f = {F ** (1.0 / n):.3f}")
        if title.startswith("Timed"):
            effort = delay_ps(stages, result["tau"])
            wire = wire_delay_ps(stages)
            out.append(f"  D = {effort:.0f} ps of gates + {wire:.0f} ps of wire = {effort + wire:.0f} ps")
        out.append("")
    precharge = result["precharge"]
    G, B, H, F = path_figures(precharge, result["pre_load"])
    out.append("Precharge branch, CLK pin to PREB")
    out.append(f"  PREB {result['pre_load']:.1f} fF from {PREB_CELLS} precharge cells and "
               f"{PREB_LINE_UM:.0f} um; NOR2 input {result['pre_cin']:.1f} fF of the CLK pin")
    for d, n, f in result["pre_options"]:
        out.append(f"  N = {n:2d}   f = {f:5.2f}   D = {d:6.1f} ps")
    out.append(f"  G = {G:.3f}   B = {B:.1f}   H = {H:.2f}   F = {F:.0f}   N = {len(precharge)}   "
               f"f = {result['f_pre']:.3f}")
    pre_delay = delay_ps(precharge, result["tau"])
    near = delay_ps(result["timed"], result["tau"])
    out.append(f"  race: PREB at 50% after {pre_delay:.0f} ps, near-end wordline at 50% after "
               f"{near:.0f} ps, {near - pre_delay:.0f} ps apart")
    out.append("")
    header = (f"| {'path':9} | {'stage':7} | {'cell':10} | {'gate':8} | {'edge':4} | {'g':>5} | "
              f"{'Cin fF':>7} | {'Cout fF':>7} | {'gh':>5} | {'Wn um':>6} | {'N fingers':>11} | "
              f"{'Wp um':>6} | {'P fingers':>11} |")
    out.append(header)
    out.append("|" + "|".join("-" * (len(part)) for part in header.split("|")[1:-1]) + "|")
    for row in table_rows(result):
        out.append(
            f"| {row['path']:9} | {row['stage']:7} | {row['cell']:10} | {row['gate']:8} | "
            f"{row['edge']:4} | {row['g']:5.2f} | {row['cin_ff']:7.2f} | {row['cout_ff']:7.1f} | "
            f"{row['effort']:5.2f} | {row['wn_um']:6.3f} | {row['nf_n']:2d} x {row['wfn_um']:5.3f} | "
            f"{row['wp_um']:6.3f} | {row['nf_p']:2d} x {row['wfp_um']:5.3f} |")
    out.append("")
    out.append("Widths are per input; NAND inputs each have their own N and P devices.")
    return "\n".join(out)


CSV_HEADER = "path,stage,cell,gate,edge,g,cin_ff,cout_ff,effort,wn_um,nf_n,wfn_um,wp_um,nf_p,wfp_um"


def write_csv(path, result, table_path):
    lines = [f"# generated by scripts/size_decoder.py from {table_path}; do not edit", CSV_HEADER]
    for row in table_rows(result):
        lines.append(",".join([
            row["path"], row["stage"], row["cell"], row["gate"], row["edge"],
            f"{row['g']:.4f}", f"{row['cin_ff']:.3f}", f"{row['cout_ff']:.3f}", f"{row['effort']:.3f}",
            f"{row['wn_um']:.3f}", str(row["nf_n"]), f"{row['wfn_um']:.3f}",
            f"{row['wp_um']:.3f}", str(row["nf_p"]), f"{row['wfp_um']:.3f}"]))
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--table", default="tables/le_tt.csv")
    parser.add_argument("--csv", help="write the stage table here")
    args = parser.parse_args(argv)
    table_path = Path(args.table)
    if not table_path.is_absolute() and not table_path.exists():
        table_path = ROOT / table_path
    result = size(read_table(table_path))
    print(report(result))
    if args.csv:
        write_csv(args.csv, result, args.table)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (CharError, SizingError, OSError) as exc:
        print(f"size_decoder: {exc}", file=sys.stderr)
        sys.exit(1)
