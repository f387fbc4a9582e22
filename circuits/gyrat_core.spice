.subckt gyrat_core vdda vss en sela selb selc seld sa sb sc sd vo1 vo2 g1 vpb vpc
* MIRROR, REFERENCE SIDE
* stacked diodes give the output cascode its gate with no extra bias leg
xmp_ref  vpb vpb vdda vdda sg13_hv_pmos w=2u l=4u     ; unit, long for matching and low lambda
xmc_ref  vpc vpc vpb  vdda sg13_hv_pmos w=2u l=1u     ; cascode unit
* MIRROR, OUTPUT SIDE (M = 2)
xmp_out1 ncas vpb vdda vdda sg13_hv_pmos w=2u l=4u
xmp_out2 ncas vpb vdda vdda sg13_hv_pmos w=2u l=4u
xmc_out1 vo2 vpc ncas vdda sg13_hv_pmos w=2u l=1u
xmc_out2 vo2 vpc ncas vdda sg13_hv_pmos w=2u l=1u

* LOOP
* g1 is M1's gate, joined to vo2 at the top level; the loop bench opens the loop there
xm1 vpc g1 ndeg vss sg13_hv_nmos w=2u l=2u           ; inverse-Widlar device, runs well above M2/M3 current density
xrdeg ndeg vss vss rhigh w=0.5u l=400u               ; degeneration, its -0.23 %/K tracks the fall of VGS2+VGS3-VGS1
xm2 vo2 vo2 vo1 vss sg13_hv_nmos w=5u l=1u            ; bulk grounded, sees VO1 as source-bulk bias

* SITE SWITCHES
xsa vo1 sela sa vss sg13_hv_nmos w=2u l=0.45u
xsb vo1 selb sb vss sg13_hv_nmos w=2u l=0.45u
xsc vo1 selc sc vss sg13_hv_nmos w=2u l=0.45u
xsd vo1 seld sd vss sg13_hv_nmos w=2u l=0.45u

* ENABLE
xinv_p enb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xinv_n enb en vss vss sg13_hv_nmos w=0.5u l=0.5u
xoff_pb vpb en vdda vdda sg13_hv_pmos w=0.5u l=0.5u   ; mirror off while disabled
xoff_pc vpc en vdda vdda sg13_hv_pmos w=0.5u l=0.5u
xoff_o2 vo2 enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* START-UP
* weak pull-up on nx; the injector follows nx into VO2 until VO1 is near its operating point,
* where the wide kill device, a near copy of M3, pulls nx down
xst_pu1 nst1 enb vdda vdda sg13_hv_pmos w=0.3u l=40u
xst_pu2 nx enb nst1 vdda sg13_hv_pmos w=0.3u l=40u
xst_kill nx vo1 vss vss sg13_hv_nmos w=10u l=1u      ; twice M3, so it wins over the pull-up even with all four sites sharing I2
xst_inj vdda nx vo2 vss sg13_hv_nmos w=1u l=1u
xst_off nx enb vss vss sg13_hv_nmos w=0.5u l=0.5u

* FILTER CAPACITORS
xcvo2 vo2 vss cap_cmim w=20u l=20u           ; 0.6 pF holds the loop gain under its DC value at high frequency
xcvo1 vo1 vss cap_cmim w=36u l=36u           ; about 2 pF: VO1 noise from 170 to 65 uV rms, site change still settles in 2 us

* ESTIMATED WIRE LOADS
cw_vo2 vo2 vss 5f
cw_vo1 vo1 vss 10f
cw_vpb vpb vss 5f
.ends
