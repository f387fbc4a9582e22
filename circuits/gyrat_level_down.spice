.subckt gyrat_level_down vddl vss in out

* THICK-OXIDE INVERTER ON VDDL
xpullup out in vddl vddl sg13_hv_pmos w=2u l=0.4u      ; gate drive is only VDDL, 1.08 V at ss_cold
xpulldown out in vss vss sg13_hv_nmos w=0.5u l=0.45u   ; gate driven to VDDA, minimum size is ample

.ends gyrat_level_down
