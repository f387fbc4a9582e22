Gyrat core loop gain, Middlebrook double injection at the gate of M1
.include circuits/gyrat_lines.spice
* SUPPLY AND CONTROLS
vdda vdda 0 {vdd}
ven en 0 {vdd}
vsela sela 0 {vdd}
vselb selb 0 0
vselc selc 0 0
vseld seld 0 0

* CORE, LOOP OPENED AT M1'S GATE
xcore vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 g1 vpb vpc gyrat_core
vinj g1 vo2 dc 0 ac 1
iinj 0 g1 dc 0 ac 0

* SITES ON THEIR LINES
xlines sa sb sc sd 0 gyrat_lines

* NEXT STAGE: COMPARATOR ON VO1 AND THE BIAS LINES, DAC TREE AS 100 KOHM
vdac dacsrc 0 0.510
rdac dacsrc vdac 100k
vstrobe strobe 0 0
vdither dither 0 0
xcmp vdda 0 en vpb vpc vo1 vdac strobe dither outb gyrat_comparator

.control
set num_threads=1
op
echo "vo1_v = $&v(vo1)"
ac dec 10 1 10g
let tv = -v(vo2)/v(g1)
alter @vinj[acmag] = 0
alter @iinj[acmag] = 1
ac dec 10 1 10g
let ti = -i(vinj)/(1 - i(vinj))
let tv = ac1.tv
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
meas ac loop_dc_db find tdb at=10
meas ac loop_peak_db max tdb
if loop_peak_db > -1000
  echo "loop_gain_db = $&loop_peak_db"
  echo "loop_dc_db = $&loop_dc_db"
else
  echo "loop: measurement failed"
end
.endc
.end
