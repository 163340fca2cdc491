# ------------------------------------------------------------------------------
# sense_tile_check.tcl
# Full DRC of ml_sense in mirrored rows beside cam_bit
# ------------------------------------------------------------------------------

set ::sense_procs_only 1
source [file join [file dirname [info script]] ml_sense.tcl]

# Three rows, the outer two mirrored about the middle row's rails, each with a
# storage cell abutting the LINE side.
proc sense_tile_errors {sizes_path} {
    lassign [draw_cam_cell cam_bit ML $sizes_path] bit_width bit_height
    lassign [draw_ml_sense ml_sense $sizes_path] width height
    if {abs($bit_height - $height) > 1e-6} {
        error "ml_sense is $height um high and cam_bit $bit_height um"
    }

    load ml_sense_tile -silent
    set places {}
    foreach {y mirrored} [list 0 1 0 0 [expr {2 * $height}] 1] {
        lappend places cam_bit [expr {-$bit_width}] $y $mirrored ml_sense 0 $y $mirrored
    }
    foreach {cell x y mirrored} $places {
        box [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        getcell $cell
        if {$mirrored} {
            upsidedown
            move s [format %.3fum $height]
        }
    }
    return [full_drc_count sense_tile_check]
}

if {[catch {sense_tile_errors $env(JMS_SIZES)} count]} {
    puts stderr "sense_tile_check: $count"
    exit 2
}
puts "sense_tile_check: $count errors"
quit -noprompt
