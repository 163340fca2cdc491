# ------------------------------------------------------------------------------
# cam_cell.tcl
# Shared drawing of the CAM storage-and-compare cell
# ------------------------------------------------------------------------------

package require json

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc sizes_read {path} {
    if {![file exists $path]} {
        error "$path: sizes file not found"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {[catch {json::json2dict $text} sizes]} {
        error "$path: not valid JSON"
    }
    return $sizes
}

proc device_size {sizes path device} {
    foreach key {w l} {
        if {[catch {dict get $sizes cam_bit $device $key} value]} {
            error "$path: cam_bit.$device.$key is missing"
        }
        lappend result $value
    }
    # One poly pitch is drawn, so every cell device has the minimum length.
    if {abs([lindex $result 1] - 0.15) > 1e-6} {
        error "$path: cam_bit.$device.l must be 0.15 um for this layout"
    }
    return [lindex $result 0]
}

# Diffusion contact column: licon at x, centred in a diffusion of height h
proc diff_contact {type x yb h {pad y}} {
    set count [expr {max(1, int(($h - 0.29 + 1e-9) / 0.34) + 1)}]
    set span [expr {0.17 * $count + 0.17 * ($count - 1)}]
    set y [expr {$yb + ($h - $span) / 2.0}]
    for {set i 0} {$i < $count} {incr i} {
        rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        if {$pad eq "y"} {
            rect li [expr {$x - 0.085}] [expr {$y - 0.08}] [expr {$x + 0.085}] [expr {$y + 0.25}]
        } else {
            rect li [expr {$x - 0.165}] $y [expr {$x + 0.165}] [expr {$y + 0.17}]
        }
        set y [expr {$y + 0.34}]
    }
    return [list [expr {$yb + ($h - $span) / 2.0}] [expr {$yb + ($h + $span) / 2.0}]]
}

# li pad over a contact column, long in x
proc li_pad_x {x ylo yhi} {
    rect li [expr {$x - 0.165}] $ylo [expr {$x + 0.165}] $yhi
}

# Poly contact with its poly and li pads, long in y
proc poly_contact {x y} {
    rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# mcon with a metal1 pad
proc mcon_pad {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
}

# mcon on a metal1 line, long in x
proc mcon_line {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# via1 with metal1 and metal2 pads, long in y
proc via1_pad {x y} {
    rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.16}]  [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.13}]  [expr {$y - 0.16}]  [expr {$x + 0.13}]  [expr {$y + 0.16}]
}

# Labels in the order given, numbered as ports
proc label_ports {ports} {
    set index 1
    foreach {name layer x y} $ports {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        label $name c $layer
        port make $index
        incr index
    }
}

# Rows of a tile mirrored onto one rail: y and mirrored, for each of the two
proc rows_about {rail height} {
    switch -- $rail {
        VDD {return [list 0 0 $height 1]}
        VSS {return [list [expr {-$height}] 1 0 0]}
        default {error "no rail $rail"}
    }
}

# Magic's full rules on the top cell; prints each rule under tag, returns the count
proc full_drc_count {tag} {
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "$tag: $why ([llength $boxes])"
        incr count [llength $boxes]
    }
    return $count
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# taps "own" ties the wells inside the cell; "row" leaves them to a strap cell
proc draw_cam_cell {cell line sizes_path {taps own}} {
    set sizes [sizes_read $sizes_path]
    set w_pu  [device_size $sizes $sizes_path pull_up]
    set w_pd  [device_size $sizes $sizes_path pull_down]
    set w_ax  [device_size $sizes $sizes_path access]
    set w_cb  [device_size $sizes $sizes_path compare_bit]
    set w_cs  [device_size $sizes $sizes_path compare_search]
    set w_rs  [device_size $sizes $sizes_path reset]

    # each diffusion row is drawn at one width
    if {$w_cb != $w_cs || $w_rs != $w_cb} {
        error "$sizes_path: cam_bit.compare_bit, compare_search and reset must be equal, as the compare row is drawn at one width"
    }
    if {$w_ax != $w_pd} {
        error "$sizes_path: cam_bit.access and pull_down must be equal, as the storage row is drawn at one width"
    }

    load $cell -silent
    select top cell
    erase *

    # column grid, x
    set X   1.48
    set c0  [expr {$X - 0.985}]
    set g0  [expr {$X - 0.77}]
    set c1  [expr {$X - 0.555}]
    set g1  [expr {$X - 0.215}]
    set c2  $X
    set g2  [expr {$X + 0.215}]
    set c3  [expr {$X + 0.555}]
    set g3  [expr {$X + 0.77}]
    set c4  [expr {$X + 0.985}]
    set sl  [expr {$X - 0.575}]
    set vsl [expr {$X - 0.79}]
    set rg  [expr {$X - 1.005}]
    set qr  [expr {$X - 1.22}]
    set slb [expr {$X + 0.575}]
    set vsr [expr {$X + 0.79}]
    set width [expr {$X + 1.25}]

    # row heights
    set h_n2 [expr {max($w_cb, $w_cs, $w_rs)}]
    set h_n1 [expr {max($w_ax, $w_pd)}]
    set h_p  $w_pu

    # row grid, y
    if {$taps eq "own"} {
        set rail 0.365
        set yrs  0.695
        set ysl  1.11
        set top  0.77
    } else {
        set rail 0.23
        set yrs  0.485
        set ysl  0.90
        set top  0.24
    }
    set n2b [expr {$ysl + 0.505}]
    set n2t [expr {$n2b + $h_n2}]

    # a wide compare row takes two contacts, whose top one pushes the VSS strap up
    set count [expr {max(1, int(($h_n2 - 0.29 + 1e-9) / 0.34) + 1)}]
    set ml_top [expr {$n2b + ($h_n2 + 0.34 * $count - 0.17) / 2.0}]
    set yv [expr {max($n2t + 0.13, $ml_top + 0.255)}]
    set lift [expr {$yv - $n2t - 0.13}]
    set n1b [expr {$n2t + 0.60 + $lift}]
    set n1t [expr {$n1b + $h_n1}]
    set pb  [expr {$n1t + 1.155}]
    set pt  [expr {$pb + $h_p}]
    set height [expr {ceil(($pt + $top) * 100.0 - 1e-6) / 100.0}]

    # ----------------------------------------------------------------------
    # Diffusion and gates
    # ----------------------------------------------------------------------

    # compare and reset row
    rect ndiff [expr {$qr - 0.125}] $n2b [expr {$vsl + 0.125}] [expr {$n2b + $w_rs}]
    rect ndiff $vsl $n2b [expr {$sl + 0.075}] [expr {$n2b + $w_cs}]
    rect ndiff [expr {$sl - 0.075}] $n2b $g1 [expr {$n2b + max($w_cs, $w_cb)}]
    rect ndiff [expr {$g1 - 0.075}] $n2b [expr {$g2 + 0.075}] [expr {$n2b + $w_cb}]
    rect ndiff $g2 $n2b [expr {$slb + 0.075}] [expr {$n2b + max($w_cs, $w_cb)}]
    rect ndiff [expr {$slb - 0.075}] $n2b [expr {$vsr + 0.125}] [expr {$n2b + $w_cs}]

    # storage row, NMOS
    rect ndiff [expr {$c0 - 0.125}] $n1b [expr {$g0 + 0.075}] [expr {$n1b + $w_ax}]
    rect ndiff $g0 $n1b $c1 [expr {$n1b + $h_n1}]
    rect ndiff $c1 $n1b [expr {$g2 + 0.075}] [expr {$n1b + $w_pd}]
    rect ndiff $g2 $n1b $c3 [expr {$n1b + $h_n1}]
    rect ndiff $c3 $n1b [expr {$c4 + 0.125}] [expr {$n1b + $w_ax}]
    rect ndiff [expr {$c1 - 0.125}] $n1b [expr {$c1 + 0.125}] [expr {$n1b + $h_n1}]
    rect ndiff [expr {$c3 - 0.125}] $n1b [expr {$c3 + 0.125}] [expr {$n1b + $h_n1}]

    # storage row, PMOS
    rect pdiff [expr {$c1 - 0.125}] $pb [expr {$c3 + 0.125}] $pt

    # gate poly: cross-coupled lines run from the compare row to the PMOS row
    rect poly [expr {$g1 - 0.075}] [expr {$n2b - 0.13}] [expr {$g1 + 0.075}] [expr {$pt + 0.13}]
    rect poly [expr {$g2 - 0.075}] [expr {$n2b - 0.13}] [expr {$g2 + 0.075}] [expr {$pt + 0.13}]
    foreach g [list $g0 $g3] {
        rect poly [expr {$g - 0.075}] [expr {$n1b - 0.13}] [expr {$g + 0.075}] [expr {$n1t + 0.44}]
    }
    foreach g [list $sl $slb] {
        rect poly [expr {$g - 0.075}] [expr {$ysl - 0.165}] [expr {$g + 0.075}] [expr {$n2t + 0.13}]
    }
    rect poly [expr {$rg - 0.075}] [expr {$yrs - 0.165}] [expr {$rg + 0.075}] [expr {$n2b + $w_rs + 0.13}]

    # ----------------------------------------------------------------------
    # Contacts and local interconnect
    # ----------------------------------------------------------------------

    # storage row, NMOS
    foreach {x h pad} [list $c0 $w_ax x $c1 $h_n1 y $c2 $w_pd y $c3 $h_n1 y $c4 $w_ax x] {
        set span($x) [diff_contact ndc $x $n1b $h $pad]
    }

    # PMOS row
    foreach x [list $c1 $c2 $c3] {
        set pspan($x) [diff_contact pdc $x $pb $h_p]
    }

    # compare row
    foreach {x h pad} [list $qr $w_rs y $vsl [expr {max($w_rs, $w_cs)}] y $c2 $w_cb x $vsr $w_cs y] {
        set nspan($x) [diff_contact ndc $x $n2b $h $pad]
    }

    # Q: access-side node up to the PMOS drain, and over the gap to the gate of its pair
    rect li [expr {$c1 - 0.085}] [lindex $span($c1) 0] [expr {$c1 + 0.085}] [lindex $pspan($c1) 1]
    set ya [expr {$n1t + 0.295}]
    poly_contact $g2 $ya
    rect li [expr {$c1 - 0.085}] [expr {$ya - 0.085}] [expr {$g2 + 0.085}] [expr {$ya + 0.085}]

    # QB: the same, mirrored, one track higher
    rect li [expr {$c3 - 0.085}] [lindex $span($c3) 0] [expr {$c3 + 0.085}] [lindex $pspan($c3) 1]
    set yb [expr {$n1t + 0.835}]
    poly_contact $g1 $yb
    rect li [expr {$g1 - 0.085}] [expr {$yb - 0.085}] [expr {$c3 + 0.085}] [expr {$yb + 0.085}]

    # reset drain to Q
    set yr [expr {$n2t + 0.47 + $lift}]
    rect li [expr {$qr - 0.085}] [lindex $nspan($qr) 0] [expr {$qr + 0.085}] [expr {$yr + 0.085}]
    rect li [expr {$qr - 0.085}] [expr {$yr - 0.085}] [expr {$c1 + 0.085}] [expr {$yr + 0.085}]
    rect li [expr {$c1 - 0.085}] [expr {$yr - 0.085}] [expr {$c1 + 0.085}] [lindex $span($c1) 1]

    # VSS: storage row source down to the compare row, then to the tap
    rect li [expr {$c2 - 0.085}] [expr {$yv - 0.085}] [expr {$c2 + 0.085}] [lindex $span($c2) 1]
    rect li [expr {$vsl - 0.085}] [expr {$yv - 0.085}] [expr {$c2 + 0.085}] [expr {$yv + 0.085}]
    set ytap [expr {$taps eq "own" ? 0.25 : 0.115}]
    rect li [expr {$vsl - 0.085}] [expr {$ytap - 0.085}] [expr {$vsl + 0.085}] [expr {$yv + 0.085}]
    rect li [expr {$vsr - 0.085}] [expr {$ytap - 0.085}] [expr {$vsr + 0.085}] [lindex $nspan($vsr) 1]

    # VDD: PMOS source up to the tap
    rect li [expr {$c2 - 0.085}] [lindex $pspan($c2) 0] [expr {$c2 + 0.085}] $height

    # ----------------------------------------------------------------------
    # Taps
    # ----------------------------------------------------------------------

    if {$taps eq "own"} {
        # implants grow 0.125 um round a tap, so the tap keeps 0.135 um inside
        # the pitch on every side, and abutting or mirrored ties stay 0.27 um apart
        rect psd 0.135 0.135 [expr {$width - 0.135}] 0.375
        foreach x [list $vsl $vsr] {
            rect psc [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] 0.335
            rect li  [expr {$x - 0.165}] 0.165 [expr {$x + 0.165}] 0.335
            mcon_line $x 0.25
        }
    } else {
        foreach x [list $vsl $vsr] {
            mcon_line $x 0.115
        }
    }

    rect nwell 0 [expr {$n1t + 0.40}] $width $height
    if {$taps eq "own"} {
        rect nsd 0.18 [expr {$height - 0.47}] [expr {$width - 0.18}] [expr {$height - 0.18}]
        rect nsc [expr {$c2 - 0.085}] [expr {$height - 0.41}] [expr {$c2 + 0.085}] [expr {$height - 0.24}]
        set yvdd [expr {$height - 0.325}]
    } else {
        # inset so that the mcons of mirrored rows keep their spacing
        set yvdd [expr {$height - 0.18}]
    }
    mcon_line $c2 $yvdd

    # ----------------------------------------------------------------------
    # Word line, reset line and search gates
    # ----------------------------------------------------------------------

    set xwl [expr {$c1 - 0.34}]
    set xwr [expr {$c3 + 0.34}]
    poly_contact $xwl $ya
    poly_contact $xwr $ya
    rect poly [expr {$xwl - 0.135}] [expr {$ya - 0.165}] [expr {$g0 + 0.075}] [expr {$ya + 0.165}]
    rect poly [expr {$g3 - 0.075}] [expr {$ya - 0.165}] [expr {$xwr + 0.135}] [expr {$ya + 0.165}]
    mcon_line $xwl $ya
    mcon_line $xwr $ya

    set xrs 0.33
    poly_contact $xrs $yrs
    rect poly [expr {$xrs - 0.135}] [expr {$yrs - 0.165}] [expr {$rg + 0.075}] [expr {$yrs + 0.165}]
    mcon_line $xrs $yrs

    set xsl  [expr {$sl + 0.125}]
    set xslb [expr {$slb - 0.125}]
    foreach x [list $xsl $xslb] {
        poly_contact $x $ysl
        mcon_pad $x $ysl
        via1_pad $x $ysl
    }

    # ----------------------------------------------------------------------
    # Lines
    # ----------------------------------------------------------------------

    # horizontal, metal1
    rect m1 0 0 $width $rail
    rect m1 0 [expr {$yrs - 0.115}] $width [expr {$yrs + 0.115}]
    set yml [expr {([lindex $nspan($c2) 0] + [lindex $nspan($c2) 1]) / 2.0}]
    mcon_line $c2 $yml
    rect m1 0 [expr {$yml - 0.115}] $width [expr {$yml + 0.115}]
    rect m1 0 [expr {$ya - 0.115}] $width [expr {$ya + 0.115}]
    if {$taps eq "own"} {
        rect m1 0 [expr {$height - 0.47}] $width [expr {$height - 0.18}]
    } else {
        rect m1 0 [expr {$height - 0.295}] $width $height
    }

    # vertical, metal2
    foreach x [list $c0 $c4] {
        set y [expr {([lindex $span($x) 0] + [lindex $span($x) 1]) / 2.0}]
        mcon_pad $x $y
        via1_pad $x $y
    }
    foreach x [list $c0 $xsl $xslb $c4] {
        rect m2 [expr {$x - 0.07}] 0 [expr {$x + 0.07}] $height
    }

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    set ports [list \
        WL   m1 [expr {$width / 2.0}] $ya \
        $line m1 [expr {$width / 2.0}] $yml \
        VRST m1 [expr {$width / 2.0}] $yrs \
        VSS  m1 [expr {$width / 2.0}] [expr {$rail / 2.0}] \
        VDD  m1 [expr {$width / 2.0}] $yvdd \
        BL   m2 $c0  [expr {$height / 2.0}] \
        SL   m2 $xsl [expr {$height / 2.0}] \
        SLB  m2 $xslb [expr {$height / 2.0}] \
        BLB  m2 $c4  [expr {$height / 2.0}]]
    label_ports $ports

    # the metal lines span the pitch, which sets the bounding box
    set ::cam_grid [dict create width $width height $height rail $rail yrs $yrs \
        yml $yml ya $ya yvdd $yvdd nwell [expr {$n1t + 0.40}] pb $pb n2b $n2b]
    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Strap cell for rows of tapless cells
# ------------------------------------------------------------------------------

proc draw_cam_tap {cell sizes_path} {
    draw_cam_cell ${cell}_grid ML $sizes_path row
    dict with ::cam_grid {}

    load $cell -silent
    select top cell
    erase *
    set strap 0.84
    set x [expr {$strap / 2.0}]

    # substrate tie above the reset line, strapped to VSS in li
    set yp [expr {$n2b - 0.35}]
    rect psd [expr {$x - 0.205}] [expr {$yp - 0.125}] [expr {$x + 0.205}] [expr {$yp + 0.125}]
    rect psc [expr {$x - 0.085}] [expr {$yp - 0.085}] [expr {$x + 0.085}] [expr {$yp + 0.085}]
    rect li  [expr {$x - 0.085}] 0.03 [expr {$x + 0.085}] [expr {$yp + 0.165}]
    mcon_line $x [expr {$rail / 2.0}]

    # well tie level with the PMOS row, strapped to VDD in li
    set yn [expr {$pb + 0.21}]
    rect nsd [expr {$x - 0.205}] [expr {$yn - 0.125}] [expr {$x + 0.205}] [expr {$yn + 0.125}]
    rect nsc [expr {$x - 0.085}] [expr {$yn - 0.085}] [expr {$x + 0.085}] [expr {$yn + 0.085}]
    rect li  [expr {$x - 0.085}] [expr {$yn - 0.165}] [expr {$x + 0.085}] [expr {$height - 0.03}]
    mcon_line $x $yvdd
    rect nwell 0 $nwell $strap $height

    # row lines pass through
    rect m1 0 0 $strap $rail
    foreach y [list $yrs $yml $ya] {
        rect m1 0 [expr {$y - 0.115}] $strap [expr {$y + 0.115}]
    }
    rect m1 0 [expr {$height - 0.295}] $strap $height

    label_ports [list VSS m1 $x [expr {$rail / 2.0}] VDD m1 $x $yvdd]
    return [list $strap $height]
}
