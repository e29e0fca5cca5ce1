#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_core.py        layout of rowdrv8 and predec2to4
# ------------------------------------------------------------------------------
"""Draw rowdrv8 and predec2to4 in SKY130 and write build/gds/CELL.gds.

    python3 layout/draw_core.py [--out build/gds]
"""

import argparse
import csv
import re
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
GRID = 0.005
ROW = 2.4                         # bit-cell row pitch

# ==== Layers ===================================================================
NWELL  = (64, 20)
DIFF   = (65, 20)
TAP    = (65, 44)
POLY   = (66, 20)
LICON  = (66, 44)
LI     = (67, 20)
MCON   = (67, 44)
MET1   = (68, 20)
VIA    = (68, 44)
MET2   = (69, 20)
VIA2   = (69, 44)
MET3   = (70, 20)
NSDM   = (93, 44)
PSDM   = (94, 20)
NPC    = (95, 20)
BORDER = (235, 4)
TEXT   = {MET1: (68, 5), MET2: (69, 5)}

# ==== Rules in use =============================================================
CUT      = 0.17               # licon and mcon
CUT_STEP = 0.34               # contacts in a column
VIA_CUT  = 0.15
GATE     = 0.15
PITCH    = 0.43               # gate to gate, contacted
END      = 0.285              # diffusion past the outer gate
DIFF_GAP = 0.27
LINE     = 0.26               # metal2 line over a via
LINE_GAP = 0.14

# Heights in a row, from the gate-side edge, relative to the poly contacts at g.
# The rail side holds the supply rail, which the mirrored neighbour shares.
NEAR_Y  = 0.085               # input nearest the output, metal2 track centre
MID_Y   = 0.485
FAR_Y   = 0.885
STRAP_Y = 1.22                # bottom of the mcon row on the output straps
DOWN_Y  = -0.34               # bottom of the li strip below the poly contacts

RAIL_NETS = ("VSS", "VDDP")
UP_NETS   = ("m1",)           # joined in li along the rail side
DOWN_NETS = ("m2",)           # joined in li below the poly contacts
ROLE_Y    = {"near": NEAR_Y, "mid": MID_Y, "far": FAR_Y}


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cut(cell, layer, x, y, size=CUT):
    box(cell, layer, x - size / 2, y, x + size / 2, y + size)


def via(cell, x, yc):
    box(cell, VIA, x - VIA_CUT / 2, yc - VIA_CUT / 2, x + VIA_CUT / 2, yc + VIA_CUT / 2)


# ==== Sizes ====================================================================
def stage_sizes():
    with open(ROOT / "tables" / "decoder_sizes.csv") as handle:
        rows = csv.DictReader(line for line in handle if not line.startswith("#"))
        table = {row["stage"]: row for row in rows}

    def stage(name):
        row = table[name]
        return {"n": (float(row["wfn_um"]), int(row["nf_n"])),
                "p": (float(row["wfp_um"]), int(row["nf_p"]))}

    return {name: stage(name) for name in ("pnand", "pinv", "rnand", "rinv")}


def clamp_width():
    text = (ROOT / "cells" / "rowdrv8.spice").read_text()
    return float(re.search(r"^XMclamp\s.*?\bw=([\d.]+)", text, re.M).group(1))


# ==== Devices ==================================================================
def strips(devices):
    """Source/drain nets and gates of devices in a row of fingers.

    Each device starts on the net where the one before ended, or a new
    diffusion strip is begun (a stack input with an even finger count)."""
    out = []
    for i, (name, nets, fingers) in enumerate(devices):
        after = devices[i + 1][1] if i + 1 < len(devices) else ()

        def ends_on(start):
            return start if fingers % 2 == 0 else nets[nets[0] == start]

        if out and out[-1][0][-1] in nets:
            start = out[-1][0][-1]
        else:
            start = next((net for net in nets if ends_on(net) in after), nets[0])
            out.append(([start], []))
        cols, gates = out[-1]
        other = nets[nets[0] == start]
        for finger in range(fingers):
            gates.append(name)
            cols.append(other if finger % 2 == 0 else start)
    return out


def col_x(x, k):
    return x + END - 0.055 - CUT / 2 + k * PITCH


def gate_x(x, k):
    return x + END + GATE / 2 + k * PITCH


def strip_length(gates):
    return 2 * END + len(gates) * GATE + (len(gates) - 1) * (PITCH - GATE)


class Row:
    """One row of the cell, drawn with its gate side at y = 0 and its rail at y = height."""

    def __init__(self, cell, height, g):
        self.cell, self.h, self.g = cell, height, g
        self.top = height - 0.24          # diffusion top, poly ends 0.22 from the neighbour's
        self.pads = {}                    # device name -> pad x

    def diffusion(self, x, width, cols, gates, capped, foot=None):
        """Fingers, contacts and column li of one strip; returns its right edge."""
        cell, g, h = self.cell, self.g, self.h
        foot = g - 0.08 if foot is None else foot
        bottom = self.top - width
        right = x + strip_length(gates)
        box(cell, DIFF, x, bottom, right, self.top)
        for k in range(len(gates)):
            gx = gate_x(x, k)
            box(cell, POLY, gx - GATE / 2, foot, gx + GATE / 2, self.top + 0.13)

        for k, net in enumerate(cols):
            cx = col_x(x, k)
            low, high = bottom + 0.06, self.top - 0.06
            if capped and net not in RAIL_NETS + UP_NETS:
                high = min(high, h - 0.505)
            count = int((high - low + CUT_STEP - CUT) / CUT_STEP + 1e-6)
            y0 = snap(low + (high - low - (count * CUT_STEP - (CUT_STEP - CUT))) / 2)
            for c in range(count):
                cut(cell, LICON, cx, y0 + c * CUT_STEP)
            li0, li1 = y0 - 0.08, y0 + (count - 1) * CUT_STEP + CUT + 0.08
            if net in RAIL_NETS:
                li1 = h + 0.085
                cut(cell, MCON, cx, h - 0.085)
            elif net in UP_NETS:
                li1 = h - 0.085
            elif net in DOWN_NETS:
                li0 = g + DOWN_Y
            else:
                li0, li1 = min(li0, g + STRAP_Y), max(li1, g + STRAP_Y + CUT)
                cut(cell, MCON, cx, g + STRAP_Y)
            box(cell, LI, cx - CUT / 2, li0, cx + CUT / 2, li1)
        return right

    def gate_pads(self, x, cols, gates):
        """Poly strap and contact for each device of a strip."""
        cell, g = self.cell, self.g
        for name in dict.fromkeys(gates):
            first = gates.index(name)
            last = len(gates) - 1 - gates[::-1].index(name)
            inner = [k for k in range(first + 1, last + 1) if cols[k] not in DOWN_NETS]
            if inner:
                px = col_x(x, inner[len(inner) // 2])
            else:
                assert cols[first] not in DOWN_NETS and cols[last + 1] not in DOWN_NETS, name
                px = gate_x(x, first)
            box(cell, POLY, gate_x(x, first) - GATE / 2, g - 0.08, gate_x(x, last) + GATE / 2, g + 0.25)
            box(cell, POLY, px - 0.135, g - 0.08, px + 0.135, g + 0.25)
            self.contact(px)
            self.pads[name] = px

    def contact(self, px):
        cell, g = self.cell, self.g
        cut(cell, LICON, px, g)
        box(cell, NPC, px - 0.185, g - 0.1, px + 0.185, g + 0.27)
        box(cell, LI, px - 0.165, g, px + 0.165, g + CUT)
        cut(cell, MCON, px, g)
        box(cell, MET1, px - 0.16, g - 0.06, px + 0.16, g + 0.23)

    def rise(self, px, role):
        """Metal1 from a gate contact up to its input track, and the via."""
        yc = self.g + ROLE_Y[role]
        box(self.cell, MET1, px - 0.16, self.g - 0.06, px + 0.16, yc + 0.13)
        via(self.cell, px, yc)

    def track(self, layer, x0, x1, role):
        yc = self.g + ROLE_Y[role]
        box(self.cell, layer, x0, yc - LINE / 2, x1, yc + LINE / 2)

    def strap(self, x0, x1):
        box(self.cell, MET1, x0, self.g + STRAP_Y - 0.06, x1, self.g + STRAP_Y + CUT + 0.06)

    def tap(self, x):
        cell, h = self.cell, self.h
        box(cell, TAP, x, 0.2, x + 0.41, h)
        cx = x + 0.205
        y = 0.3
        while y + CUT <= h - 0.1 + 1e-9:
            cut(cell, LICON, cx, y)
            y += CUT_STEP
        box(cell, LI, cx - CUT / 2, 0, cx + CUT / 2, h + 0.085)
        cut(cell, MCON, cx, h - 0.085)
        return cx

    def rail(self, x0, x1):
        box(self.cell, MET1, x0, self.h - 0.17, x1, self.h + 0.17)


# ==== One row: NAND3 and inverter ==============================================
def draw_row(name, sizes, height, bus_lines, clamp=None):
    """A NAND3 of the three inputs and an inverter driving the output.

    Left to right: input bus, substrate tap, NMOS stack (far, mid, near input
    from ground), PMOS of the NAND3, well tap, inverter PMOS and NMOS, the
    clamp if any, substrate tap. The inputs reach the gates as metal2 tracks
    at three heights, so that no track crosses another gate's metal1."""
    nand, inv = sizes["nand"], sizes["inv"]
    top = height - 0.24
    # Poly contacts as near the NAND3 diffusion as the rules allow, and low
    # enough that the output straps clear the rail side's li and metal1.
    g = snap(min(top - max(nand["n"][0] + 0.36, nand["p"][0] + 0.405, (clamp or 0) + 0.36),
                 height - 0.425 - STRAP_Y - CUT))
    gi = snap(top - max(inv["n"][0] + 0.36, inv["p"][0] + 0.405))
    if g < 0.425 or gi < 0.235:
        raise SystemExit(f"{name}: the fingers do not fit a {height} um row; "
                         "lower FINGER_MAX in scripts/size_decoder.py")
    cell = gdstk.Cell(name + "_row")
    row = Row(cell, height, g)
    plan = {"g": g}

    # input bus and the tracks that cross it
    plan["lines"] = [0.2] + [0.64 + 0.4 * i for i in range(bus_lines - 1)]
    turn = plan["lines"][-1] + LINE / 2 + LINE_GAP + 0.16
    for role in ROLE_Y:
        row.track(MET1, plan["lines"][1] - 0.16, turn + 0.16, role)
        via(cell, turn, g + ROLE_Y[role])

    # substrate tap and NMOS stack
    tap_left = row.tap(turn + 0.3)
    x = tap_left + 0.205 + 0.4
    stack_x0 = x
    nf = nand["n"][1]
    stack = strips([("far", ("VSS", "m2"), nf), ("mid", ("m2", "m1"), nf), ("near", ("m1", "Y"), nf)])
    y_cols = []
    for cols, gates in stack:
        row.diffusion(x, nand["n"][0], cols, gates, capped=True)
        row.gate_pads(x, cols, gates)
        y_cols += [col_x(x, k) for k, net in enumerate(cols) if net == "Y"]
        x += strip_length(gates) + DIFF_GAP
    stack_x1 = x - DIFF_GAP
    for nets in (UP_NETS, DOWN_NETS):
        xs = []
        bx = stack_x0
        for cols, gates in stack:
            xs += [col_x(bx, k) for k, net in enumerate(cols) if net in nets]
            bx += strip_length(gates) + DIFF_GAP
        y0 = height - 0.255 if nets is UP_NETS else g + DOWN_Y
        box(cell, LI, min(xs) - CUT / 2, y0, max(xs) + CUT / 2, y0 + CUT)
    nand_n = dict(row.pads)
    row.pads.clear()

    # NAND3 PMOS, inputs in track order so that each track ends at its gate
    pnand_x0 = stack_x1 + 0.6
    w, nf = nand["p"]
    cols, gates = strips([(role, ("VDDP", "Y"), nf) for role in ("near", "mid", "far")])[0]
    pnand_x1 = row.diffusion(pnand_x0, w, cols, gates, capped=False)
    row.gate_pads(pnand_x0, cols, gates)
    y_cols += [col_x(pnand_x0, k) for k, net in enumerate(cols) if net == "Y"]
    for role in ROLE_Y:
        for px in (nand_n[role], row.pads[role]):
            if role == "near":
                via(cell, px, g + NEAR_Y)
            else:
                row.rise(px, role)
        row.track(MET2, turn - 0.16, row.pads[role] + 0.16, role)

    # well tap; the NAND output turns down here to the inverter's poly
    tap_mid = row.tap(pnand_x1 + 0.3)
    row.strap(min(y_cols) - 0.145, tap_mid + 0.145)
    box(cell, MET1, tap_mid - 0.145, gi - 0.06, tap_mid + 0.145, g + STRAP_Y + CUT + 0.06)

    # inverter
    pinv_x0 = tap_mid + 0.205 + 0.3
    w, nf = inv["p"]
    pcols, pgates = strips([("inv", ("VDDP", "WL"), nf)])[0]
    pinv_x1 = row.diffusion(pinv_x0, w, pcols, pgates, capped=False, foot=gi - 0.08)
    ninv_x0 = pinv_x1 + 0.6
    w, nf = inv["n"]
    ncols, ngates = strips([("inv", ("VSS", "WL"), nf)])[0]
    ninv_x1 = row.diffusion(ninv_x0, w, ncols, ngates, capped=False, foot=gi - 0.08)
    contacts = [col_x(pinv_x0, k) for k in range(len(pcols))] + \
               [col_x(ninv_x0, k) for k in range(len(ncols))]
    box(cell, POLY, contacts[0] - 0.135, gi - 0.08, contacts[-1] + 0.135, gi + 0.25)
    for px in contacts:
        cut(cell, LICON, px, gi)
        cut(cell, MCON, px, gi)
    box(cell, NPC, contacts[0] - 0.185, gi - 0.1, contacts[-1] + 0.185, gi + 0.27)
    box(cell, LI, contacts[0] - 0.165, gi, contacts[-1] + 0.165, gi + CUT)
    box(cell, MET1, tap_mid - 0.145, gi - 0.06, contacts[-1] + 0.16, gi + 0.23)
    wl_cols = [col_x(pinv_x0, k) for k, net in enumerate(pcols) if net == "WL"]
    x_end = ninv_x1

    # wordline clamp
    if clamp:
        clamp_x0 = ninv_x1 + DIFF_GAP
        cols, gates = strips([("clamp", ("WL", "VSS"), 1)])[0]
        x_end = row.diffusion(clamp_x0, clamp, cols, gates, capped=False)
        row.pads.clear()
        row.gate_pads(clamp_x0, cols, gates)
        plan["clamp"] = row.pads["clamp"]
        via(cell, plan["clamp"], g + NEAR_Y)

    # substrate tap, output and rails
    tap_right = row.tap(x_end + 0.4)
    width = tap_right + 0.205 + 0.2
    row.strap(min(wl_cols) - 0.145, width)
    row.rail(0.07, stack_x1 + 0.1)
    row.rail(pnand_x0 - 0.1, pinv_x1 + 0.1)
    row.rail(ninv_x0 - 0.1, width)

    # wells and implants, full height of the row
    mid = [(turn + 0.3 + 0.41 + stack_x0) / 2, (stack_x1 + pnand_x0) / 2,
           (pnand_x1 + tap_mid - 0.205) / 2, (tap_mid + 0.205 + pinv_x0) / 2,
           (pinv_x1 + ninv_x0) / 2, (x_end + tap_right - 0.205) / 2]
    edges = [tap_left - 0.205 - 0.2] + mid + [width]
    for k, layer in enumerate((PSDM, NSDM, PSDM, NSDM, PSDM, NSDM, PSDM)):
        box(cell, layer, edges[k], 0, edges[k + 1], height)
    box(cell, NWELL, pnand_x0 - 0.26, 0, pinv_x1 + 0.26, height)

    plan.update(width=width, vddp=(pinv_x0 + pinv_x1) / 2, vss=[plan["lines"][0], tap_right],
                output=g + STRAP_Y + CUT / 2, inner=(min(y_cols), g + STRAP_Y + CUT / 2))
    return cell, plan


# ==== Cells ====================================================================
def block(name, sizes, height, rows, inputs, taps, outputs, clamp=None):
    """Rows mirrored in pairs under a vertical metal2 bus; taps[i] names the
    near, mid and far input line of row i."""
    row_cell, plan = draw_row(name, sizes, height, 1 + len(inputs), clamp)
    top = gdstk.Cell(name)
    total = height * rows
    for i in range(rows):
        mirrored = i % 2 == 1
        origin = (0, height * (i + 1) if mirrored else height * i)
        top.add(gdstk.Reference(row_cell, origin, x_reflection=mirrored))

        def y(local):
            return origin[1] - local if mirrored else origin[1] + local

        for role, line in zip(ROLE_Y, taps[i]):
            via(top, plan["lines"][1 + inputs.index(line)], y(plan["g"] + ROLE_Y[role]))
        yo = y(plan["output"])
        top.add(gdstk.Label(outputs[i], (snap(plan["width"] - 0.1), snap(yo)),
                            layer=TEXT[MET1][0], texttype=TEXT[MET1][1]))

        # The NAND3 output is labelled with its schematic name, so that every
        # extraction of the cell names it as the model and probes do.
        xi, yi = plan["inner"]
        top.add(gdstk.Label(f"x{i}_y", (snap(xi), snap(y(yi))),
                            layer=TEXT[MET1][0], texttype=TEXT[MET1][1]))
        if not mirrored:
            rail = height * (i + 1)
            for x in [plan["vddp"]] + plan["vss"]:
                via(top, x, rail)

    # vertical lines and their labels
    lines = [("VSS", plan["lines"][0])] + list(zip(inputs, plan["lines"][1:])) + \
            [("VDDP", plan["vddp"]), ("VSS", plan["vss"][1])]
    if clamp:
        lines.append(("CLAMP", plan["clamp"]))
    for k, (net, x) in enumerate(lines):
        half = 0.17 if net == "VSS" else LINE / 2
        box(top, MET2, x - half, 0, x + half, total)
        if k != len(inputs) + 2:
            top.add(gdstk.Label(net, (snap(x), snap(total - 0.3)),
                                layer=TEXT[MET2][0], texttype=TEXT[MET2][1]))

    # the two ground lines joined in metal3 near the top and bottom edges
    for yc in (0.4, total - 0.4):
        box(top, MET3, plan["vss"][0] - 0.17, yc - 0.2, plan["vss"][1] + 0.17, yc + 0.2)
        for x in plan["vss"]:
            box(top, VIA2, x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)

    box(top, BORDER, 0, 0, plan["width"], total)
    top.flatten()
    return top


def rowdrv8(sizes):
    # The eight rows are one drawing, mirrored in pairs, so every wordline has
    # the same driver, strap and clamp and rises with the same delay. Each
    # row's input tracks cross the whole bus, so every predecode line carries
    # the same wire from each row it feeds.
    inputs = ["PA0", "PA1", "PA2", "PA3", "PB0", "PB1", "PC"]
    taps = [(f"PA{i % 4}", f"PB{i // 4}", "PC") for i in range(8)]
    stages = {"nand": sizes["rnand"], "inv": sizes["rinv"]}
    return block("rowdrv8", stages, ROW, 8, inputs, taps,
                 [f"WL{i}" for i in range(8)], clamp=clamp_width())


def predec2to4(sizes):
    # Four lines of two row pitches each: EN nearest the output, then A, then B.
    inputs = ["A0", "A0B", "A1", "A1B", "EN"]
    taps = [("EN", "A0B", "A1B"), ("EN", "A0", "A1B"), ("EN", "A0B", "A1"), ("EN", "A0", "A1")]
    stages = {"nand": sizes["pnand"], "inv": sizes["pinv"]}
    return block("predec2to4", stages, 2 * ROW, 4, inputs, taps, ["P0", "P1", "P2", "P3"])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    sizes = stage_sizes()
    for draw in (rowdrv8, predec2to4):
        cell = draw(sizes)
        library = gdstk.Library(unit=1e-6, precision=GRID * 1e-6 / 5)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")
        x0y0, x1y1 = cell.bounding_box()
        print(f"{cell.name}: {x1y1[0] - x0y0[0]:.3f} x {x1y1[1] - x0y0[1]:.3f} um")


if __name__ == "__main__":
    main()
