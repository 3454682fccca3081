* ============================================================================
* pirsh_core.sp   OTA, CMFB, trim DAC and local bias
* ============================================================================

.include pirsh_ota.sp
.include pirsh_cmfb.sp
.include pirsh_trim.sp
.include pirsh_corebias.sp

.subckt pirsh_core vdd vss sump sumn outp outn vcm ib1 ib2 ib3
+ phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0

* The summing node sump is the inverting input for outp. Branch currents
* land on diodes, so ib1 is the PMOS master gate and ib2 the class-AB gate.
Xota    vdd vss sumn sump outp outn foldp foldn cmctl phi1 phi1b
+       ib1 vbpc vbnc vbn ib2 vabn  pirsh_ota
Xcmfb   vdd vss outp outn vcm cmctl ib1 vbnc phi1 phi1b phi2 phi2b  pirsh_cmfb
Xtrim   vdd vss foldp foldn ib1 ib3 trim5 trim4 trim3 trim2 trim1 trim0  pirsh_trim

Xbias   vdd vss ib1 ib2 vbpc vbnc vbn vabn  pirsh_corebias

.ends pirsh_core
