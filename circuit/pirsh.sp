* ============================================================================
* pirsh.sp   sample-and-hold SAR driver, top level
* ============================================================================

.subckt pirsh vdd vss inp inn outp outn vcm ibias clk
+ trim5 trim4 trim3 trim2 trim1 trim0

Xclk    vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b  pirsh_clkgen
Xbias   vdd vss ibias ib1 ib2 ib3  pirsh_bias
Xsamp   vdd vss inp inn vcm sump sumn outp outn
+       phi1 phi1b phi1e phi1eb phi2 phi2b  pirsh_sampler
Xcore   vdd vss sump sumn outp outn outp outn vcm ib1 ib2 ib3
+       phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0  pirsh_core

.ends pirsh
