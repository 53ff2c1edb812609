# tallycheck layout procedures

namespace eval tc {
    # design rules used by the procedures, um
    variable rule
    array set rule {
        contact        0.17
        diff_enclose   0.04
        diff_end       0.06
        li_enclose     0.08
        poly_enclose   0.05
        poly_end       0.08
        endcap         0.13
        mcon           0.17
        met1_enclose   0.03
        met1_end       0.06
        li_width       0.17
        met1_width     0.14
        rail_mcon_step 0.48
    }
    variable width 0
    variable height 0
    variable well_edge 1.66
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
proc tc::diff_contact {type x y1 y2 {li_dir vertical}} {
    variable rule
    set half [expr {$rule(contact) / 2.0}]
    tc::paint_box $type [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    if {$li_dir eq "vertical"} {
        tc::paint_box locali [expr {$x - $half}] [expr {$y1 - $rule(li_enclose)}] \
            [expr {$x + $half}] [expr {$y2 + $rule(li_enclose)}]
    } else {
        tc::paint_box locali [expr {$x - $half - $rule(li_enclose)}] $y1 \
            [expr {$x + $half + $rule(li_enclose)}] $y2
    }
}

# Draw a poly contact with its poly pad and li pad; the contact is centred
# at (x, y), the pad is widened to reach the gate column at column_x
proc tc::poly_contact {x y {column_x ""}} {
    variable rule
    set half [expr {$rule(contact) / 2.0}]
    set px1 [expr {$x - $half - $rule(poly_enclose)}]
    set px2 [expr {$x + $half + $rule(poly_enclose)}]
    if {$column_x ne ""} {
        set px1 [expr {min($px1, $column_x - 0.075)}]
        set px2 [expr {max($px2, $column_x + 0.075)}]
    }
    tc::paint_box poly $px1 [expr {$y - $half - $rule(poly_end)}] $px2 [expr {$y + $half + $rule(poly_end)}]
    tc::paint_box pc [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    tc::paint_box locali [expr {$x - $half}] [expr {$y - $half - $rule(li_enclose) - 0.005}] \
        [expr {$x + $half}] [expr {$y + $half + $rule(li_enclose) + 0.005}]
}

# Draw an li-to-met1 contact centred at (x, y)
proc tc::mcon {x y} {
    variable rule
    set half [expr {$rule(mcon) / 2.0}]
    tc::paint_box viali [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Draw a horizontal met1 bus through the given contact positions
proc tc::met1_bus {y x1 x2} {
    variable rule
    set half [expr {$rule(mcon) / 2.0 + $rule(met1_enclose)}]
    set end [expr {$rule(mcon) / 2.0 + $rule(met1_end)}]
    tc::paint_box metal1 [expr {$x1 - $end}] [expr {$y - $half}] [expr {$x2 + $end}] [expr {$y + $half}]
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
