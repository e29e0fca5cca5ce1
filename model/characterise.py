# ------------------------------------------------------------------------------
# characterise.py        same-corner decks of the model and their measures
# ------------------------------------------------------------------------------
import math
import re
import subprocess
import sys
from pathlib import Path

import equations as eq
import netlist as nl
from equations import ModelError

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import lechar  # noqa: E402

SPICEINIT       = lechar.SPICEINIT
OFFSET_SAMPLES  = 20              # amplifiers, each with its own mismatch
CELL_SAMPLES    = 200             # bit cells, each with its own mismatch
OFFSET_BOUND_MV = 150.0
OFFSET_STEPS    = 14


# ==== Running ==================================================================
def parse(text, names):
    """Measures by name from an ngspice log. Any error or missing name raises."""
    try:
        return lechar.parse_measures(text, [name.lower() for name in names])
    except lechar.CharError as exc:
        raise ModelError(str(exc)) from None


def run(folder, text, names):
    """Run one deck with ngspice in batch mode and return its measures."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise ModelError(f"ngspice exited {result.returncode} in {folder}")
    return parse(log, names)


def deck(title, setup, body):
    """Title, the run's header and netlist, then the body."""
    header, netlist = setup["header"], setup["netlist"]
    return "\n".join([title, f".include {header}", f".include {netlist}", body.strip(), ".end"]) + "\n"


# ==== Logical effort ===========================================================
# One deck a chain, so that the chains of a gate can run side by side: the
# NAND3 chains together take as long as every other deck of the decode part.
def gate_chain(name, setup, folder, fanout):
    """lechar's measures of one fanout chain of a gate."""
    try:
        return lechar.run_chains(name, setup["corner"], folder / f"h{fanout}",
                                 includes=[setup["header"], setup["netlist"]], fanouts=(fanout,))
    except lechar.CharError as exc:
        raise ModelError(f"{name}: {exc}") from None


def gate_from_chains(name, setup, values):
    """Delays against fanout and input capacitance from the chains' measures."""
    try:
        return lechar.reduce_chains(name, setup["corner"], values, vdd=setup["vdd"])
    except lechar.CharError as exc:
        raise ModelError(f"{name}: {exc}") from None


# The first stage is driven from the CLK pin, whose edge in the decode bench is
# sharper than the gate-driven edges of the chains, so it is characterised again
# with that edge straight on its input. Its rows carry the edge as pin_<edge>.
def pin_deck(name, setup, edge_ps):
    kind, wn, wp, _ = lechar.GATES[name]
    t1, t2, edge = lechar.T_RISE_NS, lechar.T_FALL_NS, edge_ps / 1000.0
    parts = [lechar.gate_subckt("dut", kind, wn, wp), "VDDP VDDP 0 {vdd}",
             f"VIN in 0 PWL(0 0 {t1}n 0 {t1 + edge:.4f}n {{vdd}} {t2}n {{vdd}} {t2 + edge:.4f}n 0)"]
    for h in lechar.FANOUTS:
        chain = [line for line in lechar.chain(h).splitlines()
                 if not line.startswith((f"Xh{h}s", f"Xh{h}dd"))]
        parts += [f"Vh{h}in in h{h}_a 0"] + chain
    parts += [lechar.measures(h) for h in lechar.FANOUTS]
    parts += [".option method=gear", f".tran 1p {lechar.T_STOP_NS}n"]
    return deck(f"{name} driven by a {edge_ps:g} ps pin edge", setup, "\n".join(parts))


def pin_gate(name, setup, folder, edge_ps):
    values = run(folder, pin_deck(name, setup, edge_ps), lechar.expected_names())
    _, wn, wp, _ = lechar.GATES[name]
    delays = {"rise": [values[f"drise_h{h}"] for h in lechar.FANOUTS],
              "fall": [values[f"dfall_h{h}"] for h in lechar.FANOUTS]}
    charge = [(values[f"qrise_h{h}"] - values[f"qfall_h{h}"]) / 2.0 for h in lechar.FANOUTS]
    cin = [q / setup["vdd"] / h / (wn + wp) * 1e15 for q, h in zip(charge, lechar.FANOUTS)]
    return delays, sum(cin) / len(cin)


def bench_edge_ps(source=ROOT / "benches" / "decode.sp"):
    """The decode bench's input edge, .param edge_ps."""
    match = re.search(r"^\.param\s+edge_ps\s*=\s*([0-9.]+)\s*$", Path(source).read_text(),
                      re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ModelError(f"{source} sets no edge_ps")
    return float(match.group(1))


def fit(measured, pin_measured):
    """(tau in s, {(gate, edge): row}) from the chains and the pin-driven gates."""
    try:
        tau, rows = lechar.fit_table(measured)
        table = {(row["gate"], row["edge"]): row for row in rows}
        for name, (delays, cin) in pin_measured.items():
            for edge in lechar.GATES[name][3]:
                slope, intercept, r2 = lechar.fit_line(lechar.FANOUTS, delays[edge])
                table[(name, f"pin_{edge}")] = {"gate": name, "edge": f"pin_{edge}", "g": slope / tau,
                                                "p": intercept / tau, "cin_ff_um": cin, "r2": r2}
    except lechar.CharError as exc:
        raise ModelError(str(exc)) from None
    return tau, table


# ==== Decode bench =============================================================
# KLU, as in the column bench, cuts the run by more than a third with the
# extracted cells and leaves t_clk_wl_ns unchanged.
TIMING_SETUP = """
.save v(sae) v(xst.chain) v(xck.g) v(ce)
.save v(a1t) v(a1c) v(a3t) v(a3c) v(a5t) v(a5c)
.option klu
"""

ACCESSES = range(1, 7)


def _edge_measures(name, target, edge):
    return "\n".join(f"meas tran {name}{k} trig v(clk) val=$&vhalf {edge}={k} "
                     f"targ v({target}) val=$&vhalf {edge}={k} > /dev/null" for k in ACCESSES)


def _vector(vector, name):
    return f"compose {vector} values " + " ".join(f"$&{name}{k}" for k in ACCESSES)


TIMING_MEASURES = f"""
* CLK to sense enable, worst of the six reads
{_edge_measures("sae", "sae", "rise")}
{_vector("saedelays", "sae")}
let t_clk_sae_ns = vecmax(saedelays) * 1e9
echo "t_clk_sae_ns = $&t_clk_sae_ns"

* the delay chain at the sense-enable gate (latest) and EN falling after the
* falling CLK (earliest): the gate fires only while both are high
{_edge_measures("chain", "xst.chain", "rise")}
{_edge_measures("enfall", "en", "fall")}
{_vector("chaindelays", "chain")}
{_vector("enfalls", "enfall")}
let t_clk_chain_ns = vecmax(chaindelays) * 1e9
let t_clk_en_fall_ns = vecmin(enfalls) * 1e9
echo "t_clk_chain_ns = $&t_clk_chain_ns"
echo "t_clk_en_fall_ns = $&t_clk_en_fall_ns"

* precharge on after the falling CLK (latest) and off after the rising CLK
* (earliest), over the same six accesses
{_edge_measures("pon", "preb", "fall")}
{_edge_measures("poff", "preb", "rise")}
{_vector("prechargeon", "pon")}
{_vector("prechargeoff", "poff")}
let t_clk_pre_on_ns = vecmax(prechargeon) * 1e9
let t_clk_pre_off_ns = vecmin(prechargeoff) * 1e9
echo "t_clk_pre_on_ns = $&t_clk_pre_on_ns"
echo "t_clk_pre_off_ns = $&t_clk_pre_off_ns"

* CE pin to the gate of EN (G) through the gating latch, which is open while
* CLK is low: CE falls 0.3 ns after the sixth falling CLK
meas tran t_ce_g trig v(ce) val=$&vhalf fall=1 targ v(xck.g) val=$&vhalf fall=1 > /dev/null
let t_ce_g_ns = t_ce_g * 1e9
echo "t_ce_g_ns = $&t_ce_g_ns"

* EN rising after the rising CLK, earliest of the six accesses
{_edge_measures("enrise", "en", "rise")}
{_vector("enrises", "enrise")}
let t_clk_en_rise_ns = vecmin(enrises) * 1e9
echo "t_clk_en_rise_ns = $&t_clk_en_rise_ns"

* Address latch outputs falling after the falling CLK, latest over the six
* accesses. A1, A3 and A5 change after every falling edge, so each of their
* outputs falls on every other access. The latches reopen only once EN has
* fallen, whenever A changed.
let latest_fall = 0
let k = 1
while k < 7
  let from = (k - 0.25) * period
  meas tran clkfall when v(clk)=$&vhalf fall=1 from=$&from > /dev/null
  let stop = clkfall + 0.5 * period
  foreach output a1t a1c a3t a3c a5t a5c
    meas tran before find v($output) at=$&clkfall > /dev/null
    meas tran after find v($output) at=$&stop > /dev/null
    if before > vhalf and after < vhalf
      meas tran crossing when v($output)=$&vhalf fall=1 from=$&clkfall to=$&stop > /dev/null
      if crossing - clkfall > latest_fall
        let latest_fall = crossing - clkfall
      end
    end
  end
  let k = k + 1
end
let t_clk_a_fall_ns = latest_fall * 1e9
echo "t_clk_a_fall_ns = $&t_clk_a_fall_ns"
"""


def bench_lines(source):
    """Title and body of a bench deck, with absolute includes and no .end."""
    lines = Path(source).read_text().splitlines() if Path(source).is_file() else []
    if not lines:
        raise ModelError(f"{source} is missing or empty")
    body = []
    for line in lines[1:]:
        words = line.split()
        if words and words[0].lower() == ".include":
            line = f".include {(Path(source).parent / words[1]).resolve()}"
        elif words and words[0].lower() == ".end":
            continue
        body.append(line)
    return lines[0], body


def decode_deck(setup, source=ROOT / "benches" / "decode.sp"):
    """The decode bench with absolute includes and the model's timing measures added."""
    title, body = bench_lines(source)
    ends = [i for i, line in enumerate(body) if line.strip().lower() == ".endc"]
    if not ends:
        raise ModelError(f"{source} has no control block")
    body[ends[-1]:ends[-1]] = TIMING_MEASURES.strip().splitlines()
    control = next(i for i, line in enumerate(body) if line.strip().lower() == ".control")
    body[control:control] = TIMING_SETUP.strip().splitlines()
    return deck(title, setup, "\n".join(body))


def decode(setup, folder):
    names = ["t_clk_wl_ns", "t_clk_sae_ns", "t_clk_chain_ns", "t_clk_en_fall_ns",
             "t_clk_pre_on_ns", "t_clk_pre_off_ns", "t_ce_g_ns", "t_clk_en_rise_ns",
             "t_clk_a_fall_ns"]
    values = run(folder, decode_deck(setup), names)
    for name in names:
        if not values[name] > 0:
            raise ModelError(f"the decode deck gave {name} = {values[name]:g}, not a delay")
    return {name[:-3]: values[name] * 1e-9 for name in names}


# ==== One access of row 63 =====================================================
FAR_ROW      = 63
FAR_ROW_DECK = ROOT / "benches" / "decode_row63.sp"


def far_row(setup, folder, source=FAR_ROW_DECK):
    """CLK to the far end of WL63 on one access, in s."""
    title, body = bench_lines(source)
    values = run(folder, deck(title, setup, "\n".join(body)), ["t_clk_wl_ns"])
    if values["t_clk_wl_ns"] <= 0:
        raise ModelError(f"the row 63 deck gave {values}")
    return values["t_clk_wl_ns"] * 1e-9


# ==== Bitline ==================================================================
BITLINE = """
.param wire_scale=1
.param window={window}
.include {root}/cells/colslice.spice
.include {root}/benches/wlload.spice
.include {root}/benches/arrayload.spice

* ==== Supplies =================================================================
VVDD  vdd_rail  0 {{vdd}}
VVDDA vdda_rail 0 {{vdda}}
RHDR  vdd_rail  vddp 5

* ==== Inputs ===================================================================
* Precharge goes off at 1 ns, row 0 is open from 1.2 to 3.2 ns through its PC
* input, and precharge restores the bitline from 3.6 ns.
VPREB preb_src 0 PWL(0 0 1n 0 1.08n {{vdd}} 3.6n {{vdd}} 3.68n 0)
RPREB preb_src preb 100
VPC   pc_src   0 PWL(0 0 1.2n 0 1.28n {{vdd}} 3.2n {{vdd}} 3.28n 0)
VPAB  pab_src  0 {{vdd}}
VPLO  plow_src 0 0
RPA0  pab_src  pa0 100
RPB0  pab_src  pb0 100
RPA1  plow_src pa1 100
RPA2  plow_src pa2 100
RPA3  plow_src pa3 100
RPB1  plow_src pb1 100
RPC   pc_src   pc  100
VCS   cs  0 0
VCSB  csb 0 {{vdd}}
VLOW  low 0 0

* ==== Row driver and wordlines =================================================
Xdrv pa0 pa1 pa2 pa3 pb0 pb1 pc low wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 vddp 0 rowdrv8
Xwl0 wl0 wlf0 0 wl_c48
CG0  wlf0 0 12.0f
Xwl1 wl1 wlf1 0 wl_c64
Xwl2 wl2 wlf2 0 wl_c64
Xwl3 wl3 wlf3 0 wl_c64
Xwl4 wl4 wlf4 0 wl_c64
Xwl5 wl5 wlf5 0 wl_c64
Xwl6 wl6 wlf6 0 wl_c64
Xwl7 wl7 wlf7 0 wl_c64

* ==== Cell and column ==========================================================
Vcell_bl  bl0  cbl0  0
Vcell_blb blb0 cblb0 0
Xcell cbl0 cblb0 wlf0 vdda_rail 0 bitcell
Xrest0 bl0 blb0 vdda_rail 0 bl_rest48
Xrest1 bl1 blb1 vdda_rail 0 bl_rest48
CJ0  bl0  0 8.7f
CJ1  blb0 0 8.7f
CJ2  bl1  0 8.7f
CJ3  blb1 0 8.7f
Xcol bl0 blb0 bl1 blb1 preb cs csb low low low low low q vddp 0 colslice
CQ   q 0 10f

.ic v(xcell.q)=0 v(xcell.qb)={{vdda}}
.ic v(xcol.xsa.a)={{vdd}} v(xcol.xsa.b)=0
.save v(wlf0) v(bl0) v(preb) v(vddp) i(vcell_bl)

.csparam vhalf={{vdd/2}}
.csparam span={{window}}
.csparam step={restore_step}
.control
tran 5p 5n
meas tran t_open when v(wlf0)=$&vhalf rise=1
let t_sense = t_open + span
meas tran charge integ i(vcell_bl) from=$&t_open to=$&t_sense
meas tran bl_open find v(bl0) at=$&t_open
meas tran bl_sense find v(bl0) at=$&t_sense
let i_read_ua = charge / span * 1e6
let c_bitline_ff = charge / (bl_open - bl_sense) * 1e15
echo "i_read_ua = $&i_read_ua"
echo "c_bitline_ff = $&c_bitline_ff"

* restore as a time constant from the bitline's shortfall at PREB 50% and later
meas tran t_restore when v(preb)=$&vhalf fall=1
let t_later = t_restore + step
let shortfall = v(vddp) - v(bl0)
meas tran short_start find shortfall at=$&t_restore
meas tran short_later find shortfall at=$&t_later
let tau_restore_ps = step / ln(short_start / short_later) * 1e12
echo "short_start_v = $&short_start"
echo "short_later_v = $&short_later"
echo "tau_restore_ps = $&tau_restore_ps"
.endc
"""
RESTORE_STEP    = 0.2e-9


def bitline(setup, folder, window):
    """Mean read current and bitline capacitance over a window from the wordline at 50%."""
    body = BITLINE.format(root=ROOT, window=f"{window:.6g}", restore_step=f"{RESTORE_STEP:.6g}")
    values = run(folder, deck("bitline read of one cell at the far end of row 0", setup, body),
                 ["i_read_ua", "c_bitline_ff", "short_start_v", "short_later_v", "tau_restore_ps"])
    if values["i_read_ua"] <= 0 or values["c_bitline_ff"] <= 0:
        raise ModelError(f"bitline deck gave {values}")
    if not values["short_start_v"] > values["short_later_v"] > 0:
        raise ModelError("the bitline restore is not a decay; no time constant can be taken")
    return {"i_read": values["i_read_ua"] * 1e-6, "c_bitline": values["c_bitline_ff"] * 1e-15,
            "tau_restore": values["tau_restore_ps"] * 1e-12}


# ==== Restore from 0 V =========================================================
# PREB falls at 1 ns and rises one window later, 50% to 50%, through 100 ohm
# with the decode bench's edge.
RESTORE_PREB = """
.param tr={edge_ps}e-12
VPREB preb_src 0 PWL(0 {{vdd}} 1e-9 {{vdd}} {{1e-9+tr}} 0 {{1e-9+window}} 0 {{1e-9+window+tr}} {{vdd}})
RPREB preb_src preb 100
"""

RESTORE = """
.param wire_scale=1
.param window=1e-9
.param other={{vdd}}
.include {root}/cells/colslice.spice
.include {root}/benches/arrayload.spice

* ==== Supplies and header ======================================================
VVDD  vdd_rail  0 {{vdd}}
VVDDA vdda_rail 0 {{vdda}}
VSL0  sleep0_src 0 0
VSL1  sleep1_src 0 0
RSL0  sleep0_src sleep0 300
RSL1  sleep1_src sleep1 300
Xhdr  sleep0 sleep1 vdd_rail vddp 0 header

* ==== Inputs ===================================================================
* Column 0 is selected, and the write driver and sense amplifier are idle, as
* in a read.
{preb}
VCS   cs    0 0
VCSB  csb   0 {{vdd}}
VLOW  low   0 0

* ==== Column pair and its neighbour ============================================
* Rows 0 to 47 folded, and the 16 real cells of rows 48 to 63 on each column
* with their wordlines shut, as in the column bench.
Xrest0 bl0 blb0 vdda_rail 0 bl_rest48
Xrest1 bl1 blb1 vdda_rail 0 bl_rest48
{cells}
Xcol bl0 blb0 bl1 blb1 preb cs csb low low low low low q vddp 0 colslice
CQ   q 0 10f

* The last access left BL0 and DL at 0 V on the selected pair, and BLB1 on the
* half-selected one. The other line of the pair starts at the parameter other.
.ic v(bl0)=0 v(xcol.dl)=0 v(blb0)={{other}} v(xcol.dlb)={{other}} v(bl1)={{vdd}} v(blb1)=0
.ic v(xcol.xsa.a)={{vdd}} v(xcol.xsa.b)=0
.save v(preb) v(xcol.dl)

.csparam vhalf={{vdd/2}}
.csparam vfull={{vdd}}
.csparam settle={settle}
.control
{runs}
.endc
"""
RESTORE_WINDOWS_NS = (0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0, 1.5, 3.0)
RESTORE_SETTLE     = 1.0e-9
RESTORE_ROWS       = range(48, 64)


def _restore_run(indent=""):
    return [indent + line for line in (
        "reset", "tran 10p $&stop",
        "meas tran t_on when v(preb)=$&vhalf fall=1",
        "meas tran t_off when v(preb)=$&vhalf rise=1",
        "let t_read = t_off + settle",
        "meas tran level find v(xcol.dl) at=$&t_read")]


def restore_runs(windows_ns, settle=RESTORE_SETTLE):
    """DL is read a settle time after PREB has risen, once BL and DL have
    shared their charge. A second run starts the other line of the pair at the
    level of the first, as a read after a read of the other value finds it,
    unless that level is within 1% of VDD."""
    lines = []
    for index, window in enumerate(windows_ns):
        lines += [f"alterparam window = {window * 1e-9:.6g}", "alterparam other = $&vfull",
                  f"let stop = {(window + 1.2) * 1e-9 + settle:.6g}"]
        lines += _restore_run()
        lines += ["if level < 0.99 * vfull", "  alterparam other = $&level"]
        lines += _restore_run("  ")
        lines += ["end",
                  f"let restore_window_ps_{index} = (t_off - t_on) * 1e12",
                  f"echo \"restore_window_ps_{index} = $&restore_window_ps_{index}\"",
                  f"echo \"restore_level_v_{index} = $&level\""]
    return "\n".join(lines)


def restore_deck(setup, windows_ns=RESTORE_WINDOWS_NS, edge_ps=None):
    edge_ps = bench_edge_ps() if edge_ps is None else edge_ps
    cells = []
    for row in RESTORE_ROWS:
        for column in (0, 1):
            cells.append(f"Xc{row}_{column} bl{column} blb{column} 0 vdda_rail 0 bitcell")
            high, low = ("q", "qb") if (row + column) % 2 else ("qb", "q")
            cells.append(f".ic v(xc{row}_{column}.{high})={{vdda}} v(xc{row}_{column}.{low})=0")
    body = RESTORE.format(root=ROOT, preb=RESTORE_PREB.format(edge_ps=f"{edge_ps:g}").strip(),
                          cells="\n".join(cells), settle=f"{RESTORE_SETTLE:.6g}",
                          runs=restore_runs(windows_ns))
    return deck("restore of a bitline from 0 V behind the column mux", setup, body)


def restore(setup, folder, windows_ns=RESTORE_WINDOWS_NS):
    """(windows in s, DL levels in V) of the restore from 0 V, in window order."""
    count = len(windows_ns)
    names = [f"restore_{kind}_{index}" for index in range(count) for kind in ("window_ps", "level_v")]
    values = run(folder, restore_deck(setup, windows_ns), names)
    windows = [values[f"restore_window_ps_{index}"] * 1e-12 for index in range(count)]
    levels = [values[f"restore_level_v_{index}"] for index in range(count)]
    return eq.restore_curve(windows, levels, setup["vdd"])


# ==== Cell current spread ======================================================
def cell_current_deck(setup, count=CELL_SAMPLES):
    parts = [
        ".param MC_MM_SWITCH=1",
        f".include {ROOT}/cells/bitcell.spice",
        "",
        "* ==== Cells with their own mismatch ============================================",
        "* Each cell holds 0 and reads into a bitline held at VDDA with its wordline at VDD.",
        "VWL   wl   0 {vdd}",
        "VVDDA vdda_rail 0 {vdda}",
    ]
    for k in range(count):
        parts.append(f"VB{k} b{k} 0 {{vdda}}")
        parts.append(f"X{k} b{k} vdda_rail wl vdda_rail 0 bitcell")
        parts.append(f".nodeset v(x{k}.q)=0 v(x{k}.qb)={{vdda}}")
    parts += [".control", "op"]
    for k in range(count):
        parts += [f"let cell{k} = i(vb{k})", f"echo \"cell{k} = $&cell{k}\""]
    parts += [".endc"]
    return deck("read current of bit cells with mismatch", setup, "\n".join(parts))


def cell_currents(setup, folder, count=CELL_SAMPLES):
    values = run(folder, cell_current_deck(setup, count), [f"cell{k}" for k in range(count)])
    currents = [-values[f"cell{k}"] for k in range(count)]
    if any(i <= 0 for i in currents):
        raise ModelError("a cell draws no read current; its state was lost")
    return currents


# ==== Sense amplifier offset ===================================================
def offset_deck(setup, count=OFFSET_SAMPLES):
    parts = [
        ".param MC_MM_SWITCH=1",
        *[f".param diff{k}=0" for k in range(count)],
        "",
        "* ==== Shared controls ===========================================================",
        "VVDD  vdd_node 0 {vdd}",
        "RVDDP vdd_node vddp 1",
        "VCS   cs  0 0",
        "VCSB  csb 0 {vdd}",
        "VWEN  wen 0 0",
        "VDT   dt  0 0",
        "VDC   dc  0 0",
        "VSAE   sae_src   0 pulse(0 {vdd} 0.4n 80p 80p 2n 4n)",
        "VCLAMP clamp_src 0 pulse({vdd} 0 0.15n 80p 80p 4n 8n)",
        "",
        "* ==== Amplifiers, each with its own mismatch ====================================",
        "* Inputs and loads as in the offset search bench: 60 fF bitlines behind 1 kohm,",
        "* the mux and the idle write driver on DL and DLB. Both bitlines start at the",
        "* precharge level and the difference lowers one of them, as in a read.",
    ]
    for k in range(count):
        parts += [
            f"VBL{k}  bl{k}_src  0 {{vdd - max(0, -diff{k}) / 1000}}",
            f"VBLB{k} blb{k}_src 0 {{vdd - max(0, diff{k}) / 1000}}",
            f"RBL{k}  bl{k}_src  bl{k}  1k",
            f"RBLB{k} blb{k}_src blb{k} 1k",
            f"CBL{k}  bl{k}  0 60f",
            f"CBLB{k} blb{k} 0 60f",
            f"ROL{k}  vddp ol{k}  1k",
            f"ROLB{k} vddp olb{k} 1k",
            f"COL{k}  ol{k}  0 60f",
            f"COLB{k} olb{k} 0 60f",
            f"RSAE{k} sae_src sae{k} 200",
            f"RCLAMP{k} clamp_src clamp{k} 300",
            f"XMUX{k} bl{k} blb{k} ol{k} olb{k} dl{k} dlb{k} cs csb vddp 0 colmux2",
            f"XWD{k}  dl{k} dlb{k} dt dc wen vddp 0 wdrv",
            f"XSA{k}  dl{k} dlb{k} sae{k} clamp{k} q{k} vddp 0 senseamp",
        ]
    parts.append(".save " + " ".join(f"v(xsa{k}.outp) v(xsa{k}.outn)" for k in range(count)))
    parts += ["", "* ==== Bisection of every amplifier at once =====================================",
              "* The decision is read 0.6 ns after SAE, DL winning (outn low) meaning that the",
              "* applied difference is above the offset. A run keeps its mismatch across reset.",
              ".control"]
    for k in range(count):
        parts += [f"let low{k} = -{OFFSET_BOUND_MV:g}", f"let high{k} = {OFFSET_BOUND_MV:g}",
                  f"let mid{k} = 0", f"let end{k} = 0"]
    parts += ["let step = 0", f"while step < {OFFSET_STEPS}"]
    for k in range(count):
        parts += [f"  let mid{k} = (low{k} + high{k}) / 2", f"  alterparam diff{k} = $&mid{k}"]
    parts += ["  reset", "  tran 5p 1.0n"]
    for k in range(count):
        parts += [
            f"  let swing{k} = v(xsa{k}.outp) - v(xsa{k}.outn)",
            f"  let end{k} = swing{k}[length(swing{k}) - 1]",
            f"  if end{k} > 0",
            f"    let high{k} = mid{k}",
            "  else",
            f"    let low{k} = mid{k}",
            "  end",
        ]
    parts += ["  let step = step + 1", "end"]
    for k in range(count):
        parts += [
            f"let offset{k} = (low{k} + high{k}) / 2",
            f"if abs(offset{k}) < {OFFSET_BOUND_MV - 1:g}",
            f"  echo \"offset{k} = $&offset{k}\"",
            "else",
            f"  echo \"offset search {k} hit its bound\"",
            "end",
        ]
    parts.append(".endc")
    return deck("sense amplifier offsets with mismatch", setup, "\n".join(parts))


def offsets(setup, folder, count=OFFSET_SAMPLES):
    values = run(folder, offset_deck(setup, count), [f"offset{k}" for k in range(count)])
    return [values[f"offset{k}"] * 1e-3 for k in range(count)]


# ==== Sense amplifier noise and decision time ==================================
NOISE = """
.param diff_mv=20

* ==== Decision ================================================================
* One amplifier fires on a 20 mV difference for its decision time, DL at the
* precharge level and DLB below it, as in a read.
VVDD  vdd_node 0 {{vdd}}
RVDDP vdd_node vddp 1
VDL   dl_src  0 {{vdd}}
VDLB  dlb_src 0 {{vdd - diff_mv / 1000}}
RDL   dl_src  dl  1k
RDLB  dlb_src dlb 1k
CDL   dl  0 60f
CDLB  dlb 0 60f
VSAE  sae_src 0 pulse(0 {{vdd}} 0.4n 80p 80p 2n 4n)
RSAE  sae_src sae 200
VCLAMP clamp_src 0 pulse({{vdd}} 0 0.15n 80p 80p 4n 8n)
RCLAMP clamp_src clamp 300
XT dl dlb sae clamp qt vddp 0 senseamp

* ==== Noise ===================================================================
* ngspice has no periodic noise analysis, so the noise of this clocked circuit
* is an estimate. The amplifier's own tail and input pair are copied from the
* netlist and biased as at the start of integration, SAE high and both drains
* held near VDDP through noiseless resistors. Their input-referred density is
* integrated up to 1 / (2 t_decide). The latch, which only amplifies what the
* pair has integrated, is left out.
.subckt sa_front DL DLB SAE x1 x2 VSS
{front}
.ends sa_front
VNDL  ndl  0 {{vdd}} ac 1
VNDLB ndlb 0 {{vdd}}
VNSAE nsae 0 {{vdd}}
RNX1  vddp nx1 1k noisy=0
RNX2  vddp nx2 1k noisy=0
XN ndl ndlb nsae nx1 nx2 0 sa_front

.csparam vhalf={{vdd/2}}
.control
tran 2p 2.2n
meas tran t_fire when v(sae)=$&vhalf rise=1
let separation = abs(v(xt.outp) - v(xt.outn))
meas tran t_done when separation=$&vhalf rise=1
let t_decide_ps = (t_done - t_fire) * 1e12
echo "t_decide_ps = $&t_decide_ps"
let bandwidth = 1 / (2 * (t_done - t_fire))
noise v(nx1, nx2) vndl dec 20 1e3 $&bandwidth
let noise_uv = inoise_total * 1e6
echo "noise_uv = $&noise_uv"
.endc
"""
# The front is found by its nets, not by device names, because the extraction
# renames devices and splits or merges fingers.
def front_devices(amplifier):
    found = {"DL": [], "DLB": [], "tail": []}
    for line in amplifier[1:]:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "nfet" not in words[5]:
            continue
        drain, gate, source = words[1:4]
        if gate in ("DL", "DLB"):
            found[gate].append(line)
        elif gate == "SAE" and "tail" in (drain, source):
            found["tail"].append(line)
    if not all(found.values()):
        missing = ", ".join(key for key, lines in found.items() if not lines)
        raise ModelError(f"senseamp has no NMOS front device for {missing}")
    return found["tail"] + found["DL"] + found["DLB"]


def noise_deck(setup):
    amplifier = nl.subckt(nl.read(setup["netlist"]), "senseamp")
    front = front_devices(amplifier)
    body = NOISE.format(front="\n".join(front))
    return deck("sense amplifier noise estimate and decision time", setup, body)


def noise(setup, folder):
    values = run(folder, noise_deck(setup), ["t_decide_ps", "noise_uv"])
    if values["t_decide_ps"] <= 0 or values["noise_uv"] <= 0:
        raise ModelError(f"noise deck gave {values}")
    return {"noise": values["noise_uv"] * 1e-6, "t_decide": values["t_decide_ps"] * 1e-12}


# ==== Sense amplifier input floor ==============================================
FLOOR = """
.param diff_mv=20
.param vhigh={{vdd}}
.param vlow={{vdd - diff_mv / 1000}}

* ==== Amplifier ===============================================================
* Inputs and loads as in the decision deck. The first run is the decision on
* 20 mV near VDDP; each later run holds DLB at 0 V and DL at vhigh, as a read
* finds them when a residue has pulled the line that must stay high down.
VVDD  vdd_node 0 {{vdd}}
RVDDP vdd_node vddp 1
VDL   dl_src  0 {{vhigh}}
VDLB  dlb_src 0 {{vlow}}
RDL   dl_src  dl  1k
RDLB  dlb_src dlb 1k
CDL   dl  0 60f
CDLB  dlb 0 60f
VSAE  sae_src 0 pulse(0 {{vdd}} 0.4n 80p 80p 2n 4n)
RSAE  sae_src sae 200
VCLAMP clamp_src 0 pulse({{vdd}} 0 0.15n 80p 80p 4n 8n)
RCLAMP clamp_src clamp 300
XT dl dlb sae clamp qt vddp 0 senseamp
.save v(sae) v(xt.outp) v(xt.outn)

* ==== Search ==================================================================
* The floor is the lowest vhigh at which the outputs are half a supply apart,
* DL winning, within the decision time of the first run.
.csparam vhalf={{vdd/2}}
.csparam vfull={{vdd}}
.csparam vnear={{vdd}}
.control
* Loop values go in the constant plot or in variables, because every run
* opens a new plot that cannot see the vectors of the last one.
let low = 0
let high = vfull
let step = 0
alterparam vhigh = $&vnear
reset
tran 2p 2.2n
meas tran t_fire when v(sae)=$&vhalf rise=1
let separation = abs(v(xt.outp) - v(xt.outn))
meas tran t_done when separation=$&vhalf rise=1
let t_ref = t_done - t_fire
let t_ref_ps = t_ref * 1e12
echo "t_ref_ps = $&t_ref_ps"
set reference = $&t_ref

alterparam vlow = 0
while step < {steps}
  let middle = (low + high) / 2
  set trial = $&middle
  alterparam vhigh = $trial
  reset
  tran 2p 2.2n
  meas tran fire when v(sae)=$&vhalf rise=1
  let check = fire + $reference
  let swing = v(xt.outp) - v(xt.outn)
  meas tran reached find swing at=$&check
  if reached > vhalf
    let high = $trial
  else
    let low = $trial
  end
  let step = step + 1
end
if high < vfull
  echo "input_floor_v = $&high"
else
  echo "input floor search found no level that decides"
end

* ==== Decision time against the higher input ==================================
* DLB at 0 V and DL at each level in turn. A level at which the outputs do not
* come half a supply apart within the run prints a time of 0.
{decisions}
.endc
"""
FLOOR_STEPS      = 12
DECIDE_FRACTIONS = (0.40, 0.45, 0.50, 0.55, 0.60, 0.65, 0.70, 0.75, 0.80, 0.85, 0.90, 0.95, 1.00)


def decision_runs(fractions):
    lines = []
    for index, fraction in enumerate(fractions):
        lines += [f"let level = {fraction:g} * vfull", "set trial = $&level", "alterparam vhigh = $trial",
                  "reset", "tran 2p 2.2n",
                  "meas tran fire when v(sae)=$&vhalf rise=1",
                  "let swing = v(xt.outp) - v(xt.outn)",
                  "meas tran widest max swing",
                  "let decide_ps = 0",
                  "if widest > vhalf",
                  "  meas tran done when swing=$&vhalf rise=1",
                  "  let decide_ps = (done - fire) * 1e12",
                  "end",
                  f"echo \"decide_ps_{index} = $&decide_ps\""]
    return "\n".join(lines)


def floor_deck(setup, fractions=DECIDE_FRACTIONS):
    body = FLOOR.format(steps=FLOOR_STEPS, decisions=decision_runs(fractions))
    return deck("sense amplifier input floor and decision time", setup, body)


def input_floor(setup, folder, fractions=DECIDE_FRACTIONS):
    """Lowest DL level, DLB at 0 V, at which the amplifier decides within its
    decision time on 20 mV, and its decision time against the DL level."""
    names = ["t_ref_ps", "input_floor_v"] + [f"decide_ps_{index}" for index in range(len(fractions))]
    values = run(folder, floor_deck(setup, fractions), names)
    if values["t_ref_ps"] <= 0 or not 0 < values["input_floor_v"] < setup["vdd"]:
        raise ModelError(f"input floor deck gave {values}")
    times = [values[f"decide_ps_{index}"] * 1e-12 for index in range(len(fractions))]
    if any(t < 0 for t in times):
        raise ModelError(f"the decision runs gave a negative time: {times}")
    levels = [fraction * setup["vdd"] for fraction in fractions]
    curve = eq.decision_curve(levels, [t if t > 0 else math.inf for t in times])
    return {"floor": values["input_floor_v"], "decision": curve}
