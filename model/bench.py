#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# bench.py        access timing and read-failure model, one corner
# ------------------------------------------------------------------------------
import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import characterise as ch  # noqa: E402
import equations as eq  # noqa: E402
from decode import GATES, PIN_GATES, Sources, decode_delay, row_lines  # noqa: E402
from equations import ModelError  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CYCLES_NS     = range(3, 21)
CYCLE_100M_NS = 10
CYCLE_RANGE   = (2e-9, 10e-9)     # search of the minimum cycle, as the timing sweep
RULE_RANGE    = (0.1e-9, 10e-9)   # search of each rule's own minimum
SPLIT_MIN     = 0.150             # split that the timing sweep asks of a read
JOBS          = 4                 # ngspice runs at once


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise ModelError(f"{name} does not name a file: {os.environ[name]}")
    corner = os.environ["SIGNOFF_CORNER"]
    if corner not in ch.lechar.CORNERS:
        raise ModelError(f"unknown corner {corner}")
    return {
        "header": str(Path(os.environ["SIGNOFF_HEADER"]).resolve()),
        "netlist": str(Path(os.environ["SIGNOFF_NETLIST"]).resolve()),
        "corner": corner,
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
    }


def figure(name, number):
    print(f"{name} = {number:.6g}", flush=True)


# ==== Simulations ==============================================================
def simulate(setup, decode_only=False):
    """Every deck of the model, four ngspice runs at a time, longest first, with
    each fanout chain of a gate as a deck of its own. The decode part alone
    takes one access of row 63 in place of the decode deck, and the gates of
    the timed path."""
    folder = setup["folder"]
    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        if decode_only:
            decode = pool.submit(ch.far_row, setup, folder / "row63")
            edge_ps = ch.bench_edge_ps(ch.FAR_ROW_DECK)
        else:
            decode = pool.submit(ch.decode, setup, folder / "decode")
            edge_ps = ch.bench_edge_ps()
        chains = {(name, fanout): pool.submit(ch.gate_chain, name, setup, folder / "le" / name, fanout)
                  for fanout in sorted(ch.lechar.FANOUTS, reverse=True)
                  for name in sorted(GATES, key=lambda g: ("nand3" not in g, g))}
        pins = {name: pool.submit(ch.pin_gate, name, setup, folder / "le" / f"{name}_pin", edge_ps)
                for name in PIN_GATES}
        others = {}
        if not decode_only:
            others = {"offsets": pool.submit(ch.offsets, setup, folder / "offset"),
                      "cells": pool.submit(ch.cell_currents, setup, folder / "cells"),
                      "noise": pool.submit(ch.noise, setup, folder / "noise"),
                      "floor": pool.submit(ch.input_floor, setup, folder / "floor"),
                      "restore": pool.submit(ch.restore, setup, folder / "restore")}
        results = {
            "decode": decode.result(),
            "gates": {name: ch.gate_from_chains(name, setup, {key: value for (gate, _), future in chains.items()
                                                              if gate == name for key, value in future.result().items()})
                      for name in GATES},
            "pins": {name: future.result() for name, future in pins.items()},
            **{name: future.result() for name, future in others.items()},
        }
    return results


# ==== Model ====================================================================
def decode_agreement(setup, results, decode_only=False):
    """The model's decode delay and its error against the transistors of the
    run: the decode deck, or one access of row 63 through its own lines."""
    tau, table = ch.fit(results["gates"], results["pins"])
    simulated = Path(setup["netlist"]).read_text()
    if decode_only:
        sources = Sources(ROOT, simulated, bench="decode_core.spice")
        model = decode_delay(sources, table, tau, row_lines(sources, ch.FAR_ROW))
        t_sim = results["decode"]
    else:
        sources = Sources(ROOT, simulated)
        model = decode_delay(sources, table, tau)
        t_sim = results["decode"]["t_clk_wl"]
    return tau, model, t_sim, 100.0 * abs(model["delay"] - t_sim) / t_sim


def report_path(model, start, setup):
    parts = ", ".join(f"{name} {value * 1e12:.1f}" for name, value in model["parts"].items())
    print(f"decode path through {model['line']} (ps): {parts}", file=sys.stderr)
    print(f"model run took {time.monotonic() - start:.0f} s at {setup['corner']}", file=sys.stderr)


def cycle_rules(decode, restore, decision, split, d_pnand):
    """The read at a cycle of 50% duty, and the rules by which the timing
    sweep passes it, by name."""
    def read_at(cycle):
        """Low time, restored level, residue and the high time that the
        decision on that level needs."""
        half = 0.5 * cycle
        window = eq.restore_window(half, decode["t_clk_pre_on"], decode["t_clk_pre_off"])
        v_high = eq.restored_level(window, restore)
        needed = eq.minimum_high_time(decode["t_clk_chain"], decode["t_clk_en_fall"],
                                      eq.decision_time(v_high, decision))
        return half, v_high, eq.residual(v_high, restore), needed

    def sense_lasts(cycle):
        half, _, _, needed = read_at(cycle)
        return eq.sense_fires(half, needed)

    def split_holds(cycle):
        return split - read_at(cycle)[2] >= SPLIT_MIN

    # Inputs change at the falling edge. An access is lost where CE does not
    # reach G in the low phase, or where the old address still holds its
    # predecoder when EN rises and opens a second row.
    rules = {
        "ce":      lambda cycle: eq.gate_settles(0.5 * cycle, decode["t_ce_g"]),
        "address": lambda cycle: eq.address_settles(0.5 * cycle, decode["t_clk_a_fall"],
                                                    decode["t_clk_en_rise"], d_pnand),
        "sense":   sense_lasts,
        "split":   split_holds,
    }
    return read_at, rules


def minimum_cycles(rules):
    """Shortest cycle by every rule together, in the timing sweep's range,
    each rule's own, and the name of the rule that sets it, None where the
    bottom of the range passes."""
    minima = {name: eq.minimum_cycle(rule, *RULE_RANGE) for name, rule in rules.items()}
    t_cycle_min = eq.minimum_cycle(lambda cycle: all(rule(cycle) for rule in rules.values()), *CYCLE_RANGE)
    if t_cycle_min is None or None in minima.values():
        raise ModelError(f"no cycle up to {CYCLE_RANGE[1] * 1e9:g} ns reads by the sweep's rule")
    setting = max(minima, key=minima.get) if t_cycle_min > CYCLE_RANGE[0] else None
    return t_cycle_min, minima, setting


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--decode"]):
        raise ModelError("usage: bench.py [--decode]")
    decode_only = argv == ["--decode"]
    start = time.monotonic()
    setup = environment()
    results = simulate(setup, decode_only)

    # decode delay and its agreement
    tau, model, t_sim, error_pct = decode_agreement(setup, results, decode_only)
    t_model = model["delay"]
    if decode_only:
        figure("tau_ps", tau * 1e12)
        figure("t_clk_wl_model_ns", t_model * 1e9)
        figure("t_clk_wl_sim_ns", t_sim * 1e9)
        figure("decode_err_pct", error_pct)
        report_path(model, start, setup)
        return 0

    # bitline split at sense enable
    t_clk_sae = results["decode"]["t_clk_sae"]
    t_wl_sae = t_clk_sae - t_model
    if t_wl_sae <= 0:
        raise ModelError(f"SAE ({t_clk_sae * 1e9:.3f} ns) comes before the modelled wordline")
    column = ch.bitline(setup, setup["folder"] / "bitline", t_wl_sae)
    i_read, c_bitline = column["i_read"], column["c_bitline"]
    cells = results["cells"]
    i_sigma = i_read * eq.sample_sigma(cells) / (sum(cells) / len(cells))
    split = eq.bitline_split(i_read, t_wl_sae, c_bitline)
    spread = eq.split_sigma(split, i_read, i_sigma)

    # sense offset and noise
    offsets = results["offsets"]
    offset_mean = sum(offsets) / len(offsets)
    offset_sigma = eq.sample_sigma(offsets)
    noise, t_decide = results["noise"]["noise"], results["noise"]["t_decide"]
    sigma = eq.combined_sigma(spread, offset_sigma, noise)

    # failure against cycle time, 50% duty. In the worst order a read follows
    # a read or a write of the other value on its column, so the line that it
    # must leave high starts the low phase at 0 V, and sense enable must last
    # for the decision on what precharge restored of it.
    decode = results["decode"]
    v_floor, decision = results["floor"]["floor"], results["floor"]["decision"]
    restore = results["restore"]
    d_pnand = model["parts"]["pnand"]

    read_at, rules = cycle_rules(decode, restore, decision, split, d_pnand)
    _, v_high_100m, _, t_high_min = read_at(CYCLE_100M_NS * 1e-9)
    t_decide_100m = eq.decision_time(v_high_100m, decision)

    curve, residuals = {}, {}
    for cycle in CYCLES_NS:
        half, _, residuals[cycle], needed = read_at(cycle * 1e-9)
        margin = eq.sense_margin(split, residuals[cycle], offset_mean)
        curve[cycle] = eq.log10_fail_at(half, needed, margin, sigma)
        if not (rules["ce"](cycle * 1e-9) and rules["address"](cycle * 1e-9)):
            curve[cycle] = 0.0

    # the shortest cycle by the timing sweep's rule, and by each of its parts
    t_cycle_min, minima, setting = minimum_cycles(rules)

    # figures
    figure("tau_ps", tau * 1e12)
    figure("t_clk_wl_model_ns", t_model * 1e9)
    figure("t_clk_wl_sim_ns", t_sim * 1e9)
    figure("decode_err_pct", error_pct)
    figure("t_clk_sae_ns", t_clk_sae * 1e9)
    figure("t_wl_sae_ns", t_wl_sae * 1e9)
    figure("i_read_ua", i_read * 1e6)
    figure("i_read_sigma_ua", i_sigma * 1e6)
    figure("c_bitline_ff", c_bitline * 1e15)
    figure("split_100m_mv", split * 1e3)
    figure("t_clk_chain_ns", decode["t_clk_chain"] * 1e9)
    figure("t_clk_en_fall_ns", decode["t_clk_en_fall"] * 1e9)
    figure("t_clk_pre_on_ns", decode["t_clk_pre_on"] * 1e9)
    figure("t_clk_pre_off_ns", decode["t_clk_pre_off"] * 1e9)
    figure("t_ce_g_ns", decode["t_ce_g"] * 1e9)
    figure("t_clk_en_rise_ns", decode["t_clk_en_rise"] * 1e9)
    figure("t_clk_a_fall_ns", decode["t_clk_a_fall"] * 1e9)
    figure("t_pnand_ns", d_pnand * 1e9)
    figure("tau_restore_ps", column["tau_restore"] * 1e12)
    figure("residual_100m_mv", residuals[CYCLE_100M_NS] * 1e3)
    figure("offset_mean_mv", offset_mean * 1e3)
    figure("offset_sigma_mv", offset_sigma * 1e3)
    figure("offset_samples", len(offsets))
    figure("noise_mv", noise * 1e3)
    figure("t_decide_ns", t_decide * 1e9)
    figure("t_decide_100m_ns", t_decide_100m * 1e9)
    figure("t_high_min_ns", t_high_min * 1e9)
    figure("input_floor_v", v_floor)
    figure("t_cycle_min_ns", t_cycle_min * 1e9)
    for name, value in minima.items():
        figure(f"t_cycle_{name}_ns", value * 1e9)
    figure("log10_pfail_100m", curve[CYCLE_100M_NS])
    for cycle, value in curve.items():
        figure(f"log10_pfail_t{cycle}ns", value)

    if setting is None:
        print(f"minimum cycle at the bottom of the search, {CYCLE_RANGE[0] * 1e9:g} ns", file=sys.stderr)
    else:
        print(f"minimum cycle set by the {setting} rule", file=sys.stderr)
    report_path(model, start, setup)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ModelError as exc:
        print(f"model: {exc}", file=sys.stderr)
        sys.exit(1)
