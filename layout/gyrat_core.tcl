set output build/gds/gyrat_core.magic.gds               ;# tools/resistor_layers.py writes gyrat_core.gds from it
set gap 1.0                   ;# diffusion gap between neighbours in a row, um
set pitch 0.6                 ;# track and spine pitch, um

# ROWS, BOTTOM TO TOP
# mos NAME TYPE W L NF D G S | res NAME L STRIPS A B | space WIDTH
set rows {
    {res xrdeg 16.7 10 ndeg vss  space 2  res xrbias 25 10 nbias vpc  space 2  res xrcorr 17 10 gd gr}
    {mos xst_kill n 20 4 3 nx gd vss  mos xmr n 22 4 3 nsh gr vss  mos xmd n 16 8 1 gd gd vss
     mos xmk n 16 8 1 gr gd vss  mos xst_inj n 1 1 1 vdda nx vo2  mos xst_off n 0.5 0.5 1 nx enb vss
     mos xinv_n n 0.5 0.5 1 enb en vss  mos xoff_o2 n 0.5 0.5 1 vo2 enb vss
     mos xst_sh n 0.5 0.5 1 nsh nx vss}
    {mos xsa n 2 0.45 1 vo1 sela sa  mos xsb n 2 0.45 1 vo1 selb sb  mos xsc n 2 0.45 1 vo1 selc sc
     mos xsd n 2 0.45 1 vo1 seld sd  space 4  mos xm1_bias n 2 2 1 vpc g1 ndeg  mos xm1 n 2 2 1 vpb g1 ndeg
     mos xm2 n 5 1 1 vo2 vo2 vo1}
    {mos xmp_bias p 2 4 1 nbias nbias vdda  mos xmf_pa p 1 4 1 nf vpb vdda  mos xmf_pb p 1 4 1 nf vpb vdda  mos xmf_ca p 1 1 1 gd vpc nf  mos xmf_cb p 1 1 1 gd vpc nf
     mos xms_d p 2 4 1 nsh nsh vdda  mos xms_o1 p 2 4 1 vo2 nsh vdda  mos xms_o2 p 2 4 1 vo2 nsh vdda
     mos xms_o3 p 2 4 1 vo2 nsh vdda  mos xms_o4 p 2 4 1 vo2 nsh vdda  mos xms_o5 p 2 4 1 vo2 nsh vdda
     mos xms_o6 p 2 4 1 vo2 nsh vdda  mos xms_o7 p 2 4 1 vo2 nsh vdda  mos xms_o8 p 2 4 1 vo2 nsh vdda}
    {mos xdum_m1l p 1 4 1 vdda vdda vdda  mos xmp_out1a p 1 4 1 ncas vpb vdda  mos xmp_refa p 1 4 1 nref vpb vdda
     mos xmp_out2a p 1 4 1 ncas vpb vdda  mos xdum_m1r p 1 4 1 vdda vdda vdda}
    {mos xdum_m2l p 1 4 1 vdda vdda vdda  mos xmp_out2b p 1 4 1 ncas vpb vdda  mos xmp_refb p 1 4 1 nref vpb vdda
     mos xmp_out1b p 1 4 1 ncas vpb vdda  mos xdum_m2r p 1 4 1 vdda vdda vdda}
    {mos xdum_c1l p 1 1 1 vdda vdda vdda  mos xmc_out1a p 1 1 1 vo2 vpc ncas  mos xmc_refa p 1 1 1 vpb vpc nref
     mos xmc_out2a p 1 1 1 vo2 vpc ncas  mos xdum_c1r p 1 1 1 vdda vdda vdda}
    {mos xdum_c2l p 1 1 1 vdda vdda vdda  mos xmc_out2b p 1 1 1 vo2 vpc ncas  mos xmc_refb p 1 1 1 vpb vpc nref
     mos xmc_out1b p 1 1 1 vo2 vpc ncas  mos xdum_c2r p 1 1 1 vdda vdda vdda}
    {mos xinv_p p 0.5 0.5 1 enb en vdda  mos xoff_pb p 0.5 0.5 1 vpb en vdda  mos xoff_pc p 0.5 0.5 1 vpc en vdda
     mos xoff_sh p 0.5 0.5 1 nsh en vdda  mos xst_pu1 p 0.3 100 1 nst1 enb vdda}
    {mos xst_pu2 p 0.3 100 1 nx enb nst1}
}
set first_pmos_row 3
set ports {vdda vss en sela selb selc seld sa sb sc sd vo1 vo2 g1 vpb vpc}

cellname rename (UNNAMED) gyrat_core

proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc place {name device x y args} {
    box values 0 0 0 0
    magic::gencell sg13g2::$device $name {*}$args
    select cell $name
    set def [instance list celldef $name]
    delete
    getcell $def child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# PASS 1: WIDTHS, STUBS AND HEIGHTS OF EACH ROW
# A stub is {x net up|down offset}, its device end given from the row's centre line.
# The generator centres its cell, so with top contacts alone the channel sits 0.095 um low.
set row_items {}
set row_stubs {}
set row_extent {}
foreach row $rows {
    set x 0
    set items {}
    set stubs {}
    set high 0
    set low 0
    while {[llength $row] > 0} {
        set kind [lindex $row 0]
        if {$kind eq "space"} {
            set x [expr {$x + [lindex $row 1]}]
            set row [lrange $row 2 end]
            continue
        }
        if {$kind eq "mos"} {
            lassign $row kind name type w l nf drain gate source
            set row [lrange $row 9 end]
            set finger_pitch [expr {$l + 0.38}]
            set width [expr {$nf * $finger_pitch + 0.3}]
            set centre [expr {$x + $width / 2.0}]
            set top [expr {$w / 2.0 - 0.095}]
            set bottom [expr {-$w / 2.0 - 0.095}]
            for {set i 0} {$i <= $nf} {incr i} {
                set column [expr {$centre + ($i - $nf / 2.0) * $finger_pitch}]
                lappend stubs [list $column [expr {$i % 2 ? $source : $drain}] down [expr {$bottom + 0.2}]]
            }
            lappend stubs [list $centre $gate up [expr {$top + 0.2}]]
            lappend items [list mos $name $type $w $l $nf $centre $top]
            set high [expr {max($high, $top + 0.4)}]
            set low [expr {min($low, $bottom - 0.2)}]
        } else {
            lassign $row kind name l strips first second
            set row [lrange $row 6 end]
            set width [expr {$strips * 0.98 - 0.48}]
            set centre [expr {$x + $width / 2.0}]
            set head [expr {$l / 2.0 + 0.28}]
            lappend stubs [list [expr {$centre - ($strips - 1) * 0.49}] $first up [expr {$head - 0.1}]]
            lappend stubs [list [expr {$centre + ($strips - 1) * 0.49}] $second up [expr {$head - 0.1}]]
            lappend items [list res $name $l $strips $centre $head]
            set high [expr {max($high, $head + 0.3)}]
            set low [expr {min($low, -$head - 0.3)}]
        }
        set x [expr {$x + $width + $::gap}]
    }
    lappend row_items [list [expr {$x - $gap}] $items]
    lappend row_stubs $stubs
    lappend row_extent [list $low $high]
}

# PASS 2: ROW HEIGHTS FROM THE TRACKS OF EACH CHANNEL
# Channel k lies above row k: gate tracks of row k low in it, source and drain tracks of row k + 1 high.
proc nets_of {stubs direction} {
    set nets {}
    foreach stub $stubs {
        if {[lindex $stub 2] eq $direction && [lsearch -exact $nets [lindex $stub 1]] < 0} {
            lappend nets [lindex $stub 1]
        }
    }
    return $nets
}
set rows_count [llength $rows]
set ties {}
set track_y [dict create]
set row_y {}
set cursor 0
set below [nets_of [lindex $row_stubs 0] down]
foreach net $below {
    dict lappend track_y -1 [list $net [expr {$cursor + 0.5}] down]
    set cursor [expr {$cursor + $pitch}]
}
set cursor [expr {$cursor + 0.5}]
for {set k 0} {$k < $rows_count} {incr k} {
    lassign [lindex $row_extent $k] low high
    set y [expr {$cursor - $low}]
    lappend row_y $y
    set cursor [expr {$y + $high + 0.5}]
    set lower [nets_of [lindex $row_stubs $k] up]
    set upper {}
    if {$k + 1 < $rows_count} {set upper [nets_of [lindex $row_stubs [expr {$k + 1}]] down]}
    foreach net $lower {
        dict lappend track_y $k [list $net [expr {$cursor + 0.15}] up]
        set cursor [expr {$cursor + $pitch}]
    }
    # The channel between the NMOS and PMOS rows holds both substrate rings and the well edge,
    # every other channel a substrate or well tie, so no diffusion is over 20 um from a tie (LU.a, LU.b).
    if {$k + 1 == $first_pmos_row} {
        set well_edge [expr {$cursor + 3.0}]
        set cursor [expr {$cursor + 6.0}]
    } elseif {$k + 1 < $rows_count} {
        lappend ties [list [expr {$k + 1 < $first_pmos_row ? "n" : "p"}] [expr {$cursor + 0.55}]]
        set cursor [expr {$cursor + 1.1}]
    }
    foreach net $upper {
        dict lappend track_y $k [list $net [expr {$cursor + 0.15}] down]
        set cursor [expr {$cursor + $pitch}]
    }
    set cursor [expr {$cursor + 0.5}]
}
set top_edge $cursor

# DEVICES
for {set k 0} {$k < $rows_count} {incr k} {
    set y [lindex $row_y $k]
    foreach item [lindex $row_items $k 1] {
        if {[lindex $item 0] eq "mos"} {
            lassign $item kind name type w l nf centre top
            set device [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
            place $name $device $centre $y w [expr {double($w)}] l [expr {double($l)}] nf $nf \
                topc 1 botc 0 guard 0
            # Below 0.5 um of width the generator's contact columns are under the Metal1 area rule (M1.d).
            if {$w < 0.5} {
                for {set i 0} {$i <= $nf} {incr i} {
                    set column [expr {$centre + ($i - $nf / 2.0) * ($l + 0.38)}]
                    rect metal1 [expr {$column - 0.15}] [expr {$y + $top - $w - 0.45}] [expr {$column + 0.15}] [expr {$y + $top - 0.07}]
                }
            }
            if {$nf > 1} {
                set half [expr {$nf * ($l + 0.38) / 2.0}]
                rect metal1 [expr {$centre - $half - 0.15}] [expr {$y + $top + 0.115}] \
                    [expr {$centre + $half + 0.15}] [expr {$y + $top + 0.325}]
            }
        } else {
            lassign $item kind name l strips centre head
            place $name rhigh $centre $y w 0.5 l [expr {double($l)}] nx $strips snake 0 guard 0 bar 0
            # Each head's Metal2 pad is grown to the Metal2 area rule (M2.d).
            for {set i 0} {$i < $strips} {incr i} {
                set strip [expr {$centre + ($i - ($strips - 1) / 2.0) * 0.98}]
                rect metal2 [expr {$strip - 0.18}] [expr {$y + $head - 0.225}] [expr {$strip + 0.18}] [expr {$y + $head + 0.3}]
                rect metal2 [expr {$strip - 0.18}] [expr {$y - $head - 0.3}] [expr {$strip + 0.18}] [expr {$y - $head + 0.225}]
            }
            # Series links alternate between the foot and the head of the strips, so both ends are heads.
            for {set i 0} {$i < $strips - 1} {incr i} {
                set left [expr {$centre + ($i - ($strips - 1) / 2.0) * 0.98}]
                set end [expr {$i % 2 ? $head : -$head}]
                rect metal1 [expr {$left - 0.23}] [expr {$y + $end - 0.18}] [expr {$left + 0.98 + 0.23}] [expr {$y + $end + 0.1}]
            }
        }
    }
}

# TRACKS, STUBS AND SPINES
# Every terminal leaves its device on a vertical Metal2 stub (gates and resistor heads upwards,
# sources and drains downwards) to a Metal3 track of its net in the channel beside the row, and
# every track ends on a vertical Metal4 spine of its net left of the rows.
# Each track of a net gathers the stubs that reach it: up from row k, or down from row k + 1.
set tracks {}
for {set k -1} {$k < $rows_count} {incr k} {
    if {![dict exists $track_y $k]} continue
    foreach track [dict get $track_y $k] {
        lassign $track net ty direction
        set row [expr {$direction eq "up" ? $k : $k + 1}]
        set ends {}
        if {$row >= 0 && $row < $rows_count} {
            foreach stub [lindex $row_stubs $row] {
                lassign $stub x stub_net stub_direction offset
                if {$stub_net eq $net && $stub_direction eq $direction} {
                    lappend ends [list $x [expr {[lindex $row_y $row] + $offset}]]
                }
            }
        }
        lappend tracks [list $net $ty $ends]
    }
}

set nets {}
foreach track $tracks {
    if {[lsearch -exact $nets [lindex $track 0]] < 0} {lappend nets [lindex $track 0]}
}
foreach net $ports {
    if {[lsearch -exact $nets $net] < 0} {lappend nets $net}
}
set spine_x [dict create]
set spine_y [dict create]
set via3 {}
set i 0
foreach net $nets {
    dict set spine_x $net [expr {-4.0 - $i * $pitch}]
    dict set spine_y $net {}
    incr i
}

foreach track $tracks {
    lassign $track net ty ends
    set xs [dict get $spine_x $net]
    set right $xs
    foreach end $ends {set right [expr {max($right, [lindex $end 0])}]}
    rect metal3 [expr {$xs - 0.15}] [expr {$ty - 0.15}] [expr {$right + 0.15}] [expr {$ty + 0.15}]
    dict lappend spine_y $net $ty
    lappend via3 $xs $ty
}
foreach track $tracks {
    lassign $track net ty ends
    foreach end $ends {
        lassign $end x y
        if {$y < $ty} {
            rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] [expr {$ty + 0.15}]
        } else {
            rect metal2 [expr {$x - 0.1}] [expr {$ty - 0.15}] [expr {$x + 0.1}] $y
        }
        rect via2 [expr {$x - 0.1}] [expr {$ty - 0.1}] [expr {$x + 0.1}] [expr {$ty + 0.1}]
    }
}

# SUBSTRATE RINGS AND WELL
set right_edge 0
foreach row $row_items {set right_edge [expr {max($right_edge, [lindex $row 0])}]}
set ring_left -1.5
set ring_right [expr {$right_edge + 1.5}]
set ring_bottom [expr {[lindex $row_y 0] + [lindex $row_extent 0 0] - 1.0}]
set nring_top [expr {$well_edge - 1.5}]
set pring_bottom [expr {$well_edge + 1.0}]
set pring_top [expr {$top_edge + 0.5}]
proc ring {left bottom right top options} {
    box values [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um \
        [expr {($left + $right) / 2.0}]um [expr {($bottom + $top) / 2.0}]um
    sg13g2::guard_ring [expr {$right - $left}] [expr {$top - $bottom}] [dict merge $sg13g2::ruleset $options]
}
ring $ring_left $ring_bottom $ring_right $nring_top \
    {plus_diff_type psd plus_contact_type psc sub_type psub guard_sub_type psub}
ring $ring_left $pring_bottom $ring_right $pring_top \
    {plus_diff_type nsd plus_contact_type nsc sub_type nwell guard_sub_type nwell}
rect nwell [expr {$ring_left - 0.6}] [expr {$pring_bottom - 0.6}] [expr {$ring_right + 0.6}] [expr {$pring_top + 0.6}]

foreach tie $ties {
    lassign $tie region y
    set diffusion [expr {$region eq "n" ? "psd" : "nsd"}]
    set contact [expr {$region eq "n" ? "psc" : "nsc"}]
    rect $diffusion $ring_left [expr {$y - 0.18}] $ring_right [expr {$y + 0.18}]
    rect metal1 $ring_left [expr {$y - 0.13}] $ring_right [expr {$y + 0.13}]
    rect $contact [expr {$ring_left + 0.4}] [expr {$y - 0.08}] [expr {$ring_right - 0.4}] [expr {$y + 0.08}]
}

# Each ring reaches its supply spine on Metal1 at a row's centre line, where no track runs.
proc drop {x y} {
    rect metal1 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    rect via2 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
foreach {net y} [list vss [lindex $row_y 1] vdda [lindex $row_y $first_pmos_row]] {
    set xs [dict get $spine_x $net]
    rect metal1 [expr {$xs - 0.25}] [expr {$y - 0.25}] $ring_left [expr {$y + 0.25}]
    drop $xs $y
    dict lappend spine_y $net $y
    lappend via3 $xs $y
}

# FILTER CAPACITORS
# The top plate leaves on TopMetal1 to a Metal5 island; both plates reach their spines on Metal5.
set cap_right [expr {-4.0 - [llength $nets] * $pitch - 4.0}]
set y 0
foreach {name size net} {xcvo2 20 vo2 xcvo1a 18 vo1 xcvo1b 18 vo1 xcvo1c 18 vo1 xcvo1d 18 vo1} {
    set half [expr {$size / 2.0 + 0.3}]
    set xc [expr {$cap_right - 3.5 - $half}]
    set yc [expr {$y + $half}]
    place $name cap_cmim $xc $yc w [expr {double($size)}] l [expr {double($size)}]
    set island [expr {$xc + $half + 2.5}]
    rect metal6 $xc [expr {$yc - 0.82}] [expr {$island + 0.82}] [expr {$yc + 0.82}]
    rect metal5 [expr {$island - 0.5}] [expr {$yc - 0.5}] [expr {$island + 0.5}] [expr {$yc + 0.5}]
    rect via5 [expr {$island - 0.31}] [expr {$yc - 0.31}] [expr {$island + 0.31}] [expr {$yc + 0.31}]
    foreach {link_net link_y link_x} [list $net $yc $island vss [expr {$yc - $half + 1.0}] [expr {$xc + $half - 0.5}]] {
        set xs [dict get $spine_x $link_net]
        rect metal5 $link_x [expr {$link_y - 0.2}] [expr {$xs + 0.15}] [expr {$link_y + 0.2}]
        rect via4 [expr {$xs - 0.1}] [expr {$link_y - 0.1}] [expr {$xs + 0.1}] [expr {$link_y + 0.1}]
        dict lappend spine_y $link_net $link_y
    }
    set y [expr {$y + 2 * $half + 4.0}]
}

# SPINES AND PORTS
foreach net $nets {
    set xs [dict get $spine_x $net]
    set ys [lsort -real [dict get $spine_y $net]]
    set low [lindex $ys 0]
    set high [lindex $ys end]
    if {[lsearch -exact $ports $net] >= 0} {set high [expr {max($high, $pring_top + 1.0)}]}
    set high [expr {max($high, $low + 0.4)}]
    rect metal4 [expr {$xs - 0.15}] [expr {$low - 0.2}] [expr {$xs + 0.15}] [expr {$high + 0.2}]
}
foreach {x y} $via3 {
    rect via3 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
set index 1
foreach net $ports {
    set xs [dict get $spine_x $net]
    box values [expr {$xs - 0.1}]um [expr {$pring_top + 0.9}]um [expr {$xs + 0.1}]um [expr {$pring_top + 1.1}]um
    label $net c metal4
    select area label
    port make $index
    select clear
    incr index
}

select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
