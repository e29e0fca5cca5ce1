#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pattern_check.py     errors and split of a whole-circuit run
# ------------------------------------------------------------------------------
"""Reads the waveforms that benches/pattern.sp or benches/wake.sp wrote into
$SIGNOFF_DIR and prints errors, split_min_mv, sense_low_v and, for wake,
wl_max_v."""

import json
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent


class BadRun(Exception):
    """The run's data can't be judged."""


# ==== Reading ==================================================================

def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BadRun(f"{path} is missing")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    if len(names) < 2:
        raise BadRun(f"{path} has no header of vector names")
    try:
        rows = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BadRun(f"{path}: {error}") from None
    if rows.ndim != 2 or rows.shape[0] < 2 or rows.shape[1] != len(names):
        raise BadRun(f"{path} has {rows.shape} numbers for {len(names)} names")
    if np.any(~np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) < 0):
        raise BadRun(f"{path} holds a non-finite value or a time that runs back")
    return {name.lower(): rows[:, index] for index, name in enumerate(names)}


def vector(table, node):
    branch = node[2:-1] + "#branch" if node.startswith("i(") else None
    for key in (f"v({node})", node, branch):
        if key in table:
            return table[key]
    raise BadRun(f"no vector for {node}")


# ==== Signal helpers ===========================================================

def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses the level in one direction, interpolated."""
    above = signal > level
    index = np.nonzero(~above[:-1] & above[1:] if rising else above[:-1] & ~above[1:])[0]
    fraction = (level - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def value_at(time, signal, when):
    if when < time[0] or when > time[-1]:
        raise BadRun(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, signal))


class Clock:
    """Edge k of CLK is at k + 1 cycles from zero; times in the schedule are in cycles."""

    def __init__(self, time, clk, supply, edges):
        rising = crossings(time, clk, supply / 2)
        if len(rising) < edges:
            raise BadRun(f"CLK rose {len(rising)} times, the schedule has {edges} edges")
        steps = np.diff(rising)
        self.period = float(np.median(steps))
        if np.any(np.abs(steps - self.period) > 0.01 * self.period):
            raise BadRun("CLK is not periodic")
        self.first = float(rising[0])

    def at(self, cycles):
        return self.first + (cycles - 1) * self.period

    def edge(self, number):
        return self.at(number + 1)


# ==== Checks ===================================================================

def read_errors(fine, clock, accesses, supply, bits):
    """A bit read wrong or not read: Q sampled late in each read cycle."""
    time, errors = fine["time"], 0
    for access in accesses:
        if access["op"] != "read":
            continue
        when = clock.edge(access["edge"]) + 0.9 * clock.period
        for bit in bits:
            level = value_at(time, vector(fine, f"q{bit}"), when) > supply / 2
            errors += level != bool(access["value"])
    return errors


def sense_errors(fine, clock, accesses, supply, edges):
    """Sense-enable pulses per cycle: one in every read, none elsewhere."""
    time = fine["time"]
    pulses = crossings(time, vector(fine, "sae"), supply / 2)
    reads = {access["edge"] for access in accesses if access["op"] == "read"}
    bounds = [time[0]] + [clock.edge(edge) for edge in range(edges)] + [time[-1] + 1]
    errors = 0
    for edge, (start, end) in enumerate(zip(bounds[:-1], bounds[1:]), start=-1):
        count = int(np.sum((pulses >= start) & (pulses < end)))
        errors += abs(count - (edge in reads))
    return errors


def split_min(fine, clock, accesses, supply, bits):
    """Smallest split of any slice as SAE crosses 50% in a read, in mV, signed
    toward the stored value (DL high for a 1), and the lower of DL and DLB
    in that read, in V."""
    time = fine["time"]
    pulses = crossings(time, vector(fine, "sae"), supply / 2)
    smallest, lower = np.inf, np.nan
    for access in accesses:
        if access["op"] != "read":
            continue
        start = clock.edge(access["edge"])
        inside = pulses[(pulses >= start) & (pulses < start + clock.period)]
        if len(inside) == 0:
            continue
        for bit in bits:
            dl = value_at(time, vector(fine, f"xs{bit}.dl"), inside[0])
            dlb = value_at(time, vector(fine, f"xs{bit}.dlb"), inside[0])
            split = dl - dlb if access["value"] else dlb - dl
            if split < smallest:
                smallest, lower = split, min(dl, dlb)
    if not np.isfinite(smallest):
        raise BadRun("no read fired sense enable, so there is no split")
    return smallest * 1e3, lower


def cell_errors(fine, clock, checks):
    """Each check point's monitor counts the real cells that differ from their
    expected value; it is read just before the edge that the check names."""
    time, errors = fine["time"], 0
    for number, check in enumerate(checks):
        when = clock.edge(check["before_edge"]) - 0.1 * clock.period
        count = value_at(time, vector(fine, f"check{number}"), when)
        if abs(count - round(count)) > 0.01 or count < 0 or count > len(check["cells"]):
            raise BadRun(f"check {number} reads {count:.3g}, not a count of cells")
        errors += int(round(count))
    return errors


def ready_errors(fine, clock, edges, supply):
    time = fine["time"]
    return sum(value_at(time, vector(fine, "ready"), clock.edge(edge) - 0.05 * clock.period) < supply / 2 for edge in edges)


def q_zero_errors(fine, clock, times, supply, bits):
    """Q must be 0 after a release until the first read."""
    time = fine["time"]
    return sum(value_at(time, vector(fine, f"q{bit}"), clock.at(cycles)) > supply / 2 for cycles in times for bit in bits)


def release_figures(fine, clock, releases, supply):
    """Lowest VDDP just before r+1, as a share of VDD, and the highest VDD
    current from r to r+1 (the small header section's in-rush), in mA."""
    time, rail = fine["time"], vector(fine, "vddp")
    current = -vector(fine, "i(vvdd)")
    ratio, inrush = np.inf, 0.0
    for release in releases:
        start, main_on = clock.edge(release), clock.edge(release + 1)
        ratio = min(ratio, value_at(time, rail, main_on - 0.02 * clock.period) / supply)
        inside = (time >= start) & (time < main_on)
        if not np.any(inside):
            raise BadRun(f"no data between release edge {release} and the next")
        inrush = max(inrush, float(np.max(current[inside])))
    return ratio, inrush * 1e3


def wordline_peak(fine, clock, windows):
    time, peak = fine["time"], vector(fine, "wlpeak")
    highest = -np.inf
    for start, end in windows:
        inside = (time >= clock.at(start)) & (time <= clock.at(end))
        if not np.any(inside):
            raise BadRun(f"the window {start} to {end} cycles holds no data")
        highest = max(highest, float(np.max(peak[inside])))
    return highest


# ==== Main =====================================================================

def judge(bench, folder, schedule, supply):
    fine = read_table(Path(folder) / f"{bench}_fine.txt")
    bits = sorted({int(name[3:-1]) for name in fine if name.startswith("v(q") and name[3:-1].isdigit()})
    if not bits:
        raise BadRun("no Q vectors in the data")
    clock = Clock(fine["time"], vector(fine, "clk"), supply, schedule["edges"])
    accesses = schedule["accesses"]
    counts = {
        "read_errors": read_errors(fine, clock, accesses, supply, bits),
        "sense_errors": sense_errors(fine, clock, accesses, supply, schedule["edges"]),
        "cell_errors": cell_errors(fine, clock, schedule["checks"]),
        "ready_errors": ready_errors(fine, clock, schedule["ready_edges"], supply),
        "q_zero_errors": q_zero_errors(fine, clock, schedule["q_zero"], supply, bits),
    }
    figures = dict(counts)
    figures["errors"] = sum(counts.values())
    figures["split_min_mv"], figures["sense_low_v"] = split_min(fine, clock, accesses, supply, bits)
    if schedule.get("releases"):
        figures["vddp_r1_ratio"], figures["inrush_ma"] = release_figures(fine, clock, schedule["releases"], supply)
    if schedule["quiet"]:
        figures["wl_max_v"] = wordline_peak(fine, clock, schedule["quiet"])
    return figures


def main(argv):
    if len(argv) != 2 or argv[1] not in ("pattern", "wake"):
        print("usage: pattern_check.py pattern|wake", file=sys.stderr)
        return 2
    bench = argv[1]
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        schedule = json.loads((ROOT / "benches" / f"{bench}_schedule.json").read_text())
        figures = judge(bench, folder, schedule, supply)
    except (BadRun, KeyError, ValueError, OSError) as error:
        print(f"pattern_check: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
