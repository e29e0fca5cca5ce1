# ------------------------------------------------------------------------------
# netlist.py        device widths, gate loads and wiring from SPICE
# ------------------------------------------------------------------------------
import re
from pathlib import Path

from equations import ModelError

L_MIN_UM   = 0.15
WIRE_SCALE = 1.0

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*$", re.IGNORECASE)


# ==== Values ===================================================================
def value(text):
    """A SPICE number, or a brace expression of numbers and wire_scale."""
    text = text.strip()
    if text.startswith("{") and text.endswith("}"):
        body = text[1:-1].replace("wire_scale", repr(WIRE_SCALE))
        body = re.sub(r"(\d)(meg|[fpnumk])\b",
                      lambda m: f"{m.group(1)}*{SUFFIX[m.group(2).lower()]!r}", body,
                      flags=re.IGNORECASE)
        if not re.fullmatch(r"[0-9eE.+\-*/() ]+", body):
            raise ModelError(f"cannot evaluate {text}")
        try:
            return float(eval(body, {"__builtins__": {}}))  # noqa: S307
        except (SyntaxError, ZeroDivisionError, TypeError) as exc:
            raise ModelError(f"cannot evaluate {text}") from exc
    match = NUMBER.match(text)
    if not match:
        raise ModelError(f"{text!r} is not a SPICE number")
    scale = SUFFIX[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


# ==== Subcircuits ==============================================================
def logical_lines(text):
    """Lines with continuations joined, comments and inline $ notes dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subckt(text, name):
    """Body lines of one .subckt, which must be present."""
    body, inside = [], False
    for line in logical_lines(text):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            inside = True
            body = [line]
        elif inside and keyword == ".ends":
            return body
        elif inside:
            body.append(line)
    raise ModelError(f"subcircuit {name} not found")


def top_level(text):
    """Lines outside every .subckt."""
    lines, depth = [], 0
    for line in logical_lines(text):
        keyword = line.split()[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            lines.append(line)
    return lines


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ModelError(f"netlist {path} not found")
    return path.read_text()


# ==== Devices ==================================================================
def mos_devices(lines):
    """(name, drain, gate, source, w_um, l_um) of every MOS instance."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("X") or "fet" not in words[5].lower():
            continue
        params = dict(w.split("=", 1) for w in words[6:] if "=" in w)
        lower = {k.lower(): v for k, v in params.items()}
        if "w" not in lower or "l" not in lower:
            raise ModelError(f"device {words[0]} has no w or l")
        devices.append((words[0], words[1], words[2], words[3], value(lower["w"]), value(lower["l"])))
    return devices


def device_width(lines, name):
    """Width of the named MOS device in um."""
    for device in mos_devices(lines):
        if device[0].lower() == name.lower():
            return device[4]
    raise ModelError(f"device {name} not found")


def gate_area_width(lines, net, skip=()):
    """Sum of W * L / L_min over devices gated by net, in um of minimum-length width."""
    total = 0.0
    for name, _, gate, _, w, l in mos_devices(lines):
        if gate.lower() == net.lower() and name.lower() not in skip:
            total += w * l / L_MIN_UM
    return total


def stage_widths(lines, stage):
    """(wn, wp) of a stage's devices on its path input, X<stage>_na and X<stage>_pa."""
    return device_width(lines, f"X{stage}_na"), device_width(lines, f"X{stage}_pa")


# ==== Wiring ===================================================================
def capacitors(lines):
    """(node, node, farads) of every capacitor."""
    caps = []
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("C") and len(words) >= 4:
            caps.append((words[1], words[2], value(words[3])))
    return caps


def net_capacitance(lines, net):
    """All capacitance on a net, coupling to other nets counted as to ground."""
    net = net.lower()
    return sum(c for a, b, c in capacitors(lines) if net in (a.lower(), b.lower()) and a.lower() != b.lower())


def resistor_chain(lines, start):
    """Nodes and resistances of the resistor chain leaving start, in order."""
    resistors = []
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("R") and len(words) >= 4:
            resistors.append((words[1], words[2], value(words[3])))
    nodes, ohms, current, used = [start], [], start.lower(), set()
    while True:
        step = [(i, a, b, r) for i, (a, b, r) in enumerate(resistors)
                if i not in used and current in (a.lower(), b.lower())]
        if not step:
            break
        if len(step) > 1:
            raise ModelError(f"resistor chain from {start} branches at {current}")
        i, a, b, r = step[0]
        used.add(i)
        following = b if a.lower() == current else a
        nodes.append(following)
        ohms.append(r)
        current = following.lower()
    if not ohms:
        raise ModelError(f"no resistor leaves {start}")
    return nodes, ohms


def instances(lines, cell):
    """Port lists of every instance of a subcircuit, by instance name."""
    found = {}
    for line in lines:
        words = line.split()
        if words[0].upper().startswith("X") and words[-1].lower() == cell.lower():
            found[words[0]] = words[1:-1]
    return found


def ports(lines):
    return lines[0].split()[2:]
