# ------------------------------------------------------------------------------
# cam_vbit.tcl
# cam_vbit layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

if {[catch {draw_cam_cell cam_vbit ML $env(JMS_SIZES)} message]} {
    puts stderr "cam_vbit: $message"
    exit 2
}
gds write [file join $env(JMS_GDS_DIR) cam_vbit.gds]
quit -noprompt
