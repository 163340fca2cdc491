# ------------------------------------------------------------------------------
# sl_drv.tcl
# Search-line driver layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] row_cell.tcl]

# ------------------------------------------------------------------------------
# Tiers
# ------------------------------------------------------------------------------

# The cell is four tiers stacked in the column pitch, each mirrored onto the
# rail it shares with the one below. Every tier is drawn in its own y, with
# VSS at 0, and rect maps it to the cell.
set ::tier {0 0 0}

proc tier_at {base flip height} {
    set ::tier [list $base $flip $height]
}

proc gy {y} {
    lassign $::tier base flip height
    return [expr {$flip ? $base + $height - $y : $base + $y}]
}

rename rect cell_rect
proc rect {layer x1 y1 x2 y2} {
    set ya [gy $y1]
    set yb [gy $y2]
    cell_rect $layer $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]
}

# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------

# Diffusion of one row: contact columns at xs, a gate at each of gates with
# the width given. Returns the li bottom and top of every column.
proc device_row {type yb xs gates widths} {
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set cont [expr {$type eq "n" ? "ndc" : "pdc"}]
    set count [llength $xs]

    # A wider device stops at the shared column's centre, clear of the next gate.
    for {set i 0} {$i < $count - 1} {incr i} {
        set left  [lindex $xs $i]
        set right [lindex $xs [expr {$i + 1}]]
        set xl [expr {$i == 0 ? $left - 0.125 : $left}]
        set xr [expr {$i == $count - 2 ? $right + 0.125 : $right}]
        rect $diff $xl $yb $xr [expr {$yb + [lindex $widths $i]}]
    }
    set spans {}
    for {set i 0} {$i < $count} {incr i} {
        set low [lindex $widths [expr {min($i, $count - 2)}]]
        if {$i > 0} {
            set low [expr {min($low, [lindex $widths [expr {$i - 1}]])}]
        }
        set x [lindex $xs $i]
        rect $diff [expr {$x - 0.125}] $yb [expr {$x + 0.125}] [expr {$yb + $low}]
        lassign [contact_column $cont [lindex $xs $i] $yb $low] bottom top
        lappend spans [list [expr {$bottom - 0.08}] [expr {$top + 0.08}]]
    }
    return $spans
}

proc gate_poly {x y1 y2} {
    rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2
}

proc li_run {x y1 y2} {
    rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc m1_run {y x1 x2} {
    rect m1 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.115}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.115}]
}

# Poly contact with its mcon
proc gate_contact {x y} {
    poly_contact $x $y
    mcon_line $x $y
}

proc check_width {section key w} {
    if {$w < 0.42 - 1e-6} {
        error "$section.$key.w = $w um does not fit a contact column, at least 0.42 um"
    }
}

# Rails of a tier, with the li of each rail column down to VSS and up to VDD
proc tier_rails {height nwell rails nspans pspans} {
    row_rails [dict create height $height rail 0.365 yvdd [expr {$height - 0.325}] nwell $nwell] \
        $::width $rails $rails
    foreach x $rails n $nspans p $pspans {
        li_run $x 0.165 [lindex $n 1]
        li_run $x [lindex $p 0] [expr {$height - 0.16}]
    }
}

proc tier_height {top} {
    return [expr {ceil($top * 100.0 - 1e-6) / 100.0}]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_sl_drv {cell sizes_path} {
    set sizes [sizes_read $sizes_path]
    foreach key {clock_n clock_p latch_n latch_p gate_n gate_p drive_n drive_p} {
        set w($key) [snap [row_size $sizes $sizes_path sl_drv $key]]
        check_width sl_drv $key $w($key)
    }

    load $cell -silent
    select top cell
    erase *

    # column pitch of cam_bit, SL and SLB on its tracks
    set ::width 2.73
    set width $::width
    set xsl  1.03
    set xslb 1.93

    # metal2 tracks
    set t_vss  0.20
    set t_clk  0.62
    set t_q    1.03
    set t_clkb 1.48
    set t_m    1.93
    set t_sd   1.93
    set t_sln  0.62
    set t_slbn 2.34

    # ----------------------------------------------------------------------
    # Latch, tier 1
    # ----------------------------------------------------------------------

    # P row VDD Q KP CLK M CLKB FP SD VDD, N row VSS Q KN CLKB M CLK FN SD VSS.
    # The two clock gates stand 0.48 um apart so that their pads, above the
    # P row and below the N row, clear each other. CLK crosses from the N
    # gate on the right to the P gate on the left in poly between the rows.
    set xs1 {0.40 0.83 1.285 1.74 2.17}
    set g1  {0.615 1.045 1.525 1.955}
    set nb  1.02
    set nt  [expr {$nb + $w(latch_n)}]
    set ypc [expr {$nt + 0.45}]
    set pb  [expr {$nt + 0.90}]
    set pt  [expr {$pb + $w(latch_p)}]
    set yt  [expr {$pt + 0.33}]
    set yb  [expr {$nb - 0.30}]
    set h1  [tier_height [expr {$pt + 1.10}]]
    tier_at 0 0 $h1

    set nspans [device_row n $nb $xs1 $g1 [lrepeat 4 $w(latch_n)]]
    set pspans [device_row p $pb $xs1 $g1 [lrepeat 4 $w(latch_p)]]
    lassign $g1 gq gl gr gsd

    # Q and SD gates through both rows, contacted between them
    foreach x [list $gq $gsd] {
        gate_poly $x [expr {$nb - 0.13}] [expr {$pt + 0.13}]
        gate_contact $x $ypc
    }

    # CLK: N gate right, up to a bar, P gate left, contacted above
    gate_poly $gr [expr {$nb - 0.13}] [expr {$nt + 0.13}]
    gate_poly $gr [expr {$nt + 0.13}] [expr {$ypc + 0.085}]
    rect poly [expr {$gl - 0.075}] [expr {$ypc - 0.085}] [expr {$gr + 0.075}] [expr {$ypc + 0.085}]
    gate_poly $gl [expr {$ypc - 0.085}] $yt
    gate_contact $gl $yt

    # CLKB: N gate left, contacted below, P gate right, contacted above
    gate_poly $gl $yb [expr {$nt + 0.13}]
    gate_contact $gl $yb
    gate_poly $gr [expr {$pb - 0.13}] $yt
    gate_contact $gr $yt

    set nwell [expr {$pb - 0.18}]
    tier_rails $h1 $nwell [list [lindex $xs1 0] [lindex $xs1 end]] \
        [list [lindex $nspans 0] [lindex $nspans end]] [list [lindex $pspans 0] [lindex $pspans end]]

    # M through the gap
    set xm [lindex $xs1 2]
    li_run $xm [lindex $nspans 2 0] [lindex $pspans 2 1]
    set ym [expr {($pb + $pt) / 2.0}]
    mcon_line $xm $ym
    m1_run $ym $xm $t_m
    via1_pad $t_m $ym
    set y(m_low) [gy $ym]

    m1_run $ypc $gq $t_q
    via1_pad $t_q $ypc
    set y(q_low) [gy $ypc]
    via1_pad $t_sd $ypc
    set y(sd) [gy $ypc]

    m1_run $yt $gl $t_clk
    via1_pad $t_clk $yt
    m1_run $yt $gr $t_clkb
    via1_pad $t_clkb $yt
    m1_run $yb $gl $t_clkb
    via1_pad $t_clkb $yb
    set y(clkb_low) [gy $yb]

    via1_pad $t_vss 0.18
    set y(vss0) [gy 0.18]

    # ----------------------------------------------------------------------
    # CLKB and Q inverters, tier 2
    # ----------------------------------------------------------------------

    # CLK inverter left, M inverter right. Their widths differ, and a
    # shared rail column would put the step within 0.25 um of a gate
    # (poly.7), so each has its own diffusion, with its gate contacted over
    # its rail column and the outputs side by side in the middle.
    set xa  {0.60 1.03}
    set xb  {1.55 1.98}
    set ga  0.815
    set gb  1.765
    set nb  0.70
    set nt  [expr {$nb + max($w(clock_n), $w(latch_n))}]
    set ypc [expr {$nt + 0.35}]
    set pb  [expr {$ypc + 0.36}]
    set pt  [expr {$pb + max($w(clock_p), $w(latch_p))}]
    set h2  [tier_height [expr {$pt + 0.74}]]
    tier_at $h1 1 $h2

    set na [device_row n $nb $xa [list $ga] [list $w(clock_n)]]
    set pa [device_row p $pb $xa [list $ga] [list $w(clock_p)]]
    set nbs [device_row n $nb $xb [list $gb] [list $w(latch_n)]]
    set pbs [device_row p $pb $xb [list $gb] [list $w(latch_p)]]
    gate_poly $ga [expr {$nb - 0.13}] [expr {$pb + $w(clock_p) + 0.13}]
    gate_poly $gb [expr {$nb - 0.13}] [expr {$pb + $w(latch_p) + 0.13}]

    rect poly [expr {$t_clk - 0.155}] [expr {$ypc - 0.165}] [expr {$ga + 0.075}] [expr {$ypc + 0.165}]
    rect poly [expr {$gb - 0.075}] [expr {$ypc - 0.165}] 2.115 [expr {$ypc + 0.165}]
    gate_contact 0.60 $ypc
    via1_pad $t_clk $ypc
    set y(clk_top) [gy $ypc]
    gate_contact 1.98 $ypc
    via1_pad $t_m $ypc

    set nwell [expr {$pb - 0.18}]
    tier_rails $h2 $nwell {0.60 1.98} [list [lindex $na 0] [lindex $nbs 1]] [list [lindex $pa 0] [lindex $pbs 1]]

    li_run 1.03 [lindex $na 1 0] [lindex $pa 1 1]
    li_run 1.55 [lindex $nbs 0 0] [lindex $pbs 0 1]
    set yp [expr {($pb + $pt) / 2.0}]
    mcon_line 1.03 $yp
    m1_run $yp 1.03 $t_clkb
    via1_pad $t_clkb $yp
    set yn [expr {($nb + $nt) / 2.0}]
    mcon_line 1.55 $yn
    m1_run $yn $t_q 1.55
    via1_pad $t_q $yn

    # VDD rails of tiers 1 and 2 as one
    set y(vdd1) $h1
    cell_rect m1  0 [expr {$h1 - 0.47}] $width [expr {$h1 + 0.47}]
    cell_rect nsd 0.18 [expr {$h1 - 0.47}] [expr {$width - 0.18}] [expr {$h1 + 0.47}]

    # ----------------------------------------------------------------------
    # NAND pair, tier 3
    # ----------------------------------------------------------------------

    # SL gate on the left, SLB gate on the right, sharing the VSS column. The
    # middle gates stand 0.54 um apart so that Q and M are contacted in one
    # row, CLKB in another below it.
    set xs3 {0.565 0.995 1.48 1.965 2.395}
    set g3  {0.78 1.21 1.75 2.18}
    set nb  0.70
    set nt  [expr {$nb + $w(gate_n)}]
    set ya  [expr {$nt + 0.35}]
    set yc  [expr {$ya + 0.54}]
    set pb  [expr {$yc + 0.33}]
    set pt  [expr {$pb + $w(gate_p)}]
    set h3  [tier_height [expr {$pt + 0.74}]]
    set base3 [expr {$h1 + $h2}]
    tier_at $base3 0 $h3

    set nspans [device_row n $nb $xs3 $g3 [lrepeat 4 $w(gate_n)]]
    set pspans [device_row p $pb $xs3 $g3 [lrepeat 4 $w(gate_p)]]
    foreach x $g3 {
        gate_poly $x [expr {$nb - 0.13}] [expr {$pt + 0.13}]
    }
    lassign $g3 gc0 gq3 gm3 gc1
    gate_contact $gc0 $ya
    gate_contact $gc1 $ya
    m1_run $ya $gc0 $gc1
    via1_pad $t_clkb $ya
    gate_contact $gq3 $yc
    m1_run $yc $t_q $gq3
    via1_pad $t_q $yc
    gate_contact $gm3 $yc
    m1_run $yc $gm3 $t_m
    via1_pad $t_m $yc
    set y(clkb_top) [gy $ya]
    set y(q_top) [gy $yc]
    set y(m_top) [gy $yc]

    set nwell [expr {$pb - 0.18}]
    # The right VDD column is too near the tap's end for a contact, so it
    # reaches the rail through li and mcon alone.
    row_rails [dict create height $h3 rail 0.365 yvdd [expr {$h3 - 0.325}] nwell $nwell] \
        $width [list 1.48] [list 0.565 1.48]
    mcon_line 2.395 [expr {$h3 - 0.325}]
    li_run 1.48 0.165 [lindex $nspans 2 1]
    foreach i {0 2 4} {
        li_run [lindex $xs3 $i] [lindex $pspans $i 0] [expr {$h3 - 0.16}]
    }

    # SLN and SLBN, each from an N output and a P output
    set yn [expr {($nb + $nt) / 2.0}]
    set yp [expr {($pb + $pt) / 2.0}]
    mcon_line 0.565 $yn
    via1_pad $t_sln $yn
    mcon_line 0.995 $yp
    m1_run $yp $t_sln 0.995
    via1_pad $t_sln $yp
    mcon_line 2.395 $yn
    via1_pad $t_slbn $yn
    mcon_line 1.965 $yp
    m1_run $yp 1.965 $t_slbn
    via1_pad $t_slbn $yp
    set y(sln_low) [gy $yn]
    set y(vss2) [gy 0.18]

    # ----------------------------------------------------------------------
    # Line drivers, tier 4
    # ----------------------------------------------------------------------

    set xs4 [list $xsl 1.48 $xslb]
    set g4  {1.255 1.705}
    set nb  0.70
    set nt  [expr {$nb + $w(drive_n)}]
    set ypc [expr {$nt + 0.275}]
    set pb  [expr {$ypc + 0.275}]
    set pt  [expr {$pb + $w(drive_p)}]
    set h4  [tier_height [expr {$pt + 0.74}]]
    set base4 [expr {$base3 + $h3}]
    tier_at $base4 1 $h4

    set nspans [device_row n $nb $xs4 $g4 [lrepeat 2 $w(drive_n)]]
    set pspans [device_row p $pb $xs4 $g4 [lrepeat 2 $w(drive_p)]]
    foreach x $g4 {
        gate_poly $x [expr {$nb - 0.13}] [expr {$pt + 0.13}]
    }
    rect poly [expr {$t_sln - 0.135}] [expr {$ypc - 0.165}] [expr {[lindex $g4 0] + 0.075}] [expr {$ypc + 0.165}]
    rect poly [expr {[lindex $g4 1] - 0.075}] [expr {$ypc - 0.165}] [expr {$t_slbn + 0.135}] [expr {$ypc + 0.165}]
    foreach x [list $t_sln $t_slbn] {
        gate_contact $x $ypc
        via1_pad $x $ypc
    }
    set y(sln_top) [gy $ypc]

    set nwell [expr {$pb - 0.18}]
    tier_rails $h4 $nwell [list 1.48] [list [lindex $nspans 1]] [list [lindex $pspans 1]]

    set yout [expr {($pb + $pt) / 2.0}]
    foreach i {0 2} x [list $xsl $xslb] {
        li_run $x [lindex $nspans $i 0] [lindex $pspans $i 1]
        mcon_line $x $yout
        via1_pad $x $yout
    }
    set y(line) [gy $yout]
    set height [expr {$base4 + $h4}]
    set y(vss4) [gy 0.18]

    cell_rect m1  0 [expr {$base4 - 0.47}] $width [expr {$base4 + 0.47}]
    cell_rect nsd 0.18 [expr {$base4 - 0.47}] [expr {$width - 0.18}] [expr {$base4 + 0.47}]
    set y(vdd3) $base4

    # ----------------------------------------------------------------------
    # Metal2 and power
    # ----------------------------------------------------------------------

    tier_at 0 0 0
    foreach {x bottom top} [list \
            $t_sd   0            $y(sd) \
            $t_clk  0            $y(clk_top) \
            $t_q    $y(q_low)    $y(q_top) \
            $t_clkb $y(clkb_low) $y(clkb_top) \
            $t_m    $y(m_low)    $y(m_top) \
            $t_sln  $y(sln_low)  $y(sln_top) \
            $t_slbn $y(sln_low)  $y(sln_top) \
            $xsl    $y(line)     $height \
            $xslb   $y(line)     $height \
            $t_vss  $y(vss0)     $y(vss4)] {
        cell_rect m2 [expr {$x - 0.07}] [expr {min($bottom, $top)}] [expr {$x + 0.07}] [expr {max($bottom, $top)}]
    }
    via1_pad $t_vss $y(vss2)
    via1_pad $t_vss $y(vss4)

    # The two VDD rails meet in metal3, over every metal2 track.
    set xup  2.36
    set xtop 1.93
    via_up $xup $y(vdd1)
    via_up $xtop $y(vdd3)
    cell_rect m3 [expr {$xup - 0.15}] [expr {$y(vdd1) - 0.165}] [expr {$xup + 0.15}] [expr {$y(vdd3) + 0.165}]
    cell_rect m3 [expr {$xtop - 0.165}] [expr {$y(vdd3) - 0.165}] [expr {$xup + 0.15}] [expr {$y(vdd3) + 0.165}]

    label_ports [list \
        SD  m2 $t_sd  0.50 \
        CLK m2 $t_clk 0.50 \
        SL  m2 $xsl  [expr {$height - 0.50}] \
        SLB m2 $xslb [expr {$height - 0.50}] \
        VDD m1 [expr {$width / 2.0}] $y(vdd1) \
        VSS m1 [expr {$width / 2.0}] 0.18]
    return [list $width $height]
}

# via1 and via2 stacked from a metal1 rail to metal3
proc via_up {x y} {
    cell_rect m1   [expr {$x - 0.145}] [expr {$y - 0.16}]  [expr {$x + 0.145}] [expr {$y + 0.16}]
    cell_rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    cell_rect m2   [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
    cell_rect via2 [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
    cell_rect m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

row_cell_run sl_drv draw_sl_drv
