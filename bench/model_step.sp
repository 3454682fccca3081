pirsh full-scale steps and trim bit weights, block run of the model

* ============================================================================
* model_step.sp   two full-scale holds, then the trim weight session
* ============================================================================
* After the lead-in, the first hold carries a +1.8 V step and the second a
* -1.8 V step, from which the slew rate and the hold window are read. The
* input then rests at vcm while the trim code takes 0, 1, 2, 4, 8, 16 and
* 32, one hold each, as in the production procedure's weight session. Inputs
* and codes change 50 ns after each rising clk edge, early in the sample
* phase of the hold they serve.

* supply
Vdd     vdd    0      {vdd}

.include bench/pirsh_pins.inc
.include bench/op_aid.inc

* hold k after the lead-in starts its sample phase at edge(k)
.param edge0={lead_in*period+50n}
.csparam stop={(lead_in+9)*period+100n}

* differential input: +1.8 V, -1.8 V, then 0
Vdif    dif    0      pwl(0 0 {edge0-1n} 0 {edge0} 1.8 {edge0+period-1n} 1.8
+                         {edge0+period} -1.8 {edge0+2*period-1n} -1.8 {edge0+2*period} 0)
Einp    inps   vcmsrc dif    0      0.5
Einn    inns   vcmsrc dif    0      -0.5
Rinp    inps   inp    100
Rinn    inns   inn    100

* trim code: 32 through the lead-in and the steps, then 0, 1, 2, 4, 8, 16, 32
.param hi={vdd}
Vt5     t5     0      pwl(0 {hi} {edge0+2*period-1n} {hi} {edge0+2*period} 0
+                         {edge0+8*period-1n} 0 {edge0+8*period} {hi})
Vt0     t0     0      pwl(0 0 {edge0+3*period-1n} 0 {edge0+3*period} {hi}
+                         {edge0+4*period-1n} {hi} {edge0+4*period} 0)
Vt1     t1     0      pwl(0 0 {edge0+4*period-1n} 0 {edge0+4*period} {hi}
+                         {edge0+5*period-1n} {hi} {edge0+5*period} 0)
Vt2     t2     0      pwl(0 0 {edge0+5*period-1n} 0 {edge0+5*period} {hi}
+                         {edge0+6*period-1n} {hi} {edge0+6*period} 0)
Vt3     t3     0      pwl(0 0 {edge0+6*period-1n} 0 {edge0+6*period} {hi}
+                         {edge0+7*period-1n} {hi} {edge0+7*period} 0)
Vt4     t4     0      pwl(0 0 {edge0+7*period-1n} 0 {edge0+7*period} {hi}
+                         {edge0+8*period-1n} {hi} {edge0+8*period} 0)
Rt5     t5     trim5  1k
Rt4     t4     trim4  1k
Rt3     t3     trim3  1k
Rt2     t2     trim2  1k
Rt1     t1     trim1  1k
Rt0     t0     trim0  1k

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(xdut.phi2) v(outp) v(outn) v(vcm) v(lead)
tran 0.1n $&stop 0 2n
wrdata model_step.dat v(clk) v(xdut.phi2) v(outp) v(outn) v(vcm) v(lead)
.endc
.end
