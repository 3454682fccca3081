pirsh bias block branch currents at two output levels

* ============================================================================
* bias_block.sp   branch currents of the bias block alone
* ============================================================================

* supply and reference current as at the macro's ibias pin
Vdd    vdd     0       {vdd}
Iref   vdd     ibias   10u
Rref   vdd     ibias   10meg
Cref   vdd     ibias   1p

* outputs held at 1.2 V first
Vb1    hold1   0       1.2
Vb2    hold2   0       1.2
Vb3    hold3   0       1.2
Rb1    hold1   ib1     100
Rb2    hold2   ib2     100
Rb3    hold3   ib3     100

Xdut   vdd  0  ibias  ib1  ib2  ib3  pirsh_bias

.control
set num_threads=1
op
let branch1 = -i(vb1) * 1e6
let branch2 = -i(vb2) * 1e6
let branch3 = -i(vb3) * 1e6
let ibias_v = v(ibias)
echo "branch_ua = $&branch1"
echo "branch_ua = $&branch2"
echo "branch_ua = $&branch3"
echo "ibias_v = $&ibias_v"

* then at vdd - 0.8 V
let high = v(vdd) - 0.8
alter vb1 dc = $&high
alter vb2 dc = $&high
alter vb3 dc = $&high
op
let branch1 = -i(vb1) * 1e6
let branch2 = -i(vb2) * 1e6
let branch3 = -i(vb3) * 1e6
echo "branch_ua = $&branch1"
echo "branch_ua = $&branch2"
echo "branch_ua = $&branch3"
.endc

.end
