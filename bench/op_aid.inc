* ============================================================================
* op_aid.inc   operating point of the macro in the sample phase
* ============================================================================

* The CMFB sense node has no DC path. These bench switches tie it to the
* outputs for the operating point, which closes the CM loop at DC as the
* refresh does in operation, and open 1 ns into the run. The node is
* xcmfb.sense in the schematic core and xcmfb_sense in the flat extracted
* one. Both names are tied, and the one that does not exist is a lone node
* on its switch.
Vaid    aid    0      pwl(0 1 1n 0)
Saidp   outp   xdut.xcore.xcmfb.sense  aid  0  aidswitch
Saidn   outn   xdut.xcore.xcmfb.sense  aid  0  aidswitch
Saidpx  outp   xdut.xcore.xcmfb_sense  aid  0  aidswitch
Saidnx  outn   xdut.xcore.xcmfb_sense  aid  0  aidswitch
.model aidswitch sw(vt=0.5 vh=0.1 ron=1k roff=1e15)

* The clock generator's latches are guided to the sample state that clk
* high sets, where gmin and source stepping alone fail.
.nodeset v(xdut.phi1)={vdd} v(xdut.phi1b)=0 v(xdut.phi1e)={vdd} v(xdut.phi1eb)=0
.nodeset v(xdut.phi2)=0 v(xdut.phi2b)={vdd} v(xdut.xclk.early)={vdd} v(xdut.xclk.hold)=0
