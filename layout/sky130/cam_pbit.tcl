# ------------------------------------------------------------------------------
# cam_pbit.tcl
# cam_pbit layout, SKY130
# ------------------------------------------------------------------------------

source [file join [file dirname [info script]] cam_cell.tcl]

if {[catch {draw_cam_cell cam_pbit PL $env(JMS_SIZES)} message]} {
    puts stderr "cam_pbit: $message"
    exit 2
}
gds write [file join $env(JMS_GDS_DIR) cam_pbit.gds]
quit -noprompt
