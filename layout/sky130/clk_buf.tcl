# ------------------------------------------------------------------------------
# clk_buf.tcl
# Clock buffer layout, SKY130
# ------------------------------------------------------------------------------

set ::driver_procs_only 1
source [file join [file dirname [info script]] se_drv.tcl]

set ::driver_keys {}
foreach stage {in trunk row_a row reg_a reg sl_a sl hold_a hold pcb_row pcb_err} {
    foreach kind {n p} {
        lappend ::driver_keys clk_buf ${stage}_$kind logic
    }
}

# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

# A block shares the rail column before it only where both rows end on their
# rails, so that no finger of one stage abuts another's output node.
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
# Cell
# ------------------------------------------------------------------------------

proc draw_clk_buf {cell sizes_path} {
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

    set nb 0.70
    set pt [expr {$height - 0.75}]
    set sense [dict create nbottom $nb ptop $pt]
    set drv [dict create path $sizes_path sizes $sizes nb $nb pt $pt yml $yml yvdd $yvdd]
    for {set k 0} {$k <= 4} {incr k} {
        set up($k) [expr {[track_y $k] - 0.34 - $nb}]
        set down($k) [expr {$pt - [track_y $k] - 0.34}]
    }
    set wires [dict create]

    # The well edge must clear the tallest fingers of both rows, so every PMOS
    # keeps to what a pad on T1 leaves and every NMOS to the rest.
    set pmax $down(1)
    set nmax [expr {$pt - $nb - 0.52 - $pmax}]
    for {set k 0} {$k <= 4} {incr k} {
        set up($k) [expr {min($up($k), $nmax)}]
        set down($k) [expr {min($down($k), $pmax)}]
    }

    # ----------------------------------------------------------------------
    # Columns, x
    # ----------------------------------------------------------------------

    # tracks
    #   CKT T1 through the cell, CK T2, CKB T3
    #   first stage of a branch  CKT T1 to its node T2
    #   branch driver            node T2 to the output T0
    #   hold stages              CLK_SL T0, SD T3, SLD T2
    #   PCB gates                SLD T2, CKT T1, PCB T3
    set columns {}
    append_block columns [inverter_columns i CK CKB in_p in_n 2 3 $down(2) $up(2)]
    append_block columns [inverter_columns t CKB CKT trunk_p trunk_n 3 1 $down(3) $up(3)]
    foreach {prefix stage node} {r row NR g reg NG s sl NS} {
        append_block columns [inverter_columns ${prefix}a CKT $node ${stage}_a_p ${stage}_a_n 1 2 $down(1) $up(1)]
        append_block columns [inverter_columns ${prefix}b $node CLK_[string toupper $stage] ${stage}_p ${stage}_n 2 0 $down(2) $up(2)]
    }
    append_block columns [inverter_columns ha CLK_SL SD hold_a_p hold_a_n 0 3 $down(0) $up(0)]
    append_block columns [inverter_columns hb SD SLD hold_p hold_n 3 2 $down(3) $up(3)]
    append_block columns [nand_columns pr SLD CKT PCB_ROW NPR pcb_row_p pcb_row_n {2 1 3} $down(3) $up(1)]
    append_block columns [nand_columns pe SLD CKT PCB_ERR NPE pcb_err_p pcb_err_n {2 1 3} $down(3) $up(1)]

    set placed [draw_columns $columns $grid $nb $pt $sizes_path]
    array set x [dict get $placed x]
    set width [dict get $placed width]
    draw_wires

    # ----------------------------------------------------------------------
    # Metal2 ports
    # ----------------------------------------------------------------------

    # Each output leaves from its stage's last output column
    foreach {port prefix} {CLK_ROW rb CLK_REG gb CLK_SL sb} {
        set last 1
        while {[info exists x(${prefix}n[expr {$last + 2}])]} {
            incr last 2
        }
        set out_x($port) $x(${prefix}n$last)
    }
    foreach {port prefix} {PCB_ROW pr PCB_ERR pe} {
        set last 2
        while {[info exists x(${prefix}n[expr {$last + 4}])]} {
            incr last 4
        }
        set out_x($port) $x(${prefix}n$last)
    }
    set places [list CK $x(ig0) 2 \
        CLK_ROW $out_x(CLK_ROW) 0 CLK_REG $out_x(CLK_REG) 0 CLK_SL $out_x(CLK_SL) 0 \
        PCB_ROW $out_x(PCB_ROW) 3 PCB_ERR $out_x(PCB_ERR) 3]
    foreach {port xc track} $places {
        paint_rect m2 [expr {$xc - 0.07}] 0 [expr {$xc + 0.07}] $height
        via_at $xc [track_y $track]
        set port_x($port) $xc
    }

    # ----------------------------------------------------------------------
    # Ports
    # ----------------------------------------------------------------------

    set ports {}
    foreach port {CK CLK_ROW PCB_ROW PCB_ERR CLK_SL CLK_REG} {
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

row_cell_run clk_buf draw_clk_buf
