pirsh start-up from a supply ramp at codes 0, 32 and 63

* ============================================================================
* startup.sp   held output and supply current after the supply ramps
* ============================================================================

.include circuit/pirsh.sp

* The record runs 10.05 us past 90 % of the ramp, so it holds every clk edge
* at which the startup row can still be met and no more.
.param ramp=1u
.csparam stop={0.9*ramp+10.05u}

* supply from zero
Vdd     vdd    0      pwl(0 0 {ramp} {vdd})

* references
* vcm and the clock driver share the supply, so both rise with it.
Vvcm    vcmsrc 0      pwl(0 0 {ramp} {vdd/2})
Rvcm    vcmsrc vcm    1k
Iref    vdd    ibias  10u
Rref    vdd    ibias  10meg
Cref    vdd    ibias  1p

* clock, high samples and low holds
Vphase  phase  0      pulse(1 0 249.5n 1n 1n 249n 500n)
Bclk    clksrc 0      v=v(vdd)*v(phase)
Rclk    clksrc clk    200

* trim code through 1 kohm, each pin at its bit times the supply
.param code=0
.param bit5={floor(code/32)}
.param bit4={floor(code/16)-2*floor(code/32)}
.param bit3={floor(code/8)-2*floor(code/16)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit0={code-2*floor(code/2)}
Vt5     t5     0      pwl(0 0 {ramp} {bit5*vdd})
Vt4     t4     0      pwl(0 0 {ramp} {bit4*vdd})
Vt3     t3     0      pwl(0 0 {ramp} {bit3*vdd})
Vt2     t2     0      pwl(0 0 {ramp} {bit2*vdd})
Vt1     t1     0      pwl(0 0 {ramp} {bit1*vdd})
Vt0     t0     0      pwl(0 0 {ramp} {bit0*vdd})
Rt5     t5     trim5  1k
Rt4     t4     trim4  1k
Rt3     t3     trim3  1k
Rt2     t2     trim2  1k
Rt1     t1     trim1  1k
Rt0     t0     trim0  1k

* +0.9 V differential about vcm, rising with the supply
Vdif    dif    0      pwl(0 0 {ramp} 0.9)
Einp    inps   vcmsrc dif    0      0.5
Einn    inns   vcmsrc dif    0      -0.5
Rinp    inps   inp    100
Rinn    inns   inn    100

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

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(outp) v(outn) v(vcm) v(vdd) v(dif) i(vdd)
foreach code 0 32 63
  alterparam code=$code
  reset
  tran 0.1n $&stop 0 10n
  wrdata startup_{$code}.dat v(clk) v(outp) v(outn) v(vcm) v(vdd) v(dif) i(vdd)
end
.endc
.end
