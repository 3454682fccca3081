# ============================================================================
# extracted.py   parallel fingers of an extracted netlist merged
# ============================================================================

import re
import sys
from pathlib import Path

VALUE = re.compile(r"^([0-9.]+(?:[eE][+-]?[0-9]+)?)([fpnum]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
SUMMED = ("w", "ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SMALL_CAPACITOR = 10e-18


def number(text, line):
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"value {text!r} not read in: {line}")
    return float(match.group(1)) * SCALE[match.group(2)]


def transistor(line):
    """Instance, nodes, model and parameters of one X line of a kit MOSFET."""
    words = line.split()
    nodes = [word for word in words[1:] if "=" not in word]
    if len(nodes) != 5 or not nodes[4].endswith(("_nmos", "_pmos")):
        return None
    parameters = {}
    for word in words[1 + len(nodes):]:
        if "=" not in word:
            raise ValueError(f"parameter {word!r} without a value in: {line}")
        key, value = word.split("=", 1)
        parameters[key.lower()] = value
    for key in ("w", "l"):
        if key not in parameters:
            raise ValueError(f"no {key} in: {line}")
    return words[0], nodes[:4], nodes[4], parameters


def merge_fingers(text):
    """One device for each set of parallel fingers, and no shorted dummies.

    Magic writes every finger as its own device. Fingers of one model and
    length whose drain, gate, source and body nets agree (drain and source
    in either order) become one device whose width, areas and perimeters
    are the sums and whose ng is the finger count, as the schematic draws
    it. A device with all four terminals on one net carries no current and
    is dropped. Returns the text and the numbers of devices read and
    written.
    """
    out, groups, order = [], {}, []
    read = written = 0
    for raw in text.splitlines():
        line = raw.strip()
        if line.startswith("+"):
            raise ValueError("continuation lines are not expected in Magic's netlist")
        parsed = transistor(line) if line[:1] in "xX" else None
        if parsed is None:
            if line.lower().startswith(".ends") and order:
                out.extend(merged(groups, order))
                written += len(order)
                groups, order = {}, []
            out.append(raw)
            continue
        read += 1
        name, (drain, gate, source, body), model, parameters = parsed
        if drain == gate == source == body:
            continue
        ends = tuple(sorted((drain, source)))
        key = (model, parameters["l"], gate, body, ends,
               tuple(sorted((k, v) for k, v in parameters.items()
                            if k not in SUMMED + ("ng",))))
        if key not in groups:
            groups[key] = {"name": name, "nodes": [drain, gate, source, body], "model": model,
                           "parameters": dict(parameters), "sums": dict.fromkeys(SUMMED, 0.0),
                           "fingers": 0}
            order.append(key)
        group = groups[key]
        flipped = drain != group["nodes"][0]
        for key_name in SUMMED:
            if key_name in parameters:
                target = SWAPPED.get(key_name, key_name) if flipped else key_name
                group["sums"][target] += number(parameters[key_name], line)
        group["fingers"] += int(parameters.get("ng", "1"))
    if order:
        raise ValueError("a subcircuit is not closed by .ends")
    return "\n".join(out) + "\n", read, written


def drop_small_capacitors(text, floor=SMALL_CAPACITOR):
    """The netlist without capacitors below floor (F), and how many went.

    Magic reports coupling down to a few aF. Below 10 aF they add nothing a
    bench can see (79 of them held 0.3 fF of the macro's 4.5 pF), and with
    them the thd bench at ff_cold stopped on a time step too small at the
    clock input.
    """
    out, dropped = [], 0
    for raw in text.splitlines():
        words = raw.split()
        if words and words[0][0] in "cC" and len(words) >= 4:
            if number(words[3], raw) < floor:
                dropped += 1
                continue
        out.append(raw)
    return "\n".join(out) + "\n", dropped


def merged(groups, order):
    lines = []
    for key in order:
        group = groups[key]
        parameters = group["parameters"]
        for key_name, value in group["sums"].items():
            if key_name in parameters:
                parameters[key_name] = f"{value:.6g}"
        parameters["ng"] = str(group["fingers"])
        words = [group["name"], *group["nodes"], group["model"]]
        words += [f"{key_name}={value}" for key_name, value in parameters.items()]
        lines.append(" ".join(words))
    return lines


# ----------------------------------------------------------------------------
# Reading a subcircuit
# ----------------------------------------------------------------------------

def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined."""
    lines, inside, found = [], False, False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside, found = True, True
            continue
        if inside and words[0].lower() == ".ends":
            inside = False
            continue
        if inside:
            if line.startswith("+") and lines:
                lines[-1] += " " + line[1:].strip()
            else:
                lines.append(line)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    return lines


def flat_devices(text, name):
    """Terminals of each transistor of an extracted (flat) subcircuit.

    Returns {instance: (model, drain, gate, source, body)} in lower case, or
    None when the subcircuit instantiates another subcircuit of the same
    netlist, as the schematic does.
    """
    defined = {line.split()[1].lower() for line in text.splitlines()
               if line.strip().lower().startswith(".subckt") and len(line.split()) > 1}
    devices = {}
    for line in subcircuit(text, name):
        if line[:1] not in "xX":
            continue
        nodes = [word for word in line.split()[1:] if "=" not in word]
        if nodes and nodes[-1].lower() in defined:
            return None
        parsed = transistor(line)
        if parsed:
            instance, terminals, model, _ = parsed
            devices[instance.lower()] = (model.lower(), *(net.lower() for net in terminals))
    return devices


def capacitor_units(text, name, first, second, width, length):
    """Number of cap_cmim units of a subcircuit between nets first and second.

    Every unit must be of the size given (um), so that the count times a
    replica unit is the capacitance. Either plate order counts, and m
    multiplies.
    """
    ends = {first.lower(), second.lower()}
    count = 0
    for line in subcircuit(text, name):
        words = line.lower().split()
        if words[0][0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        if len(nodes) != 3 or nodes[2] != "cap_cmim" or set(nodes[:2]) != ends:
            continue
        values = dict(word.split("=", 1) for word in words[1:] if "=" in word)
        try:
            size = (number(values["w"], line), number(values["l"], line))
        except KeyError:
            raise ValueError(f"cap_cmim without w or l: {line!r}") from None
        if abs(size[0] - width * 1e-6) > 1e-9 or abs(size[1] - length * 1e-6) > 1e-9:
            raise ValueError(f"cap_cmim of another size than {width} by {length} um: {line!r}")
        count += int(values.get("m", "1"))
    if count == 0:
        raise ValueError(f"no cap_cmim between {first} and {second} in {name}")
    return count


def net_capacitance(text, name, nets):
    """Sum of the capacitors of a subcircuit with a terminal on any of nets, in F."""
    nets = {net.lower() for net in nets}
    total = 0.0
    for line in subcircuit(text, name):
        words = line.lower().split()
        if words[0][0] != "c" or len(words) < 4:
            continue
        if not nets & {words[1], words[2]}:
            continue
        try:
            total += number(words[3], line)
        except ValueError:
            raise ValueError(f"capacitor value not read: {line!r}") from None
    return total


# ----------------------------------------------------------------------------
# A subcircuit opened at its devices' gates
# ----------------------------------------------------------------------------

def open_gates(text, name, gates, opened):
    """Subcircuit name alone, renamed opened, whose transistors take their
    gates from new ports in place of the nets in gates.

    gates maps each net to the name of its new port, which is appended to
    the port list. Only gate terminals move: every wire, coupling capacitor
    and channel stays on the old net, so a loop through those gates is cut
    exactly at the devices. Each net must reach at least one gate. Returns
    the text and the number of gates moved from each net.
    """
    wanted = {net.lower(): port for net, port in gates.items()}
    moved = dict.fromkeys(wanted, 0)
    out, inside, found = [], False, False
    for raw in text.splitlines():
        words = raw.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            ports = {word.lower() for word in words[2:]}
            if ports & {port.lower() for port in wanted.values()}:
                raise ValueError(f"{name} already has a port named as a new gate port")
            out.append(" ".join([".subckt", opened, *words[2:], *wanted.values()]))
            inside = found = True
        elif inside and head == ".subckt":
            raise ValueError(f"subcircuit {name} is not closed by .ends")
        elif inside and head == ".ends":
            out.append(f".ends {opened}")
            inside = False
        elif inside:
            if head.startswith("+"):
                raise ValueError("continuation lines are not expected in the merged netlist")
            parsed = transistor(raw.strip()) if head[:1] == "x" else None
            if parsed and parsed[1][1].lower() in wanted:
                gate = parsed[1][1].lower()
                moved[gate] += 1
                words[2] = wanted[gate]
                raw = " ".join(words)
            out.append(raw)
    if not found:
        raise ValueError(f"no subcircuit {name} in the netlist")
    if inside:
        raise ValueError(f"subcircuit {name} is not closed by .ends")
    idle = sorted(net for net, count in moved.items() if count == 0)
    if idle:
        raise ValueError(f"no gate on {', '.join(idle)} in {name}")
    return "\n".join(out) + "\n", moved


def main(source, target):
    text, read, written = merge_fingers(Path(source).read_text())
    text, dropped = drop_small_capacitors(text)
    Path(target).write_text(text)
    print(f"{source}: {read} transistors read, {written} written to {target}, "
          f"{dropped} capacitors under {SMALL_CAPACITOR * 1e18:.0f} aF left out")


def main_opened(source, target):
    text, moved = open_gates(Path(source).read_text(), "pirsh_core",
                             {"sump": "gatep", "sumn": "gaten"}, "pirsh_core_opened")
    Path(target).write_text(text)
    counts = ", ".join(f"{count} on {net}" for net, count in moved.items())
    print(f"{source}: gates moved to new ports ({counts}), written to {target}")


if __name__ == "__main__":
    if len(sys.argv) == 4 and sys.argv[1] == "--open-core":
        main_opened(*sys.argv[2:])
    elif len(sys.argv) == 3:
        main(*sys.argv[1:])
    else:
        sys.exit("usage: python3 -m pirsh.extracted EXTRACTED MERGED\n"
                 "       python3 -m pirsh.extracted --open-core MERGED OPENED")
