=======================
pirsh design failures
=======================

Each failure met while the circuit was brought up is listed with its cause
and its fix. All were found in schematic simulations with ``signoff sim``,
the first ten at the typical corner on the first circuit and the rest during
the noise and CM redesign at the four corners.

1. Hold loop with positive feedback
===================================

The first operating point of the hold phase had both outputs at a rail. The
input device whose drain is on foldp had its gate on inn, and with the
folded cascode and the inverting output stage that made outp follow inn, so
the capacitive feedback was positive. The device on foldp now takes inp.
The stb bench prints the low-frequency phase of each loop, which shows the
sign.

2. CM error spread over corners
===============================

The static CM error was -5 to +7 mV over the corners. The folding sinks were
drawn with 10.3 um fingers and their replica with one 5 um finger, so the
narrow-width effect moved their ratio with corner and temperature. The sinks,
the controlled sinks, the replica and the error amplifier's diodes now use
identical 5 um fingers, and the mirror into the replica is cascoded. The
static CM error is now -0.6 to -2.9 mV.

3. Static bench lost to leakage
===============================

With 1 Tohm resistors setting the summing and sense nodes in the static
hold bench, the off-state leakage of the CMFB switches at 85 C moved the
sense node by 270 mV. The resistors are now 1 Gohm. The summing nodes follow
only the differential output through a controlled source, so their CM cannot
drag the input pair off and latch the bench's DC solution.

4. Operating point of the whole macro
=====================================

The first transient of the whole macro did not find an operating point. In
the hold phase the summing nodes have no DC path, the CMFB sense node never
has one, and the clock generator's cross-coupled gates defeat gmin and
source stepping. The benches now start in the sample phase, tie the sense
node to the outputs through bench switches that open 1 ns into the run, and
set node hints for the clock generator's latches.

5. Noise peaking of the cascode compensation
============================================

With all of Cc from each output to the NMOS cascode source, the output noise
of the first stage reached the output unfiltered up to about 300 MHz, with a
peak near 150 MHz, for 237 uV at 27 C. Doubling Cc did not change that band.
Cc is now split between the NMOS and the PMOS cascode sources, which gives
190 uV at 27 C and raises the hold-loop margin from 83 to 86 degrees. The
noise row is still missed.

6. Clock-generator lead spread
==============================

A chain of long-channel inverters set the early lead of phi1e to 2.1 ns at
ff_cold and 4.0 ns at ss_hot, beyond the 4 ns limit. The lead now comes from
an RC delay on rppd and cap_cmim, driven hard enough that the RC dominates.
An rhigh resistor was tried first and gave 4.04 ns at ss_cold, because its
negative temperature coefficient raises its value in the cold.

7. THD limited by the source resistance
=======================================

The first THD runs gave -72.4 dBc at tt and -71.3 dBc at ss_hot, almost all
of it HD3. A tone of 93.75 kHz gave -90.5 dBc, and a source resistance of
1 ohm instead of 100 ohm gave -90.2 dBc at the full tone, so the error was
the source resistance times a nonlinear input capacitance. The input TG's
PMOS, with its well at vdd, turned on only above about 1.3 V, and its
channel charge made a 1.5 pF step in the input capacitance. The PMOS well
now follows the input during phi1 and returns to vdd as phi1 falls, and the
TG is half its former width.

8. Operating point lost with the KLU solver
===========================================

KLU made the transients about a quarter faster, but it needed a 1 Tohm shunt
on every node to find an operating point at all, and even then the operating
point failed in 6 of the 16 function and settle runs of the first whole
sign-off run. The default solver finds every operating point by dynamic gmin
stepping, so the benches use it again.

9. Bias locked at zero after a supply ramp
==========================================

At ss_cold the start-up bench ended with the output CM 0.4 to 1.25 V above
vcm, and the folding nodes at vdd. The PMOS cascode bias was made by a sink
mirrored from vbn, and vbn itself came through a PMOS cascode biased by that
voltage, so the loop had a stable state with no current in it. The sink of
the PMOS cascode bias now copies the class-AB NMOS diode, whose current comes
straight from a branch current, and the start-up bench settles at ss_cold
within 3.5 us of the ramp.

10. CM error under mismatch
===========================

Without mismatch the held output CM sits 0.6 to 2.9 mV from vcm at every
corner. The first trim sample with mismatch held it 7.9 mV low, beyond the
5 mV of the CM budget. The mismatch of the tail, the loads and the folding
sinks leaves a CM current error that the diode-loaded error amplifier can
only divide by its transconductance of about 370 uS. The sink replica was a
single 5 um finger, and its mismatch moves both folding sinks at once, so it
is now four fingers at 40 uA. That took the spread of the static CM error
over 20 samples from 8.3 to 5.7 mV sigma in the stb bench. The rest comes
mostly from the error amplifier's small diodes, and the CM row under
mismatch stays in the open list.

11. Channel noise of the short HV devices
=========================================

The first noise redesign gave the folding sinks and PMOS loads 1 um channels
at a gm/Id near 4, and they still gave 49 % of the OTA's noise power at
ff_cold and 85 C. A .noise run of single devices showed why: at 1 um the
sg13_hv NMOS carries a drain noise of 4kT gamma gm with gamma
near 2, and it needs the same 0.45 to 0.55 V of Vds to saturate as a 4 um
device of the same current. The sinks and loads now have 4 um channels,
with about 2.3 times less drain noise for the same headroom.

12. Gain drop from long output devices
======================================

Output devices with 1 um channels raised the mid-rail gain to 107 dB, while
the output conductance at 0.55 V from a rail rose two to four times, so the
gain fell 10.9 dB there at ss_hot against the 3 dB row. The output devices
are back at 0.5 um, whose conductance changes less over the swing, and the
PMOS is wide enough that it keeps 0.2 V above its knee at 0.55 V from vdd.
The drop is now 2.3 dB at ss_hot.

13. Noise shelf of the cascode compensation
===========================================

With 0.5 um output devices the OTA's noise rose again, to 174 uV at
ff_cold and 85 C, with 111 uV of it from 150 to 500 MHz. The stronger
output stage had moved the pole pair that ends the shelf of the cascode
compensation up in frequency. A 0.5 pF capacitor at each class-AB gate
brings it back down, and wider cascodes on 130 uA branches lower the
shelf, for 119 uV at the same corner.

14. Power at the limit
======================

The first complete redesign took 2.98 to 3.02 mW at tt against the 3 mW
row, with 20 uA of the CM path's steered current dumped to ground and
135 uA of quiescent current in each output device. The output stage now
runs at 100 uA, the branch currents at 130 uA, and the slow CM path sets
the fast path's tail current instead of steering a current of its own, so
the macro takes 2.81 mW.

15. CM integrator saturated in operation
========================================

The first slow CM path steered up to 20 uA into the OTA tail and held the
static CM error below 1 mV, but in the transient benches it sat at one end
of its range and the held CM stayed 6.8 mV from vcm at ss_cold. Its
centre depended on a tail current that differs between the static hold
and the clocked macro. The integrator now sets the tail current of the fast
path, whose range runs from zero to twice its nominal 62 uA.

16. Offset of the CM integrator
===============================

With the integrator's output at the gate of the steering pair, about 1 V
below its mirror diode, the channel-length modulation of its input pair
held the static CM 2.4 mV from vcm at every corner. The integrator now
drives a device of the same density as its own mirror diode, so both drains
sit within 15 mV of each other and the offset is below 0.2 mV.

17. CM offset from the sense node's switches
============================================

In hold the sense node sat 2.9 mV below the output CM at ff_cold, because
the two sharing switches leave half their channel charge on it as phi1
falls, and the integrator nulls the sense node, not the output. A shorted
switch of the same size on the opposite phases now takes that charge back,
and the held CM error fell from 3.7 to 2.4 mV at ff_cold.

18. Slow start-up through the CM integrator
===========================================

With the integrator's 1.5 pF all to ground, its output started at 0 V after
the supply ramp and slewed at 0.27 V/us to its working level near 1.1 V,
and the start-up row took 9.6 us at ss_hot against 10 us. A third of the
capacitance now goes to vdd, so the output rises with the supply to within
about 0.15 V of its working level, and start-up takes 5.6 us at ss_hot.

19. Clock coupling onto the CMFB refresh plates
===============================================

The first extracted core held its output CM 9.3 mV above vcm at tt in the
THD bench, against 1.2 mV on the schematic. The Metal2 exits of the
refresh capacitors' bottom plates ran 1.45 um above the phi2 line under
the NMOS switch row, with 0.87 fF of coupling on each side. When phi2
falls, that charge stays on the floating refresh capacitor and is shared
into the sense capacitor on the next phase. Removing the clock couplings
from the extracted netlist one group at a time showed that these two
accounted for 4.5 mV and phi2b onto the integrator node for 1.2 mV. The
bottom-plate exits now sit midway between the NMOS and PMOS clock lines,
their coupling to phi2 is 0.12 fF, and the held CM error of the short
check deck fell to 1.8 mV at tt.

20. Finger-level netlist of the drawn core
==========================================

Magic writes every finger as a device of its own, 638 transistors for the
108 of the schematic, and the noise bench ran six times slower on that
netlist, too slow for the transient benches within the CI budget. The
benches now run on a netlist in which the parallel fingers of each device
are merged into one device with the summed width, areas and perimeters,
and shorted dummies are dropped (make extracted). On the finger-level
netlist the OTA noise at tt and 85 C read 106.5 uV against 112.3 uV on the
merged one, which agrees with the schematic's 112.6 uV, so the merged
netlist is also the conservative one for noise.

21. Inner nets in included bench files
======================================

The first THD run on the extracted core failed at the operating point. The
bench switches that tie the CMFB sense node to the outputs for the
operating point named xdut.xcore.xcmfb.sense in an include file, a net
that the flat extracted core calls xcmfb_sense, so the sense node had no
DC path. The include files now tie both names, and the one that does not
exist is a lone node on its switch.

22. Operating point of trimmed parts
====================================

In the first CI runs on the extracted core, one trim session of one
mismatch sample found no operating point: gmin stepping, source stepping
and ngspice's transient operating point in 100 ns steps all failed at the
well diode of an input TG. Which sample failed moved with every small
change of the deck (sample 3 at -20 C, then sample 2 at -20 C with a 1 Tohm
shunt at every node, then sample 15 at 27 C with a nodeset on the TG
wells), so neither of those stayed. The trim decks now take the transient
operating point in 10 ns steps over 10 us, which is used only where the
other methods fail. The decks of all four sessions of the 20 samples from
the last failed run, rerun that way with a 20 ns transient, all converge.

23. Figure taken for an error line
==================================

The first run of the model bench at tt stopped after its loop-gain run,
which had converged. The command benches took any output line holding
"rror" as an ngspice error, and the stb deck prints stb_cm_error_mv. The
runs of the command benches now look for ngspice's own error lines (a line
that starts with "error", "error:" anywhere, or an aborted simulation), with
a test that tells those from figure names.

24. Model bench at one corner only
==================================

The first CI run with the model bench ran it at tt alone, although the
bench is meant to fit the model at every corner. signoff runs a bench only
at the corners of the rows that read its figures, and the bench's only row
then was model_thd, which the specification holds at tt. A row of the
project's own, model_thd_corner, now holds the model's THD at every corner
to the specification's -72 dBc, so the bench runs at all four.

25. Bias legs split in LVS
==========================

The first drawn bias split every leg into two fingers of 2 um, one in each
half of the row, so that the four legs share a centroid. Each finger pair
was a self-cascode of its own, and their middle nodes were not joined, so
LVS saw two series pairs in parallel where the schematic has one (16
devices and 14 nets against 8 and 10). The two middle nodes of each leg now
meet on a Metal2 track between the rows, and LVS merges the fingers into
the schematic's 4 um devices.

26. Via pad outside the clock generator
=======================================

A phase driver's output via array of 11 columns grew a pad of 5.09 um, wider
than the array's pitch, and pushed metal outside the cell's boundary. The
drivers' outputs now use fewer columns, and the cell's width is a multiple
of 0.1 um.

27. Time step too small at the clock input
==========================================

The first run of the thd bench at ff_cold with every leaf extracted stopped
at 16.8 us with a time step too small at clk, and a run of the same deck
with the well junctions changed stopped at a falling clk edge at 1.26 us.
Where it stopped moved with every small change of the deck, and runs with
reltol 1e-4, chgtol 1e-16 or a 1 Tohm shunt at every node went through,
the last at twice the time. Magic's netlists held 79 coupling capacitors
under 10 aF, 0.3 fF together, 33 of them in the clock generator. The
merged netlists now leave out every capacitor under 10 aF, and the run
went through in 165 s.

28. Well junction model that would not converge
===============================================

The switched wells' junctions were first hung on the benches as the kit's
n-well to substrate diode ddnwpsub, with the drawn well's area and
perimeter. Its leakage diodes carry a knee current of 1 nA and a series
resistance of 500 kohm, and the thd bench at ff_cold stopped in one of
them with a time step too small. The kit's n+ diode dantenna now stands in,
sized to the zero-bias capacitance that ddnwpsub's capacitance terms give
the drawn well (106.7 fF for 619 um2 and 122 um), as the schematic did
before the sampler was drawn.

29. Static benches lost the core's netlist
==========================================

Once the stb bench took the core opened at its input gates, a copy of the
extracted core under another name, the noise bench, which shared its
include, stopped in its post script: signoff hands a deck only the cells
that it instantiates, and the core was no longer among them. The noise
bench now places the core itself, with its outputs through the reference
source of .noise, and only the stb bench takes the opened copy.

30. Extracted clock generator in the macro's transients
=======================================================

With every leaf extracted, ngspice stopped with a time step too small 5 to
8 ns after a falling clk edge: in the thd bench at tt and ff_cold, in the
startup bench at tt and in two of the 20 trim samples, one of them in its
transient operating point. The node it named moved between clk, the clock
generator's early and hold nodes and the well junction of an input TG, and
the instant moved with every change of the deck. At that instant the clock
generator's hold gate switches, and its input samplefb, driven by a
long-channel inverter, swings 0.36 V above vdd at ff_cold. abstol 1e-10
with vntol 1e-5 let the four thd runs through, a maximum step of 1 ns did
too at 9.5 minutes a run, and Gear of first order let one trim run
through, but none was tried on every failing deck. The same decks with the
clock generator's schematic in place of its extraction all ran through, so
the macro's benches take that schematic, and the extracted clock generator
stands in the open list. Its own configuration still signs off its DRC,
LVS and gaps on the extracted netlist.

31. Planted faults that built their layouts side by side
========================================================

The first CI run with every leaf drawn failed the fault
cm_integrator_swapped in its build: the kit's PCell library writes a
preprocessed copy of one of its modules under a fixed name in the temporary
folder and removes it once loaded, and the two faults that rebuild the
layouts ran at the same time, so one build found the file gone. Each GDS
build now has a temporary folder of its own.

32. Clock generator nodes beyond the rails
==========================================

The clock generator drove its own nodes up to 0.9 V above vdd and 1.2 V
below vss on every clock edge, and put up to 4.85 V across the PMOS whose
gate is samplefb (clkgen_block on the extracted clock generator, ff at
3.63 V and 85 C). Two causes lay in the delay and feedback paths. The
long-channel delay inverters (L 2 to 3.5 um, 1 um NMOS and 2.5 um PMOS) had
more gate area than their load, so a fast input edge coupled through their
own channel into an output that the weak device held only slowly. And each
delayed input drove the series PMOS at the output of a NOR gate. When the
gate's output fell, that PMOS's channel fell with it and threw samplefb,
late and holdfb below vss, which their small inverters could not hold. No
bench looked at an internal node, and the 0.36 V swing of samplefb above
vdd that was seen when the extracted cell stopped ngspice (failure 30) had
been taken for a simulator matter.

Each delay is now an RC of rppd and cap_cmim between minimum-length
inverters, and each delayed input comes from a buffer with a 4 or 6 um
NMOS. Two variants were tried on the schematic first. With the delayed
inputs moved to the PMOS at vdd, no input was kicked, but the NOR's middle
node floated 0.38 V above vdd once both PMOS were off, which put 4.00 V
across the output PMOS at ff_cold. Skewed buffers with a 6 um NMOS and a
2.5 um PMOS held the inputs as well, but their low threshold shortened the
sample-to-hold gap by 1.6 ns. The clkgen_block
bench now saves every node and the expanded netlist and holds the excursion
of every node and the voltage across every terminal pair, at the four
corners and at ff with 3.63 V and 85 C. The extracted clock generator reads
at most 0.12 V beyond a rail and 3.75 V across a device (its configuration
in the CI run of commit 554b5d5).

33. Macro transients stopped after the clock generator's repair
===============================================================

With the repaired clock generator's schematic in the macro, the function,
thd, power, trimrange and startup benches stopped at tt with a time step
too small about 6 ns after a rising clk edge, while the sampler floats in
the non-overlap gap. Each delay ends in a slow RC ramp that lets the time
step grow to 0.8 ns before the next inverter snaps. The first 0.2 V of that
edge moves about 2 fC on its few fF, below the default charge tolerance of
1e-14 C in the truncation-error test, which is the likely reason. Changing the delay stages moved
the failure to another edge of the clock, and the default solver, a larger
abstol or vntol, more Newton iterations and a 1 Tohm shunt did not help. A
maximum step of 0.5 ns, reltol 1e-4, trtol 1, backward Euler and chgtol
1e-16 or 1e-15 all let the power deck through. At chgtol 1e-15 a whole CI
run still stopped in the startup bench at ss_cold and in the cold drift run
of one trim sample, both of which take steps of up to 10 ns, and a maximum
step of 2 ns did not mend the startup run. The transient benches now run
at chgtol 1e-16, which let both through and costs about a fifth more time
than 1e-15 on the power, startup and thd decks.
