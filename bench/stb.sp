pirsh hold-phase loop gains, differential and common mode

* ============================================================================
* stb.sp   hold-phase stability by double injection
* ============================================================================

.include bench/core_open.inc
.include build/merged/pirsh_core_opened.spice

* The differential loop is opened at the gates of the input pair. The
* extracted core couples its output wiring to the summing nodes inside the
* cell (about 1 fF), which a break at the output ports would leave closed
* round the break, and at low frequency that path outweighs Cf. The opened
* core is the extracted core with only the input devices' gates moved to
* the ports gatep and gaten (make extracted), so every wire stays on the
* summing node ahead of the break. The CM loop does not pass the input
* gates, so it is opened at the core's outputs.
* core, opened at its input gates and at its outputs
Xcore   vdd 0 sump sumn drvp drvn outp outn vcm ib1 ib2 ib3
+       phi1 phi1b phi2 phi2b trim5 trim4 trim3 trim2 trim1 trim0 gatep gaten  pirsh_core_opened

* differential break
Vbgp    gatep  sump   dc 0 ac 0
Vbgn    gaten  sumn   dc 0 ac 0
Igp     0      gatep  dc 0 ac 0
Ign     0      gaten  dc 0 ac 0

* CM break
Vbrp    outp   drvp   dc 0 ac 0
Vbrn    outn   drvn   dc 0 ac 0
Iinp    0      outp   dc 0 ac 0
Iinn    0      outn   dc 0 ac 0
.control
set dm_vp = vbgp
set dm_vn = vbgn
set dm_ip = igp
set dm_in = ign
set dm_op = sump
set dm_on = sumn
set dm_lp = gatep
set dm_ln = gaten
.endc
.include bench/stb_control.inc
.end
