# ------------------------------------------------------------------------------
# perr_gate.tcl
# perr_gate layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row_cell.tcl]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# Bottom of the error stack's diffusion, 0.27 um over the substrate tie
set ::perr_yb 0.655

# Heights of the stack's contacts and of everything above it, for fingers of
# fm (em) and fp (ep) um and a precharge of w_pre um. The levels are reached
# in order: PE bar, NE bridge, MATCH pads, precharge, PCB contact.
proc perr_levels {grid fm fp w_pre} {
    foreach key {yml nwell} {
        set $key [dict get $grid $key]
    }
    set yb $::perr_yb
    set span_err [contact_span $yb $fp]
    set span_vss [contact_span $yb $fm]

    # Each gate contact clears the li of the column below it by 0.17 um (li.3).
    set clear [expr {0.08 + 0.17 + 0.165}]
    set y_pe [expr {max($yb + $fp + 0.295, [lindex $span_err 1] + $clear)}]
    set y_ne [expr {$y_pe + 0.165 + 0.17 + 0.085}]

    # The MATCH track crosses over the PE route, which reaches the line track.
    set y_match [expr {max($yb + $fm + 0.295, [lindex $span_vss 1] + $clear,
                           max($y_pe, $yml) + 0.37)}]

    # The precharge's VDD column stands over the NE bridge, and its diffusion
    # keeps the 0.32 um of licon.9 with psdm.5a from the MATCH contacts.
    set yp [snap [expr {max($nwell + 0.18, $y_match + 0.325, $y_ne + 0.275)}]]
    set span_pre [contact_span $yp $w_pre]
    set y_pcb [expr {max($yp + $w_pre + 0.32, [lindex $span_pre 1] + $clear)}]

    return [dict create y_pe $y_pe y_ne $y_ne y_match $y_match yp $yp y_pcb $y_pcb \
        top [expr {$yb + max($fm, $fp)}]]
}

# True where the stack stays 0.34 um under the well (nwell to ndiff) and the
# PCB contact's metal1 keeps 0.14 um under the VDD rail. The check keeps 5 nm
# more than that sum, because at the exact sum, with stacks of 4.85 um, the
# pad came too close to the rail (met1.2).
proc perr_fits {grid fm fp w_pre} {
    set levels [perr_levels $grid $fm $fp $w_pre]
    return [expr {[dict get $levels top] <= [dict get $grid nwell] - 0.34 + 1e-9
                  && [dict get $levels y_pcb] <= [dict get $grid height] - 0.77 - 0.005 + 1e-9}]
}

# Widest finger on the 5 nm grid that fits with both devices at that width,
# or 0 if not even the least one does
proc perr_most_finger {grid w_pre} {
    set most 0.0
    for {set i 0} {[perr_fits $grid [expr {0.42 + 0.005 * $i}] [expr {0.42 + 0.005 * $i}] $w_pre]} {incr i} {
        set most [expr {0.42 + 0.005 * $i}]
    }
    return $most
}

# Widest precharge on the 5 nm grid that fits over a stack of least fingers
proc perr_most_precharge {grid} {
    set most 0.0
    for {set i 0} {[perr_fits $grid 0.42 0.42 [expr {0.42 + 0.005 * $i}]]} {incr i} {
        set most [expr {0.42 + 0.005 * $i}]
    }
    return $most
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_perr_gate {cell sizes_path} {
    set grid [row_grid $cell $sizes_path]
    foreach key {height rail yml yvdd} {
        set $key [dict get $grid $key]
    }
    set sizes [sizes_read $sizes_path]
    set w_em  [row_size $sizes $sizes_path perr_gate match]
    set w_ep  [row_size $sizes $sizes_path perr_gate parity]
    set w_pre [row_size $sizes $sizes_path perr_gate inner]

    # ----------------------------------------------------------------------
    # Fit checks
    # ----------------------------------------------------------------------

    foreach {name w} [list match $w_em parity $w_ep] {
        if {$w < 0.84 - 1e-9} {
            error "$sizes_path: perr_gate.$name.w of $w um is less than the 0.84 um of two fingers of 0.42 um"
        }
    }
    if {![perr_fits $grid 0.42 0.42 $w_pre]} {
        set most [perr_most_precharge $grid]
        error "$sizes_path: perr_gate.inner.w of $w_pre um is more than the [format %.3f $most] um that the row leaves for the precharge"
    }
    set most [perr_most_finger $grid $w_pre]
    foreach {name w} [list match $w_em parity $w_ep] {
        if {[snap [expr {$w / 2.0}]] > $most + 1e-9} {
            error "$sizes_path: perr_gate.$name.w of $w um is more than the [format %.2f [expr {2 * $most}]] um that the row leaves for the stack in two fingers"
        }
    }

    set fm [snap [expr {$w_em / 2.0}]]
    set fp [snap [expr {$w_ep / 2.0}]]
    set levels [perr_levels $grid $fm $fp $w_pre]
    foreach key {y_pe y_ne y_match yp y_pcb} {
        set $key [dict get $levels $key]
    }

    # ----------------------------------------------------------------------
    # Error stack: VSS em NE ep ERR ep NE em VSS
    # ----------------------------------------------------------------------

    # Both ep fingers drain into the one ERR column in the middle, so the
    # line sees a single drain of half the device's width.
    set yb $::perr_yb
    set stack [row_strip n 0.375 $yb [list $fm $fp $fp $fm]]
    lassign [dict get $stack columns] x_vss0 x_ne0 x_err x_ne1 x_vss1
    lassign [dict get $stack gates] g_em0 g_ep0 g_ep1 g_em1
    lassign [dict get $stack spans] span_vss0 span_ne0 span_err span_ne1 span_vss1
    set width [expr {ceil(($x_vss1 + 0.375) * 100.0 - 1e-6) / 100.0}]

    # PE: the two ep gates joined by a poly bar over ERR, contact in the middle
    foreach g [list $g_ep0 $g_ep1] {
        rect poly [expr {$g - 0.075}] [expr {$yb + $fp}] [expr {$g + 0.075}] $y_pe
    }
    rect poly [expr {$g_ep0 - 0.075}] [expr {$y_pe - 0.165}] [expr {$g_ep1 + 0.075}] [expr {$y_pe + 0.165}]
    poly_contact $x_err $y_pe
    mcon_line $x_err $y_pe

    # MATCH: a contact outside each em gate, over the VSS columns
    set x_match0 [expr {$g_em0 - 0.145}]
    set x_match1 [expr {$g_em1 + 0.145}]
    foreach g [list $g_em0 $g_em1] x [list $x_match0 $x_match1] {
        rect poly [expr {$g - 0.075}] [expr {$yb + $fm}] [expr {$g + 0.075}] $y_match
        poly_contact $x $y_match
        mcon_line $x $y_match
    }

    # ----------------------------------------------------------------------
    # Inner precharge: NE, epre, VDD
    # ----------------------------------------------------------------------

    set pre [row_strip p $x_ne0 $yp [list $w_pre]]
    lassign [dict get $pre spans] span_pne span_vdd
    set x_vdd [lindex [dict get $pre columns] 1]
    set g_pre [lindex [dict get $pre gates] 0]

    # PCB contact above the strip, over the NE column, clear of the VDD li
    set x_pcb [expr {$g_pre - 0.145}]
    rect poly [expr {$g_pre - 0.075}] [expr {$yp + $w_pre}] [expr {$g_pre + 0.075}] $y_pcb
    poly_contact $x_pcb $y_pcb

    # ----------------------------------------------------------------------
    # Rails and ties
    # ----------------------------------------------------------------------

    row_rails $grid $width [list $x_vss0 $x_err $x_vss1] [list $x_vdd]

    # ----------------------------------------------------------------------
    # Wiring
    # ----------------------------------------------------------------------

    # VSS down to the ties, VDD up to the well tie
    foreach x [list $x_vss0 $x_vss1] span [list $span_vss0 $span_vss1] {
        rect li [expr {$x - 0.085}] 0.25 [expr {$x + 0.085}] [lindex $span 1]
    }
    rect li [expr {$x_vdd - 0.085}] [lindex $span_vdd 0] [expr {$x_vdd + 0.085}] $height

    # NE: both columns up to a bridge over the PE contact, the left one on to
    # the drain of epre
    rect li [expr {$x_ne0 - 0.085}] [lindex $span_ne0 0] [expr {$x_ne0 + 0.085}] [lindex $span_pne 1]
    rect li [expr {$x_ne1 - 0.085}] [lindex $span_ne1 0] [expr {$x_ne1 + 0.085}] [expr {$y_ne + 0.085}]
    rect li [expr {$x_ne0 - 0.085}] [expr {$y_ne - 0.085}] [expr {$x_ne1 + 0.085}] [expr {$y_ne + 0.085}]

    # PE in on the left, on the line track
    rect m1 0 [expr {$yml - 0.115}] [expr {$x_err + 0.115}] [expr {$yml + 0.115}]
    rect m1 [expr {$x_err - 0.115}] [expr {min($y_pe, $yml)}] [expr {$x_err + 0.115}] [expr {max($y_pe, $yml)}]

    # MATCH: the pads joined over the PE route, out on the right on the line track
    rect m1 [expr {$x_match0 - 0.145}] [expr {$y_match - 0.115}] [expr {$x_match1 + 0.145}] [expr {$y_match + 0.115}]
    rect m1 [expr {$x_match1 - 0.115}] [expr {$yml - 0.115}] [expr {$x_match1 + 0.115}] $y_match
    rect m1 [expr {$x_match1 - 0.115}] [expr {$yml - 0.115}] $width [expr {$yml + 0.115}]

    # ERR on a metal2 pad in its contact column, under the line track. A narrow
    # ep leaves the column short of the usual place, so the pad then drops to
    # the middle of the column's contacts.
    set y_err [snap [expr {min(($rail + $yml) / 2.0, ([lindex $span_err 0] + [lindex $span_err 1]) / 2.0)}]]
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
        MATCH m1 [expr {($x_match1 + $width) / 2.0}] $yml \
        PE    m1 [expr {$x_err / 2.0}] $yml \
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
