.subckt gyrat_vddl_sense vdda vddl vss ena en

* VDDL DETECTOR
* VDDL reads as present once the long NMOS sinks more than the 0.15 uA pull-up.
xbias tail vss vdda vdda sg13_hv_pmos w=0.3u l=100u      ; two in series set 0.15 uA at typical
xbiasb absent vss tail vdda sg13_hv_pmos w=0.3u l=100u
xsense absent vddl vss vss sg13_hv_nmos w=1u l=12u      ; W/L sets the trip near 0.79 V at typical

* RAMP HOLD
* Gate capacitance to VDDA drags the absent node up with a fast VDDA ramp,
* which the 0.15 uA pull-up alone cannot follow.
xhold vdda absent vdda vdda sg13_hv_pmos w=2u l=2u      ; about 18 fF against 5 fF to ground

* ENABLE GATE
* The first inverter is skewed to a low threshold so a lagging absent node still reads high.
xpresentp present absent vdda vdda sg13_hv_pmos w=0.3u l=2u
xpresentn present absent vss vss sg13_hv_nmos w=1u l=0.45u
xnandpa enb present vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xnandpb enb ena vdda vdda sg13_hv_pmos w=0.5u l=0.4u
xnandna enb present stack vss sg13_hv_nmos w=1u l=0.45u   ; doubled for the two-high stack
xnandnb stack ena vss vss sg13_hv_nmos w=1u l=0.45u
xenp en enb vdda vdda sg13_hv_pmos w=1u l=0.4u          ; en fans out to the core and comparator
xenn en enb vss vss sg13_hv_nmos w=0.5u l=0.45u

.ends gyrat_vddl_sense
