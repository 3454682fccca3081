pirsh clock generator alone, non-overlap gaps into its switch loads

* ============================================================================
* clkgen_block.sp   phase gaps of the clock generator alone
* ============================================================================

* supply ramp and clock, 2 MHz, measured at the edges of 350 and 600 ns
Vdd    vdd     0       pwl(0 0 20n {vdd})
Vclk   clksrc  0       pulse(0 {vdd} 100n 1n 1n 249n 500n)
Rclk   clksrc  clk     200

Xclk   vdd  0  clk  phi1  phi1b  phi1e  phi1eb  phi2  phi2b  pirsh_clkgen

* ----------------------------------------------------------------------------
* Switch loads
* ----------------------------------------------------------------------------
* The sampler's share of each load is the charge that its schematic drew from
* that phase over one edge, divided by vdd. It was measured once at tt with
* all six phases driven in their normal order through 10 ohm with 1 ns edges,
* inputs at full scale, and the equivalent cap_cmim is sized at 1.514 fF/um2.
* Where phi1 and phi1b switch together their channel charges partly cancel,
* so each of them draws less than its gate area alone would suggest.
XCs1   phi1    0       cap_cmim  w=26.7u  l=26.7u     $ 1.08 pF, rise 1.06 and fall 1.09
XCs1b  phi1b   0       cap_cmim  w=26.3u  l=26.3u     $ 1.05 pF, fall 1.04 and rise 1.05
XCs1e  phi1e   0       cap_cmim  w=9.1u   l=9.1u      $ 0.124 pF, rise
XCs1eb phi1eb  0       cap_cmim  w=9.2u   l=9.2u      $ 0.128 pF, fall
XCs2   phi2    0       cap_cmim  w=11u    l=11u       $ 0.182 pF, rise
XCs2b  phi2b   0       cap_cmim  w=16.5u  l=16.5u     $ 0.413 pF, fall

* switches of the core, as in clkgen.sp
XCk1   phi1    0       cap_cmim  w=11.5u  l=11.5u
XCk1b  phi1b   0       cap_cmim  w=11.5u  l=11.5u
XCk2   phi2    0       cap_cmim  w=11.5u  l=11.5u
XCk2b  phi2b   0       cap_cmim  w=11.5u  l=11.5u

.option method=gear reltol=1e-4

.control
set num_threads=1
save all
tran 20p 650n 0 50p uic

* Every node and the flat netlist go to the post script, which holds the
* nodes to the rails and each transistor's terminal pairs to the supply.
* ngspice warns that it cuts the kit's long .model lines in the listing,
* and the post script reads none of them.
listing e > clkgen_listing.txt
set filetype=binary
write clkgen_nodes.raw

let vhalf = vecmax(v(vdd)) * 0.5

* Crossing times in s go to /dev/null, so the log carries only the ns figures.

* falling clk at 350 ns
meas tran p1e_fall_s  when v(phi1e)=$&vhalf fall=1 td=300n > /dev/null
meas tran p1_fall_s   when v(phi1)=$&vhalf  fall=1 td=300n > /dev/null
meas tran p1b_rise_s  when v(phi1b)=$&vhalf rise=1 td=300n > /dev/null
meas tran p2_rise_s   when v(phi2)=$&vhalf  rise=1 td=300n > /dev/null

* rising clk at 600 ns
meas tran p2_fall_s   when v(phi2)=$&vhalf  fall=1 td=550n > /dev/null
meas tran p1_rise_s   when v(phi1)=$&vhalf  rise=1 td=550n > /dev/null

let gap12 = (p2_rise_s - p1_fall_s) * 1e9
let gap21 = (p1_rise_s - p2_fall_s) * 1e9
let lead  = (p1_fall_s - p1e_fall_s) * 1e9
let skew  = (p1b_rise_s - p1_fall_s) * 1e9

* both gaps under one name, phi1 to phi2 first
echo "gap_ns = $&gap12"
echo "gap_ns = $&gap21"
echo "lead_ns = $&lead"
echo "skew_ns = $&skew"
.endc

.end
