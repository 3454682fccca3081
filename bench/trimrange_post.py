# ============================================================================
# trimrange_post.py   trim reach up and down from mid-scale
# ============================================================================

import os
from pathlib import Path

from pirsh.records import code_readings
from pirsh.trim import REACH_CODES, REACH_HOLDS


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    readings, common = code_readings(Path(os.environ["SIGNOFF_DIR"]) / "trimrange.dat", vdd,
                                     len(REACH_CODES), REACH_HOLDS)
    if None in readings:
        raise SystemExit("the record ends before the last code of the trim-range run")

    offset = dict(zip(REACH_CODES, readings))
    up = offset[63] - offset[32]
    down = offset[0] - offset[32]
    if up * down >= 0:
        raise SystemExit(f"codes 63 and 0 move the offset the same way ({up:.4g}, {down:.4g} V)")
    print(f"reach_up_mv = {abs(up) * 1e3:.3f}")
    print(f"reach_down_mv = {abs(down) * 1e3:.3f}")
    print(f"offset_mid_mv = {offset[32] * 1e3:.3f}")
    print(f"step_mv = {abs(up - down) / 63 * 1e3:.4f}")
    print(f"cm_error_mv = {abs(common) * 1e3:.3f}")


if __name__ == "__main__":
    main()
