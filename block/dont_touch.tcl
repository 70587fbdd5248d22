# ------------------------------------------------------------------
# dont_touch.tcl    instances that the flow's repair steps keep
# ------------------------------------------------------------------

# global_connect, which the platform's power grid step calls, skips instances that are
# dont_touch, so their supply pins are joined to the supply nets first.
add_global_connection -net {VDD} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -pin_pattern {^VSS$} -ground
global_connect

# Filters are buffers to remove_buffers, which the floorplan and global placement
# steps call. The ring's stages and nets are kept as drawn so that the ring bench
# sees the wires that a stage drives. Flip-flops are left free, because clock tree
# synthesis must move their CLK pins.
foreach master {idv_tfilt_s_1 idv_mai3_1} {
  foreach instance [get_cells -hierarchical -filter "ref_name == $master"] {
    set_dont_touch $instance
    foreach pin [get_pins -of_objects $instance -filter "direction == output"] {
      set_dont_touch [get_nets -of_objects $pin]
    }
  }
}
