* ============================================================================
* pirsh_corebias.sp   local bias of the core from branch currents
* ============================================================================

.subckt pirsh_corebias vdd vss ib1 ib2 vbl vbpc vbnc vbn vabn

* PMOS master, 10 uA from ib1
XMbp    ib1    ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u

* class-AB bias, PMOS side, 10 uA from ib2
* Diodes are scaled copies of the output and floating devices, so the
* translinear loops set the output stage's quiescent current.
XMap1   pst    pst    vdd    vdd    sg13_hv_pmos  w=4u    l=0.5u
XMap2   ib2    ib2    pst    vdd    sg13_hv_pmos  w=4.6u  l=0.5u

* class-AB bias, NMOS side, 10 uA
XMan0   vabn   ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u
XMan2   vabn   vabn   nst    vss    sg13_hv_nmos  w=2.3u  l=0.5u
XMan1   nst    nst    vss    vss    sg13_hv_nmos  w=1.8u  l=0.5u

* sink bias, half a sink finger at 10 uA
* The replica and its cascode run at the densities of the sinks and the
* NMOS cascodes, so the sinks copy it at their own Vds.
XMbn0   bnp    ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u
XMbn3   vbn    vbpc   bnp    vdd    sg13_hv_pmos  w=32u   l=1u    ng=4
XMbn2   vbn    vbnc   bnx    vss    sg13_hv_nmos  w=16u   l=1u    ng=2
XMbn1   bnx    vbn    vss    vss    sg13_hv_nmos  w=3.75u l=4u

* load bias, one load finger at 10 uA
XMbl1   blx    vbn    vss    vss    sg13_hv_nmos  w=3.75u l=4u
XMbl2   vbl    vbnc   blx    vss    sg13_hv_nmos  w=16u   l=1u    ng=2
XMbl3   vbl    vbpc   blp    vdd    sg13_hv_pmos  w=32u   l=1u    ng=4
XMbl4   blp    vbl    vdd    vdd    sg13_hv_pmos  w=10u   l=4u

* NMOS cascode bias
* Sets the folding nodes near 0.47 V, at the knee of the 4 um sinks.
XMbc0   vbnc   ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u
XMbc1   vbnc   vbnc   vss    vss    sg13_hv_nmos  w=1.6u  l=3u

* PMOS cascode bias
* The sink copies the class-AB NMOS diode, not vbn. Taken from vbn it closed
* a loop through the cascoded sink replica that held every bias at zero
* after a supply ramp at ss_cold.
XMpc0   vbpc   nst    vss    vss    sg13_hv_nmos  w=1.8u  l=0.5u
XMpc1   vbpc   vbpc   vdd    vdd    sg13_hv_pmos  w=1.2u  l=1u

.ends pirsh_corebias
