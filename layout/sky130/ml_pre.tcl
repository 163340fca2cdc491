# ------------------------------------------------------------------------------
# ml_pre.tcl
# ml_pre layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row_cell.tcl]

proc draw_ml_pre {cell sizes_path} {
    set grid [row_grid $cell $sizes_path]
    foreach key {height yrs yml ya yvdd nwell} {
        set $key [dict get $grid $key]
    }
    set sizes [sizes_read $sizes_path]
    set w_ml [row_size $sizes $sizes_path ml_pre ml]
    set w_pl [row_size $sizes $sizes_path ml_pre pl]

    # PMOS band: from the well's diffusion enclosure up to 0.30 um below the well tie
    set yb   [expr {$nwell + 0.18}]
    set most [expr {$height - 0.47 - 0.30 - $yb}]
    set ml_fingers [row_fingers $w_ml $most ml_pre.ml]
    set pl_fingers [row_fingers $w_pl $most ml_pre.pl]

    # Columns alternate drain and VDD, and the two devices meet at a VDD
    # column. ML starts at a drain when its finger count is odd.
    set count [llength $ml_fingers]
    set nodes {}
    set node [expr {$count % 2 ? "ML" : "VDD"}]
    foreach finger $ml_fingers {
        lappend nodes $node
        set node [expr {$node eq "VDD" ? "ML" : "VDD"}]
    }
    foreach finger $pl_fingers {
        lappend nodes $node
        set node [expr {$node eq "VDD" ? "PL" : "VDD"}]
    }
    lappend nodes $node

    # ----------------------------------------------------------------------
    # Devices
    # ----------------------------------------------------------------------

    set x0 0.375
    set strip [row_strip p $x0 $yb [concat $ml_fingers $pl_fingers]]
    set columns [dict get $strip columns]
    set gates   [dict get $strip gates]
    set spans   [dict get $strip spans]
    set width [expr {ceil(([lindex $columns end] + 0.375) * 100.0 - 1e-6) / 100.0}]

    # PCB: gates joined by a poly bar under the strip, contact under a VDD
    # column 0.32 um off the diffusion (licon.9 with psdm.5a)
    set vdd_columns {}
    set vdd_spans {}
    foreach x $columns node $nodes span $spans {
        if {$node eq "VDD"} {
            lappend vdd_columns $x
            lappend vdd_spans $span
        }
    }
    # The contact goes under a VDD column between the gates, because the bar
    # ends at the outer gates and would not reach one at the cell's edge.
    set inner {}
    foreach x $vdd_columns span $vdd_spans {
        if {$x > [lindex $gates 0] && $x < [lindex $gates end]} {
            lappend inner [list $x $span]
        }
    }
    if {[llength $inner] == 0} {
        error "$sizes_path: ml_pre has no VDD column between its gates for the PCB contact"
    }
    lassign [lindex $inner [expr {[llength $inner] / 2}]] xpcb pcb_span

    # The contact drops further when the column's contacts sit low in a
    # short finger, because its li must stay 0.17 um under the column's (li.3).
    set ypc [expr {min($yb - 0.32, [lindex $pcb_span 0] - 0.08 - 0.17 - 0.165)}]
    rect poly [expr {[lindex $gates 0] - 0.075}] $ypc [expr {[lindex $gates end] + 0.075}] [expr {$yb - 0.13}]
    poly_contact $xpcb $ypc

    # ----------------------------------------------------------------------
    # Rails and ties
    # ----------------------------------------------------------------------

    set vss_taps {}
    for {set x [expr {$x0 + 0.215}]} {$x < $width - 0.3} {set x [expr {$x + 0.86}]} {
        lappend vss_taps $x
    }

    # A VDD column at either edge of the cell would put its tap contact 0.11 um
    # inside the end of the tie's implant (licon.7), so it meets the rail
    # through mcon alone and the inner VDD columns tie the well.
    set vdd_taps {}
    foreach x $vdd_columns {
        if {$x - 0.085 < 0.30 - 1e-9 || $x + 0.085 > $width - 0.30 + 1e-9} {
            mcon_line $x $yvdd
        } else {
            lappend vdd_taps $x
        }
    }
    row_rails $grid $width $vss_taps $vdd_taps

    # ----------------------------------------------------------------------
    # Wiring
    # ----------------------------------------------------------------------

    # drains down to the line track in li, VDD up to the tie
    foreach x $columns node $nodes span $spans {
        if {$node eq "VDD"} {
            rect li [expr {$x - 0.085}] [lindex $span 0] [expr {$x + 0.085}] $height
        } else {
            rect li [expr {$x - 0.085}] [expr {$yml - 0.085}] [expr {$x + 0.085}] [lindex $span 1]
            mcon_line $x $yml
            lappend drains($node) $x
        }
    }

    # ML leaves on the left and PL on the right, both on the line track
    set ml_end [expr {[lindex $drains(ML) end] + 0.145}]
    set pl_end [expr {[lindex $drains(PL) 0] - 0.145}]
    rect m1 0 [expr {$yml - 0.115}] $ml_end [expr {$yml + 0.115}]
    rect m1 $pl_end [expr {$yml - 0.115}] $width [expr {$yml + 0.115}]

    # PCB: li down between the line track and the word line, then up to metal2
    set ypcb [snap [expr {($yml + $ya) / 2.0}]]
    rect li [expr {$xpcb - 0.085}] [expr {$ypcb - 0.085}] [expr {$xpcb + 0.085}] $ypc
    mcon_pad $xpcb $ypcb
    via1_pad $xpcb $ypcb
    rect m2 [expr {$xpcb - 0.07}] 0 [expr {$xpcb + 0.07}] $height

    # word line and reset line pass through
    foreach y [list $ya $yrs] {
        rect m1 0 [expr {$y - 0.115}] $width [expr {$y + 0.115}]
    }

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    label_ports [list \
        PCB m2 $xpcb [expr {$height / 2.0}] \
        ML  m1 [expr {$ml_end / 2.0}] $yml \
        PL  m1 [expr {($pl_end + $width) / 2.0}] $yml \
        VDD m1 [expr {$width / 2.0}] $yvdd]
    return [list $width $height]
}

# the tile check sources this file for the drawing alone
if {[info exists ::row_tile]} {
    return
}
row_cell_run ml_pre draw_ml_pre
