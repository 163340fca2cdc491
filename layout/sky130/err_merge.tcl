# ------------------------------------------------------------------------------
# err_merge.tcl
# Error-line merge layout, SKY130
# ------------------------------------------------------------------------------

set ::driver_procs_only 1
source [file join [file dirname [info script]] se_drv.tcl]

# ------------------------------------------------------------------------------
# Sizes
# ------------------------------------------------------------------------------

# Section, key and kind of every device; a long device may take any length
# on the 0.01 um grid from 0.15 um
set ::merge_keys {
    perr_merge precharge  logic
    perr_merge keeper     long
    perr_merge feedback_n logic
    perr_merge feedback_p logic
    perr_merge nand_n     logic
    perr_merge nand_p     logic
    err_merge  latch_n    logic
    err_merge  latch_p    logic
    err_merge  hold_n     logic
    err_merge  hold_p     logic
    err_merge  out_n      logic
    err_merge  out_p      logic
    err_merge  clock_n    long
    err_merge  clock_p    logic
}

proc merge_sizes {path} {
    set sizes [sizes_read $path]
    set result [dict create]
    foreach {section key kind} $::merge_keys {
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
        if {$kind eq "logic" && abs($l - 0.15) > 1e-6} {
            error "$path: $name.l must be 0.15 um for this layout"
        }
        if {$l < 0.15 - 1e-6 || abs($l / 0.01 - round($l / 0.01)) > 1e-6} {
            error "$path: $name.l must be a multiple of 0.01 um from 0.15 um"
        }
        if {$w < 0.42 - 1e-6} {
            error "$path: $name.w must be at least 0.42 um"
        }
        dict set result $key [list $w $l $name]
    }
    return $result
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# One error line, facing left: the precharge fingers ending on the line, the
# keeper, then the feedback inverter. The precharge starts on the line when
# its finger count is even, so it always ends there.
proc line_columns {index line t_line back t_back pmost} {
    global drv
    lassign [size_of precharge] w_pre
    lassign [size_of keeper] w_keep l_keep
    set fingers [driver_fingers precharge $w_pre $pmost]
    set w_fp [driver_single feedback_p [dict get $drv fb_p]]
    set w_fn [driver_single feedback_n [dict get $drv fb_n]]
    set node [expr {[llength $fingers] % 2 ? "VDD" : $line}]
    set columns {}
    set i 0
    foreach finger $fingers {
        set item [expr {$node eq "VDD" ? [list node VDD rail] : [list node $line $t_line]}]
        lappend columns [list l${index}n$i $item {}]
        lappend columns [list l${index}g$i [list gate PCB $finger 0.15 4 ""] {}]
        set node [expr {$node eq "VDD" ? $line : "VDD"}]
        incr i
    }
    lappend columns [list l${index}err [list node $line $t_line] {}]
    lappend columns [list l${index}keep [list gate $back $w_keep $l_keep $t_back ""] {}]
    lappend columns [list l${index}rail [list node VDD rail] [list node VSS rail]]
    lappend columns [list l${index}fb [list gate $line $w_fp 0.15 $t_line ""] \
        [list gate $line $w_fn 0.15 $t_line ""]]
    lappend columns [list l${index}back [list node $back $t_back] [list node $back $t_back]]
    return $columns
}

# NAND4: each input's PMOS fingers share the VDD and output columns in turn,
# and its first finger shares a gate with its NMOS, so the stack runs from
# PERR_IN under ERR0 to VSS under ERR3.
proc nand4_columns {tracks t_out pmost nmost} {
    lassign [size_of nand_p] wp
    set fingers [driver_fingers nand_p $wp $pmost]
    set w_n [driver_single nand_n $nmost]
    set columns [list [list m0 [list node VDD rail] [list node PERR_IN $t_out]]]
    set node PERR_IN
    set k 0
    foreach input {0 1 2 3} track $tracks {
        set first 1
        foreach finger $fingers {
            set p [list gate ERR$input $finger 0.15 $track ""]
            set n [expr {$first ? [list gate ERR$input $w_n 0.15 $track ""] : {}}]
            lappend columns [list m${input}g$k $p $n]
            set p [expr {$node eq "VDD" ? [list node VDD rail] : [list node PERR_IN $t_out]}]
            if {$first} {
                set n [expr {$input == 3 ? [list node VSS rail] : [list node N$input none]}]
            } else {
                set n {}
            }
            incr k
            lappend columns [list m$k $p $n]
            set node [expr {$node eq "VDD" ? "PERR_IN" : "VDD"}]
            set first 0
        }
    }
    return $columns
}

# CLKB inverter on one gate column, its NMOS long
proc clock_columns {pmost nmost} {
    lassign [size_of clock_p] w_p l_p
    lassign [size_of clock_n] w_n l_n
    set w_p [driver_single clock_p $pmost]
    set w_n [driver_single clock_n $nmost]
    return [list \
        [list ckn0 [list node VDD rail] [list node VSS rail]] \
        [list ckg0 [list gate CLK $w_p $l_p 0 ""] [list gate CLK $w_n $l_n 0 ""]] \
        [list ckn1 [list node CLKB 3] [list node CLKB 3]]]
}

# PERR latch: the clocked input inverter with its PMOS stack before its NMOS
# stack, the clocked feedback inverter and the output inverter. The input
# stack's PMOS and NMOS take columns of their own, because CLK and CLKB would
# otherwise stand one over the other with the CLK pad below the CLKB pad. The
# output column between them keeps the low CLK pad 0.19 um off the NMOS and
# the high CLKB pad 0.235 um off the PMOS (licon.14, licon.9).
proc latch_columns {} {
    global drv
    lassign [size_of latch_p] w_lp
    lassign [size_of latch_n] w_ln
    lassign [size_of hold_p] w_hp
    lassign [size_of hold_n] w_hn
    foreach {key most} [list latch_p [dict get $drv latch_p] latch_n [dict get $drv latch_n] \
                            hold_p [dict get $drv hold_p] hold_n [dict get $drv hold_n]] {
        driver_single $key $most
    }
    return [list \
        [list q0  [list node VDD rail] {}] \
        [list q1  [list gate LATCH_IN $w_lp 0.15 2 ""] {}] \
        [list q2  [list node IN_P none] {}] \
        [list q3  [list gate CLK $w_lp 0.15 0 ""] {}] \
        [list mark clear_p 0.45 0] \
        [list q4  [list node PERR_B 1] [list node PERR_B 1]] \
        [list mark clear_n 0.47 0] \
        [list q5  {} [list gate CLKB $w_ln 0.15 3 ""]] \
        [list q6  {} [list node IN_N none]] \
        [list q7  {} [list gate LATCH_IN $w_ln 0.15 2 ""]] \
        [list q8  [list node VDD rail] [list node VSS rail]] \
        [list q9  [list gate PERR $w_hp 0.15 4 ""] [list gate PERR $w_hn 0.15 4 ""]] \
        [list q10 [list node HOLD_P none] [list node HOLD_N none]] \
        [list q11 [list gate CLKB $w_hp 0.15 3 ""] [list gate CLK $w_hn 0.15 0 ""]] \
        [list q12 [list node PERR_B 1] [list node PERR_B 1]]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

proc draw_err_merge {cell sizes_path} {
    global drv sense wires

    # row grid of the storage cells, own taps
    draw_cam_cell ${cell}_grid ML $sizes_path own
    set grid $::cam_grid
    dict with grid {}
    set sizes [merge_sizes $sizes_path]

    load $cell -silent
    select top cell
    erase *

    # ----------------------------------------------------------------------
    # Floorplan, y
    # ----------------------------------------------------------------------

    set nb 0.70
    set pt [expr {$height - 0.75}]
    set sense [dict create nbottom $nb ptop $pt]
    set drv [dict create path $sizes_path sizes $sizes nb $nb pt $pt yml $yml yvdd $yvdd]
    for {set k 0} {$k <= 4} {incr k} {
        set up($k) [expr {[track_y $k] - 0.34 - $nb}]
        set down($k) [expr {$pt - [track_y $k] - 0.34}]
    }
    dict set drv fb_p $down(1)
    dict set drv fb_n $up(0)
    dict set drv latch_p $down(2)
    dict set drv latch_n $up(2)
    dict set drv hold_p $down(4)
    dict set drv hold_n $up(0)
    set wires [dict create]

    # ----------------------------------------------------------------------
    # Columns, x
    # ----------------------------------------------------------------------

    # tracks
    #   lines      ERR0 and ERR3 T0, ERR1 and ERR2 T1, ERRB T2, PCB T4
    #   NAND4      ERR as the lines, PERR_IN T2, then T3 past lines 2 and 3
    #   latch      CLK T0, PERR_B T1, PERR_IN T2, CLKB T3, PERR T4
    set columns {}
    lappend columns {*}[line_columns 0 ERR0 0 ERRB0 2 $down(4)]
    lappend columns {*}[line_columns 1 ERR1 1 ERRB1 2 $down(4)]
    lappend columns {*}[nand4_columns {0 1 1 0} 2 $down(2) $up(0)]
    lappend columns [list mark rise 0.34 0.50]
    lappend columns {*}[lreverse [line_columns 2 ERR2 1 ERRB2 2 $down(4)]]
    lappend columns {*}[lreverse [line_columns 3 ERR3 0 ERRB3 2 $down(4)]]
    lappend columns [list mark fall 0.50 0.34]
    lappend columns {*}[clock_columns $down(0) $up(0)]
    lappend columns {*}[latch_columns]
    lappend columns {*}[inverter_columns o PERR_B PERR out_p out_n 1 4 $down(1) $up(1)]

    set placed [draw_columns $columns $grid $nb $pt $sizes_path]
    array set x [dict get $placed x]
    set width [dict get $placed width]

    # PERR_IN rises from T2 to T3 to pass lines 2 and 3, and falls back
    # before the latch, where its wire on T2 is named apart
    foreach mark {rise fall} low {PERR_IN LATCH_IN} {
        set xm $x($mark)
        paint_rect m1 [expr {$xm - 0.07}] [expr {[track_y 2] - 0.07}] [expr {$xm + 0.07}] [expr {[track_y 3] + 0.07}]
        wire_add track 2 $low $xm
        wire_add track 3 PERR_IN $xm
    }

    # ----------------------------------------------------------------------
    # Metal2 ports
    # ----------------------------------------------------------------------

    # Each line leaves on the column of its last precharge drain
    set out 1
    while {[info exists x(on[expr {$out + 2}])]} {
        incr out 2
    }
    set places [list \
        ERR0 $x(l0err) 0 \
        ERR1 $x(l1err) 1 \
        ERR2 $x(l2err) 1 \
        ERR3 $x(l3err) 0 \
        PCB  $x(l0g0)  4 \
        CLK  $x(ckg0)  0 \
        PERR $x(on$out) 4]
    foreach {port xc track} $places {
        paint_rect m2 [expr {$xc - 0.07}] 0 [expr {$xc + 0.07}] $height
        via_at $xc [track_y $track]
        wire_add track $track $port $xc
        set port_x($port) $xc
    }

    draw_wires

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    set ports {}
    foreach port {ERR0 ERR1 ERR2 ERR3 PCB CLK PERR} {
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

# the tile check sources this file for the drawing alone
if {![info exists ::merge_procs_only]} {
    row_cell_run err_merge draw_err_merge
}
