=======================
pirsh corner crossings
=======================

This document is written by ``make crossings`` from the run folders under
build/crossings. It is regenerated with the circuit, never edited by hand.

1. Crossings
============

The corners of the locked limits pair slow process with low supply and
wcs passives, and fast process with high supply and bcs passives. The
crossings below take the other pairings that the specified ranges allow.
They are not in the locked limits, so they are added to a scratch copy of
the configuration for these runs only. hbt follows the process corner
(wcs for ss, bcs for ff), and no HBT is used in the macro.

The crossing corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 14 18 12 12 12

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - res
     - cap
     - hbt
   * - ``ff_hot_low``
     - ff
     - 2.97
     - 85
     - bcs
     - bcs
     - bcs
   * - ``ss_cold_bcs``
     - ss
     - 2.97
     - -20
     - bcs
     - bcs
     - wcs
   * - ``ff_cold_wcs``
     - ff
     - 3.63
     - -20
     - wcs
     - wcs
     - bcs

Each leaf block's shortest benches are run at every crossing, as listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - Block
     - Benches
     - Note
   * - pirsh_core
     - stb, swing, noise
     - The three static benches of the core take seconds each, so all are run rather than one.
   * - pirsh_sampler
     - ron
     - Input TG on-resistance over the swing.
   * - pirsh_clkgen
     - clkgen
     - Phase timing into the sampler's switches.
   * - pirsh_bias
     - none
     - No bench of its own. It biases the core in every core bench.

One more run takes the THD bench at ss_cold with vcm 10 mV above vdd/2,
which leaves the upper output swing the least headroom that the vcm
tolerance allows. Its row vcm_shift is the average of vcm at the pin,
read from the run's own record, so it shows that the source moved vcm.
It is less than the source's 10 mV by the drop of the macro's vcm
current across the 1 kohm source impedance.

2. Runs
=======

Every figure below comes from one of these runs of ``signoff sim``.

.. list-table::
   :header-rows: 1
   :widths: 6 18 16 16 10 18 16

   * - Run
     - Date (UTC)
     - Commit
     - Corner
     - Bench
     - Settings
     - Netlist
   * - 1
     - 2026-12-20 23:09
     - 1c2261e
     - ``ff_hot_low``
     - stb
     - none
     - schematic
   * - 2
     - 2026-12-20 23:10
     - 1c2261e
     - ``ff_hot_low``
     - swing
     - none
     - schematic
   * - 3
     - 2026-12-20 23:10
     - 1c2261e
     - ``ff_hot_low``
     - noise
     - none
     - schematic
   * - 4
     - 2026-12-20 23:10
     - 1c2261e
     - ``ff_hot_low``
     - ron
     - none
     - schematic
   * - 5
     - 2026-12-20 23:10
     - 1c2261e
     - ``ff_hot_low``
     - clkgen
     - none
     - schematic
   * - 6
     - 2026-12-20 23:10
     - 1c2261e
     - ``ss_cold_bcs``
     - stb
     - none
     - schematic
   * - 7
     - 2026-12-20 23:11
     - 1c2261e
     - ``ss_cold_bcs``
     - swing
     - none
     - schematic
   * - 8
     - 2026-12-20 23:11
     - 1c2261e
     - ``ss_cold_bcs``
     - noise
     - none
     - schematic
   * - 9
     - 2026-12-20 23:11
     - 1c2261e
     - ``ss_cold_bcs``
     - ron
     - none
     - schematic
   * - 10
     - 2026-12-20 23:11
     - 1c2261e
     - ``ss_cold_bcs``
     - clkgen
     - none
     - schematic
   * - 11
     - 2026-12-20 23:12
     - 1c2261e
     - ``ff_cold_wcs``
     - stb
     - none
     - schematic
   * - 12
     - 2026-12-20 23:12
     - 1c2261e
     - ``ff_cold_wcs``
     - swing
     - none
     - schematic
   * - 13
     - 2026-12-20 23:13
     - 1c2261e
     - ``ff_cold_wcs``
     - noise
     - none
     - schematic
   * - 14
     - 2026-12-20 23:13
     - 1c2261e
     - ``ff_cold_wcs``
     - ron
     - none
     - schematic
   * - 15
     - 2026-12-20 23:13
     - 1c2261e
     - ``ff_cold_wcs``
     - clkgen
     - none
     - schematic
   * - 16
     - 2026-12-20 23:09
     - 1c2261e
     - ``ss_cold``
     - thd
     - vcm_shift=0.01
     - schematic

3. Results
==========

Each row is judged by signoff against its limit, except vcm_shift,
which is judged here. A row that sets a condition of its own keeps it at
every crossing (the noise row runs at 85 C), and the Where column shows it.
A figure that could not be measured is a failure.

.. list-table::
   :header-rows: 1
   :widths: 5 18 16 10 6 25 20

   * - Run
     - Row
     - Limit
     - Figure
     - Unit
     - Where
     - Result
   * - 1
     - pm_hold
     - at least 60
     - 84.09
     - deg
     - ff_hot_low
     - met
   * - 1
     - pm_cmfb
     - at least 55
     - 67.38
     - deg
     - ff_hot_low
     - met
   * - 1
     - cm_loop_sign
     - at least -45, at most 45
     - -0.74
     - deg
     - ff_hot_low
     - met
   * - 1
     - dm_loop_sign
     - at least -45, at most 45
     - -13.77
     - deg
     - ff_hot_low
     - met
   * - 2
     - gain_drop_055
     - at most 3
     - 1.8901
     - dB
     - ff_hot_low
     - met
   * - 2
     - gain_drop_050
     - at most 6
     - 2.432
     - dB
     - ff_hot_low
     - met
   * - 2
     - gain_mid
     - at least 80
     - 92.275
     - dB
     - ff_hot_low
     - met
   * - 3
     - noise
     - at most 150
     - 219.6
     - uV
     - ff_hot_low temp=85
     - missed
   * - 4
     - ron_flatness
     - at most 8
     - 5.1054
     - ohm
     - ff_hot_low
     - met
   * - 5
     - early_lead
     - at least 2, at most 4
     - 2.5341
     - ns
     - ff_hot_low
     - met
   * - 5
     - gap_sample_to_hold
     - at least 3, at most 8
     - 5.9673
     - ns
     - ff_hot_low
     - met
   * - 5
     - gap_hold_to_sample
     - at least 3, at most 8
     - 5.9359
     - ns
     - ff_hot_low
     - met
   * - 5
     - hold_delay
     - at most 16
     - 9.3559
     - ns
     - ff_hot_low
     - met
   * - 5
     - hold_overlap_sar
     - at least 1.5
     - 3.3016
     - ns
     - ff_hot_low
     - met
   * - 5
     - switch_edges
     - at most 1
     - 0.30414
     - ns
     - ff_hot_low
     - met
   * - 6
     - pm_hold
     - at least 60
     - 84.96
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - pm_cmfb
     - at least 55
     - 68.63
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - cm_loop_sign
     - at least -45, at most 45
     - -0.92
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - dm_loop_sign
     - at least -45, at most 45
     - -14.05
     - deg
     - ss_cold_bcs
     - met
   * - 7
     - gain_drop_055
     - at most 3
     - 1.2204
     - dB
     - ss_cold_bcs
     - met
   * - 7
     - gain_drop_050
     - at most 6
     - 1.5299
     - dB
     - ss_cold_bcs
     - met
   * - 7
     - gain_mid
     - at least 80
     - 95.991
     - dB
     - ss_cold_bcs
     - met
   * - 8
     - noise
     - at most 150
     - 227.51
     - uV
     - ss_cold_bcs temp=85
     - missed
   * - 9
     - ron_flatness
     - at most 8
     - 3.2043
     - ohm
     - ss_cold_bcs
     - met
   * - 10
     - early_lead
     - at least 2, at most 4
     - 2.4859
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - gap_sample_to_hold
     - at least 3, at most 8
     - 4.8835
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - gap_hold_to_sample
     - at least 3, at most 8
     - 4.9383
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - hold_delay
     - at most 16
     - 8.2557
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - hold_overlap_sar
     - at least 1.5
     - 2.7962
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - switch_edges
     - at most 1
     - 0.3386
     - ns
     - ss_cold_bcs
     - met
   * - 11
     - pm_hold
     - at least 60
     - 86.87
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - pm_cmfb
     - at least 55
     - 70.98
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - cm_loop_sign
     - at least -45, at most 45
     - -1.12
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - dm_loop_sign
     - at least -45, at most 45
     - -16.18
     - deg
     - ff_cold_wcs
     - met
   * - 12
     - gain_drop_055
     - at most 3
     - 1.8666
     - dB
     - ff_cold_wcs
     - met
   * - 12
     - gain_drop_050
     - at most 6
     - 2.2264
     - dB
     - ff_cold_wcs
     - met
   * - 12
     - gain_mid
     - at least 80
     - 96.772
     - dB
     - ff_cold_wcs
     - met
   * - 13
     - noise
     - at most 150
     - 200.28
     - uV
     - ff_cold_wcs temp=85
     - missed
   * - 14
     - ron_flatness
     - at most 8
     - 1.4359
     - ohm
     - ff_cold_wcs
     - met
   * - 15
     - early_lead
     - at least 2, at most 4
     - 3.0033
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - gap_sample_to_hold
     - at least 3, at most 8
     - 3.5535
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - gap_hold_to_sample
     - at least 3, at most 8
     - 3.4915
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - hold_delay
     - at most 16
     - 7.2159
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - hold_overlap_sar
     - at least 1.5
     - 2.0753
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - switch_edges
     - at most 1
     - 0.23156
     - ns
     - ff_cold_wcs
     - met
   * - 16
     - thd
     - at most -72
     - -86.13
     - dBc
     - ss_cold vcm_shift=0.01
     - met
   * - 16
     - thd_typical
     - at most -80
     - -86.13
     - dBc
     - ss_cold vcm_shift=0.01
     - met (stretch)
   * - 16
     - cm_error_thd
     - at most 5
     - 2.621
     - mV
     - ss_cold vcm_shift=0.01
     - met
   * - 16
     - vcm_shift
     - at least 8, at most 12
     - 9.4363
     - mV
     - ss_cold vcm_shift=0.01
     - met

4. Misses
=========

The rows below were missed or could not be measured.

.. list-table::
   :header-rows: 1
   :widths: 5 16 18 12 16 33

   * - Run
     - Corner
     - Row
     - Figure
     - Limit
     - Note
   * - 3
     - ``ff_hot_low``
     - noise
     - 219.6 uV
     - at most 150
     - missed
   * - 8
     - ``ss_cold_bcs``
     - noise
     - 227.51 uV
     - at most 150
     - missed
   * - 13
     - ``ff_cold_wcs``
     - noise
     - 200.28 uV
     - at most 150
     - missed
