* ============================================================================
* pirsh_ota.sp   two-stage fully differential OTA, class-AB output
* ============================================================================

.subckt pirsh_ota vdd vss inp inn outp outn foldp foldn tail phi1 phi1b
+ vbp vbl vbpc vbnc vbn vabp vabn

* input pair and tail
* The fixed tail gives 160 uA and the CMFB's fast path about 50 uA more.
* The pair runs near weak inversion because its drain noise over gm squared,
* not its gm alone, sets the in-band noise once Cc follows gm1.
XMtail  tail   vbp    vdd    vdd    sg13_hv_pmos  w=160u  l=1u    ng=16
XMinp   foldp  inp    tail   tail   sg13_hv_pmos  w=480u  l=0.5u  ng=48
XMinn   foldn  inn    tail   tail   sg13_hv_pmos  w=480u  l=0.5u  ng=48

* folding sinks
* 4 um channels, because the HV device at 1 um shows 2.5 times the drain
* noise for the same current and knee voltage.
XMskp   foldp  vbn    vss    vss    sg13_hv_nmos  w=90u   l=4u    ng=12
XMskn   foldn  vbn    vss    vss    sg13_hv_nmos  w=90u   l=4u    ng=12

* NMOS cascodes
* Wide for gm, which sets how low the cascode-compensation shelf sits.
XMncp   gnp    vbnc   foldp  vss    sg13_hv_nmos  w=240u  l=1u    ng=24
XMncn   gnn    vbnc   foldn  vss    sg13_hv_nmos  w=240u  l=1u    ng=24

* PMOS loads and cascodes
* 130 uA branches keep the cascodes on through a full slew of the tail.
XMplp   pcp    vbl    vdd    vdd    sg13_hv_pmos  w=130u  l=4u    ng=13
XMpln   pcn    vbl    vdd    vdd    sg13_hv_pmos  w=130u  l=4u    ng=13
XMpcp   gpp    vbpc   pcp    vdd    sg13_hv_pmos  w=480u  l=1u    ng=48
XMpcn   gpn    vbpc   pcn    vdd    sg13_hv_pmos  w=480u  l=1u    ng=48

* floating class-AB control
* The pair shares the branch current, about 80 and 50 uA at tt.
XMabpp  gnp    vabp   gpp    vdd    sg13_hv_pmos  w=30u   l=0.5u  ng=3
XMabnp  gpp    vabn   gnp    vss    sg13_hv_nmos  w=15u   l=0.5u  ng=2
XMabpn  gnn    vabp   gpn    vdd    sg13_hv_pmos  w=30u   l=0.5u  ng=3
XMabnn  gpn    vabn   gnn    vss    sg13_hv_nmos  w=15u   l=0.5u  ng=2

* class-AB output stage
* 75 to 90 uA quiescent. Short channels keep the output conductance
* within 3 dB of its mid-rail value at 0.55 V from either rail.
XMopp   outp   gpp    vdd    vdd    sg13_hv_pmos  w=40u   l=0.5u  ng=5
XMonp   outp   gnp    vss    vss    sg13_hv_nmos  w=18u   l=0.5u  ng=2
XMopn   outn   gpn    vdd    vdd    sg13_hv_pmos  w=40u   l=0.5u  ng=5
XMonn   outn   gnn    vss    vss    sg13_hv_nmos  w=18u   l=0.5u  ng=2

* cascode compensation
* Cc is 6.5 pF a side, split between the NMOS and PMOS cascode sources. Its
* size trades in-band noise against the slew of the 215 uA tail.
XCcp    outp   foldp  cap_cmim  w=46.5u  l=46.5u
XCcp2   outp   pcp    cap_cmim  w=46.5u  l=46.5u
XCcn    outn   foldn  cap_cmim  w=46.5u  l=46.5u
XCcn2   outn   pcn    cap_cmim  w=46.5u  l=46.5u

* class-AB gate shunts
* 0.5 pF at each gate pulls the output stage's pole pair in, which ends the
* noise shelf of the cascode compensation sooner.
XCgnp   gnp    vss    cap_cmim  w=18u    l=18u
XCgnn   gnn    vss    cap_cmim  w=18u    l=18u
XCgpp   vdd    gpp    cap_cmim  w=18u    l=18u
XCgpn   vdd    gpn    cap_cmim  w=18u    l=18u

* first-stage reset in phi1
* Holds the open-loop first stage near balance while the outputs are shorted.
XMrsn   gnp    phi1   gnn    vss    sg13_hv_nmos  w=2u    l=0.45u
XMrsp   gpp    phi1b  gpn    vdd    sg13_hv_pmos  w=4u    l=0.4u

.ends pirsh_ota
