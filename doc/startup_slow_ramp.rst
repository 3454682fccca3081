========================================
pirsh start-up from a slow supply ramp
========================================

1. Slow ramp at tt
==================

The supply rises from zero to 3.3 V in 100 us at tt and 27 C, with vcm, the
clock and the trim pins (code 32) following it through their source
resistance and ibias present from the start. The held level and the supply
current are read at the last clock edge of the record, 10 us after the ramp
passes 90 %. It was made by make startup-slow at commit 205c15f on
2026-12-21. The table below lists its figures, all from the schematics.

============================================================================  ==========  ====
Figure                                                                             Value  Unit
============================================================================  ==========  ====
time from 90 % of the ramp until the held output CM stays within 5 mV of vcm       0.000  us
held output CM error at the end of the record                                      0.272  mV
held differential output, input rising with the supply to +900 mV                897.471  mV
held output error against the input where it was sampled                           0.279  mV
supply current over the last clock period                                        761.500  uA
============================================================================  ==========  ====
