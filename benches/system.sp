Gyrat whole circuit: calibration, an isothermal reading, then site B 10 C above site A
.param second=0
* the second run heats B by 10 C, or cools A by 10 C where B would leave the -40 to 125 C range
.param trise_a={tdie > 115 ? -10*second : 0} trise_b={tdie > 115 ? 0 : 10*second}

.include circuits/gyrat_top.spice
.include circuits/gyrat_lines.spice

* SUPPLIES AND REFERENCE TAPS
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
vrefl reflsrc 0 0.254
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.766
rrefh refhsrc vrefh 1k

* CLOCK AND CONTROLS, 1 KOHM SOURCES WITH 2 NS EDGES
vclk clksrc 0 pulse(0 {vddl} 250n 2n 2n 248n 500n)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 2u 0 2.002u {vddl})
rrst rstsrc rst 1k
ven ensrc 0 pwl(0 0 1.5u 0 1.502u {vddl})
ren ensrc en 1k
vskip skipsrc 0 {second*vddl}
rskip skipsrc skip 1k
vrun runsrc 0 {second*vddl}
rrun runsrc run 1k

* SEQUENCER AND FIRMWARE MODEL THROUGH D_COSIM
.model to_logic adc_bridge in_low={0.5*vddl} in_high={0.5*vddl}
.model to_analog dac_bridge out_low=0 out_high={vddl} out_undef={0.5*vddl} t_rise=1n t_fall=1n
.model sequencer d_cosim simulation="$ROOT/build/seq/gyrat_seq_cosim.so"
ain [clk rst en skip run decision] [clk_d rst_d en_d skip_d run_d dec_d] to_logic
aseq [clk_d rst_d en_d skip_d run_d dec_d]
+ [ena_d sel3_d sel2_d sel1_d sel0_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d dac0_d
+ strobe_d dither_d dither_quarter_d busy_d caldone_d valid_d over_d] sequencer
aout [ena_d sel3_d sel2_d sel1_d sel0_d dac8_d dac7_d dac6_d dac5_d dac4_d dac3_d dac2_d dac1_d
+ dac0_d strobe_d dither_d dither_quarter_d]
+ [ena_q sel3_q sel2_q sel1_q sel0_q dac8_q dac7_q dac6_q dac5_q dac4_q dac3_q dac2_q dac1_q dac0_q
+ strobe_q dither_q dither_quarter_q] to_analog

* SEQUENCER OUTPUT CELLS, KIT BUFFERS ON VDDL
xbuf_ena ena ena_q vddl 0 sg13g2_buf_1
xbuf_sel0 sel0 sel0_q vddl 0 sg13g2_buf_1
xbuf_sel1 sel1 sel1_q vddl 0 sg13g2_buf_1
xbuf_sel2 sel2 sel2_q vddl 0 sg13g2_buf_1
xbuf_sel3 sel3 sel3_q vddl 0 sg13g2_buf_1
xbuf_dac0 dac0 dac0_q vddl 0 sg13g2_buf_1
xbuf_dac1 dac1 dac1_q vddl 0 sg13g2_buf_1
xbuf_dac2 dac2 dac2_q vddl 0 sg13g2_buf_1
xbuf_dac3 dac3 dac3_q vddl 0 sg13g2_buf_1
xbuf_dac4 dac4 dac4_q vddl 0 sg13g2_buf_1
xbuf_dac5 dac5 dac5_q vddl 0 sg13g2_buf_1
xbuf_dac6 dac6 dac6_q vddl 0 sg13g2_buf_1
xbuf_dac7 dac7 dac7_q vddl 0 sg13g2_buf_1
xbuf_dac8 dac8 dac8_q vddl 0 sg13g2_buf_1
xbuf_strobe strobe strobe_q vddl 0 sg13g2_buf_1
xbuf_dither dither dither_q vddl 0 sg13g2_buf_1
xbuf_dither_quarter dither_quarter dither_quarter_q vddl 0 sg13g2_buf_1

* DECISION LOAD
* the sequencer's input seen by the down-shifter, as in the gate netlist
xdecision_load decision_b decision vddl 0 sg13g2_inv_1

* GYRAT
xtop vdda vddl 0 vrefl vrefh sel0 sel1 sel2 sel3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+ strobe dither dither_quarter ena decision vo1 gyrat_top trise_a={trise_a} trise_b={trise_b}

* SOLVER SETTINGS
* The DAC's 1022 switches take 85 % of every Newton iteration, and a search cycle needs about 200
* time points. A charge tolerance of 0.1 pC and a looser truncation test (xtrtol, since XSPICE
* otherwise forces trtol to 1) keep a run near 40 minutes, but during the supply ramp they stop
* some mismatch samples with "timestep too small", so the first 1.2 us of each run keep ngspice's
* defaults. With xtrtol at 20, two of four runs at tt stopped the same way at a latch decision in
* site A's dithered search, so it is 7.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(vo1) v(vrefl) v(vrefh)

* FIRST RUN: CALIBRATION AND AN ISOTHERMAL READING
echo "system: run 1"
stop when time=1.2u
tran 20n 141u 0 100n
option chgtol=1e-13
set xtrtol=7
resume
let tend = time[length(time)-1]
if tend < 140.9u
  echo "system: run 1 stopped at $&tend s"
  quit 1
end
wrdata system_run1.txt v(vo1) v(vrefl) v(vrefh)

* SECOND RUN: SAME MISMATCH DRAW, ONE SITE MOVED BY 10 C, SKIP_CAL AND OFFSETS WRITTEN BACK
delete all
alterparam second = 1
reset
option chgtol=1e-14
set xtrtol=1
echo "system: run 2"
stop when time=1.2u
tran 20n 70u 0 100n
option chgtol=1e-13
set xtrtol=7
resume
let tend = time[length(time)-1]
if tend < 69.9u
  echo "system: run 2 stopped at $&tend s"
  quit 1
end
wrdata system_run2.txt v(vo1) v(vrefl) v(vrefh)
.endc
.end
