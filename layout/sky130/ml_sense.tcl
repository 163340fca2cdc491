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
    set folded {sense_p pass_p reset_n out_p miss_p}
    set keys {sense_p pass_p reset_n logic_p logic_n drive_p drive_n out_p out_n miss_p miss_n
        nand_n clock_p clock_n}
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
        set least [expr {$key in $folded ? 0.84 : 0.42}]
        if {$w < $least - 1e-6} {
            error "$path: ml_sense.$key.w must be at least $least um"
        }
        dict set result $key [list [snap $w] [snap $l]]
    }
    return $result
}

# Two fingers on the 5 nm grid that add up to w
proc finger_pair {w} {
    set first [snap [expr {floor($w / 0.01 + 1e-6) * 0.005}]]
    return [list $first [snap [expr {$w - $first}]]]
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
    set yclk [expr {$nb + 0.25}]
    set yxr  [expr {$T(0) + 0.42}]
    set yjump [snap [expr {($T(3) + $T(4)) / 2.0}]]

    # folded devices, as key.0 and key.1
    foreach key {sense_p pass_p reset_n out_p miss_p} {
        lassign [finger_pair $w($key)] w($key.0) w($key.1)
        set l($key.0) $l($key)
        set l($key.1) $l($key)
    }

    # Every width must leave its pads and tracks clear. A poly contact keeps
    # 0.19 um from N-diffusion (licon.14) and 0.235 um from P-diffusion
    # (licon.9 + psdm.5a), hence 0.275 and 0.32 um from a pad's centre. The
    # sense pair's step passes the SE pads diagonally and needs 0.18 um.
    set fits [list \
        reset_n [expr {2 * ($T(0) - 0.275 - $nb)}] \
        logic_n [expr {$T(0) - 0.275 - $nb}] \
        nand_n  [expr {$T(1) - 0.275 - $nb}] \
        drive_n [expr {2 * ($T(0) - 0.385 - $nb)}] \
        out_n   [expr {2 * ($T(0) - 0.385 - $nb)}] \
        miss_n  [expr {2 * ($T(0) - 0.385 - $nb)}] \
        clock_n [expr {$T(1) - 0.275 - $nb}] \
        logic_p [expr {$pt - $T(5) - 0.32}] \
        clock_p [expr {$pt - $T(4) - 0.32}] \
        drive_p [expr {$pt - $T(2) - 0.32}] \
        out_p   [expr {2 * ($pt - $yjump - 0.32)}] \
        miss_p  [expr {2 * ($pt - $yjump - 0.32)}] \
        pass_p  [expr {2 * ($pt - $T(3) - 0.44)}] \
        sense_p [expr {2 * ($pt - $T(3) - 0.18)}]]
    foreach {key most} $fits {
        if {$w($key) > $most + 1e-6} {
            error "$sizes_path: ml_sense.$key.w = [format %g $w($key)] does not fit the row, at most [format %.3f $most] um"
        }
    }
    if {$w(pass_p.0) > $w(sense_p.0) || $w(pass_p.1) > $w(sense_p.1)} {
        error "$sizes_path: ml_sense.pass_p.w must not exceed sense_p.w"
    }

    # ----------------------------------------------------------------------
    # Floorplan, x
    # ----------------------------------------------------------------------

    set ls $l(sense_p)
    set lp $l(pass_p)
    set lvt_rail [expr {0.175 + $ls / 2.0}]

    # sense front in the PMOS row: the LINE pair, then the pass pair round X
    set x(c0)  0.65
    set x(g0)  [expr {$x(c0) + $lvt_rail}]
    set x(c1)  [expr {$x(g0) + $lvt_rail}]
    set x(g1)  [expr {$x(c1) + $lvt_rail}]
    set x(c2)  [expr {$x(g1) + $lvt_rail}]
    set x(g2)  [expr {$x(c2) + 0.27 + $lp / 2.0}]
    set x(c3)  [expr {$x(g2) + 0.265 + $lp / 2.0}]
    set x(g3)  [expr {$x(c3) + 0.265 + $lp / 2.0}]
    set x(c4)  [expr {$x(g3) + 0.27 + $lp / 2.0}]

    # reset stack below, from X at c3 to the master's X column. XR rises in
    # li beside the SEB pads and CLK drops in li beside its drain, so both
    # keep 0.34 um to their neighbours (li.3).
    set x(xr1a) [expr {$x(c3) + 0.34}]
    set x(xra)  [expr {$x(xr1a) + 0.34}]
    set x(xr0a) [expr {$x(xra) + 0.34}]
    set x(xvs)  [expr {$x(xr0a) + 0.25}]
    set x(xr0b) [expr {$x(xvs) + 0.25}]
    set x(xrb)  [expr {$x(xr0b) + 0.34}]
    set x(xr1b) [expr {$x(xrb) + 0.34}]

    # standard columns: name, distance from the last, PMOS part, NMOS part;
    # "|" ends the diffusion strips
    #   node: its net, or "-" for a series node without contact
    #   gate: {net size pad}, size a key or key.i for finger i of a folded
    #         device, pad a track number, "j" for the li jump between T(3)
    #         and T(4), or "b" for a poly bar to the last jump
    set columns {
        bx    0     X                   X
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
        cog   0.25  {OUTB out_p.0 j}    {OUTB out_n j}
        cout  0.34  OUT                 OUT
        cob   0.25  {OUTB out_p.1 b}    .
        cov2  0.25  VDD                 .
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
        dmg   0.25  {MISSB miss_p.0 j}  {MISSB miss_n j}
        dmiss 0.34  MISS                MISS
        dmb   0.25  {MISSB miss_p.1 b}  .
        dmv2  0.25  VDD                 .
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

    # The reset stack continues into the master's NMOS strip.
    set front_n [list \
        [list node $x(c3) X]    [list gate $x(xr1a) $w(reset_n.0) 0.15] \
        [list node $x(xra) XR]  [list gate $x(xr0a) $w(reset_n.0) 0.15] \
        [list node $x(xvs) VSS] [list gate $x(xr0b) $w(reset_n.1) 0.15] \
        [list node $x(xrb) XR]  [list gate $x(xr1b) $w(reset_n.1) 0.15]]

    set at [expr {max($x(c4) + 0.56, $x(xr1b) + 0.34)}]
    set strips(p) [list {}]
    set strips(n) [list $front_n]
    set bars {}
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
                switch -- $pad {
                    j {
                        set jump $at
                        lappend gate($name) $row $net $w($key) $yjump
                    }
                    b {
                        lappend bars $jump $at
                    }
                    default {
                        lappend gate($name) $row $net $w($key) $T($pad)
                    }
                }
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
        [list node $x(c0) SPX] [list gate $x(g0) $w(sense_p.0) $ls] \
        [list node $x(c1) VDD] [list gate $x(g1) $w(sense_p.1) $ls] \
        [list node $x(c2) SPX] [list gate $x(g2) $w(pass_p.0)  $lp] \
        [list node $x(c3) X]   [list gate $x(g3) $w(pass_p.1)  $lp] \
        [list node $x(c4) SPX]]

    set pspan [draw_strip p $front_p]
    set nspan [dict create]
    foreach strip $strips(p) {
        set pspan [dict merge $pspan [draw_strip p $strip]]
    }
    foreach strip $strips(n) {
        set nspan [dict merge $nspan [draw_strip n $strip]]
    }

    draw_gate $x(g0) $ls {} [list LINE $w(sense_p.0) $T(1)]
    draw_gate $x(g1) $ls {} [list LINE $w(sense_p.1) $T(1)]
    draw_gate $x(g2) $lp {} [list SE $w(pass_p.0) $T(3)]
    draw_gate $x(g3) $lp {} [list SE $w(pass_p.1) $T(3)]
    draw_gate $x(xr1a) 0.15 [list CLK $w(reset_n.0) $T(0)] {}
    draw_gate $x(xr0a) 0.15 [list SEB $w(reset_n.0) $T(0)] {}
    draw_gate $x(xr0b) 0.15 [list SEB $w(reset_n.1) $T(0)] {}
    draw_gate $x(xr1b) 0.15 [list CLK $w(reset_n.1) $T(0)] {}
    foreach name [array names gate] {
        set n {}
        set p {}
        foreach {row net w_row y} $gate($name) {
            set $row [list $net $w_row $y]
        }
        draw_gate $x($name) 0.15 $n $p
    }

    # The second PMOS finger of each output inverter has no pad. Its poly
    # comes down to the first finger's pad and is joined to it by a bar
    # that passes under the output's li strap.
    foreach {from to} $bars {
        paint_rect poly [expr {$to - 0.075}] [expr {$yjump - 0.075}] [expr {$to + 0.075}] [expr {$pt + 0.13}]
        paint_rect poly $from [expr {$yjump - 0.075}] $to [expr {$yjump + 0.075}]
    }

    # low-threshold channels, painted over the poly that made them plain pfet
    foreach {name key} {g0 sense_p.0 g1 sense_p.1 g2 pass_p.0 g3 pass_p.1} {
        paint_rect pfetlvt [expr {$x($name) - $l($key) / 2.0}] [expr {$pt - $w($key)}] \
            [expr {$x($name) + $l($key) / 2.0}] $pt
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
    set tallest [tcl::mathfunc::max $w(sense_p.0) $w(sense_p.1) $w(logic_p) $w(clock_p) \
        $w(drive_p) $w(out_p.0) $w(out_p.1) $w(miss_p.0) $w(miss_p.1)]
    set nwell_low [expr {$pt - $tallest - 0.18}]
    paint_rect nwell 0 $nwell $width $height
    paint_rect nwell 0.30 $nwell_low [expr {$width - 0.30}] $height

    foreach item [concat {*}$strips(n)] {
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

    foreach name {c3 bx fseb fclkb cy co2 cout dyb dm2 dmiss ezb ez eouth} {
        set xc $x($name)
        li_column $xc [expr {[lindex [dict get $nspan $xc] 0] - 0.08}] \
            [expr {[lindex [dict get $pspan $xc] 1] + 0.08}]
    }

    # ----------------------------------------------------------------------
    # Reset stack
    # ----------------------------------------------------------------------

    # XR of the two fingers, joined in li over the SEB pads
    foreach name {xra xrb} {
        li_column $x($name) [lindex [dict get $nspan $x($name)] 1] [expr {$yxr + 0.085}]
    }
    li_row $yxr $x(xra) $x(xrb)

    # The CLK pads have no metal1, because the SEB track runs over the
    # second one. Each drops in li along its gate to the CLK line.
    foreach name {xr1a xr1b} {
        li_column $x($name) [expr {$yclk - 0.085}] $T(0)
        mcon_at $x($name) $yclk
    }

    # CLK reaches the reset stack under the NMOS row, not beside LINE, which
    # it would otherwise pull down as it falls.
    m1_track $yclk $x(xr1a) $x(bmk)

    # ----------------------------------------------------------------------
    # Metal1 tracks
    # ----------------------------------------------------------------------

    # net, track, contacts on it
    set tracks [list \
        LINE  1 {g0 g1} \
        SEB   0 {xr0a xr0b fseb esk1} \
        Y     1 {bm0 cy cn2 dy} \
        Z     1 {ezg ez} \
        CLK   2 {fclk} \
        CLKB  2 {fclkb cn1 dn1} \
        ZB    2 {ezb esk0 eoh} \
        SE    3 {g2 g3 bm1 bse cn0 dn0 esf1 esk1} \
        X     4 {c3 bx cx} \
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

    # LINE enters at the left edge on the storage cells' match line track
    paint_rect m1 0 [expr {$yml - 0.115}] $x(g0) [expr {$yml + 0.115}]

    # VDD shield from the sense pair's source, between the end of LINE and
    # the start of the SE track
    li_column $x(c1) [expr {$T(2) - 0.085}] [expr {[lindex [dict get $pspan $x(c1)] 0] - 0.08}]
    mcon_at $x(c1) $T(2)
    m1_track $T(2) $x(c1) $x(g2)

    # PMOS-side joins over the PMOS row
    foreach group {{c0 c2 c4} {co1 co2} {dm1 dm2}} {
        set xs {}
        foreach name $group {
            mcon_at $x($name) $ybar
            lappend xs $x($name)
        }
        m1_track $ybar [lindex $xs 0] [lindex $xs end]
    }

    # output NAND to its inverter, in li under the tracks
    foreach {from to} {co2 cog dm2 dmg} {
        li_row $yjump $x($from) $x($to)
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
