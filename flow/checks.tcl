# Placement and antenna checks of the routed block
read_db $::env(RESULTS)/6_final.odb

if {[catch {check_placement -verbose} message]} {
  puts $message
  set placement 1
} else {
  set placement 0
}
puts "placement_violations = $placement"
puts "antenna_violations = [check_antennas]"
