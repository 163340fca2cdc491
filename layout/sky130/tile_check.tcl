# ------------------------------------------------------------------------------
# tile_check.tcl
# Full DRC of a 2 x 2 tile of one storage cell
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

# rows are mirrored about their rails; columns abut unmirrored
proc tile_errors {cell line sizes_path pitch_trim} {
    lassign [draw_cam_cell $cell $line $sizes_path] width height
    set pitch [expr {$width - $pitch_trim}]
    load ${cell}_tile -silent
    foreach {x y mirrored} [list 0 0 0 $pitch 0 0 0 [expr {2 * $height}] 1 $pitch [expr {2 * $height}] 1] {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell
        if {$mirrored} {
            upsidedown
            move s [format %.3fum $height]
        }
    }
    select top cell
    drc style drc(full)
    drc check
    drc catchup
    set count 0
    foreach {why boxes} [drc listall why] {
        puts "tile_check: $why ([llength $boxes])"
        incr count [llength $boxes]
    }
    return $count
}

set trim [expr {[info exists env(JMS_PITCH_TRIM)] ? $env(JMS_PITCH_TRIM) : 0.0}]
if {[catch {tile_errors $env(JMS_CELL) $env(JMS_LINE) $env(JMS_SIZES) $trim} count]} {
    puts stderr "tile_check: $count"
    exit 2
}
puts "tile_check: $count errors"
quit -noprompt
