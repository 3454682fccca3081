* pirsh_core, two devices of an extracted core, written for the tests
.subckt pirsh_core vdd vss sump sumn outp outn
X0 foldn sump tail tail sg13_hv_pmos w=10u l=0.5u
X2 foldp vbn vss vss sg13_hv_nmos w=7.5u l=4u
.ends pirsh_core
