# ============================================================================
# noise_post.py   held-sample noise and OTA noise by device group
# ============================================================================

import math
import os
from pathlib import Path

from pirsh.extracted import capacitor_units, net_capacitance
from pirsh.noise import GROUPS, core_groups, device_powers, group_powers, read_print
from pirsh.ramp_table import read_figures

BOLTZMANN = 1.380649e-23
UNIT_UM   = (25.8, 25.8)           # sampler capacitor unit, as the replica

# groups whose noise below 1 kHz is not removed by the reset of every period
LOW_BAND_LEFT_OUT = ("sampler", "other")


def low_band_power(values, cells):
    """Noise power of the core's and the bias cell's devices, in V^2."""
    devices = device_powers(values)
    powers = group_powers(devices, GROUPS, known=core_groups(devices, cells))
    return sum(power for name, power in powers.items() if name not in LOW_BAND_LEFT_OUT)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        figures = read_figures((folder / "run.log").read_text())
    except ValueError as error:
        raise SystemExit(f"noise_post: run.log: {error}") from None
    needed = ["noise_ota_uv", "kelvin", "unit_pf", "cgg_pf"]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise SystemExit(f"noise_post: run.log lacks {', '.join(missing)}")
    cells = (folder / "cells.spice").read_text()

    # sampled kT/C of each side, referred to the output
    unit = figures["unit_pf"] * 1e-12
    cs = unit * capacitor_units(cells, "pirsh_sampler", "sump", "bottomp", *UNIT_UM)
    cf = unit * capacitor_units(cells, "pirsh_sampler", "sump", "platep", *UNIT_UM)
    core_wire = net_capacitance(cells, "pirsh_core", ["sump"])
    sampler_wire = net_capacitance(cells, "pirsh_sampler", ["sump"])
    cp = figures["cgg_pf"] * 1e-12 + core_wire + sampler_wire
    sampled = 2 * BOLTZMANN * figures["kelvin"] * (cs + cf + cp) / cf ** 2
    ota = (figures["noise_ota_uv"] * 1e-6) ** 2
    low = low_band_power(read_print(folder / "noise_sources_low.txt"), cells)
    print(f"cs_pf = {cs * 1e12:.4f}")
    print(f"cf_pf = {cf * 1e12:.4f}")
    print(f"core_wire_ff = {core_wire * 1e15:.2f}")
    print(f"sampler_wire_ff = {sampler_wire * 1e15:.2f}")
    print(f"cp_pf = {cp * 1e12:.4f}")
    print(f"noise_sampled_uv = {math.sqrt(sampled) * 1e6:.3f}")
    print(f"noise_low_uv = {math.sqrt(low) * 1e6:.3f}")
    print(f"noise_uv = {math.sqrt(ota + low + sampled) * 1e6:.3f}")

    # OTA noise by device group
    devices = device_powers(read_print(folder / "noise_sources.txt"))
    powers = group_powers(devices, GROUPS, known=core_groups(devices, cells))
    total = sum(powers.values())
    for name, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"noise_{name}_uv = {power ** 0.5 * 1e6:.2f}")
        print(f"share_{name}_pct = {100 * power / total:.1f}")


if __name__ == "__main__":
    main()
