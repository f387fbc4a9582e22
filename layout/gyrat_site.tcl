# SIZES
set finger 20                           ;# M3 finger and dummy width, um
set fingers 8                           ;# M3 fingers
set length 4                            ;# M3 and dummy gate length, um
set gap 0.6                             ;# diffusion gap from M3 to each dummy, um
set output build/gds/gyrat_site.gds

cellname rename (UNNAMED) gyrat_site

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Places a kit MOS with its centre at (x, 0) and returns its bounding box.
proc device {name x args} {
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_hv_nmos $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um 0um
    identify $name
    select cell $name
    set bbox [box values]
    select clear
    return $bbox
}

# DEVICES
# Gate contacts on top only, so the source and drain straps can leave downwards.
set options [list l $length topc 1 botc 0 guard 0]
set bbox [device m3 0 w $finger nf $fingers {*}$options]
set m3_edge [lindex $bbox 2]
set bottom [lindex $bbox 1]
set half [expr {$length / 2.0 + 0.34}]
set dummy_x [expr {$m3_edge + $gap + $half}]
device dummy_left [expr {-$dummy_x}] w $finger nf 1 {*}$options
device dummy_right $dummy_x w $finger nf 1 {*}$options

# CONTACT COLUMNS
# M3's columns alternate drain and source from a drain at its left end; each dummy has its drain on the left.
set pitch [expr {$length + 0.38}]
set drains {}
set sources {}
for {set i 0} {$i <= $fingers} {incr i} {
    set x [expr {($i - $fingers / 2.0) * $pitch}]
    if {$i % 2 == 0} {lappend drains $x} else {lappend sources $x}
}
set column [expr {$length / 2.0 + 0.19}]
foreach x [list [expr {-$dummy_x}] $dummy_x] {
    lappend drains [expr {$x - $column}]
    lappend sources [expr {$x - $column}] [expr {$x + $column}]
}

# GATES TO DRAINS
# The generator centres its cell, so with top contacts alone the channel sits 0.095 um low.
# A Metal1 bar joins the gate contacts 0.115 um above the channel, and a bridge from each drain
# column to that bar makes M3 a diode and turns the dummies off. The generator's own conn_gates
# is not used because its Metal2 comes 0.15 um from the contact columns (M2.b).
set top [expr {$finger / 2.0 - 0.095}]
foreach {x half_width} [list 0 $m3_edge [expr {-$dummy_x}] $half $dummy_x $half] {
    rect metal1 [expr {$x - $half_width}] [expr {$top + 0.115}] [expr {$x + $half_width}] [expr {$top + 0.325}]
}
foreach x $drains {
    rect metal1 [expr {$x - 0.15}] [expr {$top - 0.2}] [expr {$x + 0.15}] [expr {$top + 0.2}]
}

# RETURN STRAP
set strap_high [expr {$bottom - 0.3}]
set strap_low [expr {$strap_high - 0.6}]
rect metal2 [expr {-$dummy_x - $half}] $strap_low [expr {$dummy_x + $half}] $strap_high
foreach x $sources {
    rect metal2 [expr {$x - 0.1}] $strap_low [expr {$x + 0.1}] [expr {$bottom + 0.4}]
}

# SUBSTRATE RING
set ring_x [expr {2 * ($dummy_x + $half + 0.8)}]
set ring_y [expr {2 * (max($top + 0.5, -$strap_low) + 0.8)}]
box values 0 0 0 0
sg13g2::guard_ring $ring_x $ring_y [dict merge $sg13g2::ruleset \
    {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub}]

# PORTS
proc pin {name layer x1 y1 x2 y2 index} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $index
    select clear
}
pin sense metal1 -0.1 [expr {$top + 0.17}] 0.1 [expr {$top + 0.27}] 1
pin ret metal2 -0.5 $strap_low 0.5 $strap_high 2
pin vss metal1 -0.5 [expr {-$ring_y / 2.0 - 0.05}] 0.5 [expr {-$ring_y / 2.0 + 0.05}] 3

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
