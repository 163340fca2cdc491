# ------------------------------------------------------------------------------
# slr_drv.tcl
# Replica search-line gate layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row_cell.tcl]

proc draw_slr_drv {cell sizes_path} {
    set sizes [sizes_read $sizes_path]
    set wn [row_size $sizes $sizes_path slr_drv drive_n]
    set wp [row_size $sizes $sizes_path slr_drv drive_p]

    load $cell -silent
    select top cell
    erase *

    # ----------------------------------------------------------------------
    # Floorplan
    # ----------------------------------------------------------------------

    # column pitch of cam_bit, SL of bit 0 at its x
    set width 2.73
    set xsl   1.03
    set most_n 0.45
    set most_p 1.00
    set count [expr {max(int(ceil($wn / $most_n - 1e-9)), int(ceil($wp / $most_p - 1e-9)))}]
    set fn [lindex [row_fingers $wn [expr {$wn / $count + 0.004}] slr_drv.drive_n] 0]
    set fp [lindex [row_fingers $wp [expr {$wp / $count + 0.004}] slr_drv.drive_p] 0]
    if {[llength [row_fingers $wn [expr {$wn / $count + 0.004}] slr_drv.drive_n]] != $count
            || [llength [row_fingers $wp [expr {$wp / $count + 0.004}] slr_drv.drive_p]] != $count} {
        error "slr_drv.drive can't be drawn in $count equal fingers"
    }
    set x0 0.50
    if {$x0 + 0.43 * $count + 0.36 + 0.135 > $width - 0.30} {
        error "slr_drv.drive of $count fingers does not fit the $width um pitch"
    }

    set rail 0.365
    set nb   0.70
    set nt   [expr {$nb + $fn}]
    set ypc  [snap [expr {$nt + 0.275}]]
    set pb   [expr {$ypc + 0.275}]
    set pt   [expr {$pb + $fp}]
    set height [expr {ceil(($pt + 0.27 + 0.47) * 100.0 - 1e-6) / 100.0}]
    set yvdd [expr {$height - 0.325}]
    set nwell [expr {$pb - 0.18}]

    # ----------------------------------------------------------------------
    # Devices
    # ----------------------------------------------------------------------

    set nstrip [row_strip n $x0 $nb [lrepeat $count $fn]]
    set pstrip [row_strip p $x0 $pb [lrepeat $count $fp]]
    set columns [dict get $nstrip columns]
    set gates   [dict get $nstrip gates]

    # gates joined by a poly bar in the gap, contacted right of the strips
    set xpc [expr {[lindex $columns end] + 0.36}]
    foreach g $gates {
        rect poly [expr {$g - 0.075}] $nt [expr {$g + 0.075}] $pb
    }
    rect poly [expr {[lindex $gates 0] - 0.075}] [expr {$ypc - 0.165}] $xpc [expr {$ypc + 0.165}]
    poly_contact $xpc $ypc
    mcon_line $xpc $ypc

    # ----------------------------------------------------------------------
    # Rails, taps and well
    # ----------------------------------------------------------------------

    # sources on the even columns, SLR on the odd
    set sources {}
    set drains {}
    foreach {source drain} $columns {
        lappend sources $source
        if {$drain ne ""} {
            lappend drains $drain
        }
    }
    row_rails [dict create height $height rail $rail yvdd $yvdd nwell $nwell] $width $sources $sources

    foreach x $columns nspan [dict get $nstrip spans] pspan [dict get $pstrip spans] {
        if {$x in $sources} {
            rect li [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] [expr {[lindex $nspan 1] + 0.08}]
            rect li [expr {$x - 0.085}] [expr {[lindex $pspan 0] - 0.08}] [expr {$x + 0.085}] [expr {$height - 0.16}]
        } else {
            rect li [expr {$x - 0.085}] [expr {[lindex $nspan 0] - 0.08}] [expr {$x + 0.085}] [expr {[lindex $pspan 1] + 0.08}]
        }
    }

    # ----------------------------------------------------------------------
    # Output and clock lines
    # ----------------------------------------------------------------------

    set yout [snap [expr {($pb + $pt) / 2.0}]]
    foreach x $drains {
        mcon_line $x $yout
    }
    rect m1 [expr {[lindex $drains 0] - 0.145}] [expr {$yout - 0.115}] [expr {[lindex $drains end] + 0.145}] [expr {$yout + 0.115}]
    if {$xsl < [lindex $drains 0] || $xsl > [lindex $drains end]} {
        error "SLR at x = $xsl is off the driver's output strap"
    }
    via1_pad $xsl $yout
    rect m2 [expr {$xsl - 0.07}] 0 [expr {$xsl + 0.07}] $height
    rect m1 0 [expr {$ypc - 0.115}] $width [expr {$ypc + 0.115}]

    label_ports [list \
        CLK m1 [expr {$width / 2.0}] $ypc \
        SLR m2 $xsl [expr {$height / 2.0}] \
        VDD m1 [expr {$width / 2.0}] $yvdd \
        VSS m1 [expr {$width / 2.0}] [expr {$rail / 2.0}]]
    return [list $width $height]
}

row_cell_run slr_drv draw_slr_drv
