* ============================================================================
* pirsh_core.sp   OTA, CMFB, trim DAC and local bias
* ============================================================================

.include pirsh_ota.sp
.include pirsh_cmfb.sp
.include pirsh_trim.sp
.include pirsh_corebias.sp

.subckt pirsh_core vdd vss sump sumn outp outn senp senn vcm ib1 ib2 ib3
+ phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0

* The summing node sump is the inverting input for outp. Branch currents
* land on diodes, so ib1 is the PMOS master gate and ib2 the class-AB gate.
* The CMFB senses senp and senn, which the level above ties to the outputs,
* so that the CM loop can be opened outside the core.
Xota    vdd vss sumn sump outp outn foldp foldn tail phi1 phi1b
+       ib1 vbl vbpc vbnc vbn ib2 vabn  pirsh_ota
Xcmfb   vdd vss senp senn vcm tail ib1 vbn phi1 phi1b phi2 phi2b  pirsh_cmfb
Xtrim   vdd vss foldp foldn ib1 ib3 trim5 trim4 trim3 trim2 trim1 trim0  pirsh_trim

Xbias   vdd vss ib1 ib2 vbl vbpc vbnc vbn vabn  pirsh_corebias

.ends pirsh_core
