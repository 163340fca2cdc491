# ------------------------------------------------------------------------------
# study_taps.tcl
# Tapless row variant of cam_bit and its strap cell
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

if {[catch {
    draw_cam_cell cam_bit_row ML $env(JMS_SIZES) row
    gds write [file join $env(JMS_GDS_DIR) cam_bit_row.gds]
    draw_cam_tap cam_tap $env(JMS_SIZES)
    gds write [file join $env(JMS_GDS_DIR) cam_tap.gds]
} message]} {
    puts stderr "study_taps: $message"
    exit 2
}
quit -noprompt
