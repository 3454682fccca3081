pirsh input transmission gate on-resistance against input level

* ============================================================================
* ron.sp   input switch on-resistance over the swing
* ============================================================================

* supply and sample-phase gate drive
Vdd    vdd     0       {vdd}
Von    onsrc   0       {vdd}
Voff   offsrc  0       0
Ron    onsrc   on      10
Roff   offsrc  onb     10

* input at vcm plus the sweep
Vcm    mid     0       {vdd/2}
Vswp   in      mid     0

Xdut   vdd  0  in  mid  mid  sump  sumn  mid  mid
+      on   onb  on  onb  offsrc  onsrc  pirsh_sampler

* switched-well junctions, which the extraction leaves out, on the drawn
* well nets; the well must follow the input while phi1e is high
.include build/merged/pirsh_sampler_wells.inc
Xwells  xdut.xinp_well  xdut.xinn_well  0  pirsh_wells

* test current drawn from the Cs bottom plate through the positive input switch
Itest  xdut.bottomp  0  100u

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
dc Vswp -0.9 0.9 0.01
let ron     = (v(in) - v(xdut.bottomp)) / 100u
let ron_mid = ron[90]
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)
let ron_var = ron_max - ron_min
echo "ron_mid_ohm = $&ron_mid"
echo "ron_max_ohm = $&ron_max"
echo "ron_min_ohm = $&ron_min"
echo "ron_var_ohm = $&ron_var"
let follow = vecmax(abs(v(in) - v(xdut.xinp_well))) * 1000
echo "well_follow_mv = $&follow"
.endc

.end
