# ============================================================================
# trimrange_post.py   trim reach up and down from mid-scale
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_record, lead_in


# held sample read for each code after the lead-in, the second hold of each
# segment
READ = {32: 1, 63: 3, 0: 5}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data, _, held, held_common = held_record(
        Path(os.environ["SIGNOFF_DIR"]) / "trimrange.dat", vdd)
    first = lead_in(data)
    if len(held) <= first + max(READ.values()):
        raise SystemExit(f"only {len(held)} held samples")

    offset = {code: held[first + index] for code, index in READ.items()}
    up = offset[63] - offset[32]
    down = offset[0] - offset[32]
    if up * down >= 0:
        raise SystemExit(f"codes 63 and 0 move the offset the same way ({up:.4g}, {down:.4g} V)")
    print(f"reach_up_mv = {abs(up) * 1e3:.3f}")
    print(f"reach_down_mv = {abs(down) * 1e3:.3f}")
    print(f"offset_mid_mv = {offset[32] * 1e3:.3f}")
    print(f"step_mv = {abs(up - down) / 63 * 1e3:.4f}")
    print(f"cm_error_mv = {abs(held_common[first]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
