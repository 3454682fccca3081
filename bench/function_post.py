# ============================================================================
# function_post.py   held-sample error over eight levels
# ============================================================================

import os
from pathlib import Path

import numpy as np

from pirsh.records import held_samples, worst_error
from pirsh.waveform import read_wrdata, sample_at

LEAD_IN = 8
LEVELS = 8


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "function.dat")
    t = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    edges, held = held_samples(t, data["v(clk)"], output, vdd / 2)
    if len(edges) < LEAD_IN + LEVELS:
        raise SystemExit(f"only {len(edges)} held samples, {LEAD_IN + LEVELS} needed")

    measured = slice(LEAD_IN, LEAD_IN + LEVELS)
    expected = sample_at(t, data["v(dif)"], edges[measured] - 250e-9)
    error = worst_error(held[measured], expected)
    first_common = sample_at(t, common, edges[measured][:1])[0]
    print(f"error_mv = {error * 1e3:.4f}")
    print(f"cm_error_mv = {abs(first_common) * 1e3:.3f}")
    for level, value in zip(expected, held[measured]):
        print(f"level {level:+.4f} V held {value:+.5f} V")


if __name__ == "__main__":
    main()
