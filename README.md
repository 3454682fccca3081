# pirsh

pirsh is a hard-macro sample-and-hold driver for the shared 12-bit SAR ADC of a
chest-worn ECG and PPG chip, on IHP SG13G2 with sg13_hv devices only. It samples
a 3.6 Vpp differential input at 2 MS/s by bottom-plate sampling on cap_cmim and
transfers the charge, with a gain of 1, into the SAR's array (4 pF per side). It
runs from 3.3 V +-10 % over -20 to 85 C.

The amplifier is a two-stage fully differential OTA: a PMOS-input folded cascode,
a class-AB common-source output stage with floating class-AB control, and
cascode compensation split between the NMOS and PMOS cascode sources. Its gain
stays within 2 dB of the mid-rail value down to 0.55 V from either rail, which
is what lets the macro keep the full 3.6 Vpp. A switched-capacitor CMFB drives a
CM error amplifier that controls part of the folding sinks, a 6-bit binary
current DAC injects a trim current into the folding nodes, and a non-overlapping
clock generator makes the sample, early and hold phases.

```
             clk -> pirsh_clkgen -> phi1, phi1e, phi2 and complements -> all switches
                                                     |
  inp, inn ->  pirsh_sampler  <- summing nodes ->  pirsh_core  -> outp, outn -> SAR (4 pF each)
  vcm      ->  TGs, Cs, Cf                         OTA, SC CMFB, trim DAC      <- trim5..trim0
  ibias    ->  pirsh_bias  -> branch currents ->   local bias in the core
```

## Results

RESULTS_TABLE

## Use

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make sim` | runs the whole macro at the typical corner (bench `function`) |
| `make check` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=thd CORNER=ss_cold` runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the open list, `signoff/pending`, which
CI prints on every run. `.ci/run` installs what the tests import (numpy and
pytest from PyPI, make from Debian) and runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file, with the top level pirsh.sp |
| bench/ | ngspice decks, their include files, and the scripts a bench runs after its deck |
| pirsh/ | Python: spectrum, settling, loop gain and held-sample measurements, the production trim procedure |
| tests/ | tests of the Python, with inputs in tests/cases/ |
| signoff/ | the sign-off configuration, the copy of the locked limits, and the open list |
| doc/ | the design review table and the notes on design failures |

## Cost of the benches

COST_TABLE
