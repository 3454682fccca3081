pirsh clock generator delays, gaps and edges into the sampler

* ============================================================================
* clkgen.sp   phase timing of the clock generator
* ============================================================================

* supply ramp and clock, 2 MHz, measured at the edges of 350 and 600 ns
Vdd    vdd     0       pwl(0 0 20n {vdd})
Vclk   clksrc  0       pulse(0 {vdd} 100n 1n 1n 249n 500n)
Rclk   clksrc  clk     200

* input at full scale, vcm
Vcm    vcmsrc  0       {vdd/2}
Rvcm   vcmsrc  vcm     1k
Vinp   inpsrc  0       {vdd/2+0.9}
Vinn   innsrc  0       {vdd/2-0.9}
Rinp   inpsrc  inp     100
Rinn   innsrc  inn     100

Xclk   vdd  0  clk  phi1  phi1b  phi1e  phi1eb  phi2  phi2b  pirsh_clkgen

Xsmp   vdd  0  inp  inn  vcm  sump  sumn  outp  outn
+      phi1  phi1b  phi1e  phi1eb  phi2  phi2b  pirsh_sampler

* switched-well junctions of the drawn sampler
* The extraction leaves out the junction of each input TG's well, so it
* hangs here on the well nets, by their extracted names and by their
* schematic names. The pair that does not exist is a pair of lone nodes.
.include build/merged/pirsh_sampler_wells.inc
Xwells  xsmp.xinp_well  xsmp.xinn_well  0  pirsh_wells
Xwellsc xsmp.xinp.well  xsmp.xinn.well  0  pirsh_wells

* loads, SAR and the switches of the core
XCop   outp    0       cap_cmim  w=25.8u  l=25.8u  m=4
XCon   outn    0       cap_cmim  w=25.8u  l=25.8u  m=4
XCk1   phi1    0       cap_cmim  w=11.5u  l=11.5u
XCk1b  phi1b   0       cap_cmim  w=11.5u  l=11.5u
XCk2   phi2    0       cap_cmim  w=11.5u  l=11.5u
XCk2b  phi2b   0       cap_cmim  w=11.5u  l=11.5u

.option method=gear reltol=1e-4

.control
set num_threads=1
save clk phi1 phi1b phi1e phi1eb phi2 phi2b vdd

* The run starts from zero with uic and a supply ramp, because the summing
* nodes and Cf plates float in hold without the core and the operating point
* does not converge.
tran 20p 650n 0 50p uic

let vhalf = vecmax(v(vdd)) * 0.5
let vlow  = vecmax(v(vdd)) * 0.1
let vhigh = vecmax(v(vdd)) * 0.9

* Crossing times are measured in s and sent to /dev/null, so that the log
* carries the figures in ns only.

* falling clk at 350 ns
meas tran clk_fall_s  when v(clk)=$&vhalf   fall=1 td=300n > /dev/null
meas tran p1e_fall_s  when v(phi1e)=$&vhalf fall=1 td=300n > /dev/null
meas tran p1_fall_s   when v(phi1)=$&vhalf  fall=1 td=300n > /dev/null
meas tran p1b_rise_s  when v(phi1b)=$&vhalf rise=1 td=300n > /dev/null
meas tran p2_rise_s   when v(phi2)=$&vhalf  rise=1 td=300n > /dev/null

* rising clk at 600 ns
meas tran clk_rise_s  when v(clk)=$&vhalf   rise=1 td=550n > /dev/null
meas tran p2_fall_s   when v(phi2)=$&vhalf  fall=1 td=550n > /dev/null
meas tran p1_rise_s   when v(phi1)=$&vhalf  rise=1 td=550n > /dev/null

* 10-90 % edges of every phase, from 300 ns
meas tran e1r_s   trig v(phi1)   val=$&vlow  rise=1 td=300n targ v(phi1)   val=$&vhigh rise=1 td=300n > /dev/null
meas tran e1f_s   trig v(phi1)   val=$&vhigh fall=1 td=300n targ v(phi1)   val=$&vlow  fall=1 td=300n > /dev/null
meas tran e1br_s  trig v(phi1b)  val=$&vlow  rise=1 td=300n targ v(phi1b)  val=$&vhigh rise=1 td=300n > /dev/null
meas tran e1bf_s  trig v(phi1b)  val=$&vhigh fall=1 td=300n targ v(phi1b)  val=$&vlow  fall=1 td=300n > /dev/null
meas tran e1er_s  trig v(phi1e)  val=$&vlow  rise=1 td=300n targ v(phi1e)  val=$&vhigh rise=1 td=300n > /dev/null
meas tran e1ef_s  trig v(phi1e)  val=$&vhigh fall=1 td=300n targ v(phi1e)  val=$&vlow  fall=1 td=300n > /dev/null
meas tran e1ebr_s trig v(phi1eb) val=$&vlow  rise=1 td=300n targ v(phi1eb) val=$&vhigh rise=1 td=300n > /dev/null
meas tran e1ebf_s trig v(phi1eb) val=$&vhigh fall=1 td=300n targ v(phi1eb) val=$&vlow  fall=1 td=300n > /dev/null
meas tran e2r_s   trig v(phi2)   val=$&vlow  rise=1 td=300n targ v(phi2)   val=$&vhigh rise=1 td=300n > /dev/null
meas tran e2f_s   trig v(phi2)   val=$&vhigh fall=1 td=300n targ v(phi2)   val=$&vlow  fall=1 td=300n > /dev/null
meas tran e2br_s  trig v(phi2b)  val=$&vlow  rise=1 td=300n targ v(phi2b)  val=$&vhigh rise=1 td=300n > /dev/null
meas tran e2bf_s  trig v(phi2b)  val=$&vhigh fall=1 td=300n targ v(phi2b)  val=$&vlow  fall=1 td=300n > /dev/null

* figures in ns
let lead_ns       = (p1_fall_s - p1e_fall_s) * 1e9
let skew_ns       = (p1_fall_s - p1b_rise_s) * 1e9
let gap12_ns      = (p2_rise_s - p1_fall_s) * 1e9
let gap21_ns      = (p1_rise_s - p2_fall_s) * 1e9
let hold_delay_ns = (p2_rise_s - clk_fall_s) * 1e9
let phi2_fall_ns  = (p2_fall_s - clk_rise_s) * 1e9
let edges     = vector(12)
let edges[0]  = e1r_s
let edges[1]  = e1f_s
let edges[2]  = e1br_s
let edges[3]  = e1bf_s
let edges[4]  = e1er_s
let edges[5]  = e1ef_s
let edges[6]  = e1ebr_s
let edges[7]  = e1ebf_s
let edges[8]  = e2r_s
let edges[9]  = e2f_s
let edges[10] = e2br_s
let edges[11] = e2bf_s
let edge_ns = vecmax(edges) * 1e9

echo "lead_ns = $&lead_ns"
echo "skew_ns = $&skew_ns"
echo "gap12_ns = $&gap12_ns"
echo "gap21_ns = $&gap21_ns"
echo "hold_delay_ns = $&hold_delay_ns"
echo "phi2_fall_ns = $&phi2_fall_ns"
echo "edge_ns = $&edge_ns"
.endc

.end
