# ----------------------------------------------------------------------------
# corner_timing.tcl  routed slack and area at one Liberty corner
# ----------------------------------------------------------------------------
# openroad -exit corner_timing.tcl, with CORNER_LIB, ROUTED_ODB, ROUTED_SPEF
# and SEQUENCER_SDC set. Only the one corner's Liberty is loaded, so no
# other corner's delays reach its clock latency.

read_liberty $::env(CORNER_LIB)
read_db $::env(ROUTED_ODB)
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)
read_spef $::env(ROUTED_SPEF)

# unconstrained endpoints, unclocked registers and loops would hide paths
if { ![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops] } {
  error "check_setup found an unconstrained endpoint, an unclocked register or a loop"
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
set electrical [expr { [sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
                         + [sta::max_fanout_violation_count] }]

# kept cells
set kept_masters {
  busy_gate sky130_fd_sc_hd__or2_0
  wlen_gate sky130_fd_sc_hd__and3b_1
  vlow_gate sky130_fd_sc_hd__and3b_1
  wena_gate sky130_fd_sc_hd__and3b_1
  wenb_gate sky130_fd_sc_hd__and3b_1
  sae_gate  sky130_fd_sc_hd__and4bb_1
}
for { set k 1 } { $k <= 10 } { incr k } {
  lappend kept_masters "chain\[$k\].delay" sky130_fd_sc_hd__clkdlybuf4s50_1
  lappend kept_masters "chain\[$k\].clear" sky130_fd_sc_hd__and2_0
}
for { set w 0 } { $w < 4 } { incr w } {
  foreach {name master} {precharge_gate nand3b_1 pull_down_gate nand3b_1
                         precharge_driver buf_2 pull_down_driver buf_2} {
    lappend kept_masters "word\[$w\].$name" sky130_fd_sc_hd__$master
  }
}
set block [ord::get_db_block]
set placed {}
foreach inst [$block getInsts] {
  dict set placed [string map {\\ {}} [$inst getName]] [[$inst getMaster] getName]
  foreach term [$inst getITerms] {
    set type [[$term getMTerm] getSigType]
    if { $type != "POWER" && $type != "GROUND" } {
      continue
    }
    set net [$term getNet]
    set expected [expr { $type == "POWER" ? "VDD" : "VSS" }]
    if { $net == "NULL" || [$net getName] != $expected } {
      error "supply pin [$inst getName]/[[$term getMTerm] getName] is not on $expected"
    }
  }
}
set kept 0
foreach {name master} $kept_masters {
  if { ![dict exists $placed $name] } {
    error "kept cell $name is missing from the routed design"
  }
  if { [dict get $placed $name] != $master } {
    error "kept cell $name is [dict get $placed $name], not $master"
  }
  incr kept
}

# area
set units [[ord::get_db_tech] getDbUnitsPerMicron]
proc box_area { box units } {
  return [expr { double([$box dx]) * [$box dy] / $units / $units }]
}
set cell_area 0.0
set cell_count 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] != "CORE" } {
    continue
  }
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units }]
  incr cell_count
}

# figures
puts "setup_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
puts "setup_tns_ns = [format %.4f [sta::time_sta_ui [sta::total_negative_slack_cmd max]]]"
puts "kept_cells = $kept"
puts "electrical_violations = $electrical"
puts "core_area_um2 = [format %.2f [box_area [$block getCoreArea] $units]]"
puts "die_area_um2 = [format %.2f [box_area [$block getDieArea] $units]]"
puts "cell_area_um2 = [format %.2f $cell_area]"
puts "cell_count = $cell_count"
