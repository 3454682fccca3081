# ============================================================================
# plates_post.py   bottom-plate distance inside the rails after sampling
# ============================================================================

import os
from pathlib import Path

from pirsh.records import phase_windows, rail_margin
from pirsh.waveform import crossings, read_wrdata, sample_at

PLATES = ("v(xdut.xsamp.bottomp)", "v(xdut.xsamp.bottomn)")
SUMS = ("v(xdut.sump)", "v(xdut.sumn)")
SIGNS = {1: "positive", -1: "negative"}


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "plates.dat",
                       ["v(clk)", "v(dif)", "v(vcm)", "v(xdut.phi1e)", "v(xdut.phi2)", *PLATES, *SUMS])
    t = data["time"]

    # Each window opens at the fall of phi1e, ahead of the phi1 and phi1b
    # edges that kick the plates, and closes at the end of the hold.
    windows = phase_windows(t, data["v(xdut.phi1e)"], data["v(xdut.phi2)"], vdd / 2)
    handed = crossings(t, data["v(clk)"], vdd / 2, "rise")
    worst = {}
    input_cm = 0.0
    for start, end in windows:
        level = sample_at(t, data["v(dif)"], [start])[0]
        if abs(level) < 1.7:
            raise SystemExit(f"input {level:+.3f} V at {start * 1e6:.4f} us is not full scale")
        sign = 1 if level > 0 else -1
        margins = [rail_margin(t, data[plate], start, end, 0.0, vdd) for plate in PLATES]
        worst[sign] = min(worst.get(sign, float("inf")), *margins)

        # OTA input CM against vcm where the SAR takes the sample
        edge = handed[(handed > start) & (handed < end)]
        if len(edge) != 1:
            raise SystemExit(f"no single rising clk edge in the hold before {end * 1e6:.4f} us")
        sums = [sample_at(t, data[name], edge)[0] for name in SUMS]
        common = (sums[0] + sums[1]) / 2 - sample_at(t, data["v(vcm)"], edge)[0]
        if abs(common) > abs(input_cm):
            input_cm = common
        print(f"sample {level:+.3f} V from {start * 1e6:.4f} to {end * 1e6:.4f} us: "
              f"bottomp {margins[0] * 1e3:+.1f} mV, bottomn {margins[1] * 1e3:+.1f} mV "
              f"inside, input CM {common * 1e3:+.2f} mV")
    if sorted(worst) != [-1, 1]:
        raise SystemExit(f"need a full-scale sample of each sign, found {sorted(worst)}")

    for sign, name in SIGNS.items():
        print(f"margin_{name}_mv = {worst[sign] * 1e3:.2f}")
    margin = min(worst.values())
    print(f"margin_mv = {margin * 1e3:.2f}")
    print(f"excursion_mv = {-margin * 1e3:.2f}")
    print(f"input_cm_mv = {input_cm * 1e3:.2f}")


if __name__ == "__main__":
    main()
