# ------------------------------------------------------------------------------
# word_tile_check.tcl
# Full DRC of two cam_word rows sharing a rail
# ------------------------------------------------------------------------------

set ::word_tile 1
source [file join [file dirname [info script]] cam_word.tcl]

# The second row is mirrored onto the shared rail, VDD above the first row or
# VSS below it.
proc word_tile_errors {rail sizes_path} {
    lassign [draw_cam_word cam_word $sizes_path] width height
    set rows [rows_about $rail $height]

    load cam_word_tile -silent
    foreach {y mirrored} $rows {
        box 0um [format %.3fum $y] 0um [format %.3fum $y]
        getcell cam_word
        if {$mirrored} {
            upsidedown
        }
    }
    return [full_drc_count word_tile_check]
}

if {[catch {word_tile_errors $env(JMS_RAIL) $env(JMS_SIZES)} count]} {
    puts stderr "word_tile_check: $count"
    exit 2
}
puts "word_tile_check: $count errors"
quit -noprompt
