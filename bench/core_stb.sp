pirsh_core hold-phase loop gains with its own loads

* ============================================================================
* core_stb.sp   pirsh_core alone in hold, double injection
* ============================================================================

* The core sees in hold what the macro gives it: Cf from each summing node
* to its output, Cs from each summing node to the bottom plates that the
* hold switch shorts, and the SAR's 4 pF on each output. The capacitors are
* the sampler's sizes, with its switches taken as closed. The bias cell is
* not part of this configuration, so bench sinks draw its 10 uA currents.

.param vdiff=0

* supply, references and bias
Vdd     vdd    0      {vdd}
Vcm     vcm    0      {vdd/2}
Ib1     ib1    0      10u
Ib2     ib2    0      10u
Ib3     ib3    0      10u

* static hold phase
Vphi1   phi1   0      0
Vphi1b  phi1b  0      {vdd}
Vphi2   phi2   0      {vdd}
Vphi2b  phi2b  0      0

* mid-scale trim
Vt5     trim5  0      {vdd}
Vt4     trim4  0      0
Vt3     trim3  0      0
Vt2     trim2  0      0
Vt1     trim1  0      0
Vt0     trim0  0      0

* core, opened at its outputs
Xcore   vdd 0 sump sumn drvp drvn outp outn vcm ib1 ib2 ib3
+       phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0  pirsh_core

* break
Vbrp    outp   drvp   dc 0 ac 0
Vbrn    outn   drvn   dc 0 ac 0
Iinp    0      outp   dc 0 ac 0
Iinn    0      outn   dc 0 ac 0

* hold network and SAR load
XCsp    sump   bottom cap_cmim  w=25.8u  l=25.8u  m=4
XCsn    sumn   bottom cap_cmim  w=25.8u  l=25.8u  m=4
XCfp    sump   outp   cap_cmim  w=25.8u  l=25.8u  m=4
XCfn    sumn   outn   cap_cmim  w=25.8u  l=25.8u  m=4
XClp    outp   0      cap_cmim  w=51.6u  l=51.6u
XCln    outn   0      cap_cmim  w=51.6u  l=51.6u

* DC levels of the floating nodes
Rbot    bottom vcm    1G  noisy=0
Vdiff   dref   0      {vdiff}
Edcp    dcp    vcm    vol='(v(outp)-v(outn)-v(dref))/2'
Edcn    dcn    vcm    vol='(v(outn)-v(outp)+v(dref))/2'
Rdcp    sump   dcp    1G  noisy=0
Rdcn    sumn   dcn    1G  noisy=0
Rsnp    outp   xcore.xcmfb.sense  1G  noisy=0
Rsnn    outn   xcore.xcmfb.sense  1G  noisy=0

.control
set dm_vp = vbrp
set dm_vn = vbrn
set dm_ip = iinp
set dm_in = iinn
set dm_op = drvp
set dm_on = drvn
set dm_lp = outp
set dm_ln = outn
.endc
.include bench/stb_control.inc
.end
