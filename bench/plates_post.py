# ============================================================================
# plates_post.py   bottom-plate distance inside the rails after sampling
# ============================================================================

import os
from pathlib import Path

from pirsh.records import plate_figures
from pirsh.waveform import read_wrdata

# least sample magnitude taken as full scale
FULL_SCALE = 1.7


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "plates.dat")

    # Each window opens at the fall of phi1e, ahead of the phi1 and phi1b
    # edges that kick the plates, and closes at the end of the hold.
    figures = plate_figures(data, vdd, FULL_SCALE)
    for start, end, level, margins, common in figures["windows"]:
        print(f"sample {level:+.3f} V from {start * 1e6:.4f} to {end * 1e6:.4f} us: "
              f"bottomp {margins[0] * 1e3:+.1f} mV, bottomn {margins[1] * 1e3:+.1f} mV "
              f"inside, input CM {common * 1e3:+.2f} mV")
    print(f"margin_positive_mv = {figures[1] * 1e3:.2f}")
    print(f"margin_negative_mv = {figures[-1] * 1e3:.2f}")
    margin = min(figures[1], figures[-1])
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"excursion_mv = {-margin * 1e3:.2f}")
    print(f"input_cm_mv = {figures['input_cm'] * 1e3:.2f}")


if __name__ == "__main__":
    main()
