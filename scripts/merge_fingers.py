#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# merge_fingers.py        parallel fingers of an extraction as one device
# ------------------------------------------------------------------------------
"""Merge the parallel fingers of a Magic extraction into one instance each.

    python3 scripts/merge_fingers.py EXTRACTED SCHEMATIC OUTPUT

The port order is taken from the schematic's .subckt line.
"""

import argparse
import pathlib
import re
import sys
from collections import Counter

REQUIRED = ("w", "l", "ad", "as", "pd", "ps")
OPTIONAL = ("nf",)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", re.IGNORECASE)


class MergeError(Exception):
    pass


# ==== Parsing =================================================================
def number(text, where):
    match = NUMBER.fullmatch(text)
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


def logical_lines(text):
    """(line number, text) with continuations joined and comments dropped.

    Magic ends some capacitor lines with an inline note ($ **FLOATING)."""
    lines = []
    for row, raw in enumerate(text.splitlines(), 1):
        line = raw.split("$", 1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise MergeError(f"line {row}: continuation with nothing to continue")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
        else:
            lines.append((row, line))
    return lines


def device(words, where):
    nets = [w for w in words[1:] if "=" not in w]
    if len(nets) != 5 or any("=" in w for w in words[1:6]):
        raise MergeError(f"{where}: a device needs drain, gate, source, bulk and model")
    params = {}
    for word in words[6:]:
        key, _, text = word.partition("=")
        key = key.lower()
        if key not in REQUIRED + OPTIONAL:
            raise MergeError(f"{where}: unknown parameter {key!r}")
        if key in params:
            raise MergeError(f"{where}: {key} given twice")
        params[key] = number(text, where)
    missing = [key for key in REQUIRED if key not in params]
    if missing:
        raise MergeError(f"{where}: {words[0]} has no {', '.join(missing)}")
    drain, gate, source, bulk, model = nets
    return {"name": words[0], "drain": drain, "gate": gate, "source": source,
            "bulk": bulk, "model": model, **params}


def parse(text):
    """The one subcircuit of an extraction: name, ports, devices, capacitors."""
    name, ports, devices, capacitors = None, None, [], []
    ended = False
    for line_number, line in logical_lines(text):
        where = f"line {line_number}"
        words = line.split()
        keyword = words[0].lower()
        if ended:
            raise MergeError(f"{where}: text after .ends")
        if keyword == ".subckt":
            if name is not None or len(words) < 2:
                raise MergeError(f"{where}: a second or empty .subckt")
            name, ports = words[1], words[2:]
        elif name is None:
            raise MergeError(f"{where}: {words[0]} outside the subcircuit")
        elif keyword == ".ends":
            ended = True
        elif keyword.startswith("x"):
            devices.append(device(words, where))
        elif keyword.startswith("c"):
            if len(words) != 4:
                raise MergeError(f"{where}: a capacitor needs two nets and a value")
            capacitors.append((words[1], words[2], number(words[3], where)))
        else:
            raise MergeError(f"{where}: cannot read {line!r}")
    if name is None or not ended:
        raise MergeError("no complete .subckt found")
    if not devices:
        raise MergeError(f"{name} holds no devices")
    return name, ports, devices, capacitors


def schematic_ports(text, cell):
    for _, line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return [w for w in words[2:] if "=" not in w]
    raise MergeError(f"the schematic has no .subckt {cell}")


# ==== Merging =================================================================
def key(finger):
    return (finger["model"], finger["gate"], finger["bulk"], finger["l"],
            round(finger["w"], 4), int(round(finger.get("nf", 1))),
            frozenset((finger["drain"], finger["source"])))


def merge(fingers):
    """One device for each group of parallel fingers of equal width, m of them.

    ngspice picks the kit's model bin by an instance's whole width, so fingers
    summed into one wide device can land in another bin (twice the resistance
    of a 5 um HVT finger at ff_hot, for one). m copies of one finger keep the
    finger's bin. ngspice's m does not reach the kit's own mult, so the m copies
    would share the mismatch draw of one finger; the output sets mult = m too.
    The way most fingers face sets which net is the merged drain, the lower
    name on a tie. A finger drawn the other way round keeps its terminals on
    their nets, so its drain area and perimeter go to the merged source and its
    source to the merged drain. Magic lists devices in no fixed order, so the
    result is sorted."""
    groups = {}
    for finger in fingers:
        groups.setdefault(key(finger), []).append(finger)
    merged = []
    for members in groups.values():
        first = members[0]
        facing = Counter((f["drain"], f["source"]) for f in members)
        drain, source = min(facing, key=lambda pair: (-facing[pair], pair))
        total = {"drain": drain, "gate": first["gate"], "source": source,
                 "bulk": first["bulk"], "model": first["model"], "l": first["l"],
                 "w": first["w"], "nf": int(round(first.get("nf", 1))), "m": len(members),
                 "ad": 0.0, "pd": 0.0, "as": 0.0, "ps": 0.0}
        for finger in members:
            drain_side = "d" if finger["drain"] == total["drain"] else "s"
            source_side = "s" if finger["source"] == total["source"] else "d"
            total[f"a{drain_side}"] += finger["ad"]
            total[f"p{drain_side}"] += finger["pd"]
            total[f"a{source_side}"] += finger["as"]
            total[f"p{source_side}"] += finger["ps"]
        for side in ("ad", "pd", "as", "ps"):
            total[side] /= total["m"]
        merged.append(total)
    return sorted(merged, key=lambda d: (d["model"], d["gate"], d["drain"], d["source"],
                                         d["bulk"], d["l"], d["w"]))


# ==== Output ==================================================================
def value(x):
    return f"{x:.6g}"


def write(name, ports, devices, capacitors, source, fingers, substrate=None):
    lines = [
        f"* {name}, extracted by Magic from {source}, parallel fingers merged",
        "* Written by scripts/merge_fingers.py; remade from the layout on every build.",
        "* Fingers with the same model, gate, bulk, length, width and pair of diffusion",
        "* nets are one device with m equal to their count, which keeps each finger's",
        "* model bin. Every finger keeps its drain and source on their nets: its drain",
        "* area and perimeter are added to the merged terminal on its drain net and its",
        "* source to the one on its source net, so a mirrored finger adds its drain to",
        "* the merged source, and the sums are given for one of the m copies. The",
        "* m copies share one mismatch draw, so mult (the kit's own multiplier, used",
        "* only in its mismatch term) is set to m as well, which scales that draw to",
        "* the whole width. Every capacitor is kept.",
        f"* {fingers} fingers as {len(devices)} devices, {len(capacitors)} capacitors",
        *([f"* The substrate node {substrate}, on capacitors alone, is tied to ground (0)."]
          if substrate else []),
        f".subckt {name} {' '.join(ports)}",
    ]
    for k, d in enumerate(devices):
        lines.append(f"X{k} {d['drain']} {d['gate']} {d['source']} {d['bulk']} {d['model']} "
                     f"ad={value(d['ad'])} pd={value(d['pd'])} as={value(d['as'])} "
                     f"ps={value(d['ps'])} w={value(d['w'])} l={value(d['l'])} nf={d['nf']} m={d['m']}"
                     + (f" mult={d['m']}" if d["m"] > 1 else ""))
    for k, (a, b, farads) in enumerate(capacitors):
        lines.append(f"Cw{k} {a} {b} {value(farads)}")
    lines += [f".ends {name}", ""]
    return "\n".join(lines)


def convert(extracted, schematic, source="the layout"):
    name, ports, fingers, capacitors = parse(extracted)
    order = schematic_ports(schematic, name)
    if len(order) != len(set(order)):
        raise MergeError(f"{name}: the schematic names a port twice")

    # Labels name nets but make no pins, so a port must at least be a net.
    if ports and sorted(set(ports)) != sorted(order):
        raise MergeError(f"{name}: layout ports {sorted(set(ports))} "
                         f"are not the schematic's {sorted(order)}")
    nets = {f[t] for f in fingers for t in ("drain", "gate", "source", "bulk")}
    nets |= {node for a, b, _ in capacitors for node in (a, b)}
    missing = [port for port in order if port not in nets]
    if missing:
        raise MergeError(f"{name}: no net of the layout is labelled {', '.join(missing)}")
    devices = merge(fingers)
    capacitors, substrate = ground_substrate(capacitors, order, fingers)
    return write(name, order, devices, sorted(capacitors), source, len(fingers), substrate)


def ground_substrate(capacitors, ports, fingers):
    """Tie a floating substrate node to the global ground.

    A cell with no substrate tap (a PMOS-only cell) leaves Magic's substrate
    node on capacitors alone, which ngspice cannot solve at its operating
    point. The substrate is the chip's ground, so that node becomes 0. Only a
    node that no device and no port touches is taken, and only one."""
    terminals = {f[t] for f in fingers for t in ("drain", "gate", "source", "bulk")}
    loose = sorted({node for a, b, _ in capacitors for node in (a, b)}
                   - terminals - set(ports) - {"0"})
    if not loose:
        return capacitors, None
    if len(loose) > 1:
        raise MergeError(f"nets on capacitors alone: {', '.join(loose)}")
    node = loose[0]
    grounded = [("0" if a == node else a, "0" if b == node else b, farads)
                for a, b, farads in capacitors]
    return grounded, node


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("extracted")
    parser.add_argument("schematic")
    parser.add_argument("output")
    parser.add_argument("--source", default="the layout", help="layout named in the header")
    args = parser.parse_args(argv)
    try:
        text = pathlib.Path(args.extracted).read_text()
        schematic = pathlib.Path(args.schematic).read_text()
        netlist = convert(text, schematic, args.source)
    except (OSError, MergeError) as error:
        print(f"merge_fingers: {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(netlist)
    summary = next(line for line in netlist.splitlines() if " fingers as " in line)
    print(f"wrote {args.output}: {summary[2:]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
