pirsh OTA DC gain against held output level

* ============================================================================
* swing.sp   differential DC gain from mid-rail to 0.50 V off the rails
* ============================================================================

.include bench/core_open.inc
.include bench/core_break.inc

.control
set num_threads=1
option numdgt=10
op
let high055 = v(vdd) - 1.1
let high050 = v(vdd) - 1.0
set levels = ( 0 $&high055 -$&high055 $&high050 -$&high050 )
set gains = ( )
foreach level $levels
  alterparam vdiff = $level
  reset
  op
  let held = v(outp) - v(outn)
  set held = "$&held"
  alter vbrp ac = 0.5
  alter vbrn ac = -0.5
  ac lin 1 10 10
  let gain = real(db((v(drvp) - v(drvn)) / (v(sumn) - v(sump))))
  echo "level $level V, held $held V, gain $&gain dB"
  set gains = ( $gains $&gain )
end
let gain_mid = $gains[1]
let gain_055 = min($gains[2], $gains[3])
let gain_050 = min($gains[4], $gains[5])
let drop_055 = gain_mid - gain_055
let drop_050 = gain_mid - gain_050
echo "gain_mid_db = $&gain_mid"
echo "gain_055_db = $&gain_055"
echo "gain_050_db = $&gain_050"
echo "drop_055_db = $&drop_055"
echo "drop_050_db = $&drop_050"
.endc
.end
