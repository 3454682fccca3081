# ============================================================================
# stb_post.py   phase margins from the stb bench's injections
# ============================================================================

import os
import sys
from pathlib import Path

from pirsh.loopgain import loop_gain, margin
from pirsh.waveform import read_wrdata


def loop(data, prefix):
    part = lambda name: data[f"{prefix}_{name}_re"] + 1j * data[f"{prefix}_{name}_im"]
    return loop_gain(part("vo"), part("vl"), part("io"))


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "stb.dat", scale="frequency")
    frequency = data["frequency"]
    for prefix in ("dm", "cm"):
        result = margin(frequency, loop(data, prefix))
        print(f"pm_{prefix}_deg = {result.phase_margin_deg:.2f}")
        print(f"ugf_{prefix}_mhz = {result.crossover_hz / 1e6:.3f}")
        print(f"lf_phase_{prefix}_deg = {result.low_phase_deg:.2f}")
        print(f"lf_gain_{prefix}_db = {result.low_gain_db:.1f}")


if __name__ == "__main__":
    sys.exit(main())
