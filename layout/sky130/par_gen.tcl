# ------------------------------------------------------------------------------
# par_gen.tcl
# Parity tree layout, SKY130
# ------------------------------------------------------------------------------

set ::driver_procs_only 1
source [file join [file dirname [info script]] se_drv.tcl]

set ::driver_keys {}
foreach stage {select mux_aoi mux_inv xor1_aoi xor1_inv xor2_aoi xor2_inv xor3_aoi xor3_inv} {
    foreach kind {n p} {
        lappend ::driver_keys par_gen ${stage}_$kind logic
    }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

proc pad_room {row track} {
    global drv
    if {$row eq "n"} {
        return [expr {[track_y $track] - 0.34 - [dict get $drv nb]}]
    }
    return [expr {[dict get $drv pt] - [track_y $track] - 0.34}]
}

# AOI22 with one finger per device. The gates stand as a0 b0 b1 a1, so the
# NMOS strip reads VSS a0 s0 b0 out b1 s1 a1 VSS and the PMOS strip
# m a0 VDD b0 m b1 out a1 m, its three m nodes joined by a bar.
proc aoi22_columns {prefix nets tracks out tout key} {
    set columns {}
    set nodes [list \
        [list [list node ${prefix}_m bar] [list node VSS rail]] \
        [list [list node VDD rail] [list node ${prefix}_s0 none]] \
        [list [list node ${prefix}_m bar] [list node $out $tout]] \
        [list [list node $out $tout] [list node ${prefix}_s1 none]] \
        [list [list node ${prefix}_m bar] [list node VSS rail]]]
    for {set i 0} {$i < 4} {incr i} {
        lappend columns [list ${prefix}n$i {*}[lindex $nodes $i]]
        set net [lindex $nets $i]
        set track [lindex $tracks $i]
        set wp [driver_single ${key}_p [pad_room p $track]]
        set wn [driver_single ${key}_n [pad_room n $track]]
        lappend columns [list ${prefix}g$i \
            [list gate $net $wp 0.15 $track ""] [list gate $net $wn 0.15 $track ""]]
    }
    lappend columns [list ${prefix}n4 {*}[lindex $nodes 4]]
    return $columns
}

proc pad_inverter {prefix in out key pin pout} {
    return [inverter_columns $prefix $in $out ${key}_p ${key}_n $pin $pout \
        [pad_room p $pin] [pad_room n $pin]]
}

# Mux of one bit. The odd bit of a pair puts X on T4, so that both bits of
# the pair can run on to their XOR side by side.
proc mux_block {bit} {
    set xout [expr {$bit % 2 ? 4 : 3}]
    set columns [aoi22_columns m$bit [list SRCH.$bit SD$bit WD$bit SRCHB.$bit] {0 -1 -1 1} \
        X${bit}B 2 mux_aoi]
    lappend columns {*}[pad_inverter m${bit}i X${bit}B X$bit mux_inv 2 $xout]
    return $columns
}

# First-level XOR of bits 2q and 2q + 1. The even bit's XB comes in on
# metal2, and the outputs leave on T3 and T4 for the even pair of a half and
# on T0 and T1 for the odd one.
proc xor1_block {pair} {
    set even [expr {2 * $pair}]
    set odd  [expr {$even + 1}]
    lassign [expr {$pair % 2 ? {0 1} : {3 4}}] tout tinv
    set columns [aoi22_columns a$pair [list X$even X$odd X${odd}B X${even}B.far] {3 4 2 2} \
        A$pair $tout xor1_aoi]
    lappend columns {*}[pad_inverter a${pair}i A$pair A${pair}B xor1_inv $tout $tinv]
    return $columns
}

# The right half's BB leaves on T4, clear of the left one's on T3 at the
# last XOR.
proc xor2_block {half} {
    set even [expr {2 * $half}]
    set odd  [expr {$even + 1}]
    set columns [aoi22_columns b$half [list A$even.far A$odd A${odd}B A${even}B.far] {3 0 1 4} \
        B$half 2 xor2_aoi]
    lappend columns {*}[pad_inverter b${half}i B$half B${half}B xor2_inv 2 [expr {3 + $half}]]
    return $columns
}

# Four muxes, their two XORs and the second-level XOR, left to right
proc half_columns {half} {
    set columns {}
    foreach pair [list [expr {2 * $half}] [expr {2 * $half + 1}]] {
        append_block columns [mux_block [expr {2 * $pair}]]
        append_block columns [mux_block [expr {2 * $pair + 1}]]
        append_block columns [xor1_block $pair]
    }
    append_block columns [xor2_block $half]
    return $columns
}

proc append_block {name block} {
    upvar $name columns
    set rails [list [list node VDD rail] [list node VSS rail]]
    if {[llength $columns] > 0 && [lrange [lindex $columns end] 1 2] eq $rails
            && [lrange [lindex $block 0] 1 2] eq $rails} {
        set block [lrange $block 1 end]
    }
    lappend columns {*}$block
}

# ------------------------------------------------------------------------------
# Metal2 links
# ------------------------------------------------------------------------------

# A link joins pieces of one net on metal1 track k by metal2 on the same
# track, with a via at each piece. Vias on neighbouring tracks keep 0.40 um
# apart in x for their metal2 pads.
proc draw_links {links} {
    set runs [dict create]
    set vias {}
    foreach {track net xs} $links {
        set x1 [tcl::mathfunc::min {*}$xs]
        set x2 [tcl::mathfunc::max {*}$xs]
        set y [track_y $track]
        paint_rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.07}] [expr {$x2 + 0.13}] [expr {$y + 0.07}]
        foreach x $xs {
            via_at $x $y
            lappend vias [list $x $track $net]
        }
        dict lappend runs $track [list $x1 $x2 $net]
    }
    dict for {track list} $runs {
        set list [lsort -real -index 0 $list]
        for {set i 1} {$i < [llength $list]} {incr i} {
            lassign [lindex $list [expr {$i - 1}]] a1 a2 anet
            lassign [lindex $list $i] b1 b2 bnet
            if {$b1 - $a2 < 0.40 - 1e-6} {
                error "metal2 on T$track: $anet and $bnet overlap at x = $b1"
            }
        }
    }
    foreach a $vias {
        foreach b $vias {
            lassign $a xa ta na
            lassign $b xb tb nb
            if {abs($ta - $tb) == 1 && abs($xa - $xb) < 0.40 - 1e-6} {
                error "vias of $na and $nb are too close at x = $xa"
            }
        }
    }
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_par_gen {cell sizes_path} {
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

    # T-1 below the storage cells' match line takes the input pads, whose
    # metal2 stubs leave at the bottom edge under the metal2 links on T0 to T4.
    set nb 0.70
    set pt [expr {$height - 0.75}]
    set sense [dict create nbottom $nb ptop $pt]
    set drv [dict create path $sizes_path sizes $sizes nb $nb pt $pt yml $yml yvdd $yvdd]
    set wires [dict create]

    # ----------------------------------------------------------------------
    # Columns, x
    # ----------------------------------------------------------------------

    # The right half is the left one mirrored, with the last XOR between them.
    set columns {}
    append_block columns [pad_inverter s SRCH SRCHB select 0 1]
    append_block columns [half_columns 0]
    append_block columns [aoi22_columns c {B0 B1.far B1B B0B} {2 2 4 3} C 1 xor3_aoi]
    append_block columns [pad_inverter ci C P xor3_inv 1 -1]
    set right [lreverse [half_columns 1]]
    if {[lrange [lindex $columns end] 1 2] eq [lrange [lindex $right 0] 1 2]
            && [lindex $right 0 1 2] eq "rail"} {
        set right [lrange $right 1 end]
    }
    lappend columns {*}$right

    # The select's own output runs on metal1 to the first mux.
    set renamed {}
    foreach column $columns {
        set column [string map {SRCH.0 SRCH SRCHB.0 SRCHB} $column]
        lappend renamed $column
    }
    set columns $renamed

    set placed [draw_columns $columns $grid $nb $pt $sizes_path]
    array set x [dict get $placed x]
    set width [dict get $placed width]
    draw_wires

    # ----------------------------------------------------------------------
    # Metal2 links
    # ----------------------------------------------------------------------

    set srch [list $x(sg0)]
    set srchb {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend srch $x(m${bit}g0)
        lappend srchb $x(m${bit}g3)
    }
    set links [list 0 SRCH $srch 1 SRCHB $srchb]
    for {set pair 0} {$pair < 4} {incr pair} {
        set bit [expr {2 * $pair}]
        lappend links 2 X${bit}B [list $x(m${bit}ig0) $x(a${pair}g3)]
    }
    foreach half {0 1} {
        set pair [expr {2 * $half}]
        lappend links 3 A$pair [list $x(a${pair}n2) $x(b${half}g0)]
        lappend links 4 A${pair}B [list $x(a${pair}in1) $x(b${half}g3)]
    }
    lappend links 2 B1 [list $x(b1ig0) $x(cg1)]
    draw_links $links

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    # Inputs and P leave on metal2 stubs at the bottom edge.
    set places {}
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend places SD$bit $x(m${bit}g1) -1
    }
    for {set bit 0} {$bit < 8} {incr bit} {
        lappend places WD$bit $x(m${bit}g2) -1
    }
    lappend places SRCH $x(sg0) 0 P $x(cin1) -1
    set ports {}
    foreach {port xc track} $places {
        set y [track_y $track]
        paint_rect m2 [expr {$xc - 0.07}] 0 [expr {$xc + 0.07}] $y
        if {$port ne "SRCH"} {
            via_at $xc $y
        }
        lappend ports $port m2 $xc [expr {$y / 2.0}]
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

row_cell_run par_gen draw_par_gen
