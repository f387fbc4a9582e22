Gyrat VO1 against die temperature at each site, and a site-only temperature step
.param sel_a=1 sel_b=0 sel_c=0 sel_d=0 step_a=0
.include circuits/gyrat_lines.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}

* ENABLE AT 1.2 V AND SITE SELECTS AT 3.3 V, 1 KOHM SOURCES
vena enasrc 0 {vddl}
rena enasrc ena 1k
vsela sasrc 0 {sel_a*vdd}
rsela sasrc sela 1k
vselb sbsrc 0 {sel_b*vdd}
rselb sbsrc selb 1k
vselc scsrc 0 {sel_c*vdd}
rselc scsrc selc 1k
vseld sdsrc 0 {sel_d*vdd}
rseld sdsrc seld 1k
vlow lowsrc 0 0
rlow lowsrc low 1k

* DAC OUTPUT AS SEEN BY THE COMPARATOR: MID-SCALE TAP THROUGH THE TREE
vdacsrc dacsrc 0 0.510
rdac dacsrc vdac 140k

* ENABLE CHAIN, CORE, SITES AND THE COMPARATOR AS VO1'S LOAD
xup_ena vdda vddl 0 ena ena_h ena_hb gyrat_level_up
xsense vdda vddl 0 ena_h en gyrat_vddl_sense
xcore vdda 0 en sela selb selc seld sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core
xlines sa sb sc sd 0 gyrat_lines trise_a={step_a}
xcmp vdda 0 en vpb vpc vo1 vdac low low low outb gyrat_comparator

* The comparator's hold latch has a metastable solution, so the operating point is steered to outb high.
.nodeset v(xcmp.hold)=0 v(outb)={vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(vo1)

* SITE-ONLY STEP ON SITE A AT THE CORNER'S TEMPERATURE
* echo gives six digits, 0.04 % of the 2.5 mV step as a difference of two values, so the change
* is taken from the vectors and written in microvolts
op
let vo1_cold = v(vo1)
alterparam step_a = 2
reset
op
let change_uv = (op1.vo1_cold - v(vo1)) * 1e6
echo "2 $&op1.vo1_cold $&change_uv" > site_step.txt
alterparam step_a = 0

* WHOLE-DIE SWEEP, EACH SITE SELECTED ALONE
reset
dc temp -40 125 5
wrdata linearity_a.txt v(vo1)
alterparam sel_a = 0
alterparam sel_b = 1
reset
dc temp -40 125 5
wrdata linearity_b.txt v(vo1)
alterparam sel_b = 0
alterparam sel_c = 1
reset
dc temp -40 125 5
wrdata linearity_c.txt v(vo1)
alterparam sel_c = 0
alterparam sel_d = 1
reset
dc temp -40 125 5
wrdata linearity_d.txt v(vo1)
.endc
.end
