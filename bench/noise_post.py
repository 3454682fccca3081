# ============================================================================
# noise_post.py   held-sample noise and OTA noise by device group
# ============================================================================

import math
import os
import re
from pathlib import Path

from pirsh.extracted import flat_devices, net_capacitance
from pirsh.noise import device_powers, group_powers, net_groups, read_print
from pirsh.ramp_table import read_figures

BOLTZMANN = 1.380649e-23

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


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = read_figures((folder / "run.log").read_text())
    except ValueError as error:
        raise SystemExit(f"noise_post: run.log: {error}") from None
    needed = ["noise_ota_uv", "kelvin", "cs_pf", "cf_pf", "cgg_pf", "sampler_wire_pf"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"noise_post: run.log lacks {', '.join(missing)}")
    cells = (folder / "cells.spice").read_text()

    # sampled kT/C of each side, referred to the output
    core_wire = net_capacitance(cells, "pirsh_core", ["sump"])
    cp = (figures["cgg_pf"] + figures["sampler_wire_pf"]) * 1e-12 + core_wire
    cs, cf = figures["cs_pf"] * 1e-12, figures["cf_pf"] * 1e-12
    sampled = 2 * BOLTZMANN * figures["kelvin"] * (cs + cf + cp) / cf ** 2
    ota = (figures["noise_ota_uv"] * 1e-6) ** 2
    print(f"core_wire_ff = {core_wire * 1e15:.2f}")
    print(f"cp_pf = {cp * 1e12:.4f}")
    print(f"noise_sampled_uv = {math.sqrt(sampled) * 1e6:.3f}")
    print(f"noise_uv = {math.sqrt(ota + sampled) * 1e6:.3f}")

    # OTA noise by device group
    devices = device_powers(read_print(folder / "noise_sources.txt"))
    powers = group_powers(devices, GROUPS, known=core_groups(devices, cells))
    total = sum(powers.values())
    for name, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"noise_{name}_uv = {power ** 0.5 * 1e6:.2f}")
        print(f"share_{name}_pct = {100 * power / total:.1f}")


if __name__ == "__main__":
    main()
