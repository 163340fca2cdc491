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
    switch -- $rail {
        VDD {set rows [list 0 0 $height 1]}
        VSS {set rows [list [expr {-$height}] 1 0 0]}
        default {error "no rail $rail"}
    }

    load cam_word_tile -silent
    foreach {y mirrored} $rows {
        box 0um [format %.3fum $y] 0um [format %.3fum $y]
        getcell cam_word
        if {$mirrored} {
            upsidedown
        }
    }
    select top cell
    drc style drc(full)
    drc check
    drc catchup

    set count 0
    foreach {why boxes} [drc listall why] {
        puts "word_tile_check: $why ([llength $boxes])"
        incr count [llength $boxes]
    }
    return $count
}

if {[catch {word_tile_errors $env(JMS_RAIL) $env(JMS_SIZES)} count]} {
    puts stderr "word_tile_check: $count"
    exit 2
}
puts "word_tile_check: $count errors"
quit -noprompt
