=============================
pirsh design review findings
=============================

1. Review
=========

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. The table below lists each fault they could show
with a concrete case, how the plan was changed, and the test or run that now
covers it. A second reading of the plan against the specification added
finding 13, and the first simulations of the whole macro added findings 14
and 15. A review of the first circuit added findings 16 to 20, and a
reviewer who had no part in the redesign of the OTA and CMFB, and had only
the specification, the plan and the changed netlists, added findings 21
and 22. A review of the drawn core added findings 23 to 25, and a review of
the plan for the drawn macro and the two-input mode added findings 26 to 30.
No limit of the specification was eased by any fix.

2. Findings
===========

The findings are listed with their severity, the fix and the covering run.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A rise of the output CM raised the sensed level, raised the sink
       current and, through the inverting class-AB stage, pushed the outputs
       further up. The outputs latched to a rail within 0.2 us.
     - serious
     - The sense node drives a CM error amplifier whose diode-loaded output
       falls as the output CM rises, which gives the loop its one inversion.
     - Row cm_loop_sign (stb low-frequency phase), row pm_cmfb, bench startup.
   * - 2
     - With Cr a quarter of Ccm the CM converged by 0.8 a period, so the CM
       needed 11 to 12 us from power-up and the records began with 0.2 to
       0.5 V of CM error.
     - serious
     - Cr = Ccm. Every transient bench has a lead-in and prints the CM
       error at its first measured sample. The lead-in was 8 periods and is
       4 since the CM loop got its integrator, whose state the benches'
       operating point already sets.
     - Rows cm_error_function, cm_error_thd, cm_error_settle,
       cm_error_trimrange, cm_error_power, cm_error_trim and startup.
   * - 3
     - A passive SC CMFB passed the DAC's CM current to the output one to
       one, a 14 to 23 mV CM shift.
     - serious
     - The CM error amplifier divides the error. The DAC's total current is
       constant with code, and the folding sinks copy a cascoded replica of
       identical fingers.
     - Bench startup at codes 0, 32 and 63 prints the settled CM of each.
   * - 4
     - A 50 ohm input TG is not flat at ss_cold and 2.97 V, where Ron at
       mid-rail is 1.65 to 2.5 times Ron at the ends, for HD3 of -75 to
       -78 dBc.
     - serious
     - The TG is specified in ohms, with Ron varying by 8 ohm or less from
       0.59 to 2.39 V at ss_cold. The clock drivers take the larger gates.
     - Row ron_flatness (bench ron at ss_cold), row thd.
   * - 5
     - The output had 35 mV of headroom beyond the 0.55 V region at 2.97 V,
       and the pins allowed vcm 30 mV off vdd/2.
     - serious
     - vcm within 10 mV of vdd/2, CM error within 5 mV, and the OTA keeps
       its gain within 6 dB at 0.50 V from the rails.
     - Rows gain_drop_055 and gain_drop_050 (bench swing). The thd run at
       ss_cold with vcm 10 mV high, outside CI by make crossings, in
       doc/crossings.rst.
   * - 6
     - With a fixed unit current, gm1 rises 15 to 21 % at ff_cold, so the
       trim reach fell below 15 mV.
     - serious
     - 0.7 mV step at tt, 21.7 mV over 31 steps, unit current tracking gm1.
     - Rows trim_reach_up and trim_reach_down, bench trimrange at every
       corner.
   * - 7
     - CI needed about 400 CPU-minutes, mostly for a trim search of ten
       transients a sample.
     - serious
     - The trim reads every bit weight in one transient and confirms in a
       second. No single run may exceed 15 minutes.
     - The timed CI run, with the cost of each bench in the README.
   * - 8
     - Each side slews at I_tail/(2 Cc), 16.7 V/us, so 0.9 V took 54 to
       71 ns.
     - minor
     - Tail current of 150 uA.
     - Row settle at ss_hot.
   * - 9
     - The path from clk falling to phi2 rising takes about 16 ns, and the
       origin of the settling time had two readings.
     - minor
     - Clock path budgeted at 16 ns, settling timed from phi2 crossing half
       of vdd.
     - Row hold_delay (bench clkgen), row settle.
   * - 10
     - A gain 6 dB down at 0.55 V from the rails gives HD3 of -83 to
       -85 dBc.
     - minor
     - Gain within 3 dB of mid-rail at 0.55 V from the rails.
     - Row gain_drop_055, row thd at the slow corners.
   * - 11
     - The drift stretch row came to about 2.1 mV from the DAC alone with a
       fixed unit current.
     - minor
     - Unit current tracking gm1.
     - Row drift of the trim bench.
   * - 12
     - trim_reach_up spans 31 steps, not 32.
     - minor
     - The step is sized for 31 steps.
     - Bench trimrange.
   * - 13
     - A PMOS well of the input TG tied to the input forward-biases its
       drain junction in hold. At 2.97 V and a -1.8 V sample, inp is
       0.585 V while the bottom plate goes to 1.485 V, so the junction
       conducts, moves the OTA input CM and injects into the substrate.
     - serious
     - The input TG's PMOS well follows the input only while phi1 samples,
       when its junctions sit at the input level, and is held at vdd from
       the fall of phi1, before phi2 moves the bottom plate. Every other
       PMOS well of the sampler is at vdd.
     - Schematic of pirsh_sampler. A four-terminal model cannot show the
       parasitic PNP, so no simulation covers it.
   * - 14
     - The 100 ohm source resistance carries the current of the input TG's
       channel charge. With the PMOS well at vdd, the PMOS turned on only
       above about 1.3 V, so the input capacitance stepped by 1.5 pF inside
       the swing. The even part of that step gave HD3 of -73 dBc at tt and
       a THD of -71.3 dBc at ss_hot, against the -72 dBc limit.
     - serious
     - The PMOS well follows the input during phi1 (finding 13), which
       removes the body effect, and the TG shrinks to 100 um NMOS and
       400 um PMOS. The even part of the input capacitance falls from 1.6 to
       0.5 pF at ss_cold, and Ron varies by 3.2 ohm there.
     - Row thd at every corner, row ron_flatness.
   * - 15
     - The CM budget of 5 mV holds without mismatch (0.6 to 2.9 mV), but
       under mismatch the CM current error of the sink replica, the CM
       amplifier's diodes and the controlled sinks is divided only by the
       amplifier's transconductance of about 370 uS. Over 20 samples the
       held CM was up to 14.9 mV from vcm.
     - serious
     - Fixed with finding 17. A slow integrating CM path gives the loop its
       DC gain.
     - Row cm_error_trim, 20 mismatch samples at tt.

3. Review of the first circuit
=============================

The first circuit was read with the specification and the plan, and its
benches were run with per-device noise, operating points at the four
corners and short transients. The redesigned OTA and CMFB were then read by
a reviewer who had no part in the change, who ran operating points, both
loop gains, gain against output level, .noise, trim reach, settling and
power-up transients on decks of its own, with ideal switches in place of
the sampler and clock generator. Each case is listed below with its fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - Noise 210 to 218 uV at 85 C against 150 uV, with 197 uV from the OTA
       at ss_hot. The sinks and loads together had 2.3 times gm1, and a
       shelf of cascode noise above 50 MHz held 47 % of the power.
     - serious
     - Sinks and loads with 4 um channels, whose drain noise is 2.3 times
       lower than at 1 um for the same headroom. Input pair of 480 um near
       weak inversion with Cc of 6.5 pF a side. Cascodes of 240 and 480 um
       on 130 uA branches, and 0.5 pF at each class-AB gate, which lower
       and shorten the shelf. Output devices at 0.5 um and 75 to 90 uA.
       The macro takes 2.81 mW at tt.
     - Rows noise and noise_ota at every corner, with the noise bench's
       breakdown by device group. Bench noise at the crossings.
   * - 17
     - CM error 0.6 to 14.9 mV over 20 mismatch samples, because a
       mismatch current at the folding nodes passed to the output through
       the 325 to 431 uS of a diode-loaded CM amplifier.
     - serious
     - Two CM paths into the OTA tail. A fast diode-loaded pair sets the
       loop bandwidth, and a slow integrator sets the fast pair's tail
       current, which gives the loop its DC gain. The integrator's zero
       sits near 0.5 MHz, and the CM margin is 78 deg or more. A shorted
       switch on the sense node takes back the charge of the sharing
       switches.
     - Rows cm_error_trim, cm_error_hold, pm_cmfb and cm_loop_sign, and the
       planted fault cm_integrator_swapped.
   * - 18
     - At ss_hot with a full-scale input, the input switch's charge drove
       the floating bottom plate 95 mV above vdd, and the hold began 0.63 V
       the wrong way.
     - minor
     - Half-size dummy switches on the plate side, the PMOS well back at
       vdd as phi1e opens, and phi1b aligned with the fall of phi1.
     - Row plate_margin (bench plates) at every corner.
   * - 19
     - The start-up bench held vcm, clk and the trim pins at full level while
       vdd ramped, and read only the output CM.
     - minor
     - The references ramp with vdd through their source impedances, and
       the bench reads a held differential level and the supply current.
     - Rows startup, startup_level and startup_supply at every corner, and
       one 100 us ramp outside CI in doc/startup_slow_ramp.rst.
   * - 20
     - The trim unit current was a fixed mirror, so the step grew 21 % from
       -20 to 85 C and the drift stretch row stood at 1.89 of 2 mV.
     - minor
     - The unit current is the difference current of a replica pair of
       input fingers, times a fixed offset from ib3 in rppd.
     - Rows trim_reach_up and trim_reach_down at every corner, and the
       drift stretch row.
   * - 21
     - With the integrator's capacitor at 0 V after a supply ramp, the fast
       path had no tail current, the output CM ran to vdd, the summing
       nodes followed it through Cf in each hold and cut off the input
       pair, and the CM came within 5 mV only after 8 to 10.5 us.
     - serious
     - A third of the integrator's capacitance goes to vdd, so that its
       output rises with the supply to near its working level. Start-up
       now takes 3.6 to 5.6 us.
     - Row startup at every corner, and the slow ramp outside CI.
   * - 22
     - A static hold-phase bench whose summing and sense nodes are tied by
       1 Gohm alone settles at ss_cold in the latched state of finding 21,
       and its loop gain reads -220 dB.
     - minor
     - The static benches hold the summing-node CM at vcm and tie only
       the differential level through the outputs, and a latched
       operating point fails a row of its own.
     - Row cm_error_hold (bench stb), which reads the static CM error.

4. Review of the drawn core
===========================

One reviewer read the netlists, the layout script, the extraction merge,
the model header and the run folders of a clean-clone CI run of the drawn
core, and ran three short decks: stb at tt on the extracted core from
0.1 Hz, the same with two extracted capacitors removed, and plates at
ss_cold with the TG wells saved. No serious fault was found.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 23
     - The differential loop's low-frequency phase read -25 deg on the
       extracted core. The stb bench broke the loop at the core's output
       ports, and inside the extracted core outp couples to sump (0.78 fF)
       and sumn (0.39 fF) ahead of the break, a path that outweighs Cf at
       10 Hz. The phase margin was not affected.
     - minor
     - The stb bench opens the differential loop at the input pair's gates,
       on a copy of the extracted core whose input devices alone take their
       gates from new ports, so every wire stays ahead of the break. The CM
       loop is still opened at the outputs.
     - Row dm_loop_sign on the extracted core, -2.4 deg at tt against
       -21.0 deg before (stb at tt, signoff sim), and -2.65 deg at its worst
       corner in the CI run of commit bbf4a8d.
   * - 24
     - At ff_cold the THD record had bins that hold no harmonic at -100 and
       -102 dBc, within 2 dB of HD2, HD3 and HD5, so -92.7 dBc there was
       mostly numerical.
     - minor
     - The thd bench prints the record's floor, its largest bin that holds
       no harmonic of orders 2 to 9, at every corner. A THD is quoted as
       the circuit's only where it lies 6 dB or more above that floor.
     - Row thd_floor at -95 dBc or below at every corner.
   * - 25
     - The noise estimate began at 1 kHz, but the OTA is not auto-zeroed,
       so its flicker noise reaches every held sample in the ECG band,
       about 13 uV more in power sum at ff_cold and 85 C.
     - minor
     - The noise bench adds a second .noise from 0.05 Hz to 1 kHz and keeps
       only the devices of the core and the bias from it. The summing-node
       leakage of the static bench is left out of that band, because the
       reset of every period removes it in operation.
     - Rows noise and noise_low_band at every corner.

5. Review of the plan for the drawn macro and the two-input mode
================================================================

One reviewer read the plan's sections on the layout of every leaf, the
macro's assembly and the two-input mode with the specification, the
sampler, clock, bias and top-level netlists and the sign-off tool's notes,
and computed each case by hand. Nothing was simulated. Findings 26 to 29
belong to the two-input mode and finding 30 to the macro's assembly. None of
them is built yet, and each stands in the open list until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - sel captured at the fall of clk changes the channel gating while the
       old channel still samples, because phi1e falls 0.7 to 1.1 ns and
       phi1 2.9 to 4.7 ns after clk. The new TG opens onto the plates for
       the rest of phi1.
     - serious
     - A master latch captures sel at the fall of clk, and a slave latch
       transparent only while phi2 is high drives the gating.
     - Select-timing row with sel changing 5 ns before and after the fall
       of clk, at every corner. Not built.
   * - 27
     - The unselected TG's plate dummies, driven from the shared phases, are
       on for the whole period, and the PMOS dummy's channel (about 0.4 pF)
       hangs on the shared bottom plate above about 1.3 V, for -73 to
       -83 dBc on channel 0.
     - serious
     - Each channel has its own gated phases for its dummies, which the
       unselected channel holds off.
     - thd of channel 0 with the second TG in place, ron at ss_cold, THD of
       channel 1. Not built.
   * - 28
     - Channel 1's THD at every corner in CI would add four of the longest
       runs to a budget that the drawn macro already fills.
     - serious
     - Channel 1's THD runs at ss_cold in CI and at the other corners as a
       recorded make target, its offset is read in the trim bench's
       confirming transient, the mode's cases share one deck, and the
       budget is 30 minutes with the macro drawn and 40 with the mode.
     - Timed CI run with the cost of each bench in the README. Not built.
   * - 29
     - Coupling through the off TG is a transient of the sample phase, so a
       crosstalk row that steps every period passes or fails on the timing
       of the step. A 1 ns full-scale edge ending within 3 to 4 ns of the
       fall of phi1e moves the sample by 2 to 3 mV.
     - serious
     - The row places the edge at its worst instant outside a quiet window
       of at most 10 ns before the fall of phi1e, which the datasheet
       states, with a sweep of the edge outside CI.
     - Crosstalk row at every corner and the recorded sweep. Not built.
   * - 30
     - The macro's row was the settling, which its wiring barely moves. What
       the assembly threatens is the phi1 to phi1b crossing at the TGs: a
       200 um line of about 20 ohm into 1.9 pF skews an edge by about
       40 ps, and no row measured the crossing.
     - serious
     - The macro's row is the skew between phi1 falling and phi1b rising at
       the input TG gates on the whole extracted macro, 0.08 ns or less at
       every corner, and each phase line is sized to its load.
     - That row in the macro's configuration. Not built.
   * - 31
     - Long-channel delay stages and weakly held NOR inputs threw clock
       generator nodes 1.2 V beyond a rail and 4.85 V across a device.
     - serious
     - RC delays between minimum-length inverters, and 4 or 6 um NMOS
       buffers.
     - clkgen_rail_excursion and clkgen_device_voltage.

6. Found sound
==============

The reviewers found these sound: the sign and gain of the charge transfer,
the OTA input CM held at vcm whatever the input CM, the bottom-plate
sequence, a feedback factor near 0.47, the tail and input-pair headroom at
ss_cold, the hold-loop phase margin estimate, the sampled-noise estimate,
charge injection made signal-independent, recovery from an overrange input,
the separation of the harmonics of bin 31 in a 64-point record, and the hand
over to the SAR at the rising edge of clk.

The review of the first circuit found sound the switched PMOS well, the
clock phases, the class-AB quiescent current, a bias with no zero-current
state, and benches that feed every pin through the plan's source impedance.
The reviewer of the redesign found sound the headroom of every device of
the folded cascode and the CMFB at the four corners and the crossings, the
gain within 2.2 dB of mid-rail at 0.55 V from either rail, the sign of both
CM paths, the CM control range against mismatch, phase margins of 74.9 to
76.7 deg (hold) and 80 to 82 deg (CM), both cascodes on through a full
slew, the OTA noise below its 130 uV share, the trim reach, and a bias with
no zero-current state.

The review of the drawn core found sound the THD sampling instant, the
settling measurement, the power average over whole periods, the sampled
noise term, the extraction merge, the input quad, the common-centroid
cascode rows, the trim unit plan, the TG well switching and the plate
margins. It did not read the CMFB and bias layout code, the trim procedure
and its decks, the start-up, clock and Ron results, the model beyond its
header, or the tests. The review of the plan for the drawn macro found
sound channel 0's input node with the second TG in place, beta and the
noise with the second channel, the state of a newly selected TG's well,
separate gated drivers for the 1 ns edges, the power margin of the gating,
and a floating unselected input.
