Gyrat supply current over one dithered conversion, sequencer as kit cells at transistor level
.include circuits/gyrat_top.spice
.include circuits/gyrat_lines.spice
.include build/seq/gyrat_seq_gates.spice

* SUPPLIES AND REFERENCE TAPS
* VDDL is up from the start, with reset low, because the sequencer's cells stop ngspice with
* "timestep too small" while a supply ramp holds them near 0.3 V. VDDA ramps after it.
vdda vdda 0 pwl(0 0 1u 0 2u {vdd})
vddl vddl 0 {vddl}
vrefl reflsrc 0 0.35
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.862
rrefh refhsrc vrefh 1k

* CLOCK AND CONTROLS, 1 KOHM SOURCES WITH 2 NS EDGES
* skip_cal high, then one reading with both sites A: a single conversion after the 49-cycle wait
vclk clksrc 0 pulse(0 {vddl} 1.25u 2n 2n 248n 500n)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 3u 0 3.002u {vddl})
rrst rstsrc rst 1k
vread readsrc 0 pwl(0 0 28.1u 0 28.102u {vddl} 29.1u {vddl} 29.102u 0)
rread readsrc read 1k
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
vlow lowsrc 0 0
rlow lowsrc low 1k

* SEQUENCER
xseq clk rst high high read low low low low low low low low low low low low low low low low low low
+ rdata10 rdata9 rdata8 rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+ grad12 grad11 grad10 grad9 grad8 grad7 grad6 grad5 grad4 grad3 grad2 grad1 grad0
+ read11 read10 read9 read8 read7 read6 read5 read4 read3 read2 read1 read0
+ busy caldone valid over sel3 sel2 sel1 sel0 dac8 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ strobe dither ena decision vddl 0 gyrat_seq_gates

* GYRAT
xtop vdda vddl 0 vrefl vrefh sel0 sel1 sel2 sel3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+ strobe dither ena decision vo1 gyrat_top

* SOLVER SETTINGS
* A relative tolerance of 1e-3 halves the Newton iterations of the sequencer's 8000 transistors.
* No decision is judged here, so the coarser tolerance costs nothing in the figure. Switching
* tolerances after the reset with stop and resume ended the run with "timestep too small" at
* the next clock edges, as did ngspice's defaults.
.option klu reltol=1e-3

.control
set num_threads=1
save v(busy) v(valid) v(vo1) v(vddl) i(vdda) i(vddl)
tran 20n 50u 0 100n
let half = 0.5*v(vddl)[length(v(vddl))-1]
meas tran start when v(busy)=$&half rise=1 td=28u
meas tran done when v(busy)=$&half fall=1 td=29u
meas tran ia avg i(vdda) from=$&start to=$&done
meas tran il avg i(vddl) from=$&start to=$&done
let conversion = (done - start)*1e6
let total = -(ia + il)*1e6
let analog = -ia*1e6
let logic = -il*1e6
echo "conversion_us = $&conversion"
echo "supply_ua = $&total"
echo "analog_ua = $&analog"
echo "logic_ua = $&logic"
.endc
.end
