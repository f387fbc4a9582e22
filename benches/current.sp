Gyrat supply current over one dithered conversion, sequencer as kit cells at transistor level
.include circuits/gyrat_top.spice
.include circuits/gyrat_lines.spice
.include build/seq/gyrat_seq_gates.spice

* SUPPLIES AND REFERENCE TAPS
vdda vdda 0 {vdd}
vddl vddl 0 {vddl}
vrefl reflsrc 0 0.254
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.766
rrefh refhsrc vrefh 1k

* START AT THE END OF THE POWER-UP WAIT
* The run begins in a low clock phase two cycles after the 48-cycle wait, with the flip-flops
* set to the states that Icarus gives for the same gate netlist (skip_cal high, enable high).
* The operating point then holds the powered, settled analog blocks with all four sites
* selected, as the wait leaves them. Simulating the wait itself at transistor level took over
* 20 minutes of CPU and stopped with "timestep too small" at a clock edge.
.include build/seq/current_state.ic

* CLOCK AND CONTROLS, 1 KOHM SOURCES WITH 2 NS EDGES
* read rises before the first clock edge, so one reading of site A against itself (a single
* conversion) starts at that edge
vclk clksrc 0 pulse(0 {vddl} 124n 2n 2n 248n 500n)
rclk clksrc clk 1k
vread readsrc 0 pwl(0 0 50n 0 52n {vddl})
rread readsrc read 1k
vhigh highsrc 0 {vddl}
rhigh highsrc high 1k
vlow lowsrc 0 0
rlow lowsrc low 1k

* SEQUENCER
xseq clk high high high read low low low low low low low low low low low low low low low low low low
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
* No decision is judged here, so the coarser tolerance costs nothing in the figure. A maximum
* step of 100 ns stopped the run with "timestep too small" at the clock's second rising edge.
* With 20 ns the run still stopped at a clock edge or the first DAC code change. A 1 Tohm
* shunt on every node (1 pA per volt), absolute tolerances of 1 nA and 0.1 mV and a charge
* tolerance of 0.1 pC, far below what is averaged here, once ran a copy of this deck through
* the conversion. On the present circuit they still stop at a clock edge.
.option klu reltol=1e-3 rshunt=1e12 abstol=1e-9 vntol=1e-4 chgtol=1e-13

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(busy) v(valid) i(vdda) i(vddl)
tran 20n 18.6u 0 20n
wrdata current.txt v(busy) v(valid) i(vdda) i(vddl)
.endc
.end
