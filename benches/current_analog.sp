Gyrat analog supply current over the first conversion of a reading, sequencer through d_cosim
.include analog_setup.spice
.include circuits/gyrat_top.spice
.include circuits/gyrat_lines.spice

* SUPPLIES AND REFERENCE TAPS
* The up-shifters and the other VDDL cells of the analog blocks draw from vddl, the kit buffers
* that stand in for the sequencer's output cells from vbuf.
vdda vdda 0 pwl(0 0 1u {vdd})
vddl vddl 0 pwl(0 0 1u {vddl})
vbuf vbuf 0 pwl(0 0 1u {vddl})
vrefl reflsrc 0 0.254
rrefl reflsrc vrefl 1k
vrefh refhsrc 0 0.766
rrefh refhsrc vrefh 1k

* CLOCK AND CONTROLS, 1 KOHM SOURCES WITH 2 NS EDGES
* skip_cal and the second-run input are high: the firmware model writes back the offsets of
* offsets.txt during the power-up wait and then reads site B against site A.
vclk clksrc 0 pulse(0 {vddl} 250n 2n 2n 248n 500n)
rclk clksrc clk 1k
vrst rstsrc 0 pwl(0 0 2u 0 2.002u {vddl})
rrst rstsrc rst 1k
ven ensrc 0 pwl(0 0 1.5u 0 1.502u {vddl})
ren ensrc en 1k
vskip skipsrc 0 {vddl}
rskip skipsrc skip 1k
vrun runsrc 0 {vddl}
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
+ dac0_d strobe_d dither_d dither_quarter_d busy_d]
+ [ena_q sel3_q sel2_q sel1_q sel0_q dac8_q dac7_q dac6_q dac5_q dac4_q dac3_q dac2_q dac1_q dac0_q
+ strobe_q dither_q dither_quarter_q busy] to_analog

* SEQUENCER OUTPUT CELLS, KIT BUFFERS ON VBUF
xbuf_ena ena ena_q vbuf 0 sg13g2_buf_1
xbuf_sel0 sel0 sel0_q vbuf 0 sg13g2_buf_1
xbuf_sel1 sel1 sel1_q vbuf 0 sg13g2_buf_1
xbuf_sel2 sel2 sel2_q vbuf 0 sg13g2_buf_1
xbuf_sel3 sel3 sel3_q vbuf 0 sg13g2_buf_1
xbuf_dac0 dac0 dac0_q vbuf 0 sg13g2_buf_1
xbuf_dac1 dac1 dac1_q vbuf 0 sg13g2_buf_1
xbuf_dac2 dac2 dac2_q vbuf 0 sg13g2_buf_1
xbuf_dac3 dac3 dac3_q vbuf 0 sg13g2_buf_1
xbuf_dac4 dac4 dac4_q vbuf 0 sg13g2_buf_1
xbuf_dac5 dac5 dac5_q vbuf 0 sg13g2_buf_1
xbuf_dac6 dac6 dac6_q vbuf 0 sg13g2_buf_1
xbuf_dac7 dac7 dac7_q vbuf 0 sg13g2_buf_1
xbuf_dac8 dac8 dac8_q vbuf 0 sg13g2_buf_1
xbuf_strobe strobe strobe_q vbuf 0 sg13g2_buf_1
xbuf_dither dither dither_q vbuf 0 sg13g2_buf_1
xbuf_dither_quarter dither_quarter dither_quarter_q vbuf 0 sg13g2_buf_1

* DECISION LOAD
* the sequencer's input seen by the down-shifter, as in the gate netlist
xdecision_load decision_b decision vbuf 0 sg13g2_inv_1

* GYRAT
xtop vdda vddl 0 vrefl vrefh sel0 sel1 sel2 sel3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+ strobe dither dither_quarter ena decision vo1 gyrat_top

* SOLVER SETTINGS
* The system testbench's: ngspice's defaults through the supply ramp, then a charge tolerance of
* 0.1 pC and a truncation test of 7 through xtrtol, since XSPICE otherwise forces trtol to 1.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(clk) v(busy) v(decision) i(vdda) i(vddl) i(vbuf)
stop when time=1.2u
tran 20n 45.7u 0 100n
option chgtol=1e-13
set xtrtol=7
resume
let tend = time[length(time)-1]
echo "analog_end_s = $&tend"
if tend < 45.69u
  echo "error: the analog run stopped at $&tend s"
  quit 1
end
wrdata current_analog.txt v(clk) v(busy) v(decision) i(vdda) i(vddl) i(vbuf)
.endc
.end
