#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py        datasheet figures from a sign-off folder
# ------------------------------------------------------------------------------
import argparse
import csv
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CONFIGS = ("signoff/sram128x32.limits.toml", "signoff/sram128x32.toml")
CORNERS = ("tt", "ss_cold", "ff_hot", "sf_cold", "fs_hot")
LOGS = ("run.log", "command.log", "post.log")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
EXTRACTED = "the seven drawn cells extracted, latches, clkgen and senstim schematic"
WAVES = ("v(clk)", "v(clamp)", "v(iso)", "v(vddp)", "v(ready)", "v(sae)")


class MissingFigure(Exception):
    pass


# ==== Figures ==================================================================
def rows_by_figure(root=ROOT):
    """Row names of the configuration for each figure; one figure can feed several rows."""
    found = {}
    for name in CONFIGS:
        with open(root / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                found.setdefault(row["figure"], []).append(row)
    return found


def corner_of(place):
    """The corner that a values.csv 'where' or a run folder name starts with."""
    for corner in sorted(CORNERS, key=len, reverse=True):
        if place == corner or place.startswith(corner + " ") or place.startswith(corner + "_"):
            return corner
    return None


def from_table(folder, rows):
    """Per-corner values of the rows in spec/values.csv; samples are left out."""
    table = Path(folder) / "spec" / "values.csv"
    if not table.is_file():
        return {}
    names = {row["name"] for row in rows}
    values = {}
    with table.open() as handle:
        for line in csv.DictReader(handle):
            corner = corner_of(line["where"])
            if line["row"] in names and corner and "sample" not in line["where"]:
                values.setdefault(corner, float(line["value"]))
    return values


def from_logs(folder, bench, name):
    """Per-corner values of a figure that no row holds, from the printed 'name = number' lines."""
    values = {}
    pattern = re.compile(rf"(?m)^{re.escape(name)}\s*=\s*({NUMBER})\s*$")
    for run in sorted((Path(folder) / "spec" / bench).glob("*")):
        corner = corner_of(run.name)
        if not corner or "sample" in run.name:
            continue
        for log in LOGS:
            path = run / log
            if path.is_file() and (match := pattern.search(path.read_text(errors="replace"))):
                values.setdefault(corner, float(match[1]))
    return values


def figure(folder, qualified, rows=None):
    """{corner: value} of BENCH.NAME, from its row where one holds it and from the run logs otherwise."""
    bench, name = qualified.split(".", 1)
    held = (rows if rows is not None else rows_by_figure()).get(qualified, [])
    values = from_table(folder, held) if held else {}
    if not values:
        values = from_logs(folder, bench, name)
    if not values:
        raise MissingFigure(f"no figure {qualified} in {folder} (no row in spec/values.csv and no printed line "
                            f"under spec/{bench}/)")
    return values


def in_order(values):
    return [corner for corner in CORNERS if corner in values]


# ==== Plots ====================================================================
def footnote(axes_figure, text):
    axes_figure.text(0.01, 0.01, text, fontsize=6, color="0.3", ha="left", va="bottom", wrap=True)


def plot_wl_delay(folder, label, out, rows=None):
    values = figure(folder, "decode.t_clk_wl_ns", rows)
    corners = in_order(values)
    canvas, axes = plt.subplots(figsize=(5, 3.2))
    axes.bar(corners, [values[corner] for corner in corners], color="tab:blue")
    axes.axhline(1.3, color="tab:red", linestyle="--", label="limit 1.3 ns")
    for index, corner in enumerate(corners):
        axes.text(index, values[corner] + 0.02, f"{values[corner]:.3f}", ha="center", fontsize=7)
    axes.set_ylabel("CLK to far-end wordline (ns)")
    axes.set_ylim(0, 1.45)
    axes.legend(fontsize=7, loc="upper right")
    axes.set_title("Wordline delay per corner", fontsize=9)
    canvas.subplots_adjust(left=0.15, bottom=0.2)
    footnote(canvas, f"{label}, bench decode, every corner; {EXTRACTED}")
    canvas.savefig(out, dpi=110)
    plt.close(canvas)


def plot_model_agreement(folder, label, out, rows=None):
    try:
        model = figure(folder, "model.t_clk_wl_model_ns", rows)
        simulated = figure(folder, "model.t_clk_wl_sim_ns", rows)
        error = {corner: 100 * (model[corner] - simulated[corner]) / simulated[corner]
                 for corner in model if corner in simulated}
    except MissingFigure:
        model = simulated = None
        error = figure(folder, "model.decode_err_pct", rows)
    corners = in_order(error)
    canvas, axes = plt.subplots(figsize=(5, 3.2))
    if model:
        place = np.arange(len(corners))
        axes.bar(place - 0.2, [model[corner] for corner in corners], 0.4, label="model")
        axes.bar(place + 0.2, [simulated[corner] for corner in corners], 0.4, label="transistors")
        for index, corner in enumerate(corners):
            top = max(model[corner], simulated[corner])
            axes.text(index, top + 0.02, f"{error[corner]:+.1f}%", ha="center", fontsize=7)
        axes.set_xticks(place, corners)
        axes.set_ylabel("CLK to far-end wordline (ns)")
        axes.set_ylim(0, 1.25 * max(max(model.values()), max(simulated.values())))
        axes.legend(fontsize=7, loc="upper right")
    else:
        axes.bar(corners, [error[corner] for corner in corners])
        for limit in (10, -10):
            axes.axhline(limit, color="tab:red", linestyle="--")
        axes.set_ylabel("model decode error (%)")
    axes.set_title("Decode delay, model against transistors", fontsize=9)
    canvas.subplots_adjust(left=0.15, bottom=0.2)
    footnote(canvas, f"{label}, bench model, every corner; model against its own decode simulation "
                     f"({EXTRACTED})")
    canvas.savefig(out, dpi=110)
    plt.close(canvas)


def pfail_curves(folder):
    """{corner: [(cycle ns, log10 P_fail)]} from the model bench's printed lines."""
    pattern = re.compile(r"(?m)^log10_pfail_t(\d+)ns\s*=\s*(\S+)\s*$")
    curves = {}
    for run in sorted((Path(folder) / "spec" / "model").glob("*")):
        corner = corner_of(run.name)
        if not corner or "sample" in run.name:
            continue
        for log in LOGS:
            if (run / log).is_file():
                for cycle, word in pattern.findall((run / log).read_text(errors="replace")):
                    value = float(word) if re.fullmatch(NUMBER, word) else math.nan
                    if not math.isfinite(value):
                        raise MissingFigure(f"log10_pfail_t{cycle}ns = {word} in {run / log} is not a number")
                    curves.setdefault(corner, {})[int(cycle)] = value
    if not curves:
        raise MissingFigure(f"no figure model.log10_pfail_tNns in {folder} (no printed line under spec/model/)")
    return {corner: sorted(points.items()) for corner, points in curves.items()}


def plot_pfail(folder, label, out):
    curves = pfail_curves(folder)
    canvas, axes = plt.subplots(figsize=(5, 3.2))
    for corner in in_order(curves):
        cycles, values = zip(*curves[corner])
        axes.plot(cycles, values, marker=".", label=corner)
    axes.axhline(-9, color="tab:red", linestyle="--", label="1e-9")
    axes.axvline(10, color="0.5", linestyle=":")
    # Points far below the stretch limit say nothing more, so the axis stops at -30.
    lowest = min(value for points in curves.values() for _, value in points)
    axes.set_ylim(max(lowest, -30) - 1, 1)
    axes.set_xlabel("cycle time (ns)")
    axes.set_ylabel("log10 P_fail per bit read")
    axes.legend(fontsize=7)
    axes.set_title("Modelled read-failure probability", fontsize=9)
    canvas.subplots_adjust(left=0.15, bottom=0.22)
    footnote(canvas, f"{label}, bench model, every corner; model from same-corner block benches")
    canvas.savefig(out, dpi=110)
    plt.close(canvas)


def read_waves(path):
    lines = Path(path).read_text().splitlines()
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MissingFigure(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != len(names):
        raise MissingFigure(f"{path} is not a table of {len(names)} columns")
    return dict(zip(names, data.T))


def wake_edges(schedule=ROOT / "benches" / "wake_schedule.json"):
    """Edges e and r of the last power-down of the wake bench, in cycles."""
    down = json.loads(Path(schedule).read_text())["pd"][-1]
    return math.ceil(down[0]), math.ceil(down[1])


def plot_wake(folder, label, out, period_ns=10.0):
    path = Path(folder) / "spec" / "wake" / "tt_tclk_ns_10" / "wake_fine.txt"
    entry, release = wake_edges()
    start_ns, stop_ns = (entry - 2.5) * period_ns, (release + 4.5) * period_ns
    if not path.is_file():
        raise MissingFigure(f"no wake waveform {path}")
    waves = read_waves(path)
    missing = [name for name in (*WAVES, "time", "i(vvdd)") if name not in waves]
    if missing:
        raise MissingFigure(f"{path} has no column {', '.join(missing)}")
    time = waves["time"] * 1e9
    keep = (time >= start_ns) & (time <= stop_ns)
    canvas, panes = plt.subplots(len(WAVES) + 1, 1, figsize=(6, 6), sharex=True)
    for pane, name in zip(panes, WAVES):
        pane.plot(time[keep], waves[name][keep], linewidth=0.8)
        pane.set_ylabel(name[2:-1].upper(), fontsize=7, rotation=0, ha="right")
        pane.set_ylim(-0.2, 2.1)
        pane.tick_params(labelsize=6)
    panes[-1].plot(time[keep], -waves["i(vvdd)"][keep] * 1e3, linewidth=0.8, color="tab:red")
    panes[-1].set_ylabel("I(VDD)\nmA", fontsize=7, rotation=0, ha="right")
    panes[-1].tick_params(labelsize=6)
    panes[-1].set_xlabel("time (ns)", fontsize=7)
    marks = {"e": entry, "e+1": entry + 1, "e+2": entry + 2, "r": release, "r+1": release + 1, "r+2": release + 2}
    for text, edge in marks.items():
        for pane in panes:
            pane.axvline(edge * period_ns, color="0.7", linewidth=0.5, linestyle=":")
        panes[0].text(edge * period_ns, 2.25, text, fontsize=6, ha="center")
    panes[0].set_title("Power-down and release at 100 MHz", fontsize=9, pad=12)
    canvas.subplots_adjust(left=0.14, bottom=0.1, hspace=0.15)
    footnote(canvas, f"{label}, bench wake, tt, tclk_ns=10; {EXTRACTED}")
    canvas.savefig(out, dpi=110)
    plt.close(canvas)


# ==== Main =====================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from a sign-off folder")
    parser.add_argument("folder", nargs="?", default="build/signoff/sram128x32")
    parser.add_argument("--label", default=None, help="how the footnotes name the run")
    parser.add_argument("--out", default="doc")
    args = parser.parse_args(argv)

    folder = Path(args.folder)
    if not folder.is_absolute():
        folder = ROOT / folder
    if not (folder / "spec").is_dir():
        print(f"plot_datasheet: {folder} holds no spec folder of a sign-off run", file=sys.stderr)
        return 1
    label = args.label or f"signoff/sram128x32.toml, sign-off folder {args.folder}"
    out = ROOT / args.out if not Path(args.out).is_absolute() else Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows = rows_by_figure()

    plots = {
        "wl_delay.png": lambda path: plot_wl_delay(folder, label, path, rows),
        "model_agreement.png": lambda path: plot_model_agreement(folder, label, path, rows),
        "pfail.png": lambda path: plot_pfail(folder, label, path),
        "wake.png": lambda path: plot_wake(folder, label, path),
    }
    failed = []
    for name, draw in plots.items():
        try:
            draw(out / name)
            print(f"wrote {out / name}")
        except MissingFigure as error:
            failed.append(name)
            print(f"plot_datasheet: {name} not drawn: {error}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
