# ============================================================================
# noise.py   output noise by device and device group
# ============================================================================

import fnmatch
import re
from pathlib import Path

TOTAL = "onoise_total"
LINE = re.compile(r"^(\S.*?) = (\S+)$")


def read_print(path):
    """Name and value of every line of an ngspice `print all` file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        line = line.strip()
        if not line:
            continue
        match = LINE.match(line)
        if not match:
            raise ValueError(f"{path}: line {number} is not 'name = value': {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number: {line!r}") from None
        if value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{path}: line {number} is not finite: {line!r}")
        values[match.group(1)] = value
    if not values:
        raise ValueError(f"{path}: file is empty")
    return values


def device_powers(values, tolerance=0.01):
    """Integrated output noise power of each device, in V^2.

    ngspice names each noise source onoise_total_DEVICE_SOURCE and also
    prints a total for the device (onoise_total_DEVICE), which for compiled
    models is not the sum of its sources. Device totals are dropped and the
    sources of each device are summed in power. The sum over all devices
    must equal onoise_total within tolerance.
    """
    if TOTAL not in values:
        raise ValueError(f"{TOTAL} missing from the noise summary")
    prefix = TOTAL + "_"
    names = [name[len(prefix):] for name in values if name.startswith(prefix)]
    if not names:
        raise ValueError("no noise source in the summary")
    listed = set(names)

    devices = {}
    for name in names:
        if any(other.startswith(name + "_") for other in listed):
            continue
        owner = max((other for other in listed
                     if name.startswith(other + "_") and other != name),
                    key=len, default=None)
        device = owner if owner is not None else name
        devices[device] = devices.get(device, 0.0) + values[prefix + name] ** 2

    total = values[TOTAL] ** 2
    summed = sum(devices.values())
    if abs(summed - total) > tolerance * total:
        raise ValueError(f"sources sum to {summed ** 0.5:.4g} V, total is {total ** 0.5:.4g} V")
    return devices


def group_powers(devices, groups, rest="other", known=None):
    """Noise power of each named group of devices, in V^2.

    groups is a sequence of (name, patterns), where a pattern matches the
    device name as fnmatch does. A device goes to the group that known
    gives it, else to the first group that matches it, else to rest.
    """
    known = known or {}
    powers = {name: 0.0 for name, _ in groups}
    powers.setdefault(rest, 0.0)
    for device, power in devices.items():
        if device in known:
            powers[known[device]] += power
            continue
        for name, patterns in groups:
            if any(fnmatch.fnmatchcase(device, pattern) for pattern in patterns):
                powers[name] += power
                break
        else:
            powers[rest] += power
    return powers


# ----------------------------------------------------------------------------
# Extracted cells
# ----------------------------------------------------------------------------

SIZE = re.compile(r"^([0-9.eE+-]+)([fpnum]?)$")
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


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
        words = line.lower().split()
        if words[0][0] != "x":
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1]
        if model in defined:
            return None
        if model.endswith(("_nmos", "_pmos")):
            devices[words[0]] = (model, *nodes[:4])
    return devices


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
        match = SIZE.match(words[3])
        if not match:
            raise ValueError(f"capacitor value not read: {line!r}")
        total += float(match.group(1)) * SCALE[match.group(2)]
    return total


def net_groups(devices, rules):
    """Group of each device from the nets on its terminals.

    rules is a sequence of (group, kind, gates, terminals): kind is "n",
    "p" or "*", and gates and terminals are fnmatch patterns that the gate
    net and any drain or source net must match (an empty list matches
    everything). The first rule that matches wins; a device that matches
    none is left out.
    """
    groups = {}
    for instance, (model, drain, gate, source, _) in devices.items():
        kind = "p" if "pmos" in model else "n"
        for group, wanted, gates, terminals in rules:
            if wanted not in ("*", kind):
                continue
            if gates and not any(fnmatch.fnmatchcase(gate, pattern) for pattern in gates):
                continue
            if terminals and not any(fnmatch.fnmatchcase(net, pattern)
                                     for net in (drain, source) for pattern in terminals):
                continue
            groups[instance] = group
            break
    return groups
