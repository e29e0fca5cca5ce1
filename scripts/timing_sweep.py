#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# timing_sweep.py        timing parameters at the worst corner
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram128x32.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SPLIT_MIN_MV = 150.0
WAKE_CYCLES = 2
FIELDS = ("parameter", "value", "unit", "corner", "bench", "status", "note")


# ==== Parameters ===============================================================
@dataclass
class Sweep:
    name: str
    bench: str
    low: float
    high: float
    settings: object
    judge: object
    about: str


def column_ok(values):
    errors = values.get("errors", math.nan)
    split = values.get("split_mv", math.nan)
    return errors == 0 and split >= SPLIT_MIN_MV


def latch_ok(flag):
    return lambda values: values.get(flag) == 1


def setup_settings(prefix, extra=()):
    return lambda value: {f"{prefix}_setup_ns": -value, **dict(extra)}


def hold_settings(prefix, extra=()):
    return lambda value: {f"{prefix}_hold_ns": value, **dict(extra)}


COLUMN_RULE = ("no error in the column bench and at least 150 mV of split at sense enable, "
               "every read after a read or a write of the other value on its column or after an idle cycle")
CLOCK_TO_Q = ("clk_q_write0_read1", "clk_q_read1_read0", "clk_q_read0_read1", "clk_q_write1_read0",
              "clk_q_idle_read1")
LATCH_RULE = ("latch outputs within 10% of VDD of the new level from EN rising to EN falling, "
              "both polarities")
GATE_RULE = "gating node G within 10% of VDD of the new level from CLK rising to CLK falling, both polarities"

SWEEPS = [
    Sweep("t_cycle_min", "column", 2.0, 10.0, lambda value: {"tclk_ns": value}, column_ok,
          "CLK period at 50% duty; " + COLUMN_RULE),
    Sweep("t_high_min", "column", 0.5, 5.0, lambda value: {"tclk_ns": 10, "thigh_ns": value}, column_ok,
          "CLK high time at a 10 ns period; " + COLUMN_RULE),
    Sweep("t_low_min", "column", 0.3, 5.0, lambda value: {"tclk_ns": 5 + value, "thigh_ns": 5}, column_ok,
          "CLK low time after a 5 ns high time; " + COLUMN_RULE),
    Sweep("t_setup_a", "timing_inputs", -1.5, 2.0, setup_settings("a"), latch_ok("a_ok"),
          "A before CLK, 50% to 50%; " + LATCH_RULE),
    Sweep("t_hold_a", "timing_inputs", -1.0, 2.0, hold_settings("a"), latch_ok("a_ok"),
          "A after CLK, 50% to 50%; " + LATCH_RULE),
    Sweep("t_setup_ce", "timing_inputs", -1.5, 2.0, setup_settings("ce", {"ce_static": 0}), latch_ok("ce_ok"),
          "CE before CLK, 50% to 50%; " + GATE_RULE),
    Sweep("t_hold_ce", "timing_inputs", -1.0, 2.0, hold_settings("ce", {"ce_static": 0}), latch_ok("ce_ok"),
          "CE after CLK, 50% to 50%; " + GATE_RULE),
    Sweep("t_setup_we", "timing_inputs", -1.5, 2.0, setup_settings("we"), latch_ok("we_ok"),
          "WE before CLK, 50% to 50%; " + LATCH_RULE),
    Sweep("t_hold_we", "timing_inputs", -1.0, 2.0, hold_settings("we"), latch_ok("we_ok"),
          "WE after CLK, 50% to 50%; " + LATCH_RULE),
    Sweep("t_setup_d", "timing_inputs", -1.5, 2.0, setup_settings("d"), latch_ok("d_ok"),
          "D before CLK, 50% to 50%; " + LATCH_RULE),
    Sweep("t_hold_d", "timing_inputs", -1.0, 2.0, hold_settings("d"), latch_ok("d_ok"),
          "D after CLK, 50% to 50%; " + LATCH_RULE),
]


# ==== Runs =====================================================================
class RunError(Exception):
    pass


@dataclass
class Run:
    values: dict = field(default_factory=dict)
    fault: str = ""


# A bench whose sense enable or Q never moves voids its run with this message,
# and that is a miss of the circuit rather than a failure of the tools.
VOIDED = re.compile(r"the measure .* found nothing")


def parse_summary(text, bench):
    """The figures or the fault of the one run that signoff sim printed."""
    lines = [line for line in text.splitlines() if line.startswith(bench + " ")]
    if len(lines) != 1 or ": " not in lines[0]:
        raise RunError(f"no summary line of bench {bench} in the output of signoff sim")
    body = lines[0].split(": ", 1)[1]
    pairs = [part.split("=", 1) for part in body.split(", ")]
    if not all(len(pair) == 2 and re.fullmatch(r"\w+", pair[0]) for pair in pairs):
        return Run(fault=body)
    values = {}
    for name, word in pairs:
        try:
            values[name] = float(word)
        except ValueError:
            if word != "none":
                return Run(fault=body)
            values[name] = math.nan
    return Run(values=values)


def simulate(bench, corner, settings, folder):
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value:g}"]
    try:
        done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError("signoff is not installed") from None
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sim.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    run = parse_summary(done.stdout, bench)
    if run.fault and not VOIDED.search(run.fault):
        raise RunError(f"{bench} at {corner} {settings}: {run.fault}")
    return run


# ==== Bisection ================================================================
def bisect(low, high, steps, passes):
    """Smallest passing and largest failing value, by count of steps; None where the range holds none."""
    if not passes(high):
        return None, high
    if passes(low):
        return low, None
    for _ in range(steps):
        middle = 0.5 * (low + high)
        if passes(middle):
            high = middle
        else:
            low = middle
    return high, low


def sweep_one(sweep, corner, steps, out, log):
    count = 0
    runs = {}

    def passes(value):
        nonlocal count
        count += 1
        folder = out / corner / f"{sweep.name}_{count:02d}"
        run = simulate(sweep.bench, corner, sweep.settings(value), folder)
        verdict = not run.fault and sweep.judge(run.values)
        runs[value] = run
        log.append((sweep.name, corner, value, "pass" if verdict else "miss", run.fault or format_values(run.values)))
        return verdict

    best, worst = bisect(sweep.low, sweep.high, steps, passes)
    return best, worst, runs


def format_values(values):
    return " ".join(f"{name}={value:.5g}" for name, value in values.items())


def sweep_rows(sweep, corner, steps, best, worst):
    bench = f"{sweep.bench} (extracted core)"
    note = f"{sweep.about}; {steps} bisection steps"
    rows = []
    if best is not None:
        rows.append(row(sweep.name, best, "ns", corner, bench, "pass", note))
    else:
        rows.append(row(sweep.name, sweep.high, "ns", corner, bench, "miss", "misses at the top of the sweep; " + note))
    if worst is not None and best is not None:
        rows.append(row(sweep.name, worst, "ns", corner, bench, "miss", "largest failing value; " + note))
    elif best is not None:
        rows[-1]["note"] = "passes at the bottom of the sweep, so the true minimum is lower; " + note
    return rows


def row(parameter, value, unit, corner, bench, status, note):
    return {"parameter": parameter, "value": f"{value:.4g}", "unit": unit, "corner": corner,
            "bench": bench, "status": status, "note": note}


# ==== Clock to Q and wake ======================================================
def clock_to_q_row(run, corner):
    times = [run.values.get(name, math.nan) for name in CLOCK_TO_Q]
    if run.fault or not all(math.isfinite(time) for time in times):
        return row("t_clk_q", math.nan, "ns", corner, "column (extracted core)", "miss",
                   "a read of the column bench at a 10 ns period left Q unmoved")
    return row("t_clk_q", max(times) * 1e9, "ns", corner, "column (extracted core)", "pass",
               "CLK at 50% to Q at 50% of VDD, worst of the five reads of the column bench, "
               "10 ns period, Q on 10 fF")


def wake_rows(signoff_dir):
    table = Path(signoff_dir) / "spec" / "values.csv"
    if not table.is_file():
        raise RunError(f"no wake rows: {table} is missing")
    with table.open() as handle:
        found = [line for line in csv.DictReader(handle) if line.get("row") == "wake_first_access"]
    rows = []
    for corner in CORNERS:
        errors = [float(line["value"]) for line in found if line["where"].split()[0] == corner]
        if not errors:
            raise RunError(f"no wake_first_access row at {corner} in {table}")
        status = "pass" if max(errors) == 0 else "miss"
        rows.append(row("wake_latency", WAKE_CYCLES, "cycles", corner, "wake (extracted core)", status,
                        f"first access at r+2 read back with {max(errors):g} errors, 10 ns period, "
                        "from the wake_first_access row of the sign-off run"))
    return rows


# ==== Other corners ============================================================
def corner_check(sweep, corner, value, out):
    folder = out / corner / f"{sweep.name}_check"
    run = simulate(sweep.bench, corner, sweep.settings(value), folder)
    verdict = not run.fault and sweep.judge(run.values)
    bench = f"{sweep.bench} (extracted core)"
    note = f"the {sweep.name} found at the worst corner, run once here; {sweep.about}"
    if run.fault:
        note = f"{run.fault}; {note}"
    return row(sweep.name, value, "ns", corner, bench, "pass" if verdict else "miss", note)


# ==== Main =====================================================================
def write_table(path, rows, command):
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write(f"# Generated by scripts/timing_sweep.py ({command}); do not edit.\n")
        writer = csv.DictWriter(handle, FIELDS)
        writer.writeheader()
        writer.writerows(rows)


def main(argv=None):
    parser = argparse.ArgumentParser(description="timing parameters at one corner")
    parser.add_argument("--corner", default="ss_cold")
    parser.add_argument("--steps", type=int, default=6)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--csv", default=None)
    parser.add_argument("--signoff-dir", default="build/signoff/sram128x32")
    parser.add_argument("--only", default="", help="comma-separated parameter names")
    parser.add_argument("--check-corners", action="store_true",
                        help="run each minimum once at the other corners")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    table = ROOT / (args.csv or f"tables/timing_{args.corner}.csv")
    chosen = [sweep for sweep in SWEEPS if not args.only or sweep.name in args.only.split(",")]
    if not chosen:
        parser.error(f"no parameter among {args.only}")
    jobs = max(1, min(args.jobs, 2))
    log, rows, failures = [], [], []

    # bisections, two simulations at a time
    def one(sweep):
        try:
            return sweep, sweep_one(sweep, args.corner, args.steps, out, log), None
        except RunError as error:
            return sweep, None, str(error)

    with ThreadPoolExecutor(jobs) as pool:
        results = list(pool.map(one, chosen))

    found = {}
    for sweep, result, error in results:
        if error:
            failures.append(error)
            rows.append(row(sweep.name, math.nan, "ns", args.corner, sweep.bench, "miss", "run failed: " + error))
            continue
        best, worst, runs = result
        found[sweep.name] = best
        rows += sweep_rows(sweep, args.corner, args.steps, best, worst)
        if sweep.name == "t_cycle_min":
            rows.append(clock_to_q_row(runs[sweep.high], args.corner))

    # each minimum at the other corners
    if args.check_corners:
        checks = [(sweep, corner) for sweep in chosen if found.get(sweep.name) is not None
                  for corner in CORNERS if corner != args.corner]

        def check(pair):
            sweep, corner = pair
            try:
                return corner_check(sweep, corner, found[sweep.name], out), None
            except RunError as error:
                return None, str(error)

        missed = []
        with ThreadPoolExecutor(jobs) as pool:
            for pair, (result, error) in zip(checks, pool.map(check, checks)):
                if error:
                    failures.append(error)
                else:
                    rows.append(result)
                    if result["status"] == "miss":
                        missed.append(pair)

        # a corner that misses the worst corner's value gets its own bisection
        def again(pair):
            sweep, corner = pair
            try:
                best, worst, _ = sweep_one(sweep, corner, args.steps, out, log)
                return sweep_rows(sweep, corner, args.steps, best, worst), None
            except RunError as error:
                return [], str(error)

        with ThreadPoolExecutor(jobs) as pool:
            for result, error in pool.map(again, missed):
                if error:
                    failures.append(error)
                for line in result:
                    line["note"] = f"worse than {args.corner}; " + line["note"]
                rows += result

    if not args.only:
        try:
            rows += wake_rows(ROOT / args.signoff_dir)
        except RunError as error:
            failures.append(str(error))
            rows.append(row("wake_latency", math.nan, "cycles", args.corner, "wake", "miss", str(error)))

    command = " ".join(["scripts/timing_sweep.py", *(sys.argv[1:] if argv is None else argv)])
    write_table(table, rows, command)
    out.mkdir(parents=True, exist_ok=True)
    with (out / f"runs_{args.corner}.csv").open("w", newline="") as handle:
        csv.writer(handle).writerows([("parameter", "corner", "value", "status", "figures"), *log])

    for line in rows:
        print(f"{line['parameter']:14} {line['value']:>8} {line['unit']:6} {line['corner']:8} {line['status']:5} {line['note']}")
    for failure in failures:
        print("failed: " + failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
