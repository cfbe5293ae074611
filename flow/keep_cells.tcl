# ----------------------------------------------------------------------------
# keep_cells.tcl  holds the delay chain and window gates as instantiated
# ----------------------------------------------------------------------------
# Sourced before the floorplan, ahead of the first buffer removal and
# repair. The flags are stored in the database, so every later step keeps
# the instances and the nets that they drive.

set kept_pattern {^(busy_gate|chain\[[0-9]+\]\.(delay|clear)|(wlen|vlow|wena|wenb|sae)_gate|word\[[0-3]\]\.(precharge|pull_down)_(gate|driver))$}
set kept_expected 42

# supply pins
# Global connection skips dont_touch instances, so the kit cells' supply
# pins are joined to the grid's nets here, with the platform's own rules.
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VDD -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VSS -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# kept instances
set kept 0
foreach inst [[ord::get_db_block] getInsts] {
  if { ![regexp $kept_pattern [string map {\\ {}} [$inst getName]]] } {
    continue
  }
  $inst setDoNotTouch 1
  foreach term [$inst getITerms] {
    if { [$term isOutputSignal] && [$term getNet] != "NULL" } {
      [$term getNet] setDoNotTouch 1
    }
  }
  incr kept
}

if { $kept != $kept_expected } {
  error "keep_cells: $kept instances matched, $kept_expected expected"
}
puts "keep_cells: $kept instances and their output nets set dont_touch"
