* ============================================================================
* pirsh_sampler.sp   bottom-plate sampling switches and capacitors
* ============================================================================

* ----------------------------------------------------------------------------
* Input transmission gate
* ----------------------------------------------------------------------------
* The PMOS well follows the input while phi1e samples and is held at vdd at
* all other times, so the PMOS conducts from the bottom of the swing and its
* channel charge hardly changes with the input level. With the well at vdd
* the PMOS turned on only above about 1.3 V, and the step in its channel
* charge, drawn through the source resistance, gave -72 dBc of HD3.
* The well returns to vdd as soon as phi1e opens, while the gate still
* conducts, so the charge that its step couples through the drain junctions
* goes to the input and not onto the floating plate. The junctions stay
* reverse-biased through the hold.

.subckt pirsh_tg a b on onb early earlyb vdd vss
XMn    a     on      b     vss   sg13_hv_nmos  w=100u  l=0.45u  ng=10
XMp    a     onb     b     well  sg13_hv_pmos  w=400u  l=0.4u   ng=40

* plate-side dummies
* Half-size devices on the opposite phases take back the channel charge and
* gate coupling that the switches leave on the plate. Without them the plate
* rose 0.7 to 1.2 V above a full-scale input, up to 0.27 V beyond vdd.
XMnd   b     onb     b     vss   sg13_hv_nmos  w=50u   l=0.45u  ng=5
XMpd   b     on      b     well  sg13_hv_pmos  w=200u  l=0.4u   ng=20

* well switches
* The followers keep the well within 0.23 V of the plate through a 1.8 V
* input step in 1 ns. XMwc holds the well at vdd while phi1b rises, which
* would otherwise couple it 0.3 V above vdd through the PMOS gate.
XMwn   well  early   a     vss   sg13_hv_nmos  w=8u    l=0.45u
XMwp   well  earlyb  a     vdd   sg13_hv_pmos  w=16u   l=0.4u   ng=2
XMwh   well  early   vdd   vdd   sg13_hv_pmos  w=8u    l=0.4u
XMwc   well  on      vdd   vdd   sg13_hv_pmos  w=24u   l=0.4u   ng=3

.ends pirsh_tg

* ----------------------------------------------------------------------------
* Sampler
* ----------------------------------------------------------------------------

.subckt pirsh_sampler vdd vss inp inn vcm sump sumn outp outn
+ phi1 phi1b phi1e phi1eb phi2 phi2b

* input switches onto the Cs bottom plates
Xinp    inp    bottomp  phi1  phi1b  phi1e  phi1eb  vdd  vss  pirsh_tg
Xinn    inn    bottomn  phi1  phi1b  phi1e  phi1eb  vdd  vss  pirsh_tg

* sampling capacitors, 4 x 1 pF units, top plate on the summing node
XCsp    sump   bottomp  cap_cmim  w=25.8u  l=25.8u  m=4
XCsn    sumn   bottomn  cap_cmim  w=25.8u  l=25.8u  m=4

* feedback capacitors, 4 x 1 pF units
XCfp    sump   platep   cap_cmim  w=25.8u  l=25.8u  m=4
XCfn    sumn   platen   cap_cmim  w=25.8u  l=25.8u  m=4

* summing nodes to vcm on phi1e
* Small on purpose because their charge sets the sampled offset. At vcm the
* NMOS carries the current and Ron is about 200 ohm at ss_cold.
XMen1   sump   phi1e    vcm     vss  sg13_hv_nmos  w=20u   l=0.45u  ng=2
XMep1   sump   phi1eb   vcm     vdd  sg13_hv_pmos  w=40u   l=0.4u   ng=4
XMen2   sumn   phi1e    vcm     vss  sg13_hv_nmos  w=20u   l=0.45u  ng=2
XMep2   sumn   phi1eb   vcm     vdd  sg13_hv_pmos  w=40u   l=0.4u   ng=4

* Cf output plates to vcm on phi1
XMrn1   platep phi1     vcm     vss  sg13_hv_nmos  w=20u   l=0.45u  ng=2
XMrp1   platep phi1b    vcm     vdd  sg13_hv_pmos  w=40u   l=0.4u   ng=4
XMrn2   platen phi1     vcm     vss  sg13_hv_nmos  w=20u   l=0.45u  ng=2
XMrp2   platen phi1b    vcm     vdd  sg13_hv_pmos  w=40u   l=0.4u   ng=4

* output short on phi1
XMon    outp   phi1     outn    vss  sg13_hv_nmos  w=20u   l=0.45u  ng=2
XMop    outp   phi1b    outn    vdd  sg13_hv_pmos  w=40u   l=0.4u   ng=4

* bottom-plate short on phi2
* Starts with 0.9 V on each side, so the PMOS is wide enough to conduct at
* either end of the swing.
XMbn    bottomp phi2    bottomn vss  sg13_hv_nmos  w=40u   l=0.45u  ng=4
XMbp    bottomp phi2b   bottomn vdd  sg13_hv_pmos  w=80u   l=0.4u   ng=8

* Cf output plates to the outputs on phi2
* Inside the hold loop, under 100 ohm over the output swing at ss_cold.
XMfn1   platep phi2     outp    vss  sg13_hv_nmos  w=40u   l=0.45u  ng=4
XMfp1   platep phi2b    outp    vdd  sg13_hv_pmos  w=160u  l=0.4u   ng=16
XMfn2   platen phi2     outn    vss  sg13_hv_nmos  w=40u   l=0.45u  ng=4
XMfp2   platen phi2b    outn    vdd  sg13_hv_pmos  w=160u  l=0.4u   ng=16

.ends pirsh_sampler
