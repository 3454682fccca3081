pirsh supply power while converting a full-scale tone

* ============================================================================
* power.sp   average vdd power over ten periods after the lead-in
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

* ten periods after the lead-in
.csparam start={lead_in*period} first={(lead_in+1)*period} stop={(lead_in+10)*period}

.option method=gear reltol=1e-3 abstol=1e-10 vntol=1e-5 chgtol=1e-16 klu
.control
set num_threads=1
save v(vdd) i(vdd) v(outp) v(outn) v(vcm)
tran 0.1n $&stop 0 2n
meas tran supply_a avg i(vdd) from=$&start to=$&stop > /dev/null
let power_mw = -supply_a * v(vdd)[0] * 1e3
echo "power_mw = $&power_mw"

* output CM at the first held sample after the lead-in
meas tran held_p find v(outp) at=$&first > /dev/null
meas tran held_n find v(outn) at=$&first > /dev/null
meas tran held_cm find v(vcm) at=$&first > /dev/null
let cm_error_mv = abs((held_p + held_n) / 2 - held_cm) * 1e3
echo "cm_error_mv = $&cm_error_mv"
.endc
.end
