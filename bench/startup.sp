pirsh start-up from a supply ramp at codes 0, 32 and 63

* ============================================================================
* startup.sp   held output CM after the supply ramps from zero
* ============================================================================

* supply from zero in 1 us, with clk, ibias and vcm present
Vdd     vdd    0      pwl(0 0 1u {vdd})
.include bench/pirsh_pins.inc

* trim code through 1 kohm, set for each run below
.param high=0 low=0
Vt5     t5     0      {high*vdd}
Vtl     tl     0      {low*vdd}
Rt5     t5     trim5  1k
Rt4     tl     trim4  1k
Rt3     tl     trim3  1k
Rt2     tl     trim2  1k
Rt1     tl     trim1  1k
Rt0     tl     trim0  1k

* inputs at vcm
Rinp    vcmsrc inp    100
Rinn    vcmsrc inn    100

.option method=gear reltol=1e-4
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(outp) v(outn) v(vcm) v(vdd)
* code 0
tran 0.1n 11u 0 10n
wrdata startup_0.dat v(clk) v(outp) v(outn) v(vcm) v(vdd)

* code 32
alterparam high=1
reset
tran 0.1n 11u 0 10n
wrdata startup_32.dat v(clk) v(outp) v(outn) v(vcm) v(vdd)

* code 63
alterparam low=1
reset
tran 0.1n 11u 0 10n
wrdata startup_63.dat v(clk) v(outp) v(outn) v(vcm) v(vdd)
.endc
.end
