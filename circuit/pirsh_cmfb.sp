* ============================================================================
* pirsh_cmfb.sp   switched-capacitor CMFB with CM error amplifier
* ============================================================================

.subckt pirsh_cmfb vdd vss outp outn vcm cmctl vbp vbnc phi1 phi1b phi2 phi2b

* sense capacitors, 0.4 pF each
XCsp    outp   sense  cap_cmim  w=16u  l=16u
XCsn    outn   sense  cap_cmim  w=16u  l=16u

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
XMs1n   rtp    phi1   outp   vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs1p   rtp    phi1b  outp   vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs2n   rbp    phi1   sense  vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs2p   rbp    phi1b  sense  vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs3n   rtn    phi1   outn   vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs3p   rtn    phi1b  outn   vdd    sg13_hv_pmos  w=0.5u  l=0.4u
XMs4n   rbn    phi1   sense  vss    sg13_hv_nmos  w=0.5u  l=0.45u
XMs4p   rbn    phi1b  sense  vdd    sg13_hv_pmos  w=0.5u  l=0.4u

* CM error amplifier
* 20 uA tail, with a weak-inversion pair for the most gm per current.
* The sense side drives a diode, so cmctl falls as the output CM rises.
* That is the one inversion that makes the loop negative. The diode load
* keeps the amplifier's pole far beyond the CM loop crossover.
XMet    etail  vbp    vdd    vdd    sg13_hv_pmos  w=20u  l=1u  ng=2
XMer    eref   vcm    etail  etail  sg13_hv_pmos  w=40u  l=1u  ng=4
XMes    cmctl  sense  etail  etail  sg13_hv_pmos  w=40u  l=1u  ng=4

* cascoded diode loads
* The lower devices sit at the folding-node voltage, as the controlled
* sinks do, so the sinks copy the diode current without a Vds error.
XMdrc   eref   vbnc   edr    vss    sg13_hv_nmos  w=2.5u l=0.5u
XMdr    edr    eref   vss    vss    sg13_hv_nmos  w=5u   l=1u
XMdsc   cmctl  vbnc   eds    vss    sg13_hv_nmos  w=2.5u l=0.5u
XMds    eds    cmctl  vss    vss    sg13_hv_nmos  w=5u   l=1u

* wire loads, removed once drawn
XCws    sense  vss    cparasitic  c=20f
XCwc    cmctl  vss    cparasitic  c=20f

.ends pirsh_cmfb
