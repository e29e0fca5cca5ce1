# ------------------------------------------------------------------------------
# test_pattern_check.py   known-answer tests of the pattern measurement
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import pattern_check  # noqa: E402

SUPPLY = 1.8
PERIOD = 10e-9
STEP = 5e-12
BITS = (24, 25)


def schedule(**changes):
    base = {
        "edges": 6,
        "accesses": [
            {"edge": 1, "op": "write", "row": 0, "a0": 0, "value": 1},
            {"edge": 2, "op": "read", "row": 0, "a0": 0, "value": 1},
            {"edge": 3, "op": "read", "row": 0, "a0": 1, "value": 0},
        ],
        "checks": [{"before_edge": 5, "cells": {"0,48": 1, "0,49": 0}}],
        "ready_edges": [1, 2, 3],
        "q_zero": [1.5],
        "quiet": [],
    }
    base.update(changes)
    return base


def ramp(time, start, level_from, level_to, edge=50e-12):
    return level_from + (level_to - level_from) * np.clip((time - start) / edge, 0, 1)


def waveforms(splits=(0.25, 0.25), q_values=(1, 0), sae_edges=(2, 3), extra_sae=(), dl_after=0.0,
              cells=(1, 0), wl_glitch=None, droops=(0.0, 0.0), wrong_side=()):
    """Synthetic run: CLK edges at 10, 20 .. 60 ns; SAE 1.2 ns after reading edges.
    Each read drops the line of its stored value's 0 side by its split (DLB for
    a 1) and both lines by its droop; reads listed in wrong_side drop the other
    line."""
    time = np.arange(0, 65e-9, STEP)
    clk = np.zeros_like(time)
    for edge in range(6):
        rise = (edge + 1) * PERIOD
        clk += ramp(time, rise, 0, SUPPLY) - ramp(time, rise + PERIOD / 2, 0, SUPPLY)
    sae = np.zeros_like(time)
    fires = [(edge + 1) * PERIOD + 1.2e-9 for edge in sae_edges] + [(edge + 1) * PERIOD + 1.2e-9 for edge in extra_sae]
    for fire in fires:
        sae += ramp(time, fire - 25e-12, 0, SUPPLY) - ramp(time, fire + 2e-9, 0, SUPPLY)
    dl = np.full_like(time, SUPPLY)
    dlb = np.full_like(time, SUPPLY)
    for read, (fire, split, droop, value) in enumerate(zip(fires, splits, droops, q_values)):
        window = (time > fire - 0.5e-9) & (time < fire + 2e-9)
        # the split grows after the 50% point, so a later edge reads more
        low = dlb if value != (read in wrong_side) else dl
        low[window] -= split + dl_after * np.clip((time[window] - fire) / 1e-9, 0, None)
        dl[window] -= droop
        dlb[window] -= droop
    q = np.zeros_like(time)
    for fire, value in zip(fires, q_values):
        q = np.where(time > fire + 0.3e-9, value * SUPPLY, q)
    ready = np.full_like(time, SUPPLY)
    wlpeak = np.zeros_like(time)
    if wl_glitch:
        at, height = wl_glitch
        wlpeak = np.where(np.abs(time - at) < 50e-12, height, wlpeak)
    # VDDP reaches 1.71 V (0.95 VDD) before edge 2; the VDD source delivers a
    # 12 mA pulse in the release cycle and a 30 mA one a cycle later
    vddp = np.where(time < 20e-9, 1.71, SUPPLY)
    supply_current = np.zeros_like(time)
    supply_current[np.abs(time - 14e-9) < 0.1e-9] = -12e-3
    supply_current[np.abs(time - 24e-9) < 0.1e-9] = -30e-3
    fine = {"time": time, "v(clk)": clk, "v(sae)": sae, "v(ready)": ready, "v(wlpeak)": wlpeak,
            "v(vddp)": vddp, "vvdd#branch": supply_current}
    for bit in BITS:
        fine[f"v(q{bit})"] = q
        fine[f"v(xs{bit}.dl)"] = dl
        fine[f"v(xs{bit}.dlb)"] = dlb
    # the monitor counts wrong cells against {"0,48": 1, "0,49": 0}; from the
    # check's edge on it reads 2, so a reading taken after the edge would differ
    wrong = (cells[0] != 1) + (cells[1] != 0)
    fine["v(check0)"] = np.where(time < 60e-9, float(wrong), 2.0)
    return fine


def write(folder, bench, table, kind):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    text = " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n"
    (folder / f"{bench}_{kind}.txt").write_text(text)


def run(tmp_path, plan=None, **options):
    write(tmp_path, "pattern", waveforms(**options), "fine")
    return pattern_check.judge("pattern", tmp_path, plan or schedule(), SUPPLY)


# ==== Known answers ============================================================

def test_clean_run(tmp_path):
    figures = run(tmp_path)
    assert figures["errors"] == 0
    assert figures["split_min_mv"] == pytest.approx(250, abs=2)
    assert figures["sense_low_v"] == pytest.approx(1.55, abs=2e-3)


def test_split_against_the_stored_value_is_negative(tmp_path):
    # the read of a 0 at edge 3 finds DLB below DL, as a residue would leave it
    figures = run(tmp_path, wrong_side=(1,))
    assert figures["split_min_mv"] == pytest.approx(-250, abs=2)
    assert run(tmp_path, wrong_side=(0,))["split_min_mv"] == pytest.approx(-250, abs=2)


def test_lower_input_comes_from_the_smallest_split(tmp_path):
    # the read with the larger split sits 0.5 V lower, so the lowest input of
    # the run would be 1.0 V
    figures = run(tmp_path, splits=(0.3, 0.12), droops=(0.5, 0.0))
    assert figures["split_min_mv"] == pytest.approx(120, abs=2)
    assert figures["sense_low_v"] == pytest.approx(1.68, abs=2e-3)
    figures = run(tmp_path, splits=(0.12, 0.3), droops=(0.0, 0.5))
    assert figures["sense_low_v"] == pytest.approx(1.68, abs=2e-3)
    assert run(tmp_path, droops=(0.9, 0.0))["sense_low_v"] == pytest.approx(0.65, abs=2e-3)


def test_split_is_taken_at_the_rising_edge(tmp_path):
    # after the rising edge the split grows by 100 mV a ns, so a falling-edge
    # reading would be near 450 mV
    assert run(tmp_path, dl_after=0.1)["split_min_mv"] == pytest.approx(250, abs=5)


def test_smallest_split_in_either_order(tmp_path):
    assert run(tmp_path, splits=(0.3, 0.12))["split_min_mv"] == pytest.approx(120, abs=2)
    assert run(tmp_path, splits=(0.12, 0.3))["split_min_mv"] == pytest.approx(120, abs=2)


def test_wrong_bit_counts_once_a_bit(tmp_path):
    assert run(tmp_path, q_values=(0, 0))["read_errors"] == len(BITS)


def test_missing_sense_enable(tmp_path):
    figures = run(tmp_path, sae_edges=(2,), q_values=(1,))
    assert figures["sense_errors"] == 1
    assert figures["read_errors"] == len(BITS)


def test_sense_enable_in_a_write(tmp_path):
    figures = run(tmp_path, sae_edges=(2, 3), extra_sae=(1,))
    assert figures["sense_errors"] == 1


def test_disturbed_cell(tmp_path):
    assert run(tmp_path, cells=(1, 1))["cell_errors"] == 1
    assert run(tmp_path, cells=(0, 1))["cell_errors"] == 2


def test_q_before_first_read(tmp_path):
    plan = schedule(q_zero=[3.5])
    assert run(tmp_path, plan)["q_zero_errors"] == len(BITS)


def test_wordline_peak_in_its_window(tmp_path):
    plan = schedule(quiet=[[0, 2]])
    assert run(tmp_path, plan, wl_glitch=(15e-9, 0.3))["wl_max_v"] == pytest.approx(0.3)
    assert run(tmp_path, plan, wl_glitch=(45e-9, 0.3))["wl_max_v"] == pytest.approx(0.0)


# ==== Inputs that must fail ====================================================

def test_missing_file(tmp_path):
    with pytest.raises(pattern_check.BadRun):
        pattern_check.judge("pattern", tmp_path, schedule(), SUPPLY)


def test_garbled_file(tmp_path):
    write(tmp_path, "pattern", waveforms(), "fine")
    path = tmp_path / "pattern_fine.txt"
    path.write_text(path.read_text().replace("e-", "x-", 3))
    with pytest.raises(pattern_check.BadRun):
        pattern_check.judge("pattern", tmp_path, schedule(), SUPPLY)


def test_too_few_clock_edges(tmp_path):
    with pytest.raises(pattern_check.BadRun):
        run(tmp_path, schedule(edges=9))


def test_missing_vector(tmp_path):
    fine = waveforms()
    del fine["v(sae)"]
    write(tmp_path, "pattern", fine, "fine")
    with pytest.raises(pattern_check.BadRun):
        pattern_check.judge("pattern", tmp_path, schedule(), SUPPLY)


def test_rail_and_inrush_at_release(tmp_path):
    figures = run(tmp_path, schedule(releases=[0]))
    assert figures["vddp_r1_ratio"] == pytest.approx(0.95, abs=1e-3)
    assert figures["inrush_ma"] == pytest.approx(12, abs=0.1)


def test_worst_release_in_either_order(tmp_path):
    # release 0: 0.95 VDD at r+1 and 12 mA; release 1: 1.0 VDD and 30 mA
    assert run(tmp_path, schedule(releases=[1]))["vddp_r1_ratio"] == pytest.approx(1.0, abs=1e-3)
    for order in ([0, 1], [1, 0]):
        figures = run(tmp_path, schedule(releases=order))
        assert figures["vddp_r1_ratio"] == pytest.approx(0.95, abs=1e-3)
        assert figures["inrush_ma"] == pytest.approx(30, abs=0.1)


def test_monitor_that_is_no_count(tmp_path):
    fine = waveforms()
    fine["v(check0)"] = np.full_like(fine["time"], 0.5)
    write(tmp_path, "pattern", fine, "fine")
    with pytest.raises(pattern_check.BadRun):
        pattern_check.judge("pattern", tmp_path, schedule(), SUPPLY)
