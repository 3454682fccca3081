* ============================================================================
* pirsh_ota.sp   two-stage fully differential OTA, class-AB output
* ============================================================================

.subckt pirsh_ota vdd vss inp inn outp outn foldp foldn cmctl phi1 phi1b
+ vbp vbpc vbnc vbn vabp vabn

* input pair and tail
* A 150 uA tail slews each side at 25 V/us into Cc. The pair runs at a gm/Id
* near 11 for 0.87 mS, and its wells sit on the common source to keep Vsg
* low at ss_cold.
XMtail  tail   vbp    vdd    vdd    sg13_hv_pmos  w=150u  l=1u    ng=15
XMinp   foldp  inp    tail   tail   sg13_hv_pmos  w=120u  l=0.5u  ng=12
XMinn   foldn  inn    tail   tail   sg13_hv_pmos  w=120u  l=0.5u  ng=12

* folding sinks, fixed part
* 100 uA of the 160 uA each side needs, in 5 um fingers like their replica.
XMskp   foldp  vbn    vss    vss    sg13_hv_nmos  w=50u   l=1u    ng=10
XMskn   foldn  vbn    vss    vss    sg13_hv_nmos  w=50u   l=1u    ng=10

* folding sinks, common-mode controlled part
* Six fingers of the CM amplifier's diode, 60 uA at balance.
XMscp   foldp  cmctl  vss    vss    sg13_hv_nmos  w=30u   l=1u    ng=6
XMscn   foldn  cmctl  vss    vss    sg13_hv_nmos  w=30u   l=1u    ng=6

* NMOS cascodes
XMncp   gnp    vbnc   foldp  vss    sg13_hv_nmos  w=20u   l=0.5u  ng=2
XMncn   gnn    vbnc   foldn  vss    sg13_hv_nmos  w=20u   l=0.5u  ng=2

* PMOS loads and cascodes
* 80 uA branch currents, long loads for output resistance.
XMplp   pcp    vbp    vdd    vdd    sg13_hv_pmos  w=80u   l=1u    ng=8
XMpln   pcn    vbp    vdd    vdd    sg13_hv_pmos  w=80u   l=1u    ng=8
XMpcp   gpp    vbpc   pcp    vdd    sg13_hv_pmos  w=40u   l=0.5u  ng=4
XMpcn   gpn    vbpc   pcn    vdd    sg13_hv_pmos  w=40u   l=0.5u  ng=4

* floating class-AB control
* Each carries about half the branch current. Their bias stacks are scaled
* copies, so the translinear loops set the output quiescent current.
XMabpp  gnp    vabp   gpp    vdd    sg13_hv_pmos  w=20u   l=0.5u  ng=2
XMabnp  gpp    vabn   gnp    vss    sg13_hv_nmos  w=10u   l=0.5u  ng=1
XMabpn  gnn    vabp   gpn    vdd    sg13_hv_pmos  w=20u   l=0.5u  ng=2
XMabnn  gpn    vabn   gnn    vss    sg13_hv_nmos  w=10u   l=0.5u  ng=1

* class-AB output stage
* About 120 uA quiescent each side, gm2 near 2.1 mS from both devices.
XMopp   outp   gpp    vdd    vdd    sg13_hv_pmos  w=64u   l=0.5u  ng=8
XMonp   outp   gnp    vss    vss    sg13_hv_nmos  w=30u   l=0.5u  ng=4
XMopn   outn   gpn    vdd    vdd    sg13_hv_pmos  w=64u   l=0.5u  ng=8
XMonn   outn   gnn    vss    vss    sg13_hv_nmos  w=30u   l=0.5u  ng=4

* cascode compensation
* Cc is split between the NMOS and PMOS cascode sources. With all of it on
* the NMOS side, the first stage's noise peaked near 150 MHz at the output.
XCcp    outp   foldp  cap_cmim  w=31.5u  l=31.5u
XCcp2   outp   pcp    cap_cmim  w=31.5u  l=31.5u
XCcn    outn   foldn  cap_cmim  w=31.5u  l=31.5u
XCcn2   outn   pcn    cap_cmim  w=31.5u  l=31.5u

* first-stage reset in phi1
* Holds the open-loop first stage near balance while the outputs are shorted.
XMrsn   gnp    phi1   gnn    vss    sg13_hv_nmos  w=2u    l=0.45u
XMrsp   gpp    phi1b  gpn    vdd    sg13_hv_pmos  w=4u    l=0.4u

* wire loads, removed once drawn
XCwfp   foldp  vss    cparasitic  c=60f
XCwfn   foldn  vss    cparasitic  c=60f
XCwop   outp   vss    cparasitic  c=80f
XCwon   outn   vss    cparasitic  c=80f
XCwgp   gpp    vss    cparasitic  c=20f
XCwgn   gpn    vss    cparasitic  c=20f

.ends pirsh_ota
