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


def test_restore_window_and_residual():
    assert eq.restore_window(5e-9, 1.5e-9, 0.2e-9) == pytest.approx(3.7e-9)
    assert eq.residual(1.8, 0.25e-9, 0.25e-9) == pytest.approx(1.8 / math.e)
    assert eq.residual(1.8, -0.1e-9, 0.25e-9) == pytest.approx(1.8)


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
    assert eq.log10_fail_at(1.0e-9, 1.2e-9, 1.6, 0.9, 0.5, 0.01) == 0.0
    assert eq.log10_fail_at(1.5e-9, 1.2e-9, 1.6, 0.9, 0.03, 0.01) == pytest.approx(-2.8697, abs=1e-3)


def test_cliff_below_the_input_floor():
    # a wide margin does not help once the higher input sits under the floor
    assert eq.log10_fail_at(1.5e-9, 1.2e-9, 0.64, 0.9, 0.6, 0.01) == 0.0
    assert eq.log10_fail_at(1.5e-9, 1.2e-9, 0.95, 0.9, 0.03, 0.01) == pytest.approx(-2.8697, abs=1e-3)


def test_gate_settles_within_the_low_phase():
    assert eq.gate_settles(2.25e-9, 2.1e-9)
    assert not eq.gate_settles(2.0e-9, 2.1e-9)
    with pytest.raises(ModelError):
        eq.gate_settles(2.0e-9, -1.0)


def test_higher_input_loses_the_residue():
    assert eq.higher_input(1.62, 0.98) == pytest.approx(0.64)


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


def test_input_floor_reads_its_figure(monkeypatch):
    monkeypatch.setattr(ch, "run", fake_run("t_ref_ps = 416.6\nreached = 0.8\ninput_floor_v = 0.9686\n"))
    assert ch.input_floor({"vdd": 1.62, "header": "h", "netlist": "n"}, Path("x")) == pytest.approx(0.9686)


@pytest.mark.parametrize("text", [
    "t_ref_ps = 416.6\ninput floor search found no level that decides\n",
    "t_ref_ps = 416.6\ninput_floor_v = 1.7\n",
    "Error: measure  t_done  when(WHEN) : out of interval\nt_ref_ps = 0\ninput_floor_v = 0.9\n",
])
def test_input_floor_without_a_decision_fails(monkeypatch, text):
    monkeypatch.setattr(ch, "run", fake_run(text))
    with pytest.raises(ModelError):
        ch.input_floor({"vdd": 1.62, "header": "h", "netlist": "n"}, Path("x"))


def test_input_floor_deck_searches_with_dlb_at_ground():
    text = ch.floor_deck({"header": "/h.spice", "netlist": "/n.spice"})
    assert "alterparam vlow = 0" in text and f"while step < {ch.FLOOR_STEPS}" in text
    assert text.index("alterparam vhigh = $&vnear") < text.index("alterparam vlow = 0")
