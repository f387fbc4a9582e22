Gyrat sequencer as kit cells at transistor level over two settle cycles and one search
.include logic_setup.spice
.include build/seq/gyrat_seq_gates.spice

* SUPPLIES
* The sequencer has a VDDL source of its own; the clock buffers and the up-shifters that load it
* draw from others.
vlogic vlogic 0 {vddl}
vclock vclock 0 {vddl}
vdda vdda 0 {vdd}
vshift vshift 0 {vddl}

* CLOCK
* A sine through two kit buffers, so that no source breakpoint falls on a clock edge. Its rising
* crossings follow the state capture's edges, 200 ns into the run and every 500 ns.
vsine sinesrc 0 sin({vddl/2} {vddl/2} 2meg 0 0 -144)
rsine sinesrc sine 1k
xclk1 clkmid sine vclock 0 sg13g2_buf_1
xclk2 clk clkmid vclock 0 sg13g2_buf_4

* SEQUENCER, INPUT TIES, DECISIONS AND START STATE
* logic_stimulus.spice holds the instance, the inputs at their captured levels through 1 kohm
* and the first run's decisions; logic_state.spice every net's value and the flip-flops' storage
* nodes from Icarus at the run's start.
.include logic_stimulus.spice
.include logic_state.spice

* UP-SHIFTER LOADS
xup_ena vdda vshift 0 en_a ena_h ena_hb gyrat_level_up
xup_sel0 vdda vshift 0 sel_0 sela sela_b gyrat_level_up
xup_sel1 vdda vshift 0 sel_1 selb selb_b gyrat_level_up
xup_sel2 vdda vshift 0 sel_2 selc selc_b gyrat_level_up
xup_sel3 vdda vshift 0 sel_3 seld seld_b gyrat_level_up
xup_dac0 vdda vshift 0 dac_0 d0 d0b gyrat_level_up
xup_dac1 vdda vshift 0 dac_1 d1 d1b gyrat_level_up
xup_dac2 vdda vshift 0 dac_2 d2 d2b gyrat_level_up
xup_dac3 vdda vshift 0 dac_3 d3 d3b gyrat_level_up
xup_dac4 vdda vshift 0 dac_4 d4 d4b gyrat_level_up
xup_dac5 vdda vshift 0 dac_5 d5 d5b gyrat_level_up
xup_dac6 vdda vshift 0 dac_6 d6 d6b gyrat_level_up
xup_dac7 vdda vshift 0 dac_7 d7 d7b gyrat_level_up
xup_dac8 vdda vshift 0 dac_8 d8 d8b gyrat_level_up
xup_strobe vdda vshift 0 strobe strobe_h strobe_hb gyrat_level_up
xup_dither vdda vshift 0 dither dither_h dither_hb gyrat_level_up
xup_dither_quarter vdda vshift 0 dither_quarter dither_quarter_h dither_quarter_hb gyrat_level_up

* SOLVER SETTINGS
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames=false
save v(clk) i(vlogic)
tran 1n 6.075u 0 5n
let tend = time[length(time)-1]
echo "logic_end_s = $&tend"
wrdata current_logic.txt v(clk) i(vlogic)
rusage cputime
.endc
.end
