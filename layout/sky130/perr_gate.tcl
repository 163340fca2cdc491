# ------------------------------------------------------------------------------
# perr_gate.tcl
# perr_gate layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row_cell.tcl]

proc draw_perr_gate {cell sizes_path} {
    set grid [row_grid $cell $sizes_path]
    foreach key {height rail yml yvdd nwell} {
        set $key [dict get $grid $key]
    }
    set sizes [sizes_read $sizes_path]
    set w_em  [row_size $sizes $sizes_path perr_gate match]
    set w_ep  [row_size $sizes $sizes_path perr_gate parity]
    set w_pre [row_size $sizes $sizes_path perr_gate inner]

    # The stack is drawn as one finger each: from 0.27 um over the substrate
    # tie to 0.34 um under the well.
    set yb   0.655
    set most [expr {$nwell - 0.34 - $yb}]
    foreach {name w} [list match $w_em parity $w_ep] {
        if {$w > $most + 1e-9} {
            error "$sizes_path: perr_gate.$name.w of $w um is more than the $most um that the row leaves for the stack"
        }
    }

    # ----------------------------------------------------------------------
    # Error stack: ERR, ep, NE, em, VSS
    # ----------------------------------------------------------------------

    set x0 0.375
    set stack [row_strip n $x0 $yb [list $w_ep $w_em]]
    lassign [dict get $stack columns] x_err x_ne x_vss
    lassign [dict get $stack gates] g_ep g_em
    lassign [dict get $stack spans] span_err span_ne span_vss
    set width [expr {ceil(($x_vss + 0.375) * 100.0 - 1e-6) / 100.0}]

    # Gate contacts sit above the stack, pushed out sideways so NE can rise
    # in li between them. Each one also clears the li of the outer column
    # below it by 0.17 um (li.3), which a full column of contacts reaches.
    set clear [expr {0.08 + 0.17 + 0.165}]
    set x_pe [expr {$g_ep - 0.145}]
    set y_pe [expr {max($yb + $w_ep + 0.295, [lindex $span_err 1] + $clear)}]
    rect poly [expr {$g_ep - 0.075}] [expr {$yb + $w_ep}] [expr {$g_ep + 0.075}] $y_pe
    poly_contact $x_pe $y_pe
    mcon_line $x_pe $y_pe

    set x_match [expr {$g_em + 0.145}]
    set y_match [expr {max($yb + $w_em + 0.295, [lindex $span_vss 1] + $clear)}]
    rect poly [expr {$g_em - 0.075}] [expr {$yb + $w_em}] [expr {$g_em + 0.075}] $y_match
    poly_contact $x_match $y_match
    mcon_line $x_match $y_match

    # ----------------------------------------------------------------------
    # Inner precharge: NE, epre, VDD
    # ----------------------------------------------------------------------

    # Its gate contact sits under the strip, 0.21 um of poly space over the
    # MATCH contact, and 0.32 um off the diffusion (licon.9 with psdm.5a).
    set yp [expr {max($nwell + 0.18, $y_match + 0.165 + 0.21 + 0.165 + 0.32)}]
    if {$yp + $w_pre > $height - 0.77 + 1e-9} {
        error "$sizes_path: perr_gate.inner.w of $w_pre um does not fit under the well tie"
    }
    set pre [row_strip p $x_ne $yp [list $w_pre]]
    lassign [dict get $pre spans] span_pne span_vdd
    set x_vdd [lindex [dict get $pre columns] 1]
    set g_pre [lindex [dict get $pre gates] 0]
    set x_pcb [expr {$g_pre + 0.145}]
    set y_pcb [expr {$yp - 0.32}]
    rect poly [expr {$g_pre - 0.075}] $y_pcb [expr {$g_pre + 0.075}] $yp
    poly_contact $x_pcb $y_pcb

    # ----------------------------------------------------------------------
    # Rails and ties
    # ----------------------------------------------------------------------

    row_rails $grid $width [list $x_err $x_vss] [list $x_vdd]

    # ----------------------------------------------------------------------
    # Wiring
    # ----------------------------------------------------------------------

    # NE up in li, VSS down to the tie, VDD up to the tie
    rect li [expr {$x_ne - 0.085}] [lindex $span_ne 0] [expr {$x_ne + 0.085}] [lindex $span_pne 1]
    rect li [expr {$x_vss - 0.085}] 0.25 [expr {$x_vss + 0.085}] [lindex $span_vss 1]
    rect li [expr {$x_vdd - 0.085}] [lindex $span_vdd 0] [expr {$x_vdd + 0.085}] $height

    # PE in on the left and MATCH on the right, on the line track
    rect m1 0 [expr {$yml - 0.115}] [expr {$x_pe + 0.115}] [expr {$yml + 0.115}]
    rect m1 [expr {$x_pe - 0.115}] [expr {$yml - 0.115}] [expr {$x_pe + 0.115}] $y_pe
    rect m1 [expr {$x_match - 0.115}] [expr {$yml - 0.115}] $width [expr {$yml + 0.115}]
    rect m1 [expr {$x_match - 0.115}] [expr {$yml - 0.115}] [expr {$x_match + 0.115}] $y_match

    # ERR on a metal2 pad, under the line track, for the error line's column route
    set y_err [snap [expr {($rail + $yml) / 2.0}]]
    mcon_pad $x_err $y_err
    via1_pad $x_err $y_err
    rect m2 [expr {$x_err - 0.13}] [expr {$y_err - 0.30}] [expr {$x_err + 0.13}] [expr {$y_err + 0.30}]

    # PCB up to the column line on metal2
    mcon_pad $x_pcb $y_pcb
    via1_pad $x_pcb $y_pcb
    rect m2 [expr {$x_pcb - 0.07}] 0 [expr {$x_pcb + 0.07}] $height

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    label_ports [list \
        ERR   m2 $x_err $y_err \
        MATCH m1 [expr {($x_match + $width) / 2.0}] $yml \
        PE    m1 [expr {$x_pe / 2.0}] $yml \
        PCB   m2 $x_pcb [expr {$height / 2.0}] \
        VDD   m1 [expr {$width / 2.0}] $yvdd \
        VSS   m1 [expr {$width / 2.0}] [expr {$rail / 2.0}]]
    return [list $width $height]
}

# the tile check sources this file for the drawing alone
if {[info exists ::row_tile]} {
    return
}
row_cell_run perr_gate draw_perr_gate
