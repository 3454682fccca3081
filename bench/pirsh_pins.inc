* ============================================================================
* pirsh_pins.inc   sources and loads at the macro's pins
* ============================================================================

.include circuit/pirsh.sp

* references, vcm_shift moves vcm off vdd/2
.param vcm_shift=0
Vvcm    vcmsrc 0      {vdd/2+vcm_shift}
Rvcm    vcmsrc vcm    1k
Iref    vdd    ibias  10u
Rref    vdd    ibias  10meg
Cref    vdd    ibias  1p

* lead-in
* Every transient bench waits lead_in clock periods before its first
* measured sample, so that the CMFB refresh has settled. Vlead writes the count
* into each record, where the post scripts read it.
.param lead_in=4 period=500n
.csparam lead_in={lead_in}
Vlead   lead   0      {lead_in}

* clock, high samples and low holds
* The run starts in the sample phase, where the summing nodes have a DC path.
Vclk    clksrc 0      pulse({vdd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
Rclk    clksrc clk    200

* SAR array stand-in
XClp    outp   0      cap_cmim  w=51.6u  l=51.6u
XCln    outn   0      cap_cmim  w=51.6u  l=51.6u

Xdut    vdd 0 inp inn outp outn vcm ibias clk trim5 trim4 trim3 trim2 trim1 trim0  pirsh

* switched-well junctions of the drawn sampler
* The extraction leaves out the junction of each input TG's well, so it
* hangs here on the well nets, by their extracted names and by their
* schematic names. The pair that does not exist is a pair of lone nodes.
.include build/merged/pirsh_sampler_wells.inc
Xwells  xdut.xsamp.xinp_well  xdut.xsamp.xinn_well  0  pirsh_wells
Xwellsc xdut.xsamp.xinp.well  xdut.xsamp.xinn.well  0  pirsh_wells
