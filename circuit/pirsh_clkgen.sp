* ============================================================================
* pirsh_clkgen.sp   non-overlapping sample and hold phases
* ============================================================================

* ----------------------------------------------------------------------------
* Gates
* ----------------------------------------------------------------------------

.subckt pirsh_clkgen_inv in out vdd vss wn=1u wp=2.5u ngn=1 ngp=1
XMn    out  in   vss  vss   sg13_hv_nmos  w={wn}  l=0.45u  ng={ngn}
XMp    out  in   vdd  vdd   sg13_hv_pmos  w={wp}  l=0.4u   ng={ngp}
.ends pirsh_clkgen_inv

.subckt pirsh_clkgen_nor a b out vdd vss wn=2u wp=10u ngp=1
XMna   out  a    vss  vss   sg13_hv_nmos  w={wn}  l=0.45u
XMnb   out  b    vss  vss   sg13_hv_nmos  w={wn}  l=0.45u
XMpa   mid  a    vdd  vdd   sg13_hv_pmos  w={wp}  l=0.4u   ng={ngp}
XMpb   out  b    mid  vdd   sg13_hv_pmos  w={wp}  l=0.4u   ng={ngp}
.ends pirsh_clkgen_nor

* ----------------------------------------------------------------------------
* Clock generator
* ----------------------------------------------------------------------------

.subckt pirsh_clkgen vdd vss clk phi1 phi1b phi1e phi1eb phi2 phi2b

* input buffer
Xin1   clk       clkn      vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
Xin2   clkn      clkp      vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u

* The hold phase must outlast the rising clk edge by 1.5 ns at ff_cold, so the
* clock into the hold gate is delayed. Every delay here is an RC between
* minimum-length inverters, because a long-channel stage, with more gate area
* than load, throws its output past the rails on a fast input edge.
Xck1   clkp      clkd1     vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
XRck   clkd1     clkdslow  vss      rppd              w=0.5u   l=13u
XCck   clkdslow  vss                cap_cmim          w=12u    l=12u
Xck2   clkdslow  clkd      vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u

* cross-coupled phase gates
* The delayed inputs (b) drive the PMOS at each gate's output. When the
* output falls, that PMOS's channel falls with it and pulls its gate below
* vss, so every delayed input comes from a buffer with a 4 or 6 um NMOS.
Xsg    clkn      holdfb    early     vdd vss  pirsh_clkgen_nor  wn=2u  wp=10u
Xhg    clkd      samplefb  hold      vdd vss  pirsh_clkgen_nor  wn=4u  wp=20u  ngp=2

* ----------------------------------------------------------------------------
* Early phase
* ----------------------------------------------------------------------------

* phi1e drivers, under 0.2 pF each
Xe1    early     earlyn    vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
Xe2    earlyn    phi1e     vdd vss  pirsh_clkgen_inv  wn=8u    wp=20u    ngp=2
Xe3    early     earlyb1   vdd vss  pirsh_clkgen_inv  wn=1u    wp=2.5u
Xe4    earlyb1   earlyb2   vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
Xe5    earlyb2   phi1eb    vdd vss  pirsh_clkgen_inv  wn=8u    wp=20u    ngp=2

* ----------------------------------------------------------------------------
* Sample phase
* ----------------------------------------------------------------------------

* An RC delay holds the falling edge of phi1 back from phi1e, because its
* spread over the corners is smaller than that of a gate chain. The resistor is
* rppd for its small temperature coefficient. Rising edges pass the gate below
* without the delay. Xl0 keeps the load on early small, and the small Xl2
* takes the slow edge off the RC before the large Xl3.
Xl0    early     late0     vdd vss  pirsh_clkgen_inv  wn=1u    wp=2.5u
Xl1    late0     late1     vdd vss  pirsh_clkgen_inv  wn=4u    wp=10u
XRl    late1     lateslow  vss      rppd              w=0.5u   l=13u
XCl    lateslow  vss                cap_cmim          w=14.5u  l=14.5u
Xl2    lateslow  late2     vdd vss  pirsh_clkgen_inv  wn=1u    wp=2.5u
Xl3    late2     late      vdd vss  pirsh_clkgen_inv  wn=6u    wp=15u    ngn=2  ngp=2
Xsn    early     late      samplen   vdd vss  pirsh_clkgen_nor  wn=4u  wp=20u  ngp=2

* phi1 drivers, 1.7 pF of NMOS switch gates, plate dummies and routing
Xs1    samplen   sample1   vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
Xs2    sample1   sample2   vdd vss  pirsh_clkgen_inv  wn=6u    wp=15u    ngp=2
Xs3    sample2   phi1      vdd vss  pirsh_clkgen_inv  wn=24u   wp=60u    ngn=4  ngp=6

* phi1b drivers, 3.6 pF of PMOS switch gates and routing
* The input switch PMOS gates are 90 % of this load. Xs4 is small so that
* phi1b rises within 0.08 ns of the fall of phi1 at every corner, because
* the sampler's plate dummies cancel the input switch charge only when the
* two edges cross together.
Xs4    samplen   sampleb1  vdd vss  pirsh_clkgen_inv  wn=6u    wp=15u
Xs5    sampleb1  phi1b     vdd vss  pirsh_clkgen_inv  wn=64u   wp=160u   ngn=8  ngp=16

* feedback into the hold gate, delayed by an RC on phi1 itself to set the gap
XRf    phi1      samplefbslow vss      rppd              w=0.5u   l=26u
XCf    samplefbslow vss                cap_cmim          w=16u    l=16u
Xf1    samplefbslow samplefb1 vdd vss  pirsh_clkgen_inv  wn=1u    wp=2.5u
Xf2    samplefb1 samplefb     vdd vss  pirsh_clkgen_inv  wn=6u    wp=15u    ngn=2  ngp=2

* ----------------------------------------------------------------------------
* Hold phase
* ----------------------------------------------------------------------------

* phi2 drivers, 0.5 pF
Xh1    hold      holdn     vdd vss  pirsh_clkgen_inv  wn=3u    wp=7.5u
Xh2    holdn     phi2      vdd vss  pirsh_clkgen_inv  wn=12u   wp=30u    ngn=2  ngp=3

* phi2b drivers, 1 pF
Xh3    hold      holdb1    vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
Xh4    holdb1    holdb2    vdd vss  pirsh_clkgen_inv  wn=6u    wp=15u    ngp=2
Xh5    holdb2    phi2b     vdd vss  pirsh_clkgen_inv  wn=20u   wp=50u    ngn=2  ngp=5

* feedback into the sample gate, taken from phi2b so that the PMOS switches
* are off before phi1e rises, three stages for its polarity
Xg1    phi2b     holdfb1    vdd vss  pirsh_clkgen_inv  wn=2u    wp=5u
XRg    holdfb1   holdfbslow vss      rppd              w=0.5u   l=26u
XCg    holdfbslow vss                cap_cmim          w=14u    l=14u
Xg2    holdfbslow holdfb2   vdd vss  pirsh_clkgen_inv  wn=1u    wp=2.5u
Xg3    holdfb2   holdfb     vdd vss  pirsh_clkgen_inv  wn=4u    wp=10u

.ends pirsh_clkgen
