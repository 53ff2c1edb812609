# tc_and2b_1 AND with one inverted input

# Put the padded gates and the X riser on li1 tracks, which the met2 tracks
# share, so that the router reaches every pin without a jog.
proc li_track {index} {
    return [expr {($index + 0.5) * $template::li1_pitch}]
}
set gate_input [li_track 1]
set gate_a [li_track 2]
set gate_b [li_track 3]
set gate_finger [li_track 4]
set riser_x [li_track 5]

# place the contact columns and the second X_N finger
set riser_a [expr {$gate_input - $tc::pitch(riser_pad)}]
set supply_input [expr {$gate_input + $tc::pitch(contact_pad)}]
set stack_top [expr {$gate_a + $tc::pitch(contact_pad)}]
set supply_nand [expr {$gate_b + $tc::pitch(contact_pad)}]
set gate_output [expr {$riser_x + $tc::pitch(contact_gate)}]
set supply_output [expr {$gate_output + $tc::pitch(contact_gate)}]

# start the cell
set sites [expr {int(ceil(($supply_output + $tc::pitch(edge)) / $template::site_width - 1e-9))}]
tc::start_cell tc_and2b_1 $sites 56

# set the heights of the li bars that join A and X_N
set bottom_contact [expr {$tc::row(ndiff_bottom) + 0.06}]
set strip_bottom [expr {$tc::track(U) - 0.085}]
set strip_top [expr {$tc::track(U) + 0.085}]
set a_bar_bottom [expr {$tc::track(T2) - 0.085}]
set a_bar_top [expr {$tc::track(T2) + 0.085}]
set x_n_bar_top [expr {$tc::row(pad_li_bottom) - 0.185}]
set x_n_bar_bottom [expr {$x_n_bar_top - 0.17}]

# draw the nfet diffusion, shared at VGND by the input inverter and the stack
tc::paint_box ndiff [expr {$riser_a - 0.145}] $tc::row(ndiff_bottom) \
    [expr {$supply_input + 0.145}] $tc::row(inv_ndiff_top)
tc::paint_box ndiff [expr {$gate_input + 0.15}] $tc::row(ndiff_bottom) \
    [expr {$supply_nand + 0.145}] $tc::row(ndiff_top)

# break the nfet diffusion under the first X_N finger
tc::paint_box ndiff [expr {$riser_x - 0.145}] $tc::row(ndiff_bottom) \
    [expr {$supply_output + 0.145}] $tc::row(ndiff_top)

# draw one pfet strip, taller under the X_N fingers
tc::paint_box pdiff [expr {$riser_a - 0.145}] $tc::row(tall_bottom) \
    [expr {$supply_nand + 0.145}] $tc::row(mid_top)
tc::paint_box pdiff [expr {$gate_finger - $tc::pitch(extension)}] $tc::row(tall_bottom) \
    [expr {$supply_output + 0.145}] $tc::row(tall_top)

# draw the padded gates
foreach x [list $gate_input $gate_a $gate_b] {
    tc::gate $x [expr {$tc::row(ndiff_bottom) - 0.13}] [expr {$tc::row(mid_top) + 0.13}]
    tc::row_pad $x
}

# join the X_N fingers with a bar in the pad row, under the X riser
tc::gate $gate_finger $tc::row(pad_y) [expr {$tc::row(tall_top) + 0.13}]
tc::row_pad $gate_finger
tc::gate $gate_output [expr {$tc::row(ndiff_bottom) - 0.13}] [expr {$tc::row(tall_top) + 0.13}]
tc::paint_box poly [expr {$gate_finger - 0.135}] [expr {$tc::row(pad_y) - 0.165}] \
    [expr {$gate_output + 0.135}] [expr {$tc::row(pad_y) + 0.165}]

# Keep the VGND contact beside the A_N gate short and the X_N contact below
# the pad row, because their li would otherwise come too close to the pads.
tc::diff_contact ndc $riser_a $bottom_contact [expr {$tc::row(inv_ndiff_top) - 0.06}]
tc::diff_contact ndc $supply_input $bottom_contact [expr {$bottom_contact + 0.17}]
tc::diff_contact ndc $supply_nand $bottom_contact [expr {$x_n_bar_top - 0.08}]
tc::diff_contact ndc $riser_x $bottom_contact [expr {$tc::row(ndiff_top) - 0.06}]
tc::diff_contact ndc $supply_output $bottom_contact [expr {$tc::row(ndiff_top) - 0.06}]
foreach x [list $supply_input $supply_output] {
    tc::row_stub $x 0 $bottom_contact
}

# draw the pfet contacts, high beside the pads
set high_top [expr {$tc::row(mid_top) - 0.06}]
foreach x [list $riser_a $supply_input $stack_top $supply_nand] {
    tc::diff_contact pdc $x $tc::row(high_contact) $high_top
}
foreach x [list $riser_x $supply_output] {
    tc::diff_contact pdc $x [expr {$tc::row(tall_bottom) + 0.06}] [expr {$tc::row(tall_top) - 0.06}]
}
foreach x [list $supply_input $supply_nand $supply_output] {
    tc::row_stub $x $tc::row(high_contact) $tc::height
}

# join A with its riser, a bar at track T2 and a stub down from the A pad
tc::row_stub $riser_a [expr {$bottom_contact - 0.08}] [expr {$high_top + 0.08}]
tc::paint_box locali [expr {$riser_a - 0.085}] $a_bar_bottom [expr {$gate_a + 0.085}] $a_bar_top
tc::row_stub $gate_a $a_bar_bottom $tc::row(pad_li_bottom)

# join X_N from the nfet contact through the finger pad to a strip at track U
tc::paint_box locali [expr {$supply_nand - 0.085}] $x_n_bar_bottom [expr {$gate_finger + 0.085}] $x_n_bar_top
tc::row_stub $gate_finger $x_n_bar_bottom $strip_top
tc::paint_box locali [expr {$stack_top - 0.085}] $strip_bottom [expr {$gate_finger + 0.085}] $strip_top
tc::row_stub $stack_top $strip_bottom $tc::row(high_contact)

# run the X riser between its contacts
tc::row_stub $riser_x [expr {$bottom_contact - 0.08}] [expr {$tc::row(tall_top) + 0.02}]

# extend the A_N pin up to track U
tc::row_stub $gate_input $tc::row(pad_li_top) $strip_top

# ports
tc::label_port A_N $template::pin_layer [expr {$gate_input - 0.085}] $tc::row(pad_li_bottom) \
    [expr {$gate_input + 0.085}] $strip_top 1 input signal
tc::label_port B $template::pin_layer [expr {$gate_b - 0.085}] $tc::row(pad_li_bottom) \
    [expr {$gate_b + 0.085}] $tc::row(pad_li_top) 2 input signal
tc::label_port X $template::pin_layer [expr {$riser_x - 0.085}] [expr {$bottom_contact - 0.08}] \
    [expr {$riser_x + 0.085}] [expr {$tc::row(tall_top) + 0.02}] 3 output signal
tc::supply_ports 4
