# ============================================================================
# settle_post.py   settling time of the held full-scale steps
# ============================================================================

import os
from pathlib import Path

from pirsh.records import held_record, hold_windows, lead_in
from pirsh.settling import worst_settling


def main():
    vdd = float(os.environ["SIGNOFF_VDD"])
    data, edges, held, held_common = held_record(
        Path(os.environ["SIGNOFF_DIR"]) / "settle.dat", vdd)
    first = lead_in(data)
    t = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    try:
        windows = hold_windows(data, edges[first:], vdd)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    if len(windows) < 2:
        raise SystemExit(f"only {len(windows)} measured hold phases")

    settle = worst_settling(t, output, windows)
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"hold_ns = {min(end - start for start, end in windows) * 1e9:.2f}")
    print(f"cm_error_mv = {abs(held_common[first]) * 1e3:.3f}")
    for (start, end), value in zip(windows, held[first:]):
        print(f"hold {start * 1e6:.4f} us to {end * 1e6:.4f} us held {value:+.5f} V")

if __name__ == "__main__":
    main()
