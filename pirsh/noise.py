# ============================================================================
# noise.py   output noise by device and device group
# ============================================================================

import fnmatch
import re
from pathlib import Path

from pirsh.extracted import flat_devices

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


# ----------------------------------------------------------------------------
# device groups of the macro
# ----------------------------------------------------------------------------

GROUPS = [
    ("input_pair",      ["*.xota.xmin[pn].*"]),
    ("folding_sinks",   ["*.xota.xmsk[pn].*"]),
    ("nmos_cascodes",   ["*.xota.xmnc[pn].*"]),
    ("pmos_loads",      ["*.xota.xmpl[pn].*"]),
    ("pmos_cascodes",   ["*.xota.xmpc[pn].*"]),
    ("class_ab",        ["*.xota.xmab*"]),
    ("output_stage",    ["*.xota.xmo[pn]*"]),
    ("tail",            ["*.xota.xmtail.*"]),
    ("cmfb",            ["*.xcmfb.*"]),
    ("trim_dac",        ["*.xtrim.*"]),
    ("sampler",         ["*.xsamp.*"]),
    ("bias",            ["*.xbias.*", "*.xcbias.*"]),
]

# The same groups in the extracted core, whose devices are renumbered, told
# apart by the nets on their gates and channels.
CORE_BIAS = ["ib1", "ib2", "ib3", "vbl", "vbpc", "vbnc", "vbn", "vabn"]
NET_RULES = [
    ("input_pair",      "p", ["sump", "sumn"], []),
    ("tail",            "p", ["ib1"],          ["tail"]),
    ("folding_sinks",   "n", ["vbn"],          ["foldp", "foldn"]),
    ("nmos_cascodes",   "n", ["vbnc"],         ["foldp", "foldn"]),
    ("pmos_loads",      "p", ["vbl"],          ["xota_pc[pn]"]),
    ("pmos_cascodes",   "p", ["vbpc"],         ["xota_pc[pn]"]),
    ("output_stage",    "*", ["xota_g[pn][pn]"], ["outp", "outn"]),
    ("class_ab",        "*", ["ib2", "vabn"],  ["xota_g[pn][pn]"]),
    ("cmfb",            "*", ["xcmfb_*"],      []),
    ("cmfb",            "*", [],               ["xcmfb_*"]),
    ("trim_dac",        "*", ["xtrim_*"],      []),
    ("trim_dac",        "*", [],               ["xtrim_*"]),
    ("bias",            "*", CORE_BIAS + ["xbias_*"], []),
    ("bias",            "*", [],               ["xbias_*"]),
]
CORE = re.compile(r"(?:^|\.)xcore\.(x[^.]+)\.")


def core_groups(devices, cells):
    """Group of each device of the core when the core is extracted."""
    flat = flat_devices(cells, "pirsh_core")
    if flat is None:
        return {}
    groups = net_groups(flat, NET_RULES)
    known = {}
    for device in devices:
        match = CORE.search(device)
        if match and match.group(1) in groups:
            known[device] = groups[match.group(1)]
    return known
