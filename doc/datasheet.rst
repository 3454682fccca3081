=====================================
pirsh sample-and-hold SAR driver
=====================================

1. Description
==============

pirsh samples a differential input of 3.6 Vpp full scale at 2 MS/s and
holds it, with a gain of 1, on the 4 pF per side of a 12-bit SAR ADC's
capacitor array. It is a hard macro on IHP SG13G2 that uses sg13_hv devices
only and runs from one 3.3 V supply, for the shared SAR of a chest-worn ECG
and PPG chip.

The input is sampled on Cs = 4 pF per side by bottom-plate sampling: the
summing nodes are released from vcm first, on the early phase phi1e, so the
sampled charge is set before the input switches open. In the hold phase the
Cs bottom plates are shorted together and a two-stage fully differential
OTA moves the charge onto Cf = Cs. The OTA has a PMOS-input folded-cascode
first stage and a class-AB common-source output stage with cascode (Ahuja)
compensation, which keeps its gain within a few dB of the mid-rail value to
0.55 V from either rail. A switched-capacitor CMFB holds the output common
mode at vcm, and a 6-bit binary current DAC, set from pins, trims the output
offset. In the sample phase the outputs and Cf are reset to vcm, so every
hold starts from vcm and keeps no memory of the previous sample.

.. code-block:: text

             clk -> pirsh_clkgen -> phi1, phi1e, phi2 and complements -> all switches
                                                     |
  inp, inn ->  pirsh_sampler  <- summing nodes ->  pirsh_core  -> outp, outn -> SAR (4 pF each)
  vcm      ->  TGs, Cs, Cf                         OTA, SC CMFB, trim DAC      <- trim5..trim0
  ibias    ->  pirsh_bias  -> branch currents ->   local bias in the core

The macro has no synthesised logic, so it has no OpenROAD flow. The kit's
standard cells are 1.2 V devices and every device here is sg13_hv on the
3.3 V supply, so the clock generator and the DAC's bit inverters are
transistor circuits inside their blocks (pirsh architecture, section 9).
The trim code is static on pins.

Figures in this datasheet come from the CI run of commit 554b5d5 on
2026-12-22 (``.ci/run`` in a fresh clone of main with an empty HOME), unless
a figure names another run. Each says whether it comes from the extracted
leaves, the schematic, the model or an estimate. "Extracted" means that
pirsh_core, pirsh_sampler and pirsh_bias were simulated from their extracted
layouts (Magic's netlists, parallel fingers merged) and the clock generator
from its schematic, which has no wire loads (section 10).

2. Pins
=======

The pins of the macro are listed below. Digital pins are 3.3 V CMOS levels.

.. list-table::
   :header-rows: 1
   :widths: 18 16 66

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 3.3 V +-10 %
   * - inp, inn
     - analog input
     - 3.6 Vpp differential full scale, common mode at vcm
   * - outp, outn
     - analog output
     - held sample into the SAR array, common mode at vcm
   * - vcm
     - reference input
     - vdd/2 within 10 mV, shared with the SAR
   * - ibias
     - current input
     - 10 uA sunk from an external source, pin at about one NMOS Vgs
   * - clk
     - digital input
     - 2 MHz, 50 % duty, high samples and low holds
   * - trim5 .. trim0
     - digital input
     - static trim code, 32 is mid-scale

3. Operating conditions and power-up
====================================

The macro meets its specification under the conditions below, which are
also those of the benches.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - supply
     - 2.97 to 3.63 V
   * - temperature
     - -20 to 85 C
   * - load
     - 4 pF per side (cap_cmim), the SAR's array
   * - input source
     - 100 ohm per side, 1 ns edges
   * - clk source
     - vdd-referenced driver through 200 ohm, 1 ns edges
   * - vcm source
     - 1 kohm
   * - ibias
     - 10 uA in parallel with 10 Mohm and 1 pF
   * - trim pins
     - through 1 kohm

The corners of the sign-off are tt (3.3 V, 27 C), ss_hot (2.97 V, 85 C),
ss_cold (2.97 V, -20 C) and ff_cold (3.63 V, -20 C). The offset, drift and
trim rows use 20 fixed-seed mismatch samples at tt.

The macro has no power-up sequence of its own. vdd is applied with vcm, clk
and the trim pins rising with it. None of them may lead vdd, because vcm
and the inputs reach the junctions of the sampling switches, which would
then conduct into the unpowered supply. ibias may be present from the
start. The held output is valid once vdd has passed 90 % of its final value
and clk has run for 10 us.

4. Timing
=========

The clock generator makes the phases below from clk. The hold phase ends
at the rising edge of clk, where the SAR opens its own sampling switch.

.. list-table::
   :header-rows: 1
   :widths: 18 34 48

   * - Phase
     - Active
     - Switches closed
   * - phi1 (sample)
     - clk high, after the gap
     - input TGs onto the Cs bottom plates, Cf output plates to vcm, outp to
       outn, first-stage outputs shorted
   * - phi1e (early)
     - falls before phi1
     - summing nodes to vcm; its fall sets the sampling instant
   * - phi2 (hold)
     - clk low, after the gap
     - Cs bottom plates shorted together, Cf output plates to outp and outn

The limits of the phases and their worst figures are the clock rows of the
specification table (early_lead to switch_edges), from the clock generator's
schematic into the extracted sampler. The gaps on the clock generator's
extracted netlist alone are in section 9. Settling is counted from phi2 crossing half of vdd and must end
within 200 ns.

5. Specification
================

The table below holds every row of the sign-off: the specification's rows,
the stretch rows and the project's own rows for the cases of the design
review. Worst is the figure with the least margin over the corners and
mismatch samples, Where is its corner, and Margin is its distance inside
the limit in the row's unit. Source says what made the figure: extracted
(the macro or a block with every leaf from its extracted layout), estimate
(the noise, from .noise of the static hold phase of the extracted leaves
plus the sampled kT/C, because ngspice has no periodic noise analysis) or
model.

.. include:: datasheet_spec.rst

The rows from thd to model_thd, with the stretch rows thd_typical and drift,
are the specification's. The rows after them are the project's own: the
output CM error of every transient bench, the signs of both loops, the
OTA's gain against output level, the TG's Ron flatness, the clock phases,
start-up level and current, the bottom-plate margin, and the model's THD
at every corner (model_thd_corner). Their limits come from the budgets of
the design, not from the specification.

6. Typical curves
=================

The curves below are made by ``make plots`` from that CI run. The
histogram of the trim-yield study is in section 7.

.. figure:: plots/spectrum.png

   Output spectrum of a 4096-point record of the model at tt, with the
   tone near Nyquist and the noise of section 8.3 drawn.

.. figure:: plots/thd_corners.png

   THD at each corner, extracted core (thd bench) and model (model bench),
   on the 64-point record of the thd bench.

.. figure:: plots/settling.png

   Settling of the slowest full-scale hold of the settle bench at ss_hot,
   extracted core.

.. figure:: plots/loop_gain.png

   Differential hold-loop gain and phase at the four corners, extracted
   core, from the stb bench's double injection.

.. figure:: plots/noise_density.png

   Output noise density of the static hold phase by device group at tt and
   85 C, extracted core (.noise, without the sampled kT/C).

.. figure:: plots/offset_code.png

   Output offset against trim code at each corner: the model's bit-additive
   line from the weight session of the model bench, and the transistors'
   readings of the trimrange bench at codes 0, 32 and 63.

.. figure:: pirsh_core.png

   pirsh_core as drawn (section 9).

7. Production trim
==================

The output offset is trimmed once per part at 27 C, with the inputs shorted
to vcm and clk running. The tester reads the offset at a code as the mean
of at least 64 held differential samples, each taken at the rising clk edge
after the code has been applied for one full period.

1. Weight session. Read the offset at code 0 and at codes 1, 2, 4, 8, 16
   and 32, each bit alone. The weight of bit k is its reading less the
   reading at code 0.
2. Prediction. Predict the offset of every code as the reading at code 0
   plus the weights of its set bits.
3. Confirm session. Read the two codes of least predicted magnitude, and
   write the one whose reading is smaller (on a tie, the better predicted
   one) to the trim pins or the chip's trim register.

The averaging matters. A held sample carries about 120 uV rms of noise at
tt (the model's noise at tt in section 8.2, an estimate from .noise plus
kT/C), and the reading at code 0 enters every prediction. The 1000 parts of
the study, drawn from the CI run of commit 9837c58 and read with one held
sample per code, gave 97.7 % within 0.6 mV and a worst part at 1.36 mV,
against 100 % and 0.360 mV with 64 (the study's functions on that run's
data with one held sample per code, run outside ``make yield`` on
2026-12-21). The study below reads 64 held samples per code.

The trim bench runs this procedure in ngspice on each of 20 mismatch
samples of the extracted core, whose transient has no noise, so it reads
one held sample per code. Its rows, offset_trimmed and the stretch row
drift, are in the specification table. The study below uses the model for
the records too long for CI.

.. include:: trim_yield.rst

8. Model
========

8.1 Equations
-------------

``pirsh/model.py`` models the macro one held sample at a time, in
differential volts, for system simulation of the SAR. Its terms are these.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Term
     - Equation
   * - tracking
     - vs = vin(ts) - tau(vin/2) dvin/dt(ts), where tau is the delay of the
       charge on Cs behind the source at the level of each side, and ts the
       fall of phi1e
   * - hold
     - vo + e(vo)/beta = (Cs/Cf) vs, with e(v) the integral from 0 to v of
       du/A(u), A the OTA's incremental gain against output level, and
       beta = Cf/(Cs + Cf + Cp)
   * - settling
     - slewing at SR until within SR/wc of the target, then the step error of
       a two-pole loop with crossover wc and the measured phase margin, to
       the end of the hold window
   * - offset
     - the reading at code 0 plus the weights of the set bits
   * - noise
     - sampled kT/C, 2kT(Cs + Cf + Cp)/Cf^2, and the OTA's hold noise, each a
       seeded normal draw per held sample

8.2 Parameters
--------------

The model bench (``bench/model_run.py``) fits the parameters at each corner
from block runs of that corner, each through the same models and netlists
as the other benches: the sampler alone in the sample phase (model_track:
tracking delay and TG Ron at 37 levels), the static hold phase
(model_gain: OTA gain at 7 output levels; stb: crossover and margin;
noise: OTA noise, Cs, Cf and Cp) and the macro (model_step: two full-scale
steps for the slew rate and hold window, and the weight session of the trim
procedure). The fit never reads the transistors' THD record. At tt the
bench also runs the thd bench's deck on the transistors beside the block
runs and prints the magnitude of the difference, the row model_thd. The
figures of the model bench at each corner are listed below, each from the
model or, where the table says so, from the transistors.

.. include:: datasheet_model.rst

The model's THD follows the transistors' within 1.5 dB at tt and ss_cold
(1.48 and 0.24 dB, the transistors' figures from the thd bench in the same
run). At ss_hot it reads -90.74 against -86.72 dBc and at ff_cold -100.04
against -92.05 dBc. The transistors' records at those two corners hold HD3
of -87.8 and -95.1 dBc and HD5 of -96.2 and -96.8 dBc (harmonics of the
thd bench's records in that run, computed from them outside CI). Where the
model's difference at these corners comes from was not traced.
The model's settling time is 6 to 16 % shorter than that of the
transistors' step run at the same corner. The model's step starts at vcm
at the phi2 edge, while the transistors' hold starts with the kick of the
bottom-plate short (pirsh architecture, section 5.2); whether that is the
whole difference was not traced.

8.3 Mechanism of the THD
------------------------

The model's THD term was chosen from transistor runs before the model was
written. Harmonics of the 64-point THD record in quadrature with the tone
point to a delay that moves with the signal, and harmonics in phase to a
static curve. In the transistors' records at tt and ss_cold, HD3 lies 83 to
99 deg from the tone, so the held samples were taken again with the tone at
bin 3 (93.75 kHz) instead of bin 31, and with the input TG's devices and
their dummies twice as wide. The table below lists these runs. The
transistor figures are THD runs of the extracted core (the CI run of commit
d01a350 as designed, and scratch copies of that commit with the one change,
run with ``signoff sim`` on 2026-12-21). The model figures use the
parameters of the corner's model bench in the CI run of commit 9837c58,
with the record taken at bin 3 for the second pair of rows, and with the
tracking delay of a model_track run of the wide TG for the third.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 12 18

   * - Variant
     - Corner
     - THD, transistors (dBc)
     - HD3, transistors (dBc)
     - HD3 phase (deg)
     - THD, model (dBc)
   * - as designed
     - tt
     - -92.07
     - -94.90
     - 96
     - -92.47
   * - as designed
     - ss_cold
     - -85.22
     - -85.83
     - 83
     - -84.89
   * - tone at bin 3
     - tt
     - -97.66
     - -103.51
     - 166
     - -112.75
   * - tone at bin 3
     - ss_cold
     - -98.14
     - -105.07
     - 63
     - -105.18
   * - TG twice as wide
     - tt
     - -84.87
     - -85.31
     - 99
     - -84.69
   * - TG twice as wide
     - ss_cold
     - -79.90
     - -80.05
     - 87
     - -79.68

At bin 3 HD3 fell by 19 dB at ss_cold, close to the 20 dB of a term that
grows with the input's slope, and by 8.6 dB at tt, where an HD3 near
-104 dBc in phase with the tone remains, with an HD2 near -99 dBc at both
corners. Neither is in the model. The HD2 needs a difference between the
two sides, which the model does not hold. A TG twice as wide made THD worse by 5 to 7 dB, not
better. Its Ron falls by half, but its junctions on the input node double,
and they are charged through the 100 ohm source, so the delay that sets
the THD is mostly that of the input node's junctions and the well diode,
not the TG's Ron. At tt the delay at vcm is about 1.2 ns against about
0.06 ns of Ron times Cs (model_track in the CI run of commit 9837c58, on
the sampler's schematic). The model's tracking term therefore uses the
delay of the whole input path against level, from an AC run of the sampler
at each level, and not Ron alone. It follows the transistors' THD to within
0.5 dB in each of the four runs at bin 31, and their HD3 at bin 3 on
ss_cold to within 0.2 dB. At bin 3 on tt, the model's THD (its HD3 of about
-113 dBc) lies far below the transistors', whose static HD3 and HD2 the model
does not hold.

The planted fault tg_pmos_narrow (the TG's PMOS at a tenth of its width, a
dropped zero) moves the model's THD at ss_cold from -84.89 to -63.32 dBc,
beyond the specification's -72 dBc, through a tracking delay whose span
over the swing grows from 40 to 296 ps (model bench at ss_cold on a
scratch copy with the fault's patch, and without it, both with ``signoff
sim`` on 2026-12-21). In CI the fault is caught by ron_flatness, whose TG
Ron change at ss_cold rises from 3.2 to 175 ohm against 8 ohm.

8.4 Spectra
-----------

.. include:: model_spectra.rst

9. Layout
=========

Every leaf is drawn from the kit's PCells by a KLayout script of its own
(``layout/``), and every port is a Metal3 pin on the cell's edge. The table
below gives each cell's size and how it is matched.

.. list-table::
   :header-rows: 1
   :widths: 16 16 68

   * - Cell
     - Size
     - Matching
   * - pirsh_core
     - 373.75 by 196.80 um
     - OTA input pair as a common-centroid quad with dummies, mirror rows
       interdigitated with end dummies, DAC units in a common-centroid
       array inside a dummy ring, Cc and the CMFB capacitors as cap_cmim
       units placed symmetrically; its four blocks in a row under a channel
       of Metal4 tracks, every port on the top edge
   * - pirsh_sampler
     - 270.00 by 300.00 um
     - Cs and Cf as 16 units of 1 pF in a 6 by 6 array with a ring of dummy
       units, each side's Cs and Cf on one centroid and the two sides
       mirrored; the input TGs mirrored on the input edge, each PMOS with its
       plate dummy in a switched well of 619 um2, a free place beside each
       TG for a second input pair; phases split at the centre line
   * - pirsh_clkgen
     - 76.70 by 87.00 um
     - phase drivers along the edge that faces the sampler, phi1 and phi1b
       side by side at its centre with output lines of equal length; the
       gates below them and the four RC delays along the opposite edge
   * - pirsh_bias
     - 99.00 by 14.20 um
     - the four legs as D 1 2 3 0 0 3 2 1 D with shorted dummies at the ends

Each cell has no DRC error against the kit's KLayout deck and matches its
schematic in LVS, each in its own configuration of kind analog in signoff/
with its own rows on that block alone. The clock generator's rows, at the
four corners and at ff with 3.63 V and 85 C on its extracted netlist, hold
the non-overlap gaps (3.69 to 6.33 ns against 3 to 8 ns), every node within
0.5 V of the rails (at most 0.12 V) and every terminal pair of its
transistors within 3.99 V, the 3.63 V top of the supply plus 10 % for
switching edges (at most 3.75 V). The kit's antenna and density rules were
not run by signoff. Magic's extraction gives an n-well no junction, so the
benches hang each input TG's switched-well junction back on its net as the
kit's n+ diode of the zero-bias capacitance that the kit's n-well figures
give the drawn well (106.7 fF for 619.2 um2 and 122.3 um). The macro itself
is not assembled: no layout of its own, LEF or LVS of the whole.

10. Open items
==============

``signoff/pending``, the project's list of what is not met or not built,
holds five rows: the switched-well junctions, which the sign-off tool
cannot carry in the extracted sampler and the benches carry instead
(section 9); the clock generator, which the macro's benches take from its
schematic because the extracted netlist of its earlier circuit stopped
ngspice in three of them and that of the repaired circuit has not been run
there; the macro's assembly; the two-input mode; and the CI time, 36.3
minutes on 8 cores against the 30 minutes that CI aims at. The following were not run or
are not modelled either, and are stated here so that no reader takes them
as covered.

- The kit's antenna and density rules were not run on the leaves.
- The clock generator in the macro's benches is its schematic without wire
  loads, so the clock rows of section 5 are schematic figures, and
  ``signoff/pirsh_clkgen.toml`` holds its gaps, node excursions and device
  voltages on its extracted netlist.
- The corner crossings (``make crossings``) and the 100 us supply ramp
  (``make startup-slow``) were run on the schematic only, before the core
  was drawn. Their records are doc/crossings.rst and
  doc/startup_slow_ramp.rst.
- Noise is an estimate from .noise of the static hold phase plus the
  sampled kT/C. ngspice has no periodic noise analysis and its devices are
  silent in transient.
- The model holds no term that differs between the two sides, so it
  misses the HD2 near -99 dBc and the static HD3 near -104 dBc that the
  transistors show at low input frequency (section 8.3). Its settling
  time is shorter than the transistors' (6 to 16 %, section 8.2).
