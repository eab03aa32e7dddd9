# Times the routed block at every corner in OpenSTA, with each corner's own
# Liberty and parasitics that OpenRCX extracts from the routed wires.
set root $::env(UCTOX_ROOT)
set corners $::env(CORNERS)
set rcx $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A
set tie_cells {uctox_hv__conb_1}

define_corners {*}$corners
foreach corner $corners {
  foreach lib [lsort [glob -nocomplain $root/build/views/lib/$corner/uctox_hv__*.lib]] {
    read_liberty -corner $corner $lib
  }
}
read_db $root/build/block/6_final.odb
read_sdc $root/build/block/6_final.sdc

# Extraction
# Typical corners take the kit's nominal RC rules, slow corners the maximum, and
# fast corners the minimum, which is where hold is tightest. A corner of any
# other process stops the run before extraction instead of taking nominal.
proc rc_of { corner } {
  switch -glob -- $corner {
    tt_* { return nom }
    ss_* { return max }
    ff_* { return min }
    default { error "corner $corner: no RC for its process" }
  }
}

foreach corner $corners {
  set spef($corner) $root/build/block/uctox_hv_ctl.[rc_of $corner].spef
}
foreach rc {nom max min} {
  define_process_corner -ext_model_index 0 X
  extract_parasitics -ext_model_file $rcx.$rc.calibre
  write_spef $root/build/block/uctox_hv_ctl.$rc.spef
}
foreach corner $corners {
  read_spef -corner $corner $spef($corner)
}

# Cells with no Liberty
# Taps and fill hold no logic, so only the other masters need a Liberty cell
# at each corner.
proc unlinked { root corner } {
  set count 0
  foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master getType] in {CORE_WELLTAP CORE_SPACER ENDCAP}} {
      continue
    }
    if {![file exists $root/build/views/lib/$corner/[$master getName].lib]} {
      puts "no Liberty at $corner: [$inst getName] ([$master getName])"
      incr count
    }
  }
  return $count
}

# Endpoints
# A port driven by a tie cell is constant and has no path. Every other
# endpoint must have a constrained path.
proc unconstrained { corner tie_cells } {
  set count 0
  foreach pin [sta::endpoints] {
    set name [get_full_name $pin]
    set ends [find_timing_paths -to $pin -unconstrained -path_delay max -corner $corner]
    if {[llength $ends] == 0} {
      set drivers [get_pins -quiet -of_objects [get_nets -of_objects [get_ports -quiet $name]] \
        -filter "direction == output"]
      set cells [lsort -unique [lmap driver $drivers {get_property [get_cells -of_objects $driver] ref_name}]]
      if {[llength $cells] == 1 && [lindex $cells 0] in $tie_cells} {
        continue
      }
      puts "untimed endpoint at $corner: $name"
      incr count
    } elseif {[[lindex $ends 0] is_unconstrained]} {
      puts "unconstrained endpoint at $corner: $name"
      incr count
    }
  }
  return $count
}

proc worst_slack { corner kind } {
  set ends [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1]
  if {[llength $ends] == 0} {
    return "none"
  }
  return [format %.4f [get_property [lindex $ends 0] slack]]
}

# Per corner
foreach corner $corners {
  puts "=== corner $corner"
  report_checks -path_delay max -corner $corner -fields {slew cap input_pins fanout} -digits 4
  report_checks -path_delay min -corner $corner -fields {slew cap input_pins fanout} -digits 4
  set setup [worst_slack $corner max]
  set hold [worst_slack $corner min]
  set open [unconstrained $corner $tie_cells]
  set missing [unlinked $root $corner]
  puts "uctox_sta corner=$corner setup=$setup hold=$hold unconstrained=$open unlinked=$missing\
endpoints=[llength [sta::endpoints]]"
}
