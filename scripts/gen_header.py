#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# gen_header.py        writes the two-section power header netlist
# ------------------------------------------------------------------------------
"""Type out cells/header.spice, one kit instance per header section."""

import argparse
import pathlib
import sys

# ==== Sizes ===================================================================
# Main section: 200 x 5 um = 1 mm of HVT PMOS. The kit's model gives about
# 5.2 kohm um in the linear region at ss_cold, so the section is 5 ohm there
# against the 8 ohm allowed. The top of the range is taken because hot
# corners lose mobility (about 8 ohm at ff_hot for 800 um) and the header
# leakage costs little, near 30 pA/um at ff_hot.
MAIN_FINGERS = 200
MAIN_WIDTH = 5.0

# Small section: 24 x 5 um = 120 um. Saturation current is about 74 uA/um at
# ss_cold and 173 uA/um at ff_hot. With the whole periphery on the rail, the
# bitlines start charging when CLK falls in the release cycle, and 60 um left
# VDDP at 0.94 VDD at r+1 (ss_cold). 120 um gives 0.99 VDD there and an
# in-rush of 13 mA at ff_hot, against 20 mA allowed.
SMALL_FINGERS = 24
SMALL_WIDTH = 5.0

LENGTH = 0.15

HVT = "sky130_fd_pr__pfet_01v8_hvt"
NFET = "sky130_fd_pr__nfet_01v8"

# ==== Drawn geometry ==========================================================
# All 224 fingers stand in one diffusion at FINGER_PITCH, gate to gate, so that
# the strip and its drivers at one end stay within the 32 column slices
# (204.8 um).
# Each diffusion between two gates is shared by the fingers on either side
# and belongs to VDD and VDDP in turn. FINGER_END is the diffusion past the
# outer gates, both on VDD.
FINGER_PITCH = 0.87
FINGER_END = 0.285

# Driver diffusions end 0.36 um past the gate, so that the poly contact can sit
# over the outer source and still clear the drain's metal1.
DRIVER_PITCH = 0.5
DRIVER_END = 0.36

# Gate drivers on VDD, as (name, output, input, pmos width, nmos width,
# fingers, reason).
# The PMOS are HVT because an off SVT PMOS of a few um leaks about 90 nA/um
# at ff_hot, which would outweigh the header itself. MAIN_B is two fingers,
# so that its 8 um PMOS fits beside the 5 um strip.
DRIVERS = [
    ("SMALL_A", "sleep0b", "SLEEP0",  0.84, 0.42, 1, "light load on the SLEEP0 pin"),
    ("SMALL_B", "gate0",   "sleep0b", 1.68, 0.84, 1, "drives the 24 small-section gates"),
    ("MAIN_A",  "sleep1b", "SLEEP1",  2.0,  1.0,  1, "a quarter of MAIN_B"),
    ("MAIN_B",  "gate1",   "sleep1b", 8.0,  4.0,  2, "drives the 200 main-section gates"),
]


def small_positions():
    """Indices of the small section's fingers, evenly spread along the strip."""
    total = SMALL_FINGERS + MAIN_FINGERS
    return [int((k + 0.5) * total / SMALL_FINGERS) for k in range(SMALL_FINGERS)]


# ==== Junctions ===============================================================
# Magic gives a diffusion's area and whole perimeter to the fingers that touch
# it in equal shares; the sums below are the drawn ones.
def region(width, length, share):
    return width * length / share, 2 * (width + length) / share


def driver_junctions(width, fingers):
    """(ad, pd, as, ps) of a driver: sources outside, drains between or at the end."""
    finger = width / fingers
    sides = {"d": [0.0, 0.0], "s": [0.0, 0.0]}
    for k in range(fingers + 1):
        outer = k in (0, fingers)
        length = DRIVER_END if outer else DRIVER_PITCH - LENGTH
        area, perimeter = region(finger, length, 1)
        side = sides["s" if k % 2 == 0 else "d"]
        side[0] += area
        side[1] += perimeter
    return (*sides["d"], *sides["s"])


def finger_junctions(width, indices):
    """(ad, pd, as, ps) of one finger of a section, averaged over its fingers.

    Finger k lies between diffusions k and k + 1; the even ones are VDD."""
    count = SMALL_FINGERS + MAIN_FINGERS
    inner = region(width, FINGER_PITCH - LENGTH, 2)
    outer = region(width, FINGER_END, 1)
    drain, source = [0.0, 0.0], [0.0, 0.0]
    for k in indices:
        for column in (k, k + 1):
            area, perimeter = outer if column in (0, count) else inner
            side = source if column % 2 == 0 else drain
            side[0] += area
            side[1] += perimeter
    n = len(indices)
    return drain[0] / n, drain[1] / n, source[0] / n, source[1] / n


def section_indices(small):
    positions = small_positions()
    if small:
        return positions
    return [k for k in range(SMALL_FINGERS + MAIN_FINGERS) if k not in positions]


def device(name, drain, gate, source, bulk, model, width, junctions, reason, fingers=1, copies=1):
    ad, pd, area_s, ps = junctions
    extra = (f" nf={fingers}" if fingers > 1 else "") + (f" m={copies}" if copies > 1 else "")
    return (f"X{name:<10} {drain:<8} {gate:<8} {source:<5} {bulk:<5} {model:<27} "
            f"w={width:<5g} l={LENGTH:g} ad={ad:.4g} as={area_s:.4g} pd={pd:.4g} ps={ps:.4g}{extra}"
            f" $ {reason}")


# Every finger of a section has the same gate, source, drain and well, with no
# wire between them, so a section is one 5 um kit device with m equal to its
# finger count. Each instance costs ngspice about 1 MB and its share of time.
# A single device of the summed width would be wrong: ngspice picks the kit's
# model bin by an instance's whole width, and at ff_hot the bin of a 5 um
# finger has twice the on-resistance of the wide ones (7.3 against 3.5 ohm for
# the main section). m keeps the finger's bin and gives the same current as
# 200 separate fingers, to the last digit at ff_hot.
def section(label, count, width, gate, small, reason):
    junctions = finger_junctions(width, section_indices(small))
    return [device(label, "VDDP", gate, "VDD", "VDD", HVT, width, junctions, reason, copies=count)]


def netlist():
    rule = "* " + "-" * 78
    lines = [
        rule,
        "* header.spice        two-section HVT power header",
        rule,
        "* Generated by scripts/gen_header.py; edit the script, not this file.",
        "",
        ".subckt header SLEEP0 SLEEP1 VDD VDDP VSS",
        "",
        "* gate drivers on VDD",
    ]
    for name, output, node_in, pmos_width, nmos_width, fingers, reason in DRIVERS:
        for side, rail, model, width in (("P", "VDD", HVT, pmos_width), ("N", "VSS", NFET, nmos_width)):
            lines.append(device(f"D{name}{side}", output, node_in, rail, rail, model, width,
                                driver_junctions(width, fingers), reason, fingers))
    lines += [
        "",
        f"* small section, {SMALL_FINGERS} x {SMALL_WIDTH:g} um, ramps VDDP at release, spread along the strip",
        *section("S", SMALL_FINGERS, SMALL_WIDTH, "gate0", True, "VDDP at 0.99 VDD by r+1, in-rush under 20 mA"),
        "",
        f"* main section, {MAIN_FINGERS} x {MAIN_WIDTH:g} um",
        *section("M", MAIN_FINGERS, MAIN_WIDTH, "gate1", False, "5 ohm at ss_cold against 8"),
        "",
        ".ends header",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("output", nargs="?", default="cells/header.spice")
    args = parser.parse_args(argv)
    pathlib.Path(args.output).write_text(netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
