pirsh held levels across full scale at one corner

* ============================================================================
* function.sp   eight DC levels through the whole macro
* ============================================================================

* supply
Vdd     vdd    0      {vdd}

.include bench/pirsh_pins.inc
.include bench/op_aid.inc

* mid-scale trim through 1 kohm
Vhi     hi     0      {vdd}
Rt5     hi     trim5  1k
Rt4     0      trim4  1k
Rt3     0      trim3  1k
Rt2     0      trim2  1k
Rt1     0      trim1  1k
Rt0     0      trim0  1k

* Eight levels from -1.8 V to +1.8 V differential after the lead-in at
* zero. Each level changes 50 ns after a rising clk edge and is sampled in
* that period.
.param step=0.5142857 first={lead_in*period+50n}
Vdif    dif    0      pwl(0 0 {first} 0 {first+1n} {-1.8}
+                         {first+period} {-1.8} {first+period+1n} {-1.8+step}
+                         {first+2*period} {-1.8+step} {first+2*period+1n} {-1.8+2*step}
+                         {first+3*period} {-1.8+2*step} {first+3*period+1n} {-1.8+3*step}
+                         {first+4*period} {-1.8+3*step} {first+4*period+1n} {-1.8+4*step}
+                         {first+5*period} {-1.8+4*step} {first+5*period+1n} {-1.8+5*step}
+                         {first+6*period} {-1.8+5*step} {first+6*period+1n} {-1.8+6*step}
+                         {first+7*period} {-1.8+6*step} {first+7*period+1n} 1.8 {first+9*period} 1.8)
.csparam stop={(lead_in+8)*period+100n}
Einp    inps   vcmsrc dif    0      0.5
Einn    inns   vcmsrc dif    0      -0.5
Rinp    inps   inp    100
Rinn    inns   inn    100

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(outp) v(outn) v(dif) v(vcm) v(lead)
tran 0.1n $&stop 0 2n
wrdata function.dat v(clk) v(outp) v(outn) v(dif) v(vcm) v(lead)
.endc
.end
