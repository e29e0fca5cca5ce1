# ------------------------------------------------------------------------------
# decode.py        CLK to far-end wordline by path effort
# ------------------------------------------------------------------------------
import equations as eq
import netlist as nl
from equations import ModelError

FF = 1e-15

# ==== Timed path ===============================================================
# The characterised gates are minimum length, so a stage is known by the widths
# of its devices on the path input.
STAGES = (
    #  stage    file          subckt          gate        edge
    ("cnand", "clkgen",     "clkgen",      "nand2_lo", "pin_fall"),
    ("cinv",  "clkgen",     "clkgen",      "inv_hi",   "rise"),
    ("pnand", "predec2to4", "predec_line", "nand3_lo", "fall"),
    ("pinv",  "predec2to4", "predec_line", "inv_hi",   "rise"),
    ("rnand", "rowdrv8",    "rowdrv_row",  "nand3_lo", "fall"),
    ("rinv",  "rowdrv8",    "rowdrv_row",  "inv_hi",   "rise"),
)
PIN_GATES = sorted({stage[3] for stage in STAGES if stage[4].startswith("pin_")})
GATES = sorted({"inv"} | {stage[3] for stage in STAGES if not stage[4].startswith("pin_")})


def lookup(table, gate, edge):
    if (gate, edge) not in table:
        raise ModelError(f"no characterised row for {gate} {edge}")
    return table[(gate, edge)]


class Sources:
    """Schematic files of the project and the simulated netlist's drawn cells."""

    def __init__(self, root, simulated_text, bench="decode.sp"):
        cells, benches = root / "cells", root / "benches"
        self.files = {name: nl.read(cells / f"{name}.spice")
                      for name in ("clkgen", "predec2to4", "rowdrv8", "senstim", "rowdec")}
        self.wlload = nl.read(benches / "wlload.spice")
        self.bench = nl.read(benches / bench)
        self.simulated = simulated_text

    def schematic(self, name, cell):
        return nl.subckt(self.files[name], cell)

    def wiring(self, cell, net):
        """Drawn wiring on a net of a cell as simulated, zero for a schematic."""
        try:
            lines = nl.subckt(self.simulated, cell)
        except ModelError:
            raise ModelError(f"the simulated netlist holds no {cell}") from None

        # An extraction that names the net otherwise would read as no wiring.
        caps = nl.capacitors(lines)
        if caps and not any(net.lower() in (a.lower(), b.lower()) for a, b, _ in caps):
            raise ModelError(f"the simulated {cell} has wiring but none on {net}")
        return nl.net_capacitance(lines, net)

    def worst_wiring(self, cell, pattern, count):
        return max(self.wiring(cell, pattern.format(k)) for k in range(count))


# ==== Loads ====================================================================
def stage_inputs(sources, table):
    cin = {}
    for stage, name, cell, gate, edge in STAGES:
        wn, wp = nl.stage_widths(sources.schematic(name, cell), stage)
        cin[stage] = eq.input_capacitance(wn + wp, lookup(table, gate, edge)["cin_ff_um"]) * FF
    return cin


def ladder(lines, start, extra):
    """Resistances and node capacitances of a wire from start, plus extra loads by node."""
    nodes, ohms = nl.resistor_chain(lines, start)
    caps = [nl.net_capacitance(lines, node) + extra.get(node.lower(), 0.0) for node in nodes]
    return nodes, [0.0] + ohms, caps


def en_line(sources, table, cin):
    """EN: its wire with three predecoders on taps, and the side loads at clkgen."""
    inverter = lookup(table, "inv", "avg")["cin_ff_um"] * FF
    rowdec = sources.schematic("rowdec", "rowdec")
    predec = sources.schematic("predec2to4", "predec2to4")
    en_inputs = sum(1 for ports in nl.instances(predec, "predec_line").values() if "EN" in ports)
    en_index = nl.ports(predec).index("EN")
    taps = {ports[en_index].lower(): name for name, ports in nl.instances(rowdec, "predec2to4").items()}
    if len(taps) != 3:
        raise ModelError(f"expected three predecoders on EN, found {len(taps)}")
    tap_load = en_inputs * cin["pnand"] + sources.wiring("predec2to4", "EN")
    nodes, ohms, caps = ladder(rowdec, "EN", {node: tap_load for node in taps})

    # side loads on EN
    side = nl.gate_area_width(sources.schematic("clkgen", "clkgen"), "EN") * inverter
    side += sources.wiring("clkgen", "EN")
    side += nl.gate_area_width(sources.schematic("senstim", "senstim"), "EN") * inverter
    side += nl.net_capacitance(nl.top_level(sources.bench), "en")
    load = side + sum(caps)

    lower = [node.lower() for node in nodes]
    wire = {taps[node]: eq.wire_delay(eq.ladder_elmore(ohms, caps, lower.index(node))) for node in taps}
    return load, wire


def predecode_lines(sources, cin):
    """Every predecode line: (predecoder, output, load, wire delay to the far tap)."""
    rowdec = sources.schematic("rowdec", "rowdec")
    predec = sources.schematic("predec2to4", "predec2to4")
    rowdrv8 = sources.schematic("rowdrv8", "rowdrv8")
    row_ports = nl.ports(sources.schematic("rowdrv8", "rowdrv_row"))
    outputs = [p for p in nl.ports(predec) if p.upper().startswith("P")]
    driver_ports = nl.ports(rowdrv8)

    # rows on each rowdrv8 input
    rows_on = {}
    for ports in nl.instances(rowdrv8, "rowdrv_row").values():
        for port, net in zip(row_ports, ports):
            if port.upper().startswith("P"):
                rows_on[net.lower()] = rows_on.get(net.lower(), 0) + 1

    # taps: line node to the rowdrv8 inputs on it
    taps = {}
    for ports in nl.instances(rowdec, "rowdrv8").values():
        for port, net in zip(driver_ports, ports):
            if port.lower() in rows_on:
                load = rows_on[port.lower()] * cin["rnand"] + sources.wiring("rowdrv8", port)
                taps[net.lower()] = taps.get(net.lower(), 0.0) + load

    lines = []
    for name, ports in nl.instances(rowdec, "predec2to4").items():
        for output in outputs:
            root = ports[nl.ports(predec).index(output)]
            nodes, ohms, caps = ladder(rowdec, root, taps)
            caps[0] += sources.wiring("predec2to4", output)
            tapped = [i for i, node in enumerate(nodes) if node.lower() in taps]
            if not tapped:
                raise ModelError(f"predecode line {root} reaches no row driver")
            elmore = max(eq.ladder_elmore(ohms, caps, i) for i in tapped)
            lines.append((name, root, sum(caps), eq.wire_delay(elmore)))
    if len(lines) != 12:
        raise ModelError(f"expected 12 predecode lines, found {len(lines)}")
    return lines


def row_lines(sources, row):
    """Roots of the three predecode lines that select a row."""
    rowdec = sources.schematic("rowdec", "rowdec")
    rowdrv8 = sources.schematic("rowdrv8", "rowdrv8")
    driver_ports = [port.lower() for port in nl.ports(rowdrv8)]
    row_ports = [port.lower() for port in nl.ports(sources.schematic("rowdrv8", "rowdrv_row"))]

    # the rowdrv8 that drives the wordline, and its row that does
    drivers = [dict(zip(driver_ports, (net.lower() for net in ports)))
               for ports in nl.instances(rowdec, "rowdrv8").values()]
    nets = next((nets for nets in drivers if f"wl{row}" in nets.values()), None)
    if nets is None:
        raise ModelError(f"no rowdrv8 drives WL{row}")
    port = next(port for port, net in nets.items() if net == f"wl{row}")
    rows = [dict(zip(row_ports, (net.lower() for net in ports)))
            for ports in nl.instances(rowdrv8, "rowdrv_row").values()]
    inner = next((inner for inner in rows if inner.get("wl") == port), None)
    if inner is None:
        raise ModelError(f"no row of rowdrv8 drives its {port}")
    taps = {nets[inner[name]] for name in ("pa", "pb", "pc")}

    # the lines whose ladders reach those taps
    predec = sources.schematic("predec2to4", "predec2to4")
    outputs = [nl.ports(predec).index(p) for p in nl.ports(predec) if p.upper().startswith("P")]
    roots = []
    for ports in nl.instances(rowdec, "predec2to4").values():
        for index in outputs:
            nodes, _ = nl.resistor_chain(rowdec, ports[index])
            if taps & {node.lower() for node in nodes}:
                roots.append(ports[index].lower())
    if len(roots) != 3:
        raise ModelError(f"WL{row} is selected by {len(roots)} predecode lines, not 3")
    return roots


def wordline(sources):
    """Far-end wordline: its ladder and the drawn wiring at the driver."""
    lines = nl.subckt(sources.wlload, "wl_c64")
    nodes, ohms, caps = ladder(lines, "NEAR", {})
    if nodes[-1].upper() != "FAR":
        raise ModelError("the wordline ladder does not end at FAR")
    caps[0] += sources.worst_wiring("rowdrv8", "WL{}", 8)
    return sum(caps), eq.wire_delay(eq.ladder_elmore(ohms, caps))


# ==== Path =====================================================================
def decode_delay(sources, table, tau, lines=None):
    """Worst CLK to far-end wordline over every predecode line, or over the
    lines named, with its parts."""
    cin = stage_inputs(sources, table)
    en_load, en_wire = en_line(sources, table, cin)
    predecode = predecode_lines(sources, cin)
    wl_load, wl_wire = wordline(sources)

    loads = {
        "cnand": cin["cinv"] + sources.wiring("clkgen", "ENB"),
        "cinv":  en_load,
        "pnand": cin["pinv"] + sources.worst_wiring("predec2to4", "x{}_y", 4),
        "rnand": cin["rinv"] + sources.worst_wiring("rowdrv8", "x{}_y", 8),
        "rinv":  wl_load,
    }

    candidates = []
    for predecoder, root, line_load, line_wire in predecode:
        if lines is not None and root.lower() not in lines:
            continue
        parts = {}
        for stage, _, _, gate, edge in STAGES:
            row = lookup(table, gate, edge)
            load = line_load if stage == "pinv" else loads[stage]
            parts[stage] = eq.stage_delay(tau, row["g"], eq.electrical_effort(load, cin[stage]), row["p"])
        parts["en_wire"] = en_wire[predecoder]
        parts["line_wire"] = line_wire
        parts["wl_wire"] = wl_wire
        candidates.append((root, parts))

    if not candidates:
        raise ModelError(f"no predecode line among {sorted(lines)}")
    total, index = eq.worst(eq.path_delay(parts.values()) for _, parts in candidates)
    root, parts = candidates[index]
    return {"delay": total, "line": root, "parts": parts, "loads": loads, "cin": cin,
            "en_load": en_load, "wl_load": wl_load}
