# ============================================================================
# startup_post.py   time to a held output CM within 5 mV of vcm
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_samples, ready_time
from pirsh.waveform import crossings, read_wrdata

BAND = 5e-3
CODES = (0, 32, 63)


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    folder = Path(os.environ["SIGNOFF_DIR"])
    worst = 0.0
    for code in CODES:
        data = read_wrdata(folder / f"startup_{code}.dat")
        t = data["time"]
        common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
        ramped = crossings(t, data["v(vdd)"], 0.9 * vdd, "rise")
        if len(ramped) == 0:
            raise SystemExit(f"code {code}: the supply never reaches 90 %")
        edges, held = held_samples(t, data["v(clk)"], common, vdd / 2)
        ready = ready_time(edges, held, BAND, ramped[0])
        worst = max(worst, ready)
        print(f"code {code}: ready {ready * 1e6:.3f} us, settled CM {held[-1] * 1e3:+.3f} mV")
        print(f"cm_settled_{code}_mv = {abs(held[-1]) * 1e3:.3f}")
    print(f"ready_us = {worst * 1e6:.3f}")


if __name__ == "__main__":
    main()
