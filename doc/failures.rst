=======================
pirsh design failures
=======================

Each failure met while the first circuit was brought up at the typical
corner is listed with its cause and its fix. All were found in schematic
simulations with ``signoff sim``.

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
