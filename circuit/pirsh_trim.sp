* ============================================================================
* pirsh_trim.sp   6-bit binary-weighted offset trim DAC
* ============================================================================

.subckt pirsh_trim vdd vss foldp foldn vbp iref trim5 trim4 trim3 trim2 trim1 trim0

* input stage of pirsh_ota
* The replica copies these, so they must follow the OTA's own sizes. The tail
* width stands for the whole tail current, the fixed tail's 160 uA and the
* CMFB's share, in 10 uA fingers of the master device.
.param input_width=480u  input_length=0.5u  input_fingers=48
.param tail_width=216u   tail_length=1u

* replica gate bias
* The gates sit one master Vsg and one input-device Vsg below vdd, which keeps
* the replica tail near the OTA tail's Vsd at every corner. iref through XRoff
* sets the gate offset Voff, 56 mV at tt.
XMg1    gtop   gtop   vdd    vdd    sg13_hv_pmos  w=10u  l=1u
XMg2    gate   gate   gtop   gtop   sg13_hv_pmos  w=16u  l=0.5u  ng=2
XRoff   gate   iref   vss           rppd          w=1u  l=21.2u

* input replica
* One finger of each input device on a tail cut by input_fingers runs at the
* pair's current density, so its gm is gm1 / input_fingers. Its difference
* current is that gm times Voff, about a third of the replica tail.
XMrt    rtail  vbp    vdd    vdd    sg13_hv_pmos  w={tail_width/input_fingers}  l={tail_length}
XMrl    dlow   gate   rtail  rtail  sg13_hv_pmos  w={input_width/input_fingers}  l={input_length}
XMrh    dhigh  iref   rtail  rtail  sg13_hv_pmos  w={input_width/input_fingers}  l={input_length}

* difference current
* XMdd carries about what XMdl does, so XMdm copies XMdl at its own Vds.
* XMdo scales with input_fingers to hold the unit current at gm1 Voff / 384.
XMdl    dlow   dlow   vss    vss    sg13_hv_nmos  w=2u  l=8u
XMdm    dhigh  dlow   vss    vss    sg13_hv_nmos  w=2u  l=8u
XMdd    dhigh  dhigh  vss    vss    sg13_hv_nmos  w=2u  l=8u
XMdo    uref   dhigh  vss    vss    sg13_hv_nmos  w={2u*input_fingers/12}  l=8u

* unit reference
* The unit current of about 0.15 uA gives a step of Voff / (192 beta), 0.7 mV
* at tt, wherever gm1 goes. Each unit is 6 um2 at a high Vsg, for about 1 %
* current mismatch. Units are narrow because their noise at the folding nodes
* goes with width, not length. XMref and the 63 units are drawn as one
* common-centroid array of 3 by 32 places with one spare, inside a ring of
* dummies.
XMref   uref   uref   vdd    vdd    sg13_hv_pmos  w=0.5u  l=12u  m=32

* bit 5, high steers to foldp
* Steering switches see only the folding node swing, so minimum length.
XMu5    src5   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=32
XMvn5   bitb5  trim5  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp5   bitb5  trim5  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp5   foldp  bitb5  src5   vdd  sg13_hv_pmos  w=8u  l=0.4u
XMsn5   foldn  trim5  src5   vdd  sg13_hv_pmos  w=8u  l=0.4u

* bit 4, high steers to foldp
XMu4    src4   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=16
XMvn4   bitb4  trim4  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp4   bitb4  trim4  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp4   foldp  bitb4  src4   vdd  sg13_hv_pmos  w=4u  l=0.4u
XMsn4   foldn  trim4  src4   vdd  sg13_hv_pmos  w=4u  l=0.4u

* bit 3, high steers to foldp
XMu3    src3   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=8
XMvn3   bitb3  trim3  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp3   bitb3  trim3  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp3   foldp  bitb3  src3   vdd  sg13_hv_pmos  w=2u  l=0.4u
XMsn3   foldn  trim3  src3   vdd  sg13_hv_pmos  w=2u  l=0.4u

* bit 2, high steers to foldp
XMu2    src2   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=4
XMvn2   bitb2  trim2  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp2   bitb2  trim2  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp2   foldp  bitb2  src2   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn2   foldn  trim2  src2   vdd  sg13_hv_pmos  w=1u  l=0.4u

* bit 1, high steers to foldp
XMu1    src1   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=2
XMvn1   bitb1  trim1  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp1   bitb1  trim1  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp1   foldp  bitb1  src1   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn1   foldn  trim1  src1   vdd  sg13_hv_pmos  w=1u  l=0.4u

* bit 0, high steers to foldp
XMu0    src0   uref   vdd    vdd  sg13_hv_pmos  w=0.5u  l=12u  m=1
XMvn0   bitb0  trim0  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp0   bitb0  trim0  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp0   foldp  bitb0  src0   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn0   foldn  trim0  src0   vdd  sg13_hv_pmos  w=1u  l=0.4u

.ends pirsh_trim
