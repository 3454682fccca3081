# ============================================================================
# function_post.py   held-sample error over eight levels
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_record, lead_in, worst_error
from pirsh.waveform import sample_at

LEVELS = 8

def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data, edges, held, held_common = held_record(
        Path(os.environ["SIGNOFF_DIR"]) / "function.dat", vdd)
    first = lead_in(data)
    if len(edges) < first + LEVELS:
        raise SystemExit(f"only {len(edges)} held samples, {first + LEVELS} needed")

    measured = slice(first, first + LEVELS)
    expected = sample_at(data["time"], data["v(dif)"], edges[measured] - 250e-9)
    error = worst_error(held[measured], expected)
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"cm_error_mv = {abs(held_common[first]) * 1e3:.3f}")
    for level, value in zip(expected, held[measured]):
        print(f"level {level:+.4f} V held {value:+.5f} V")

if __name__ == "__main__":
    main()
