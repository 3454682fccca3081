# ============================================================================
# stress.py   node excursions and transistor voltages of a transient
# ============================================================================

import re
from dataclasses import dataclass

import numpy as np

LISTING_LINE = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
MOS_MODEL = re.compile(r"[np]mos_psp$")
PAIRS = (("drain", "gate"), ("drain", "source"), ("gate", "source"),
         ("gate", "body"), ("drain", "body"), ("source", "body"))


@dataclass(frozen=True)
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Worst:
    value: float        # V
    where: str
    time: float         # s


# ----------------------------------------------------------------------------
# Expanded netlist
# ----------------------------------------------------------------------------

def read_listing(text, instance):
    """Transistors and nets of one instance in ngspice's expanded listing.

    text is what "listing e" writes, where every element carries its full
    path (n.xclk.x0.nsg13_hv_nmos) and every node its flat name, and a
    parameter's value may stand apart from its name (w=    2.4e-05). The nets
    are those of the instance's transistors, capacitors and resistors; the
    other nodes of kit devices, such as a resistor's thermal node, are left
    out because they carry no voltage.
    """
    prefix = instance.lower() + "."
    elements = []
    for raw in text.splitlines():
        match = LISTING_LINE.match(raw)
        if not match:
            continue
        line = match.group(1).strip().lower()
        if line.startswith("+"):
            if not elements:
                raise ValueError(f"continuation with no element before it: {raw!r}")
            elements[-1] += " " + line[1:].strip()
        elif not line.startswith((".", "*")):
            elements.append(line)

    transistors, nets = [], set()
    for line in elements:
        words = line.split()
        kind, dot, path = words[0].partition(".")
        if not dot or not path.startswith(prefix):
            continue
        named = next((k for k, word in enumerate(words) if "=" in word), len(words))
        nodes = words[1:named]
        if kind == "n" and nodes and MOS_MODEL.search(nodes[-1]):
            if len(nodes) != 5:
                raise ValueError(f"transistor without four terminals: {line}")
            transistors.append(Transistor(words[0], *nodes[:4]))
            nets.update(nodes[:4])
        elif kind in ("c", "r"):
            if len(words) < 4:
                raise ValueError(f"{kind} element without two nodes and a value: {line}")
            nets.update(words[1:3])
    if not transistors:
        raise ValueError(f"no transistor of {instance} in the listing")
    return transistors, nets


# ----------------------------------------------------------------------------
# Worst cases over a window
# ----------------------------------------------------------------------------

def voltages_of(vectors, nets, ground="0"):
    """Voltage of each net from a dict of "v(net)" vectors; ground is zero."""
    time = vectors["time"]
    found, missing = {}, []
    for net in nets:
        if net == ground:
            found[net] = np.zeros_like(time)
        elif f"v({net})" in vectors:
            found[net] = vectors[f"v({net})"]
        else:
            missing.append(net)
    if missing:
        raise ValueError(f"nets not saved: {sorted(missing)}")
    return found


def window_of(time, start):
    inside = time >= start
    if np.count_nonzero(inside) < 2:
        raise ValueError(f"fewer than two points after {start * 1e9:g} ns")
    return inside


def worst_first(found):
    return sorted(found, key=lambda worst: -worst.value)


def excursions(time, voltages, vdd, vss, start):
    """Each net's largest distance beyond vdd or below vss from start on, worst first."""
    inside = window_of(time, start)
    top, bottom = voltages[vdd][inside], voltages[vss][inside]
    found = []
    for net in sorted(voltages):
        v = voltages[net][inside]
        best = None
        for excess, side in ((v - top, "above vdd"), (bottom - v, "below vss")):
            index = int(np.argmax(excess))
            if best is None or excess[index] > best.value:
                best = Worst(float(excess[index]), f"{net} {side}", float(time[inside][index]))
        found.append(best)
    return worst_first(found)


def terminal_voltages(time, voltages, transistors, start):
    """Largest voltage across any terminal pair of each transistor from start on."""
    inside = window_of(time, start)
    found = []
    for device in transistors:
        best = None
        for first, second in PAIRS:
            across = np.abs(voltages[getattr(device, first)][inside]
                            - voltages[getattr(device, second)][inside])
            index = int(np.argmax(across))
            if best is None or across[index] > best.value:
                best = Worst(float(across[index]), f"{device.name} {first} to {second}",
                             float(time[inside][index]))
        found.append(best)
    return worst_first(found)
