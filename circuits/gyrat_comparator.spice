.subckt gyrat_comparator vdda vss en vpb vpc inp inn strobe dither dither_quarter outb

* CONTROL
xenb_n enb en vss vss sg13_hv_nmos w=0.5u l=0.45u
xenb_p enb en vdda vdda sg13_hv_pmos w=1u l=0.4u

* latch clock, low while strobe and en are both high
xclk_na clkb strobe clk_mid vss sg13_hv_nmos w=1u l=0.45u
xclk_nb clk_mid en vss vss sg13_hv_nmos w=1u l=0.45u
xclk_pa clkb strobe vdda vdda sg13_hv_pmos w=1u l=0.4u
xclk_pb clkb en vdda vdda sg13_hv_pmos w=1u l=0.4u

xdib_n ditherb dither vss vss sg13_hv_nmos w=0.5u l=0.45u
xdib_p ditherb dither vdda vdda sg13_hv_pmos w=1u l=0.4u
xdis_n dithers ditherb vss vss sg13_hv_nmos w=0.5u l=0.45u
xdis_p dithers ditherb vdda vdda sg13_hv_pmos w=1u l=0.4u
xdqb_n quarterb dither_quarter vss vss sg13_hv_nmos w=0.5u l=0.45u
xdqb_p quarterb dither_quarter vdda vdda sg13_hv_pmos w=1u l=0.4u
xdqs_n quarters quarterb vss vss sg13_hv_nmos w=0.5u l=0.45u
xdqs_p quarters quarterb vdda vdda sg13_hv_pmos w=1u l=0.4u

* PREAMPLIFIER
xtail_b tail_b vpb vdda vdda sg13_hv_pmos w=24u l=4u ng=12  ; twelve core mirror units, 6 uA, for the pair's noise
xtail_c tail_c vpc tail_b vdda sg13_hv_pmos w=24u l=1u ng=12
xtail_e tail enb tail_c vdda sg13_hv_pmos w=6u l=0.4u

* The pair sits in its own well tied to the tail, which keeps the tail cascode saturated up to 0.9 V common mode.
xin_p pre_p inp tail tail sg13_hv_pmos w=32u l=1u ng=4  ; 3-sigma pair offset about 3.4 mV
xin_n pre_n inn tail tail sg13_hv_pmos w=32u l=1u ng=4

* Each dummy, gate on one input and drain and source on the opposite output, cancels the input device's
* gate-drain overlap, so the outputs' swing after a saturating step no longer kicks that input through it.
* It stays off, in a well on vdda so that its gate-bulk capacitance sees a quiet node.
xneutral_p pre_n inp pre_n vdda sg13_hv_pmos w=16u l=1u ng=4  ; two 16 um edges, one input drain's 5.5 fF
xneutral_n pre_p inn pre_p vdda sg13_hv_pmos w=16u l=1u ng=4  ; two 16 um edges, one input drain's 5.5 fF

* Each load is tapped about 21 kohm above vss, where the dither currents enter. The leg below the tap is
* rhigh, whose falling resistance with temperature cancels the rise of the pair's I/gm, so the step stays
* near 0.5 LSB at every corner instead of running from 0.37 LSB cold to 0.63 LSB hot.
xload_pt pre_p tap_p vss rppd w=0.5u l=251.7u
xload_pb tap_p vss vss rhigh w=2u l=30.5u  ; sets the half-LSB step
xload_nt pre_n tap_n vss rppd w=0.5u l=251.7u
xload_nb tap_n vss vss rhigh w=2u l=30.5u

* DITHER
* One core mirror unit split into 32 equal parts: six of them (about 94 nA) make the half-LSB leg,
* three the quarter-LSB leg, and the rest is dumped. Each leg is steered into the tap of one load or the
* other, so a step is a ratio of currents times I/gm of the pair times the tap's share of the load, and
* follows no bias level. The source is four times a unit's area (same W/L) and the split as large, to cut
* their mismatch.
xsplit_b split_b vpb vdda vdda sg13_hv_pmos w=4u l=8u
xsplit_c split_c vpc split_b vdda sg13_hv_pmos w=2u l=1u
xsplit_e split enb split_c vdda sg13_hv_pmos w=2u l=0.4u
xfine fine vss split vdda sg13_hv_pmos w=6u l=8u ng=6  ; six parts of 32
xquarter quarter vss split vdda sg13_hv_pmos w=3u l=8u ng=3  ; three parts of 32
xdump vss vss split vdda sg13_hv_pmos w=23u l=8u ng=23

* dither high feeds the inn side, as if inp were higher
xsteer_n fine dithers tap_n vss sg13_hv_nmos w=1u l=0.45u
xsteer_p fine ditherb tap_p vss sg13_hv_nmos w=1u l=0.45u
xsteer_qn quarter quarters tap_n vss sg13_hv_nmos w=1u l=0.45u
xsteer_qp quarter quarterb tap_p vss sg13_hv_nmos w=1u l=0.45u

* BANDWIDTH
* 37 fF across the outputs cuts the preamplifier's bandwidth for noise. After a saturating step
* (near 120 mV of input) the outputs must recover to well under 0.1 LSB input-referred in the 243 ns
* before the latch fires, which bounds it: 54 fF left 0.10 LSB at ss_cold.
xcpre pre_p pre_n cap_cmim w=5u l=5u

* SECOND STAGE
* Isolates the inputs from the latch, whose top node swings about 2 V at each strobe edge. Without it the
* kick reached inp and inn at 0.2 to 0.4 V and, through their unequal source impedances, made a 3 mV offset.
xsecond_b second_b vpb vdda vdda sg13_hv_pmos w=16u l=4u ng=8  ; eight units, 4 uA
xsecond_c second_c vpc second_b vdda sg13_hv_pmos w=16u l=1u ng=8
xsecond_e second enb second_c vdda sg13_hv_pmos w=4u l=0.4u
xsecond_p latch_p pre_p second second sg13_hv_pmos w=8u l=1u ng=2
xsecond_n latch_n pre_n second second sg13_hv_pmos w=8u l=1u ng=2
xload2_p latch_p vss vss rppd w=0.5u l=291u
xload2_n latch_n vss vss rppd w=0.5u l=291u

* LATCH
* PMOS-input strong-arm latch, reset low while clkb is high; o1 rises when inp is above inn.
xlatch_t top clkb vdda vdda sg13_hv_pmos w=2u l=0.4u
xlatch_ip x1 latch_n top vdda sg13_hv_pmos w=2u l=0.5u  ; small, to limit kickback
xlatch_in x2 latch_p top vdda sg13_hv_pmos w=2u l=0.5u
xlatch_p1 o1 o2 x1 vdda sg13_hv_pmos w=2u l=0.4u
xlatch_p2 o2 o1 x2 vdda sg13_hv_pmos w=2u l=0.4u
xlatch_n1 o1 o2 vss vss sg13_hv_nmos w=1u l=0.45u
xlatch_n2 o2 o1 vss vss sg13_hv_nmos w=1u l=0.45u
xreset_o1 o1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
xreset_o2 o2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
xreset_x1 x1 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u
xreset_x2 x2 clkb vss vss sg13_hv_nmos w=0.5u l=0.45u

* HOLD
* o1 and o2 see identical chains of three inverters. With about 2.5 V of overdrive on the latch pair, a
* few percent of load imbalance shifts the threshold by millivolts. With one inverter, the set-reset
* latch's state changed the load that o1 and o2 saw and made each decision favour the opposite of the
* last by about 0.1 LSB. Two more inverters on each side isolate it.
xbuf1_n set_1 o1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf1_p set_1 o1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbuf2_n reset_1 o2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf2_p reset_1 o2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbuf3_n set_2 set_1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf3_p set_2 set_1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbuf4_n reset_2 reset_1 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf4_p reset_2 reset_1 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbuf5_n set_b set_2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf5_p set_b set_2 vdda vdda sg13_hv_pmos w=1u l=0.4u
xbuf6_n reset_b reset_2 vss vss sg13_hv_nmos w=0.5u l=0.45u
xbuf6_p reset_b reset_2 vdda vdda sg13_hv_pmos w=1u l=0.4u

* NAND set-reset latch, outb forced high while en is low
xhold_n1 hold set_b hold_a vss sg13_hv_nmos w=1u l=0.45u
xhold_n2 hold_a outb vss vss sg13_hv_nmos w=1u l=0.45u
xhold_p1 hold set_b vdda vdda sg13_hv_pmos w=1u l=0.4u
xhold_p2 hold outb vdda vdda sg13_hv_pmos w=1u l=0.4u

xout_n1 outb reset_b out_a vss sg13_hv_nmos w=1.5u l=0.45u
xout_n2 out_a hold out_b vss sg13_hv_nmos w=1.5u l=0.45u
xout_n3 out_b en vss vss sg13_hv_nmos w=1.5u l=0.45u
xout_p1 outb reset_b vdda vdda sg13_hv_pmos w=1u l=0.4u
xout_p2 outb hold vdda vdda sg13_hv_pmos w=1u l=0.4u
xout_p3 outb en vdda vdda sg13_hv_pmos w=1u l=0.4u

* WIRING
cwire_p latch_p vss 5f  ; estimated wire load
cwire_n latch_n vss 5f  ; estimated wire load
cwire_o outb vss 5f  ; estimated wire load of the route to the down-shifter
.ends gyrat_comparator
