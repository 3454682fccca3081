# ============================================================================
# noise.py   output noise by device and device group
# ============================================================================

import fnmatch
import re
from pathlib import Path

TOTAL = "onoise_total"
LINE = re.compile(r"^(\S.*?) = (\S+)$")


def read_print(path):
    """Name and value of every line of an ngspice `print all` file.

    The values are rms noise. A name printed twice (the PSP model gives a
    device two flicker sources of one name) is added in power.
    """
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
        name = match.group(1)
        values[name] = (values.get(name, 0.0) ** 2 + value ** 2) ** 0.5
    if not values:
        raise ValueError(f"{path}: file is empty")
    return values


def device_powers(values, tolerance=0.01):
    """Integrated output noise power of each device, in V^2.

    ngspice names each noise source onoise_total_DEVICE_SOURCE and also
    prints a total for the device (onoise_total_DEVICE). Device totals are
    dropped and the sources of each device are summed in power. The sum over all devices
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
# Groups by net, for the extracted core
# ----------------------------------------------------------------------------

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
