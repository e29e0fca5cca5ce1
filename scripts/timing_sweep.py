#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# timing_sweep.py        timing parameters by bisection on transistors
# ------------------------------------------------------------------------------
import argparse
import csv
import math
import os
import re
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import Future, ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/sram128x32.toml"
CROSSINGS = "benches/crossings.toml"
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
SPLIT_MIN_MV = 150.0
IDLE_WL_MAX_V = 0.2
MAX_JOBS = 4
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
    idle = values.get("idle_wl_max_v", math.nan)
    return errors == 0 and split >= SPLIT_MIN_MV and math.isfinite(idle) and idle <= IDLE_WL_MAX_V


def latch_ok(flag):
    return lambda values: values.get(flag) == 1


def setup_settings(prefix, extra=()):
    return lambda value: {f"{prefix}_setup_ns": -value, **dict(extra)}


def hold_settings(prefix, extra=()):
    return lambda value: {f"{prefix}_hold_ns": value, **dict(extra)}


COLUMN_RULE = ("no error in the column bench, its idle cycle included, no near-end wordline above 0.2 V "
               "in the idle cycle and at least 150 mV of split at sense enable, "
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


def simulate(bench, corner, settings, folder, config=CONFIG):
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", str(folder)]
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


def config_of(corner):
    return CONFIG if corner in CORNERS else CROSSINGS


def crossing_names(path):
    try:
        with open(path, "rb") as handle:
            names = [entry["name"] for entry in tomllib.load(handle).get("corner", [])]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise RunError(f"no crossings read from {shown(path)}: {error}") from None
    if not names:
        raise RunError(f"no crossings read from {shown(path)}")
    return names


def shown(path):
    return os.path.relpath(Path(path).resolve(), ROOT)


# ==== Scheduling ===============================================================
class Sweeper:
    """Runs every simulation through one pool of slots and each bisection once."""

    def __init__(self, out, steps, jobs):
        self.out = out
        self.steps = steps
        self.slots = threading.BoundedSemaphore(jobs)
        self.log = []
        self.lock = threading.Lock()
        self.bisections = {}

    def run(self, sweep, corner, value, folder):
        with self.slots:
            run = simulate(sweep.bench, corner, sweep.settings(value), folder, config_of(corner))
        verdict = not run.fault and sweep.judge(run.values)
        self.log.append((sweep.name, corner, value, "pass" if verdict else "miss",
                         run.fault or format_values(run.values)))
        return run, verdict

    def bisection(self, sweep, corner):
        """Best, worst and runs of one parameter at one corner, shared by every caller."""
        key = (sweep.name, corner)
        with self.lock:
            future = self.bisections.get(key)
            owner = future is None
            if owner:
                future = self.bisections[key] = Future()
        if owner:
            try:
                future.set_result(sweep_one(sweep, corner, self))
            except BaseException as error:
                future.set_exception(error)
        return future.result()


def parallel(task, items):
    """Each item on its own thread; the sweeper's slots bound the simulations."""
    items = list(items)
    if not items:
        return []
    with ThreadPoolExecutor(len(items)) as pool:
        return list(pool.map(task, items))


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


def sweep_one(sweep, corner, sweeper):
    count = 0
    runs = {}

    def passes(value):
        nonlocal count
        count += 1
        folder = sweeper.out / corner / f"{sweep.name}_{count:02d}"
        runs[value], verdict = sweeper.run(sweep, corner, value, folder)
        return verdict

    best, worst = bisect(sweep.low, sweep.high, sweeper.steps, passes)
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


def where_of(text):
    """Corner and settings of the where field of values.csv, such as 'tt tclk_ns=10'."""
    words = text.split()
    if not words:
        return "", {}
    settings = {}
    for word in words[1:]:
        name, _, value = word.partition("=")
        try:
            settings[name] = float(value)
        except ValueError:
            settings[name] = math.nan
    return words[0], settings


def wake_rows(signoff_dir):
    table = Path(signoff_dir) / "spec" / "values.csv"
    if not table.is_file():
        raise RunError(f"no wake rows: {shown(table)} is missing")
    with table.open() as handle:
        lines = list(csv.DictReader(handle))

    # the spec row at 10 ns, and the own row at the minimum cycle where the run has it
    first, short = {}, {}
    for line in lines:
        corner, settings = where_of(line.get("where") or "")
        try:
            errors = float(line["value"])
        except (TypeError, ValueError, KeyError):
            errors = math.nan
        if line.get("row") == "wake_first_access" and settings.get("tclk_ns") == 10:
            first.setdefault(corner, []).append(errors)
        elif line.get("row") == "wake_min_cycle_access":
            short.setdefault(corner, []).append((settings.get("tclk_ns", math.nan), errors))

    rows = []
    for corner in CORNERS:
        if not first.get(corner):
            raise RunError(f"no wake_first_access row at {corner} and tclk_ns=10 in {shown(table)}")
        worst = max(first[corner], key=lambda errors: math.inf if math.isnan(errors) else errors)
        status = "pass" if worst == 0 else "miss"
        note = (f"first access at r+2 read back with {worst:g} errors, 10 ns period, "
                "from the wake_first_access row of the sign-off run")
        if corner not in short:
            note += "; the run has no wake_min_cycle_access row here"
        rows.append(row("wake_latency", WAKE_CYCLES, "cycles", corner, "wake (extracted core)", status, note))
        if corner in short:
            period, errors = max(short[corner], key=lambda pair: math.inf if math.isnan(pair[1]) else pair[1])
            status = "pass" if errors == 0 else "miss"
            rows.append(row("wake_latency", WAKE_CYCLES, "cycles", corner, "wake (extracted core)", status,
                            f"first access at r+2 read back with {errors:g} errors, {period:g} ns period, "
                            "from the wake_min_cycle_access row of the sign-off run"))
    return rows


# ==== Other corners and crossings ==============================================
def corner_check(sweep, corner, value, sweeper, found_at):
    folder = sweeper.out / corner / f"{sweep.name}_check"
    run, verdict = sweeper.run(sweep, corner, value, folder)
    bench = f"{sweep.bench} (extracted core)"
    if corner in CORNERS:
        note = f"the {sweep.name} found at the worst corner, run once here; {sweep.about}"
    else:
        note = f"the {sweep.name} found at {found_at}, run once at this crossing of {CROSSINGS}; {sweep.about}"
    if run.fault:
        note = f"{run.fault}; {note}"
    return row(sweep.name, value, "ns", corner, bench, "pass" if verdict else "miss", note)


# Parameters that the datasheet states for every crossing as well as every corner
CROSSING_SWEEPS = ("t_cycle_min", "t_low_min", "t_setup_ce")


def check_places(sweep, base, value, places, sweeper):
    """Rows of one minimum run once at each place, and a bisection of its own where it misses."""
    if value is None:
        return [], [], []
    checks, again, failures = [], [], []

    def check(place):
        try:
            return corner_check(sweep, place, value, sweeper, base), None
        except RunError as error:
            return None, str(error)

    def bisect_again(place):
        try:
            best, worst, _ = sweeper.bisection(sweep, place)
        except RunError as error:
            return [], str(error)
        lines = sweep_rows(sweep, place, sweeper.steps, best, worst)
        for line in lines:
            line["note"] = f"worse than {base}; " + line["note"]
        return lines, None

    missed = []
    for place, (result, error) in zip(places, parallel(check, places)):
        if error:
            failures.append(error)
        else:
            checks.append(result)
            if result["status"] == "miss":
                missed.append(place)
    for lines, error in parallel(bisect_again, missed):
        if error:
            failures.append(error)
        again += lines
    return checks, again, failures


# ==== Minimum cycle at every corner ============================================
CYCLE_TABLE = "tables/timing_cycle_corners.csv"


def cycle_corner_rows(sweep, sweeper):
    """The minimum cycle bisected at each corner on its own, with the failures that stopped it."""

    def one(corner):
        try:
            best, worst, _ = sweeper.bisection(sweep, corner)
        except RunError as error:
            return [row(sweep.name, math.nan, "ns", corner, sweep.bench, "miss", "run failed: " + str(error))], str(error)
        lines = sweep_rows(sweep, corner, sweeper.steps, best, worst)
        for line in lines:
            line["note"] = "bisected at this corner on its own; " + line["note"]
        return lines, None

    rows, failures = [], []
    for lines, error in parallel(one, CORNERS):
        rows += lines
        if error:
            failures.append(error)
    return rows, failures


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
    parser.add_argument("--jobs", type=int, default=2, help=f"ngspice runs at once, at most {MAX_JOBS}")
    parser.add_argument("--out", default="build/timing")
    parser.add_argument("--csv", default=None)
    parser.add_argument("--cycle-csv", default=CYCLE_TABLE)
    parser.add_argument("--signoff-dir", default="build/signoff/sram128x32")
    parser.add_argument("--only", default="", help="comma-separated parameter names")
    parser.add_argument("--check-corners", action="store_true",
                        help="run each minimum once at the other corners")
    parser.add_argument("--check-crossings", action="store_true",
                        help=f"run {', '.join(CROSSING_SWEEPS)} once at every crossing of {CROSSINGS}")
    parser.add_argument("--cycle-corners", action="store_true",
                        help="bisect t_cycle_min at every corner on its own")
    args = parser.parse_args(argv)

    out = ROOT / args.out
    table = ROOT / (args.csv or f"tables/timing_{args.corner}.csv")
    chosen = [sweep for sweep in SWEEPS if not args.only or sweep.name in args.only.split(",")]
    if not chosen:
        parser.error(f"no parameter among {args.only}")
    sweeper = Sweeper(out, args.steps, max(1, min(args.jobs, MAX_JOBS)))
    command = " ".join(["scripts/timing_sweep.py", *(sys.argv[1:] if argv is None else argv)])
    failures = []

    crossings = []
    if args.check_crossings:
        try:
            crossings = crossing_names(ROOT / CROSSINGS)
        except RunError as error:
            failures.append(str(error))

    # one parameter from its bisection to its checks elsewhere
    def parameter(sweep):
        result = {"rows": [], "checks": [], "again": [], "crossings": [], "crossed": [], "failures": []}
        try:
            best, worst, runs = sweeper.bisection(sweep, args.corner)
        except RunError as error:
            result["failures"].append(str(error))
            result["rows"].append(row(sweep.name, math.nan, "ns", args.corner, sweep.bench, "miss",
                                      "run failed: " + str(error)))
            return result
        result["rows"] = sweep_rows(sweep, args.corner, args.steps, best, worst)
        if sweep.name == "t_cycle_min":
            result["rows"].append(clock_to_q_row(runs[sweep.high], args.corner))

        places = [corner for corner in CORNERS if corner != args.corner] if args.check_corners else []
        others = crossings if sweep.name in CROSSING_SWEEPS else []
        for key_checks, key_again, where in (("checks", "again", places), ("crossings", "crossed", others)):
            checks, again, errors = check_places(sweep, args.corner, best, where, sweeper)
            result[key_checks] += checks
            result[key_again] += again
            result["failures"] += errors
        return result

    # the minimum cycle at each corner, written out as soon as its five bisections end
    def cycle_corners(_):
        sweep = next(sweep for sweep in SWEEPS if sweep.name == "t_cycle_min")
        rows, errors = cycle_corner_rows(sweep, sweeper)
        write_table(ROOT / args.cycle_csv, rows, command)
        print(f"wrote {shown(ROOT / args.cycle_csv)}", flush=True)
        return {"failures": errors}

    tasks = [(parameter, sweep) for sweep in chosen]
    if args.cycle_corners:
        tasks.append((cycle_corners, None))
    results = parallel(lambda task: task[0](task[1]), tasks)

    rows = []
    done = [result for result in results if "rows" in result]
    for key in ("rows", "checks", "again", "crossings", "crossed"):
        for result in done:
            rows += result[key]
    for result in results:
        failures += result["failures"]

    if not args.only:
        try:
            rows += wake_rows(ROOT / args.signoff_dir)
        except RunError as error:
            failures.append(str(error))
            rows.append(row("wake_latency", math.nan, "cycles", args.corner, "wake", "miss", str(error)))

    write_table(table, rows, command)
    out.mkdir(parents=True, exist_ok=True)
    with (out / f"runs_{args.corner}.csv").open("w", newline="") as handle:
        csv.writer(handle).writerows([("parameter", "corner", "value", "status", "figures"), *sorted(sweeper.log)])

    for line in rows:
        print(f"{line['parameter']:14} {line['value']:>8} {line['unit']:6} {line['corner']:18} {line['status']:5} {line['note']}")
    for failure in failures:
        print("failed: " + failure, file=sys.stderr)
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
