# ============================================================================
# thd_post.py   THD of 64 held samples
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_samples
from pirsh.spectrum import thd_dbc
from pirsh.waveform import read_wrdata, sample_at

LEAD_IN = 8
POINTS = 64
TONE_BIN = 31


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "thd.dat")
    t = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    edges, held = held_samples(t, data["v(clk)"], output, vdd / 2)
    first = LEAD_IN
    if len(held) < first + POINTS:
        raise SystemExit(f"only {len(held)} held samples, {first + POINTS} needed")

    record = held[first:first + POINTS]
    print(f"thd_dbc = {thd_dbc(record, TONE_BIN):.2f}")
    print(f"peak_v = {max(abs(record)):.4f}")
    print(f"cm_error_mv = {abs(sample_at(t, common, edges[first:first + 1])[0]) * 1e3:.3f}")


if __name__ == "__main__":
    main()
