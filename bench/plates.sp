pirsh Cs bottom plates against the rails at full scale

* ============================================================================
* plates.sp   bottom-plate excursion after sampling at full scale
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

* The input toggles 50 ns after each rising clk edge, so the three samples
* alternate +1.8 V, -1.8 V and +1.8 V differential, each held still for
* 200 ns before phi1e falls.
Vdif    dif    0      pulse({-1.8} 1.8 50n 1n 1n 499n 1u)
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
save v(clk) v(dif) v(vcm) v(xdut.phi1e) v(xdut.phi2) v(xdut.xsamp.bottomp) v(xdut.xsamp.bottomn) v(xdut.sump) v(xdut.sumn)
tran 0.1n 1.55u 0 0.2n
wrdata plates.dat v(clk) v(dif) v(vcm) v(xdut.phi1e) v(xdut.phi2) v(xdut.xsamp.bottomp) v(xdut.xsamp.bottomn) v(xdut.sump) v(xdut.sumn)
.endc
.end
