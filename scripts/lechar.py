#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# lechar.py        logical-effort tables of the decoder gates
# ------------------------------------------------------------------------------
"""Measure g, p and tau of the decoder gates in SKY130 from delay against fanout.

Each gate under test sits in a chain at fanout h and drives h copies of itself,
and the delay is fitted as d = tau * (g * h + p).  The plain inverter's average
slope defines tau.  Skewed gates are given for their favoured edge only.

    python3 scripts/lechar.py --corner tt --csv tables/le_tt.csv
"""

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# ==== Corners ==================================================================
CORNERS = {
    "tt":      ("tt", 1.80,  27.0),
    "ss_cold": ("ss", 1.62, -40.0),
    "ff_hot":  ("ff", 1.98, 105.0),
    "sf_cold": ("sf", 1.62, -40.0),
    "fs_hot":  ("fs", 1.62, 105.0),
}

# ==== Gates ====================================================================
# Widths per input in um.  The unit inverter is 0.84/1.68; a skewed gate halves
# the device that drives its unfavoured edge.  Inputs other than the measured
# one (nearest the output) are held high, or low in a NOR.
GATES = {
    #  name        kind     wn     wp     edges
    "inv":      ("inv",   0.84,  1.68, ("avg", "rise", "fall")),
    "inv_hi":   ("inv",   0.42,  1.68, ("rise",)),
    "inv_lo":   ("inv",   0.84,  0.84, ("fall",)),
    "nand2":    ("nand2", 1.68,  1.68, ("avg", "rise", "fall")),
    "nand2_lo": ("nand2", 1.68,  0.84, ("fall",)),
    "nand3":    ("nand3", 2.52,  1.68, ("avg", "rise", "fall")),
    "nand3_lo": ("nand3", 2.52,  0.84, ("fall",)),
    "nor2_lo":  ("nor2",  0.84,  1.68, ("fall",)),
}

# Shaping inverter ahead of each gate: a skewed gate is driven by the opposite
# skew, as on the wordline path, so that its input edge is a favoured one.
SHAPER = {"inv": "inv", "nand2": "inv", "nand3": "inv",
          "inv_hi": "inv_lo", "inv_lo": "inv_hi",
          "nand2_lo": "inv_hi", "nand3_lo": "inv_hi", "nor2_lo": "inv_hi"}

FANOUTS = (1, 2, 3, 4, 5, 6)
LENGTH = 0.15
R_SQUARED_MIN = 0.995

T_RISE_NS = 1.0
T_FALL_NS = 4.0
T_STOP_NS = 7.0
EDGE_PS = 80.0


class CharError(RuntimeError):
    """Characterisation could not produce a trustworthy figure."""


# ==== Netlist text =============================================================
def diffusion(w, shared):
    """House junction geometry: 0.29 um contacted, 0.21 um inside a stack."""
    length = 0.21 if shared else 0.29
    return w * length, 2.0 * (w + length)


def mos(name, d, g, s, b, model, w, d_shared=False, s_shared=False):
    ad, pd = diffusion(w, d_shared)
    as_, ps = diffusion(w, s_shared)
    return (f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w:.3f} l={LENGTH} "
            f"ad={ad:.4f} as={as_:.4f} pd={pd:.3f} ps={ps:.3f}")


def gate_subckt(name, kind, wn, wp):
    """Subcircuit NAME A Y VDDP VSS; input A is the one nearest the output."""
    lines = [f".subckt {name} A Y VDDP VSS"]
    if kind == "inv":
        lines.append(mos("P", "Y", "A", "VDDP", "VDDP", "pfet_01v8", wp))
        lines.append(mos("N", "Y", "A", "VSS", "VSS", "nfet_01v8", wn))
    elif kind == "nor2":
        lines.append(mos("P0", "Y", "A", "S1", "VDDP", "pfet_01v8", wp, s_shared=True))
        lines.append(mos("P1", "S1", "VSS", "VDDP", "VDDP", "pfet_01v8", wp, d_shared=True))
        lines.append(mos("N0", "Y", "A", "VSS", "VSS", "nfet_01v8", wn))
        lines.append(mos("N1", "Y", "VSS", "VSS", "VSS", "nfet_01v8", wn))
    else:
        count = {"nand2": 2, "nand3": 3}[kind]
        gates = ["A"] + ["VDDP"] * (count - 1)
        for i, gname in enumerate(gates):
            lines.append(mos(f"P{i}", "Y", gname, "VDDP", "VDDP", "pfet_01v8", wp))
        nodes = ["Y"] + [f"S{i}" for i in range(1, count)] + ["VSS"]
        for i, gname in enumerate(gates):
            lines.append(mos(f"N{i}", nodes[i], gname, nodes[i + 1], "VSS", "nfet_01v8", wn,
                             d_shared=i > 0, s_shared=i < count - 1))
    lines.append(f".ends {name}")
    return "\n".join(lines)


def shaper_widths(gate):
    """Shaping inverter with the same input width as the gate under test."""
    _, wn, wp, _ = GATES[gate]
    _, sn, sp, _ = GATES[SHAPER[gate]]
    scale = (wn + wp) / (sn + sp)
    return max(0.42, round(sn * scale / 0.005) * 0.005), max(0.42, round(sp * scale / 0.005) * 0.005)


def chain(h):
    """One fanout-h chain: two shaping stages, the gate under test, its loads."""
    p = f"h{h}"
    lines = [f"* fanout {h}"]
    lines.append(f"X{p}s0 in {p}_b VDDP 0 shaper")
    for k in range(1, h):
        lines.append(f"X{p}s0d{k} in {p}_b VDDP 0 shaper")
    lines.append(f"X{p}s1 {p}_b {p}_a VDDP 0 shaper")
    for k in range(1, h):
        lines.append(f"X{p}s1d{k} {p}_b {p}_a{k} VDDP 0 shaper")
    for k in range(1, h):
        lines.append(f"X{p}dd{k} {p}_a {p}_ad{k} VDDP 0 dut")
    lines.append(f"X{p}dut {p}_a {p}_y VDDP 0 dut")
    lines.append(f"V{p}am {p}_y {p}_l 0")
    for k in range(h):
        lines.append(f"X{p}l{k} {p}_l {p}_m{k} VDDP 0 dut")
        for j in range(h):
            lines.append(f"X{p}l{k}m{j} {p}_m{k} {p}_n{k}_{j} VDDP 0 dut")
    return "\n".join(lines)


def measures(h):
    p = f"h{h}"
    half = "'vdd/2'"
    return "\n".join([
        f".meas tran dfall_{p} trig v({p}_a) val={half} rise=1 targ v({p}_y) val={half} fall=1",
        f".meas tran drise_{p} trig v({p}_a) val={half} fall=1 targ v({p}_y) val={half} rise=1",
        f".meas tran qfall_{p} integ i(v{p}am) from={T_RISE_NS - 0.2}n to={T_FALL_NS - 0.2}n",
        f".meas tran qrise_{p} integ i(v{p}am) from={T_FALL_NS - 0.2}n to={T_STOP_NS}n",
    ])


def deck(gate, corner, includes=None, fanouts=FANOUTS):
    """Chain deck. Includes, if given, stand in for the kit library call and
    must set the models, .temp and .param vdd themselves."""
    process, vdd, temp = CORNERS[corner]
    kind, wn, wp, _ = GATES[gate]
    sn, sp = shaper_widths(gate)
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    t1, t2 = T_RISE_NS, T_FALL_NS
    edge = EDGE_PS / 1000.0
    parts = [f"logical-effort characterisation of {gate} at {corner}"]
    if includes:
        parts += [f".include {path}" for path in includes]
    else:
        parts += [f".lib {library} {process}", f".temp {temp}", f".param vdd={vdd}"]
    parts += [
        gate_subckt("dut", kind, wn, wp),
        gate_subckt("shaper", "inv", sn, sp),
        "VDDP VDDP 0 {vdd}",
        f"VIN in 0 PWL(0 0 {t1}n 0 {t1 + edge:.3f}n {{vdd}} {t2}n {{vdd}} {t2 + edge:.3f}n 0)",
    ]
    parts += [chain(h) for h in fanouts]
    parts += [measures(h) for h in fanouts]
    parts += [".option method=gear", f".tran 1p {T_STOP_NS}n", ".end"]
    return "\n".join(parts) + "\n"


# ==== Running ngspice ==========================================================
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
MEASURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)")


def parse_measures(text, names):
    """Return {name: value} for every expected measure, or raise."""
    found = {}
    for line in text.splitlines():
        if re.search(r"\berror\b", line, re.IGNORECASE) and "simulation(s) aborted" not in line:
            raise CharError(f"ngspice reported: {line.strip()}")
        match = MEASURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            name = match.group(1).lower()
            if "failed" in line.lower():
                raise CharError(f"measure {name} failed")
            try:
                value = float(match.group(2))
            except ValueError as exc:
                raise CharError(f"measure {name} is not a number: {match.group(2)}") from exc
            if not math.isfinite(value):
                raise CharError(f"measure {name} is not finite")
            found[name] = value
    missing = sorted(set(names) - set(found))
    if missing:
        raise CharError(f"measures missing from the ngspice output: {', '.join(missing)}")
    return found


def expected_names(fanouts=FANOUTS):
    return [f"{kind}_h{h}" for h in fanouts for kind in ("dfall", "drise", "qfall", "qrise")]


def run_chains(gate, corner, folder, includes=None, fanouts=FANOUTS):
    """Measures of the chains at these fanouts, from one ngspice run."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck(gate, corner, includes, fanouts))
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, check=False)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise CharError(f"ngspice exited {result.returncode} for {gate}; see {folder / 'run.log'}")
    return parse_measures(log, expected_names(fanouts))


def simulate(gate, corner, folder, includes=None, vdd=None):
    return reduce_chains(gate, corner, run_chains(gate, corner, folder, includes), vdd)


def reduce_chains(gate, corner, values, vdd=None):
    """Delays against fanout and the input capacitance per um, from every chain's measures."""
    missing = sorted(set(expected_names()) - set(values))
    if missing:
        raise CharError(f"measures missing for {gate}: {', '.join(missing)}")
    vdd = CORNERS[corner][1] if vdd is None else vdd
    _, wn, wp, _ = GATES[gate]
    delays = {
        "rise": [values[f"drise_h{h}"] for h in FANOUTS],
        "fall": [values[f"dfall_h{h}"] for h in FANOUTS],
    }
    charge = [(values[f"qrise_h{h}"] - values[f"qfall_h{h}"]) / 2.0 for h in FANOUTS]
    cin = [q / vdd / h / (wn + wp) * 1e15 for q, h in zip(charge, FANOUTS)]
    return delays, float(np.mean(cin))


# ==== Fit ======================================================================
def fit_line(fanout, delay):
    """Least-squares d = a*h + b; raises on too few, bad or scattered points."""
    h = np.asarray(fanout, dtype=float)
    d = np.asarray(delay, dtype=float)
    if h.shape != d.shape or h.ndim != 1:
        raise CharError("fanout and delay lists differ in shape")
    if len(h) < 3 or len(set(h.tolist())) < 3:
        raise CharError("a fit needs at least three distinct fanouts")
    if not (np.all(np.isfinite(h)) and np.all(np.isfinite(d))):
        raise CharError("fanout or delay is not finite")
    if np.any(d <= 0):
        raise CharError("a delay is zero or negative")
    slope, intercept = np.polyfit(h, d, 1)
    residual = d - (slope * h + intercept)
    spread = np.sum((d - d.mean()) ** 2)
    r_squared = 1.0 - np.sum(residual ** 2) / spread if spread > 0 else 0.0
    if slope <= 0 or intercept <= 0:
        raise CharError(f"fit gives slope {slope:.3g} and intercept {intercept:.3g}")
    if r_squared < R_SQUARED_MIN:
        raise CharError(f"delay is not linear in fanout (R^2 = {r_squared:.4f})")
    return float(slope), float(intercept), float(r_squared)


def edge_delays(delays, edge):
    if edge == "avg":
        return [(r + f) / 2.0 for r, f in zip(delays["rise"], delays["fall"])]
    return list(delays[edge])


def fit_table(measured, fanout=FANOUTS):
    """measured: {gate: (delays {'rise': [...], 'fall': [...]}, cin_ff_um)}.

    Returns (tau, rows) with tau in the units of the delays and one row a gate
    and edge: dict gate, edge, g, p, cin_ff_um, r2."""
    if "inv" not in measured:
        raise CharError("the plain inverter is needed to define tau")
    tau, p_inv, r2 = fit_line(fanout, edge_delays(measured["inv"][0], "avg"))
    rows = []
    for gate, (delays, cin) in measured.items():
        if gate not in GATES:
            raise CharError(f"unknown gate {gate}")
        if not (math.isfinite(cin) and cin > 0):
            raise CharError(f"input capacitance of {gate} is not positive")
        for edge in GATES[gate][3]:
            slope, intercept, r2 = fit_line(fanout, edge_delays(delays, edge))
            rows.append({"gate": gate, "edge": edge, "g": slope / tau, "p": intercept / tau,
                         "cin_ff_um": cin, "r2": r2})
    return tau, rows


# ==== Table file ===============================================================
HEADER = "gate,edge,kind,wn_um,wp_um,g,p,tau_ps,cin_ff_um,r2"


def write_table(path, corner, tau, rows):
    process, vdd, temp = CORNERS[corner]
    lines = [
        f"# generated by scripts/lechar.py --corner {corner}; do not edit",
        f"# sky130A {process}, {vdd} V, {temp:g} C; fanouts {' '.join(str(h) for h in FANOUTS)}; "
        "widths per input; cin is the switched input charge over vdd per um of input width",
        HEADER,
    ]
    for row in rows:
        kind, wn, wp, _ = GATES[row["gate"]]
        lines.append(f"{row['gate']},{row['edge']},{kind},{wn:.3f},{wp:.3f},{row['g']:.4f},"
                     f"{row['p']:.4f},{tau * 1e12:.3f},{row['cin_ff_um']:.4f},{row['r2']:.5f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path):
    """Read a table back as {(gate, edge): row}; raises on a garbled file."""
    text = Path(path).read_text()
    body = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    if not body or body[0].strip() != HEADER:
        raise CharError(f"{path}: header line is not {HEADER}")
    columns = HEADER.split(",")
    table = {}
    for line in body[1:]:
        cells = line.split(",")
        if len(cells) != len(columns):
            raise CharError(f"{path}: bad row {line!r}")
        row = dict(zip(columns, cells))
        for key in ("wn_um", "wp_um", "g", "p", "tau_ps", "cin_ff_um", "r2"):
            try:
                row[key] = float(row[key])
            except ValueError as exc:
                raise CharError(f"{path}: {key} is not a number in {line!r}") from exc
            if not math.isfinite(row[key]):
                raise CharError(f"{path}: {key} is not finite in {line!r}")
        if row["g"] <= 0 or row["p"] <= 0 or row["tau_ps"] <= 0 or row["cin_ff_um"] <= 0:
            raise CharError(f"{path}: non-positive figure in {line!r}")
        table[(row["gate"], row["edge"])] = row
    if ("inv", "avg") not in table:
        raise CharError(f"{path}: no plain inverter row")
    return table


# ==== Main =====================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--csv", help="table to write (default tables/le_CORNER.csv)")
    parser.add_argument("--gates", nargs="*", default=list(GATES), choices=list(GATES))
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)

    if "inv" not in args.gates:
        parser.error("the plain inverter must be measured, since it defines tau")
    base = ROOT / "build" / "lechar" / args.corner
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = {gate: pool.submit(simulate, gate, args.corner, base / gate) for gate in args.gates}
        measured = {gate: future.result() for gate, future in futures.items()}

    tau, rows = fit_table(measured)
    out = Path(args.csv) if args.csv else ROOT / "tables" / f"le_{args.corner}.csv"
    write_table(out, args.corner, tau, rows)
    print(f"tau = {tau * 1e12:.2f} ps at {args.corner}")
    print(f"{'gate':10} {'edge':5} {'g':>7} {'p':>7} {'cin fF/um':>10}")
    for row in rows:
        print(f"{row['gate']:10} {row['edge']:5} {row['g']:7.3f} {row['p']:7.3f} {row['cin_ff_um']:10.3f}")
    print(f"written {out}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except CharError as exc:
        print(f"lechar: {exc}", file=sys.stderr)
        sys.exit(1)
