# ------------------------------------------------------------------------------
# se_gen.tcl
# Sense-enable generator layout, SKY130
# ------------------------------------------------------------------------------

# cell procedures only
set ::word_tile 1
set ::driver_procs_only 1
source [file join [file dirname [info script]] cam_word.tcl]
source [file join [file dirname [info script]] se_drv.tcl]

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

proc draw_se_gen {cell sizes_path} {

    # cells at the present sizes
    foreach {name line} {cam_bit ML cam_vbit ML cam_pbit PL} {
        lassign [draw_cam_cell $name $line $sizes_path] width($name) tall($name)
    }
    set bit [word_ports {WL VRST VSS VDD BL SL SLB BLB}]
    set grid $::cam_grid
    lassign [draw_ml_pre ml_pre $sizes_path] width(ml_pre) tall(ml_pre)
    set pre [word_ports {PCB ML PL}]
    lassign [draw_se_drv se_drv $sizes_path] width(se_drv) tall(se_drv)
    set driver [word_ports {LINE CLK PCB TRIM0 TRIM1 TRIM2 SE}]

    set height [word_height [array get tall]]
    foreach key {yml yrs ya yvdd nwell rail} {
        set $key [dict get $grid $key]
    }

    # ----------------------------------------------------------------------
    # Placement, bit 0 at the far end from the driver
    # ----------------------------------------------------------------------

    load $cell -silent
    select top cell
    erase *

    set order {}
    for {set i 0} {$i < 8} {incr i} {
        lappend order cam_bit xb$i
    }
    lappend order cam_vbit xv ml_pre xpre cam_pbit xp
    lassign [word_row $order [array get width]] places at
    array set x $places

    # The end strip keeps PL of the parity cell off LINE of the driver, and
    # ties the word line and the reset line of the row.
    set strip 1.10
    set x(strip) $at
    set x(xdrv) [expr {$at + $strip}]
    word_place se_drv xdrv $x(xdrv)
    set row_width [expr {$x(xdrv) + $width(se_drv)}]

    # ----------------------------------------------------------------------
    # End strip
    # ----------------------------------------------------------------------

    rect m1 $x(strip) 0 $x(xdrv) $rail
    rect m1 $x(strip) [expr {$height - 0.47}] $x(xdrv) [expr {$height - 0.18}]
    rect nwell $x(strip) $nwell $x(xdrv) $height

    # VRST up to VDD in metal2
    set x_reset [expr {$x(strip) + 0.30}]
    rect m1 $x(strip) [expr {$yrs - 0.115}] [expr {$x_reset + 0.145}] [expr {$yrs + 0.115}]
    via1_pad $x_reset $yrs
    via1_pad $x_reset $yvdd
    rect m2 [expr {$x_reset - 0.07}] $yrs [expr {$x_reset + 0.07}] $yvdd

    # WL down to VSS in metal1
    set x_word [expr {$x(strip) + 0.75}]
    rect m1 $x(strip) [expr {$ya - 0.115}] [expr {$x_word + 0.115}] [expr {$ya + 0.115}]
    rect m1 [expr {$x_word - 0.115}] 0 [expr {$x_word + 0.115}] [expr {$ya + 0.115}]

    # ----------------------------------------------------------------------
    # Column lines
    # ----------------------------------------------------------------------

    # Every storage cell's BL, BLB, SL and SLB drop onto the VSS rail, but for
    # SL of bit 0, which is the port SLR. The vias sit 0.12 um up, so those of
    # a row mirrored about VSS keep their spacing.
    set y_tie 0.25
    foreach instance {xb0 xb1 xb2 xb3 xb4 xb5 xb6 xb7 xv xp} {
        foreach name {BL SL SLB BLB} {
            if {$instance eq "xb0" && $name eq "SL"} {
                continue
            }
            via1_pad [expr {$x($instance) + [lindex [dict get $bit $name] 0]}] $y_tie
        }
    }

    # ----------------------------------------------------------------------
    # Metal3 tracks
    # ----------------------------------------------------------------------

    # ML runs over the VSS rail as in the word row, up in the valid cell
    # between its search lines and down onto LINE 0.35 um in from the
    # driver's edge.
    set pitch 0.65
    set t_ml  0.33
    set t_pcb [expr {$yml + 4 * $pitch}]
    if {$t_pcb + 0.165 > $height - 0.15} {
        error "the metal3 tracks do not fit a row of $height um"
    }

    set x_down [expr {$x(xdrv) + 0.35}]
    set x_up   [word_ml_route $bit $x(xv) $x_down $yml $t_ml]

    # PCB from the precharge to the driver
    set x_pcb_pre [expr {$x(xpre) + [lindex [dict get $pre PCB] 0]}]
    set x_pcb_drv [expr {$x(xdrv) + [lindex [dict get $driver PCB] 0]}]
    foreach xc [list $x_pcb_pre $x_pcb_drv] {
        via_m3 $xc $t_pcb
    }
    m3_run $t_pcb $x_pcb_pre $x_pcb_drv

    # ----------------------------------------------------------------------
    # Ports, in netlist order, then the two lines
    # ----------------------------------------------------------------------

    set b0 $x(xb0)
    lassign [dict get $bit SL] xs ys
    set ports [list SLR m2 [expr {$b0 + $xs}] $ys]
    foreach port {CLK PCB TRIM0 TRIM1 TRIM2 SE} {
        lassign [dict get $driver $port] xc yc
        if {$port eq "PCB"} {
            lappend ports PCB m3 [expr {($x_pcb_pre + $x_pcb_drv) / 2.0}] $t_pcb
        } else {
            lappend ports $port m2 [expr {$x(xdrv) + $xc}] $yc
        }
    }
    lassign [dict get $bit VDD] xd yd
    lassign [dict get $bit VSS] xg yg
    lappend ports VDD m1 [expr {$b0 + $xd}] $yd VSS m1 [expr {$b0 + $xg}] $yg

    word_labels $ports
    word_label ML m3 [expr {($x_up + $x_down) / 2.0}] $t_ml
    word_label PL m1 [expr {$x(xpre) + [lindex [dict get $pre PL] 0]}] $yml

    return [list $row_width $height]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# the tile check sources this file for the drawing alone
if {[info exists ::segen_tile]} {
    return
}
row_cell_run se_gen draw_se_gen
