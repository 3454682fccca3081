# ============================================================================
# trim_yield_session.py   writes trim_yield_session.txt, a weight session record
# ============================================================================
#
# python3 tests/cases/trim_yield_session.py
#
# A small wrdata record as the trim bench writes it (wr_singlescale,
# wr_vecnames): lead-in of 1 period, then one period for each code of
# weight_codes(), clk high in the first half of each period (sample) and low
# in the second (hold). The differential output steps a quarter period into
# each period and stays put through the rising clk edge, so the held sample
# at the lead-in plus i is exactly READINGS[i].

from pathlib import Path

PERIOD  = 500e-9
VDD     = 3.3
VCM     = VDD / 2
LEAD_IN = 1
CM      = 2e-3                  # output CM error, the same throughout
# differential output of the lead-in period, then code 0, 1, 2, 4, 8, 16, 32
LEAD    = 5e-3
READINGS = [20.0e-3, 19.37e-3, 18.74e-3, 17.48e-3, 14.95e-3, 9.9e-3, -0.3e-3]


def rows():
    levels = [LEAD] * LEAD_IN + READINGS
    previous = LEAD
    for period, level in enumerate(levels):
        for quarter in range(4):
            t = (period + quarter / 4) * PERIOD
            clk = VDD if quarter < 2 else 0.0
            out = previous if quarter == 0 else level
            yield t, clk, out
        previous = level
    yield len(levels) * PERIOD, VDD, previous


def text():
    names = ["time", "v(clk)", "v(outp)", "v(outn)", "v(vcm)", "v(lead)"]
    lines = [" " + "".join(f"{name:<18}" for name in names)]
    for t, clk, out in rows():
        values = [t, clk, VCM + CM + out / 2, VCM + CM - out / 2, VCM, LEAD_IN]
        lines.append(" " + "".join(f"{value:<18.10e}" for value in values))
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    Path(__file__).with_suffix(".txt").write_text(text())
