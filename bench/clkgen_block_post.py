# ============================================================================
# clkgen_block_post.py   rail excursions and device voltages of the clock generator
# ============================================================================

import os
from pathlib import Path

from pirsh.stress import excursions, read_listing, terminal_voltages, voltages_of
from pirsh.waveform import read_raw_binary

INSTANCE = "xclk"
START    = 50e-9        # after the supply ramp, before the first clk edge
SHOWN    = 5


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    try:
        transistors, nets = read_listing((folder / "clkgen_listing.txt").read_text(), INSTANCE)
        vectors = read_raw_binary(folder / "clkgen_nodes.raw")
        voltages = voltages_of(vectors, nets | {"vdd", "0"})
    except (OSError, ValueError) as error:
        raise SystemExit(str(error)) from None
    time = vectors["time"]

    nodes = excursions(time, voltages, "vdd", "0", START)
    devices = terminal_voltages(time, voltages, transistors, START)
    print(f"rail_excursion_v = {nodes[0].value:.4f}")
    print(f"device_voltage_v = {devices[0].value:.4f}")
    print(f"{len(nets)} nets and {len(transistors)} transistors from {START * 1e9:g} ns")
    for worst in nodes[:SHOWN]:
        print(f"node {worst.where}: {worst.value:.3f} V at {worst.time * 1e9:.2f} ns")
    for worst in devices[:SHOWN]:
        print(f"device {worst.where}: {worst.value:.3f} V at {worst.time * 1e9:.2f} ns")


if __name__ == "__main__":
    main()
