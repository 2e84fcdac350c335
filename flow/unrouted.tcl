# ----------------------------------------------------------------------------
# unrouted.tcl: signal nets of the final block with no routed wire
# ----------------------------------------------------------------------------
# Reads ODB (a block database) from the environment.

read_db $::env(ODB)

set unrouted 0
set nets 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} {
    continue
  }
  incr nets
  if {[$net getWire] eq "NULL"} {
    incr unrouted
  }
}
puts "route signal_nets $nets"
puts "route unrouted_nets $unrouted"
