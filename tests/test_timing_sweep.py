# ------------------------------------------------------------------------------
# test_timing_sweep.py   known-answer tests of the timing sweep
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import timing_sweep  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")


# ==== Bisection ================================================================
def test_bisect_brackets_a_known_threshold():
    calls = []

    def passes(value):
        calls.append(value)
        return value >= 3.3

    best, worst = timing_sweep.bisect(2.0, 10.0, 6, passes)
    assert worst < 3.3 <= best
    assert best - worst == pytest.approx(8.0 / 64)
    assert len(calls) == 8


def test_bisect_reports_a_range_that_holds_no_edge():
    assert timing_sweep.bisect(2.0, 10.0, 6, lambda value: False) == (None, 10.0)
    assert timing_sweep.bisect(2.0, 10.0, 6, lambda value: True) == (2.0, None)


# ==== Reading signoff sim ======================================================
def test_summary_with_figures():
    text = ("column ss_cold tclk_ns=5.0: errors=0, split_mv=1385.4, clk_q_read1_read0=none\n"
            "row column_split, met on the schematic: 1385.4 mV\n")
    run = timing_sweep.parse_summary(text, "column")
    assert not run.fault
    assert run.values["errors"] == 0 and run.values["split_mv"] == 1385.4
    assert math.isnan(run.values["clk_q_read1_read0"])


def test_summary_with_a_fault():
    text = "column ss_cold tclk_ns=2.0: the measure sae_read0 found nothing, and other figures rest on it; see x\n"
    run = timing_sweep.parse_summary(text, "column")
    assert run.fault.startswith("the measure sae_read0")


@pytest.mark.parametrize("text", ["", "column ss_cold", "decode tt: t_clk_wl_ns=0.5\n"])
def test_summary_missing_or_garbled_fails(text):
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.parse_summary(text, "column")


def fake_run(stdout):
    return lambda *args, **kwargs: subprocess.CompletedProcess(args, 1, stdout, "")


def test_voided_run_is_a_miss_and_other_faults_stop(monkeypatch, tmp_path):
    monkeypatch.setattr(subprocess, "run", fake_run("column tt tclk_ns=2: the measure sae_read0 found nothing\n"))
    run = timing_sweep.simulate("column", "tt", {"tclk_ns": 2}, tmp_path / "a")
    assert run.fault and not timing_sweep.column_ok(run.values)
    monkeypatch.setattr(subprocess, "run", fake_run("column tt tclk_ns=2: ngspice: timestep too small\n"))
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.simulate("column", "tt", {"tclk_ns": 2}, tmp_path / "b")


# ==== Verdicts =================================================================
@pytest.mark.parametrize("values, expected", [
    ({"errors": 0, "split_mv": 200.0}, True),
    ({"errors": 0, "split_mv": 100.0}, False),
    ({"errors": 0, "split_mv": -600.0}, False),
    ({"errors": 1, "split_mv": 900.0}, False),
    ({"split_mv": 900.0}, False),
    ({}, False),
])
def test_column_verdict(values, expected):
    assert timing_sweep.column_ok(values) is expected


@pytest.mark.parametrize("slowest", range(5))
def test_clock_to_q_takes_the_slowest_read(slowest):
    times = {name: 1.3e-9 for name in timing_sweep.CLOCK_TO_Q}
    times[timing_sweep.CLOCK_TO_Q[slowest]] = 2.7e-9
    line = timing_sweep.clock_to_q_row(timing_sweep.Run(values=times), "ss_cold")
    assert line["status"] == "pass" and float(line["value"]) == pytest.approx(2.7)


@pytest.mark.parametrize("lost", range(5))
def test_clock_to_q_without_a_read_is_a_miss(lost):
    times = {name: 1.3e-9 for name in timing_sweep.CLOCK_TO_Q}
    times[timing_sweep.CLOCK_TO_Q[lost]] = math.nan
    assert timing_sweep.clock_to_q_row(timing_sweep.Run(values=times), "ss_cold")["status"] == "miss"
    del times[timing_sweep.CLOCK_TO_Q[lost]]
    assert timing_sweep.clock_to_q_row(timing_sweep.Run(values=times), "ss_cold")["status"] == "miss"


# ==== Wake rows ================================================================
def write_values(folder, errors):
    table = folder / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"wake_first_access,{corner} tclk_ns=10,{count},bits,schematic" for corner, count in errors.items()]
    lines += ["wl_delay,tt,0.358,ns,schematic"]
    table.write_text("\n".join(lines) + "\n")


def test_wake_rows_pass_and_miss(tmp_path):
    write_values(tmp_path, {corner: 0 for corner in CORNERS} | {"sf_cold": 2})
    rows = {line["corner"]: line for line in timing_sweep.wake_rows(tmp_path)}
    assert rows["tt"]["status"] == "pass" and rows["tt"]["value"] == "2"
    assert rows["sf_cold"]["status"] == "miss"


def test_wake_rows_missing_corner_or_table_fails(tmp_path):
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.wake_rows(tmp_path)
    write_values(tmp_path, {"tt": 0, "ss_cold": 0})
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.wake_rows(tmp_path)


# ==== Whole sweep ==============================================================
def test_a_worse_corner_is_bisected_again(monkeypatch, tmp_path):
    limits = {"ss_cold": 0.05, "sf_cold": 0.1}

    def simulate(bench, corner, settings, folder):
        return timing_sweep.Run(values={"a_ok": float(settings["a_hold_ns"] >= limits.get(corner, 0.0))})

    monkeypatch.setattr(timing_sweep, "simulate", simulate)
    table = tmp_path / "timing.csv"
    status = timing_sweep.main(["--only", "t_hold_a", "--check-corners", "--out", str(tmp_path / "runs"),
                                "--csv", str(table)])
    assert status == 0
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/timing_sweep.py")
    rows = list(timing_sweep.csv.DictReader(lines[1:]))
    checks = {line["corner"]: line["status"] for line in rows if "run once here" in line["note"]}
    assert checks == {"tt": "pass", "ff_hot": "pass", "sf_cold": "miss", "fs_hot": "pass"}
    again = [line for line in rows if line["note"].startswith("worse than ss_cold")]
    assert [line["status"] for line in again] == ["pass", "miss"]
    assert float(again[1]["value"]) < 0.1 <= float(again[0]["value"])
