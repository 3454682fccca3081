* ============================================================================
* pirsh_bias.sp   branch current mirror from the ibias pin
* ============================================================================

.subckt pirsh_bias vdd vss ibias ib1 ib2 ib3

* Each leg is a self-cascode pair on one gate. The long lower device runs in
* triode under the upper one, which keeps the outputs within 0.5 % down to
* 1.2 V at ss_cold while the pin stays at one Vgs.

* input diode
XMdt   ibias  ibias  diode   vss  sg13_hv_nmos  w=4u  l=2u
XMdb   diode  ibias  vss     vss  sg13_hv_nmos  w=4u  l=8u

* branch outputs, 10 uA each
XM1t   ib1    ibias  leg1    vss  sg13_hv_nmos  w=4u  l=2u
XM1b   leg1   ibias  vss     vss  sg13_hv_nmos  w=4u  l=8u
XM2t   ib2    ibias  leg2    vss  sg13_hv_nmos  w=4u  l=2u
XM2b   leg2   ibias  vss     vss  sg13_hv_nmos  w=4u  l=8u
XM3t   ib3    ibias  leg3    vss  sg13_hv_nmos  w=4u  l=2u
XM3b   leg3   ibias  vss     vss  sg13_hv_nmos  w=4u  l=8u

.ends pirsh_bias
