.subckt gyrat_top vdda vddl vss vrefl vrefh sel0 sel1 sel2 sel3 dac0 dac1 dac2 dac3 dac4 dac5 dac6 dac7 dac8
+ strobe dither dither_quarter ena decision vo1 trise_a=0 trise_b=0 trise_c=0 trise_d=0
* UP-SHIFTERS
xup_ena vdda vddl vss ena ena_h ena_hb gyrat_level_up
xup_sel0 vdda vddl vss sel0 sela sela_b gyrat_level_up
xup_sel1 vdda vddl vss sel1 selb selb_b gyrat_level_up
xup_sel2 vdda vddl vss sel2 selc selc_b gyrat_level_up
xup_sel3 vdda vddl vss sel3 seld seld_b gyrat_level_up
xup_dac0 vdda vddl vss dac0 d0 d0b gyrat_level_up
xup_dac1 vdda vddl vss dac1 d1 d1b gyrat_level_up
xup_dac2 vdda vddl vss dac2 d2 d2b gyrat_level_up
xup_dac3 vdda vddl vss dac3 d3 d3b gyrat_level_up
xup_dac4 vdda vddl vss dac4 d4 d4b gyrat_level_up
xup_dac5 vdda vddl vss dac5 d5 d5b gyrat_level_up
xup_dac6 vdda vddl vss dac6 d6 d6b gyrat_level_up
xup_dac7 vdda vddl vss dac7 d7 d7b gyrat_level_up
xup_dac8 vdda vddl vss dac8 d8 d8b gyrat_level_up
xup_strobe vdda vddl vss strobe strobe_h strobe_hb gyrat_level_up
xup_dither vdda vddl vss dither dither_h dither_hb gyrat_level_up
xup_dither_quarter vdda vddl vss dither_quarter dither_quarter_h dither_quarter_hb gyrat_level_up

* ENABLE, HELD OFF WITHOUT VDDL
xsense vdda vddl vss ena_h en gyrat_vddl_sense

* CORE, M1'S GATE CLOSED ON VO2
xcore vdda vss en sela selb selc seld sa sb sc sd vo1 vo2 vo2 vpb vpc gyrat_core

* SITES ON THEIR LINES
xlines sa sb sc sd vss gyrat_lines trise_a={trise_a} trise_b={trise_b} trise_c={trise_c} trise_d={trise_d}

* CONVERSION
xdac vrefl vrefh d0 d1 d2 d3 d4 d5 d6 d7 d8 d0b d1b d2b d3b d4b d5b d6b d7b d8b vdac vss gyrat_dac
xcmp vdda vss en vpb vpc vo1 vdac strobe_h dither_h dither_quarter_h cmp_outb gyrat_comparator
xdown vddl vss cmp_outb decision gyrat_level_down
* ESTIMATED WIRE LOADS
* Metal2 at 20 fF per 100 um. DAC gate lines run the length of the switch tree (500 um), selects
* reach the core's switches (150 um), strobe and both dither lines the comparator (150 um), and en_a the VDDL
* detector (100 um), whose output en runs to the core and the comparator (300 um).
cw_d0 d0 vss 100f
cw_d0b d0b vss 100f
cw_d1 d1 vss 100f
cw_d1b d1b vss 100f
cw_d2 d2 vss 100f
cw_d2b d2b vss 100f
cw_d3 d3 vss 100f
cw_d3b d3b vss 100f
cw_d4 d4 vss 100f
cw_d4b d4b vss 100f
cw_d5 d5 vss 100f
cw_d5b d5b vss 100f
cw_d6 d6 vss 100f
cw_d6b d6b vss 100f
cw_d7 d7 vss 100f
cw_d7b d7b vss 100f
cw_d8 d8 vss 100f
cw_d8b d8b vss 100f
cw_sela sela vss 30f
cw_selb selb vss 30f
cw_selc selc vss 30f
cw_seld seld vss 30f
cw_strobe strobe_h vss 30f
cw_dither dither_h vss 30f
cw_dither_quarter dither_quarter_h vss 30f
cw_ena ena_h vss 20f
cw_en en vss 60f
.ends
