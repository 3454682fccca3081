# ============================================================================
# thd_post.py   THD of 64 held samples
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_record, lead_in
from pirsh.spectrum import floor_dbc, thd_dbc

POINTS = 64
TONE_BIN = 31


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data, _, held, held_common = held_record(Path(os.environ["SIGNOFF_DIR"]) / "thd.dat", vdd)
    first = lead_in(data)
    if len(held) < first + POINTS:
        raise SystemExit(f"only {len(held)} held samples, {first + POINTS} needed")

    record = held[first:first + POINTS]
    print(f"thd_dbc = {thd_dbc(record, TONE_BIN):.2f}")
    print(f"floor_dbc = {floor_dbc(record, TONE_BIN):.2f}")
    print(f"peak_v = {max(abs(record)):.4f}")
    print(f"cm_error_mv = {abs(held_common[first]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
