* pirsh_core, extracted by Magic (a few devices of it, written for the tests)
.subckt pirsh_core vdd vss sump sumn outp outn
X0 foldn sump tail tail sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=0.5u
X1 foldp sumn tail tail sg13_hv_pmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=10u l=0.5u
X2 foldp vbn vss vss sg13_hv_nmos w=7.5u l=4u
X3 xota_gnp vbnc foldp vss sg13_hv_nmos w=10u l=1u
X4 outp xota_gnp vss vss sg13_hv_nmos w=9u l=0.5u
X5 xcmfb_rtp phi2 vcm vss sg13_hv_nmos w=0.5u l=0.45u
X6 xcmfb_sint
+ vcm xcmfb_stail xcmfb_stail sg13_hv_pmos w=10u l=4u
X7 outp foldp cap_cmim w=46.5u l=46.5u
Cw0 sump vss 12.5f
Cw1 sump foldn 2.5e-15
Cw2 sumn outp 0.3p
.ends pirsh_core
* sampler as extracted: one side's capacitor units apart, its wiring on sump
.subckt pirsh_sampler vdd vss sump sumn bottomp bottomn platep platen
X10 sump bottomp cap_cmim l=25.8u w=25.8u
X11 sump bottomp cap_cmim l=25.8u w=25.8u
X12 sump bottomp cap_cmim l=25.8u w=25.8u
X13 sump bottomp cap_cmim l=25.8u w=25.8u
X14 sump platep cap_cmim l=25.8u w=25.8u
X15 platep sump cap_cmim l=25.8u w=25.8u
X16 sump platep cap_cmim l=25.8u w=25.8u m=2
X17 sumn bottomn cap_cmim l=25.8u w=25.8u m=4
X18 vss vss cap_cmim l=25.8u w=25.8u
C20 sump vss 20f
C21 sump bottomp 5f
.ends pirsh_sampler
