* ============================================================================
* core_open.inc   static hold phase around the core
* ============================================================================

* The including deck places the core, Xcore, with its outputs on drvp and
* drvn and a series source Vbrp and Vbrn from each to outp and outn, which
* the CMFB's sense inputs and everything else the core drives hang on:
* core_break.inc, or the stb bench's core opened at its input gates.
* Summing and sense nodes have no DC path in hold. The transient benches
* show them at vcm and at the output CM, so 1 Gohm resistors set them
* there, and make no noise. The summing nodes follow only the differential
* output, offset by the parameter vdiff, which sets the held differential
* output level.

.param vdiff=0

* supply, references and bias
Vdd     vdd    0      {vdd}
Vcmsrc  vcmsrc 0      {vdd/2}
Rcm     vcmsrc vcm    1k
Iref    vdd    ibias  10u
Rref    vdd    ibias  10meg
Cref    vdd    ibias  1p
Xbias   vdd 0 ibias ib1 ib2 ib3  pirsh_bias

* static hold phase
Vphi1   phi1   0      0
Vphi1b  phi1b  0      {vdd}
Vphi1e  phi1e  0      0
Vphi1eb phi1eb 0      {vdd}
Vphi2   phi2   0      {vdd}
Vphi2b  phi2b  0      0

* mid-scale trim through 1 kohm
Vhi     hi     0      {vdd}
Rt5     hi     trim5  1k
Rt4     0      trim4  1k
Rt3     0      trim3  1k
Rt2     0      trim2  1k
Rt1     0      trim1  1k
Rt0     0      trim0  1k

* inputs at vcm through 100 ohm
Rinp    vcm    inp    100
Rinn    vcm    inn    100

* sampler in hold, SAR load
Xsamp   vdd 0 inp inn vcm sump sumn outp outn phi1 phi1b phi1e phi1eb phi2 phi2b  pirsh_sampler
XClp    outp   0      cap_cmim  w=51.6u  l=51.6u
XCln    outn   0      cap_cmim  w=51.6u  l=51.6u

* DC levels of the floating nodes
Vdiff   dref   0      {vdiff}
Edcp    dcp    vcm    vol='(v(outp)-v(outn)-v(dref))/2'
Edcn    dcn    vcm    vol='(v(outn)-v(outp)+v(dref))/2'
Rdcp    sump   dcp    1G  noisy=0
Rdcn    sumn   dcn    1G  noisy=0
* The sense node is xcmfb.sense in the schematic core and xcmfb_sense in
* the extracted one; the name that does not exist is a lone node.
Rsnp    outp   xcore.xcmfb.sense  1G  noisy=0
Rsnn    outn   xcore.xcmfb.sense  1G  noisy=0
Rsnpx   outp   xcore.xcmfb_sense  1G  noisy=0
Rsnnx   outn   xcore.xcmfb_sense  1G  noisy=0

