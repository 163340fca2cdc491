# ------------------------------------------------------------------------------
# ml_sense.tcl
# Match-line sense layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

proc snap {value} {
    return [expr {round($value / 0.005) * 0.005}]
}

proc sense_sizes {path} {
    set sizes [sizes_read $path]
    if {[catch {dict get $sizes ml_sense} section]} {
        error "$path: ml_sense is missing"
    }
    set lvt {sense_p pass_p}
    set keys {sense_p pass_p reset_n logic_p logic_n drive_p drive_n nand_n clock_p clock_n}
    foreach key $keys {
        foreach part {w l} {
            if {[catch {dict get $section $key $part} value]} {
                error "$path: ml_sense.$key.$part is missing"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: ml_sense.$key.$part is not a positive number"
            }
        }
        set w [dict get $section $key w]
        set l [dict get $section $key l]
        if {$key in $lvt} {
            if {$l < 0.35 - 1e-6} {
                error "$path: ml_sense.$key.l must be at least 0.35 um"
            }
        } elseif {abs($l - 0.15) > 1e-6} {
            # Logic columns are spaced for the least length.
            error "$path: ml_sense.$key.l must be 0.15 um for this layout"
        }
        if {$w < 0.42 - 1e-6} {
            error "$path: ml_sense.$key.w must be at least 0.42 um"
        }
        dict set result $key [list [snap $w] [snap $l]]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------

proc box_um {x1 y1 x2 y2} {
    box [format %.3fum [snap $x1]] [format %.3fum [snap $y1]] \
        [format %.3fum [snap $x2]] [format %.3fum [snap $y2]]
}

proc paint_rect {layer x1 y1 x2 y2} {
    box_um $x1 $y1 $x2 $y2
    paint $layer
}

# Contact column in a diffusion of height h from yb; returns the licon span
proc licon_column {type x yb h} {
    set count [expr {max(1, int(($h - 0.29 + 1e-9) / 0.34) + 1)}]
    set span [expr {0.34 * $count - 0.17}]
    set y [snap [expr {$yb + ($h - $span) / 2.0}]]
    set low $y
    for {set i 0} {$i < $count} {incr i} {
        paint_rect $type [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.17}]
        set y [expr {$y + 0.34}]
    }
    set high [expr {$low + $span}]
    paint_rect li [expr {$x - 0.085}] [expr {$low - 0.08}] [expr {$x + 0.085}] [expr {$high + 0.08}]
    return [list $low $high]
}

proc li_column {x y1 y2} {
    paint_rect li [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] $y2
}

proc li_row {y x1 x2} {
    paint_rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
}

# Tracks are drawn at the least width between their pads, which keeps the
# coupling between neighbouring tracks down.
proc m1_track {y x1 x2} {
    paint_rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.07}] [expr {$x2 + 0.145}] [expr {$y + 0.07}]
}

proc mcon_at {x y} {
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect m1 [expr {$x - 0.145}] [expr {$y - 0.115}] [expr {$x + 0.145}] [expr {$y + 0.115}]
}

# via1 on a metal1 track, long in x on metal1 and long in y on metal2
proc via_at {x y} {
    paint_rect m1   [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_rect m2   [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc poly_pad {x y} {
    paint_rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    paint_rect pc   [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    paint_rect li   [expr {$x - 0.085}] [expr {$y - 0.165}] [expr {$x + 0.085}] [expr {$y + 0.165}]
}

# ------------------------------------------------------------------------------
# Diffusion strips
# ------------------------------------------------------------------------------

# A strip is a list of nodes and gates in x order, node first and last:
#   node: {node x net}, where net "" is a series node with no contact
#   gate: {gate x w l}
# NMOS strips stand on the row bottom, PMOS strips hang from the row top.
# Where the gates beside a node differ in width, the step keeps 0.25 um of
# diffusion beyond the wider gate (poly.7), and moves past the contact when
# the narrower gate is far enough off for the contact to take the full width.
# Returns {x {low high}} for every contacted node.
proc draw_strip {row strip} {
    if {$row eq "n"} {
        set diff ndiff
        set cut ndc
    } else {
        set diff pdiff
        set cut pdc
    }
    set count [llength $strip]
    set spans [dict create]
    for {set i 0} {$i < $count} {incr i} {
        set item [lindex $strip $i]
        if {[lindex $item 0] eq "gate"} {
            lassign $item kind x w l
            lassign [row_span $row $w] y1 y2
            paint_rect $diff [expr {$x - $l / 2.0}] $y1 [expr {$x + $l / 2.0}] $y2
            continue
        }
        lassign $item kind x net
        set left  [expr {$i > 0 ? [lindex $strip [expr {$i - 1}]] : ""}]
        set right [expr {$i < $count - 1 ? [lindex $strip [expr {$i + 1}]] : ""}]
        set step $x
        set h {}
        if {$left ne "" && $right ne ""} {
            lassign $left  kind xl wl ll
            lassign $right kind xr wr lr
            set to_left [expr {$x - $xl - $ll / 2.0}]
            set to_right [expr {$xr - $lr / 2.0 - $x}]
            set h [expr {min($wl, $wr)}]
            if {$wl != $wr} {
                # distances from the node to the wider and the narrower gate
                if {$wl > $wr} {
                    lassign [list $to_left $to_right 1] wide narrow sign
                } else {
                    lassign [list $to_right $to_left -1] wide narrow sign
                }
                set offset [expr {max(0.25 - $wide, 0.0)}]
                if {$narrow >= 0.22} {
                    set offset [expr {max($offset, 0.145)}]
                    set h [expr {max($wl, $wr)}]
                }
                if {$offset > $narrow - 0.075 + 1e-6} {
                    error "no room for the width step at x = $x"
                }
                set step [expr {$x + $sign * $offset}]
            }
        }
        if {$left ne ""} {
            lassign $left kind xg w l
            lassign [row_span $row $w] y1 y2
            set outer [expr {$right eq "" ? $x + 0.145 : $step}]
            paint_rect $diff [expr {$xg + $l / 2.0}] $y1 $outer $y2
            if {$h eq ""} {
                set h $w
            }
        }
        if {$right ne ""} {
            lassign $right kind xg w l
            lassign [row_span $row $w] y1 y2
            set outer [expr {$left eq "" ? $x - 0.145 : $step}]
            paint_rect $diff $outer $y1 [expr {$xg - $l / 2.0}] $y2
            if {$h eq ""} {
                set h $w
            }
        }
        if {$net ne ""} {
            lassign [row_span $row $h] y1 y2
            dict set spans $x [licon_column $cut $x $y1 $h]
        }
    }
    return $spans
}

proc row_span {row w} {
    global sense
    if {$row eq "n"} {
        return [list [dict get $sense nbottom] [expr {[dict get $sense nbottom] + $w}]]
    }
    return [list [expr {[dict get $sense ptop] - $w}] [dict get $sense ptop]]
}

# Gate poly of one column. n and p are {net width pad} or "" for no device,
# pad being the height of its poly contact. A shared gate has one pad.
proc draw_gate {x l n p} {
    global sense
    set half [expr {$l / 2.0}]
    set nb [dict get $sense nbottom]
    set pt [dict get $sense ptop]
    if {$n ne "" && $p ne "" && [lindex $n 0] eq [lindex $p 0]} {
        set y1 [expr {$nb - 0.13}]
        set y2 [expr {$pt + 0.13}]
        paint_rect poly [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
        poly_pad $x [lindex $n 2]
        return
    }
    if {$n ne ""} {
        lassign $n net w y
        set top [expr {max($nb + $w + 0.13, $y + 0.165)}]
        paint_rect poly [expr {$x - $half}] [expr {$nb - 0.13}] [expr {$x + $half}] $top
        poly_pad $x $y
    }
    if {$p ne ""} {
        lassign $p net w y
        set bottom [expr {min($pt - $w - 0.13, $y - 0.165)}]
        paint_rect poly [expr {$x - $half}] $bottom [expr {$x + $half}] [expr {$pt + 0.13}]
        poly_pad $x $y
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_ml_sense {cell sizes_path} {
    global sense

    # row grid of the storage cells, own taps
    draw_cam_cell ${cell}_grid ML $sizes_path own
    dict with ::cam_grid {}
    set sizes [sense_sizes $sizes_path]
    foreach key [dict keys $sizes] {
        lassign [dict get $sizes $key] w($key) l($key)
    }

    load $cell -silent
    select top cell
    erase *

    # ----------------------------------------------------------------------
    # Floorplan, y
    # ----------------------------------------------------------------------

    set nb 0.70
    set pt [expr {$height - 0.75}]
    set sense [dict create nbottom $nb ptop $pt]

    # metal1 tracks at a 0.40 um pitch round the storage cells' match line
    for {set k 0} {$k <= 5} {incr k} {
        set T($k) [snap [expr {$yml + 0.40 * ($k - 1)}]]
    }
    set ybar [expr {$pt - 0.42}]

    # sense and pass devices are folded in two, with X between the pairs
    set sp1  [snap [expr {floor($w(sense_p) / 0.01) * 0.005}]]
    set sp2  [snap [expr {$w(sense_p) - $sp1}]]
    set sep1 [snap [expr {floor($w(pass_p) / 0.01) * 0.005}]]
    set sep2 [snap [expr {$w(pass_p) - $sep1}]]

    # every width must leave its pads and tracks clear
    set fits [list \
        reset_n [expr {$T(0) - 0.275 - $nb}] \
        logic_n [expr {$T(0) - 0.275 - $nb}] \
        nand_n  [expr {$T(1) - 0.275 - $nb}] \
        drive_n [expr {2 * ($T(0) - 0.385 - $nb)}] \
        clock_n [expr {$T(1) - 0.275 - $nb}] \
        logic_p [expr {$pt - $T(5) - 0.275}] \
        clock_p [expr {$pt - $T(3) - 0.275}] \
        drive_p [expr {$pt - $T(4) - 0.275}] \
        pass_p  [expr {2 * ($pt - $T(3) - 0.44)}] \
        sense_p [expr {2 * ($pt - $T(2) - 0.30)}]]
    foreach {key most} $fits {
        if {$w($key) > $most + 1e-6} {
            error "$sizes_path: ml_sense.$key.w = $w($key) does not fit the row, at most [format %.3f $most] um"
        }
    }
    if {$sep1 > $sp1 || $sep2 > $sp2} {
        error "$sizes_path: ml_sense.pass_p.w must not exceed sense_p.w"
    }

    # ----------------------------------------------------------------------
    # Floorplan, x
    # ----------------------------------------------------------------------

    set ls $l(sense_p)
    set lp $l(pass_p)
    set lvt_rail [expr {0.175 + $ls / 2.0}]

    # sense front: low-threshold PMOS above, reset stack below
    set x(c0)  0.65
    set x(g0)  [expr {$x(c0) + $lvt_rail}]
    set x(c1)  [expr {$x(g0) + $lvt_rail}]
    set x(g1)  [expr {$x(c1) + 0.27 + $lp / 2.0}]
    set x(c2)  [expr {$x(g1) + 0.265 + $lp / 2.0}]
    set x(g2)  [expr {$x(c2) + 0.265 + $lp / 2.0}]
    set x(c3)  [expr {$x(g2) + 0.27 + $lp / 2.0}]
    set x(xr1) [expr {$x(c2) + 0.34}]
    set x(xr)  [expr {$x(xr1) + 0.24}]
    set x(xr0) [expr {$x(xr1) + 0.48}]
    set x(xvs) [expr {$x(xr0) + 0.25}]
    set x(g3)  [expr {max($x(c3) + $lvt_rail, $x(xr0) + 0.345 + $ls / 2.0)}]
    set x(c4)  [expr {$x(g3) + $lvt_rail}]

    # standard columns: name, distance from the last, PMOS part, NMOS part;
    # "|" ends the diffusion strips
    #   node: its net, or "-" for a series node without contact
    #   gate: {net size pad}, pad a track number or "j" for the li jump
    set columns {
        bx    0.56  X                   X
        bm1   0.34  {SEB logic_p 5}     {SE logic_n 3}
        bmk   0.24  -                   -
        bm0   0.24  {Y logic_p 1}       {Y logic_n 1}
        bv    0.25  VDD                 VSS
        bse   0.25  {SE logic_p 3}      {SE logic_n 3}
        fseb  0.34  SEB                 SEB
        |     0     .                   .
        fv    0.56  VDD                 VSS
        fclk  0.25  {CLK clock_p 2}     {CLK clock_n 2}
        fclkb 0.45  CLKB                CLKB
        |     0     .                   .
        cy    0.56  Y                   Y
        cx    0.34  {X logic_p 4}       {X logic_n 4}
        cv    0.25  VDD                 VSS
        cn2   0.25  {Y logic_p 1}       {Y nand_n 1}
        co1   0.25  OUTB                -
        cn1   0.25  {CLKB clock_p 2}    {CLKB nand_n 2}
        cv2   0.25  VDD                 -
        cn0   0.25  {SE logic_p 3}      {SE nand_n 3}
        co2   0.34  OUTB                OUTB
        |     0     .                   .
        cov   0.56  VDD                 VSS
        cog   0.25  {OUTB drive_p j}    {OUTB drive_n j}
        cout  0.34  OUT                 OUT
        |     0     .                   .
        dyb   0.56  YB                  YB
        dy    0.34  {Y logic_p 1}       {Y logic_n 1}
        dv    0.25  VDD                 VSS
        dn2   0.25  {YB logic_p 4}      {YB nand_n 4}
        dm1   0.25  MISSB               -
        dn1   0.25  {CLKB clock_p 2}    {CLKB nand_n 2}
        dv2   0.25  VDD                 -
        dn0   0.25  {SE logic_p 3}      {SE nand_n 3}
        dm2   0.34  MISSB               MISSB
        |     0     .                   .
        dmv   0.56  VDD                 VSS
        dmg   0.25  {MISSB drive_p j}   {MISSB drive_n j}
        dmiss 0.34  MISS                MISS
        |     0     .                   .
        ezb   0.56  ZB                  ZB
        ezg   0.34  {Z logic_p 1}       {Z logic_n 1}
        ev    0.25  VDD                 VSS
        esf0  0.25  {YB logic_p 4}      {YB logic_n 4}
        esf   0.24  -                   -
        esf1  0.24  {SEB logic_p 5}     {SE logic_n 3}
        ez    0.34  Z                   Z
        esk1  0.34  {SE logic_p 3}      {SEB logic_n 0}
        esk   0.24  -                   -
        esk0  0.24  {ZB logic_p 2}      {ZB logic_n 2}
        ev2   0.25  VDD                 VSS
        eoh   0.25  {ZB drive_p 2}      {ZB drive_n 2}
        eouth 0.34  OUT_H               OUT_H
    }

    set at $x(c4)
    set strips(p) [list {}]
    set strips(n) [list {}]
    foreach {name step pspec nspec} $columns {
        set at [expr {$at + $step}]
        if {$name eq "|"} {
            lappend strips(p) {}
            lappend strips(n) {}
            continue
        }
        set x($name) $at
        foreach row {p n} spec [list $pspec $nspec] {
            if {$spec eq "."} {
                continue
            }
            if {[llength $spec] == 3} {
                lassign $spec net key pad
                set item [list gate $at $w($key) $l($key)]
                set y [expr {$pad eq "j" ? $T(4) : $T($pad)}]
                lappend gate($name) $row $net $w($key) $y
            } else {
                set item [list node $at [expr {$spec eq "-" ? "" : $spec}]]
            }
            set last [expr {[llength $strips($row)] - 1}]
            lset strips($row) $last [concat [lindex $strips($row) $last] [list $item]]
        }
    }
    set width [snap [expr {ceil(($at + 0.145 + 0.48) * 100.0 - 1e-6) / 100.0}]]

    # ----------------------------------------------------------------------
    # Diffusion and gates
    # ----------------------------------------------------------------------

    set front_p [list \
        [list node $x(c0) VDD] [list gate $x(g0) $sp1  $ls] \
        [list node $x(c1) SPX] [list gate $x(g1) $sep1 $lp] \
        [list node $x(c2) X]   [list gate $x(g2) $sep2 $lp] \
        [list node $x(c3) SPX] [list gate $x(g3) $sp2  $ls] \
        [list node $x(c4) VDD]]
    set front_n [list \
        [list node $x(c2) X]    [list gate $x(xr1) $w(reset_n) 0.15] \
        [list node $x(xr) ""]   [list gate $x(xr0) $w(reset_n) 0.15] \
        [list node $x(xvs) VSS]]

    set pspan [draw_strip p $front_p]
    set nspan [draw_strip n $front_n]
    foreach strip $strips(p) {
        set pspan [dict merge $pspan [draw_strip p $strip]]
    }
    foreach strip $strips(n) {
        set nspan [dict merge $nspan [draw_strip n $strip]]
    }

    draw_gate $x(g0) $ls {} [list LINE $sp1 $T(1)]
    draw_gate $x(g3) $ls {} [list LINE $sp2 $T(1)]
    draw_gate $x(g1) $lp {} [list SE $sep1 $T(3)]
    draw_gate $x(g2) $lp {} [list SE $sep2 $T(3)]
    draw_gate $x(xr1) 0.15 [list CLK $w(reset_n) $T(0)] {}
    draw_gate $x(xr0) 0.15 [list SEB $w(reset_n) $T(0)] {}
    foreach name [array names gate] {
        set n {}
        set p {}
        foreach {row net w_row y} $gate($name) {
            set $row [list $net $w_row $y]
        }
        draw_gate $x($name) 0.15 $n $p
    }

    # low-threshold channels, painted over the poly that made them plain pfet
    foreach {name w_row l_row} [list g0 $sp1 $ls g1 $sep1 $lp g2 $sep2 $lp g3 $sp2 $ls] {
        paint_rect pfetlvt [expr {$x($name) - $l_row / 2.0}] [expr {$pt - $w_row}] \
            [expr {$x($name) + $l_row / 2.0}] $pt
    }

    # ----------------------------------------------------------------------
    # Rails and taps
    # ----------------------------------------------------------------------

    paint_rect m1 0 0 $width $rail
    paint_rect m1 0 [expr {$yvdd - 0.145}] $width [expr {$yvdd + 0.145}]
    # The substrate tie starts 0.135 um up, so ties of rows mirrored about VSS
    # keep their spacing (diff/tap.3).
    paint_rect psd 0.135 0.135 [expr {$width - 0.135}] 0.375
    paint_rect nsd 0.18 [expr {$height - 0.47}] [expr {$width - 0.18}] [expr {$height - 0.18}]

    # The well keeps 0.3 um off both sides below the storage cells' well edge,
    # so it clears their storage NMOS when they abut.
    set tallest [tcl::mathfunc::max $sp1 $sp2 $w(logic_p) $w(clock_p) $w(drive_p)]
    set nwell_low [expr {$pt - $tallest - 0.18}]
    paint_rect nwell 0 $nwell $width $height
    paint_rect nwell 0.30 $nwell_low [expr {$width - 0.30}] $height

    foreach item [concat $front_n {*}$strips(n)] {
        lassign $item kind xc net
        if {$kind eq "node" && $net eq "VSS"} {
            paint_rect psc [expr {$xc - 0.085}] 0.165 [expr {$xc + 0.085}] 0.335
            li_column $xc 0.085 [expr {[lindex [dict get $nspan $xc] 1] + 0.08}]
            mcon_at $xc 0.25
        }
    }
    foreach item [concat $front_p {*}$strips(p)] {
        lassign $item kind xc net
        if {$kind eq "node" && $net eq "VDD"} {
            paint_rect nsc [expr {$xc - 0.085}] [expr {$yvdd - 0.085}] [expr {$xc + 0.085}] [expr {$yvdd + 0.085}]
            li_column $xc [expr {[lindex [dict get $pspan $xc] 0] - 0.08}] [expr {$yvdd + 0.165}]
            mcon_at $xc $yvdd
        }
    }

    # ----------------------------------------------------------------------
    # Straps from NMOS to PMOS drains
    # ----------------------------------------------------------------------

    foreach name {c2 bx fseb fclkb cy co2 cout dyb dm2 dmiss ezb ez eouth} {
        set xc $x($name)
        li_column $xc [expr {[lindex [dict get $nspan $xc] 0] - 0.08}] \
            [expr {[lindex [dict get $pspan $xc] 1] + 0.08}]
    }

    # ----------------------------------------------------------------------
    # Metal1 tracks
    # ----------------------------------------------------------------------

    # net, track, contacts on it
    set tracks [list \
        LINE  1 {g0 g3} \
        CLK   0 {xr1} \
        SEB   0 {xr0 fseb esk1} \
        Y     1 {bm0 cy cn2 dy} \
        Z     1 {ezg ez} \
        CLK   2 {fclk} \
        CLKB  2 {fclkb cn1 dn1} \
        ZB    2 {ezb esk0 eoh} \
        SE    3 {g1 g2 bm1 bse cn0 dn0 esf1 esk1} \
        X     4 {c2 bx cx} \
        YB    4 {dyb dn2 esf0} \
        SEB   5 {bm1 fseb esf1}]
    foreach {net k names} $tracks {
        set xs {}
        foreach name $names {
            mcon_at $x($name) $T($k)
            lappend xs $x($name)
        }
        m1_track $T($k) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
    }
    m1_track $T(2) $x(bmk) $x(fclk)

    # CLK reaches the reset stack under the NMOS row, not beside LINE, which
    # it would otherwise pull down as it falls.
    set yclk [expr {$nb + 0.25}]
    paint_rect m1 [expr {$x(xr1) - 0.145}] [expr {$yclk - 0.115}] [expr {$x(xr1) + 0.145}] $T(0)
    m1_track $yclk $x(xr1) $x(bmk)

    # LINE enters at the left edge on the storage cells' match line track
    paint_rect m1 0 [expr {$yml - 0.115}] $x(g0) [expr {$yml + 0.115}]

    # VDD shield between LINE and the SE track, from the sense pair's source
    li_column $x(c4) [expr {$T(2) - 0.085}] [expr {[lindex [dict get $pspan $x(c4)] 0] - 0.08}]
    mcon_at $x(c4) $T(2)
    m1_track $T(2) $x(g1) $x(c4)

    # PMOS-side joins over the PMOS row
    foreach {from to} {c1 c3 co1 co2 dm1 dm2} {
        mcon_at $x($from) $ybar
        mcon_at $x($to) $ybar
        m1_track $ybar $x($from) $x($to)
    }

    # output NAND to its inverter, in li under the tracks
    foreach {from to} {co2 cog dm2 dmg} {
        li_row $T(4) $x($from) $x($to)
    }

    # ----------------------------------------------------------------------
    # Metal2
    # ----------------------------------------------------------------------

    foreach xc [list $x(bse) $x(bmk)] {
        paint_rect m2 [expr {$xc - 0.07}] 0 [expr {$xc + 0.07}] $height
    }
    via_at $x(bse) $T(3)
    via_at $x(bmk) $yclk
    via_at $x(bmk) $T(2)

    foreach name {cout eouth dmiss} {
        set xc $x($name)
        set yn [expr {([lindex [dict get $nspan $xc] 0] + [lindex [dict get $nspan $xc] 1]) / 2.0}]
        set yp [expr {([lindex [dict get $pspan $xc] 0] + [lindex [dict get $pspan $xc] 1]) / 2.0}]
        mcon_at $xc $yn
        via_at $xc $yn
        paint_rect m2 [expr {$xc - 0.07}] [expr {$yn - 0.16}] [expr {$xc + 0.07}] [expr {$yp + 0.16}]
        set output($name) [list $xc [expr {($yn + $yp) / 2.0}]]
    }

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    set ports [list \
        LINE  m1 0.20 $yml \
        SE    m2 $x(bse) [expr {$height / 2.0}] \
        CLK   m2 $x(bmk) [expr {$height / 2.0}] \
        OUT   m2 {*}$output(cout) \
        OUT_H m2 {*}$output(eouth) \
        MISS  m2 {*}$output(dmiss) \
        VDD   m1 [expr {$width / 2.0}] $yvdd \
        VSS   m1 [expr {$width / 2.0}] [expr {$rail / 2.0}]]
    label_ports $ports

    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# A tile check sources this file for its procedures only.
if {![info exists ::sense_procs_only]} {
    if {[catch {draw_ml_sense ml_sense $env(JMS_SIZES)} message]} {
        puts stderr "ml_sense: $message"
        exit 2
    }
    gds write [file join $env(JMS_GDS_DIR) ml_sense.gds]
    quit -noprompt
}
