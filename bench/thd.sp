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

* A run at reltol 1e-5 gave the same harmonics within 0.1 dB, with the
* non-harmonic bins at a median of -155 dBc against -133 dBc here.
.option method=gear reltol=1e-3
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
