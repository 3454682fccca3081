# pirsh

pirsh is a hard-macro sample-and-hold driver for the shared 12-bit SAR ADC of a
chest-worn ECG and PPG chip, on IHP SG13G2 with sg13_hv devices only. It samples
a 3.6 Vpp differential input at 2 MS/s by bottom-plate sampling on cap_cmim and
transfers the charge, with a gain of 1, into the SAR's array (4 pF per side). It
runs from 3.3 V +-10 % over -20 to 85 C.

The amplifier is a two-stage fully differential OTA: a PMOS-input folded cascode,
a class-AB common-source output stage with floating class-AB control, and
cascode compensation split between the NMOS and PMOS cascode sources. Its gain
stays within 2.3 dB of the mid-rail value down to 0.55 V from either rail (on
the extracted core, in the CI run of the Results section), which is what lets
the macro keep the full 3.6 Vpp. The folding sinks and PMOS loads have 4 um
channels and the input pair runs near weak inversion, which keeps the OTA's
share of the held-sample noise at 119 uV or less at 85 C (an estimate from
.noise on the extracted core, same run). A switched-capacitor CMFB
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
CI run of commit bbf4a8d on 2026-12-21 at 18:03, `.ci/run` in a fresh clone
of main with an empty HOME, which ended with SIGNOFF PASS for the macro:
every row is met at every corner and mismatch sample. The core, the sampler
and the bias are simulated from their extracted layouts (Magic's netlists,
parallel fingers merged), and the clock generator from its schematic, which
has no wire loads; the open list says why. signoff's Status column says "on
the schematic" for every row because of that one leaf, and the last column,
added here, names the netlists that decide each row. The noise rows are
estimates from .noise in the static hold phase plus the sampled kT/C of the
capacitor values, because ngspice has no periodic noise analysis. The two
model rows come from the model bench: the model's THD at every corner, from
the parameters of that corner's block runs, and at tt its distance from the
transistors' THD on the same record. The rows below the stretch rows are
the project's own rows for the cases of the design review and the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| THD, 3.6 Vpp differential, tone at bin 31 of a 64-point coherent record at 2 MS/s, extracted core | at most -72 | -86.04 | dBc | ss_hot | -95.01 | -86.04 | met on the schematic | extracted leaves |
| settling of a full-scale step to 0.025 % of the step, relative to the final held value, from the start of the hold phase | at most 200 | 107.85 | ns | ss_hot | 78.25 | 107.85 | met on the schematic | extracted leaves |
| phase margin of the differential loop in the hold phase, 4 pF load per side | at least 60 | 72.92 | deg | ss_cold | 72.92 | 75.17 | met | extracted leaves |
| phase margin of the common-mode feedback loop in the hold phase | at least 55 | 79.52 | deg | ff_cold | 79.52 | 81.85 | met | extracted leaves |
| magnitude of the differential output offset after the production trim, 27 C, every mismatch sample | at most 0.6 | 0.3292 | mV | tt sample 4 | 0.0157 | 0.3292 | met on the schematic | extracted leaves |
| output offset change from trim code 32 to code 63 | at least 15 | 17.952 | mV | ff_cold | 17.952 | 21.066 | met on the schematic | extracted leaves |
| output offset change from trim code 32 to code 0, as a magnitude | at least 15 | 18.53 | mV | ff_cold | 18.53 | 21.745 | met on the schematic | extracted leaves |
| differential output noise in rms, estimate from .noise plus sampled kT/C, 85 C | at most 150 | 142.6 | uV | ff_cold temp=85 | 128.34 | 142.6 | met | estimate on the extracted leaves |
| average power from vdd while converting a full-scale tone at 2 MS/s | at most 3 | 2.8512 | mW | tt | 2.8512 | 2.8512 | met on the schematic | extracted leaves |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 1.2532 | mV | tt | 1.2532 | 1.2532 | met on the schematic | extracted leaves |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 1.4223 | mV | ff_cold | 1.1174 | 1.4223 | met on the schematic | extracted leaves |
| time from the supply ramp reaching 90 % until every held output common mode stays within 5 mV of vcm | at most 10 | 5.1 | us | ss_hot | 3.6 | 5.1 | met on the schematic | extracted leaves |
| magnitude of model THD minus transistor THD on the same 64-point record | at most 3 | 0.62 | dB | tt | 0.62 | 0.62 | met on the schematic | model against the extracted leaves |
| THD at the typical corner | at most -80 | -93.17 | dBc | tt | -93.17 | -93.17 | met on the schematic (stretch) | extracted leaves |
| change of the trimmed output offset from -20 C to 85 C, trim code held | at most 2 | 0.3072 | mV | tt sample 2 | 0.0045 | 0.3072 | met on the schematic (stretch) | extracted leaves |
| output CM error at the first measured sample after the lead-in | at most 5 | 2.385 | mV | ff_cold | 1.426 | 2.385 | met on the schematic | extracted leaves |
| output CM error at the first sample of the THD record | at most 5 | 2.662 | mV | ff_cold | 0.833 | 2.662 | met on the schematic | extracted leaves |
| output CM error at the first measured full-scale hold | at most 5 | 2.689 | mV | ff_cold | 0.814 | 2.689 | met on the schematic | extracted leaves |
| output CM error at the first held sample of the trim-range run | at most 5 | 2.418 | mV | ff_cold | 1.123 | 2.418 | met on the schematic | extracted leaves |
| output CM error at the first held sample of the power run | at most 5 | 1.7057 | mV | tt | 1.7057 | 1.7057 | met on the schematic | extracted leaves |
| output CM error at the first held sample of each part's first trim session | at most 5 | 3.913 | mV | tt sample 7 | 0.021 | 3.913 | met on the schematic | extracted leaves |
| output CM error of the static hold phase, which the CM loop's DC gain sets | at least -5, at most 5 | 0.1523 | mV | tt | -0.036759 | 0.1523 | met | extracted leaves |
| numerical floor of the THD record, its largest bin that holds no harmonic of orders 2 to 9 | at most -95 | -98.57 | dBc | ss_cold | -102 | -98.57 | met on the schematic | extracted leaves |
| OTA share of the output noise, .noise of the static hold phase integrated from 1 kHz to 10 GHz, 85 C | at most 130 | 119.08 | uV | ff_cold temp=85 | 107.16 | 119.08 | met | estimate on the extracted leaves |
| flicker noise of the core's and the bias cell's devices from 0.05 Hz to 1 kHz, .noise of the static hold phase, 85 C, included in the noise row | at most 40 | 12.222 | uV | ss_hot temp=85 | 11.337 | 12.222 | met | estimate on the extracted leaves |
| low-frequency phase of the CM loop gain, near 0 for negative feedback | at least -45, at most 45 | -3.15 | deg | ff_cold | -3.15 | -2.46 | met | extracted leaves |
| low-frequency phase of the differential loop gain, near 0 for negative feedback | at least -45, at most 45 | -2.65 | deg | ss_cold | -2.65 | -2.4 | met | extracted leaves |
| OTA DC gain loss from mid-rail to 0.55 V from either rail | at most 3 | 2.286 | dB | ss_hot | 1.373 | 2.286 | met | extracted leaves |
| OTA DC gain loss from mid-rail to 0.50 V from either rail | at most 6 | 2.95 | dB | ss_hot | 1.736 | 2.95 | met | extracted leaves |
| OTA differential DC gain at mid-rail | at least 80 | 107.62 | dB | ss_hot | 107.62 | 110.93 | met | extracted leaves |
| THD of the model's 64-point record of the thd bench's tone, noise off, from the block runs of the same corner | at most -72 | -86.36 | dBc | ss_cold | -100.04 | -86.36 | met on the schematic | model |
| input TG Ron change over 0.59 V to 2.39 V | at most 8 | 3.2043 | ohm | ss_cold | 3.2043 | 3.2043 | met | extracted leaves |
| largest distance of the net that carries the TG's well junction from the input over the sweep, phi1e high; a junction on a lone node would read the whole input level | at most 10 | 0.00043963 | mV | ss_hot | 2.6578e-05 | 0.00043963 | met | extracted leaves |
| phi1e falls this long before phi1 | at least 2, at most 4 | 2.1329 | ns | ff_cold | 2.1329 | 3.4776 | met on the schematic | extracted leaves |
| non-overlap from phi1 falling to phi2 rising | at least 3, at most 8 | 3.564 | ns | ff_cold | 3.564 | 6.7019 | met on the schematic | extracted leaves |
| non-overlap from phi2 falling to phi1 rising | at least 3, at most 8 | 3.4397 | ns | ff_cold | 3.4397 | 6.7468 | met on the schematic | extracted leaves |
| clk falling to phi2 rising, both at half of vdd | at most 16 | 11.331 | ns | ss_hot | 6.4306 | 11.331 | met on the schematic | extracted leaves |
| phi2 falls this long after clk rises, where the SAR samples | at least 1.5 | 2.0931 | ns | ff_cold | 2.0931 | 3.815 | met on the schematic | extracted leaves |
| worst 10-90 % edge at the switch gates | at most 1 | 0.60758 | ns | ss_hot | 0.28823 | 0.60758 | met on the schematic | extracted leaves |
| held differential output error at code 32 after the supply ramp, +0.9 V input, within the bound of the function row; codes 0 and 63 carry their own trim offset of about 20 mV and are printed only | at most 9 | 0.315 | mV | ff_cold | 0.085 | 0.315 | met on the schematic | extracted leaves |
| supply current over the last clock period after the ramp at each code, from 75 % of the least to 125 % of the greatest quiescent current of the corners (812 to 866 uA on the schematic), which a bias stuck at zero misses | at least 609, at most 1083 | 815.8 | uA | ss_cold | 815.8 | 870.3 | met on the schematic | extracted leaves |
| least distance of either Cs bottom plate inside the rails, from the fall of phi1e to the end of the hold, full-scale input of each sign | at least 0 | 262.12 | mV | ss_cold | 262.12 | 473.73 | met on the schematic | extracted leaves |

Corners are tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C), ss_cold (2.97 V,
-20 C) and ff_cold (3.63 V, -20 C). Offset, drift and the trim rows use 20
fixed-seed mismatch samples at tt.

### THD against its numerical floor

The thd bench prints the floor of each record, its largest bin that holds
no harmonic. Every THD of that run lies 6 dB or more above its floor, so
each is quoted as the circuit's.

| Corner | THD | Floor | THD above floor | Quoted as the circuit's |
|---|---|---|---|---|
| tt | -93.17 dBc | -101.68 dBc | 8.5 dB | yes |
| ss_hot | -86.04 dBc | -101.07 dBc | 15.0 dB | yes |
| ss_cold | -87.10 dBc | -98.57 dBc | 11.5 dB | yes |
| ff_cold | -95.01 dBc | -102.00 dBc | 7.0 dB | yes |

### The drawn leaves alone

Each leaf has its own configuration of kind analog, with DRC, LVS and the
rows below on its extracted netlist. In the same CI run the bias and the
clock generator ended with SIGNOFF PASS, and the core's configuration failed
its own bench, core_stb, which still injected at the break that the stb
bench had moved (mended in the next commit, 3c0d929). make stops at the
first configuration that fails, so the sampler's was not reached. Both were
then run alone with `signoff run` on the tree of 3c0d929 and ended with
SIGNOFF PASS, the sampler's planted fault caught, and the core's and the
sampler's figures below come from those runs.

| Cell | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| pirsh_core | phase margin of the differential loop in hold, the core alone with Cs, Cf and 4 pF per side | at least 60 | 74.79 | deg | ss_cold | 74.79 | 76.59 | met |
| pirsh_core | phase margin of the common-mode loop in hold, the core alone with Cs, Cf and 4 pF per side | at least 55 | 80.19 | deg | ff_cold | 80.19 | 82.45 | met |
| pirsh_sampler | input TG Ron change over 0.59 V to 2.39 V, the sampler alone | at most 8 | 3.2043 | ohm | ss_cold | 3.2043 | 3.2043 | met |
| pirsh_clkgen | non-overlap gaps between phi1 and phi2 at half of vdd, the clock generator alone into its switch loads | at least 3, at most 8 | 3.508 | ns | ff_cold | 3.508 | 7.0101 | met |
| pirsh_bias | each branch output current with 10 uA into ibias, outputs at 1.2 V and at vdd - 0.8 V, the bias alone | at least 9.5, at most 10.5 | 10.345 | uA | ff_cold | 10.139 | 10.345 | met |
| pirsh_bias | each branch output current as above with the kit's device mismatch, every sample at tt | at least 9.5, at most 10.5 | 10.37 | uA | tt sample 12 | 10.045 | 10.37 | met |

### Drawn leaves against their schematics

THD and settling are met at every corner. The table compares them with the
CI run of commit 9837c58, the same circuits with the core extracted and the
sampler, the clock generator and the bias from their schematics with
estimated wire loads and a 200 fF stand-in for each switched-well junction.

| Corner | THD, schematic leaves | THD, extracted leaves | Margin to -72 dBc | Settling, schematic leaves | Settling, extracted leaves | Margin to 200 ns |
|---|---|---|---|---|---|---|
| tt | -92.07 dBc | -93.17 dBc | 21.2 dB | 91.5 ns | 91.8 ns | 108.2 ns |
| ss_hot | -90.23 dBc | -86.04 dBc | 14.0 dB | 107.3 ns | 107.8 ns | 92.2 ns |
| ss_cold | -85.22 dBc | -87.10 dBc | 15.1 dB | 97.0 ns | 97.4 ns | 102.6 ns |
| ff_cold | -92.74 dBc | -95.01 dBc | 23.0 dB | 78.1 ns | 78.2 ns | 121.8 ns |

The worst THD moved from ss_cold to ss_hot, where it fell by 4.2 dB to
-86.04 dBc, while ss_cold gained 1.9 dB. The other figures that moved by
more than 5 % between the two runs are these. The held-sample error of the
function row rose from 0.34 to 1.25 mV at tt (1.42 mV at ff_cold) against
9 mV. The extracted sampler couples each summing node to its Cs bottom
plate by 12.7 fF and to its Cf plate by 10.7 fF, which moves the gain
Cs/Cf by about 0.05 %, 0.9 mV at full scale. The model's distance from the
transistors' THD at tt rose from 0.40 to 0.62 dB against 3 dB. The output
CM errors of the transient benches fell by 13 to 24 % (3.1 to 2.4 mV at
ff_cold in the function run), and that of the first trim session rose from
3.2 to 3.9 mV at its worst sample against 5 mV. The low-frequency phase of
the differential loop gain moved from -25.2 to -2.7 deg, because the stb
bench now opens that loop at the input pair's gates (design review finding
23), and that of the CM loop from -1.9 to -3.2 deg. The trimmed offset fell
from 0.355 to 0.329 mV, the start-up level error from 0.342 to 0.315 mV,
and the worst switch edge rose from 0.50 to 0.61 ns against 1 ns, with the
extracted sampler's gates and wiring on the phases. The bottom-plate margin
at ss_cold rose from 230 to 262 mV. The worst figures of noise, power, the
phase margins, the trim reach, the gain rows and the other clock rows moved
by less than 5 %.

## Layout

Every leaf of the macro is drawn by a KLayout Python script of its own,
which places the kit's PCells (library SG13_dev) at coordinates of its own
and joins them with straight metal segments. `layout/drawing.py` holds the
device, strap, via-stack and pin helpers that the scripts share. `make gds`
runs them in the kit's Python (`$PYTHON_EXE`) and writes build/gds/, which
is never committed. Every port is a Metal3 pin on the cell's edge.

| Cell | Script | Size |
|---|---|---|
| pirsh_core | `layout/pirsh_core.py`, which places `pirsh_ota.py`, `pirsh_cmfb.py`, `pirsh_trim.py` and `pirsh_corebias.py` in a row under a channel of Metal4 tracks | 373.75 um by 196.80 um |
| pirsh_sampler | `layout/pirsh_sampler.py` | 270.00 um by 300.00 um |
| pirsh_clkgen | `layout/pirsh_clkgen.py` | 76.70 um by 87.00 um |
| pirsh_bias | `layout/pirsh_bias.py` | 99.00 um by 14.20 um |

![pirsh_core as drawn](doc/pirsh_core.png)

![pirsh_sampler as drawn](doc/pirsh_sampler.png)

The pictures are made by `make plot` from the GDS, and the clock generator
and the bias have theirs beside them in doc/. The cells are matched as
follows.

| Cell or block | Matching |
|---|---|
| pirsh_trim | the 95 units of XMref and the six binary sources as one common-centroid array of 3 by 32 places with a ring of dummies; the replica pair side by side in its own well |
| pirsh_ota | the input pair as a common-centroid quad (A B over B A) with dummies at both ends of each row; sinks, NMOS cascodes, PMOS loads and PMOS cascodes interdigitated in one row each with end dummies; Cc and the gate shunts as cap_cmim units mirrored about the centre line |
| pirsh_corebias | each replica beside the device it copies, in the same orientation |
| pirsh_cmfb | the sense and refresh capacitors as a 2 by 2 group mirrored about the centre line; the switch chain mirrored so that both sides see the same charge injection; the slow pair as A B B A A B B A in its own well |
| pirsh_sampler | Cs and Cf of both sides as 16 units of 1 pF in a 6 by 6 array whose outer ring is dummies on vss; each side's four Cs and four Cf units on one centroid, the n half the mirror of the p half; the two input TGs mirrored about the centre line on the bottom edge, each PMOS and its plate dummy in a switched well of its own of 619 um2, with a free place beside each TG for a second input pair; the phases split at the centre line onto equal halves, and no clock line beside a summing node or a bottom plate |
| pirsh_clkgen | the phase drivers along the top edge, which faces the sampler, each next to its pin; phi1 and phi1b pins side by side at the centre, their output lines of equal length side by side; the gates in a band below them, and the four RC delays in a band along the bottom edge, each cap_cmim over the rppd resistors |
| pirsh_bias | the four legs in ten columns, D 1 2 3 0 0 3 2 1 D, each leg split into two fingers about the centre with shorted dummies at the ends |

Each leaf has a configuration of kind analog in signoff/ that runs DRC
with the kit's KLayout deck (density and antenna rules are not run), LVS
of Magic's extraction against the schematic, and its own rows on that
block alone, at the four corners of the macro. The clock generator's also
run at ff with 3.63 V and 85 C, where its edges are fastest.

| Configuration | Its own rows |
|---|---|
| `signoff/pirsh_core.toml` | hold-loop phase margins of the core alone with Cs, Cf and 4 pF on each output |
| `signoff/pirsh_sampler.toml` | Ron flatness of the input TG at ss_cold |
| `signoff/pirsh_clkgen.toml` | the two non-overlap gaps into the sampler's and the core's switch loads, and on the same run the greatest excursion of any of its nodes beyond a rail (0.5 V at most) and the largest voltage across any terminal pair of any of its transistors (3.99 V at most, the 3.63 V top of the supply plus 10 % for switching edges), both from ngspice's expanded listing and every node of the run |
| `signoff/pirsh_bias.toml` | every branch current at two output levels, and with the kit's mismatch over 20 samples |

Magic writes every finger as a device of its own. `make extracted` merges
the parallel fingers of each device of Magic's netlists into one device
with the summed width, areas and perimeters, drops the shorted dummies and
leaves out capacitors under 10 aF (`pirsh/extracted.py`). That takes the
core from 638 transistors to the 108 of the schematic and the sampler from
246 to 32. Every bench of `signoff/pirsh.toml` simulates the core, the
sampler and the bias from those netlists. The clock generator is simulated
there from its schematic, which has no wire loads because LVS refuses
them. With the extracted netlist of its earlier circuit, ngspice stopped
with a time step too small a few ns after falling clk edges in the thd,
startup and trim benches (design failure 30). The repaired circuit's
extracted netlist (design failure 32) has not been run in the macro's
benches, and that stands in the open list.

Magic's extraction rules for this kit give an n-well no capacitance to the
substrate, so the extracted sampler lacks the junction of each input TG's
switched well, which hangs on the input while phi1e samples and sets the
THD at the level of a dB. The sampler's script measures each well's area
and perimeter from the drawn shapes (619.2 um2 and 122.3 um), `make
extracted` turns them into the zero-bias capacitance that the kit's n-well
junction figures give (106.7 fF), and every bench that samples hangs the
kit's n+ diode of that capacitance on the well nets (`pirsh/wells.py`). The
sign-off tool cannot carry the junction in the extracted netlist itself,
because it refuses a device that the schematic lacks, so this stands in the
open list with a reason that starts with "tool:", and the row
well_junction_node checks that the diodes land on the drawn well nets.

Four faults are planted by signoff in a copy of the project. In
cm_integrator_swapped the slow CM integrator's inputs are swapped in the
schematic and in the layout alike, and the static CM error row catches it.
In tg_pmos_narrow the input TG's PMOS is drawn at a tenth of its width, a
dropped zero, in the schematic and the layout alike, which the TG's Ron
flatness row catches at ss_cold. In trim_fold_crossed the trim DAC's fold
outputs land on each other's tracks, and in tg_phases_swapped the TG's PMOS
and its plate dummy take each other's phase; LVS catches both.

## Model

`pirsh/model.py` models the macro one held sample at a time for system
simulation of the SAR: the input tracked through the delay of the input
path against level, the sampled kT/C, the hold-phase charge balance with
the OTA's gain against output level, slewing and two-pole settling, the
trimmed offset from the DAC's bit weights, and the OTA's hold noise. The
model bench (`bench/model_run.py`) fits its parameters at every corner from
block runs of that corner and, at tt, runs the thd bench's deck on the
transistors beside them for the row model_thd. In the CI run of the Results section the model's
THD at tt, -93.79 dBc, is 0.62 dB from the transistors' -93.17 dBc, against
the row's 3 dB; both have the core, the sampler and the bias extracted. Its THD term is the delay of the whole input path against
level. THD runs with the tone at bin 3 and with the input TG twice as wide
showed that this delay sets the THD at tt and ss_cold, and that it comes
mostly from the junctions on the input node, charged through the 100 ohm
source, rather than from the TG's Ron.
The datasheet, doc/datasheet.rst, gives the equations, the parameters at
each corner, the runs that showed which mechanism sets the THD, the
4096-point spectra and the trim-yield study.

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
| `make sim` | draws and extracts every leaf, then runs the whole macro at the typical corner (bench `function`) |
| `make check` | runs the Python tests, draws and extracts every leaf, then runs `signoff run` on every configuration in `signoff/` |

`make bench BENCH=thd CORNER=ss_cold` runs one bench at one corner, and
`make gds`, `make extracted` and `make plot` draw the leaves, extract them
and redraw their pictures.
After a whole sign-off run, `make datasheet` makes the records that use the
model and the tables and plots of the datasheet from it: `make spectra`
(4096-point spectra at every corner, into doc/model_spectra.rst), `make
yield` (the 1000-part trim-yield study, into doc/trim_yield.rst) and `make
plots` (the typical curves in doc/plots). They read the run in
build/signoff/pirsh, or the one that `RUN=` names, and name the run in what
they write (`SOURCE=`). matplotlib is installed from PyPI for the plots.
`make crossings` runs the block benches outside CI at the corner crossings
(fast and hot at 2.97 V, and each slow or fast corner with the other
corner's passives), and the THD bench at ss_cold with vcm 10 mV above
vdd/2. It takes about 12 minutes, writes the results, failures too, into
doc/crossings.rst, and exits non-zero while a row is missed.

The project needs `signoff`, the sign-off command installed on the design
machines, together with ngspice, the IHP SG13G2 kit under `$PDK_ROOT` and
the kit's KLayout Python as `$PYTHON_EXE`. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the open list, `signoff/pending`, which
CI prints on every run. `.ci/run` installs what the tests import (numpy and
pytest from PyPI, make from Debian), runs `make sim` on its fresh clone as
a newcomer would, and then runs `make check`.

## Layout of the project

| Folder | Contents |
|---|---|
| circuit/ | one subcircuit a file, with the top level pirsh.sp |
| bench/ | ngspice decks, their include files, and the scripts a bench runs after its deck |
| layout/ | one KLayout script a drawn cell, their shared drawing helpers, the layer-by-layer XOR of two GDS files and the script of the pictures |
| pirsh/ | Python: spectrum, settling, loop gain, held-sample, rail-excursion and device-voltage measurements, the production trim procedure, the merging of the extracted netlists and the sampler's well junctions, the behavioural model and the records and plots made from it |
| tests/ | tests of the Python, with inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | the configuration of the macro and one of each drawn leaf, the copy of the locked limits, and the open list |
| doc/ | the datasheet with its generated tables and plots, the design review table, the notes on design failures, the corner-crossing results and the picture of the drawn core |

## Cost of the benches

The cost of each bench was read from the run folders of the CI run of
commit b59b0b7 (the time from each deck's start to its log's last write),
with all eight cores busy, so a bench alone runs somewhat faster. Its
specification table is the same as that of the Results section.

| Bench | Runs | Longest run | Total | Time-out |
|---|---|---|---|---|
| trim | 20 samples at tt | 3.7 min | 59.1 min | 10 min |
| model | 4 corners | 7.5 min (tt) | 20.1 min | 20 min |
| thd | 4 corners | 8.9 min (ff_cold) | 33.4 min | 20 min |
| startup | 4 corners, 3 codes each | 6.3 min (tt) | 24.5 min | 25 min |
| settle | 4 corners | 1.9 min | 7.5 min | 8 min |
| function | 4 corners | 1.6 min | 6.0 min | 8 min |
| swing | 4 corners | 1.6 min | 5.1 min | 5 min |
| trimrange | 4 corners | 1.2 min | 4.5 min | 8 min |
| plates | 4 corners | 1.1 min | 4.4 min | 6 min |
| clkgen | 4 corners | 0.7 min | 2.7 min | 5 min |
| power | tt | 1.8 min | 1.8 min | 8 min |
| stb, noise, ron | 4 corners each | 0.8 min | 3.3 min | 5 min |

The transient benches solve with KLU, which took the thd run at ss_cold
from 317 to 222 s on the extracted core alone, and run at abstol 1e-10,
vntol 1e-5 and chgtol 1e-16 (design failures 27, 30 and 33). The model
bench's block runs take 4 to 5 minutes at each corner, and at tt its transistor THD run sets its
7.5 minutes. That CI run passed every configuration, the macro and the four
leaves, in 26.6 minutes on 8 cores (175 CPU-minutes), `make sim` on the
fresh clone included, and no single run took 10 minutes or more. The CI
run of commit bbf4a8d, whose tables the Results section shows, took 28.6
minutes up to the core's configuration, where it stopped (see the drawn
leaves alone).
