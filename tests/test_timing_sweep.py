# ------------------------------------------------------------------------------
# test_timing_sweep.py   known-answer tests of the timing sweep
# ------------------------------------------------------------------------------
import math
import subprocess
import sys
import threading
import time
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
    ({"errors": 0, "split_mv": 200.0, "idle_wl_max_v": 0.0005}, True),
    ({"errors": 0, "split_mv": 100.0, "idle_wl_max_v": 0.0005}, False),
    ({"errors": 0, "split_mv": -600.0, "idle_wl_max_v": 0.0005}, False),
    ({"errors": 1, "split_mv": 900.0, "idle_wl_max_v": 0.0005}, False),
    ({"split_mv": 900.0, "idle_wl_max_v": 0.0005}, False),
    ({"errors": 0, "split_mv": 200.0, "idle_wl_max_v": 1.6}, False),
    ({"errors": 0, "split_mv": 200.0, "idle_wl_max_v": 0.19}, True),
    ({"errors": 0, "split_mv": 200.0, "idle_wl_max_v": 0.21}, False),
    ({"errors": 0, "split_mv": 200.0, "idle_wl_max_v": math.nan}, False),
    ({"errors": 0, "split_mv": 200.0}, False),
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
def write_values(folder, errors, short=None):
    table = folder / "spec" / "values.csv"
    table.parent.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"]
    lines += [f"wake_first_access,{corner} tclk_ns=10,{count},bits,schematic" for corner, count in errors.items()]
    lines += [f"wake_min_cycle_access,{corner} tclk_ns=3.75,{count},bits,schematic"
              for corner, count in (short or {}).items()]
    lines += ["wl_delay,tt,0.358,ns,schematic"]
    table.write_text("\n".join(lines) + "\n")


def test_wake_rows_pass_and_miss(tmp_path):
    write_values(tmp_path, {corner: 0 for corner in CORNERS} | {"sf_cold": 2})
    rows = {line["corner"]: line for line in timing_sweep.wake_rows(tmp_path)}
    assert rows["tt"]["status"] == "pass" and rows["tt"]["value"] == "2"
    assert rows["sf_cold"]["status"] == "miss"
    assert "no wake_min_cycle_access row" in rows["tt"]["note"]


def test_wake_rows_read_the_minimum_cycle_row_when_present(tmp_path):
    write_values(tmp_path, {corner: 0 for corner in CORNERS}, {"ss_cold": 3, "tt": 0})
    rows = timing_sweep.wake_rows(tmp_path)
    short = {line["corner"]: line for line in rows if "from the wake_min_cycle_access" in line["note"]}
    assert set(short) == {"ss_cold", "tt"}
    assert short["ss_cold"]["status"] == "miss" and "3 errors, 3.75 ns period" in short["ss_cold"]["note"]
    assert short["tt"]["status"] == "pass"
    first = [line for line in rows if "wake_first_access" in line["note"]]
    assert len(first) == 5 and all("10 ns period" in line["note"] for line in first)


def test_wake_rows_take_only_the_10_ns_first_access(tmp_path):
    write_values(tmp_path, {corner: 0 for corner in CORNERS})
    table = tmp_path / "spec" / "values.csv"
    table.write_text(table.read_text() + "wake_first_access,ss_cold tclk_ns=3.75,4,bits,schematic\n")
    rows = {line["corner"]: line for line in timing_sweep.wake_rows(tmp_path)}
    assert rows["ss_cold"]["status"] == "pass"


def test_wake_rows_garbled_value_is_a_miss(tmp_path):
    write_values(tmp_path, {corner: 0 for corner in CORNERS} | {"ff_hot": "x"})
    rows = {line["corner"]: line for line in timing_sweep.wake_rows(tmp_path)}
    assert rows["ff_hot"]["status"] == "miss"


def test_wake_rows_missing_corner_or_table_fails(tmp_path):
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.wake_rows(tmp_path)
    write_values(tmp_path, {"tt": 0, "ss_cold": 0})
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.wake_rows(tmp_path)


def test_missing_wake_table_is_named_from_the_project(monkeypatch):
    folder = timing_sweep.ROOT / "build" / "no_such_signoff_run"
    with pytest.raises(timing_sweep.RunError) as error:
        timing_sweep.wake_rows(folder)
    assert "build/no_such_signoff_run/spec/values.csv" in str(error.value)
    assert str(timing_sweep.ROOT) not in str(error.value)


# ==== Whole sweep ==============================================================
def test_a_worse_corner_is_bisected_again(monkeypatch, tmp_path):
    limits = {"ss_cold": 0.05, "sf_cold": 0.1}

    def simulate(bench, corner, settings, folder, config=timing_sweep.CONFIG):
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


def column_at(limits, config_seen=None):
    """A column bench that passes from a period of its own at each corner."""

    def simulate(bench, corner, settings, folder, config=timing_sweep.CONFIG):
        if config_seen is not None:
            config_seen[corner] = config
        period = settings["tclk_ns"] if "thigh_ns" not in settings else 2 * min(settings["thigh_ns"],
                                                                               settings["tclk_ns"] - settings["thigh_ns"])
        good = period >= limits[corner]
        return timing_sweep.Run(values={"errors": 0.0 if good else 1.0, "split_mv": 900.0, "idle_wl_max_v": 0.0005,
                                        **{name: 2e-9 for name in timing_sweep.CLOCK_TO_Q}})

    return simulate


def read_table(path):
    lines = path.read_text().splitlines()
    assert lines[0].startswith("# Generated by scripts/timing_sweep.py")
    return list(timing_sweep.csv.DictReader(lines[1:]))


def test_cycle_is_bisected_at_every_corner(monkeypatch, tmp_path):
    limits = {"tt": 3.1, "ss_cold": 3.6, "ff_hot": 2.7, "sf_cold": 4.4, "fs_hot": 3.3}
    monkeypatch.setattr(timing_sweep, "simulate", column_at(limits))
    cycle = tmp_path / "cycle.csv"
    status = timing_sweep.main(["--only", "t_cycle_min", "--cycle-corners", "--out", str(tmp_path / "runs"),
                                "--csv", str(tmp_path / "ss.csv"), "--cycle-csv", str(cycle)])
    assert status == 0
    rows = read_table(cycle)
    assert [line["corner"] for line in rows] == [corner for corner in CORNERS for _ in range(2)]
    for corner, limit in limits.items():
        best, worst = (float(line["value"]) for line in rows if line["corner"] == corner)
        assert worst < limit <= best and best - worst == pytest.approx(8.0 / 64)
    ss_cold_runs = [line for line in (tmp_path / "runs" / "runs_ss_cold.csv").read_text().splitlines()
                    if ",ss_cold," in line]
    assert len(ss_cold_runs) == 8


def test_crossings_are_checked_and_bisected_where_they_miss(monkeypatch, tmp_path):
    names = timing_sweep.crossing_names(timing_sweep.ROOT / timing_sweep.CROSSINGS)
    assert len(names) == 8
    limits = {corner: 3.0 for corner in CORNERS} | {name: 3.0 for name in names} | {names[2]: 4.6}
    seen = {}
    monkeypatch.setattr(timing_sweep, "simulate", column_at(limits, seen))
    table = tmp_path / "ss.csv"
    status = timing_sweep.main(["--only", "t_cycle_min", "--check-crossings", "--out", str(tmp_path / "runs"),
                                "--csv", str(table)])
    assert status == 0
    assert all(seen[name] == timing_sweep.CROSSINGS for name in names)
    assert seen["ss_cold"] == timing_sweep.CONFIG
    rows = read_table(table)
    checks = {line["corner"]: line["status"] for line in rows if "run once at this crossing" in line["note"]}
    assert checks == {name: "miss" if name == names[2] else "pass" for name in names}
    again = [line for line in rows if line["note"].startswith("worse than ss_cold")]
    assert [(line["corner"], line["status"]) for line in again] == [(names[2], "pass"), (names[2], "miss")]
    assert float(again[1]["value"]) < 4.6 <= float(again[0]["value"])


def test_missing_crossings_file_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(timing_sweep, "CROSSINGS", "benches/no_such_crossings.toml")
    with pytest.raises(timing_sweep.RunError):
        timing_sweep.crossing_names(timing_sweep.ROOT / timing_sweep.CROSSINGS)
    monkeypatch.setattr(timing_sweep, "simulate", column_at({corner: 3.0 for corner in CORNERS}))
    status = timing_sweep.main(["--only", "t_cycle_min", "--check-crossings", "--out", str(tmp_path / "runs"),
                                "--csv", str(tmp_path / "ss.csv")])
    assert status == 1


@pytest.mark.parametrize("jobs, cap", [(3, 3), (9, 4), (1, 1)])
def test_simulations_at_once_stay_within_the_jobs(monkeypatch, tmp_path, jobs, cap):
    running, peak, lock = [0], [0], threading.Lock()
    column = column_at({corner: 3.0 for corner in CORNERS})

    def simulate(*args, **kwargs):
        with lock:
            running[0] += 1
            peak[0] = max(peak[0], running[0])
        time.sleep(0.01)
        with lock:
            running[0] -= 1
        return column(*args, **kwargs)

    monkeypatch.setattr(timing_sweep, "simulate", simulate)
    status = timing_sweep.main(["--only", "t_cycle_min,t_low_min", "--cycle-corners", "--check-corners",
                                "--jobs", str(jobs), "--out", str(tmp_path / "runs"),
                                "--csv", str(tmp_path / "ss.csv"), "--cycle-csv", str(tmp_path / "cycle.csv")])
    assert status == 0
    assert peak[0] == cap
