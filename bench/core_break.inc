* ============================================================================
* core_break.inc   core in hold, its outputs through series sources
* ============================================================================

* Vbrp and Vbrn open the loop at the core's outputs for an AC injection, and
* are the reference source of .noise.
Xcore   vdd 0 sump sumn drvp drvn outp outn vcm ib1 ib2 ib3
+       phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0  pirsh_core
Vbrp    outp   drvp   dc 0 ac 0
Vbrn    outn   drvn   dc 0 ac 0
