* ============================================================================
* pirsh_corebias.sp   local bias of the core from branch currents
* ============================================================================

.subckt pirsh_corebias vdd vss ib1 ib2 vbpc vbnc vbn vabn

* PMOS master, 10 uA from ib1
XMbp    ib1    ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u

* class-AB bias, PMOS side, 10 uA from ib2
* Diodes are the output PMOS and floating PMOS scaled to 10 uA, so the
* translinear loop sets 135 uA in the output stage.
XMap1   pst    pst    vdd    vdd    sg13_hv_pmos  w=4.74u l=0.5u
XMap2   ib2    ib2    pst    vdd    sg13_hv_pmos  w=5u    l=0.5u

* class-AB bias, NMOS side
XMan0   vabn   ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u
XMan2   vabn   vabn   nst    vss    sg13_hv_nmos  w=2.5u  l=0.5u
XMan1   nst    nst    vss    vss    sg13_hv_nmos  w=2.22u l=0.5u

* sink bias
* Both mirrors are cascoded so that the sink copies the PMOS load current
* at the loads' own Vds. The replica is four sink fingers at 40 uA, because
* its mismatch moves both sinks at once and so lands wholly on the CM.
XMbn0   bnp    ib1    vdd    vdd    sg13_hv_pmos  w=40u   l=1u    ng=4
XMbn3   vbn    vbpc   bnp    vdd    sg13_hv_pmos  w=20u   l=0.5u  ng=4
XMbn2   vbn    vbnc   bnx    vss    sg13_hv_nmos  w=10u   l=0.5u  ng=4
XMbn1   bnx    vbn    vss    vss    sg13_hv_nmos  w=20u   l=1u    ng=4

* NMOS cascode bias
XMbc0   vbnc   ib1    vdd    vdd    sg13_hv_pmos  w=10u   l=1u
XMbc1   vbnc   vbnc   vss    vss    sg13_hv_nmos  w=1u    l=2u

* PMOS cascode bias
* The sink copies the class-AB NMOS diode, not vbn. Taken from vbn it closed
* a loop through the cascoded sink replica that held every bias at zero
* after a supply ramp at ss_cold.
XMpc0   vbpc   nst    vss    vss    sg13_hv_nmos  w=2.22u l=0.5u
XMpc1   vbpc   vbpc   vdd    vdd    sg13_hv_pmos  w=1u    l=1u

.ends pirsh_corebias
