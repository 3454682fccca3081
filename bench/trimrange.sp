pirsh trim reach from mid-scale at one corner

* ============================================================================
* trimrange.sp   output offset at codes 32, 63 and 0
* ============================================================================

* supply
Vdd     vdd    0      {vdd}

.include bench/pirsh_pins.inc
.include bench/op_aid.inc

* Code 32 holds through the lead-in and two more periods, code 63 for the
* two after and code 0 after that. Each code is read at the second hold it
* spans.
.param to63={(lead_in+2)*period+50n} to0={(lead_in+4)*period+50n}
.csparam stop={(lead_in+6)*period+100n}
Vt5     t5     0      pwl(0 {vdd} {to0} {vdd} {to0+1n} 0)
Vtl     tl     0      pwl(0 0 {to63} 0 {to63+1n} {vdd} {to0} {vdd} {to0+1n} 0)
Rt5     t5     trim5  1k
Rt4     tl     trim4  1k
Rt3     tl     trim3  1k
Rt2     tl     trim2  1k
Rt1     tl     trim1  1k
Rt0     tl     trim0  1k

* inputs shorted to vcm
Rinp    vcmsrc inp    100
Rinn    vcmsrc inn    100

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(outp) v(outn) v(vcm) v(lead)
tran 0.1n $&stop 0 2n
wrdata trimrange.dat v(clk) v(outp) v(outn) v(vcm) v(lead)
.endc
.end
