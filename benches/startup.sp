Gyrat core start-up for analog supply ramps of 1 us and 1 ms, and with the logic supply absent
.param ramp=1u logic=1
.include circuits/gyrat_lines.spice

* SUPPLIES
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddl vddl 0 {logic*vddl}

* ENABLE AT 1.2 V AND ALL SITES SELECTED AS IN THE POWER-UP WAIT, 1 KOHM SOURCES
rena vddl ena 1k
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
xcmp vdda 0 en vpb vpc vo1 vdac low low outb gyrat_comparator

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(vdda) v(vo1)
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
.endc
.end
