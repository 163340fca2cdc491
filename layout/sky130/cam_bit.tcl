# ------------------------------------------------------------------------------
# cam_bit.tcl
# cam_bit layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

if {[catch {draw_cam_cell cam_bit ML $env(JMS_SIZES)} message]} {
    puts stderr "cam_bit: $message"
    exit 2
}
gds write [file join $env(JMS_GDS_DIR) cam_bit.gds]
quit -noprompt
