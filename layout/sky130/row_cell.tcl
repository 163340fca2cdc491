# ------------------------------------------------------------------------------
# row_cell.tcl
# Shared drawing of the row periphery cells
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc row_size {sizes path section device} {
    foreach key {w l} {
        if {[catch {dict get $sizes $section $device $key} value]} {
            error "$path: $section.$device.$key is missing"
        }
        if {![string is double -strict $value] || $value <= 0} {
            error "$path: $section.$device.$key is not a positive number"
        }
        lappend result $value
    }
    # One poly pitch is drawn, so every device has the minimum length.
    if {abs([lindex $result 1] - 0.15) > 1e-6} {
        error "$path: $section.$device.l must be 0.15 um for this layout"
    }
    return [lindex $result 0]
}

# Equal fingers on the 5 nm grid, none taller than most
proc row_fingers {w most name} {
    set count [expr {int(ceil($w / $most - 1e-9))}]
    set finger [snap [expr {$w / $count}]]
    if {$finger > $most + 1e-9} {
        set finger [expr {$finger - 0.005}]
    }
    # the grid costs at most 2.5 nm a finger; LVS allows 1 % on the total
    if {abs($finger * $count - $w) > 0.005 * $w} {
        error "$name of $w um can't be drawn in fingers of at most $most um within 0.5 %"
    }
    return [lrepeat $count $finger]
}

# ------------------------------------------------------------------------------
# Grid
# ------------------------------------------------------------------------------

# The storage cells set the row height and the rail, well and line tracks, so
# a scratch copy is drawn and its grid is read back. Leaves $cell loaded, empty.
proc row_grid {cell sizes_path} {
    draw_cam_cell ${cell}_grid ML $sizes_path
    load $cell -silent
    select top cell
    erase *
    return $::cam_grid
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Bottom and top of the contacts that contact_column puts on a diffusion of
# height h from yb
proc contact_span {yb h} {
    set count  [expr {max(1, int(($h - 0.29 + 1e-9) / 0.34) + 1)}]
    set span   [expr {0.34 * $count - 0.17}]
    set bottom [snap [expr {$yb + ($h - $span) / 2.0}]]
    return [list $bottom [expr {$bottom + $span}]]
}

# Diffusion contact column at x on a diffusion of height h from yb, snapped
# to the grid, under one li strip. Returns the bottom and top of the contacts.
proc contact_column {type x yb h} {
    lassign [contact_span $yb $h] bottom top
    set count [expr {int(round(($top - $bottom + 0.17) / 0.34))}]
    for {set i 0} {$i < $count} {incr i} {
        set y [expr {$bottom + 0.34 * $i}]
        rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
    }
    rect li [expr {$x - 0.085}] [expr {$bottom - 0.08}] [expr {$x + 0.085}] [expr {$top + 0.08}]
    return [list $bottom $top]
}

# One diffusion strip, bottom at yb, from a contact column at x0, with a gate
# of each given width between contact columns. Gates end 0.13 um past the
# diffusion. Returns the column and gate positions and the contact spans.
proc row_strip {type x0 yb widths} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $widths]

    # Gate edges stand 0.14 um off a contact column, or 0.165 um where the
    # gates on its two sides differ in width. There the taller side steps up
    # in a 0.25 um overhang, 0.08 um clear of the shorter gate's poly, and
    # the contacts keep to the lower part.
    set x $x0
    for {set i 0} {$i <= $count} {incr i} {
        set left  [expr {$i > 0 ? [lindex $widths [expr {$i - 1}]] : 0}]
        set right [expr {$i < $count ? [lindex $widths $i] : 0}]
        set low   [expr {$left == 0 ? $right : ($right == 0 ? $left : min($left, $right))}]
        set half  [expr {$left > 0 && $right > 0 && abs($left - $right) > 1e-6 ? 0.165 : 0.14}]
        if {$i > 0} {
            set x [expr {[lindex $gates end] + 0.075 + $half}]
        }
        set xl [expr {$i > 0 ? $x - $half : $x - 0.125}]
        set xr [expr {$i < $count ? $x + $half : $x + 0.125}]
        rect $diff $xl $yb $xr [expr {$yb + $low}]
        if {$left > $low} {
            rect $diff $xl $yb [expr {$xl + 0.25}] [expr {$yb + $left}]
        }
        if {$right > $low} {
            rect $diff [expr {$xr - 0.25}] $yb $xr [expr {$yb + $right}]
        }
        lappend columns $x
        lappend lows $low
        if {$i < $count} {
            set g [expr {$xr + 0.075}]
            rect $diff [expr {$g - 0.075}] $yb [expr {$g + 0.075}] [expr {$yb + $right}]
            lappend gates $g
        }
    }

    # gates
    foreach w $widths g $gates {
        rect poly [expr {$g - 0.075}] [expr {$yb - 0.13}] [expr {$g + 0.075}] [expr {$yb + $w + 0.13}]
    }

    # contacts
    foreach x $columns low $lows {
        lappend spans [contact_column $cont $x $yb $low]
    }
    return [dict create columns $columns gates $gates spans $spans]
}

# ------------------------------------------------------------------------------
# Rails, ties and ports
# ------------------------------------------------------------------------------

# Rails, well and ties on the storage cells' tracks. The substrate is tied
# at each x of vss_taps and the well at each x of vdd_taps, with li to the
# devices left to the caller.
proc row_rails {grid width vss_taps vdd_taps} {
    foreach key {height rail yvdd nwell} {
        set $key [dict get $grid $key]
    }

    # The substrate tie starts 0.135 um up, not 0.125 um as in the storage
    # cells, so the ties of rows mirrored about VSS keep 0.27 um apart (diff/tap.3).
    rect m1 0 0 $width $rail
    rect psd 0.135 0.135 [expr {$width - 0.135}] 0.385
    foreach x $vss_taps {
        rect psc [expr {$x - 0.085}] 0.175 [expr {$x + 0.085}] 0.345
        rect li  [expr {$x - 0.165}] 0.165 [expr {$x + 0.165}] 0.345
        mcon_line $x 0.25
    }

    rect nwell 0 $nwell $width $height
    rect m1 0 [expr {$height - 0.47}] $width [expr {$height - 0.18}]
    rect nsd 0.18 [expr {$height - 0.47}] [expr {$width - 0.18}] [expr {$height - 0.18}]
    foreach x $vdd_taps {
        rect nsc [expr {$x - 0.085}] [expr {$height - 0.41}] [expr {$x + 0.085}] [expr {$height - 0.24}]
        mcon_line $x $yvdd
    }
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

proc row_cell_run {cell draw} {
    global env
    if {[catch {$draw $cell $env(JMS_SIZES)} message]} {
        puts stderr "$cell: $message"
        exit 2
    }
    gds write [file join $env(JMS_GDS_DIR) $cell.gds]
    quit -noprompt
}
