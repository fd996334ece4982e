read_db $::env(FLOW_RESULTS)/6_final.odb

# ANTENNA
check_antennas -report_file $::env(FLOW_CHECKS_OUT).antenna.rpt

# UNROUTED NETS
# A net with two or more pins and no wire was left unrouted.
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  set pins [expr {[$net getITermCount] + [$net getBTermCount]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    incr unrouted
    puts "unrouted net [$net getName]"
  }
}
puts "unrouted nets: $unrouted"
