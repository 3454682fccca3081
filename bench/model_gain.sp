pirsh OTA DC gain against held output level, block run of the model

* ============================================================================
* model_gain.sp   differential DC gain from -1.8 V to +1.8 V held output
* ============================================================================
* The static hold phase of core_open.inc, its differential output set to each
* level in turn. At each level an AC run at 10 Hz gives the OTA's incremental
* gain from the summing nodes to the outputs, as the swing bench does at five
* levels.

.include bench/core_open.inc
.include bench/core_break.inc

.control
set num_threads=1
option numdgt=10
foreach level -1.8 -1.2 -0.6 0 0.6 1.2 1.8
  alterparam vdiff = $level
  reset
  op
  let held = v(outp) - v(outn)
  set held = "$&held"
  alter vbrp ac = 0.5
  alter vbrn ac = -0.5
  ac lin 1 10 10
  let gain = real(db((v(drvp) - v(drvn)) / (v(sumn) - v(sump))))
  echo "gain $level $held $&gain"
end
.endc
.end
