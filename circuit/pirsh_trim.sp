* ============================================================================
* pirsh_trim.sp   6-bit binary-weighted offset trim DAC
* ============================================================================

.subckt pirsh_trim vdd vss foldp foldn iref trim5 trim4 trim3 trim2 trim1 trim0

* unit reference
* Unit current is iref/72, about 0.14 uA, for 0.7 mV per step at tt. Each
* unit is 8 um2 at a high Vsg, for about 2 % current mismatch.
XMref   iref   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=72

* bit 5, high steers to foldp
* Steering switches see only the folding node swing, so minimum length.
XMu5    src5   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=32
XMvn5   bitb5  trim5  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp5   bitb5  trim5  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp5   foldp  bitb5  src5   vdd  sg13_hv_pmos  w=8u  l=0.4u
XMsn5   foldn  trim5  src5   vdd  sg13_hv_pmos  w=8u  l=0.4u

* bit 4, high steers to foldp
XMu4    src4   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=16
XMvn4   bitb4  trim4  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp4   bitb4  trim4  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp4   foldp  bitb4  src4   vdd  sg13_hv_pmos  w=4u  l=0.4u
XMsn4   foldn  trim4  src4   vdd  sg13_hv_pmos  w=4u  l=0.4u

* bit 3, high steers to foldp
XMu3    src3   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=8
XMvn3   bitb3  trim3  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp3   bitb3  trim3  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp3   foldp  bitb3  src3   vdd  sg13_hv_pmos  w=2u  l=0.4u
XMsn3   foldn  trim3  src3   vdd  sg13_hv_pmos  w=2u  l=0.4u

* bit 2, high steers to foldp
XMu2    src2   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=4
XMvn2   bitb2  trim2  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp2   bitb2  trim2  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp2   foldp  bitb2  src2   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn2   foldn  trim2  src2   vdd  sg13_hv_pmos  w=1u  l=0.4u

* bit 1, high steers to foldp
XMu1    src1   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=2
XMvn1   bitb1  trim1  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp1   bitb1  trim1  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp1   foldp  bitb1  src1   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn1   foldn  trim1  src1   vdd  sg13_hv_pmos  w=1u  l=0.4u

* bit 0, high steers to foldp
XMu0    src0   iref   vdd    vdd  sg13_hv_pmos  w=1u  l=8u  m=1
XMvn0   bitb0  trim0  vss    vss  sg13_hv_nmos  w=0.5u  l=0.45u
XMvp0   bitb0  trim0  vdd    vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsp0   foldp  bitb0  src0   vdd  sg13_hv_pmos  w=1u  l=0.4u
XMsn0   foldn  trim0  src0   vdd  sg13_hv_pmos  w=1u  l=0.4u

.ends pirsh_trim
