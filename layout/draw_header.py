#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# draw_header.py        layout of the two-section power header
# ------------------------------------------------------------------------------
"""Draw the header in SKY130 and write build/gds/header.gds.

    python3 layout/draw_header.py [--out build/gds]
"""

import argparse
import sys
from pathlib import Path

import gdstk

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
sys.path.insert(0, str(ROOT / "scripts"))

from draw_core import (BORDER, CUT, CUT_STEP, DIFF, GATE, GRID, LI, LICON, MCON,  # noqa: E402
                       MET1, MET2, MET3, NPC, NSDM, NWELL, POLY, PSDM, TAP, TEXT,
                       VIA, VIA2, box, cut, snap, via)
import gen_header as sizes  # noqa: E402

HVTP = (78, 44)
TEXT = {**TEXT, MET3: (70, 5)}

# ==== Heights in the strip =====================================================
# The finger diffusion spans 0 to WIDTH. The main gates are contacted below
# it and the small ones above, so that each gate line runs on its own side.
WIDTH   = sizes.MAIN_WIDTH
G1_Y    = -0.405                  # bottom of the gate1 poly contacts
G0_Y    = WIDTH + 0.235           # bottom of the gate0 poly contacts
GATE1   = (-1.3, -0.6)            # metal1 gate lines
GATE0   = (WIDTH + 0.6, WIDTH + 1.3)
NTAP    = WIDTH + 1.8             # bottom of the n-well tap
PTAP    = -2.56                   # bottom of the substrate tap
TAP_H   = 0.41
WELL    = (-1.8, NTAP + TAP_H + 0.24)
VDDP_M  = (0.1, 2.3)              # metal2 rails over the fingers
VDD_M   = (2.7, NTAP + TAP_H + 0.3)

# Drivers: PMOS hang from the top of the strip's diffusion, NMOS from DRV_N
# downwards, and the poly contacts sit between them at DRV_G.
DRV_N   = 0.3
DRV_G   = 0.5
DRV_WELL = 0.75
DRV_PSDM = 0.8


# ==== Pieces ==================================================================
def contact_column(cell, x, y0, y1):
    """Licons in a diffusion from y0 to y1, their li and the mcons above."""
    low, high = y0 + 0.06, y1 - 0.06
    count = int((high - low + CUT_STEP - CUT) / CUT_STEP + 1e-6)
    start = snap(low + (high - low - (count * CUT_STEP - (CUT_STEP - CUT))) / 2)
    for c in range(count):
        cut(cell, LICON, x, start + c * CUT_STEP)
    li = (start - 0.08, start + (count - 1) * CUT_STEP + CUT + 0.08)
    box(cell, LI, x - CUT / 2, li[0], x + CUT / 2, li[1])
    return li


def mcon_column(cell, x, y0, y1, metal=True):
    """Mcons at 0.38 um along li from y0 to y1, and metal1 over them."""
    count = int((y1 - y0 - CUT) / 0.38) + 1
    start = snap((y0 + y1 - (count - 1) * 0.38 - CUT) / 2)
    for c in range(count):
        cut(cell, MCON, x, start + c * 0.38)
    if metal:
        box(cell, MET1, x - 0.13, start - 0.06, x + 0.13, start + (count - 1) * 0.38 + CUT + 0.06)


def poly_contact(cell, x, g):
    """Poly pad, licon, li, mcon and a metal1 pad, from g upwards."""
    box(cell, POLY, x - 0.135, g - 0.08, x + 0.135, g + 0.25)
    cut(cell, LICON, x, g)
    box(cell, LI, x - 0.165, g, x + 0.165, g + CUT)
    cut(cell, MCON, x, g)
    box(cell, MET1, x - 0.16, g - 0.06, x + 0.16, g + 0.23)


def vias(cell, x, y0, y1, step=0.4):
    y = y0
    while y <= y1 + 1e-9:
        via(cell, x, y)
        y += step


def via2_field(cell, x0, x1, y0, y1, step=0.6):
    """Via2 cuts on a grid inside the overlap of two rails."""
    x = x0 + 0.2
    while x + 0.2 <= x1 - 0.1:
        y = y0 + 0.2
        while y + 0.2 <= y1 - 0.1:
            box(cell, VIA2, x, y, x + 0.2, y + 0.2)
            y += step
        x += step


def tap_row(cell, x0, x1, y, implant):
    """A tap strip with li, mcons and a metal1 rail along it."""
    box(cell, TAP, x0, y, x1, y + TAP_H)
    box(cell, implant, x0 - 0.125, y - 0.125, x1 + 0.125, y + TAP_H + 0.125)
    yc = y + TAP_H / 2 - CUT / 2
    box(cell, LI, x0 + 0.04, yc - 0.08, x1 - 0.04, yc + CUT + 0.08)
    x = x0 + 0.2
    while x + CUT <= x1 - 0.12:
        box(cell, LICON, x, yc, x + CUT, yc + CUT)
        box(cell, MCON, x, yc, x + CUT, yc + CUT)
        x += 0.5
    box(cell, MET1, x0, yc - 0.2, x1, yc + CUT + 0.2)
    return yc - 0.08, yc + CUT + 0.08


# ==== Drivers =================================================================
def driver(cell, x0, pmos, nmos, fingers, rails):
    """An inverter of `fingers` gates; returns its right edge, pad and drain x."""
    gates = [x0 + sizes.DRIVER_END + GATE / 2 + k * sizes.DRIVER_PITCH for k in range(fingers)]
    right = gates[-1] + GATE / 2 + sizes.DRIVER_END
    columns = [gates[0] - 0.25] + \
              [(a + b) / 2 for a, b in zip(gates, gates[1:])] + [gates[-1] + 0.25]
    p_low = WIDTH - pmos / fingers
    n_low = DRV_N - nmos / fingers
    box(cell, DIFF, x0, p_low, right, WIDTH)
    box(cell, DIFF, x0, n_low, right, DRV_N)
    for gx in gates:
        box(cell, POLY, gx - GATE / 2, n_low - 0.13, gx + GATE / 2, WIDTH + 0.13)

    # gate strap to a pad over the outer source, clear of the drain metal
    pad = columns[0]
    box(cell, POLY, pad - 0.135, DRV_G - 0.08, gates[-1] + GATE / 2, DRV_G + 0.25)
    poly_contact(cell, pad, DRV_G)

    vdd_li, vss_li = rails
    drains = []
    for k, x in enumerate(columns):
        p_li = contact_column(cell, x, p_low, WIDTH)
        n_li = contact_column(cell, x, n_low, DRV_N)
        if k % 2 == 0:
            box(cell, LI, x - CUT / 2, p_li[0], x + CUT / 2, vdd_li[1])
            box(cell, LI, x - CUT / 2, vss_li[0], x + CUT / 2, n_li[1])
        else:
            mcon_column(cell, x, *p_li)
            mcon_column(cell, x, *n_li)
            box(cell, MET1, x - 0.13, n_li[0] - 0.06, x + 0.13, p_li[1] + 0.06)
            drains.append(x)
    if len(drains) > 1:
        box(cell, MET1, drains[0] - 0.13, DRV_G - 0.06, drains[-1] + 0.13, DRV_G + 0.23)
    return right, pad, drains[0], (p_low, n_low)


# ==== Header ==================================================================
def header():
    cell = gdstk.Cell("header")
    pitch = sizes.FINGER_PITCH
    count = sizes.SMALL_FINGERS + sizes.MAIN_FINGERS
    small = set(sizes.small_positions())
    length = 2 * sizes.FINGER_END + count * GATE + (count - 1) * (pitch - GATE)

    # drivers in order, each feeding the next through its drain metal
    x = 0.6
    placed = {}
    for name, output, node_in, pmos, nmos, fingers, _ in sizes.DRIVERS:
        placed[name] = (x, pmos, nmos, fingers, output, node_in)
        width = 2 * sizes.DRIVER_END + fingers * GATE + (fingers - 1) * (sizes.DRIVER_PITCH - GATE)
        x += width + 0.6
    drivers_end = x - 0.6
    well_x = drivers_end + 0.5
    x0 = well_x + 0.6
    x1 = x0 + length
    right = x1 + 0.5

    # rails: n-well tap on VDD at the top, substrate tap on VSS at the bottom
    vdd_li = tap_row(cell, 0.3, right - 0.3, NTAP, NSDM)
    vss_li = tap_row(cell, 0.3, right - 0.3, PTAP, PSDM)

    drawn = {}
    for name, (dx, pmos, nmos, fingers, output, node_in) in placed.items():
        drawn[name] = driver(cell, dx, pmos, nmos, fingers, (vdd_li, vss_li))
    for first, second in (("SMALL_A", "SMALL_B"), ("MAIN_A", "MAIN_B")):
        box(cell, MET1, drawn[first][2] - 0.13, DRV_G - 0.06, drawn[second][1] + 0.16, DRV_G + 0.23)

    # driver wells and implants
    p_lows = [d[3][0] for d in drawn.values()]
    n_lows = [d[3][1] for d in drawn.values()]
    box(cell, NWELL, 0.0, DRV_WELL, well_x + 0.1, WELL[1])
    box(cell, PSDM, 0.6 - 0.125, DRV_PSDM, x0, WIDTH + 0.125)
    box(cell, HVTP, 0.6 - 0.18, min(p_lows) - 0.18, drivers_end + 0.18, WIDTH + 0.18)
    box(cell, NSDM, 0.6 - 0.125, min(n_lows) - 0.125, drivers_end + 0.125, DRV_N + 0.125)
    pads = [d[1] for d in drawn.values()]
    box(cell, NPC, min(pads) - 0.185, DRV_G - 0.1, max(pads) + 0.185, DRV_G + 0.27)

    # outputs onto the gate lines
    sb = drawn["SMALL_B"][2]
    box(cell, MET1, sb - 0.13, DRV_G, sb + 0.13, GATE0[1])
    box(cell, MET1, sb - 0.13, GATE0[0], x1, GATE0[1])
    mb = drawn["MAIN_B"][2]
    box(cell, MET1, mb - 0.13, GATE1[0], x1, GATE1[1])

    # fingers
    box(cell, NWELL, well_x, WELL[0], right, WELL[1])
    box(cell, DIFF, x0, 0, x1, WIDTH)
    box(cell, PSDM, x0 - 0.125, -0.125, x1 + 0.125, WIDTH + 0.125)
    box(cell, HVTP, x0 - 0.18, -0.18, x1 + 0.18, WIDTH + 0.18)
    box(cell, NPC, x0, G1_Y - 0.1, x1, G1_Y + 0.27)
    box(cell, NPC, x0, G0_Y - 0.1, x1, G0_Y + 0.27)
    first_gate = x0 + sizes.FINGER_END + GATE / 2
    for k in range(count):
        gx = first_gate + k * pitch
        if k in small:
            box(cell, POLY, gx - GATE / 2, -0.13, gx + GATE / 2, G0_Y)
            poly_contact(cell, gx, G0_Y)
            box(cell, MET1, gx - 0.16, G0_Y, gx + 0.16, GATE0[0] + 0.1)
        else:
            box(cell, POLY, gx - GATE / 2, G1_Y + 0.17, gx + GATE / 2, WIDTH + 0.13)
            poly_contact(cell, gx, G1_Y)
            box(cell, MET1, gx - 0.16, GATE1[1] - 0.1, gx + 0.16, G1_Y)

    # source and drain columns: even ones on VDD, odd ones on VDDP
    for k in range(count + 1):
        if k == 0:
            cx = first_gate - GATE / 2 - 0.14
        elif k == count:
            cx = first_gate + (count - 1) * pitch + GATE / 2 + 0.14
        else:
            cx = first_gate + (k - 0.5) * pitch
        li = contact_column(cell, cx, 0, WIDTH)
        mcon_column(cell, cx, *li)
        if k % 2 == 0:
            vias(cell, cx, VDD_M[0] + 0.2, li[1] - 0.25)
        else:
            vias(cell, cx, VDDP_M[0] + 0.2, VDDP_M[1] - 0.2)

    # rails in metal2 and metal3, tied to the n-well tap's metal1
    box(cell, MET2, x0, VDDP_M[0], x1, VDDP_M[1])
    box(cell, MET2, x0, VDD_M[0], x1, VDD_M[1])
    box(cell, MET3, x0, VDDP_M[0], x1, VDDP_M[1])
    box(cell, MET3, x0, VDD_M[0], x1, VDD_M[1])
    tap_mid = NTAP + TAP_H / 2
    x = x0 + 0.3
    while x <= x1 - 0.3:
        via(cell, x, tap_mid)
        x += 1.0
    via2_field(cell, x0, x1, *VDDP_M)
    via2_field(cell, x0, x1, *VDD_M)

    # ports and inner nets
    def label(net, layer, x, y):
        cell.add(gdstk.Label(net, (snap(x), snap(y)), layer=TEXT[layer][0], texttype=TEXT[layer][1]))

    label("VDDP", MET3, x0 + 1.0, sum(VDDP_M) / 2)
    label("VDD", MET3, x0 + 1.0, sum(VDD_M) / 2)
    label("VSS", MET1, 1.0, PTAP + TAP_H / 2)
    label("SLEEP0", MET1, drawn["SMALL_A"][1], DRV_G + CUT / 2)
    label("SLEEP1", MET1, drawn["MAIN_A"][1], DRV_G + CUT / 2)
    label("sleep0b", MET1, drawn["SMALL_A"][2], DRV_G + CUT / 2)
    label("sleep1b", MET1, drawn["MAIN_A"][2], DRV_G + CUT / 2)
    label("gate0", MET1, x1 - 1.0, sum(GATE0) / 2)
    label("gate1", MET1, x1 - 1.0, sum(GATE1) / 2)

    box(cell, BORDER, 0, PTAP - 0.3, right, WELL[1])
    return cell


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(ROOT / "build" / "gds"))
    args = parser.parse_args()
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cell = header()
    library = gdstk.Library(unit=1e-6, precision=GRID * 1e-6 / 5)
    library.add(cell)
    library.write_gds(out / "header.gds")
    (x_low, y_low), (x_high, y_high) = cell.bounding_box()
    print(f"header: {x_high - x_low:.3f} x {y_high - y_low:.3f} um")


if __name__ == "__main__":
    main()
