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
CI run of commit 554b5d5 on 2026-12-22 at 07:12, `.ci/run` in a fresh clone
of main with an empty HOME, which ended with SIGNOFF PASS for the macro and
for each of the four leaves: every row is met at every corner and mismatch
sample. The core, the sampler and the bias are simulated from their
extracted layouts (Magic's netlists, parallel fingers merged), and the
clock generator from its schematic, which has no wire loads; the open list
says why. signoff's Status column says "on the schematic" for every row
because of that one leaf, and the last column, added here, names the
netlists that decide each row. The noise rows are estimates from .noise in
the static hold phase plus the sampled kT/C of the capacitor values,
because ngspice has no periodic noise analysis. The two model rows come
from the model bench: the model's THD at every corner, from the parameters
of that corner's block runs, and at tt its distance from the transistors'
THD on the same record. The rows below the stretch rows are the project's
own rows for the cases of the design review and the model.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| THD, 3.6 Vpp differential, tone at bin 31 of a 64-point coherent record at 2 MS/s, extracted core | at most -72 | -86.12 | dBc | ss_cold | -92.31 | -86.12 | met on the schematic | extracted leaves |
| settling of a full-scale step to 0.025 % of the step, relative to the final held value, from the start of the hold phase | at most 200 | 107.99 | ns | ss_hot | 78.5 | 107.99 | met on the schematic | extracted leaves |
| phase margin of the differential loop in the hold phase, 4 pF load per side | at least 60 | 72.92 | deg | ss_cold | 72.92 | 75.17 | met | extracted leaves |
| phase margin of the common-mode feedback loop in the hold phase | at least 55 | 79.52 | deg | ff_cold | 79.52 | 81.85 | met | extracted leaves |
| magnitude of the differential output offset after the production trim, 27 C, every mismatch sample | at most 0.6 | 0.3096 | mV | tt sample 4 | 0.0058 | 0.3096 | met on the schematic | extracted leaves |
| output offset change from trim code 32 to code 63 | at least 15 | 17.952 | mV | ff_cold | 17.952 | 21.066 | met on the schematic | extracted leaves |
| output offset change from trim code 32 to code 0, as a magnitude | at least 15 | 18.53 | mV | ff_cold | 18.53 | 21.745 | met on the schematic | extracted leaves |
| differential output noise in rms, estimate from .noise plus sampled kT/C, 85 C | at most 150 | 142.6 | uV | ff_cold temp=85 | 128.34 | 142.6 | met | estimate on the extracted leaves |
| average power from vdd while converting a full-scale tone at 2 MS/s | at most 3 | 2.8784 | mW | tt | 2.8784 | 2.8784 | met on the schematic | extracted leaves |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 1.2553 | mV | tt | 1.2553 | 1.2553 | met on the schematic | extracted leaves |
| worst held-sample error of the whole macro over eight levels across full scale, 0.25 % of 3.6 V | at most 9 | 1.4336 | mV | ff_cold | 1.1252 | 1.4336 | met on the schematic | extracted leaves |
| time from the supply ramp reaching 90 % until every held output common mode stays within 5 mV of vcm | at most 10 | 5.1 | us | ss_hot | 3.6 | 5.1 | met on the schematic | extracted leaves |
| magnitude of model THD minus transistor THD on the same 64-point record | at most 3 | 1.48 | dB | tt | 1.48 | 1.48 | met on the schematic | model against the extracted leaves |
| THD at the typical corner | at most -80 | -92.31 | dBc | tt | -92.31 | -92.31 | met on the schematic (stretch) | extracted leaves |
| change of the trimmed output offset from -20 C to 85 C, trim code held | at most 2 | 0.3149 | mV | tt sample 13 | 0.0051 | 0.3149 | met on the schematic (stretch) | extracted leaves |
| output CM error at the first measured sample after the lead-in | at most 5 | 2.203 | mV | ff_cold | 1.416 | 2.203 | met on the schematic | extracted leaves |
| output CM error at the first sample of the THD record | at most 5 | 2.489 | mV | ff_cold | 0.827 | 2.489 | met on the schematic | extracted leaves |
| output CM error at the first measured full-scale hold | at most 5 | 2.536 | mV | ff_cold | 0.804 | 2.536 | met on the schematic | extracted leaves |
| output CM error at the first held sample of the trim-range run | at most 5 | 2.214 | mV | ff_cold | 1.108 | 2.214 | met on the schematic | extracted leaves |
| output CM error at the first held sample of the power run | at most 5 | 1.6358 | mV | tt | 1.6358 | 1.6358 | met on the schematic | extracted leaves |
| output CM error at the first held sample of each part's first trim session | at most 5 | 3.631 | mV | tt sample 7 | 0.004 | 3.631 | met on the schematic | extracted leaves |
| output CM error of the static hold phase, which the CM loop's DC gain sets | at least -5, at most 5 | 0.1523 | mV | tt | -0.036759 | 0.1523 | met | extracted leaves |
| numerical floor of the THD record, its largest bin that holds no harmonic of orders 2 to 9 | at most -95 | -102.18 | dBc | ss_hot | -108.47 | -102.18 | met on the schematic | extracted leaves |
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
| phi1e falls this long before phi1 | at least 2, at most 4 | 2.209 | ns | ff_cold | 2.209 | 3.5293 | met on the schematic | extracted leaves |
| non-overlap from phi1 falling to phi2 rising | at least 3, at most 8 | 4.165 | ns | ff_cold | 4.165 | 6.4383 | met on the schematic | extracted leaves |
| non-overlap from phi2 falling to phi1 rising | at least 3, at most 8 | 3.6688 | ns | ff_cold | 3.6688 | 5.844 | met on the schematic | extracted leaves |
| clk falling to phi2 rising, both at half of vdd | at most 16 | 11.006 | ns | ss_hot | 7.0328 | 11.006 | met on the schematic | extracted leaves |
| phi2 falls this long after clk rises, where the SAR samples | at least 1.5 | 2.0197 | ns | ff_cold | 2.0197 | 3.2217 | met on the schematic | extracted leaves |
| worst 10-90 % edge at the switch gates | at most 1 | 0.60272 | ns | ss_hot | 0.28444 | 0.60272 | met on the schematic | extracted leaves |
| held differential output error at code 32 after the supply ramp, +0.9 V input, within the bound of the function row; codes 0 and 63 carry their own trim offset of about 20 mV and are printed only | at most 9 | 0.309 | mV | ff_cold | 0.09 | 0.309 | met on the schematic | extracted leaves |
| supply current over the last clock period after the ramp at each code, from 75 % of the least to 125 % of the greatest quiescent current of the corners (812 to 866 uA on the schematic), which a bias stuck at zero misses | at least 609, at most 1083 | 880.53 | uA | ff_cold | 823.05 | 880.53 | met on the schematic | extracted leaves |
| least distance of either Cs bottom plate inside the rails, from the fall of phi1e to the end of the hold, full-scale input of each sign | at least 0 | 261.25 | mV | ss_cold | 261.25 | 471.2 | met on the schematic | extracted leaves |

Corners are tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C), ss_cold (2.97 V,
-20 C) and ff_cold (3.63 V, -20 C). Offset, drift and the trim rows use 20
fixed-seed mismatch samples at tt.

### THD against its numerical floor

The thd bench prints the floor of each record, its largest bin that holds
no harmonic. Every THD of that run lies 6 dB or more above its floor, so
each is quoted as the circuit's.

| Corner | THD | Floor | THD above floor | Quoted as the circuit's |
|---|---|---|---|---|
| tt | -92.31 dBc | -108.47 dBc | 16.2 dB | yes |
| ss_hot | -86.72 dBc | -102.18 dBc | 15.5 dB | yes |
| ss_cold | -86.12 dBc | -106.92 dBc | 20.8 dB | yes |
| ff_cold | -92.05 dBc | -103.43 dBc | 11.4 dB | yes |

### The drawn leaves alone

Each leaf has its own configuration of kind analog, with DRC, LVS and the
rows below on its extracted netlist. In the same CI run each ended with
SIGNOFF PASS, and the planted faults of the core and the sampler were
caught. The clock generator's rows run at the four corners and at ff with
3.63 V and 85 C.

| Cell | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| pirsh_core | phase margin of the differential loop in hold, the core alone with Cs, Cf and 4 pF per side | at least 60 | 74.79 | deg | ss_cold | 74.79 | 76.59 | met |
| pirsh_core | phase margin of the common-mode loop in hold, the core alone with Cs, Cf and 4 pF per side | at least 55 | 80.19 | deg | ff_cold | 80.19 | 82.45 | met |
| pirsh_sampler | input TG Ron change over 0.59 V to 2.39 V, the sampler alone | at most 8 | 3.2043 | ohm | ss_cold | 3.2043 | 3.2043 | met |
| pirsh_clkgen | non-overlap gaps between phi1 and phi2 at half of vdd, the clock generator alone into its switch loads | at least 3, at most 8 | 3.6875 | ns | ff_cold | 3.6875 | 6.3277 | met |
| pirsh_clkgen | greatest excursion of any node of the clock generator beyond vdd or below vss, from 50 ns to the end, the clock generator alone into its switch loads | at most 0.5 | 0.1181 | V | ff_hot | 0.0795 | 0.1181 | met |
| pirsh_clkgen | largest voltage across any terminal pair of any transistor of the clock generator, from 50 ns to the end, the clock generator alone into its switch loads | at most 3.99 | 3.7481 | V | ff_hot | 3.0495 | 3.7481 | met |
| pirsh_bias | each branch output current with 10 uA into ibias, outputs at 1.2 V and at vdd - 0.8 V, the bias alone | at least 9.5, at most 10.5 | 10.345 | uA | ff_cold | 10.139 | 10.345 | met |
| pirsh_bias | each branch output current as above with the kit's device mismatch, every sample at tt | at least 9.5, at most 10.5 | 10.37 | uA | tt sample 12 | 10.045 | 10.37 | met |

### Repaired clock generator against the earlier one

THD and settling are met at every corner. The table compares them with the
CI run of commit bbf4a8d, the same leaves with the earlier clock generator,
whose delay stages drove its own nodes past the rails (design failure 32).
Between the two runs the transient benches also went from the default
charge tolerance to chgtol 1e-16 (design failure 33), and no run separates
the two changes.

| Corner | THD, earlier clock generator | THD, repaired | Margin to -72 dBc | Settling, earlier | Settling, repaired | Margin to 200 ns |
|---|---|---|---|---|---|---|
| tt | -93.17 dBc | -92.31 dBc | 20.3 dB | 91.8 ns | 92.0 ns | 108.0 ns |
| ss_hot | -86.04 dBc | -86.72 dBc | 14.7 dB | 107.8 ns | 108.0 ns | 92.0 ns |
| ss_cold | -87.10 dBc | -86.12 dBc | 14.1 dB | 97.4 ns | 97.7 ns | 102.3 ns |
| ff_cold | -95.01 dBc | -92.05 dBc | 20.1 dB | 78.2 ns | 78.5 ns | 121.5 ns |

The worst THD moved from ss_hot to ss_cold, 0.08 dB lower, and the largest
change is at ff_cold, 3.0 dB higher. HD3 still sets the THD at every corner
(-86.4 to -95.1 dBc, computed outside CI from the records of this run). Every THD record's
floor fell, by 1.1 to 8.4 dB. The other figures that moved by more than 5 %
between the two runs are these. The model's distance from the transistors'
THD at tt rose from 0.62 to 1.48 dB against 3 dB, because the transistors'
THD moved and the model's did not (-93.79 dBc in both). The smallest
sample-to-hold gap rose from 3.56 to 4.17 ns and the smallest hold-to-sample
gap from 3.44 to 3.67 ns, both at ff_cold. The output CM errors of the
transient benches fell by 4 to 9 %, the trimmed offset from 0.329 to
0.310 mV and the CM error of the first trim session from 3.91 to 3.63 mV.
Power rose by 0.027 mW to 2.878 mW against 3 mW. The worst figures of
noise, the phase margins, the trim reach, the gain rows, the start-up rows
and the other clock rows moved by less than 5 %.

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
THD at tt, -93.79 dBc, is 1.48 dB from the transistors' -92.31 dBc, against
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

The cost of each bench was read from the run folders of the CI run of the
Results section, commit 554b5d5 (the time from each deck's start to its
log's last write), with all eight cores busy, so a bench alone runs
somewhat faster.

| Bench | Runs | Longest run | Total | Time-out |
|---|---|---|---|---|
| trim | 20 samples at tt | 5.4 min | 79.2 min | 12 min |
| thd | 4 corners | 12.0 min (ss_cold) | 47.4 min | 25 min |
| startup | 4 corners, 3 codes each | 12.2 min (ss_cold) | 47.3 min | 25 min |
| model | 4 corners | 12.8 min (tt) | 29.1 min | 30 min |
| function | 4 corners, and tt once more in `make sim` | 3.2 min (ff_cold) | 11.0 min | 8 min |
| settle | 4 corners | 2.3 min | 8.6 min | 8 min |
| swing | 4 corners | 1.9 min | 5.8 min | 5 min |
| plates | 4 corners | 1.4 min | 5.5 min | 6 min |
| trimrange | 4 corners | 1.3 min | 4.8 min | 8 min |
| clkgen | 4 corners | 0.7 min | 2.7 min | 5 min |
| power | tt | 2.5 min | 2.5 min | 8 min |
| stb, noise, ron | 4 corners each | 0.6 min | 3.2 min | 5 min |
| the leaves' own benches | 34 runs | 0.4 min | 3.1 min | 5 min (clock generator), 30 min (signoff's default, the rest) |

The transient benches solve with KLU, which took the thd run at ss_cold
from 317 to 222 s on the extracted core alone, and run at abstol 1e-10,
vntol 1e-5 and chgtol 1e-16 (design failures 27, 30 and 33). The model
bench's block runs take 4 to 5 minutes at each corner, and at tt its
transistor THD run sets its 12.8 minutes. That CI run passed every
configuration, the macro and the four leaves, in 36.3 minutes on 8 cores
(250 CPU-minutes of benches), `make sim` on the fresh clone included. It
misses the 30 minutes that CI aims at, and the thd run at ss_cold, the
startup run at ss_cold and the model run at tt each took over 10 minutes.
The CI run of commit 895a534, at chgtol 1e-15, took 198 CPU-minutes for
the macro's configuration, two of its runs stopping early, so the step to
1e-16 accounts for most of the rise from the 175 CPU-minutes of the CI run
of commit b59b0b7. A machine with two cores would need more than the 120
minutes that CI allows. This stands in the open list.
