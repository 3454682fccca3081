pirsh input tracking against level, block run of the model

* ============================================================================
* model_track.sp   sampler in the sample phase, both sides driven
* ============================================================================
* For each level x of each side about vcm (inp at vcm + x, inn at vcm - x),
* an AC run at the tone of the THD bench gives the delay of the charge on Cs
* (bottom plate minus top plate) behind the source, and a DC run with a test
* current gives the input TG's on-resistance, less the 100 ohm source. The
* delay holds every RC of the input path: the 100 ohm source, the TG, the
* junctions at both of its ends, the well diode and the summing-node switch.

* supply and sample-phase gate drive
Vdd    vdd     0       {vdd}
Von    onsrc   0       {vdd}
Voff   offsrc  0       0
Ron    onsrc   on      10
Roff   offsrc  onb     10

* input at vcm plus the level, through 100 ohm per side
.param x=0 itest=0
Vcm    mid     0       {vdd/2}
Vsp    sp      mid     dc {x} ac 0.5
Vsn    sn      mid     dc {-x} ac -0.5
Rsp    sp      inp     100
Rsn    sn      inn     100

Xdut   vdd  0  inp  inn  mid  sump  sumn  mid  mid
+      on   onb  on  onb  offsrc  onsrc  pirsh_sampler

* switched-well junctions of the drawn sampler
* The extraction leaves out the junction of each input TG's well, so it
* hangs here on the well nets, by their extracted names and by their
* schematic names. The pair that does not exist is a pair of lone nodes.
.include build/merged/pirsh_sampler_wells.inc
Xwells  xdut.xinp_well  xdut.xinn_well  0  pirsh_wells
Xwellsc xdut.xinp.well  xdut.xinn.well  0  pirsh_wells

* test current drawn from the positive bottom plate for the DC run
Itest  xdut.bottomp  0  {itest}

.option reltol=1e-6 vntol=1e-9

.control
set num_threads=1
option numdgt=10
foreach level -0.9 -0.85 -0.8 -0.75 -0.7 -0.65 -0.6 -0.55 -0.5 -0.45 -0.4 -0.35 -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9
  alterparam x = $level
  alterparam itest = 0
  reset
  ac lin 1 968.75k 968.75k
  let charge = v(xdut.bottomp) - v(sump) - v(xdut.bottomn) + v(sumn)
  let delay_ps = -cph(charge) / (2 * pi * 968.75k) * 1e12
  let gain_ppm = (mag(charge) - 1) * 1e6
  set delay = "$&delay_ps"
  set gain = "$&gain_ppm"
  op
  let idle = v(xdut.bottomp)
  set idle = "$&idle"
  alterparam itest = 100u
  reset
  op
  let ron = ($idle - v(xdut.bottomp)) / 1e-4 - 100
  echo "track $level $delay $gain $&ron"
end
.endc
.end
