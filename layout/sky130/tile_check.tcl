# ------------------------------------------------------------------------------
# tile_check.tcl
# Full DRC of a 2 x 2 tile of one storage cell
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

# rows are mirrored about their rails; columns abut unmirrored
proc tile_errors {cell line sizes_path pitch_trim rail} {
    lassign [draw_cam_cell $cell $line $sizes_path] width height
    set pitch [expr {$width - $pitch_trim}]
    set rows [rows_about $rail $height]
    load ${cell}_tile -silent
    foreach x [list 0 $pitch] {
        foreach {y mirrored} $rows {
            box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
            getcell $cell
            if {$mirrored} {
                upsidedown
            }
        }
    }
    return [full_drc_count tile_check]
}

set trim [expr {[info exists env(JMS_PITCH_TRIM)] ? $env(JMS_PITCH_TRIM) : 0.0}]
set rail [expr {[info exists env(JMS_RAIL)] ? $env(JMS_RAIL) : "VDD"}]
if {[catch {tile_errors $env(JMS_CELL) $env(JMS_LINE) $env(JMS_SIZES) $trim $rail} count]} {
    puts stderr "tile_check: $count"
    exit 2
}
puts "tile_check: $count errors"
quit -noprompt
