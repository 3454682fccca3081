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
     - 2026-12-21 03:48
     - ae575d1
     - ``ff_hot_low``
     - stb
     - none
     - schematic
   * - 2
     - 2026-12-21 03:48
     - ae575d1
     - ``ff_hot_low``
     - swing
     - none
     - schematic
   * - 3
     - 2026-12-21 03:49
     - ae575d1
     - ``ff_hot_low``
     - noise
     - none
     - schematic
   * - 4
     - 2026-12-21 03:49
     - ae575d1
     - ``ff_hot_low``
     - ron
     - none
     - schematic
   * - 5
     - 2026-12-21 03:49
     - ae575d1
     - ``ff_hot_low``
     - clkgen
     - none
     - schematic
   * - 6
     - 2026-12-21 03:50
     - ae575d1
     - ``ss_cold_bcs``
     - stb
     - none
     - schematic
   * - 7
     - 2026-12-21 03:50
     - ae575d1
     - ``ss_cold_bcs``
     - swing
     - none
     - schematic
   * - 8
     - 2026-12-21 03:51
     - ae575d1
     - ``ss_cold_bcs``
     - noise
     - none
     - schematic
   * - 9
     - 2026-12-21 03:52
     - ae575d1
     - ``ss_cold_bcs``
     - ron
     - none
     - schematic
   * - 10
     - 2026-12-21 03:52
     - ae575d1
     - ``ss_cold_bcs``
     - clkgen
     - none
     - schematic
   * - 11
     - 2026-12-21 03:52
     - ae575d1
     - ``ff_cold_wcs``
     - stb
     - none
     - schematic
   * - 12
     - 2026-12-21 03:53
     - ae575d1
     - ``ff_cold_wcs``
     - swing
     - none
     - schematic
   * - 13
     - 2026-12-21 03:53
     - ae575d1
     - ``ff_cold_wcs``
     - noise
     - none
     - schematic
   * - 14
     - 2026-12-21 03:54
     - ae575d1
     - ``ff_cold_wcs``
     - ron
     - none
     - schematic
   * - 15
     - 2026-12-21 03:54
     - ae575d1
     - ``ff_cold_wcs``
     - clkgen
     - none
     - schematic
   * - 16
     - 2026-12-21 03:48
     - ae575d1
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
     - 74.22
     - deg
     - ff_hot_low
     - met
   * - 1
     - pm_cmfb
     - at least 55
     - 79.94
     - deg
     - ff_hot_low
     - met
   * - 1
     - cm_error_hold
     - at least -5, at most 5
     - 0.03247
     - mV
     - ff_hot_low
     - met
   * - 1
     - cm_loop_sign
     - at least -45, at most 45
     - -2.76
     - deg
     - ff_hot_low
     - met
   * - 1
     - dm_loop_sign
     - at least -45, at most 45
     - -2.78
     - deg
     - ff_hot_low
     - met
   * - 2
     - gain_drop_055
     - at most 3
     - 2.207
     - dB
     - ff_hot_low
     - met
   * - 2
     - gain_drop_050
     - at most 6
     - 2.849
     - dB
     - ff_hot_low
     - met
   * - 2
     - gain_mid
     - at least 80
     - 104.43
     - dB
     - ff_hot_low
     - met
   * - 3
     - noise
     - at most 150
     - 141.68
     - uV
     - ff_hot_low temp=85
     - met
   * - 3
     - noise_ota
     - at most 130
     - 119.01
     - uV
     - ff_hot_low temp=85
     - met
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
     - 2.5205
     - ns
     - ff_hot_low
     - met
   * - 5
     - gap_sample_to_hold
     - at least 3, at most 8
     - 5.9868
     - ns
     - ff_hot_low
     - met
   * - 5
     - gap_hold_to_sample
     - at least 3, at most 8
     - 5.9461
     - ns
     - ff_hot_low
     - met
   * - 5
     - hold_delay
     - at most 16
     - 9.3895
     - ns
     - ff_hot_low
     - met
   * - 5
     - hold_overlap_sar
     - at least 1.5
     - 3.2991
     - ns
     - ff_hot_low
     - met
   * - 5
     - switch_edges
     - at most 1
     - 0.36537
     - ns
     - ff_hot_low
     - met
   * - 6
     - pm_hold
     - at least 60
     - 71.72
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - pm_cmfb
     - at least 55
     - 79.97
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - cm_error_hold
     - at least -5, at most 5
     - 0.12764
     - mV
     - ss_cold_bcs
     - met
   * - 6
     - cm_loop_sign
     - at least -45, at most 45
     - -3.69
     - deg
     - ss_cold_bcs
     - met
   * - 6
     - dm_loop_sign
     - at least -45, at most 45
     - -3.2
     - deg
     - ss_cold_bcs
     - met
   * - 7
     - gain_drop_055
     - at most 3
     - 1.376
     - dB
     - ss_cold_bcs
     - met
   * - 7
     - gain_drop_050
     - at most 6
     - 1.739
     - dB
     - ss_cold_bcs
     - met
   * - 7
     - gain_mid
     - at least 80
     - 110.12
     - dB
     - ss_cold_bcs
     - met
   * - 8
     - noise
     - at most 150
     - 142.04
     - uV
     - ss_cold_bcs temp=85
     - met
   * - 8
     - noise_ota
     - at most 130
     - 119.52
     - uV
     - ss_cold_bcs temp=85
     - met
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
     - 2.4695
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - gap_sample_to_hold
     - at least 3, at most 8
     - 4.9004
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - gap_hold_to_sample
     - at least 3, at most 8
     - 4.9513
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - hold_delay
     - at most 16
     - 8.2843
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - hold_overlap_sar
     - at least 1.5
     - 2.7937
     - ns
     - ss_cold_bcs
     - met
   * - 10
     - switch_edges
     - at most 1
     - 0.40195
     - ns
     - ss_cold_bcs
     - met
   * - 11
     - pm_hold
     - at least 60
     - 75.08
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - pm_cmfb
     - at least 55
     - 81.23
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - cm_error_hold
     - at least -5, at most 5
     - 0.11217
     - mV
     - ff_cold_wcs
     - met
   * - 11
     - cm_loop_sign
     - at least -45, at most 45
     - -3.97
     - deg
     - ff_cold_wcs
     - met
   * - 11
     - dm_loop_sign
     - at least -45, at most 45
     - -3.89
     - deg
     - ff_cold_wcs
     - met
   * - 12
     - gain_drop_055
     - at most 3
     - 2.064
     - dB
     - ff_cold_wcs
     - met
   * - 12
     - gain_drop_050
     - at most 6
     - 2.48
     - dB
     - ff_cold_wcs
     - met
   * - 12
     - gain_mid
     - at least 80
     - 110.82
     - dB
     - ff_cold_wcs
     - met
   * - 13
     - noise
     - at most 150
     - 127.04
     - uV
     - ff_cold_wcs temp=85
     - met
   * - 13
     - noise_ota
     - at most 130
     - 106.6
     - uV
     - ff_cold_wcs temp=85
     - met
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
     - 2.9915
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - gap_sample_to_hold
     - at least 3, at most 8
     - 3.56
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - gap_hold_to_sample
     - at least 3, at most 8
     - 3.4923
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - hold_delay
     - at most 16
     - 7.2305
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - hold_overlap_sar
     - at least 1.5
     - 2.0735
     - ns
     - ff_cold_wcs
     - met
   * - 15
     - switch_edges
     - at most 1
     - 0.26949
     - ns
     - ff_cold_wcs
     - met
   * - 16
     - thd
     - at most -72
     - -85.26
     - dBc
     - ss_cold vcm_shift=0.01
     - met
   * - 16
     - thd_typical
     - at most -80
     - -85.26
     - dBc
     - ss_cold vcm_shift=0.01
     - met (stretch)
   * - 16
     - cm_error_thd
     - at most 5
     - 0.924
     - mV
     - ss_cold vcm_shift=0.01
     - met
   * - 16
     - vcm_shift
     - at least 8, at most 12
     - 10.18
     - mV
     - ss_cold vcm_shift=0.01
     - met

4. Misses
=========

Every binding and project row was met at every crossing.
