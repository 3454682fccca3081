* ============================================================================
* pirsh_cmfb.sp   switched-capacitor CMFB with CM error amplifier
* ============================================================================

.subckt pirsh_cmfb vdd vss senp senn vcm tail vbp vbn phi1 phi1b phi2 phi2b

* sense capacitors, 0.4 pF each
XCsp    senp   sense  cap_cmim  w=16u  l=16u
XCsn    senn   sense  cap_cmim  w=16u  l=16u

* refresh capacitors, equal to the sense capacitors
* Cr = Ccm halves the CM error every period. They share charge with the
* sense capacitors in phi1, while the outputs are reset, so the hold phase
* sees no common-mode kick from the refresh.
XCrp    rtp    rbp    cap_cmim  w=16u  l=16u
XCrn    rtn    rbn    cap_cmim  w=16u  l=16u

* refresh switches, phi2 to vcm
* Minimum size, because their charge injection sets part of the CM error.
XMr1n   rtp    phi2   vcm    vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMr1p   rtp    phi2b  vcm    vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMr2n   rbp    phi2   vcm    vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMr2p   rbp    phi2b  vcm    vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMr3n   rtn    phi2   vcm    vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMr3p   rtn    phi2b  vcm    vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMr4n   rbn    phi2   vcm    vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMr4p   rbn    phi2b  vcm    vdd    sg13_hv_pmos  w=0.5u  l=0.4u

* sharing switches, phi1 to the outputs and sense node
XMs1n   rtp    phi1   senp   vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs1p   rtp    phi1b  senp   vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs2n   rbp    phi1   sense  vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs2p   rbp    phi1b  sense  vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs3n   rtn    phi1   senn   vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs3p   rtn    phi1b  senn   vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs4n   rbn    phi1   sense  vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs4p   rbn    phi1b  sense  vdd    sg13_hv_pmos  w=0.5u  l=0.4u

* sense-node dummy
* The two sharing switches leave half their channel charge each on the
* sense node as phi1 falls. One shorted switch on the opposite phases takes
* it back, which would otherwise hold the output CM 2 to 4 mV off vcm.
XMd1n   sense  phi1b  sense  vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMd1p   sense  phi1   sense  vdd    sg13_hv_pmos  w=0.5u  l=0.4u

* fast CM path
* A diode-loaded pair mirrors the sensed CM error into part of the OTA tail
* current. It sets the CM loop bandwidth and has little DC gain.
XMft    ftail  sint   vss    vss    sg13_hv_nmos  w=3.75u l=4u
XMfs    fdio   sense  ftail  vss    sg13_hv_nmos  w=10u   l=1u
XMfr    fref   vcm    ftail  vss    sg13_hv_nmos  w=10u   l=1u
XMfd    fdio   fdio   vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMfl    fref   fref   vdd    vdd    sg13_hv_pmos  w=2u    l=0.5u
XMfo    tail   fdio   vdd    vdd    sg13_hv_pmos  w=24u   l=0.5u  ng=12

* slow CM path
* An integrator sets the fast pair's tail current, and with it the part of
* the OTA tail that the fast path supplies at zero CM error. Its DC gain
* takes out the CM error that mismatch leaves in the fast path and the OTA.
* Its zero sits near 0.5 MHz, a sixth of the CM loop crossover. A third of
* its capacitance goes to vdd, so that sint rises with the supply to near
* its working level and start-up does not wait for the slow path to slew.
XMst    stail  vbp    vdd    vdd    sg13_hv_pmos  w=1u    l=2.5u
XMss    sdio   sense  stail  stail  sg13_hv_pmos  w=40u   l=4u    ng=4
XMsr    sint   vcm    stail  stail  sg13_hv_pmos  w=40u   l=4u    ng=4
XMsd    sdio   sdio   vss    vss    sg13_hv_nmos  w=2u    l=16u
XMso    sint   sdio   vss    vss    sg13_hv_nmos  w=2u    l=16u
XCint   sint   vss    cap_cmim  w=26u  l=26u
XCinv   vdd    sint   cap_cmim  w=18u  l=18u

.ends pirsh_cmfb
