# ------------------------------------------------------------------------------
# test_model.py        equations, netlist reading and decks of the model
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "scripts"))
import bench  # noqa: E402
import characterise as ch  # noqa: E402
import decode  # noqa: E402
import equations as eq  # noqa: E402
import lechar  # noqa: E402
import netlist as nl  # noqa: E402
from equations import ModelError  # noqa: E402

PS = 1e-12
FF = 1e-15


# ==== Gate delay ===============================================================
def test_stage_delay_is_tau_times_gh_plus_p():
    assert eq.stage_delay(10 * PS, 2.0, 3.0, 1.0) == pytest.approx(70 * PS)
    assert eq.stage_delay(15 * PS, 0.8, 4.0, 0.5) == pytest.approx(55.5 * PS)


def test_electrical_effort_is_load_over_input():
    assert eq.electrical_effort(80 * FF, 20 * FF) == pytest.approx(4.0)


def test_input_capacitance_scales_with_width():
    assert eq.input_capacitance(10.0, 1.3) == pytest.approx(13.0)


def test_path_delay_sums_stages():
    assert eq.path_delay([50 * PS, 60 * PS, 7 * PS]) == pytest.approx(117 * PS)


@pytest.mark.parametrize("args", [(-1e-11, 1, 1, 1), (1e-11, 0, 1, 1), (1e-11, 1, math.nan, 1)])
def test_stage_delay_rejects_bad_inputs(args):
    with pytest.raises(ModelError):
        eq.stage_delay(*args)


# ==== Wires ====================================================================
def test_elmore_of_a_two_segment_ladder():
    r, c = [0.0, 100.0, 100.0], [1 * FF, 2 * FF, 3 * FF]
    assert eq.ladder_elmore(r, c) == pytest.approx(800 * FF)
    assert eq.ladder_elmore(r, c, tap=1) == pytest.approx(500 * FF)


def test_elmore_of_a_fine_ladder_approaches_half_rc():
    n = 2000
    r = [0.0] + [200.0 / n] * n
    c = [0.0] + [100 * FF / n] * n
    assert eq.ladder_elmore(r, c) == pytest.approx(0.5 * 200.0 * 100 * FF, rel=1e-3)


def test_wire_delay_is_ln2_of_elmore():
    assert eq.wire_delay(10 * PS) == pytest.approx(6.931 * PS, rel=1e-3)


def test_ladder_rejects_unequal_lists():
    with pytest.raises(ModelError):
        eq.ladder_elmore([0.0, 1.0], [1 * FF])


# ==== Bitline ==================================================================
def test_split_is_current_times_time_over_capacitance():
    assert eq.bitline_split(100e-6, 1e-9, 50 * FF) == pytest.approx(2.0)
    assert eq.bitline_split(50e-6, 0.2e-9, 100 * FF) == pytest.approx(0.1)


def test_split_sigma_follows_current_sigma():
    assert eq.split_sigma(0.4, 100e-6, 10e-6) == pytest.approx(0.04)


def test_restore_window_from_precharge_on_and_off():
    assert eq.restore_window(5e-9, 1.5e-9, 0.2e-9) == pytest.approx(3.7e-9)
    assert eq.restore_window(1.6e-9, 1.25e-9, 0.18e-9) == pytest.approx(0.53e-9)


# A restore that reaches 1.2 V at 0.4 ns and settles at 1.6 V by 1 ns
CURVE = eq.restore_curve([0.2e-9, 0.4e-9, 1.0e-9, 2.0e-9], [0.4, 1.2, 1.6, 1.6], 1.62)


def test_restored_level_is_linear_between_windows():
    assert eq.restored_level(0.3e-9, CURVE) == pytest.approx(0.8)
    assert eq.restored_level(0.55e-9, CURVE) == pytest.approx(1.3)
    assert eq.restored_level(0.4e-9, CURVE) == pytest.approx(1.2)


def test_restored_level_outside_the_windows():
    # a window shorter than the first is not credited, a longer one is settled
    assert eq.restored_level(0.1e-9, CURVE) == 0.0
    assert eq.restored_level(-0.2e-9, CURVE) == 0.0
    assert eq.restored_level(4e-9, CURVE) == pytest.approx(1.6)
    with pytest.raises(ModelError):
        eq.restored_level(math.nan, CURVE)


def test_residual_is_the_shortfall_from_the_settled_level():
    assert eq.residual(1.2, CURVE) == pytest.approx(0.4)
    assert eq.residual(eq.restored_level(0.3e-9, CURVE), CURVE) == pytest.approx(0.8)
    assert eq.residual(1.65, CURVE) == 0.0


@pytest.mark.parametrize("windows, levels", [
    ([0.2e-9], [0.4]),
    ([0.2e-9, 0.4e-9], [0.4]),
    ([0.4e-9, 0.2e-9, 1e-9], [0.4, 1.2, 1.2]),
    ([0.0, 0.4e-9, 1e-9], [0.0, 1.2, 1.2]),
    ([0.2e-9, 0.4e-9, 1e-9], [0.4, math.nan, 1.2]),
    ([0.2e-9, 0.4e-9, 1e-9], [0.4, 1.2, 1.9]),
    ([0.2e-9, 0.4e-9, 1e-9], [-0.1, 1.2, 1.2]),
    ([0.2e-9, 0.4e-9, 1e-9], [0.4, 1.2, 1.5]),
])
def test_garbled_or_unsettled_restore_curve_raises(windows, levels):
    with pytest.raises(ModelError):
        eq.restore_curve(windows, levels, 1.62)


def test_margin_takes_the_worse_offset_sign():
    assert eq.sense_margin(0.2, 0.01, -0.005) == pytest.approx(0.185)
    assert eq.sense_margin(0.2, 0.01, 0.005) == pytest.approx(0.185)


# ==== Read failure =============================================================
def test_failure_at_zero_and_three_sigma():
    assert eq.log10_fail(0.0, 0.01) == pytest.approx(math.log10(0.5))
    assert eq.log10_fail(0.03, 0.01) == pytest.approx(math.log10(1.3498980316e-3), rel=1e-6)


def test_negative_margin_fails_almost_surely():
    assert eq.log10_fail(-0.03, 0.01) == pytest.approx(math.log10(1 - 1.3498980316e-3), rel=1e-6)


def test_deep_tail_does_not_underflow():
    value = eq.log10_fail(0.5, 0.01)
    tail = (-50.0 ** 2 / 2 - math.log(50.0 * math.sqrt(2 * math.pi))) / math.log(10)
    assert math.isfinite(value)
    assert value == pytest.approx(tail, rel=1e-3)


def test_cliff_below_minimum_high_time():
    assert eq.log10_fail_at(1.0e-9, 1.2e-9, 0.5, 0.01) == 0.0
    assert eq.log10_fail_at(1.5e-9, 1.2e-9, 0.03, 0.01) == pytest.approx(-2.8697, abs=1e-3)


def test_cliff_where_the_restored_input_never_decides():
    # a wide margin does not help once the higher input cannot be decided
    assert eq.log10_fail_at(1.5e-9, math.inf, 0.6, 0.01) == 0.0
    assert not eq.sense_fires(5e-9, math.inf)


# Decision 0.6 ns at 0.8 V, 0.3 ns at 1.2 V, 0.2 ns at 1.6 V, none at 0.4 V
DECISION = eq.decision_curve([0.4, 0.8, 1.2, 1.6], [math.inf, 0.6e-9, 0.3e-9, 0.2e-9])


def test_decision_time_is_linear_between_levels():
    assert eq.decision_time(1.0, DECISION) == pytest.approx(0.45e-9)
    assert eq.decision_time(1.4, DECISION) == pytest.approx(0.25e-9)
    assert eq.decision_time(0.8, DECISION) == pytest.approx(0.6e-9)


def test_decision_time_outside_the_deciding_levels():
    assert eq.decision_time(0.7, DECISION) == math.inf
    assert eq.decision_time(0.3, DECISION) == math.inf
    assert eq.decision_time(1.65, DECISION) == pytest.approx(0.2e-9)
    with pytest.raises(ModelError):
        eq.decision_time(math.nan, DECISION)


def test_minimum_high_time_follows_the_restored_input():
    # t_chain - t_en,fall + t_decide(V_hi): 1.49 - 0.27 + 0.45 and + 0.2
    assert eq.minimum_high_time(1.49e-9, 0.27e-9, eq.decision_time(1.0, DECISION)) == pytest.approx(1.67e-9)
    assert eq.minimum_high_time(1.49e-9, 0.27e-9, eq.decision_time(1.6, DECISION)) == pytest.approx(1.42e-9)
    assert eq.minimum_high_time(1.49e-9, 0.27e-9, eq.decision_time(0.5, DECISION)) == math.inf


@pytest.mark.parametrize("levels, times", [
    ([0.8], [0.6e-9]),
    ([0.8, 1.2], [0.6e-9]),
    ([1.2, 0.8, 1.6], [0.6e-9, 0.3e-9, 0.2e-9]),
    ([0.0, 0.8, 1.6], [math.inf, 0.6e-9, 0.2e-9]),
    ([0.4, 0.8, 1.6], [math.inf, 0.6e-9, math.inf]),
    ([0.4, 0.8, 1.6], [math.inf, -0.6e-9, 0.2e-9]),
    ([0.4, 0.8, 1.6], [math.inf, math.nan, 0.2e-9]),
])
def test_garbled_decision_curve_raises(levels, times):
    with pytest.raises(ModelError):
        eq.decision_curve(levels, times)


def test_gate_settles_within_the_low_phase():
    assert eq.gate_settles(0.40e-9, 0.385e-9)
    assert not eq.gate_settles(0.37e-9, 0.385e-9)
    with pytest.raises(ModelError):
        eq.gate_settles(2.0e-9, -1.0)


def test_address_settles_before_en_pulls_the_nand3_through():
    # t_low + t_CLK-EN,rise + d_pnand against t_CLK-A,fall: 1.88 + 0.113 + 0.075
    # clears 2.067 and 1.87 does not
    assert eq.address_settles(1.88e-9, 2.067e-9, 0.113e-9, 0.075e-9)
    assert not eq.address_settles(1.87e-9, 2.067e-9, 0.113e-9, 0.075e-9)
    # a faster NAND3 leaves less room, and without it the low phase must be
    # 0.075 ns longer
    assert not eq.address_settles(1.88e-9, 2.067e-9, 0.113e-9, 0.05e-9)
    assert not eq.address_settles(1.9e-9, 2.067e-9, 0.113e-9, 1e-15)
    assert eq.address_settles(1.955e-9, 2.067e-9, 0.113e-9, 1e-15)


@pytest.mark.parametrize("args", [(1.9e-9, -2.0e-9, 0.1e-9, 0.07e-9), (1.9e-9, 2.0e-9, math.nan, 0.07e-9),
                                  (0.0, 2.0e-9, 0.1e-9, 0.07e-9), (1.9e-9, 2.0e-9, 0.1e-9, 0.0)])
def test_address_rule_rejects_bad_inputs(args):
    with pytest.raises(ModelError):
        eq.address_settles(*args)


def test_minimum_cycle_brackets_a_known_threshold():
    calls = []

    def passes(cycle):
        calls.append(cycle)
        return cycle >= 3.7e-9

    found = eq.minimum_cycle(passes, 2e-9, 10e-9, steps=12)
    assert 3.7e-9 <= found < 3.7e-9 + 8e-9 / 2 ** 12
    assert len(calls) == 14
    assert eq.minimum_cycle(lambda cycle: False, 2e-9, 10e-9) is None
    assert eq.minimum_cycle(lambda cycle: True, 2e-9, 10e-9) == 2e-9
    with pytest.raises(ModelError):
        eq.minimum_cycle(passes, 10e-9, 2e-9)


def test_minimum_high_time_from_chain_en_and_decision():
    assert eq.minimum_high_time(1.7e-9, 0.2e-9, 0.4e-9) == pytest.approx(1.9e-9)
    with pytest.raises(ModelError):
        eq.minimum_high_time(0.2e-9, 1.7e-9, 0.4e-9)


def test_sigmas_add_in_quadrature():
    assert eq.combined_sigma(3.0, 4.0) == pytest.approx(5.0)
    with pytest.raises(ModelError):
        eq.combined_sigma(0.0, 0.0)


def test_sample_sigma_uses_n_minus_one():
    assert eq.sample_sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(1.2909944)
    with pytest.raises(ModelError):
        eq.sample_sigma([1.0])


@pytest.mark.parametrize("values, index", [([1.0, 3.0, 2.0], 1), ([3.0, 1.0, 2.0], 0), ([2.0, 1.0, 3.0], 2)])
def test_worst_picks_the_largest_in_any_order(values, index):
    assert eq.worst(values) == (3.0, index)


# ==== Minimum cycle ============================================================
DECODE_TIMES = {"t_clk_pre_on": 1.25e-9, "t_clk_pre_off": 0.18e-9, "t_clk_chain": 1.49e-9,
                "t_clk_en_fall": 0.27e-9, "t_ce_g": 0.385e-9, "t_clk_a_fall": 2.067e-9,
                "t_clk_en_rise": 0.113e-9}


def test_minimum_cycle_by_each_rule_and_the_one_that_sets_it():
    _, rules = bench.cycle_rules(DECODE_TIMES, CURVE, DECISION, 1.5, 0.075e-9)
    t_cycle_min, minima, setting = bench.minimum_cycles(rules)
    # CE: 2 x 0.385; address: 2 x (2.067 - 0.113 - 0.075); split: a window of
    # 0.2 ns, the first with a level; sense: t_low = 1.52 - (t_low - 1.47) / 6
    # where the restored level and its decision time meet
    assert minima["ce"] == pytest.approx(0.77e-9, abs=1e-12)
    assert minima["address"] == pytest.approx(3.758e-9, abs=1e-12)
    assert minima["split"] == pytest.approx(2.54e-9, abs=1e-12)
    assert minima["sense"] == pytest.approx(2 * 1.765e-9 / (7 / 6), abs=1e-12)
    assert setting == "address" and t_cycle_min == pytest.approx(3.758e-9, abs=1e-12)


def test_minimum_cycle_set_by_the_sense_rule_when_the_address_is_early():
    times = dict(DECODE_TIMES, t_clk_a_fall=1.5e-9)
    _, rules = bench.cycle_rules(times, CURVE, DECISION, 1.5, 0.075e-9)
    t_cycle_min, minima, setting = bench.minimum_cycles(rules)
    assert minima["address"] == pytest.approx(2.624e-9, abs=1e-12)
    assert setting == "sense" and t_cycle_min == pytest.approx(minima["sense"], abs=1e-12)


def test_read_at_a_cycle_gives_level_residue_and_high_time():
    read_at, _ = bench.cycle_rules(DECODE_TIMES, CURVE, DECISION, 1.5, 0.075e-9)
    half, v_high, residue, needed = read_at(3.2e-9)
    # window 1.6 - 1.25 + 0.18 = 0.53 ns
    assert half == pytest.approx(1.6e-9)
    assert v_high == pytest.approx(1.2 + 0.13 / 0.6 * 0.4)
    assert residue == pytest.approx(1.6 - v_high)
    assert needed == pytest.approx(1.22e-9 + eq.decision_time(v_high, DECISION))


def test_minimum_cycle_at_the_bottom_of_the_search_names_no_rule():
    times = dict(DECODE_TIMES, t_clk_a_fall=0.9e-9, t_clk_pre_on=0.5e-9, t_clk_chain=0.8e-9)
    _, rules = bench.cycle_rules(times, CURVE, DECISION, 1.5, 0.075e-9)
    t_cycle_min, minima, setting = bench.minimum_cycles(rules)
    assert t_cycle_min == pytest.approx(2e-9) and setting is None
    assert max(minima.values()) < 2e-9


def test_no_cycle_that_reads_raises():
    times = dict(DECODE_TIMES, t_clk_a_fall=12e-9)
    _, rules = bench.cycle_rules(times, CURVE, DECISION, 1.5, 0.075e-9)
    with pytest.raises(ModelError):
        bench.minimum_cycles(rules)


# ==== Netlist reading ==========================================================
def test_values_with_suffixes_and_wire_scale():
    assert nl.value("{3.20f+3.84f*wire_scale}") == pytest.approx(7.04 * FF)
    assert nl.value("2.48304e-15") == pytest.approx(2.48304 * FF)
    assert nl.value("8.7f") == pytest.approx(8.7 * FF)
    assert nl.value("1k") == pytest.approx(1000.0)
    assert nl.value("13.46") == pytest.approx(13.46)


@pytest.mark.parametrize("text", ["abc", "{__import__('os')}", "1.2.3"])
def test_garbled_values_raise(text):
    with pytest.raises(ModelError):
        nl.value(text)


def test_ladder_case_is_read_in_order():
    lines = nl.subckt(nl.read(CASES / "model_ladder.spice"), "line")
    nodes, ohms = nl.resistor_chain(lines, "IN")
    assert [n.lower() for n in nodes] == ["in", "mid", "tap", "out"]
    assert ohms == pytest.approx([10.0, 20.0, 30.0])
    assert nl.net_capacitance(lines, "TAP") == pytest.approx(3.5 * FF)
    assert nl.gate_area_width(lines, "TAP") == pytest.approx(2 * 0.45 / 0.15 + 1.0)


def test_stage_widths_from_the_project_netlist():
    lines = nl.subckt(nl.read(ROOT / "cells" / "clkgen.spice"), "clkgen")
    wn, wp = nl.stage_widths(lines, "cinv")
    assert wn > 0 and wp > wn


def test_netlist_without_the_stage_device_raises():
    lines = nl.subckt(nl.read(CASES / "model_clkgen_no_cinv.spice"), "clkgen")
    with pytest.raises(ModelError, match="Xcinv_na"):
        nl.stage_widths(lines, "cinv")


def test_missing_subcircuit_raises():
    with pytest.raises(ModelError):
        nl.subckt(nl.read(CASES / "model_ladder.spice"), "clkgen")


# ==== Decks and logs ===========================================================
def test_measure_missing_from_a_log_raises():
    text = (CASES / "model_missing_measure.log").read_text()
    assert ch.parse(text, ["t_clk_wl_ns"])["t_clk_wl_ns"] == pytest.approx(0.358133)
    with pytest.raises(ModelError, match="t_clk_sae_ns"):
        ch.parse(text, ["t_clk_wl_ns", "t_clk_sae_ns"])


def test_ngspice_error_in_a_log_raises():
    with pytest.raises(ModelError, match="ngspice reported"):
        ch.parse((CASES / "model_failed_measure.log").read_text(), ["t_clk_wl_ns"])


def test_decode_deck_includes_run_files_and_absolute_paths():
    setup = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    text = ch.decode_deck(setup).splitlines()
    assert text[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line.split()[1] for line in text[3:] if line.lower().startswith(".include")]
    assert includes and all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert text.index('echo "t_clk_sae_ns = $&t_clk_sae_ns"') < text.index(".endc")
    assert text[-1] == ".end"


def test_decode_deck_without_control_block_raises(tmp_path):
    source = tmp_path / "bench.sp"
    source.write_text("title\n.include wlload.spice\n.end\n")
    with pytest.raises(ModelError):
        ch.decode_deck({"header": "h", "netlist": "n"}, source)


def test_offset_deck_has_one_amplifier_a_sample():
    text = ch.offset_deck({"header": "h", "netlist": "n"}, count=5)
    assert text.count(" senseamp\n") == 5
    assert ".param MC_MM_SWITCH=1" in text


# ==== Timing measures on known waveforms =======================================
EDGE_NS = 0.05


def pwl(start, events):
    """PWL text from a level and (time in ns, level) steps, 50% at each time."""
    points, level = [(0.0, start)], start
    for time, new in sorted(events):
        points += [(time - EDGE_NS / 2, level), (time + EDGE_NS / 2, new)]
        level = new
    return "PWL(" + " ".join(f"{t:.4f}n {v:g}" for t, v in points) + ")"


def timing_deck(en_rise, address_falls, ce_to_g=0.40):
    """Six accesses at 10 ns with known delays. address_falls maps an output
    to its delay after each falling CLK at which it falls; it rises 2.5 ns
    after the others, which the measure must ignore."""
    rises = [5.0 + 10 * k for k in range(7)]
    falls = [10.0 * (k + 1) for k in range(7)]
    sae, chain = [1.30, 1.35, 1.40, 1.32, 1.31, 1.30], [1.00, 1.05, 1.02, 1.08, 1.01, 1.00]
    en_fall = [0.30, 0.28, 0.25, 0.30, 0.29, 0.31]
    pre_on, pre_off = [0.90, 0.95, 0.92, 0.91, 0.90, 0.90], [0.14, 0.13, 0.15, 0.12, 0.14, 0.14]
    lines = ["timing measures on known waveforms", ".param vdd=1.8"]
    lines.append(f"VCLK clk 0 {pwl(0, [(t, 1.8) for t in rises] + [(t, 0) for t in falls])}")
    lines.append(f"VEN en 0 {pwl(0, [(rises[k] + en_rise[k], 1.8) for k in range(6)] + [(falls[k] + en_fall[k], 0) for k in range(6)])}")
    lines.append(f"VSAE sae 0 {pwl(0, [(rises[k] + sae[k], 1.8) for k in range(6)] + [(falls[k] + 0.5, 0) for k in range(6)])}")
    lines.append(f"VCHAIN chain_src 0 {pwl(0, [(rises[k] + chain[k], 1.8) for k in range(6)] + [(falls[k] + 0.6, 0) for k in range(6)])}")
    lines.append(f"VPREB preb 0 {pwl(0, [(rises[k] + pre_off[k], 1.8) for k in range(6)] + [(falls[k] + pre_on[k], 0) for k in range(6)])}")
    lines.append(f"VCE ce 0 {pwl(1.8, [(60.3, 0)])}")
    lines.append(f"VG g_src 0 {pwl(1.8, [(60.3 + ce_to_g, 0)])}")
    for index, output in enumerate(("a1t", "a1c", "a3t", "a3c", "a5t", "a5c")):
        high = index % 2 == 1
        events = []
        for k in range(6):
            if high:
                events.append((falls[k] + address_falls[output][k], 0))
            else:
                events.append((falls[k] + 2.5, 1.8))
            high = not high
        lines.append(f"V{output} {output} 0 {pwl(1.8 if index % 2 else 0, events)}")
    lines += [".subckt st in", "Echain chain 0 in 0 1", ".ends", "Xst chain_src st",
              ".subckt ck in", "Eg g 0 in 0 1", ".ends", "Xck g_src ck",
              ".csparam vhalf=0.9", ".csparam period=10e-9", ".control", "tran 10p 72n",
              ch.TIMING_MEASURES.strip(), ".endc", ".end"]
    return "\n".join(lines) + "\n"


TIMING_NAMES = ["t_clk_sae_ns", "t_clk_chain_ns", "t_clk_en_fall_ns", "t_clk_pre_on_ns",
                "t_clk_pre_off_ns", "t_ce_g_ns", "t_clk_en_rise_ns", "t_clk_a_fall_ns"]


def address_schedule(latest_output, latest_access, latest=2.1):
    """Falls of 1.4 to 2.0 ns, one of them latest at its access; the rest are
    unused, because each output falls on every other access."""
    schedule = {output: [1.4 + 0.1 * k for k in range(6)] for output in ("a1t", "a1c", "a3t", "a3c", "a5t", "a5c")}
    schedule[latest_output][latest_access] = latest
    return schedule


@pytest.mark.parametrize("en_rise, latest_output, latest_access, en_expected", [
    ([0.12, 0.10, 0.11, 0.13, 0.12, 0.12], "a1t", 3, 0.10),
    ([0.12, 0.13, 0.11, 0.13, 0.09, 0.12], "a5c", 0, 0.09),
])
def test_timing_measures_on_known_waveforms(tmp_path, en_rise, latest_output, latest_access, en_expected):
    deck = timing_deck(en_rise, address_schedule(latest_output, latest_access))
    values = ch.run(tmp_path, deck, TIMING_NAMES)
    assert values["t_clk_sae_ns"] == pytest.approx(1.40, abs=2e-3)
    assert values["t_clk_chain_ns"] == pytest.approx(1.08, abs=2e-3)
    assert values["t_clk_en_fall_ns"] == pytest.approx(0.25, abs=2e-3)
    assert values["t_clk_pre_on_ns"] == pytest.approx(0.95, abs=2e-3)
    assert values["t_clk_pre_off_ns"] == pytest.approx(0.12, abs=2e-3)
    # from the CE pin, not from the falling CLK 0.3 ns earlier
    assert values["t_ce_g_ns"] == pytest.approx(0.40, abs=2e-3)
    assert values["t_clk_en_rise_ns"] == pytest.approx(en_expected, abs=2e-3)
    # the latest fall, not the 2.5 ns rises
    assert values["t_clk_a_fall_ns"] == pytest.approx(2.1, abs=2e-3)


def test_timing_measures_without_the_ce_pin_fail(tmp_path):
    deck = timing_deck([0.12] * 6, address_schedule("a1t", 1)).replace("VCE ce 0", "VCE ce_unused 0")
    with pytest.raises(ModelError):
        ch.run(tmp_path, deck, TIMING_NAMES)


def test_address_that_does_not_fall_in_the_low_phase_is_no_delay(tmp_path, monkeypatch):
    schedule = {output: [6.0] * 6 for output in ("a1t", "a1c", "a3t", "a3c", "a5t", "a5c")}
    values = ch.run(tmp_path, timing_deck([0.12] * 6, schedule), TIMING_NAMES)
    assert values["t_clk_a_fall_ns"] == 0.0
    text = "".join(f"{name} = {values[name]}\n" for name in TIMING_NAMES) + "t_clk_wl_ns = 0.5\n"
    monkeypatch.setattr(ch, "run", fake_run(text))
    with pytest.raises(ModelError, match="t_clk_a_fall_ns"):
        ch.decode({"header": "h", "netlist": "n"}, tmp_path)


# ==== Decode path ==============================================================
def committed_table():
    """The committed tt table, with its chain row standing in for the pin-driven one."""
    table = lechar.read_table(ROOT / "tables" / "le_tt.csv")
    table[("nand2_lo", "pin_fall")] = table[("nand2_lo", "fall")]
    return table, table[("inv", "avg")]["tau_ps"] * PS


def schematic_sources():
    text = "".join((ROOT / "cells" / f"{c}.spice").read_text() for c in ("clkgen", "predec2to4", "rowdrv8"))
    return decode.Sources(ROOT, text)


def test_wiring_of_a_drawn_cell_is_read_by_net_name():
    sources = decode.Sources(ROOT, (CASES / "model_drawn_wiring.spice").read_text())
    assert sources.wiring("rowdrv8", "x0_y") == pytest.approx(2.5 * FF)
    assert sources.wiring("rowdrv8", "PA0") == pytest.approx(0.5 * FF)


def test_drawn_cell_without_the_named_net_raises():
    sources = decode.Sources(ROOT, (CASES / "model_drawn_wiring.spice").read_text())
    with pytest.raises(ModelError, match="none on x1_y"):
        sources.worst_wiring("rowdrv8", "x{}_y", 2)


def test_schematic_cell_has_no_wiring():
    assert schematic_sources().wiring("rowdrv8", "x0_y") == 0.0


def test_decode_path_on_the_schematic_with_the_committed_table():
    table, tau = committed_table()
    result = decode.decode_delay(schematic_sources(), table, tau)
    assert set(result["parts"]) >= {s[0] for s in decode.STAGES}
    assert result["delay"] == pytest.approx(sum(result["parts"].values()))
    assert 250 * PS < result["delay"] < 400 * PS


def test_decode_path_scales_with_tau():
    table, tau = committed_table()
    sources = schematic_sources()
    one = decode.decode_delay(sources, table, tau)
    two = decode.decode_delay(sources, table, 2 * tau)
    wires = sum(v for k, v in one["parts"].items() if k.endswith("wire"))
    assert two["delay"] - wires == pytest.approx(2 * (one["delay"] - wires))


def test_decode_path_without_a_characterised_gate_raises():
    table, _ = committed_table()
    del table[("nand3_lo", "fall")]
    with pytest.raises(ModelError, match="nand3_lo"):
        decode.decode_delay(schematic_sources(), table, 15 * PS)


def test_pin_deck_drives_the_gate_straight_from_the_edge():
    text = ch.pin_deck("nand2_lo", {"header": "h", "netlist": "n"}, 80.0)
    assert "shaper" not in text
    assert "Vh3in in h3_a 0" in text
    assert "1.0800n" in text


def test_bench_edge_is_read_from_the_decode_bench(tmp_path):
    assert ch.bench_edge_ps() > 0
    source = tmp_path / "bench.sp"
    source.write_text("title\n.param tclk_ns=10\n.end\n")
    with pytest.raises(ModelError):
        ch.bench_edge_ps(source)


# ==== Decode part on one access of row 63 ===============================
@pytest.mark.parametrize("row, lines", [(0, ["pa0", "pb0", "pc0"]), (63, ["pa3", "pb3", "pc3"]),
                                        (5, ["pa1", "pb1", "pc0"]), (42, ["pa2", "pb2", "pc2"])])
def test_row_lines_follow_the_row_decoder(row, lines):
    assert decode.row_lines(schematic_sources(), row) == lines


def test_row_lines_of_a_missing_row_raise():
    with pytest.raises(ModelError, match="WL64"):
        decode.row_lines(schematic_sources(), 64)


def test_decode_path_over_named_lines_is_their_worst():
    table, tau = committed_table()
    sources = schematic_sources()
    every = decode.decode_delay(sources, table, tau)
    far = decode.decode_delay(sources, table, tau, ["pa3", "pb3", "pc3"])
    near = decode.decode_delay(sources, table, tau, ["pa0", "pb0", "pc0"])
    assert far["line"] in ("pa3", "pb3", "pc3") and near["line"] in ("pa0", "pb0", "pc0")
    assert near["delay"] < far["delay"] <= every["delay"]
    alone = decode.decode_delay(sources, table, tau, [far["line"]])
    assert alone["delay"] == pytest.approx(far["delay"])


def test_decode_path_over_no_known_line_raises():
    table, tau = committed_table()
    with pytest.raises(ModelError, match="no predecode line"):
        decode.decode_delay(schematic_sources(), table, tau, ["pz9"])


def test_row63_deck_includes_run_files_and_the_core():
    setup = {"header": "/run/header.spice", "netlist": "/run/cells.spice"}
    title, body = ch.bench_lines(ch.FAR_ROW_DECK)
    text = ch.deck(title, setup, "\n".join(body)).splitlines()
    assert text[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]
    includes = [line.split()[1] for line in text[3:] if line.lower().startswith(".include")]
    assert any(path.endswith("decode_core.spice") for path in includes)
    assert all(Path(path).is_absolute() and Path(path).is_file() for path in includes)
    assert 'echo "t_clk_wl_ns = $&t_clk_wl_ns"' in [line.strip() for line in text]
    assert text[-1] == ".end"


def test_missing_bench_deck_raises(tmp_path):
    with pytest.raises(ModelError, match="missing"):
        ch.bench_lines(tmp_path / "none.sp")


# ==== Sense amplifier input floor ==============================================
def fake_run(text):
    return lambda folder, deck, names: ch.parse(text, names)


FRACTIONS = (0.5, 0.75, 1.0)
DECISIONS = "decide_ps_0 = 0\ndecide_ps_1 = 409.1\ndecide_ps_2 = 225\n"


def test_input_floor_reads_its_figure_and_decision_times(monkeypatch):
    text = "t_ref_ps = 416.6\nreached = 0.8\ninput_floor_v = 0.9686\n" + DECISIONS
    monkeypatch.setattr(ch, "run", fake_run(text))
    found = ch.input_floor({"vdd": 1.8, "header": "h", "netlist": "n"}, Path("x"), FRACTIONS)
    assert found["floor"] == pytest.approx(0.9686)
    levels, times = found["decision"]
    assert levels == pytest.approx((0.9, 1.35, 1.8))
    assert times[0] == math.inf and times[1:] == pytest.approx((409.1e-12, 225e-12))


@pytest.mark.parametrize("text", [
    "t_ref_ps = 416.6\ninput floor search found no level that decides\n" + DECISIONS,
    "t_ref_ps = 416.6\ninput_floor_v = 1.9\n" + DECISIONS,
    "Error: measure  t_done  when(WHEN) : out of interval\nt_ref_ps = 0\ninput_floor_v = 0.9\n" + DECISIONS,
    "t_ref_ps = 416.6\ninput_floor_v = 0.9686\n" + DECISIONS.replace("decide_ps_2 = 225", "decide_ps_2 = 0"),
    "t_ref_ps = 416.6\ninput_floor_v = 0.9686\n" + DECISIONS.replace("decide_ps_1 = 409.1", "decide_ps_1 = -409.1"),
    "t_ref_ps = 416.6\ninput_floor_v = 0.9686\n" + DECISIONS.replace("decide_ps_1 = 409.1\n", ""),
])
def test_input_floor_without_a_decision_fails(monkeypatch, text):
    monkeypatch.setattr(ch, "run", fake_run(text))
    with pytest.raises(ModelError):
        ch.input_floor({"vdd": 1.8, "header": "h", "netlist": "n"}, Path("x"), FRACTIONS)


def test_decision_runs_on_known_outputs(tmp_path):
    # outn falls at 4 V/ns per volt of DL above 0.8 V from SAE at 0.44 ns, so
    # the outputs are 0.9 V apart after 225 ps / (DL - 0.8 V), and not within
    # the run at 0.9 V
    lines = ["decision runs on known outputs", ".param vdd=1.8", ".param vhigh={vdd}",
             "VSAE sae 0 PWL(0 0 0.4n 0 0.48n 1.8)", ".subckt amp", "Boutp outp 0 V={vdd}",
             "Boutn outn 0 V={vdd} - max(time - 0.44e-9, 0) * 4e9 * max({vhigh} - 0.8, 0)", ".ends",
             "Xt amp", ".csparam vhalf={vdd/2}", ".csparam vfull={vdd}", ".control",
             ch.decision_runs(FRACTIONS), ".endc", ".end"]
    names = [f"decide_ps_{index}" for index in range(3)]
    values = ch.run(tmp_path, "\n".join(lines) + "\n", names)
    assert values["decide_ps_0"] == 0
    assert values["decide_ps_1"] == pytest.approx(225 / 0.55, abs=2.0)
    assert values["decide_ps_2"] == pytest.approx(225, abs=2.0)


def test_input_floor_deck_searches_with_dlb_at_ground():
    text = ch.floor_deck({"header": "/h.spice", "netlist": "/n.spice"})
    assert "alterparam vlow = 0" in text and f"while step < {ch.FLOOR_STEPS}" in text
    assert text.index("alterparam vhigh = $&vnear") < text.index("alterparam vlow = 0")
    # the decision runs keep DLB at 0 V
    assert text.index("alterparam vlow = 0") < text.index("let level = 0.4 * vfull")
    assert text.count("echo \"decide_ps_") == len(ch.DECIDE_FRACTIONS)


# ==== Restore from 0 V =========================================================
def synthetic_restore_deck(windows_ns):
    """The restore runs on a DL whose level is 0.2 V + 0.1 V/ns of window + half
    the other line's level, behind the deck's own PREB source."""
    lines = ["restore runs on a known level", ".param vdd=1.8", ".param window=1e-9", ".param other={vdd}",
             ch.RESTORE_PREB.format(edge_ps="80").strip(),
             ".subckt col preb", "Vdl dl 0 {0.2 + window*1e8 + 0.5*other}", ".ends", "Xcol preb col",
             ".csparam vhalf={vdd/2}", ".csparam vfull={vdd}", f".csparam settle={ch.RESTORE_SETTLE:g}",
             ".control", ch.restore_runs(windows_ns), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def test_restore_runs_read_the_second_run_on_a_known_level(tmp_path):
    windows = (0.5, 1.0, 7.0)
    names = [f"restore_{kind}_{index}" for index in range(3) for kind in ("window_ps", "level_v")]
    values = ch.run(tmp_path, synthetic_restore_deck(windows), names)
    for index, window in enumerate(windows):
        assert values[f"restore_window_ps_{index}"] == pytest.approx(1000 * window, abs=1.0)
    # first run 0.2 + 0.1 w + 0.9, second 0.2 + 0.1 w + half the first
    assert values["restore_level_v_0"] == pytest.approx(0.25 + 0.5 * 1.15)
    assert values["restore_level_v_1"] == pytest.approx(0.30 + 0.5 * 1.20)
    # within 1% of VDD after the first run, so no second run
    assert values["restore_level_v_2"] == pytest.approx(1.80)


def test_restore_deck_starts_the_line_at_0_v_behind_the_mux():
    text = ch.restore_deck({"header": "/h.spice", "netlist": "/n.spice"}, windows_ns=(0.2, 0.4), edge_ps=80)
    assert ".ic v(bl0)=0 v(xcol.dl)=0 v(blb0)={other} v(xcol.dlb)={other}" in text
    assert " colslice\n" in text and "bl_rest48" in text and " header\n" in text
    assert text.count(" bitcell\n") == 2 * len(ch.RESTORE_ROWS)
    assert "alterparam window = 4e-10" in text and "alterparam window = 6e-10" not in text


def restore_log(levels, windows_ps=None):
    windows_ps = windows_ps or [100.0 * (index + 1) for index in range(len(levels))]
    return "".join(f"restore_window_ps_{index} = {window}\nrestore_level_v_{index} = {level}\n"
                   for index, (window, level) in enumerate(zip(windows_ps, levels)))


def test_restore_reads_its_curve(monkeypatch):
    monkeypatch.setattr(ch, "run", fake_run(restore_log([0.3, 1.1, 1.6, 1.61])))
    windows, levels = ch.restore({"vdd": 1.62, "header": "h", "netlist": "n"}, Path("x"), (0.1, 0.2, 0.3, 0.4))
    assert windows == pytest.approx((1e-10, 2e-10, 3e-10, 4e-10))
    assert levels == pytest.approx((0.3, 1.1, 1.6, 1.61))


@pytest.mark.parametrize("text", [
    restore_log([0.3, 1.1, 1.6]),
    restore_log([0.3, 1.1, 1.2, 1.6]),
    restore_log([0.3, 1.1, 1.6, 1.61], [100.0, 300.0, 200.0, 400.0]),
    restore_log([0.3, 1.1, 1.6, 1.61]).replace("restore_level_v_2 = 1.6", "restore_level_v_2 = nan"),
    "Error: measure  t_off  when(WHEN) : out of interval\n" + restore_log([0.3, 1.1, 1.6, 1.61]),
])
def test_garbled_restore_fails(monkeypatch, text):
    monkeypatch.setattr(ch, "run", fake_run(text))
    with pytest.raises(ModelError):
        ch.restore({"vdd": 1.62, "header": "h", "netlist": "n"}, Path("x"), (0.1, 0.2, 0.3, 0.4))


# ==== Sense amplifier front ====================================================
SCHEMATIC_FRONT = """.subckt senseamp DL DLB SAE CLAMP Q VDDP VSS
XM0  tail SAE VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15
XM1a x1 DL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45
XM1b x1 DL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45
XM2a x2 DLB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45
XM2b x2 DLB tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45
XM3a outn outp x1 VSS sky130_fd_pr__nfet_01v8 w=0.75 l=0.3
XM7  outn SAE VDDP VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends senseamp
"""

EXTRACTED_FRONT = """.subckt senseamp DL DLB SAE CLAMP Q VDDP VSS
X1 x1 DL tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 m=2 mult=2
X2 tail DLB x2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 m=2 mult=2
X3 VSS SAE tail VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=1
X4 tail tail tail VSS sky130_fd_pr__nfet_01v8 w=1.5 l=0.45 m=2 mult=2
X5 VDDP SAE outp VDDP sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
.ends senseamp
"""


@pytest.mark.parametrize("text, names", [
    (SCHEMATIC_FRONT, ["XM0", "XM1a", "XM1b", "XM2a", "XM2b"]),
    (EXTRACTED_FRONT, ["X3", "X1", "X2"]),
])
def test_front_is_found_by_its_nets(text, names):
    amplifier = nl.subckt(text, "senseamp")
    assert [line.split()[0] for line in ch.front_devices(amplifier)] == names


def test_missing_front_device_fails():
    text = SCHEMATIC_FRONT.replace("XM0  tail SAE VSS VSS", "XM0  tail CLAMP VSS VSS")
    with pytest.raises(ModelError, match="tail"):
        ch.front_devices(nl.subckt(text, "senseamp"))
