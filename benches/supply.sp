Gyrat VO1 against the analog supply from 2.97 to 3.63 V
.include circuits/gyrat_lines.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* ENABLE AT 1.2 V, SITE A SELECTED AT 3.3 V, 1 KOHM SOURCES
vena enasrc 0 {vddl}
rena enasrc ena 1k
rsela vdda sela 1k
vlow lowsrc 0 0
rlow lowsrc low 1k
rselb lowsrc selb 1k
rselc lowsrc selc 1k
rseld lowsrc seld 1k

* DAC OUTPUT AS SEEN BY THE COMPARATOR: MID-SCALE TAP THROUGH THE TREE
vdacsrc dacsrc 0 0.510
rdac dacsrc vdac 140k

* ENABLE CHAIN, CORE, SITES AND THE COMPARATOR AS VO1'S LOAD
xup_ena vdda vddl 0 ena ena_h ena_hb gyrat_level_up
xsense vdda vddl 0 ena_h en gyrat_vddl_sense
xcore vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines
xcmp vdda 0 en vpb vpc vo1 vdac low low low outb gyrat_comparator

* The comparator's hold latch has a metastable solution, so the operating point is steered to outb high.
.nodeset v(xcmp.hold)=0 v(outb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(vo1)
dc vdda 2.95 3.65 0.01
wrdata supply.txt v(vo1)
.endc
.end
