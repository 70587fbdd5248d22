# ------------------------------------------------------------------
# early_drc.tcl    detailed routing stopped after its third pass
# ------------------------------------------------------------------

# The detailed routing of the shuttle block runs again from the flow's global route,
# with the router's settings that the flow leaves at their defaults, and stops after
# the iterations 0 to 2. identicalvoter/block/early_drc.py judges the violations left
# only when these passes left as many as the flow's own. The pin shapes of every
# register are written beside them.

read_db $::env(EARLY_ODB)
set block [ord::get_db_block]

# ------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------

detailed_route -output_drc $::env(EARLY_REPORT) -droute_end_iter 2 -verbose 1

# ------------------------------------------------------------------
# Register pins
# ------------------------------------------------------------------

# Each pin shape is moved into the block by the instance's orientation, mirrored in y
# for MX, in x for MY and in both for R180.
set file [open $::env(EARLY_PINS) w]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getName] ni [split $::env(EARLY_MASTERS)]} { continue }
  set bounds [$inst getBBox]
  set width  [$master getWidth]
  set height [$master getHeight]
  set orient [$inst getOrient]
  foreach iterm [$inst getITerms] {
    if {[$iterm getSigType] in {POWER GROUND}} { continue }
    foreach mpin [[$iterm getMTerm] getMPins] {
      foreach box [$mpin getGeometry] {
        set xs [list [$box xMin] [$box xMax]]
        set ys [list [$box yMin] [$box yMax]]
        if {$orient in {MY R180}} { set xs [list [expr {$width - [$box xMax]}] [expr {$width - [$box xMin]}]] }
        if {$orient in {MX R180}} { set ys [list [expr {$height - [$box yMax]}] [expr {$height - [$box yMin]}]] }
        puts $file [join [list [$inst getName] [$master getName] [[$iterm getMTerm] getName] \
                        [[$box getTechLayer] getName] [$block dbuToMicrons [expr {[$bounds xMin] + [lindex $xs 0]}]] \
                        [$block dbuToMicrons [expr {[$bounds yMin] + [lindex $ys 0]}]] \
                        [$block dbuToMicrons [expr {[$bounds xMin] + [lindex $xs 1]}]] \
                        [$block dbuToMicrons [expr {[$bounds yMin] + [lindex $ys 1]}]]] "\t"]
      }
    }
  }
}
close $file
exit
