# tallycheck layout procedures

namespace eval tc {
    # design rules used by the procedures, um
    variable rule
    array set rule {
        contact        0.17
        li_enclose     0.08
        mcon           0.17
        rail_mcon_step 0.48
    }
    variable width 0
    variable height 0
    variable well_edge 1.66

    # Longest path along poly from any point to its nearest poly contact, um.
    # A gate column through both halves is contacted in the pad row between
    # them, about 1.6 um each way, and 2.5 um also allows a pad-row bar to a
    # neighbouring finger but not a spine across other gates. On 0.15 um
    # poly at 48 ohm a square, 2.5 um is about 800 ohm.
    variable poly_run 2.5
}

# Snap a coordinate to the 5 nm manufacturing grid
proc tc::snap {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

# Set the box, corners in um
proc tc::set_box {x1 y1 x2 y2} {
    box [tc::snap $x1]um [tc::snap $y1]um [tc::snap $x2]um [tc::snap $y2]um
}

# Paint one rectangle, corners in um
proc tc::paint_box {layer x1 y1 x2 y2} {
    if {$x2 <= $x1 || $y2 <= $y1} {
        error "empty $layer box ($x1 $y1 $x2 $y2)"
    }
    tc::set_box $x1 $y1 $x2 $y2
    paint $layer
}

# Start a row cell of the given number of sites
proc tc::start_cell {name sites max_sites} {
    variable width
    variable height
    if {$sites > $max_sites} {
        error "$name is $sites sites wide, more than $max_sites"
    }
    set width [expr {$sites * $template::site_width}]
    set height $template::row_height
    load $name -force
    tc::draw_rails
    tc::draw_wells
    tc::set_properties
}

# Draw the supply rails on li and on the rail layer
proc tc::draw_rails {} {
    variable width
    variable height
    variable rule
    set half [expr {$template::rail_width / 2.0}]
    set li_half [expr {$rule(mcon) / 2.0}]
    foreach {net y} [list VGND 0 VPWR $height] {
        tc::paint_box $template::rail_layer 0 [expr {$y - $half}] $width [expr {$y + $half}]
        tc::paint_box locali 0 [expr {$y - $li_half}] $width [expr {$y + $li_half}]
        set x [expr {($rule(rail_mcon_step) - $rule(mcon)) / 2.0}]
        while {$x + $rule(mcon) <= $width + 1e-6} {
            tc::paint_box viali $x [expr {$y - $li_half}] [expr {$x + $rule(mcon)}] [expr {$y + $li_half}]
            set x [expr {$x + $rule(rail_mcon_step)}]
        }
    }
}

# Draw the n-well over the top half and the p-well marker over the bottom
proc tc::draw_wells {} {
    variable width
    variable height
    variable well_edge
    tc::paint_box nwell -0.19 $well_edge [expr {$width + 0.19}] [expr {$height + 0.19}]
    tc::paint_box pwell 0 0 $width 0.245
}

# Set the abstract and implant properties, in lambda (0.01 um)
proc tc::set_properties {} {
    variable width
    variable height
    set scale 100
    set right [expr {round($width * $scale)}]
    set top [expr {round($height * $scale)}]
    property FIXED_BBOX 0 0 $right $top
    property LEFclass CORE
    property LEFsite $template::site_name
    property LEFsymmetry "X Y"

    # Magic grows implants only around diffusion, so cover the full width
    # below and above the well edge to let neighbours abut cleanly. The
    # values go in as separate words, or Magic stores an empty hint.
    set well_edge [expr {round($tc::well_edge * $scale)}]
    set margin [expr {round(0.19 * $scale)}]
    property MASKHINTS_NSDM 0 [expr {-$margin}] $right $well_edge
    property MASKHINTS_PSDM 0 $well_edge $right [expr {$top + $margin}]
}

# Draw a diffusion contact column with its li, centred at x
proc tc::diff_contact {type x y1 y2} {
    variable rule
    set half [expr {$rule(contact) / 2.0}]
    tc::paint_box $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    tc::paint_box locali [expr {$x - $half}] [expr {$y1 - $rule(li_enclose)}] \
        [expr {$x + $half}] [expr {$y2 + $rule(li_enclose)}]
}

# Draw an li-to-met1 contact centred at (x, y)
proc tc::mcon {x y} {
    variable rule
    set half [expr {$rule(mcon) / 2.0}]
    tc::paint_box viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a vertical gate column of poly
proc tc::gate {x y1 y2 {length 0.15}} {
    set half [expr {$length / 2.0}]
    tc::paint_box poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Label a port on the given layer
proc tc::label_port {name layer x1 y1 x2 y2 index class use} {
    tc::set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make $index
    port class $class
    port use $use
}

# Label the supply ports
proc tc::supply_ports {first_index} {
    variable width
    variable height
    set half [expr {$template::rail_width / 2.0}]
    set index $first_index
    tc::label_port VPWR $template::rail_layer 0 [expr {$height - $half}] $width [expr {$height + $half}] $index inout power
    incr index
    tc::label_port VGND $template::rail_layer 0 [expr {-$half}] $width $half $index inout ground
    incr index
    tc::label_port VPB nwell 0.1 [expr {$height - 0.1}] 0.3 $height $index inout power
    incr index
    tc::label_port VNB pwell 0.1 0 0.3 0.1 $index inout ground
}

# Gate rows: columns of poly shared by an nfet row and a pfet strip, with
# poly pads in one row between them. Heights in um. A pfet contact beside an
# li stub up to track D starts at strap_contact, so that its li is 0.17 above
# the stub's, and a VGND contact of a stack ends at ground_top, so that its li
# is 0.17 below the pad row's.
namespace eval tc {
    variable row
    array set row {
        ndiff_bottom   0.275
        ndiff_top      1.275
        inv_ndiff_top  0.925
        pad_y          1.55
        pad_li_bottom  1.38
        pad_li_top     1.765
        tall_bottom    1.87
        tall_top       3.00
        mid_top        2.73
        short_bottom   2.31
        short_top      2.73
        high_contact   2.37
        strap_contact  2.74
        ground_top     1.13
        riser_top      2.90
        pin_stub       0.70
    }
    # met1 tracks on the routing grid of the platform
    variable track
    array set track {
        T1 0.555
        T2 0.925
        T3 1.295
        M  1.665
        U  2.035
        D  2.405
        X  2.775
    }
    # centre distances, um
    variable pitch
    array set pitch {
        padded       0.48
        finger       0.43
        contact_gate 0.215
        contact_pad  0.24
        riser_pad    0.34
        break        0.56
        edge         0.28
        extension    0.325
        strap_offset 0.125
    }
}

# Expand one NAND line into row items: L fingers, the riser, three literal
# columns, the CP foot and R fingers; flip puts the riser on the right
proc tc::row_line {line literals left right flip} {
    set items {}
    set net D
    for {set j 0} {$j < $left} {incr j} {
        set net [expr {$net eq "D" ? "V" : "D"}]
        set items [linsert $items 0 [list con [expr {$net eq "V" ? "V" : "D$line"}]] [list finger CP]]
    }
    lassign $literals first second third
    lappend items [list riser D$line] [list literal $first] [list con V] [list literal $second] \
        [list con D$line] [list literal $third] [list con V] [list foot CP] [list con D$line]
    set net D
    for {set j 0} {$j < $right} {incr j} {
        set net [expr {$net eq "D" ? "V" : "D"}]
        lappend items [list finger CP] [list con [expr {$net eq "V" ? "V" : "D$line"}]]
    }
    if {$flip} {
        set items [lreverse $items]
    }
    return $items
}

# Expand one input inverter: output riser, input column, VPWR and VGND contact
proc tc::row_inverter {bit flip} {
    set items [list [list riser N$bit] [list inverter C$bit] [list con V]]
    if {$flip} {
        set items [lreverse $items]
    }
    return $items
}

# Join groups, sharing a VPWR contact where both ends have one and
# breaking the diffusion elsewhere
proc tc::row_join {groups} {
    set items {}
    foreach group $groups {
        if {[llength $items] > 0} {
            set last [lindex $items end]
            set first [lindex $group 0]
            if {[lindex $last 1] eq "V" && [lindex $first 1] eq "V" \
                    && [lindex $last 0] eq "con" && [lindex $first 0] eq "con"} {
                set group [lrange $group 1 end]
            } else {
                lappend items [list break]
            }
        }
        lappend items {*}$group
    }
    return $items
}

proc tc::row_is_column {kind} {
    return [expr {$kind in {literal inverter foot finger}}]
}

proc tc::row_is_padded {kind} {
    return [expr {$kind in {literal inverter}}]
}

# Place the items from left to right; gaps maps an item index to extra
# space before it. Returns the items with their x appended.
proc tc::row_place {items {gaps {}}} {
    variable pitch
    set x $pitch(edge)
    set placed {}
    set previous {}
    set last_column {}
    set index 0
    foreach item $items {
        set kind [lindex $item 0]
        if {$kind eq "break"} {
            set previous $item
            incr index
            continue
        }
        if {$previous ne ""} {
            set before [lindex $previous 0]
            if {$before eq "break"} {
                set step $pitch(break)
            } else {
                set column [expr {[tc::row_is_column $kind] ? $kind : $before}]
                set contact [expr {[tc::row_is_column $kind] ? $before : $kind}]
                if {[tc::row_is_padded $column] && $contact eq "riser"} {
                    set step $pitch(riser_pad)
                } elseif {[tc::row_is_padded $column]} {
                    set step $pitch(contact_pad)
                } else {
                    set step $pitch(contact_gate)
                }
            }
            set x [expr {$x + $step}]
        }
        if {[dict exists $gaps $index]} {
            set x [expr {$x + [dict get $gaps $index]}]
        }

        # keep columns apart: padded or jogged neighbours need a wider pitch
        if {[tc::row_is_column $kind] && $last_column ne ""} {
            lassign $last_column other other_x
            set need $pitch(padded)
            if {$kind in {foot finger} && $other in {foot finger}} {
                set need $pitch(finger)
            }
            if {$x - $other_x < $need - 1e-6} {
                set x [expr {$other_x + $need}]
            }
        }
        if {[tc::row_is_column $kind]} {
            set last_column [list $kind $x]
        }
        lappend placed [list {*}$item [format %.3f $x]]
        set previous $item
        incr index
    }
    return $placed
}

# Vertical extent of the pfet diffusion of a column kind
proc tc::row_pdiff_span {kind} {
    variable row
    switch -- $kind {
        literal  {return [list $row(short_bottom) $row(short_top)]}
        inverter {return [list $row(tall_bottom) $row(mid_top)]}
        default  {return [list $row(tall_bottom) $row(tall_top)]}
    }
}

# Pfet diffusion, contacts and their li along the placed row. Contacts next
# to a padded column start high, clear of the pad and the stubs, and the
# contacts at the x of strap_contacts start higher still, clear of an li
# stub beside them that reaches track D.
proc tc::row_draw_pstrip {placed strap_contacts} {
    variable row
    variable pitch
    set count [llength $placed]
    set contacts {}
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] kind net x
        if {![tc::row_is_column $kind]} {
            continue
        }
        lassign [tc::row_pdiff_span $kind] bottom top
        set box_left {}
        set box_right {}
        foreach side {-1 1} {
            set contact [lindex $placed [expr {$i + $side}]]
            set cx [lindex $contact 2]
            set beyond [lindex $placed [expr {$i + 2 * $side}]]
            set far [expr {$cx + $side * 0.145}]
            if {$beyond ne "" && [tc::row_is_column [lindex $beyond 0]] \
                    && abs([lindex $beyond 2] - $cx) < 0.5} {
                lassign [tc::row_pdiff_span [lindex $beyond 0]] other_bottom other_top
                if {$top > $other_top + 1e-6 || $bottom < $other_bottom - 1e-6} {
                    set far [expr {$x + $side * $pitch(extension)}]
                }
            }
            if {$side < 0} {set box_left $far} else {set box_right $far}
        }
        tc::paint_box pdiff $box_left $bottom $box_right $top
    }

    # contacts take the overlap of their neighbours' diffusion
    for {set i 0} {$i < $count} {incr i} {
        lassign [lindex $placed $i] kind net x
        if {$kind ni {con riser}} {
            continue
        }
        set bottom 0
        set top 10
        set y1 0
        foreach side {-1 1} {
            set neighbour [lindex $placed [expr {$i + $side}]]
            if {$neighbour eq "" || ![tc::row_is_column [lindex $neighbour 0]]} {
                continue
            }
            lassign [tc::row_pdiff_span [lindex $neighbour 0]] span_bottom span_top
            set bottom [expr {max($bottom, $span_bottom)}]
            set top [expr {min($top, $span_top)}]
            if {[tc::row_is_padded [lindex $neighbour 0]]} {
                set y1 [expr {max($y1, $row(high_contact))}]
            }
        }
        if {$x in $strap_contacts} {
            set y1 $row(strap_contact)
        }
        set y1 [expr {max($y1, $bottom + 0.06)}]
        set y2 [expr {$top - 0.06}]
        tc::diff_contact pdc $x $y1 $y2
        lappend contacts [list $kind $net $x $y1 $y2]
    }
    return $contacts
}

# Draw a poly pad on a column in the pad row, its li reaching up to track M
proc tc::row_pad {x} {
    variable row
    tc::paint_box poly [expr {$x - 0.135}] [expr {$row(pad_y) - 0.165}] [expr {$x + 0.135}] [expr {$row(pad_y) + 0.165}]
    tc::paint_box pc [expr {$x - 0.085}] [expr {$row(pad_y) - 0.085}] [expr {$x + 0.085}] [expr {$row(pad_y) + 0.085}]
    tc::paint_box locali [expr {$x - 0.085}] $row(pad_li_bottom) [expr {$x + 0.085}] $row(pad_li_top)
}

# Draw a poly contact in the pad row beside a column, its li reaching up to
# a met1 strap on track D. The contact sits strap_offset to the given side,
# so that its li keeps the li spacing from the contact on the other side.
proc tc::row_strap_tap {x side} {
    variable row
    variable pitch
    variable track
    set cx [expr {$x + $side * $pitch(strap_offset)}]
    tc::paint_box poly [expr {min($x, $cx) - 0.135}] [expr {$row(pad_y) - 0.165}] \
        [expr {max($x, $cx) + 0.135}] [expr {$row(pad_y) + 0.165}]
    tc::paint_box pc [expr {$cx - 0.085}] [expr {$row(pad_y) - 0.085}] [expr {$cx + 0.085}] [expr {$row(pad_y) + 0.085}]
    tc::paint_box locali [expr {$cx - 0.085}] $row(pad_li_bottom) [expr {$cx + 0.085}] [expr {$track(D) + 0.085}]
    return $cx
}

# Draw a column of poly from y1 to y2
proc tc::row_column {x y1 y2} {
    tc::gate $x $y1 $y2
}

# Draw an li stub on a column from y1 to y2
proc tc::row_stub {x y1 y2} {
    tc::paint_box locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

# Draw met1 segments, one per net and track, and refuse segments that
# come closer than the met1 spacing
proc tc::row_tracks {points} {
    variable track
    set segments {}
    dict for {key xs} $points {
        lassign $key name net
        set xs [lsort -real $xs]
        set x1 [expr {[lindex $xs 0] - 0.145}]
        set x2 [expr {[lindex $xs end] + 0.145}]
        set y $track($name)
        tc::paint_box metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
        foreach x $xs {
            tc::mcon $x $y
        }
        lappend segments [list $name $x1 $x2 $net]
    }
    foreach a $segments {
        foreach b $segments {
            lassign $a name_a left_a right_a net_a
            lassign $b name_b left_b right_b net_b
            if {$name_a eq $name_b && $net_a ne $net_b && $left_b >= $left_a \
                    && $left_b - $right_a < 0.14 - 1e-6} {
                error "track $name_a: $net_a ends at $right_a and $net_b starts at $left_b, less than 0.14um apart"
            }
        }
    }
}
