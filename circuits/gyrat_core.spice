.subckt gyrat_core vdda vss en sela selb selc seld sa sb sc sd vo1 vo2 g1 vpb vpc
* MIRROR, REFERENCE SIDE
* low-voltage cascode: M1 drains into vpb, one PMOS gate below the supply
xmp_ref  nref vpb vdda vdda sg13_hv_pmos w=2u l=4u    ; unit, long for matching and low lambda
xmc_ref  vpb vpc nref vdda sg13_hv_pmos w=2u l=1u     ; cascode unit

* MIRROR, OUTPUT SIDE (M = 2)
xmp_out1 ncas vpb vdda vdda sg13_hv_pmos w=2u l=4u
xmp_out2 ncas vpb vdda vdda sg13_hv_pmos w=2u l=4u
xmc_out1 vo2 vpc ncas vdda sg13_hv_pmos w=2u l=1u
xmc_out2 vo2 vpc ncas vdda sg13_hv_pmos w=2u l=1u

* CASCODE BIAS
* vpc sits one unit VSG plus I1 times rbias below the supply, so each unit keeps about
* 0.37 V across it; a copy of M1 on the shared degeneration draws the leg's current
xmp_bias nbias nbias vdda vdda sg13_hv_pmos w=2u l=4u
xrbias nbias vpc vss rhigh w=0.5u l=250u              ; 1.5 times rdeg, so each unit keeps a resistor ratio times VX
xm1_bias vpc g1 ndeg vss sg13_hv_nmos w=2u l=2u

* LOOP
* g1 is M1's gate, joined to vo2 at the top level; the loop bench opens the loop there
xm1 vpb g1 ndeg vss sg13_hv_nmos w=2u l=2u           ; inverse-Widlar device
xrdeg ndeg vss vss rhigh w=0.5u l=167u               ; carries M1 and its bias copy, about 0.46 Mohm
xm2 vo2 vo2 vo1 vss sg13_hv_nmos w=5u l=1u            ; bulk grounded, sees VO1 as source-bulk bias

* SITE SWITCHES
xsa vo1 sela sa vss sg13_hv_nmos w=2u l=0.45u
xsb vo1 selb sb vss sg13_hv_nmos w=2u l=0.45u
xsc vo1 selc sc vss sg13_hv_nmos w=2u l=0.45u
xsd vo1 seld sd vss sg13_hv_nmos w=2u l=0.45u

* CURVATURE CORRECTION
* A share of I2 that rises as exp(-dV/(n*Ut)) bends ln I2 upward at the hot end, which
* cancels the bow of M3's threshold. dV is a copy of I1 across rcorr, so it is a
* resistor ratio times VX, and md and mr are of one type, so the threshold's process
* shift largely cancels in the exponent.
xmf_pa nf vpb vdda vdda sg13_hv_pmos w=1u l=4u        ; feed, one mirror unit as two halves like the drawn reference
xmf_pb nf vpb vdda vdda sg13_hv_pmos w=1u l=4u
xmf_ca gd vpc nf vdda sg13_hv_pmos w=1u l=1u
xmf_cb gd vpc nf vdda sg13_hv_pmos w=1u l=1u
xmd gd gd vss vss sg13_hv_nmos w=16u l=8u             ; long pair for matching, since their split sets dV
xmk gr gd vss vss sg13_hv_nmos w=16u l=8u              ; sinks half the feed through rcorr
xrcorr gd gr vss rhigh w=0.5u l=170u                  ; sets dV, hence the curvature
xmr nsh gr vss vss sg13_hv_nmos w=66u l=4u ng=3       ; weakly inverted, gate dV below md's
xms_d nsh nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o1 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u       ; eight units return the share to vo2
xms_o2 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o3 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o4 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o5 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o6 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o7 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u
xms_o8 vo2 nsh vdda vdda sg13_hv_pmos w=2u l=4u

* ENABLE
xinv_p enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xoff_pb vpb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u   ; mirror off while disabled
xoff_pc vpc en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoff_sh nsh en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoff_o2 vo2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* START-UP
* weak pull-up on nx; the injector follows nx into VO2 until the mirror runs and feeds md,
* whose copy then pulls nx down whatever the number of sites selected
xst_pu1 nst1 enb vdda vdda sg13_hv_pmos w=0.3u l=100u
xst_pu2 nx enb nst1 vdda sg13_hv_pmos w=0.3u l=100u
xst_kill nx gd vss vss sg13_hv_nmos w=60u l=4u ng=3  ; about four times md's current
xst_inj vdda nx vo2 vss sg13_hv_nmos w=1u l=1u
xst_off nx enb vss vss sg13_hv_nmos w=0.5u l=0.5u
* nsh comes out of the off state at VDDA, and the weakly inverted share alone would take 20 us at
* ss_cold to pull it down to its running value; while nx is high nsh is pulled low instead, and
* from below the share's diode brings it up to its running value within a microsecond
xst_sh nsh nx vss vss sg13_hv_nmos w=0.5u l=0.5u

* FILTER CAPACITORS
xcvo2 vo2 vss cap_cmim w=20u l=20u           ; 0.6 pF holds the loop gain under its DC value at high frequency
* about 2 pF on VO1 for noise, as four units because the kit's MIM generator stops at 30 um
xcvo1a vo1 vss cap_cmim w=18u l=18u
xcvo1b vo1 vss cap_cmim w=18u l=18u
xcvo1c vo1 vss cap_cmim w=18u l=18u
xcvo1d vo1 vss cap_cmim w=18u l=18u

.ends
