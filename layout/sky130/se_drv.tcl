# ------------------------------------------------------------------------------
# se_drv.tcl
# Sense-enable driver layout, SKY130
# ------------------------------------------------------------------------------

set ::sense_procs_only 1
source [file join [file dirname [info script]] row_cell.tcl]
source [file join [file dirname [info script]] ml_sense.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Section, key and kind of every device. The front copies the row sense's own
# devices.
set ::driver_keys {
    ml_sense sense_p  lvt
    ml_sense pass_p   lvt
    ml_sense reset_n  logic
    se_drv   unit_cap cap
    se_drv   switch_n logic
    se_drv   switch_p logic
    se_drv   unit_pre logic
    se_drv   trim_p   logic
    se_drv   trim_n   logic
    se_drv   clock_p  logic
    se_drv   clock_n  logic
    se_drv   detect_p logic
    se_drv   detect_n logic
    se_drv   stage_p  logic
    se_drv   stage_n  logic
    se_drv   gate_p   logic
    se_drv   gate_n   logic
    se_drv   fall_p   logic
    se_drv   drive_p  logic
    se_drv   drive_n  logic
}

proc driver_sizes {path} {
    set sizes [sizes_read $path]
    set result [dict create]
    foreach {section key kind} $::driver_keys {
        set name $section.$key
        foreach part {w l} {
            if {[catch {dict get $sizes $section $key $part} value]} {
                error "$path: $name.$part is missing"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "$path: $name.$part is not a positive number"
            }
            set $part [snap $value]
        }
        if {$kind eq "logic"} {
            # Logic columns are spaced for the least length.
            if {abs($l - 0.15) > 1e-6} {
                error "$path: $name.l must be 0.15 um for this layout"
            }
        } else {
            set least [expr {$kind eq "lvt" ? 0.35 : 0.15}]
            if {$l < $least - 1e-6} {
                error "$path: $name.l must be at least $least um"
            }
            # A gate centred on the 5 nm grid keeps both edges on it.
            if {abs($l / 0.01 - round($l / 0.01)) > 1e-6} {
                error "$path: $name.l must be a multiple of 0.01 um for this layout"
            }
        }
        if {$w < 0.42 - 1e-6} {
            error "$path: $name.w must be at least 0.42 um"
        }
        dict set result $key [list $w $l $name]
    }
    return $result
}

# Equal fingers of one device, none taller than most
proc driver_fingers {key total most} {
    global drv
    set name [lindex [dict get $drv sizes $key] 2]
    if {$most < 0.42 - 1e-9} {
        error "[dict get $drv path]: the row leaves [format %.3f $most] um for $name.w, less than 0.42 um"
    }
    set fingers [row_fingers $total $most "[dict get $drv path]: $name.w"]
    if {[lindex $fingers 0] < 0.42 - 1e-9} {
        error "[dict get $drv path]: $name.w = $total does not fold into fingers of 0.42 um or more"
    }
    return $fingers
}

# A device that is drawn as one finger
proc driver_single {key most} {
    global drv
    lassign [dict get $drv sizes $key] w l name
    if {$w > $most + 1e-6} {
        error "[dict get $drv path]: $name.w = $w does not fit the row, at most [format %.3f $most] um"
    }
    return $w
}

proc size_of {key} {
    global drv
    return [lrange [dict get $drv sizes $key] 0 1]
}

# ------------------------------------------------------------------------------
# Column table
# ------------------------------------------------------------------------------

# A column is {name p n}, p and n being the items of the PMOS and NMOS rows:
#   {}                        nothing
#   {node net wire}           wire: rail, bar, none (no contact) or a track
#   {gate net w l track kind} kind: "", lvt, or tie (pad tied to the rail)
# or {mark name before after}, a place in x with room on either side.
# Two nodes in a row with no gate between end one strip and start the next.

proc item_kind {item} {
    return [expr {$item eq "" ? "" : [lindex $item 0]}]
}

# Whether the item puts li into the middle band between the rows
proc item_middle {item} {
    switch -- [item_kind $item] {
        gate {return 1}
        node {return [string is integer -strict [lindex $item 2]]}
    }
    return 0
}

# Least distance between two items of one row
proc item_space {a b} {
    set kinds [item_kind $a]/[item_kind $b]
    switch -- $kinds {
        node/node {
            if {[lindex $a 2] eq "none" || [lindex $b 2] eq "none"} {
                error "an uncontacted node ends a strip"
            }
            return 0.56
        }
        node/gate - gate/node {
            if {[item_kind $a] eq "node"} {
                lassign [list $a $b] node gate
            } else {
                lassign [list $b $a] node gate
            }
            set half [expr {[lindex $gate 3] / 2.0}]
            if {[lindex $node 2] eq "none"} {
                return [expr {max(0.24, $half + 0.165)}]
            }
            set space [expr {0.175 + $half}]
            if {[item_middle $node]} {
                set space [expr {max($space, 0.34)}]
            }
            return $space
        }
    }
    error "two gates follow each other with no node between"
}

proc grid_up {value} {
    return [expr {ceil($value / 0.005 - 1e-6) * 0.005}]
}

# x of every column, from start
proc place_columns {columns start} {
    set xs {}
    set floor $start
    set last(p) {}
    set last(n) {}
    set previous {}
    foreach column $columns {
        if {[lindex $column 0] eq "mark"} {
            lassign $column kind name before after
            set x [grid_up [expr {max($floor, [lindex $previous 0] + $before)}]]
            lappend xs $x
            set floor [expr {$x + $after}]
            continue
        }
        lassign $column name p n
        set x $floor
        # Columns with li in the middle band keep 0.34 um apart (li.3), and
        # neighbouring gate columns 0.48 um, for their poly pads (poly.2).
        if {$previous ne ""} {
            lassign $previous px middle gated
            set x [expr {max($x, $px + 0.24)}]
            if {$middle && ([item_middle $p] || [item_middle $n])} {
                set x [expr {max($x, $px + 0.34)}]
            }
            if {$gated && ([item_kind $p] eq "gate" || [item_kind $n] eq "gate")} {
                set x [expr {max($x, $px + 0.48)}]
            }
        }
        foreach row {p n} item [list $p $n] other [list n p] {
            if {$item eq ""} {
                continue
            }
            if {$last($row) ne ""} {
                lassign $last($row) lx litem
                set x [expr {max($x, $lx + [item_space $litem $item])}]
            }
            # A tied pad crosses the other row, so that row's contacts keep off.
            if {[lindex $item 5] eq "tie" && $last($other) ne ""} {
                set x [expr {max($x, [lindex $last($other) 0] + 0.34)}]
            }
        }
        foreach row {p n} item [list $p $n] other [list n p] {
            if {$item ne "" && $last($other) ne "" && [lindex $last($other) 1 5] eq "tie"} {
                set x [expr {max($x, [lindex $last($other) 0] + 0.34)}]
            }
        }
        set x [grid_up $x]
        lappend xs $x
        foreach row {p n} item [list $p $n] {
            if {$item ne ""} {
                set last($row) [list $x $item]
            }
        }
        set middle [expr {[item_middle $p] || [item_middle $n]}]
        set gated [expr {[item_kind $p] eq "gate" || [item_kind $n] eq "gate"}]
        set previous [list $x $middle $gated]
        set floor 0
    }
    return $xs
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# Inverter with its PMOS and NMOS folded. The fingers share gate columns, and
# the nodes alternate between the rail and the output.
proc inverter_columns {prefix in out pkey nkey pin pout pmost nmost {parts 1}} {
    lassign [size_of $pkey] wp
    lassign [size_of $nkey] wn
    set pf [driver_fingers $pkey [expr {$parts * $wp}] $pmost]
    set nf [driver_fingers $nkey $wn $nmost]
    set count [expr {max([llength $pf], [llength $nf])}]
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        set items {}
        foreach fingers [list $pf $nf] rail {VDD VSS} {
            if {$i > [llength $fingers]} {
                lappend items {}
            } elseif {$i % 2 == 0} {
                lappend items [list node $rail rail]
            } else {
                lappend items [list node $out $pout]
            }
        }
        lappend columns [list ${prefix}n$i {*}$items]
        if {$i == $count} {
            break
        }
        set items {}
        foreach fingers [list $pf $nf] {
            if {$i < [llength $fingers]} {
                lappend items [list gate $in [lindex $fingers $i] 0.15 $pin ""]
            } else {
                lappend items {}
            }
        }
        lappend columns [list ${prefix}g$i {*}$items]
    }
    return $columns
}

# PMOS from VDD to out, folded as VDD in out in VDD
proc pull_up_columns {prefix in out key pin pout most} {
    lassign [size_of $key] w
    set columns {}
    set i 0
    foreach finger [driver_fingers $key $w $most] {
        set node [expr {$i % 2 ? [list node $out $pout] : [list node VDD rail]}]
        lappend columns [list ${prefix}n$i $node {}]
        lappend columns [list ${prefix}g$i [list gate $in $finger 0.15 $pin ""] {}]
        incr i
    }
    set node [expr {$i % 2 ? [list node $out $pout] : [list node VDD rail]}]
    lappend columns [list ${prefix}n$i $node {}]
    return $columns
}

# NAND2: the NMOS stack folds as VSS in1 inner in0 out in0 inner in1 VSS, the
# inner nodes joined by a bar over the NMOS row, and the PMOS pair shares the
# gate columns as VDD in1 out in0 VDD.
proc nand_columns {prefix in0 in1 out inner pkey nkey tracks pmost nmost} {
    lassign $tracks t0 t1 tout
    lassign [size_of $pkey] wp
    lassign [size_of $nkey] wn
    set pf [driver_fingers $pkey $wp $pmost]
    set nf [driver_fingers $nkey $wn $nmost]
    set count [expr {2 * max([llength $pf], [llength $nf])}]
    set columns {}
    for {set i 0} {$i <= $count} {incr i} {
        set p {}
        if {$i <= 2 * [llength $pf]} {
            set p [expr {$i % 2 ? [list node $out $tout] : [list node VDD rail]}]
        }
        set n {}
        if {$i <= 2 * [llength $nf]} {
            switch [expr {$i % 4}] {
                0 {set n [list node VSS rail]}
                2 {set n [list node $out $tout]}
                default {set n [list node $inner bar]}
            }
        }
        lappend columns [list ${prefix}n$i $p $n]
        if {$i == $count} {
            break
        }
        if {$i % 4 == 0 || $i % 4 == 3} {
            lassign [list $in1 $t1] net track
        } else {
            lassign [list $in0 $t0] net track
        }
        set p [expr {$i < 2 * [llength $pf] ? [list gate $net [lindex $pf 0] 0.15 $track ""] : {}}]
        set n [expr {$i < 2 * [llength $nf] ? [list gate $net [lindex $nf 0] 0.15 $track ""] : {}}]
        lappend columns [list ${prefix}g$i $p $n]
    }
    return $columns
}

# One load unit, facing right: the precharge over its first capacitor finger,
# the capacitor, then the transmission gate up to the line column.
proc unit_columns {unit bit} {
    global drv
    set node LD$unit
    lassign [size_of unit_cap] wc lc
    set fingers [driver_fingers unit_cap $wc [dict get $drv load_n]]
    set w_pre [driver_single unit_pre [dict get $drv load_p]]
    set w_sp  [driver_single switch_p [dict get $drv load_p]]
    set w_sn  [driver_single switch_n [dict get $drv load_n]]
    set columns {}
    set index 0
    foreach finger $fingers {
        set first [expr {$index == 0}]
        lappend columns [list u${unit}g$index \
            [expr {$first ? [list gate PCB $w_pre 0.15 4 ""] : {}}] \
            [list gate $node $finger $lc 2 ""]]
        lappend columns [list u${unit}n$index \
            [expr {$first ? [list node $node 2] : {}}] \
            [list node VSS rail]]
        incr index
    }
    lappend columns [list u${unit}ld {} [list node $node 2]]
    lappend columns [list u${unit}sw [list gate TRIMB$bit $w_sp 0.15 3 ""] [list gate TRIM$bit $w_sn 0.15 1 ""]]
    return $columns
}

proc rail_column {name} {
    return [list $name [list node VDD rail] [list node VSS rail]]
}

# Two units back to back on one line column
proc unit_pair {left right bits} {
    set columns [list [rail_column r$left]]
    lappend columns {*}[unit_columns $left [lindex $bits $left]]
    lappend columns [list line$left [list node LINE 0] [list node LINE 0]]
    if {$right ne ""} {
        lappend columns {*}[lreverse [unit_columns $right [lindex $bits $right]]]
        lappend columns [rail_column r$right]
    }
    return $columns
}

# Replica sense front: the sense pair folded as VDD sp SPX sp VDD, then the
# pass devices as X sep SPX sep X, the two strips joined by a bar of SPX over
# the PMOS row. The reset stack stands beyond them, its second gate tied to VDD.
proc front_columns {pmost nmost} {
    lassign [size_of sense_p] ws ls
    lassign [size_of pass_p] wp lp
    set sp  [driver_fingers sense_p $ws $pmost]
    set sep [driver_fingers pass_p $wp $pmost]
    set w_r [driver_single reset_n $nmost]
    set columns {}
    set i 0
    foreach finger $sp {
        lappend columns [list sp$i [list node [expr {$i % 2 ? "SPX" : "VDD"}] [expr {$i % 2 ? "bar" : "rail"}]] {}]
        lappend columns [list spg$i [list gate LINE $finger $ls 0 lvt] {}]
        incr i
    }
    lappend columns [list sp$i [list node [expr {$i % 2 ? "SPX" : "VDD"}] [expr {$i % 2 ? "bar" : "rail"}]] {}]
    set i 0
    foreach finger $sep {
        lappend columns [list se$i [list node [expr {$i % 2 ? "SPX" : "X"}] [expr {$i % 2 ? "bar" : 0}]] {}]
        lappend columns [list seg$i [list gate CLK $finger $lp 2 lvt] {}]
        incr i
    }
    set p [list node [expr {$i % 2 ? "SPX" : "X"}] [expr {$i % 2 ? "bar" : 0}]]
    lappend columns [list se$i $p [list node X 0]]
    lappend columns [list xr1 {} [list gate CLK $w_r 0.15 2 ""]]
    lappend columns [list xr {} [list node XR none]]
    lappend columns [list xr0 {} [list gate VDD $w_r 0.15 1 tie]]
    lappend columns [list xvss {} [list node VSS rail]]
    return $columns
}

# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

proc track_y {k} {
    global drv
    return [snap [expr {[dict get $drv yml] + 0.40 * $k}]]
}

proc bar_y {row} {
    global drv
    if {$row eq "n"} {
        return [snap [expr {[dict get $drv nb] + 0.26}]]
    }
    return [snap [expr {[dict get $drv pt] - 0.26}]]
}

proc wire_add {kind key net x} {
    global wires
    dict lappend wires $kind [list $key $net $x]
}

# Gate poly from each row to its pad, and the pads
proc draw_gates {x p n} {
    global drv
    set nb [dict get $drv nb]
    set pt [dict get $drv pt]
    set yvdd [dict get $drv yvdd]
    set shared [expr {$p ne "" && $n ne "" && [lindex $p 1] eq [lindex $n 1]}]
    if {$p ne "" && $n ne "" && !$shared} {
        if {[track_y [lindex $p 4]] - [track_y [lindex $n 4]] < 0.54 - 1e-6} {
            error "the pads of column x = $x are too close"
        }
    }
    if {$n ne ""} {
        lassign $n kind net w l track extra
        set y [track_y $track]
        set top [expr {max($nb + $w + 0.13, $y + 0.165)}]
        paint_rect poly [expr {$x - $l / 2.0}] [expr {$nb - 0.13}] [expr {$x + $l / 2.0}] $top
        poly_pad $x $y
        if {$extra eq "tie"} {
            li_column $x $y [expr {$yvdd + 0.165}]
            mcon_at $x $yvdd
        } else {
            mcon_at $x $y
            wire_add track $track $net $x
        }
    }
    if {$p ne ""} {
        lassign $p kind net w l track extra
        set y [track_y $track]
        set bottom [expr {min($pt - $w - 0.13, $y - 0.165)}]
        paint_rect poly [expr {$x - $l / 2.0}] $bottom [expr {$x + $l / 2.0}] [expr {$pt + 0.13}]
        if {!$shared} {
            poly_pad $x $y
            mcon_at $x $y
            wire_add track $track $net $x
        }
        if {$extra eq "lvt"} {
            paint_rect pfetlvt [expr {$x - $l / 2.0}] [expr {$pt - $w}] [expr {$x + $l / 2.0}] $pt
        }
    }
}

proc draw_node {row x item spans other other_spans} {
    global drv
    lassign $item kind net wire
    if {$wire eq "none"} {
        return
    }
    lassign [dict get $spans $x] low high
    set yvdd [dict get $drv yvdd]
    switch -- $wire {
        rail {
            if {$row eq "n"} {
                paint_rect psc [expr {$x - 0.085}] 0.165 [expr {$x + 0.085}] 0.335
                li_column $x 0.085 [expr {$high + 0.08}]
                mcon_at $x 0.25
            } else {
                paint_rect nsc [expr {$x - 0.085}] [expr {$yvdd - 0.085}] [expr {$x + 0.085}] [expr {$yvdd + 0.085}]
                li_column $x [expr {$low - 0.08}] [expr {$yvdd + 0.165}]
                mcon_at $x $yvdd
            }
        }
        bar {
            mcon_at $x [bar_y $row]
            wire_add bar $row $net $x
        }
        default {
            set y [track_y $wire]
            set strap [expr {[item_kind $other] eq "node" && [lindex $other 1] eq $net}]
            if {$strap} {
                # The NMOS row draws the strap and its contact for both.
                if {$row eq "n"} {
                    li_column $x [expr {$low - 0.08}] [expr {[lindex [dict get $other_spans $x] 1] + 0.08}]
                    mcon_at $x $y
                    wire_add track $wire $net $x
                }
                return
            }
            if {$row eq "n"} {
                li_column $x [expr {$low - 0.08}] [expr {$y + 0.085}]
            } else {
                li_column $x [expr {$y - 0.085}] [expr {$high + 0.08}]
            }
            mcon_at $x $y
            wire_add track $wire $net $x
        }
    }
}

# Wires of one net per track or bar, each from its first to its last contact.
# They are drawn as high as the contact pads, which leaves 0.17 um between
# tracks and no notch between pads 0.40 um apart. Two nets on one track must
# keep clear of each other.
proc draw_wires {} {
    global wires
    foreach kind {track bar} {
        if {![dict exists $wires $kind]} {
            continue
        }
        set spans [dict create]
        foreach entry [dict get $wires $kind] {
            lassign $entry key net x
            dict lappend spans [list $key $net] $x
        }
        set by_key [dict create]
        dict for {pair xs} $spans {
            lassign $pair key net
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            dict lappend by_key $key [list $x1 $x2 $net]
            set y [expr {$kind eq "track" ? [track_y $key] : [bar_y $key]}]
            paint_rect m1 [expr {$x1 - 0.145}] [expr {$y - 0.115}] [expr {$x2 + 0.145}] [expr {$y + 0.115}]
        }
        dict for {key runs} $by_key {
            set runs [lsort -real -index 0 $runs]
            for {set i 1} {$i < [llength $runs]} {incr i} {
                lassign [lindex $runs [expr {$i - 1}]] a1 a2 anet
                lassign [lindex $runs $i] b1 b2 bnet
                if {$b1 - $a2 < 0.46 - 1e-6} {
                    error "$kind $key: $anet and $bnet overlap at x = $b1"
                }
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

# Columns placed from the cell's left edge, with their diffusion strips,
# gates, rails, taps, well, contacts and tracks. Returns each column's x by
# name and the cell's width.
proc draw_columns {columns grid nb pt sizes_path} {
    dict with grid {}

    set xs [place_columns $columns 0.65]
    foreach column $columns at $xs {
        set name [lindex $column [expr {[lindex $column 0] eq "mark" ? 1 : 0}]]
        set x($name) $at
    }
    set width [snap [expr {ceil(([lindex $xs end] + 0.145 + 0.48) * 100.0 - 1e-6) / 100.0}]]

    # ----------------------------------------------------------------------
    # Diffusion and gates
    # ----------------------------------------------------------------------

    foreach row {p n} index {1 2} {
        set strip {}
        set previous ""
        set spans($row) [dict create]
        foreach column $columns at $xs {
            if {[lindex $column 0] eq "mark"} {
                continue
            }
            set item [lindex $column $index]
            if {$item eq ""} {
                continue
            }
            if {[item_kind $item] eq "node" && $previous eq "node"} {
                set spans($row) [dict merge $spans($row) [draw_strip $row $strip]]
                set strip {}
            }
            if {[item_kind $item] eq "node"} {
                set net [expr {[lindex $item 2] eq "none" ? "" : [lindex $item 1]}]
                lappend strip [list node $at $net]
            } else {
                lappend strip [list gate $at [lindex $item 2] [lindex $item 3]]
            }
            set previous [item_kind $item]
        }
        set spans($row) [dict merge $spans($row) [draw_strip $row $strip]]
    }

    set tallest(p) 0
    set tallest(n) 0
    foreach column $columns at $xs {
        if {[lindex $column 0] eq "mark"} {
            continue
        }
        lassign $column name p n
        if {[item_kind $p] eq "gate" || [item_kind $n] eq "gate"} {
            draw_gates $at [expr {[item_kind $p] eq "gate" ? $p : ""}] [expr {[item_kind $n] eq "gate" ? $n : ""}]
        }
        foreach row {p n} item [list $p $n] {
            if {[item_kind $item] eq "gate"} {
                set tallest($row) [expr {max($tallest($row), [lindex $item 2])}]
            }
        }
    }

    # ----------------------------------------------------------------------
    # Rails, taps and well
    # ----------------------------------------------------------------------

    paint_rect m1 0 0 $width $rail
    paint_rect m1 0 [expr {$yvdd - 0.145}] $width [expr {$yvdd + 0.145}]
    # The substrate tie starts 0.135 um up, so ties of rows mirrored about VSS
    # keep their spacing (diff/tap.3).
    paint_rect psd 0.135 0.135 [expr {$width - 0.135}] 0.375
    paint_rect nsd 0.18 [expr {$height - 0.47}] [expr {$width - 0.18}] [expr {$height - 0.18}]

    # Below the storage cells' well edge the well keeps 0.3 um in from both
    # sides, as in ml_sense.
    set nwell_low [expr {$pt - $tallest(p) - 0.18}]
    if {$nb + $tallest(n) + 0.34 > $nwell_low + 1e-6} {
        error "$sizes_path: the NMOS and PMOS rows leave no room for the well edge"
    }
    paint_rect nwell 0 $nwell $width $height
    paint_rect nwell 0.30 $nwell_low [expr {$width - 0.30}] $height

    # ----------------------------------------------------------------------
    # Contacts and tracks
    # ----------------------------------------------------------------------

    foreach column $columns at $xs {
        if {[lindex $column 0] eq "mark"} {
            continue
        }
        lassign $column name p n
        if {[item_kind $p] eq "node"} {
            draw_node p $at $p $spans(p) $n $spans(n)
        }
        if {[item_kind $n] eq "node"} {
            draw_node n $at $n $spans(n) $p $spans(p)
        }
    }

    set placed [dict create]
    foreach name [array names x] {
        dict set placed $name $x($name)
    }
    return [dict create x $placed width $width]
}

proc draw_se_drv {cell sizes_path} {
    global drv sense wires

    # row grid of the storage cells, own taps
    draw_cam_cell ${cell}_grid ML $sizes_path own
    set grid $::cam_grid
    dict with grid {}
    set sizes [driver_sizes $sizes_path]

    load $cell -silent
    select top cell
    erase *

    # ----------------------------------------------------------------------
    # Floorplan, y
    # ----------------------------------------------------------------------

    # Tracks T(k) run 0.40 um apart from the storage cells' match line up. A
    # pad on T(k) keeps 0.34 um off both rows, which sets the widest finger
    # that a block with pads on T(k) can take.
    set nb 0.70
    set pt [expr {$height - 0.75}]
    set sense [dict create nbottom $nb ptop $pt]
    set drv [dict create path $sizes_path sizes $sizes nb $nb pt $pt yml $yml yvdd $yvdd]
    for {set k 0} {$k <= 4} {incr k} {
        set up($k) [expr {[track_y $k] - 0.34 - $nb}]
        set down($k) [expr {$pt - [track_y $k] - 0.34}]
    }
    dict set drv load_n $up(1)
    dict set drv load_p $down(4)
    set wires [dict create]

    # ----------------------------------------------------------------------
    # Columns, x
    # ----------------------------------------------------------------------

    # tracks of each block
    #   load units    LINE T0, TRIM T1, LD T2, TRIMB T3, PCB T4
    #   front         LINE T0, X T0, CLK T2
    #   clock         CLK T2, CLKB T1
    #   detector A    X T0, CLKB T1, A T2
    #   stage B       A T2, B T0
    #   pull-up of C  CLKB T1, C T2
    #   gate C        B T0, CLKB T1, C T2, then down to T1
    #   driver        C T1, SE T0
    set bits {0 1 1 2 2 2 2}
    set columns {}
    lappend columns {*}[inverter_columns t0 TRIM0 TRIMB0 trim_p trim_n 1 3 $down(4) $up(1)]
    lappend columns {*}[unit_pair 0 1 $bits]
    # trim inverters 1 and 2 share the rail column before them
    lappend columns {*}[lrange [inverter_columns t1 TRIM1 TRIMB1 trim_p trim_n 1 3 $down(4) $up(1)] 1 end]
    lappend columns {*}[unit_pair 2 3 $bits]
    lappend columns {*}[lrange [inverter_columns t2 TRIM2 TRIMB2 trim_p trim_n 1 3 $down(4) $up(1)] 1 end]
    lappend columns {*}[unit_pair 4 5 $bits]
    lappend columns {*}[lrange [unit_pair 6 "" $bits] 1 end]
    lappend columns {*}[front_columns $down(2) $up(1)]
    lappend columns {*}[inverter_columns ck CLK CLKB clock_p clock_n 2 1 $down(2) $up(1)]
    lappend columns {*}[nand_columns a X CLKB A NA detect_p detect_n {0 1 2} $down(2) $up(0)]
    lappend columns {*}[inverter_columns b A B stage_p stage_n 2 0 $down(2) $up(1)]
    # With no NMOS below it, the pull-up's fingers reach down to the CLKB
    # pads. A closing VDD column gives way to the NAND's first rail column.
    set pull [pull_up_columns cf CLKB C fall_p 1 2 $down(1)]
    if {[lindex $pull end 1 2] eq "rail"} {
        set pull [lrange $pull 0 end-1]
    }
    lappend columns {*}$pull
    lappend columns {*}[nand_columns c B CLKB C NC gate_p gate_n {0 1 2} $down(2) $up(0)]
    lappend columns [list mark jog 0.28 0.28]
    # The netlist gives the driver's PMOS as four parallel parts of drive_p.
    lappend columns {*}[inverter_columns d C SE drive_p drive_n 1 0 $down(1) $up(1) 4]

    set placed [draw_columns $columns $grid $nb $pt $sizes_path]
    array set x [dict get $placed x]
    set width [dict get $placed width]

    # C steps down from its gate's output track to the driver's pad track
    set y1 [track_y 1]
    set y2 [track_y 2]
    paint_rect m1 [expr {$x(jog) - 0.07}] [expr {$y1 - 0.07}] [expr {$x(jog) + 0.07}] [expr {$y2 + 0.07}]
    wire_add track 2 C $x(jog)
    wire_add track 1 C $x(jog)

    # LINE enters at the left edge on the storage cells' match line track
    paint_rect m1 0 [expr {$yml - 0.115}] $x(line0) [expr {$yml + 0.115}]

    draw_wires

    # ----------------------------------------------------------------------
    # Metal2 ports
    # ----------------------------------------------------------------------

    # SE leaves from the driver's last output column
    set last 1
    while {[info exists x(dn[expr {$last + 2}])]} {
        incr last 2
    }
    set places [list \
        CLK   $x(ckg0) 2 \
        PCB   $x(u0g0) 4 \
        TRIM0 $x(t0g0) 1 \
        TRIM1 $x(t1g0) 1 \
        TRIM2 $x(t2g0) 1 \
        SE    $x(dn$last) 0]
    foreach {port xc track} $places {
        paint_rect m2 [expr {$xc - 0.07}] 0 [expr {$xc + 0.07}] $height
        via_at $xc [track_y $track]
        set port_x($port) $xc
    }

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    set ports [list LINE m1 0.20 $yml]
    foreach port {CLK PCB TRIM0 TRIM1 TRIM2 SE} {
        lappend ports $port m2 $port_x($port) [expr {$height / 2.0}]
    }
    lappend ports \
        VDD m1 [expr {$width / 2.0}] $yvdd \
        VSS m1 [expr {$width / 2.0}] [expr {$rail / 2.0}]
    label_ports $ports

    return [list $width $height]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# The replica row sources this file for its procedures only.
if {![info exists ::driver_procs_only]} {
    row_cell_run se_drv draw_se_drv
}
