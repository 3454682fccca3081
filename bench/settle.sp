pirsh full-scale settling at one corner

* ============================================================================
* settle.sp   held levels alternating -1.8 V and +1.8 V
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

* The input toggles 50 ns after each rising clk edge, so every hold phase
* from the reset level carries a full 1.8 V step, alternately up and down.
Vdif    dif    0      pulse({-1.8} 1.8 50n 1n 1n 499n 1u)
Einp    inps   vcmsrc dif    0      0.5
Einn    inns   vcmsrc dif    0      -0.5
Rinp    inps   inp    100
Rinn    inns   inn    100

.csparam stop={(lead_in+4)*period+100n}

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(xdut.phi2) v(outp) v(outn) v(vcm) v(lead)
tran 0.1n $&stop 0 0.5n
wrdata settle.dat v(clk) v(xdut.phi2) v(outp) v(outn) v(vcm) v(lead)
.endc
.end
