# ==================================================================================================
# flow/sta.tcl: the routed logic's timing, power and size, for benches/flow.py
# ==================================================================================================

proc fig {name value} { puts [format "boodle %s %.6g" $name $value] }

source $::env(PLATFORM_DIR)/liberty_suppressions.tcl
# slow, fast and typical corners
define_corners slow fast typ
foreach f $::env(SLOW_LIB_FILES) { read_liberty -corner slow $f }
foreach f $::env(FAST_LIB_FILES) { read_liberty -corner fast $f }
foreach f $::env(TC_NLDM_LIB_FILES) { read_liberty -corner typ $f }
read_db $::env(BOODLE_ODB)
read_sdc $::env(BOODLE_SDC)
read_spef $::env(BOODLE_SPEF)
set_propagated_clock [all_clocks]

# unconstrained endpoints
puts "boodle_check_setup_begin"
check_setup -verbose
puts "boodle_check_setup_end"

# worst slack by corner
foreach c {slow fast typ} {
  foreach {kind pd} {setup max hold min} {
    # these two return seconds
    fig "${kind}_slack_${c}_ps" [expr {[sta::worst_slack_scene [sta::find_scene $c] $pd] * 1e12}]
    fig "${kind}_tns_${c}_ps" [expr {[sta::total_negative_slack_scene_cmd [sta::find_scene $c] $pd] * 1e12}]
  }
}
# SMP and TCTRL inputs
foreach {port c pd kind} {early slow max setup early fast min hold restart slow max setup
                          restart fast min hold} {
  set path [find_timing_paths -from [get_ports $port] -corner $c -path_delay $pd]
  fig "${port}_${kind}_slack_${c}_ps" [get_property $path slack]
}
puts "boodle_drv_begin"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "boodle_drv_end"
fig max_slew_violations [sta::max_slew_violation_count]
fig max_cap_violations [sta::max_capacitance_violation_count]
fig max_fanout_violations [sta::max_fanout_violation_count]
fig setup_violators [sta::endpoint_violation_count max]
fig hold_violators [sta::endpoint_violation_count min]

# code outputs after clk_sar, source latency removed
foreach c {slow fast typ} {
  foreach grp {scode band track oe} {
    set worst -1e9
    set pat [expr {$grp in {scode band} ? "${grp}\[*\]" : $grp}]
    foreach p [get_ports $pat] {
      set path [find_timing_paths -from [all_registers -clock clk_sar] -to $p -corner $c \
                  -path_delay max]
      set arr [get_property [lindex [get_property $path points] end] arrival]
      set worst [expr {max($worst, $arr)}]
    }
    fig "${grp}_delay_${c}_ps" [expr {$worst - $::sar_lat_max}]
  }
  # oe from restart
  set path [find_timing_paths -from [get_ports restart] -to [get_ports oe] -corner $c -path_delay max]
  set pts [get_property $path points]
  fig "oe_from_restart_delay_${c}_ps" [expr {[get_property [lindex $pts end] arrival] \
                                        - [get_property [lindex $pts 0] arrival]}]
}

# power while tracking, bus idle
set_power_activity -input -activity 0
set_power_activity -input_ports early -activity 0.5 -clock clk_sar
puts "boodle_power_begin"
report_power -corner typ
puts "boodle_power_end"
# design_power: internal, switching, leakage, total (W)
foreach c {typ slow fast} {
  set pw [sta::design_power [sta::find_scene $c]]
  fig power_${c}_uw [expr {[lindex $pw 3] * 1e6}]
  fig leakage_${c}_uw [expr {[lindex $pw 2] * 1e6}]
}

# logic cells and area
set n_logic 0; set n_phys 0; set a_logic 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set m [$inst getMaster]
  set t [$m getType]
  if {$t eq "CORE" } {
    incr n_logic
    set a_logic [expr {$a_logic + double([$m getWidth]) * [$m getHeight]}]
  } else {
    incr n_phys
  }
}
set dbu [$block getDbUnitsPerMicron]
fig cells $n_logic
fig physical_cells $n_phys
fig cell_area_um2 [expr {$a_logic / ($dbu * $dbu)}]
set die [$block getDieArea]
fig die_area_um2 [expr {double([$die dx]) * [$die dy] / ($dbu * $dbu)}]
fig flops [llength [all_registers]]
