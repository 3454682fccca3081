# ============================================================================
# function_post.py   held-sample error over eight levels
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_record, worst_error
from pirsh.waveform import sample_at

LEAD_IN = 8
LEVELS = 8

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data, edges, held, held_common = held_record(
        Path(os.environ["SIGNOFF_DIR"]) / "function.dat", vdd)
    if len(edges) < LEAD_IN + LEVELS:
        raise SystemExit(f"only {len(edges)} held samples, {LEAD_IN + LEVELS} needed")

    measured = slice(LEAD_IN, LEAD_IN + LEVELS)
    expected = sample_at(data["time"], data["v(dif)"], edges[measured] - 250e-9)
    error = worst_error(held[measured], expected)
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"cm_error_mv = {abs(held_common[LEAD_IN]) * 1e3:.3f}")
    for level, value in zip(expected, held[measured]):
        print(f"level {level:+.4f} V held {value:+.5f} V")

if __name__ == "__main__":
    main()
