pirsh THD with a near-Nyquist full-scale tone at one corner

* ============================================================================
* thd.sp   bin 31 of a 64-point coherent record at 2 MS/s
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

* 1.8 V peak differential at 968.75 kHz
Vinp    inps   0      sin({vdd/2} 0.9 968.75k)
Vinn    inns   0      sin({vdd/2} -0.9 968.75k)
Rinp    inps   inp    100
Rinn    inns   inn    100

.csparam stop={(lead_in+64)*period+100n}

* At reltol 1e-3 the bins off the harmonics sit at a median of -115 dBc
* and at most -109 dBc, below the -100 dBc that the row needs. A run at
* 1e-4 took over 15 minutes and gave -93.1 dBc at tt, against -94.9 dBc
* here, with its bins off the harmonics at a median of -134 dBc.
* KLU, the sparse solver, took the run at ss_cold on the extracted core from
* 317 to 222 s, with its floor at -104.4 against -104.6 dBc.
* With every leaf extracted, the default abstol and vntol stopped the run at
* tt and ff_cold with a time step too small 5 to 8 ns after a falling clk
* edge, where the clock generator's hold gate switches. abstol 1e-10 and
* vntol 1e-5 let it through, and reltol still sets every node above 10 mV.
* chgtol 1e-16 lets the truncation-error test see the start of each edge
* that ends one of the clock generator's RC delays. At the default the time
* step grows through the RC ramp and the run stops when the inverter snaps.
.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
save v(clk) v(outp) v(outn) v(vcm) v(lead)
tran 0.1n $&stop 0 2n
wrdata thd.dat v(clk) v(outp) v(outn) v(vcm) v(lead)
.endc
.end
