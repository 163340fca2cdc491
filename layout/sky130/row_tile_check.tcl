# ------------------------------------------------------------------------------
# row_tile_check.tcl
# Full DRC of a periphery cell abutting its neighbour
# ------------------------------------------------------------------------------

set ::row_tile 1
set here [file dirname [info script]]
source [file join $here row_cell.tcl]
source [file join $here ml_pre.tcl]
source [file join $here perr_gate.tcl]

# Two columns by two rows: the cell and its neighbour (a storage cell, or the
# cell itself) side by side, and a second row mirrored onto the shared rail.
# Prints the errors, and how many of them reach into the cell's own column.
proc row_tile_errors {cell neighbour line side rail sizes_path} {
    lassign [draw_$cell $cell $sizes_path] width height
    if {$neighbour eq $cell} {
        lassign [list $width $height] neighbour_width neighbour_height
    } else {
        lassign [draw_cam_cell $neighbour $line $sizes_path] neighbour_width neighbour_height
    }
    if {abs($height - $neighbour_height) > 1e-6} {
        error "$cell is $height um high and $neighbour $neighbour_height um"
    }
    if {$side eq "left"} {
        set places [list $neighbour 0 $cell $neighbour_width]
        set column [list $neighbour_width [expr {$neighbour_width + $width}]]
    } else {
        set places [list $cell 0 $neighbour $width]
        set column [list 0 $width]
    }
    set rows [rows_about $rail $height]

    load ${cell}_tile -silent
    foreach {name x} $places {
        foreach {y mirrored} $rows {
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            getcell $name
            if {$mirrored} {
                upsidedown
            }
        }
    }
    select top cell
    drc style drc(full)
    drc check
    drc catchup

    set unit [cif scale out]
    lassign $column left right
    set count 0
    set own 0
    foreach {why boxes} [drc listall why] {
        puts "row_tile_check: $why ([llength $boxes])"
        incr count [llength $boxes]
        foreach area $boxes {
            lassign $area x1 y1 x2 y2
            if {$x2 * $unit >= $left - 1e-6 && $x1 * $unit <= $right + 1e-6} {
                incr own
            }
        }
    }
    return [list $count $own]
}

if {[catch {row_tile_errors $env(JMS_CELL) $env(JMS_NEIGHBOUR) $env(JMS_LINE) $env(JMS_SIDE) \
        $env(JMS_RAIL) $env(JMS_SIZES)} result]} {
    puts stderr "row_tile_check: $result"
    exit 2
}
puts "row_tile_check: [lindex $result 0] errors, [lindex $result 1] at $env(JMS_CELL)"
quit -noprompt
