# tc_bdec3_1 static check-bit decoder

# line order, literal bits from the riser (first, second, third), fingers
# left and right of the literal columns, and whether the riser is on the right
set lines {
    {7 {0 2 1} 0 3 0}
    {5 {0 2 1} 1 1 0}
    {3 {2 0 1} 0 1 1}
    {1 {0 2 1} 0 0 0}
    {6 {2 0 1} 1 2 1}
    {4 {0 2 1} 1 1 1}
    {2 {0 2 1} 0 1 1}
    {0 {0 2 1} 0 0 0}
}

# the input inverters sit between the fourth and the fifth line
set inverters {{0 0} {2 1} {1 1}}
set inverters_before 4

# met1 track of each literal net
array set net_track {
    N0 U
    C0 U
    C2 M
    C1 T3
    N1 T2
    N2 T1
}

# Literal net that is high when the check part selects line m
proc literal {m bit} {
    if {($m >> $bit) & 1} {
        return "N$bit"
    }
    return "C$bit"
}

# expand and join the groups
set groups {}
set index 0
foreach spec $lines {
    if {$index == $inverters_before} {
        foreach inverter $inverters {
            lappend groups [tc::row_inverter {*}$inverter]
        }
    }
    lassign $spec m bits left right flip
    set nets {}
    foreach bit $bits {
        lappend nets [literal $m $bit]
    }
    lappend groups [tc::row_line $m $nets $left $right $flip]
    incr index
}
set items [tc::row_join $groups]

# The N0 riser and the C0 inverter meet on track U, so leave room for the
# two met1 segments to end apart.
set gaps [dict create [lsearch -exact $items {inverter C0}] 0.09]
set placed [tc::row_place $items $gaps]

# start the cell
set x_last [lindex $placed end 2]
set sites [expr {int(ceil(($x_last + $tc::pitch(edge)) / $template::site_width - 1e-9))}]
tc::start_cell tc_bdec3_1 $sites 56

# pins: the last column of each input net
set pin_column [dict create]
foreach item $placed {
    lassign $item kind net x
    if {$kind in {literal inverter}} {
        dict set pin_column $net $x
    }
}

# CP groups: runs of foot and finger columns with only contacts between them
set groups {}
set group {}
set count [llength $placed]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $placed $i] kind net x
    if {$kind in {foot finger}} {
        lappend group $i
    } elseif {$kind ne "con" && [llength $group] > 0} {
        lappend groups $group
        set group {}
    }
}
if {[llength $group] > 0} {
    lappend groups $group
}

# Each group takes CP from the met1 strap through a poly contact beside one
# column, nearest the group's middle. The contact leans towards a pfet
# contact between two tall columns of the group, which is then raised clear
# of its li; the one on the other side is then far enough.
set taps {}
set strap_contacts {}
foreach group $groups {
    set first [lindex $placed [lindex $group 0] 2]
    set last [lindex $placed [lindex $group end] 2]
    set middle [expr {($first + $last) / 2.0}]
    set best {}
    foreach i $group {
        set x [lindex $placed $i 2]
        foreach side {1 -1} {
            set contact [lindex $placed [expr {$i + $side}]]
            set beyond [lindex $placed [expr {$i + 2 * $side}]]
            if {[lindex $contact 0] ne "con"} {
                continue
            }
            if {$beyond ne "" && [tc::row_is_column [lindex $beyond 0]] && [lindex $beyond 0] ni {foot finger}} {
                continue
            }
            if {$best eq "" || abs($x - $middle) < abs([lindex $best 0] - $middle) - 1e-6} {
                set best [list $x $side [lindex $contact 2]]
            }
            break
        }
    }
    if {$best eq ""} {
        error "the CP group from $first to $last um has no column with a contact it can lean towards"
    }
    lappend taps [lrange $best 0 1]
    lappend strap_contacts [lindex $best 2]
}

# pfet strip and its contacts
set contacts [tc::row_draw_pstrip $placed $strap_contacts]

# poly columns and pads; the CP columns of a group meet in a bar in the pad row
foreach item $placed {
    lassign $item kind net x
    switch -- $kind {
        literal {
            tc::row_column $x [expr {$tc::row(ndiff_bottom) - 0.13}] [expr {$tc::row(short_top) + 0.13}]
            tc::row_pad $x
        }
        inverter {
            tc::row_column $x [expr {$tc::row(ndiff_bottom) - 0.13}] [expr {$tc::row(mid_top) + 0.13}]
            tc::row_pad $x
        }
        foot {
            tc::row_column $x [expr {$tc::row(ndiff_bottom) - 0.13}] [expr {$tc::row(tall_top) + 0.13}]
        }
        finger {
            tc::row_column $x $tc::row(pad_y) [expr {$tc::row(tall_top) + 0.13}]
        }
    }
}
foreach group $groups {
    tc::paint_box poly [expr {[lindex $placed [lindex $group 0] 2] - 0.135}] [expr {$tc::row(pad_y) - 0.165}] \
        [expr {[lindex $placed [lindex $group end] 2] + 0.135}] [expr {$tc::row(pad_y) + 0.165}]
}
set strap_columns {}
foreach tap $taps {
    lappend strap_columns [tc::row_strap_tap {*}$tap]
}

# nfet rows: a stack under each line and an nfet under each inverter
set count [llength $placed]
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $placed $i] kind net x
    if {$kind ne "riser"} {
        continue
    }

    # walk away from the riser to the VGND contact past the foot or the inverter
    set side [expr {[tc::row_is_column [lindex $placed [expr {$i + 1}] 0]] \
        && [lindex $placed [expr {$i + 1}] 0] in {literal inverter} ? 1 : -1}]
    set j [expr {$i + $side}]
    while {[lindex $placed $j 0] ni {foot inverter}} {
        incr j $side
    }
    set is_inverter [expr {[lindex $placed $j 0] eq "inverter"}]
    set x_ground [lindex $placed [expr {$j + $side}] 2]
    set top [expr {$is_inverter ? $tc::row(inv_ndiff_top) : $tc::row(ndiff_top)}]
    tc::paint_box ndiff [expr {min($x, $x_ground) - 0.145}] $tc::row(ndiff_bottom) \
        [expr {max($x, $x_ground) + 0.145}] $top

    # output contact with its riser, and the VGND contact down to the rail
    set y1 [expr {$tc::row(ndiff_bottom) + 0.06}]
    tc::diff_contact ndc $x $y1 [expr {$top - 0.06}]
    set ground_top [expr {$is_inverter ? $y1 + 0.17 : $tc::row(ground_top)}]
    tc::diff_contact ndc $x_ground $y1 $ground_top
    tc::row_stub $x_ground 0 $y1

    # A D riser is the pin and reaches the free track above the strip; an
    # inverter's riser only has to meet the li of its pfet contact.
    set riser_top [expr {[string index $net 0] eq "D" ? $tc::row(riser_top) : $tc::row(high_contact)}]
    tc::row_stub $x [expr {$y1 - 0.08}] $riser_top
}

# VPWR contacts up to the rail
foreach contact $contacts {
    lassign $contact kind net x y1 y2
    if {$net eq "V"} {
        tc::row_stub $x $y2 $tc::height
    } elseif {[string index $net 0] eq "D"} {
        tc::row_stub $x $y2 [expr {max($y2 + $tc::rule(li_enclose), $tc::track(X) + 0.085)}]
    }
}

# connect every padded column and inverter output to its net's track
set points [dict create]
foreach item $placed {
    lassign $item kind net x
    if {$kind in {literal inverter}} {
        set name $net_track($net)
        set y $tc::track($name)
        if {$name eq "U"} {
            tc::row_stub $x $tc::row(pad_li_top) [expr {$y + 0.085}]
        } elseif {$name ne "M"} {
            tc::row_stub $x [expr {$y - 0.085}] $tc::row(pad_li_bottom)
        }
        dict lappend points [list $name $net] $x
    } elseif {$kind eq "riser" && [string index $net 0] eq "N"} {
        dict lappend points [list $net_track($net) $net] $x
    } elseif {$kind in {riser con} && [string index $net 0] eq "D"} {
        dict lappend points [list X $net] $x
    }
}
tc::row_tracks $points

# The CP strap on track D is 0.14 um wide between its contacts, so that the
# router's via onto a D segment on track X keeps the met1 spacing from it.
set strap_x1 [expr {[lindex $strap_columns 0] - 0.145}]
set strap_x2 [expr {[lindex $strap_columns end] + 0.145}]
tc::paint_box metal1 $strap_x1 [expr {$tc::track(D) - 0.07}] $strap_x2 [expr {$tc::track(D) + 0.07}]
foreach x $strap_columns {
    tc::paint_box metal1 [expr {$x - 0.145}] [expr {$tc::track(D) - 0.115}] [expr {$x + 0.145}] [expr {$tc::track(D) + 0.115}]
    tc::mcon $x $tc::track(D)
}

# input pins reach down to the free tracks below the pads
foreach net {C0 C1 C2} {
    set x [dict get $pin_column $net]
    tc::row_stub $x $tc::row(pin_stub) $tc::row(pad_li_bottom)
}

# ports
set index 1
foreach net {C0 C1 C2} {
    set x [dict get $pin_column $net]
    tc::label_port $net $template::pin_layer [expr {$x - 0.085}] $tc::row(pin_stub) \
        [expr {$x + 0.085}] $tc::row(pad_li_top) $index input signal
    incr index
}
set cp_pin [lindex $strap_columns [expr {[llength $strap_columns] / 2}]]
tc::label_port CP $template::pin_layer [expr {$cp_pin - 0.085}] $tc::row(pad_li_bottom) \
    [expr {$cp_pin + 0.085}] [expr {$tc::track(D) + 0.085}] $index input signal
incr index
foreach m {0 1 2 3 4 5 6 7} {
    foreach item $placed {
        lassign $item kind net x
        if {$kind eq "riser" && $net eq "D$m"} {
            tc::label_port D$m $template::pin_layer [expr {$x - 0.085}] [expr {$tc::row(riser_top) - 0.35}] \
                [expr {$x + 0.085}] $tc::row(riser_top) $index output signal
        }
    }
    incr index
}
tc::supply_ports $index
