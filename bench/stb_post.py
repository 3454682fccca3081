# ============================================================================
# stb_post.py   phase margins from the stb bench's injections
# ============================================================================

import os
import sys
from pathlib import Path

from pirsh.loopgain import injected, margin
from pirsh.waveform import read_wrdata


def main():
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "stb.dat", scale="frequency")
    frequency = data["frequency"]
    for prefix in ("dm", "cm"):
        result = margin(frequency, injected(data, prefix))
        print(f"pm_{prefix}_deg = {result.phase_margin_deg:.2f}")
        print(f"ugf_{prefix}_mhz = {result.crossover_hz / 1e6:.3f}")
        print(f"lf_phase_{prefix}_deg = {result.low_phase_deg:.2f}")
        print(f"lf_gain_{prefix}_db = {result.low_gain_db:.1f}")


if __name__ == "__main__":
    sys.exit(main())
