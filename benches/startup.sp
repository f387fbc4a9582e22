Gyrat core start-up for analog supply ramps of 1 us and 1 ms, with the logic supply absent, enabled late and with the logic supply late
.param ramp=1u logic=1 late=0 enable_at=0
.include circuits/gyrat_lines.spice

* SUPPLIES
* late > 0 brings VDDL up over 1 us from that time, after VDDA has settled
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 pwl(0 {late > 0 ? 0 : logic*vddl} {late + 10n} {late > 0 ? 0 : logic*vddl} {late + 1u} {logic*vddl})

* ENABLE AT VDDL AND ALL SITES SELECTED AS IN THE POWER-UP WAIT, 1 KOHM SOURCES
* Enable follows VDDL, from enable_at on when that is set.
vgate gate 0 pwl(0 {enable_at > 0 ? 0 : 1} {enable_at + 10n} {enable_at > 0 ? 0 : 1} {enable_at + 20n} 1)
bena enasrc 0 v = v(vddl) * v(gate)
rena enasrc ena 1k
rsela vdda sela 1k
rselb vdda selb 1k
rselc vdda selc 1k
rseld vdda seld 1k
vlow lowsrc 0 0
rlow lowsrc low 1k

* DAC OUTPUT AS SEEN BY THE COMPARATOR: MID-SCALE TAP THROUGH THE TREE
vdacsrc dacsrc 0 0.510
rdac dacsrc vdac 140k

* ENABLE CHAIN, CORE, SITES AND THE COMPARATOR AS VO1'S LOAD
xup_ena vdda vddl 0 ena ena_h ena_hb gyrat_level_up
xsense vdda vddl 0 ena_h en gyrat_vddl_sense
xcore vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines
xcmp vdda 0 en vpb vpc vo1 vdac low low low outb gyrat_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(vdda) v(vo1)
* Each start-up run lasts 39 us or more after its start (the supply's crossing of the low limit or
* the edge's end), so a core that has not settled by the end is given a lower bound above 20 us.
tran 20n 40u
wrdata startup_fast.txt v(vdda) v(vo1)
alterparam ramp = 1m
reset
tran 2u 1040u 0 0.2u
wrdata startup_slow.txt v(vdda) v(vo1)
alterparam ramp = 1u
alterparam logic = 0
reset
tran 20n 40u
wrdata startup_novddl.txt v(vo1)

* ENABLE INTO A SETTLED VDDA, THEN VDDL ARRIVING LATE
* Each run lasts 204 us after its edge, so that VO1's final value is read 200 us or more after it;
* the 0.2 us step limit keeps the long slow tail cheap.
alterparam logic = 1
alterparam enable_at = 20u
reset
save v(ena) v(vo1)
tran 20n 225u 0 0.2u
wrdata startup_enable.txt v(ena) v(vo1)
alterparam enable_at = 0
alterparam late = 20u
reset
save v(vddl) v(vo1)
tran 20n 225u 0 0.2u
wrdata startup_late_vddl.txt v(vddl) v(vo1)
.endc
.end
