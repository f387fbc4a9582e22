Gyrat core loop gain, Middlebrook double injection at the gate of M1, from the core's own start-up
.param all=0
.include circuits/gyrat_lines.spice

* SUPPLY AND CONTROLS
* The supply and the selects ramp in 1 us for the start-up run. The operating point and the AC runs take
* the dc values.
vdda vdda 0 dc {vdd} pwl(0 0 1u {vdd})
ren vdda en 1k
rsela vdda sela 1k
vothers othersrc 0 dc {all*vdd} pwl(0 0 1u {all*vdd})
rselb othersrc selb 1k
rselc othersrc selc 1k
rseld othersrc seld 1k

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
vquarter dither_quarter 0 0
xcmp vdda 0 en vpb vpc vo1 vdac strobe dither dither_quarter outb gyrat_comparator

* The comparator's hold latch has a metastable solution, so the operating point is steered to outb high.
.nodeset v(xcmp.hold)=0 v(outb)={vdd}

.control
set num_threads=1

* LIMITS
* A running core gives -23 to -36 dB of DC loop gain at the three corners, with one site or four, and
* the loop table's lowest is -45 dB (ss, 27 C), where mirror and share nearly cancel. A disabled core,
* or one whose mirror is held off, gives -89 to -150 dB, so the floor sits between at -70 dB; the project's
* loop_dc_gain row holds it. A dead core has a low loop gain, so the peak loop gain, whose row it
* would pass, is printed only for a case whose VO1 and DC gain show a running core; each figure is
* printed as its case is measured, and the first case that fails ends the run.
let floor_db = -70
let window_low = 0.254
let window_high = 0.766
let start_tolerance = 1m

* Vectors kept across the cases are made here, in the const plot, so that destroy leaves them.
let case = 0
let vo1_start = -1
let vo1_op = -1
let dc_db = -1000
let peak_db = -1000

* CASE 0 IS SITE A ALONE, CASE 1 ALL FOUR SITES AS IN THE POWER-UP WAIT
while case < 2
  if case = 1
    alterparam all = 1
    reset
  end

  * start-up from the supply ramp
  tran 20n 40u 0 100n
  let vo1_start = -1
  meas tran settled find v(vo1) at=40u
  let vo1_start = settled
  destroy all
  echo "vo1_v = $&vo1_start"
  if vo1_start < window_low | vo1_start > window_high
    echo "loop: case $&case: VO1 ends the start-up outside the DAC window $&window_low to $&window_high V, so no loop gain is printed"
    break
  end

  * operating point, held to the start-up's solution
  op
  let vo1_op = v(vo1)
  destroy all

  * loop gain, from plots ac1 and ac2 since destroy restarts the numbering
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 10 1 10g
  let tv = -v(vo2)/v(g1)
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 10 1 10g
  let ti = -i(vinj)/(1 - i(vinj))
  let tv = ac1.tv
  let t = (tv*ti - 1)/(tv + ti + 2)
  let tdb = db(t)
  let dc_db = -1000
  let peak_db = -1000
  meas ac low_db find tdb at=10
  meas ac high_db max tdb
  let dc_db = low_db
  let peak_db = high_db
  destroy all
  * The DC gain is that of the operating point. A core that runs has a single one, the start-up's; a
  * dead core's start-up may still be drifting at 40 us (5 mV at ff_hot with the mirror held off).
  echo "loop_dc_db = $&dc_db"
  if dc_db < floor_db
    echo "loop: case $&case: the DC loop gain is below the $&floor_db dB of a core that runs, so no loop gain is printed (VO1 $&vo1_start V after the start-up, $&vo1_op V at the operating point)"
    break
  end
  if abs(vo1_op - vo1_start) > start_tolerance
    echo "error: the operating point puts VO1 at $&vo1_op V, not at the start-up's $&vo1_start V"
    break
  end
  echo "loop_gain_db = $&peak_db"
  let case = case + 1
end
.endc
.end
