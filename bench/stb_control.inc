* ============================================================================
* stb_control.inc   double injection at the loop break, into stb.dat
* ============================================================================

* The including deck names its differential break in a .control block of
* its own ahead of this one: the series sources dm_vp and dm_vn, the
* current sources dm_ip and dm_in, and the nodes on the driving side
* (dm_op, dm_on) and on the loaded side (dm_lp, dm_ln). The CM loop is
* opened at vbrp and vbrn with iinp and iinn.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let cm_mv = ((v(outp)+v(outn))/2 - v(vcm))*1000
echo "stb_cm_error_mv = $&cm_mv"

* differential, voltage then current, at the break that the deck names
alter $dm_vp ac = 0.5
alter $dm_vn ac = -0.5
ac dec 20 1 1g
let dm_vo = v($dm_op) - v($dm_on)
let dm_vl = v($dm_lp) - v($dm_ln)
alter $dm_vp ac = 0
alter $dm_vn ac = 0
alter $dm_ip ac = 0.5
alter $dm_in ac = -0.5
ac dec 20 1 1g
let dm_io = i($dm_vp) - i($dm_vn)

* common mode, voltage then current
alter $dm_ip ac = 0
alter $dm_in ac = 0
alter vbrp ac = 0.5
alter vbrn ac = 0.5
ac dec 20 1 1g
let cm_vo = v(drvp) + v(drvn)
let cm_vl = v(outp) + v(outn)
alter vbrp ac = 0
alter vbrn ac = 0
alter iinp ac = 0.5
alter iinn ac = 0.5
ac dec 20 1 1g
let cm_io = i(vbrp) + i(vbrn)

let dm_vo_re = real(ac1.dm_vo)
let dm_vo_im = imag(ac1.dm_vo)
let dm_vl_re = real(ac1.dm_vl)
let dm_vl_im = imag(ac1.dm_vl)
let dm_io_re = real(ac2.dm_io)
let dm_io_im = imag(ac2.dm_io)
let cm_vo_re = real(ac3.cm_vo)
let cm_vo_im = imag(ac3.cm_vo)
let cm_vl_re = real(ac3.cm_vl)
let cm_vl_im = imag(ac3.cm_vl)
let cm_io_re = real(cm_io)
let cm_io_im = imag(cm_io)
wrdata stb.dat dm_vo_re dm_vo_im dm_vl_re dm_vl_im dm_io_re dm_io_im cm_vo_re cm_vo_im cm_vl_re cm_vl_im cm_io_re cm_io_im
.endc
