.subckt gyrat_level_up vdda vddl vss in out outb

* INPUT COMPLEMENT ON VDDL
xinvp inb in vddl vddl sg13_lv_pmos w=0.75u l=0.13u      ; drives one 2u pull-down gate only
xinvn inb in vss vss sg13_lv_nmos w=0.5u l=0.13u

* CROSS-COUPLED LATCH
* The pull-downs see only VDDL on their gates (1.08 V at ss_cold), so their W/L is
* about 20 times that of the cross-coupled PMOS. The latch still flips with VDDL at 0.85 V.
xpulldown inverted in vss vss sg13_hv_nmos w=2u l=0.45u
xpulldownb follow inb vss vss sg13_hv_nmos w=2u l=0.45u
xpullup inverted follow vdda vdda sg13_hv_pmos w=0.3u l=1.5u   ; weak, loses to a pull-down at 1.08 V gate drive
xpullupb follow inverted vdda vdda sg13_hv_pmos w=0.3u l=1.5u

* OUTPUT INVERTERS
* One stage each, so out and outb switch together. 256 DAC switch gates (W=1u L=0.45u)
* and 100 fF of wire settle in 9 ns at worst. About 3800 such gates settle within 100 ns.
xoutp out inverted vdda vdda sg13_hv_pmos w=2u l=0.4u     ; 2:1 against the NMOS for equal edges
xoutn out inverted vss vss sg13_hv_nmos w=1u l=0.45u
xoutbp outb follow vdda vdda sg13_hv_pmos w=2u l=0.4u
xoutbn outb follow vss vss sg13_hv_nmos w=1u l=0.45u

.ends gyrat_level_up
