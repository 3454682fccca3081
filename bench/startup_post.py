# ============================================================================
# startup_post.py   held output and supply current after the supply ramp
# ============================================================================

import os
import sys
from pathlib import Path

from pirsh.records import startup_figures
from pirsh.waveform import read_wrdata

BAND = 5e-3
CODES = (0, 32, 63)

# Codes 0 and 63 carry about +-20 mV of trim offset, so the held level is
# judged at mid-scale only.
LEVEL_CODE = 32


def main(codes):
    if LEVEL_CODE not in codes:
        raise SystemExit(f"code {LEVEL_CODE} must be among the codes {codes}")
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = 0.0
    for code in codes:
        figures = startup_figures(read_wrdata(folder / f"startup_{code}.dat"), vdd, BAND)
        worst = max(worst, figures["ready"])
        print(f"code {code}: ready {figures['ready'] * 1e6:.3f} us, "
              f"settled CM {figures['common'] * 1e3:+.3f} mV, "
              f"held {figures['level']:+.5f} V for {figures['expected']:+.5f} V, "
              f"supply {figures['supply'] * 1e6:.1f} uA")
        print(f"cm_settled_{code}_mv = {abs(figures['common']) * 1e3:.3f}")
        print(f"level_{code}_mv = {figures['level'] * 1e3:.3f}")
        print(f"supply_ua = {figures['supply'] * 1e6:.2f}")
        if code == LEVEL_CODE:
            error = abs(figures["level"] - figures["expected"])
            print(f"level_error_mv = {error * 1e3:.3f}")
    print(f"ready_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main(tuple(int(code) for code in sys.argv[1:]) or CODES)
