# pirsh

pirsh is a hard-macro sample-and-hold driver for the shared 12-bit SAR ADC of a
chest-worn ECG and PPG chip, on IHP SG13G2 with sg13_hv devices only. It samples
a 3.6 Vpp differential input at 2 MS/s by bottom-plate sampling on cap_cmim and
transfers the charge, with a gain of 1, into the SAR's array (4 pF per side). It
runs from 3.3 V +-10 % over -20 to 85 C.

The amplifier is a two-stage fully differential OTA: a PMOS-input folded cascode,
a class-AB common-source output stage with floating class-AB control, and
cascode compensation split between the NMOS and PMOS cascode sources. Its gain
stays within 2.3 dB of the mid-rail value down to 0.55 V from either rail, which
is what lets the macro keep the full 3.6 Vpp. The folding sinks and PMOS loads
have 4 um channels and the input pair runs near weak inversion, which keeps
the OTA's share of the held-sample noise near 120 uV. A switched-capacitor CMFB
senses the output CM and controls part of the OTA tail through two paths: a
fast diode-loaded pair that sets the CM loop bandwidth, and a slow integrator
that gives the loop its DC gain. A 6-bit binary current DAC, whose unit current
comes from a replica of the input pair so that its step tracks gm1, injects a
trim current into the folding nodes, and a non-overlapping clock generator
makes the sample, early and hold phases.

```
             clk -> pirsh_clkgen -> phi1, phi1e, phi2 and complements -> all switches
                                                     |
  inp, inn ->  pirsh_sampler  <- summing nodes ->  pirsh_core  -> outp, outn -> SAR (4 pF each)
  vcm      ->  TGs, Cs, Cf                         OTA, SC CMFB, trim DAC      <- trim5..trim0
  ibias    ->  pirsh_bias  -> branch currents ->   local bias in the core
```

## Results

The table below is signoff's specification table (`spec/table.md`) from the
CI run of commit 7e2439e on 2026-12-20 at 19:14, `.ci/run` in a fresh clone,
on the schematics with estimated wire loads. No block is drawn yet, so no
figure comes from an extracted layout, and no figure comes from the model,
which is not built yet. The noise row is an estimate from .noise in the
static hold phase plus the sampled kT/C of the capacitor values, because
ngspice has no periodic noise analysis. The rows below the stretch rows are
the project's own rows for the cases of the design review. The run ended
with SIGNOFF OPEN: the noise row and the CM error under mismatch are missed,
the model row is not measured, and all three stand in `signoff/pending` with
the parts not built yet.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| THD, 3.6 Vpp differential, tone at bin 31 of a 64-point coherent record at 2 MS/s, extracted core | at most -72 | -86.1 | dBc | ss_cold | -98.39 | -86.1 | met on the schematic |
| settling of a full-scale step to 0.025 % of the step, relative to the final held value, from the start of the hold phase | at most 200 | 97.6 | ns | ss_hot | 68.18 | 97.6 | met on the schematic |
| phase margin of the differential loop in the hold phase, 4 pF load per side | at least 60 | 85.76 | deg | ss_hot | 85.76 | 86.26 | met on the schematic |
| phase margin of the common-mode feedback loop in the hold phase | at least 55 | 67.79 | deg | ff_cold | 67.79 | 71.94 | met on the schematic |
| magnitude of the differential output offset after the production trim, 27 C, every mismatch sample | at most 0.6 | 0.3047 | mV | tt sample 5 | 0.0172 | 0.3047 | met on the schematic |
| output offset change from trim code 32 to code 63 | at least 15 | 18.783 | mV | ff_cold | 18.783 | 23.507 | met on the schematic |
| output offset change from trim code 32 to code 0, as a magnitude | at least 15 | 19.388 | mV | ff_cold | 19.388 | 24.265 | met on the schematic |
| differential output noise in rms, estimate from .noise plus sampled kT/C, 85 C | at most 150 | 217.59 | uV | ff_cold temp=85 | 210.08 | 217.59 | missed on the schematic |
| average power from vdd while converting a full-scale tone at 2 MS/s | at most 3 | 2.4654 | mW | tt | 2.4654 | 2.4654 | met on the schematic |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 0.4151 | mV | tt | 0.4151 | 0.4151 | met on the schematic |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 0.4354 | mV | ss_hot | 0.3687 | 0.4354 | met on the schematic |
| time from the supply ramp reaching 90 % until every held output common mode stays within 5 mV of vcm | at most 10 | 3.6 | us | ff_cold | 3.1 | 3.6 | met on the schematic |
| magnitude of model THD minus transistor THD on the same 64-point record | at most 3 |  | dB |  |  |  | not measured |
| THD at the typical corner | at most -80 | -96.03 | dBc | tt | -96.03 | -96.03 | met on the schematic (stretch) |
| change of the trimmed output offset from -20 C to 85 C, trim code held | at most 2 | 1.8944 | mV | tt sample 7 | 0.0015 | 1.8944 | met on the schematic (stretch) |
| output CM error at the first measured sample after the lead-in | at most 5 | 2.597 | mV | ss_cold | 0.593 | 2.597 | met on the schematic |
| output CM error at the first sample of the THD record | at most 5 | 2.563 | mV | ss_cold | 0.537 | 2.563 | met on the schematic |
| output CM error at the first measured full-scale hold | at most 5 | 2.585 | mV | ss_cold | 0.569 | 2.585 | met on the schematic |
| output CM error at the first held sample of the trim-range run | at most 5 | 2.533 | mV | ss_cold | 0.52 | 2.533 | met on the schematic |
| output CM error at the first held sample of the power run | at most 5 | 1.576 | mV | tt | 1.576 | 1.576 | met on the schematic |
| output CM error at the first held sample of each part's first trim session | at most 5 | 14.885 | mV | tt sample 17 | 0.566 | 14.885 | missed on the schematic |
| low-frequency phase of the CM loop gain, near 0 for negative feedback | at least -45, at most 45 | -1.22 | deg | ss_hot | -1.22 | -0.95 | met on the schematic |
| low-frequency phase of the differential loop gain, near 0 for negative feedback | at least -45, at most 45 | -16.03 | deg | ss_hot | -16.03 | -14.31 | met on the schematic |
| OTA DC gain loss from mid-rail to 0.55 V from either rail | at most 3 | 1.9652 | dB | ss_hot | 1.2203 | 1.9652 | met on the schematic |
| OTA DC gain loss from mid-rail to 0.50 V from either rail | at most 6 | 2.526 | dB | ss_hot | 1.5298 | 2.526 | met on the schematic |
| OTA differential DC gain at mid-rail | at least 80 | 95.484 | dB | ss_hot | 95.484 | 96.772 | met on the schematic |
| input TG Ron change over 0.59 V to 2.39 V | at most 8 | 3.2043 | ohm | ss_cold | 3.2043 | 3.2043 | met on the schematic |
| phi1e falls this long before phi1 | at least 2, at most 4 | 2.2119 | ns | ff_cold | 2.2119 | 3.6301 | met on the schematic |
| non-overlap from phi1 falling to phi2 rising | at least 3, at most 8 | 3.5425 | ns | ff_cold | 3.5425 | 6.649 | met on the schematic |
| non-overlap from phi2 falling to phi1 rising | at least 3, at most 8 | 3.4856 | ns | ff_cold | 3.4856 | 6.8131 | met on the schematic |
| clk falling to phi2 rising, both at half of vdd | at most 16 | 11.304 | ns | ss_hot | 6.4097 | 11.304 | met on the schematic |
| phi2 falls this long after clk rises, where the SAR samples | at least 1.5 | 2.0606 | ns | ff_cold | 2.0606 | 3.774 | met on the schematic |
| worst 10-90 % edge at the switch gates | at most 1 | 0.44972 | ns | ss_hot | 0.21276 | 0.44972 | met on the schematic |

Corners are tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C), ss_cold (2.97 V,
-20 C) and ff_cold (3.63 V, -20 C). Offset, drift and the trim rows use 20
fixed-seed mismatch samples at tt.

## Power-up

The macro has no power-up sequence of its own. vdd is applied with vcm, clk
and the trim pins rising with it, as they do when the SAR's reference buffer,
the chip's clock and the trim register share the supply. None of them may lead
vdd, because vcm and the inputs reach the junctions of the sampling switches,
which would then conduct into the unpowered supply. ibias may be present from
the start, since the bias has no zero-current state. The held output is valid
once vdd has passed 90 % of its final value and clk has run for 10 us.

## Use

Two commands cover the daily work:

| Command | What it does |
|---|---|
| `make sim` | runs the whole macro at the typical corner (bench `function`) |
| `make check` | runs the Python tests, then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=thd CORNER=ss_cold` runs one bench at one corner.
`make crossings` runs the block benches outside CI at the corner crossings
(fast and hot at 2.97 V, and each slow or fast corner with the other
corner's passives), and the THD bench at ss_cold with vcm 10 mV above
vdd/2. It takes about 12 minutes, writes the results, failures too, into
doc/crossings.rst, and exits non-zero while a row is missed.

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
| doc/ | the design review table, the notes on design failures and the corner-crossing results |

## Cost of the benches

The cost of each bench was read from the run folders of the same CI run,
with all eight cores busy, so a bench alone runs somewhat faster.

| Bench | Runs | Longest run | Total |
|---|---|---|---|
| thd | 4 corners | 10.6 min | 36.2 min |
| trim | 20 samples at tt | 5.2 min | 92.8 min |
| startup | 4 corners, 3 codes each | 7.8 min | 24.5 min |
| settle | 4 corners | 2.2 min | 8.1 min |
| trimrange | 4 corners | 2.2 min | 7.9 min |
| function | 4 corners | 1.9 min | 7.2 min |
| power | tt | 1.9 min | 1.9 min |
| swing, clkgen, stb, noise, ron | 4 corners each (ron at ss_cold) | 0.3 min | 3.0 min |

The whole CI run took 27.3 minutes on 8 cores (180 CPU-minutes), and the
Python tests take under a second.
