# ------------------------------------------------------------------------------
# cam_word.tcl
# Word row layout, SKY130
# ------------------------------------------------------------------------------

# cell procedures only
set ::row_tile 1
set ::sense_procs_only 1
set here [file dirname [info script]]
source [file join $here row_cell.tcl]
source [file join $here ml_pre.tcl]
source [file join $here perr_gate.tcl]
source [file join $here ml_sense.tcl]

# ------------------------------------------------------------------------------
# Helpers
# ------------------------------------------------------------------------------

# Port places of the cell just drawn, read back from its labels
proc word_ports {names} {
    set unit [cif scale out]
    set places [dict create]
    foreach name $names {
        findlabel $name
        lassign [box values] x y
        dict set places $name [list [expr {$x * $unit}] [expr {$y * $unit}]]
    }
    return $places
}

proc word_place {cell instance x} {
    box [format %.3fum $x] 0um [format %.3fum $x] 0um
    getcell $cell
    identify $instance
}

# via1 and via2 stacked, with metal1, metal2 and metal3 pads
proc via_stack {x y} {
    rect m1   [expr {$x - 0.145}] [expr {$y - 0.16}]  [expr {$x + 0.145}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}]  [expr {$y - 0.13}]  [expr {$x + 0.13}]  [expr {$y + 0.13}]
    via_m3 $x $y
}

# via2 alone, on a metal2 line
proc via_m3 {x y} {
    rect m2   [expr {$x - 0.14}]  [expr {$y - 0.185}] [expr {$x + 0.14}]  [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}]  [expr {$y - 0.14}]  [expr {$x + 0.14}]  [expr {$y + 0.14}]
    rect m3   [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc m3_run {y x1 x2} {
    rect m3 [expr {min($x1, $x2) - 0.165}] [expr {$y - 0.165}] [expr {max($x1, $x2) + 0.165}] [expr {$y + 0.165}]
}

proc m3_rise {x y1 y2} {
    rect m3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
}

# A label needs paint of its layer in the top cell, so a small patch of the
# metal below is repeated there.
proc word_label {name layer x y {index 0}} {
    rect $layer [expr {$x - 0.05}] [expr {$y - 0.05}] [expr {$x + 0.05}] [expr {$y + 0.05}]
    box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Height of a row whose cells, given as a dict of heights, must all match
# cam_bit's
proc word_height {heights} {
    set height [dict get $heights cam_bit]
    dict for {name tall} $heights {
        if {abs($tall - $height) > 1e-6} {
            error "$name is $tall um high and cam_bit $height um"
        }
    }
    return $height
}

# Cells side by side from x = 0, given as cell and instance pairs; returns the
# instances' places and the row's end
proc word_row {order widths} {
    set places [dict create]
    set at 0.0
    foreach {name instance} $order {
        word_place $name $instance $at
        dict set places $instance $at
        set at [expr {$at + [dict get $widths $name]}]
    }
    return [list $places $at]
}

# ML in metal3 on track t_ml, up in the valid cell between its search lines
# and down at x_down; returns the place where it rises
proc word_ml_route {bit x_valid x_down yml t_ml} {
    set x_sl  [lindex [dict get $bit SL] 0]
    set x_slb [lindex [dict get $bit SLB] 0]
    set x_up  [expr {$x_valid + ($x_sl + $x_slb) / 2.0}]
    via_stack $x_up $yml
    via_stack $x_down $yml
    m3_rise $x_up $yml $t_ml
    m3_rise $x_down $yml $t_ml
    m3_run $t_ml $x_up $x_down
    return $x_up
}

# Port labels, numbered in the order given
proc word_labels {ports} {
    set index 1
    foreach {name layer xc yc} $ports {
        word_label $name $layer $xc $yc $index
        incr index
    }
}

# ------------------------------------------------------------------------------
# Row
# ------------------------------------------------------------------------------

proc draw_cam_word {cell sizes_path} {

    # cells at the present sizes
    foreach {name line} {cam_bit ML cam_vbit ML cam_pbit PL} {
        lassign [draw_cam_cell $name $line $sizes_path] width($name) tall($name)
    }
    set bit [word_ports {WL VRST VSS VDD BL SL SLB BLB}]
    set grid $::cam_grid
    lassign [draw_ml_pre ml_pre $sizes_path] width(ml_pre) tall(ml_pre)
    set pre [word_ports {PCB ML PL}]
    lassign [draw_perr_gate perr_gate $sizes_path] width(perr_gate) tall(perr_gate)
    set err [word_ports {ERR MATCH PE PCB}]
    lassign [draw_ml_sense ml_sense $sizes_path] width(ml_sense) tall(ml_sense)
    set sense [word_ports {LINE SE CLK OUT OUT_H MISS}]

    set height [word_height [array get tall]]
    foreach key {yml nwell rail} {
        set $key [dict get $grid $key]
    }

    # Below the storage cells' well edge the sense keeps its well 0.3 um in
    # from both sides. Two senses side by side leave a 0.6 um notch (nwell.2a),
    # so the well's lower edge is read back here and the notch is filled.
    load ml_sense
    box [format %.3fum [expr {$width(ml_sense) / 2.0}]] 0um \
        [format %.3fum [expr {$width(ml_sense) / 2.0 + 0.01}]] [format %.3fum $nwell]
    select area nwell
    set unit [cif scale out]
    set well_low [expr {[lindex [select bbox] 1] * $unit}]
    select clear

    # ----------------------------------------------------------------------
    # Placement, bit 0 at the far end from the sense
    # ----------------------------------------------------------------------

    load $cell -silent
    select top cell
    erase *

    set order {}
    for {set i 0} {$i < 8} {incr i} {
        lappend order cam_bit xb$i
    }
    lappend order cam_vbit xv ml_pre xpre cam_pbit xp ml_sense xsp ml_sense xsm perr_gate xerr
    lassign [word_row $order [array get width]] places at
    array set x $places

    # The end strip carries the MATCH via stack, which has no room beside the
    # PCB column of xerr.
    set strip 0.43
    set row_width [expr {$at + $strip}]

    # ----------------------------------------------------------------------
    # Metal3 tracks
    # ----------------------------------------------------------------------

    # ML runs over the VSS rail, away from SE, CLK and PE, which switch while
    # it is sensed. Its track keeps 0.165 um off the bottom edge, so the ML of
    # a row mirrored about VSS is 0.33 um away.
    set pitch  0.65
    set t_ml   0.33
    set t_line $yml
    set t_pe   [expr {$yml + $pitch}]
    set t_se   [expr {$yml + 2 * $pitch}]
    set t_clk  [expr {$yml + 3 * $pitch}]
    set t_pcb  [expr {$yml + 4 * $pitch}]
    if {$t_pcb + 0.165 > $height - 0.15} {
        error "the metal3 tracks do not fit a row of $height um"
    }

    # ML: up in the valid cell between its search lines, down onto LINE of
    # xsm 0.35 um in from its edge
    set x_down [expr {$x(xsm) + 0.35}]
    set x_up   [word_ml_route $bit $x(xv) $x_down $yml $t_ml]

    # PE: MISS of xsp to the line-side input of xerr, down to metal1 beside
    # it, under the MATCH track
    set x_miss [expr {$x(xsp) + [lindex [dict get $sense MISS] 0]}]
    set x_join [expr {$x(xerr) - 0.18}]
    via_m3 $x_miss $t_pe
    via_stack $x_join $t_pe
    m3_run $t_pe $x_miss $x_join
    rect m1 [expr {$x_join - 0.115}] [expr {$yml - 0.115}] [expr {$x_join + 0.115}] $t_pe
    rect m1 $x_join [expr {$yml - 0.115}] $x(xerr) [expr {$yml + 0.115}]

    # MATCH: OUT of xsm over xerr on the line track, down in the end strip
    set x_out  [expr {$x(xsm) + [lindex [dict get $sense OUT] 0]}]
    set x_end  [expr {$x(xerr) + $width(perr_gate) + 0.10}]
    via_m3 $x_out $t_line
    via_stack $x_end $yml
    m3_run $t_line $x_out $x_end
    rect m1 [expr {$x(xerr) + [lindex [dict get $err MATCH] 0]}] [expr {$yml - 0.115}] \
        $x_end [expr {$yml + 0.115}]

    # SE and CLK
    foreach {port track} [list SE $t_se CLK $t_clk] {
        set offset [lindex [dict get $sense $port] 0]
        foreach instance {xsp xsm} {
            via_m3 [expr {$x($instance) + $offset}] $track
        }
        m3_run $track [expr {$x(xsp) + $offset}] [expr {$x(xsm) + $offset}]
    }

    # PCB
    set x_pcb_pre [expr {$x(xpre) + [lindex [dict get $pre PCB] 0]}]
    set x_pcb_err [expr {$x(xerr) + [lindex [dict get $err PCB] 0]}]
    foreach xc [list $x_pcb_pre $x_pcb_err] {
        via_m3 $xc $t_pcb
    }
    m3_run $t_pcb $x_pcb_pre $x_pcb_err

    # ----------------------------------------------------------------------
    # Fill
    # ----------------------------------------------------------------------

    # well notch between the senses, then the end strip
    rect nwell [expr {$x(xsm) - 0.30}] $well_low [expr {$x(xsm) + 0.30}] $nwell
    rect m1 $at 0 $row_width $rail
    rect m1 $at [expr {$height - 0.47}] $row_width [expr {$height - 0.18}]
    rect nwell $at $nwell $row_width $height

    # ----------------------------------------------------------------------
    # Ports, in netlist order, then the two lines
    # ----------------------------------------------------------------------

    set b0 $x(xb0)
    lassign [dict get $bit WL] xw yw
    lassign [dict get $bit VRST] xr yr
    lassign [dict get $err ERR] xe ye
    lassign [dict get $sense OUT_H] xh yh
    set ports [list \
        WL      m1 [expr {$b0 + $xw}] $yw \
        VRST    m1 [expr {$b0 + $xr}] $yr \
        PCB     m3 [expr {($x_pcb_pre + $x_pcb_err) / 2.0}] $t_pcb \
        SE      m3 [expr {$x(xsp) + $width(ml_sense) / 2.0}] $t_se \
        CLK     m3 [expr {$x(xsp) + $width(ml_sense) / 2.0}] $t_clk \
        ERR     m2 [expr {$x(xerr) + $xe}] $ye \
        MATCH   m3 [expr {($x_out + $x_end) / 2.0}] $t_line \
        MATCH_H m2 [expr {$x(xsm) + $xh}] $yh \
        PE      m3 [expr {$x(xsm) + $width(ml_sense) / 2.0}] $t_pe]
    set columns {}
    for {set i 0} {$i < 8} {incr i} {
        lappend columns xb$i $i
    }
    lappend columns xv V xp P
    foreach {instance suffix} $columns {
        foreach name {BL BLB SL SLB} {
            lassign [dict get $bit $name] xc yc
            lappend ports $name$suffix m2 [expr {$x($instance) + $xc}] $yc
        }
    }
    lassign [dict get $bit VDD] xd yd
    lassign [dict get $bit VSS] xs ys
    lappend ports VDD m1 [expr {$b0 + $xd}] $yd VSS m1 [expr {$b0 + $xs}] $ys

    word_labels $ports
    word_label ML m3 [expr {($x_up + $x_down) / 2.0}] $t_ml
    word_label PL m1 [expr {$x(xpre) + [lindex [dict get $pre PL] 0]}] $yml

    return [list $row_width $height]
}

# ------------------------------------------------------------------------------
# Run
# ------------------------------------------------------------------------------

# the tile check sources this file for the drawing alone
if {[info exists ::word_tile]} {
    return
}
row_cell_run cam_word draw_cam_word
