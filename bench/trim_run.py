# ============================================================================
# trim_run.py   production trim of one mismatch sample in ngspice
# ============================================================================

import os
import sys
from pathlib import Path

from pirsh import session
from pirsh.records import code_readings
from pirsh.trim import TrimError, code_bits, trim

HOLDS_PER_CODE = 1

DECK = """pirsh trim session {name}
.include {header}
.include {netlist}
{temperature}
Vdd     vdd    0      {{vdd}}
.include bench/pirsh_pins.inc
.include bench/op_aid.inc

* inputs shorted to vcm
Rinp    vcmsrc inp    100
Rinn    vcmsrc inn    100

* trim codes in sequence through 1 kohm
{trim}
.csparam stop={stop}

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(outp) v(outn) v(vcm) v(lead)
* Where gmin and source stepping fail, as they do for a few mismatch
* samples of the extracted core, a 10 us transient in 10 ns steps finds the
* operating point instead of ngspice's default 100 ns steps.
optran 1 1 1 10n 10u 0
tran 0.1n $&stop 0 10n
wrdata {name}.dat v(clk) v(outp) v(outn) v(vcm) v(lead)
.endc
.end
"""


class SimulatedTester:
    """The tester's view of one part: offsets read from held samples."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = header
        self.netlist = netlist
        self.vdd = vdd
        self.sessions = 0
        self.code = None
        self.first_common = None
        try:
            session.prepare(self.folder)
        except session.SessionError as error:
            raise TrimError(str(error)) from None

    def trim_sources(self, codes):
        """PWL sources that apply each code for HOLDS_PER_CODE periods after the lead-in."""
        lines = []
        for bit in range(6):
            points = []
            for index, code in enumerate(codes):
                level = code_bits(code)[5 - bit] * self.vdd
                start = f"{{(lead_in+{HOLDS_PER_CODE * index})*period+50n}}"
                if index:
                    points.append(f"{start[:-1]}-1n}} {previous:.4g}")
                    points.append(f"{start} {level:.4g}")
                else:
                    points.append(f"0 {level:.4g}")
                previous = level
            lines.append(f"Vtrim{bit}  t{bit}  0  pwl({' '.join(points)})")
            lines.append(f"Rtrim{bit}  t{bit}  trim{bit}  1k")
        return "\n".join(lines)

    def run(self, name, codes, temperature=None):
        stop = f"{{(lead_in+{HOLDS_PER_CODE * len(codes)})*period+100n}}"
        deck = DECK.format(name=name, header=self.header, netlist=self.netlist,
                           temperature=f".temp {temperature}" if temperature is not None else "",
                           trim=self.trim_sources(codes), stop=stop)
        try:
            session.run(self.folder, name, deck)
        except session.SessionError as error:
            raise TrimError(str(error)) from None

        readings, common = code_readings(self.folder / f"{name}.dat", self.vdd,
                                         len(codes), HOLDS_PER_CODE)
        if self.first_common is None:
            self.first_common = common
        return readings

    def measure(self, codes):
        self.sessions += 1
        return self.run(f"session{self.sessions}", codes)

    def write_code(self, code):
        self.code = code


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    tester = SimulatedTester(folder, os.environ["SIGNOFF_HEADER"],
                             os.environ["SIGNOFF_NETLIST"], float(os.environ["SIGNOFF_VDD"]))
    result = trim(tester)
    print(f"trim code {result.code}, candidates {result.candidates} "
          f"read {result.readings[0] * 1e3:+.3f} and {result.readings[1] * 1e3:+.3f} mV, "
          f"untrimmed {result.offset_zero * 1e3:+.3f} mV at code 0")

    # drift with the code held
    cold, = tester.run("cold", [tester.code], temperature=-20)
    hot, = tester.run("hot", [tester.code], temperature=85)
    if cold is None or hot is None:
        raise TrimError("no held sample in a drift run")
    print(f"offset_mv = {abs(result.measured) * 1e3:.4f}")
    print(f"drift_mv = {abs(hot - cold) * 1e3:.4f}")
    print(f"cm_error_mv = {abs(tester.first_common) * 1e3:.3f}")


if __name__ == "__main__":
    sys.exit(main())
