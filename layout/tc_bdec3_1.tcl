# tc_bdec3_1 check-bit decoder

# vertical plan, um
set ndiff_bottom 0.60
set ndiff_top    1.12
set pdiff_bottom 2.20
set pdiff_top    2.82
set inv_pdiff_top 2.62
set runner_bottom 0.105
set runner_top    0.255
set foot_bus_bottom 0.255
set foot_bus_top    0.425
set spine_bottom 2.96
set spine_top    3.11
set ndc_bottom 0.675
set ndc_top    1.045
set pdc_bottom 2.26
set pdc_top    2.76
set inv_pdc_top 2.56
set track(C2)  1.40
set track(C1)  1.77
set track(C1N) 2.14
set track(C0N) 2.51
set pin_track  0.925
set pad_track  1.72

set endcap 0.13
set gate_pitch 0.42
set pad_pitch 0.48
set contact_to_gate 0.215
set far_contact_to_gate 0.50
set diff_end 0.145
set diff_space 0.27

set sites 0
set cell tc_bdec3_1

# stack order: pairs share the foot contact and differ in C0 only
set pairs {{0 1} {3 2} {6 7} {5 4}}

# term of bit j for output m: C_j when the bit is 0, C_j_N when it is 1
proc term {m bit} {
    if {($m >> $bit) & 1} {
        return "C${bit}N"
    }
    return "C${bit}"
}

# place every x position first, um
set x 0.235
set x_i0_vgnd [expr {$x + $diff_end}]
set x_i0 [expr {$x_i0_vgnd + $contact_to_gate}]
set x_i0_out [expr {$x_i0 + $contact_to_gate}]
set x [expr {$x_i0_out + $diff_end + $diff_space}]

set x_foot_f1 [expr {$x + $diff_end}]
set x_foot_g1 [expr {$x_foot_f1 + $contact_to_gate}]
set x_foot_vgnd [expr {$x_foot_g1 + 0.28}]
set x_foot_g2 [expr {$x_foot_g1 + 0.56}]
set x_foot_f2 [expr {$x_foot_g2 + $contact_to_gate}]

set x_pin_c2 [expr {$x_foot_f2 + 0.42}]
set x_pin_c1 [expr {$x_pin_c2 + 0.38}]

set x_d [dict create]
set x_column [dict create]
set x_foot [list]
set x [expr {$x_pin_c1 + 0.34 + 0.43}]
set index 0
foreach pair $pairs {
    lassign $pair left right
    if {$index == 2} {
        # leave room for the C1 and C2 inverters between the halves
        set x_i1 [expr {[dict get $x_d 2] + 1.205}]
        set x_mid [expr {$x_i1 + 0.41}]
        set x_i2 [expr {$x_i1 + 0.82}]
        set x [expr {$x_i2 + 1.205}]
    } elseif {$index > 0} {
        set x [expr {$x + 0.86}]
    }
    dict set x_d $left $x
    set offset [expr {[term $left 0] eq "C0" ? $contact_to_gate : $far_contact_to_gate}]
    set b0 [expr {$x + $offset}]
    set b1 [expr {$b0 + ([term $left 0] eq "C0" ? $gate_pitch : $pad_pitch)}]
    set b2 [expr {$b1 + $gate_pitch}]
    set f [expr {$b2 + $contact_to_gate}]
    set c2 [expr {$f + $contact_to_gate}]
    set c1 [expr {$c2 + $gate_pitch}]
    set c0 [expr {$c1 + ([term $right 0] eq "C0" ? $gate_pitch : $pad_pitch)}]
    set offset [expr {[term $right 0] eq "C0" ? $contact_to_gate : $far_contact_to_gate}]
    set x [expr {$c0 + $offset}]
    dict set x_d $right $x
    dict set x_column $left [list $b0 $b1 $b2]
    dict set x_column $right [list $c0 $c1 $c2]
    lappend x_foot $f
    incr index
}
set x_last [expr {$x + 2 * $contact_to_gate + $diff_end + 0.135}]
set sites [expr {int(ceil($x_last / $template::site_width - 1e-9))}]

# start the cell
tc::start_cell $cell $sites 56
set width $tc::width

# input inverter for C0, next to the foot
tc::paint_box ndiff [expr {$x_i0_vgnd - $diff_end}] $ndiff_bottom [expr {$x_i0_out + $diff_end}] $ndiff_top
tc::paint_box pdiff [expr {$x_i0_vgnd - $diff_end}] $pdiff_bottom [expr {$x_i0_out + $diff_end}] $inv_pdiff_top
tc::gate $x_i0 $runner_bottom [expr {$inv_pdiff_top + $endcap}]
tc::diff_contact ndc $x_i0_vgnd $ndc_bottom $ndc_top
tc::paint_box locali [expr {$x_i0_vgnd - 0.085}] 0 [expr {$x_i0_vgnd + 0.085}] $ndc_bottom
tc::diff_contact pdc $x_i0_vgnd $pdc_bottom $inv_pdc_top
tc::paint_box locali [expr {$x_i0_vgnd - 0.085}] $inv_pdc_top [expr {$x_i0_vgnd + 0.085}] $tc::height
tc::diff_contact ndc $x_i0_out $ndc_bottom $ndc_top
tc::diff_contact pdc $x_i0_out $pdc_bottom $inv_pdc_top
tc::paint_box locali [expr {$x_i0_out - 0.085}] $ndc_top [expr {$x_i0_out + 0.085}] $pdc_bottom
tc::poly_contact [expr {$x_i0 - 0.125}] $pad_track $x_i0
tc::paint_box locali [expr {$x_i0 - 0.21}] 1.555 [expr {$x_i0 - 0.04}] 1.885
tc::mcon $x_i0_out $track(C0N)

# C0 runner along the bottom of the cell
set x_runner_end [expr {max([lindex [dict get $x_column 0] 0], [lindex [dict get $x_column 2] 0], [lindex [dict get $x_column 6] 0], [lindex [dict get $x_column 4] 0]) + 0.075}]
tc::paint_box poly [expr {$x_i0 - 0.075}] $runner_bottom $x_runner_end $runner_top

# foot, two fingers, drains on the foot bus
tc::paint_box ndiff [expr {$x_foot_f1 - $diff_end}] $ndiff_bottom [expr {$x_foot_f2 + $diff_end}] $ndiff_top
foreach xg [list $x_foot_g1 $x_foot_g2] {
    tc::gate $xg [expr {$ndiff_bottom - $endcap}] $spine_top
}
foreach xf [list $x_foot_f1 $x_foot_f2] {
    tc::diff_contact ndc $xf $ndc_bottom $ndc_top horizontal
    tc::paint_box locali [expr {$xf - 0.085}] $foot_bus_bottom [expr {$xf + 0.085}] $ndc_bottom
}
tc::diff_contact ndc $x_foot_vgnd $ndc_bottom $ndc_top
tc::mcon $x_foot_vgnd 0.86
tc::paint_box metal1 [expr {$x_foot_vgnd - 0.115}] 0 [expr {$x_foot_vgnd + 0.115}] 1.005
tc::poly_contact [expr {$x_foot_g1 + 0.125}] $pad_track $x_foot_g1
tc::paint_box locali [expr {$x_foot_g1 + 0.04}] 1.555 [expr {$x_foot_g1 + 0.21}] 1.885

# foot bus and CP spine
set x_foot_last [lindex $x_foot end]
tc::paint_box locali [expr {$x_foot_f1 - 0.165}] $foot_bus_bottom [expr {$x_foot_last + 0.165}] $foot_bus_top
set x_spine_end [expr {[dict get $x_d 4] + $contact_to_gate + 0.075}]
tc::paint_box poly [expr {$x_foot_g1 - 0.075}] $spine_bottom $x_spine_end $spine_top

# C1 and C2 pins
foreach {name xp} [list C2 $x_pin_c2 C1 $x_pin_c1] {
    tc::paint_box locali [expr {$xp - 0.085}] 0.80 [expr {$xp + 0.085}] [expr {$track($name) + 0.085}]
    tc::mcon $xp $track($name)
}

# stacks, one pair at a time
set bus_points [dict create C2 [list $x_pin_c2] C2N {} C1 [list $x_pin_c1] C1N {} C0N [list $x_i0_out]]
set index 0
foreach pair $pairs {
    lassign $pair left right
    set xl [dict get $x_d $left]
    set xr [dict get $x_d $right]
    set xf [lindex $x_foot $index]
    tc::paint_box ndiff [expr {$xl - $diff_end}] $ndiff_bottom [expr {$xr + $diff_end}] $ndiff_top

    # gates of both stacks
    foreach m [list $left $right] {
        lassign [dict get $x_column $m] g0 g1 g2
        if {[term $m 0] eq "C0"} {
            tc::gate $g0 $runner_bottom [expr {$ndiff_top + $endcap}]
        } else {
            tc::gate $g0 [expr {$ndiff_bottom - $endcap}] [expr {$track(C0N) + 0.165}]
            tc::poly_contact $g0 $track(C0N)
            tc::mcon $g0 $track(C0N)
            dict lappend bus_points C0N $g0
        }
        set name1 [term $m 1]
        set y1 $track([string map {C1N C1N C1 C1} $name1])
        tc::gate $g1 [expr {$ndiff_bottom - $endcap}] [expr {$y1 + 0.165}]
        tc::poly_contact $g1 $y1
        tc::mcon $g1 $y1
        dict lappend bus_points $name1 $g1
        tc::gate $g2 [expr {$ndiff_bottom - $endcap}] [expr {$track(C2) + 0.165}]
    }

    # shared bit-2 bar above the foot contact
    lassign [dict get $x_column $left] g0 g1 l2
    lassign [dict get $x_column $right] g0 g1 r2
    tc::paint_box poly [expr {$l2 - 0.075}] [expr {$track(C2) - 0.165}] [expr {$r2 + 0.075}] [expr {$track(C2) + 0.165}]
    tc::poly_contact $xf $track(C2)
    tc::mcon $xf $track(C2)
    dict lappend bus_points [term $left 2] $xf

    # foot contact, down to the foot bus
    tc::diff_contact ndc $xf $ndc_bottom $ndc_top horizontal
    tc::paint_box locali [expr {$xf - 0.085}] $foot_bus_top [expr {$xf + 0.085}] $ndc_bottom

    # output contacts
    foreach xd [list $xl $xr] {
        tc::diff_contact ndc $xd $ndc_bottom $ndc_top
    }
    incr index
}

# precharge devices, one beside each output contact
foreach m {0 1 2 3 4 5 6 7} {
    set xd [dict get $x_d $m]
    set toward [expr {$m in {0 3 6 5} ? -1 : 1}]
    set xg [expr {$xd + $toward * $contact_to_gate}]
    set xs [expr {$xd + 2 * $toward * $contact_to_gate}]
    tc::paint_box pdiff [expr {min($xd, $xs) - $diff_end}] $pdiff_bottom [expr {max($xd, $xs) + $diff_end}] $pdiff_top
    tc::gate $xg [expr {$pdiff_bottom - $endcap}] $spine_top
    tc::diff_contact pdc $xd $pdc_bottom $pdc_top
    tc::diff_contact pdc $xs $pdc_bottom $pdc_top
    tc::paint_box locali [expr {$xs - 0.085}] $pdc_top [expr {$xs + 0.085}] $tc::height
    tc::paint_box locali [expr {$xd - 0.085}] $ndc_top [expr {$xd + 0.085}] $pdc_bottom
}

# C1 and C2 inverters between the halves
set x_i1_out [expr {$x_i1 - $contact_to_gate}]
set x_i2_out [expr {$x_i2 + $contact_to_gate}]
tc::paint_box ndiff [expr {$x_i1_out - $diff_end}] $ndiff_bottom [expr {$x_i2_out + $diff_end}] $ndiff_top
tc::paint_box pdiff [expr {$x_i1_out - $diff_end}] $pdiff_bottom [expr {$x_i2_out + $diff_end}] $inv_pdiff_top
foreach xg [list $x_i1 $x_i2] {
    tc::gate $xg [expr {$ndiff_bottom - $endcap}] [expr {$inv_pdiff_top + $endcap}]
}
foreach xo [list $x_i1_out $x_i2_out] {
    tc::diff_contact ndc $xo $ndc_bottom $ndc_top
    tc::diff_contact pdc $xo $pdc_bottom $inv_pdc_top
    tc::paint_box locali [expr {$xo - 0.085}] $ndc_top [expr {$xo + 0.085}] $pdc_bottom
}
tc::diff_contact ndc $x_mid $ndc_bottom $ndc_top horizontal
tc::mcon $x_mid 0.86
tc::paint_box metal1 [expr {$x_mid - 0.115}] 0 [expr {$x_mid + 0.115}] 1.005
tc::diff_contact pdc $x_mid $pdc_bottom $inv_pdc_top
tc::paint_box locali [expr {$x_mid - 0.085}] $inv_pdc_top [expr {$x_mid + 0.085}] $tc::height
tc::poly_contact [expr {$x_i1 + 0.125}] $track(C1) $x_i1
tc::mcon [expr {$x_i1 + 0.125}] $track(C1)
dict lappend bus_points C1 [expr {$x_i1 + 0.125}]
tc::poly_contact [expr {$x_i2 - 0.215}] $track(C2) $x_i2
tc::mcon [expr {$x_i2 - 0.215}] $track(C2)
dict lappend bus_points C2 [expr {$x_i2 - 0.215}]
tc::mcon $x_i1_out $track(C1N)
dict lappend bus_points C1N $x_i1_out
tc::mcon $x_i2_out $track(C2)
dict lappend bus_points C2N $x_i2_out

# met1 buses
foreach name {C2 C2N C1 C1N C0N} {
    set points [lsort -real [dict get $bus_points $name]]
    set y $track([string map {C2N C2} $name])
    tc::met1_bus $y [lindex $points 0] [lindex $points end]
}

# ports
set index 1
foreach {name x1 y1 x2 y2} [list \
    C0 [expr {$x_i0 - 0.21}] 1.555 [expr {$x_i0 - 0.04}] 1.885 \
    C1 [expr {$x_pin_c1 - 0.085}] 0.80 [expr {$x_pin_c1 + 0.085}] 1.10 \
    C2 [expr {$x_pin_c2 - 0.085}] 0.80 [expr {$x_pin_c2 + 0.085}] 1.10 \
    CP [expr {$x_foot_g1 + 0.04}] 1.555 [expr {$x_foot_g1 + 0.21}] 1.885] {
    tc::label_port $name $template::pin_layer $x1 $y1 $x2 $y2 $index input signal
    incr index
}
foreach m {0 1 2 3 4 5 6 7} {
    set xd [dict get $x_d $m]
    tc::label_port D$m $template::pin_layer [expr {$xd - 0.085}] 0.80 [expr {$xd + 0.085}] 1.10 $index output signal
    incr index
}
tc::supply_ports $index
