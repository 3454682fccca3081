# ============================================================================
# noise_post.py   OTA noise in hold by device group
# ============================================================================

import os
from pathlib import Path

from pirsh.noise import device_powers, group_powers, read_print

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


def main():
    values = read_print(Path(os.environ["SIGNOFF_DIR"]) / "noise_sources.txt")
    powers = group_powers(device_powers(values), GROUPS)
    total = sum(powers.values())
    for name, power in sorted(powers.items(), key=lambda item: -item[1]):
        print(f"noise_{name}_uv = {power ** 0.5 * 1e6:.2f}")
        print(f"share_{name}_pct = {100 * power / total:.1f}")


if __name__ == "__main__":
    main()
