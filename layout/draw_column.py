#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_column.py        layout of the column slice leaves
# ------------------------------------------------------------------------------
"""Draw precharge, colmux2, wdrv and senseamp and write build/gds/CELL.gds.

    python3 layout/draw_column.py [--out build/gds]
"""

import argparse
import sys
from pathlib import Path

import gdstk

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw_core import (BORDER, CUT, CUT_STEP, DIFF, GATE, GRID, LI, LICON, MCON, MET1, MET2,  # noqa: E402
                       MET3, NPC, NSDM, NWELL, PITCH, POLY, PSDM, ROOT, TAP, TEXT, VIA, VIA2, box,
                       cut, snap, via)

SLICE  = 6.4                  # two bit-cell columns
COLUMN = 3.2
LINE   = 0.26                 # horizontal metal1 lines and vertical metal2
HALF   = PITCH / 2            # contact column to gate centre
EDGE   = 0.145                # contact column centre to diffusion end

# Vertical metal2 of the slice
BL_X  = {"BL0": 0.8, "BLB0": 2.4, "BL1": 4.0, "BLB1": 5.6}
DL_X  = {"DL": 1.6, "DLB": 4.8}


# ==== Primitives ===============================================================
def strip(cell, cols, y0, width):
    """Diffusion with a contact column at each x of cols and a gate between each
    pair; returns the gate centres and the li span of the columns."""
    y1 = y0 + width
    box(cell, DIFF, cols[0] - EDGE, y0, cols[-1] + EDGE, y1)
    gates = [(a + b) / 2 for a, b in zip(cols, cols[1:])]
    for gx in gates:
        box(cell, POLY, gx - GATE / 2, y0 - 0.13, gx + GATE / 2, y1 + 0.13)

    low, high = y0 + 0.06, y1 - 0.06
    count = int((high - low + CUT_STEP - CUT) / CUT_STEP + 1e-6)
    first = snap(low + (high - low - (count * CUT_STEP - (CUT_STEP - CUT))) / 2)
    span = (first - 0.08, first + (count - 1) * CUT_STEP + CUT + 0.08)
    for cx in cols:
        for k in range(count):
            cut(cell, LICON, cx, first + k * CUT_STEP)
        box(cell, LI, cx - CUT / 2, span[0], cx + CUT / 2, span[1])
    return gates, span


def poly_contact(cell, px, g, landed=True):
    """Poly pad, contact and li, with the mcon above it; g is the cut's bottom."""
    box(cell, POLY, px - 0.135, g - 0.08, px + 0.135, g + 0.25)
    cut(cell, LICON, px, g)
    box(cell, NPC, px - 0.185, g - 0.1, px + 0.185, g + 0.27)
    box(cell, LI, px - 0.165, g, px + 0.165, g + CUT)
    if landed:
        cut(cell, MCON, px, g)


def li_column(cell, x, y0, y1):
    box(cell, LI, x - CUT / 2, y0, x + CUT / 2, y1)


def landing(cell, x, yc):
    """mcon from a li column onto metal1 centred at yc."""
    cut(cell, MCON, x, yc - CUT / 2)


def hline(cell, layer, x0, x1, yc, width=LINE):
    box(cell, layer, x0, yc - width / 2, x1, yc + width / 2)


def vline(cell, x, y0, y1):
    box(cell, MET2, x - LINE / 2, y0, x + LINE / 2, y1)


def stub(cell, x_contact, x_via, yc):
    """Metal1 from a contact column to a metal2 line, with the via."""
    if x_contact < x_via:
        hline(cell, MET1, x_contact - 0.145, x_via + 0.16, yc)
    else:
        hline(cell, MET1, x_via - 0.16, x_contact + 0.145, yc)
    landing(cell, x_contact, yc)
    via(cell, x_via, yc)


def pad(cell, x, yc):
    """mcon and via stacked, for a contact column under its own metal2."""
    box(cell, MET1, x - 0.13, yc - 0.16, x + 0.13, yc + 0.16)
    landing(cell, x, yc)
    via(cell, x, yc)


def tap_row(cell, x0, x1, yc, implant):
    """Substrate or well tap strip with its li and mcons. The implant reaches
    0.2 um past the tap, to the cell edge when the tap starts 0.2 um in, so
    that the implants of slices side by side abut."""
    box(cell, TAP, x0, yc - 0.205, x1, yc + 0.205)
    count = int((x1 - x0 - 0.24 - CUT) / CUT_STEP) + 1
    start = snap((x0 + x1) / 2 - (count - 1) * CUT_STEP / 2)
    for k in range(count):
        cut(cell, LICON, start + k * CUT_STEP, yc - CUT / 2)
        if k % 2 == 0:
            cut(cell, MCON, start + k * CUT_STEP, yc - CUT / 2)
    box(cell, LI, start - CUT / 2 - 0.08, yc - CUT / 2,
        start + (count - 1) * CUT_STEP + CUT / 2 + 0.08, yc + CUT / 2)
    box(cell, implant, x0 - 0.2, yc - 0.33, x1 + 0.2, yc + 0.33)


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))


# ==== Precharge ================================================================
def precharge():
    # The pull-ups share their VDDP column between BL and BLB, and the
    # equalizer sits in its own narrower strip below, so the cell is mirror
    # symmetric about its centre and BL and BLB see the same junctions.
    cell = gdstk.Cell("precharge")
    width, height = COLUMN, 4.05
    mid = COLUMN / 2
    bl, blb = 0.8, 2.4

    # PREB line and its contact on the equalizer gate
    preb_y = 0.2
    hline(cell, MET1, 0, width, preb_y)
    poly_contact(cell, mid, preb_y - CUT / 2)

    # equalizer
    eq_y, eq_w = 0.52, 0.84
    eq_cols = [mid - HALF, mid + HALF]
    (eq_gate,), eq_span = strip(cell, eq_cols, eq_y, eq_w)
    box(cell, POLY, eq_gate - GATE / 2, preb_y - CUT / 2, eq_gate + GATE / 2, eq_y)

    # pull-ups
    pu_y, pu_w = 1.68, 1.5
    pu_cols = [mid - PITCH, mid, mid + PITCH]
    pu_gates, pu_span = strip(cell, pu_cols, pu_y, pu_w)
    box(cell, POLY, pu_gates[0] - GATE / 2, 1.45, pu_gates[1] + GATE / 2, 1.60)

    # BL and BLB joined in li between the strips, then up to metal2
    jog = (eq_span[1], eq_span[1] + CUT)
    for upper, lower in ((pu_cols[0], eq_cols[0]), (pu_cols[2], eq_cols[1])):
        x0, x1 = sorted((upper, lower))
        box(cell, LI, x0 - CUT / 2, jog[0], x1 + CUT / 2, jog[1])
        li_column(cell, upper, jog[0], pu_span[0])
    line_y = pu_y + pu_w / 2
    stub(cell, pu_cols[0], bl, line_y)
    stub(cell, pu_cols[2], blb, line_y)
    vline(cell, bl, 0, height)
    vline(cell, blb, 0, height)

    # well tap and VDDP rail
    rail_y = 3.655
    tap_row(cell, 0.2, width - 0.2, rail_y, NSDM)
    hline(cell, MET1, 0, width, rail_y, 0.3)
    li_column(cell, mid, pu_span[1] - 0.1, rail_y)

    # implant and well
    box(cell, PSDM, pu_cols[0] - EDGE - 0.125, eq_y - 0.125, pu_cols[2] + EDGE + 0.125, pu_y + pu_w + 0.125)
    box(cell, NWELL, 0, 0, width, height)

    label(cell, "BL", MET2, bl, height - 0.2)
    label(cell, "BLB", MET2, blb, height - 0.2)
    label(cell, "PREB", MET1, 0.3, preb_y)
    label(cell, "VDDP", MET1, 0.15, rail_y)
    box(cell, BORDER, 0, 0, width, height)
    return cell


# ==== Column mux ===============================================================
def colmux2():
    # Each data line has one NMOS and one PMOS strip, with the data line in the
    # shared middle column, and the DLB half is the mirror image of the DL
    # half. The column inputs of the NMOS strips are swapped against the PMOS
    # strips, so that one straight poly line carries CS (left) or CSB (right)
    # through both devices.
    cell = gdstk.Cell("colmux2")
    width, height = SLICE, 5.3

    # ground rail and substrate tap
    vss_y = 0.35
    tap_row(cell, 0.2, width - 0.2, vss_y, PSDM)
    hline(cell, MET1, 0, width, vss_y, 0.3)

    n_y, n_w = 0.85, 1.5
    p_y, p_w = 3.40, 1.0
    n_rows = {"BL0": 1.25, "BLB1": 1.25, "BL1": 1.65, "BLB0": 2.05}
    p_rows = {"BL0": 3.52, "BLB1": 3.52, "BL1": 3.92, "BLB0": 4.32}
    csb_g, cs_g = 2.59, 2.99
    dl_y = 0.80

    for data, near, far in (("DL", "BL0", "BL1"), ("DLB", "BLB0", "BLB1")):
        xc = DL_X[data]
        cols = [xc - PITCH, xc, xc + PITCH]

        # PMOS with CS on the left gate; NMOS with its inputs swapped
        gates, n_span = strip(cell, cols, n_y, n_w)
        strip(cell, cols, p_y, p_w)
        for gx in gates:
            box(cell, POLY, gx - GATE / 2, n_y + n_w, gx + GATE / 2, p_y)

        # CS and CSB poly contacts between the strips
        poly_contact(cell, gates[0] - 0.03, cs_g)
        poly_contact(cell, gates[1] + 0.03, csb_g)
        box(cell, NPC, gates[0] - 0.215, csb_g - 0.1, gates[1] + 0.215, cs_g + 0.27)

        # column inputs onto their metal2
        for x, net in ((cols[0], near), (cols[2], far)):
            stub(cell, x, BL_X[net], p_rows[net])
        for x, net in ((cols[0], far), (cols[2], near)):
            stub(cell, x, BL_X[net], n_rows[net])

        # data line, at the PMOS strip and below the NMOS strip
        pad(cell, xc, p_rows["BL0"])
        li_column(cell, xc, dl_y - CUT / 2, n_span[0] + 0.1)
        pad(cell, xc, dl_y)
        vline(cell, xc, 0, p_rows["BL0"] + 0.16)
        label(cell, data, MET2, xc, 0.2)

    for net, x in BL_X.items():
        vline(cell, x, n_rows[net] - 0.16, height)
        label(cell, net, MET2, x, height - 0.2)

    # CS and CSB lines
    for name, g in (("CS", cs_g), ("CSB", csb_g)):
        hline(cell, MET1, 0, width, g + CUT / 2)
        label(cell, name, MET1, 0.3, g + CUT / 2)

    # well tap and VDDP rail
    vddp_y = 4.875
    tap_row(cell, 0.2, width - 0.2, vddp_y, NSDM)
    hline(cell, MET1, 0, width, vddp_y, 0.3)

    # implants and well
    box(cell, NSDM, 0.2, n_y - 0.125, width - 0.2, n_y + n_w + 0.125)
    box(cell, PSDM, 0.2, p_y - 0.125, width - 0.2, p_y + p_w + 0.125)
    box(cell, NWELL, 0, 3.0, width, height)

    label(cell, "VSS", MET1, 0.3, vss_y)
    label(cell, "VDDP", MET1, 0.3, vddp_y)
    box(cell, BORDER, 0, 0, width, height)
    return cell


# ==== Write driver =============================================================
def wdrv():
    # Each side is one NMOS stack in two fingers around its data line:
    # VSS, data gate, inner node, WEN, data line, and mirrored back out.
    # VDDP only crosses the cell as a rail for the slices beside it.
    cell = gdstk.Cell("wdrv")
    width, height = SLICE, 3.65

    vss_y = 0.35
    tap_row(cell, 0.2, width - 0.2, vss_y, PSDM)
    hline(cell, MET1, 0, width, vss_y, 0.3)

    dt_y, dc_y = 0.77, 1.17
    pad_g = dc_y - CUT / 2
    s_y, s_w = 1.675, 1.0
    wen_g = 2.91

    for data, x in DL_X.items():
        cols = [x + k * PITCH for k in (-2, -1, 0, 1, 2)]
        gates, span = strip(cell, cols, s_y, s_w)

        # data gates joined below the strip, WEN gates above it
        box(cell, POLY, gates[0] - GATE / 2, pad_g - 0.08, gates[3] + GATE / 2, pad_g + 0.25)
        for gx in (gates[0], gates[3]):
            box(cell, POLY, gx - GATE / 2, pad_g, gx + GATE / 2, s_y)
        # DT is taken down in li under the DC line
        poly_contact(cell, x, pad_g, landed=data == "DL")
        if data == "DLB":
            li_column(cell, x, dt_y - CUT / 2, pad_g + CUT)
            landing(cell, x, dt_y)
        box(cell, POLY, gates[1] - GATE / 2, s_y + s_w + 0.08, gates[2] + GATE / 2, wen_g + 0.25)
        poly_contact(cell, x, wen_g)

        # sources down to the ground rail, inner nodes joined, data line up
        for cx in (cols[0], cols[4]):
            li_column(cell, cx, vss_y, span[0] + 0.1)
        low, high = s_y + 0.16, s_y + s_w - 0.16
        hline(cell, MET1, cols[1] - 0.145, cols[3] + 0.145, low)
        landing(cell, cols[1], low)
        landing(cell, cols[3], low)
        pad(cell, x, high)
        vline(cell, x, 0, height)
        label(cell, data, MET2, x, height - 0.2)

    # DT and DC belong to this bit alone, so they stop short of the cell's
    # sides and do not join the next slice's
    for name, yc in (("DT", dt_y), ("DC", dc_y)):
        hline(cell, MET1, 0.4, width - 0.4, yc)
        label(cell, name, MET1, 0.6, yc)
    hline(cell, MET1, 0, width, wen_g + CUT / 2)
    label(cell, "WEN", MET1, 0.3, wen_g + CUT / 2)

    vddp_y = 3.415
    hline(cell, MET1, 0, width, vddp_y, 0.3)
    label(cell, "VDDP", MET1, 0.3, vddp_y)
    label(cell, "VSS", MET1, 0.3, vss_y)

    box(cell, NSDM, 0.2, s_y - 0.125, width - 0.2, s_y + s_w + 0.125)
    box(cell, BORDER, 0, 0, width, height)
    return cell


# ==== Sense amplifier =========================================================
SA_WIDTH  = 6.4
SA_LABEL  = {MET1: TEXT[MET1], MET2: TEXT[MET2]}

# Device widths, as in cells/senseamp.spice
TAIL_W    = 1.2
PAIR_W    = 2.0
LATCH_N_W = 1.5
INV_P_W   = 1.68
INV_N_W   = 0.84

# Matching kept by the drawing
# The input pair is interdigitated in one row (A B A B) with a tail dummy at
# both ends. The latch is four rows, NMOS, PMOS, PMOS, NMOS, each NMOS finger
# on one poly line with the PMOS finger below or above it, so that each latch
# pair is common-centroid over two rows. Every latch row has a dummy at both
# ends of the pair; the upper PMOS row carries the x1 and x2 reset devices
# beyond its dummies. The extraction holds no process gradient, so the cell's systematic
# offset comes from its wiring alone: every row is drawn as a mirror image
# about x = 3.2 with outn and outp, x1 and x2, DL and DLB exchanged. Where two
# nets must cross the centre line on two tracks, the lower half of the latch
# is the upper half turned over, or the tracks change level at the centre, so
# that each net gets one track of each kind. The NMOS latch dummies are
# ground islands of their own, because a dummy on the x1 or x2 diffusion is
# extracted with unequal junction areas on its two sides.


class SenseampLayout:
    """Shapes are placed with the top edge at y = 0 and shifted up at the end."""

    def __init__(self):
        self.cell = gdstk.Cell("senseamp_body")
        self.npc = {}

    # ==== Primitives ===========================================================
    def rect(self, layer, x0, y0, x1, y1):
        box(self.cell, layer, min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))

    def li(self, x, y0, y1):
        self.rect(LI, x - 0.085, min(y0, y1) - 0.085, x + 0.085, max(y0, y1) + 0.085)

    def mcon(self, x, y):
        self.rect(MCON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)

    def via(self, x, y):
        self.rect(VIA, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
        self.rect(MET1, x - 0.16, y - 0.13, x + 0.16, y + 0.13)
        self.rect(MET2, x - 0.13, y - 0.16, x + 0.13, y + 0.16)

    def via2(self, x, y):
        self.rect(VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        self.rect(MET2, x - 0.14, y - 0.185, x + 0.14, y + 0.185)
        self.rect(MET3, x - 0.17, y - 0.17, x + 0.17, y + 0.17)

    def track(self, y, *xs):
        self.rect(MET1, min(xs) - 0.16, y - 0.13, max(xs) + 0.16, y + 0.13)

    def spine(self, x, *ys):
        self.rect(MET2, x - 0.13, min(ys) - 0.16, x + 0.13, max(ys) + 0.16)

    def label(self, layer, text, x, y):
        layer_number, texttype = SA_LABEL[layer]
        self.cell.add(gdstk.Label(text, (round(x / GRID) * GRID, round(y / GRID) * GRID),
                                  layer=layer_number, texttype=texttype))

    def tap_rail(self, y):
        """Tap strip across the cell under a metal1 rail; the implant comes with the band."""
        self.rect(TAP, 0.2, y - 0.205, SA_WIDTH - 0.2, y + 0.205)
        xs = [0.4 + 0.34 * k for k in range(int((SA_WIDTH - 0.8) / 0.34) + 1)]
        for k, x in enumerate(xs):
            self.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
            if k % 2 == 0:
                self.mcon(x, y)
        self.rect(LI, xs[0] - 0.165, y - 0.085, xs[-1] + 0.165, y + 0.085)
        self.rect(MET1, 0, y - 0.17, SA_WIDTH, y + 0.17)

    # ==== Devices ==============================================================
    def strip(self, x0, top, width, items, pads, span=None):
        """One diffusion strip of fingers.

        items alternate columns and gates: a column is a net, None for an inner
        node left uncontacted, or (net, extra) to widen it; a gate is (net, l).
        pads is "up" or "down" for a poly contact above or below each gate,
        or None where the caller joins the gate to another strip. span gives
        the diffusion's own ends where it steps to another width."""
        bottom = top - width

        def parts(item):
            return item if isinstance(item, tuple) else (item, 0.0)

        def flare(length):
            return max(0.0, (0.27 - length) / 2)

        cols, gates = [], []
        net, extra = parts(items[0])
        cols.append((x0 + 0.145, net))
        left = x0 + 0.285 + extra
        for k in range(1, len(items), 2):
            gnet, length = items[k]
            gates.append((left + length / 2, gnet, length))
            right = left + length
            net, extra = parts(items[k + 1])
            if k + 2 < len(items):
                space = max(0.28, 0.21 + flare(length) + flare(items[k + 2][1])) + extra
                cols.append((right + space / 2, net))
                left = right + space
            else:
                cols.append((right + 0.14 + extra, net))
                end = right + 0.285 + extra
        left_edge, right_edge = span or (x0, end)
        self.rect(DIFF, left_edge, bottom, right_edge, top)

        # contacts, centred in each column
        count = int((width - 0.12 - 0.17) / 0.34 + 1e-6) + 1
        y0 = bottom + (width - (count * 0.34 - 0.17)) / 2
        spans = {}
        for cx, net in cols:
            if net is None:
                continue
            for c in range(count):
                self.rect(LICON, cx - 0.085, y0 + c * 0.34, cx + 0.085, y0 + c * 0.34 + 0.17)
            self.rect(LI, cx - 0.085, y0 - 0.08, cx + 0.085, y0 + (count - 1) * 0.34 + 0.25)
            spans[cx] = (y0 + 0.085, y0 + (count - 1) * 0.34 + 0.085)

        pad_y = {"up": top + 0.355, "down": bottom - 0.355, None: None}[pads]
        for gx, gnet, length in gates:
            low, high = bottom - 0.13, top + 0.13
            if pads:
                self.pad(gx, length, pad_y)
                low, high = min(low, pad_y), max(high, pad_y)
            self.rect(POLY, gx - length / 2, low, gx + length / 2, high)
        return {"cols": [(x, n, spans.get(x)) for x, n in cols],
                "gates": [(x, n) for x, n, _ in gates],
                "pad_y": pad_y, "top": top, "bottom": bottom, "end": end}

    def pad(self, gx, length, y):
        half = max(length, 0.27) / 2
        self.rect(POLY, gx - half, y - 0.165, gx + half, y + 0.165)
        self.rect(LICON, gx - 0.085, y - 0.085, gx + 0.085, y + 0.085)
        self.rect(LI, gx - 0.085, y - 0.165, gx + 0.085, y + 0.165)
        low, high = self.npc.get(y, (gx, gx))
        self.npc[y] = (min(low, gx), max(high, gx))

    def cross(self, upper, lower):
        """Shared gates and drains of the upper latch half from the NMOS down to
        the PMOS. Between their contacts both gates narrow to 0.15 um on their
        outer side and both drains step 0.2 um towards the centre."""
        for gx, edge in ((2.2, 2.05), (4.2, 4.2)):
            self.rect(POLY, gx - 0.15, upper - 0.13, gx + 0.15, upper)
            self.rect(POLY, gx - 0.15, lower, gx + 0.15, lower + 0.13)
            self.rect(POLY, edge, lower, edge + 0.15, upper)
        self.rect(POLY, 2.05, upper - 0.52, 2.35, upper)
        self.rect(POLY, 4.05, lower, 4.35, lower + 0.52)
        for cx, jx in ((2.49, 2.69), (3.91, 3.71)):
            for y in (upper, lower):
                self.rect(LI, min(cx, jx) - 0.085, y - 0.13, max(cx, jx) + 0.085, y + 0.13)
            self.li(jx, upper, lower)

    def finish_npc(self):
        for y, (low, high) in self.npc.items():
            self.rect(NPC, low - 0.185, y - 0.185, high + 0.185, y + 0.185)

    # ==== Wiring helpers =======================================================
    def col(self, strip, net):
        return [(x, span) for x, n, span in strip["cols"] if n == net]

    def gate(self, strip, net):
        return [x for x, n in strip["gates"] if n == net]

    def cols_to(self, strips, net, y, reach=None):
        """Columns of a net to a track at y, each li stub carried on to reach."""
        xs = []
        for strip in strips:
            for x, span in self.col(strip, net):
                far = y if reach is None else reach
                self.li(x, (span[0] + span[1]) / 2, far)
                self.li(x, (span[0] + span[1]) / 2, y)
                self.mcon(x, y)
                xs.append(x)
        return xs

    def gates_to(self, strips, net, y, reach=None):
        xs = []
        for strip in strips:
            for x in self.gate(strip, net):
                self.li(x, strip["pad_y"], y if reach is None else reach)
                self.li(x, strip["pad_y"], y)
                self.mcon(x, y)
                xs.append(x)
        return xs

    def stubs(self, strips, net, y):
        """Li from the columns of a net out to y, a rail or another net's reach."""
        for strip in strips:
            for x, span in self.col(strip, net):
                self.li(x, (span[0] + span[1]) / 2, y)


def senseamp():
    d = SenseampLayout()
    w = SA_WIDTH

    # ==== Tail and sense enable ================================================
    # The tail device is drawn across the centre line, gate horizontal and
    # contacted at both ends, so that it and its SAE wiring are symmetric.
    d.tap_rail(-0.495)
    tail_top = -1.0
    tail_left, tail_right = 3.2 - TAIL_W / 2, 3.2 + TAIL_W / 2
    d.rect(DIFF, tail_left, tail_top - 0.72, tail_right, tail_top)
    gate_y = tail_top - 0.36
    tail_pads = (tail_left - 0.275, tail_right + 0.275)
    d.rect(POLY, tail_pads[0] - 0.135, gate_y - 0.075, tail_pads[1] + 0.135, gate_y + 0.075)
    for x in tail_pads:
        d.rect(POLY, x - 0.135, gate_y - 0.165, x + 0.135, gate_y + 0.165)
        d.rect(LICON, x - 0.085, gate_y - 0.085, x + 0.085, gate_y + 0.085)
        d.rect(NPC, x - 0.185, gate_y - 0.185, x + 0.185, gate_y + 0.185)
    tail_cuts = [3.2 + 0.34 * k for k in range(-int((TAIL_W - 0.4) / 0.68), int((TAIL_W - 0.4) / 0.68) + 1)]
    for y in (tail_top - 0.145, tail_top - 0.575):
        for x in tail_cuts:
            d.rect(LICON, x - 0.085, y - 0.085, x + 0.085, y + 0.085)
        d.rect(LI, tail_cuts[0] - 0.165, y - 0.085, tail_cuts[-1] + 0.165, y + 0.085)
    d.li(3.2, tail_top - 0.145, -0.495)
    sae_y = tail_top - 1.02
    for x in tail_pads:
        d.li(x, gate_y + 0.08, sae_y)
        d.mcon(x, sae_y)
    d.rect(MET1, 0, sae_y - 0.13, w, sae_y + 0.13)
    d.via(3.2, sae_y)
    d.via2(3.2, sae_y)

    # ==== Input pair ===========================================================
    # Both data lines come down in metal2 to the same depth. DL's gates are
    # joined on the upper track and DLB's on the lower one, whose stubs carry
    # on to the upper track as dead ends. Ground lines above and below keep
    # SAE and the tail off both tracks alike.
    shield_y = sae_y - 0.4
    dl_y = shield_y - 0.4
    dlb_y = dl_y - 0.4
    pad_in = dlb_y - 0.8
    for y in (shield_y, dlb_y - 0.4):
        d.rect(MET1, 0, y - 0.13, w, y + 0.13)
    rows_in = [d.strip(0.305, pad_in - 0.355, PAIR_W, ["tail", ("tail", 0.45), "tail", ("DL", 0.45), "x1"], "up"),
               d.strip(2.325, pad_in - 0.355, PAIR_W, ["x2", ("DLB", 0.45), "tail", ("DL", 0.45), "x1"], "up"),
               d.strip(4.345, pad_in - 0.355, PAIR_W, ["x2", ("DLB", 0.45), "tail", ("tail", 0.45), "tail"], "up")]
    d.track(dl_y, 1.6, *d.gates_to(rows_in, "DL", dl_y))
    d.track(dlb_y, 4.8, *d.gates_to(rows_in, "DLB", dlb_y, reach=dl_y))
    d.via(1.6, dl_y)
    d.via(4.8, dlb_y)
    for x in (1.6, 4.8):
        d.rect(MET2, x - 0.13, 0, x + 0.13, dlb_y - 0.16)

    # The end dummies have their gates on the tail, because LVS drops a dummy
    # only where gate, source and drain share one net.
    d.li(3.2, tail_top - 0.575, pad_in)
    xs = d.gates_to(rows_in, "tail", pad_in) + d.cols_to(rows_in, "tail", pad_in)
    d.track(pad_in, *xs)

    # ==== x1 and x2 ============================================================
    # The outer drains of the pair drop straight onto the first latch row, the
    # inner ones reach two tracks, and metal2 takes each net on to the second
    # latch row on its far side. The tracks change level at the centre line,
    # x1 upper on the left and x2 upper on the right, so that both see the
    # pair above and the latch below alike; x1 passes under x2 in li.
    in_bottom = rows_in[0]["bottom"]
    x1_y = in_bottom - 0.35
    x2_y = x1_y - 0.4
    n1_top = x2_y - 0.355
    mid_in = in_bottom + PAIR_W / 2
    d.li(3.93, mid_in, x2_y)
    d.li(2.47, mid_in, x2_y)
    d.li(2.81, x1_y, x2_y)
    d.rect(LI, 2.725, x2_y - 0.085, 4.015, x2_y + 0.085)
    for x, y in ((1.91, x1_y), (2.81, x1_y), (4.49, x1_y), (2.47, x2_y), (3.93, x2_y)):
        d.mcon(x, y)
    d.track(x1_y, 1.91, 2.81)
    d.track(x2_y, 3.93, 4.49)
    d.rect(MET1, 3.12, x1_y - 0.13, 4.65, x1_y + 0.13)
    d.rect(MET1, 1.75, x2_y - 0.13, 3.38, x2_y + 0.13)
    d.rect(MET1, 3.12, x2_y, 3.38, x1_y)
    d.via(4.49, x2_y)
    d.via(1.91, x2_y)

    # Ground in metal2 under the SAE trunk where x1 and x2 cross. Without it
    # the trunk sees x2's metal1 jog and not x1's li, and SAE's edge kicks x2
    # alone, about 0.9 mV of systematic offset.
    d.rect(MET2, 2.98, x2_y - 0.3, 3.42, dlb_y - 0.24)
    d.via(3.2, dlb_y - 0.4)

    # ==== Latch, upper half ====================================================
    # NMOS above PMOS on shared poly, XM3a and XM5a left, XM4a and XM6a right.
    def nmos_row(top, left, right):
        return [d.strip(0.625, top, LATCH_N_W, ["VSS", ("VSS", 0.3), "VSS"], None),
                d.strip(1.765, top, LATCH_N_W, left, None),
                d.strip(3.765, top, LATCH_N_W, right, None),
                d.strip(4.905, top, LATCH_N_W, ["VSS", ("VSS", 0.3), "VSS"], None)]

    n1 = nmos_row(n1_top, ["x1", ("outp", 0.3), "outn"], ["outp", ("outn", 0.3), "x2"])
    n1_bottom = n1_top - LATCH_N_W
    d.li(1.91, mid_in, n1_top - LATCH_N_W / 2)
    d.li(4.49, mid_in, n1_top - LATCH_N_W / 2)

    # ground dummies, out to the edges on the lower track level
    for gx in (1.06, 5.34):
        d.rect(POLY, gx - 0.15, n1_top, gx + 0.15, x2_y)
        d.pad(gx, 0.3, x2_y)
        d.rect(LI, gx - 0.375, x2_y - 0.165, gx + 0.375, x2_y + 0.165)
    for x in (0.77, 1.35, 5.05, 5.63):
        d.li(x, n1_top - LATCH_N_W / 2, x2_y)
        d.mcon(x, x2_y)
    d.rect(MET1, 0, x2_y - 0.13, 1.51, x2_y + 0.13)
    d.rect(MET1, 4.89, x2_y - 0.13, w, x2_y + 0.13)

    # Between the rows the gate of each side meets the drain of the other on
    # two tracks, outp nearer the NMOS. The lower half is this half turned
    # over with the nets exchanged, so that outn and outp each get one track
    # of each kind.
    ya = n1_bottom - 0.355
    yc = ya - 0.4
    yb = yc - 0.4
    p1_top = yb - 0.355
    d.cross(n1_bottom, p1_top)
    d.pad(2.15, 0.3, ya)
    d.pad(4.25, 0.3, yb)
    d.track(ya, 2.15, 3.71)
    d.track(yb, 2.69, 4.25)
    for x, y in ((2.15, ya), (3.71, ya), (2.69, yb), (4.25, yb)):
        d.mcon(x, y)

    # PMOS row: XM10, dummy, XM5a | XM6a, dummy, XM9, the x1 and x2 resets
    # in strips of their own at the ends.
    p1 = [d.strip(0.18, p1_top, 0.42, ["VDDP", ("SAE", 0.15), "x2"], None),
          d.strip(1.185, p1_top, 0.5, ["VDDP", ("VDDP", 0.3), "VDDP", ("outp", 0.3), "outn"], None),
          d.strip(3.765, p1_top, 0.5, ["outp", ("outn", 0.3), "VDDP", ("VDDP", 0.3), "VDDP"], None),
          d.strip(5.5, p1_top, 0.42, ["x1", ("SAE", 0.15), "VDDP"], None)]
    p1_bottom = p1_top - 0.5
    p1_mid = p1_top - 0.25

    # supply dummies, gates up to their own supply column
    for gx, cx in ((1.62, 1.33), (4.78, 5.07)):
        d.rect(POLY, gx - 0.15, p1_top, gx + 0.15, yb)
        d.pad(gx, 0.3, yb)
        d.rect(LI, min(gx, cx) - 0.085, yb - 0.165, max(gx, cx) + 0.085, yb + 0.165)
        d.li(cx, p1_mid, yb)

    # reset of x1 and x2 to the metal2 lines
    for x, line in ((0.755, 1.91), (5.645, 4.49)):
        d.li(x, p1_top - 0.21, yc)
        d.mcon(x, yc)
        d.track(yc, x, line)
        d.via(line, yc)

    # ==== Between the PMOS rows ================================================
    # Each upper gate is taken down to the lower drain on its own side, so the
    # two halves join without a crossing.
    link_y = p1_bottom - 0.355
    vddp_mid = link_y - 0.55
    p2_top = vddp_mid - 0.505
    p2_bottom = p2_top - 0.5
    p2_mid = p2_top - 0.25
    for gx, px, cx in ((2.2, 2.3, 2.515), (4.2, 4.1, 3.885)):
        d.rect(POLY, gx - 0.15, link_y, gx + 0.15, p1_bottom)
        d.pad(px, 0.3, link_y)
        d.rect(LI, min(px, cx) - 0.085, link_y - 0.165, max(px, cx) + 0.085, link_y + 0.165)
        d.li(cx, link_y, p2_bottom + 0.21)

    # sense enable in metal3, down the centre and out to XM9 and XM10
    for gx, px in ((0.54, 0.755), (5.86, 5.645)):
        d.rect(POLY, gx - 0.075, link_y, gx + 0.075, p1_top - 0.42)
        d.rect(POLY, min(gx, px) - 0.075, link_y - 0.165, max(gx, px) + 0.135, link_y + 0.165)
        d.pad(px, 0.15, link_y)
        d.mcon(px, link_y)
        d.via(px, link_y)
        d.via2(px, link_y)
    d.rect(MET3, 0.585, link_y - 0.15, 5.815, link_y + 0.15)

    # supply taps clear of the links and the reset poly
    d.rect(MET1, 0, vddp_mid - 0.17, w, vddp_mid + 0.17)
    for x0, x1 in ((0.75, 2.0), (4.4, 5.65)):
        d.rect(TAP, x0, vddp_mid - 0.205, x1, vddp_mid + 0.205)
        for k, x in enumerate((x0 + 0.2, x0 + 0.54, x0 + 0.88)):
            d.rect(LICON, x - 0.085, vddp_mid - 0.085, x + 0.085, vddp_mid + 0.085)
            if k != 1:
                d.mcon(x, vddp_mid)
    d.rect(LI, 0.785, vddp_mid - 0.085, 1.995, vddp_mid + 0.085)
    d.rect(LI, 4.405, vddp_mid - 0.085, 5.615, vddp_mid + 0.085)
    for x in (0.325, 3.2, 6.075):
        d.mcon(x, vddp_mid)

    # ==== Latch, lower half ====================================================
    # PMOS row: dummy, XM6b, XM8 | XM7, XM5b, dummy. The reset devices share
    # the latch drains; each step from 0.5 to 0.42 um lies 0.25 um past the
    # latch gate and 0.08 um short of the reset gate.
    p2 = [d.strip(1.185, p2_top, 0.5, ["VDDP", ("VDDP", 0.3), "VDDP", ("outn", 0.3), None], None,
                  span=(1.185, 2.6)),
          d.strip(2.37, p2_bottom + 0.42, 0.42, [("outp", 0.025), ("SAE", 0.15), ("VDDP", 0.41),
                                                 ("SAE", 0.15), ("outn", 0.025)], None, span=(2.6, 3.8)),
          d.strip(3.765, p2_top, 0.5, [None, ("outp", 0.3), "VDDP", ("VDDP", 0.3), "VDDP"], None,
                  span=(3.8, 5.215))]
    d.stubs(p1, "VDDP", vddp_mid)
    d.stubs(p2, "VDDP", vddp_mid)

    yb2 = p2_bottom - 0.355
    yc2 = yb2 - 0.4
    ya2 = yc2 - 0.4
    n2_top = ya2 - 0.355
    for gx, cx in ((1.62, 1.33), (4.78, 5.07)):
        d.rect(POLY, gx - 0.15, yb2, gx + 0.15, p2_bottom)
        d.pad(gx, 0.3, yb2)
        d.rect(LI, min(gx, cx) - 0.085, yb2 - 0.165, max(gx, cx) + 0.085, yb2 + 0.165)
        d.li(cx, p2_mid, yb2)

    # Reset gates bridged below the row and contacted on the centre line. The
    # gates and the SAE trunk run on past the lower track as dead ends. Both
    # then cross each outp and outn track alike, because a 0.026 fF excess of
    # SAE on outp gave -2.6 mV of systematic offset at ff_hot.
    for gx in (2.755, 3.645):
        d.rect(POLY, gx - 0.075, ya2 - 0.2, gx + 0.075, p2_bottom)
    d.rect(POLY, 2.68, yc2 - 0.165, 3.72, yc2 + 0.165)
    d.pad(3.2, 0.15, yc2)
    d.rect(NPC, 3.015, yc2, 3.385, yb2)
    d.mcon(3.2, yc2)
    d.via(3.2, yc2)
    d.via2(3.2, yc2)
    d.rect(MET3, 3.05, ya2 - 0.3, 3.35, sae_y)

    n2 = nmos_row(n2_top, ["x2", ("outn", 0.3), "outp"], ["outn", ("outp", 0.3), "x1"])
    n2_bottom = n2_top - LATCH_N_W
    for gx, edge in ((2.2, 2.05), (4.2, 4.2)):
        d.rect(POLY, gx - 0.15, p2_bottom - 0.13, gx + 0.15, p2_bottom)
        d.rect(POLY, gx - 0.15, n2_top, gx + 0.15, n2_top + 0.13)
        d.rect(POLY, edge, n2_top, edge + 0.15, p2_bottom)
    d.rect(POLY, 2.05, n2_top, 2.35, n2_top + 0.52)
    d.rect(POLY, 4.05, p2_bottom - 0.52, 4.35, p2_bottom)
    for x0, x1 in ((2.405, 2.6), (3.8, 3.995)):
        d.rect(LI, x0, n2_top - LATCH_N_W / 2, x1, p2_bottom + 0.21)
    d.pad(2.15, 0.3, ya2)
    d.pad(4.25, 0.3, yb2)
    d.track(yb2, 2.5, 4.25)
    d.track(ya2, 2.15, 3.9)
    for x, y in ((2.5, yb2), (4.25, yb2), (2.15, ya2), (3.9, ya2)):
        d.mcon(x, y)

    # x1 and x2 land below the row, between the dummy grounds and the
    # inverter gates
    x_low = n2_bottom - 0.355
    for x in (1.91, 4.49):
        d.li(x, n2_top - LATCH_N_W / 2, x_low)
        d.mcon(x, x_low)
        d.rect(MET1, x - 0.16, x_low - 0.13, x + 0.16, x_low + 0.13)
        d.via(x, x_low)
    for gx in (1.06, 5.34):
        d.rect(POLY, gx - 0.15, x_low, gx + 0.15, n2_bottom)
        d.pad(gx, 0.3, x_low)
        d.rect(LI, gx - 0.375, x_low - 0.165, gx + 0.375, x_low + 0.165)
    d.stubs(n2[::3], "VSS", x_low)
    for x in (0.77, 5.63):
        d.mcon(x, x_low)
    d.rect(MET1, 0, x_low - 0.13, 1.51, x_low + 0.13)
    d.rect(MET1, 4.89, x_low - 0.13, w, x_low + 0.13)

    # ==== Metal2 through the latch =============================================
    # outn and outp leave the lower half for the inverter gates just below it,
    # outn's line carried up to outp's track as a dead end.
    d.via(2.75, ya2)
    d.via(3.65, yb2)
    for x in (2.75, 3.65):
        d.spine(x, yb2, x_low)
        d.via(x, x_low)
    d.spine(1.91, x2_y, x_low)
    d.spine(4.49, x2_y, x_low)

    # ==== SR latch input inverters =============================================
    # Mirror images on outn and outp, PMOS above NMOS on one poly line, the
    # gates contacted on the row below the latch. The well is tapped at both
    # sides of its supply line, which leaves the centre to the gates and drains.
    inv_p = d.strip(2.6, x_low - 0.355, INV_P_W, ["s", ("outn", 0.15), "VDDP", ("outp", 0.15), "r"], None)
    vddp_inv = inv_p["bottom"] - 0.46
    inv_n = d.strip(2.6, vddp_inv - 0.725, INV_N_W, ["s", ("outn", 0.15), "VSS", ("outp", 0.15), "r"], None)
    for gx, px in ((2.96, 2.86), (3.44, 3.54)):
        d.rect(POLY, gx - 0.075, inv_n["top"], gx + 0.075, x_low)
        d.pad(px, 0.15, x_low)
        d.mcon(px, x_low)
    d.rect(MET1, 2.59, x_low - 0.13, 3.02, x_low + 0.13)
    d.rect(MET1, 3.38, x_low - 0.13, 3.81, x_low + 0.13)
    d.stubs([inv_p], "VDDP", vddp_inv)
    d.mcon(3.2, vddp_inv)
    d.rect(MET1, 0, vddp_inv - 0.17, w, vddp_inv + 0.17)
    for x0, x1 in ((0.75, 2.0), (4.4, 5.65)):
        d.rect(TAP, x0, vddp_inv - 0.205, x1, vddp_inv + 0.205)
        for k, x in enumerate((x0 + 0.2, x0 + 0.54, x0 + 0.88)):
            d.rect(LICON, x - 0.085, vddp_inv - 0.085, x + 0.085, vddp_inv + 0.085)
            if k != 1:
                d.mcon(x, vddp_inv)
        d.rect(LI, x0 + 0.035, vddp_inv - 0.085, x0 + 1.245, vddp_inv + 0.085)

    t_sn = inv_n["bottom"] - 0.35
    vss_low = t_sn - 0.46
    inv_mid = inv_p["top"] - INV_P_W / 2
    d.li(2.745, inv_mid, t_sn)
    d.li(3.655, inv_mid, t_sn)
    d.track(t_sn, 2.745, 2.95)
    d.track(t_sn, 3.45, 3.655)
    for x in (2.745, 3.655):
        d.mcon(x, t_sn)
    d.via(2.95, t_sn)
    d.via(3.45, t_sn)
    d.tap_rail(vss_low)
    d.stubs([inv_n], "VSS", vss_low)

    # ==== SR latch: NOR of s and b, NOR of r, a and CLAMP, output inverter =====
    # NMOS above PMOS on shared poly. Each NOR's NMOS of unequal width are two
    # strips, so the PMOS node between them is widened to the spacing they need.
    t_nb = vss_low - 0.44
    pad_b = t_nb - 1.88
    n_top = pad_b + 1.54
    nor1_na = d.strip(0.5, n_top, 0.84, ["a", ("s", 0.15), "VSS"], None)
    nor1_nb = d.strip(1.49, n_top, 0.42, ["VSS", ("b", 0.15), "a"], None)
    nor2_na = d.strip(2.48, n_top, 0.42, ["b", ("CLAMP", 0.15), "VSS", ("a", 0.15), "b"], None)
    nor2_nb = d.strip(3.95, n_top, 0.84, ["b", ("r", 0.15), "VSS"], None)
    out_n = d.strip(4.94, n_top, 0.84, ["VSS", ("a", 0.15), "Q"], None)
    p_top = pad_b - 0.75
    nor1_p = d.strip(0.5, p_top, 2.0, ["VDDP", ("s", 0.15), (None, 0.51), ("b", 0.15), "a"], None)
    nor2_p = d.strip(2.48, p_top, 1.5, ["b", ("CLAMP", 0.15), None, ("a", 0.15), (None, 0.51),
                                       ("r", 0.15), "VDDP"], None)
    out_p = d.strip(4.94, p_top, 1.68, ["VDDP", ("a", 0.15), "Q"], None)
    for strip in (nor1_na, nor1_nb, nor2_na, nor2_nb, out_n):
        below = nor1_p if strip["end"] < 2.4 else nor2_p if strip["end"] < 4.8 else out_p
        for gx, net in strip["gates"]:
            assert any(abs(gx - x) < 1e-6 for x, _ in below["gates"]), (net, gx)
            d.rect(POLY, gx - 0.075, below["bottom"] - 0.13, gx + 0.075, strip["top"] + 0.13)
            d.pad(gx, 0.15, pad_b)
    logic_n = [nor1_na, nor1_nb, nor2_na, nor2_nb, out_n]
    logic_p = [nor1_p, nor2_p, out_p]
    for strip in logic_n + logic_p:
        strip["pad_y"] = pad_b

    d.stubs(logic_n, "VSS", vss_low)
    d.track(t_nb, 1.4, *d.cols_to(logic_n, "a", t_nb))
    d.track(t_nb, 2.55, *d.cols_to(logic_n, "b", t_nb))
    d.track(t_nb, 5.6, *d.cols_to(logic_n, "Q", t_nb))
    for x in (1.4, 2.55, 5.6):
        d.via(x, t_nb)

    clamp_y, s_y, a_y = pad_b + 0.84, pad_b + 0.42, pad_b - 0.42
    d.track(pad_b, 2.55, *d.gates_to([nor1_p], "b", pad_b))
    d.track(pad_b, 3.45, *d.gates_to([nor2_p], "r", pad_b))
    d.track(s_y, 2.95, *d.gates_to([nor1_p], "s", s_y))
    d.track(a_y, 1.4, *d.gates_to([nor2_p, out_p], "a", a_y))
    d.gates_to([nor2_p], "CLAMP", clamp_y)
    d.rect(MET1, 0, clamp_y - 0.13, w, clamp_y + 0.13)
    for x, y in ((2.55, pad_b), (3.45, pad_b), (2.95, s_y), (1.4, a_y)):
        d.via(x, y)

    t_pb = p_top - 2.35
    vddp_low = t_pb - 0.46
    d.track(t_pb, 1.4, *d.cols_to(logic_p, "a", t_pb))
    d.track(t_pb, 2.55, *d.cols_to(logic_p, "b", t_pb))
    d.track(t_pb, 5.6, *d.cols_to(logic_p, "Q", t_pb))
    for x in (1.4, 2.55, 5.6):
        d.via(x, t_pb)
    d.tap_rail(vddp_low)
    d.stubs(logic_p, "VDDP", vddp_low)
    d.spine(1.4, t_nb, t_pb)
    d.spine(2.55, t_nb, t_pb)
    d.spine(2.95, t_sn, s_y)
    d.spine(3.45, t_sn, pad_b)
    d.spine(5.6, t_nb, t_pb)
    height = -(vddp_low - 0.5)

    # ==== Supply straps ========================================================
    # Ground at both edges from the top rail to the lowest one, the supply on
    # both sides down to the inverters and on the left only below them.
    vss_rails = [-0.495, shield_y, dlb_y - 0.4, x2_y, x_low, vss_low]
    for x, rails in ((0.2, vss_rails), (6.2, vss_rails),
                     (1.3, [vddp_mid, vddp_inv]), (5.1, [vddp_mid, vddp_inv]), (0.6, [vddp_inv, vddp_low])):
        d.spine(x, *rails)
        for y in rails:
            d.via(x, y)

    # ==== Wells and implants ===================================================
    edge1 = n1_bottom - 0.8
    edge2 = n2_top + 0.8
    bands = [(PSDM, 0, -0.825), (NSDM, -0.825, edge1), (PSDM, edge1, vddp_mid + 0.33),
             (NSDM, vddp_mid + 0.33, vddp_mid - 0.33), (PSDM, vddp_mid - 0.33, edge2),
             (NSDM, edge2, x_low), (PSDM, x_low, vddp_inv + 0.33),
             (NSDM, vddp_inv + 0.33, vss_low + 0.33), (PSDM, vss_low + 0.33, vss_low - 0.33),
             (NSDM, vss_low - 0.33, pad_b - 0.06), (PSDM, pad_b - 0.06, vddp_low + 0.33),
             (NSDM, vddp_low + 0.33, -height)]
    for layer, y0, y1 in bands:
        d.rect(layer, 0, y0, w, y1)
    d.rect(NWELL, 0, edge1, w, edge2)
    d.rect(NWELL, 0, n2_bottom - 0.34, w, vddp_inv - 0.385)
    d.rect(NWELL, 0, pad_b - 0.06, w, -height)
    d.finish_npc()

    # ==== Labels ===============================================================
    for layer, net, x, y in ((MET2, "DL", 1.6, -0.2), (MET2, "DLB", 4.8, -0.2),
                             (MET1, "VSS", 0.3, -0.495), (MET1, "VDDP", 1.2, vddp_mid),
                             (MET1, "SAE", 0.3, sae_y), (MET1, "CLAMP", 0.3, clamp_y),
                             (MET2, "Q", 5.6, t_nb - 0.5),
                             (MET1, "x1", 2.2, x1_y), (MET1, "x2", 2.2, x2_y),
                             (MET1, "tail", 2.0, pad_in), (MET1, "outn", 3.2, yb),
                             (MET1, "outp", 3.2, ya), (MET1, "s", 2.8, t_sn),
                             (MET1, "r", 3.6, t_sn), (MET1, "a", 2.065, t_nb),
                             (MET1, "b", 2.625, t_pb)):
        d.label(layer, net, x, y)

    top = gdstk.Cell("senseamp")
    top.add(gdstk.Reference(d.cell, (0, height)))
    top.flatten()
    box(top, BORDER, 0, 0, SA_WIDTH, height)
    return top


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    for draw in (precharge, colmux2, wdrv, senseamp):
        cell = draw()
        library = gdstk.Library(unit=1e-6, precision=GRID * 1e-6 / 5)
        library.add(cell)
        library.write_gds(out / f"{cell.name}.gds")
        x0y0, x1y1 = cell.bounding_box()
        print(f"{cell.name}: {x1y1[0] - x0y0[0]:.3f} x {x1y1[1] - x0y0[1]:.3f} um")


if __name__ == "__main__":
    main()
