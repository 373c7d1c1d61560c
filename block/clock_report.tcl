proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc stop {message} {
  puts stderr "clock_report: $message"
  exit 1
}

# a step whose error stops the report with its message
proc must {args} {
  if {[catch {uplevel 1 $args} result]} {
    stop $result
  }
  return $result
}

proc stage {name} {
  set now [clock milliseconds]
  if {[info exists ::stage_name]} {
    puts [format "clock_report: %-10s %6.1f s" $::stage_name [expr {($now - $::stage_start) / 1000.0}]]
  }
  set ::stage_name $name
  set ::stage_start $now
}

proc pin_paths {pin edge} {
  set vertex [lindex [$pin vertices] 0]
  set paths {}
  set iterator [$vertex path_iterator $edge max]
  while {[$iterator has_next]} {
    set path [$iterator next]
    lappend paths [$path tag] [$path arrival]
  }
  $iterator finish
  return $paths
}

proc pin_slew {pin edge scene} {
  set vertex [lindex [$pin vertices] 0]
  set slew [string trim [sta::Vertex_slew_scenes_string $vertex $edge [list $scene] max 0 8]]
  if {![string is double -strict $slew]} {
    error "slew '$slew' at [get_full_name $pin] is not a number"
  }
  return $slew
}

# instance pins that a driver pin drives
proc pin_loads {driver} {
  set loads {}
  set iterator [$driver connected_pin_iterator]
  while {[$iterator has_next]} {
    set pin [$iterator next]
    if {[$pin is_load] && ![$pin is_top_level_port]} {
      lappend loads $pin
    }
  }
  $iterator finish
  return $loads
}

# every load of the clock network from the port down, as sinks, buffers and dummy loads
proc clock_network {port_pin} {
  set sinks [dict create]
  set buffers [dict create]
  set dummies [dict create]
  set drivers [list $port_pin]
  while {$drivers ne {}} {
    set driver [lindex $drivers 0]
    set drivers [lrange $drivers 1 end]
    foreach pin [pin_loads $driver] {
      set inst [get_cells -of_objects $pin]
      set cell [get_lib_cells -of_objects $inst]
      if {![get_property $cell is_buffer] && ![get_property $cell is_inverter]} {
        dict set sinks [get_full_name $pin] [get_name $cell]
        continue
      }
      set output [get_pins -of_objects $inst -filter "direction == output"]
      if {[pin_loads $output] ne {}} {
        dict set buffers [get_full_name $inst] [get_name $cell]
        lappend drivers $output
      } else {
        dict set dummies [get_full_name $inst] [get_name $cell]
      }
    }
  }
  return [list $sinks $buffers $dummies]
}

proc cell_counts {instances} {
  set counts [dict create]
  foreach cell [dict values $instances] {
    dict incr counts $cell
  }
  set parts {}
  foreach cell [lsort -dictionary [dict keys $counts]] {
    lappend parts "$cell [dict get $counts $cell]"
  }
  return "[dict size $instances] ([join $parts {, }])"
}

source [file join [file dirname [info script]] clock_figures.tcl]

set odb [setting ODB build/block/6_final.odb]
set spef [setting SPEF build/block/6_final.spef]
set netlist [setting VERILOG build/block/6_final.v]
set sdc [setting SDC [file join [file dirname [info script]] sbox.sdc]]
set lib_dir [setting LIB_DIR lib]
set out_dir [setting OUT_DIR build/block]
set kit_cells_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
if {![file isdirectory $kit_cells_dir]} {
  set kit_cells_dir $::env(PDK_ROOT)/libs.ref/sg13g2_stdcell
}
set corners {typ_1p20V_25C slow_1p08V_125C}
set arrival_csv [file join $out_dir clock_arrival.csv]
set summary_txt [file join $out_dir clock.txt]

# The block stage fails here when an input is missing or unreadable, or when
# a TEL cell of the routed netlist gets no CLK arrival at either corner.
set inputs [list $odb $spef $netlist $sdc]
foreach corner $corners {
  lappend inputs [file join $lib_dir tel_$corner.lib] $kit_cells_dir/lib/sg13g2_stdcell_$corner.lib
}
foreach path $inputs {
  if {![file exists $path]} {
    stop "missing $path"
  }
}
file mkdir $out_dir
file delete -force $arrival_csv $summary_txt
stage read

# corners, design and parasitics
define_corners {*}$corners
foreach corner $corners {
  foreach path [list [file join $lib_dir tel_$corner.lib] $kit_cells_dir/lib/sg13g2_stdcell_$corner.lib] {
    set before [llength [get_libs -quiet *]]
    if {[catch {read_liberty -corner $corner $path} message]} {
      stop "cannot read Liberty $path: $message"
    }
    if {[llength [get_libs -quiet *]] != $before + 1} {
      stop "cannot read Liberty $path: no library in it"
    }
  }
}
set tel_library [get_libs -quiet tel_[lindex $corners 0]]
if {$tel_library eq {}} {
  stop "[file join $lib_dir tel_[lindex $corners 0].lib] holds no library tel_[lindex $corners 0]"
}
set tel_cells [lmap cell [get_lib_cells -quiet [get_name $tel_library]/*] {get_name $cell}]
if {[catch {read_db $odb} message]} {
  stop "cannot read $odb: $message"
}
foreach corner $corners {
  if {[catch {read_spef -corner $corner $spef} message]} {
    stop "cannot read $spef: $message"
  }
}
if {[catch {read_sdc $sdc} message]} {
  stop "cannot read $sdc: $message"
}
set_cmd_units -time ns
set clock [get_clocks -quiet clk]
if {$clock eq {}} {
  stop "$sdc defines no clock clk"
}
set port_pin [sta::get_port_pin [get_ports clk]]
stage timing

# TEL cells
set netlist_cells [must verilog_instances $netlist $tel_cells]
set tel_instances [dict create]
set tel_outputs {}
foreach inst [get_cells *] {
  set cell [get_lib_cells -quiet -of_objects $inst]
  if {$cell ne {} && [get_name [get_property $cell library]] eq [get_name $tel_library]} {
    dict set tel_instances [get_full_name $inst] [get_name $cell]
    lappend tel_outputs {*}[get_pins -of_objects $inst -filter "direction == output"]
  }
}
set only_netlist [missing_names $netlist_cells $tel_instances]
set only_database [missing_names $tel_instances $netlist_cells]
if {$only_netlist ne {} || $only_database ne {}} {
  stop "TEL cells differ between $netlist ([name_list $only_netlist]) and $odb ([name_list $only_database])"
}
if {[dict size $tel_instances] == 0} {
  stop "no TEL cell in $odb"
}

# The TEL outputs follow CLK through combinational arcs but carry data, so the
# clock stops there, as it does for CTS.
set_propagated_clock [all_clocks]
set_sense -type clock -stop_propagation $tel_outputs

# parasitics on every connected net
foreach corner $corners {
  set scene [sta::find_scene $corner]
  set bare {}
  foreach net [get_nets *] {
    set pins [get_pins -quiet -of_objects $net]
    if {[llength $pins] + [llength [get_ports -quiet -of_objects $net]] < 2} {
      continue
    }
    foreach pin $pins {
      if {![sta::parasitics_annotated $pin $scene]} {
        lappend bare [get_full_name $net]
        break
      }
    }
  }
  if {$bare ne {}} {
    stop "$spef has no parasitics at $corner for [llength $bare] nets: [name_list $bare]"
  }
}

# arrivals at every TEL CLK pin
sta::find_timing_cmd 1
set scenes [dict create]
foreach corner $corners {
  dict set scenes $corner [sta::find_scene $corner]
}
set edges [dict create]
foreach corner $corners {
  foreach edge {rise fall} {
    set time [must clock_arrival [pin_paths $port_pin $edge] $corner clk $edge]
    if {$time eq ""} {
      stop "no $edge of clk at the clk port at $corner"
    }
    dict set edges $corner $edge $time
  }
}
set rows {}
set missing {}
set insertion [dict create]
foreach name [lsort -dictionary [dict keys $tel_instances]] {
  set pin [get_pins -quiet $name/CLK]
  if {$pin eq {}} {
    stop "TEL cell $name ([dict get $tel_instances $name]) has no CLK pin"
  }
  set paths [dict create rise [pin_paths $pin rise] fall [pin_paths $pin fall]]
  foreach corner $corners {
    set values {}
    foreach edge {rise fall} {
      set time [must clock_arrival [dict get $paths $edge] $corner clk $edge]
      if {$time eq ""} {
        lappend missing "$name ($edge at $corner)"
        break
      }
      set delay [expr {($time - [dict get $edges $corner $edge]) * 1e9}]
      dict set insertion $corner $edge $name $delay
      lappend values $delay
    }
    if {[llength $values] == 2} {
      foreach edge {rise fall} {
        lappend values [must pin_slew $pin $edge [dict get $scenes $corner]]
      }
      lappend rows [list $corner $name [dict get $tel_instances $name] {*}$values]
    }
  }
}
if {$missing ne {}} {
  stop "no CLK arrival at [llength $missing] TEL pins: [name_list $missing]"
}
lassign [must clock_network $port_pin] sinks buffers dummies

# arrivals at the other sinks
set other_insertion [dict create]
foreach name [dict keys $sinks] {
  if {[dict exists $tel_instances [file dirname $name]] && [file tail $name] eq "CLK"} {
    continue
  }
  set pin [get_pins $name]
  foreach edge {rise fall} {
    set paths [pin_paths $pin $edge]
    foreach corner $corners {
      set time [must clock_arrival $paths $corner clk $edge]
      if {$time eq ""} {
        stop "no clk $edge at $name at $corner"
      }
      dict set other_insertion $corner $edge $name [expr {($time - [dict get $edges $corner $edge]) * 1e9}]
    }
  }
}
stage write

# arrival table
set channel [open $arrival_csv w]
puts $channel "# Generated by block/clock_report.tcl from $odb and $spef."
puts $channel "corner,instance,cell,rise_ns,fall_ns,rise_slew_ns,fall_slew_ns"
foreach corner $corners {
  foreach row $rows {
    if {[lindex $row 0] eq $corner} {
      puts $channel [format "%s,%s,%s,%.4f,%.4f,%.4f,%.4f" {*}$row]
    }
  }
}
close $channel

# summary
set period [sta::Clock_period $clock]
set waveform [sta::Clock_waveform $clock]
set channel [open $summary_txt w]
puts $channel "# Generated by block/clock_report.tcl from $odb and $spef."
puts $channel [format "clock clk: period %.4f ns, rise at %.4f ns, fall at %.4f ns at the port" \
                 [expr {$period * 1e9}] [expr {[lindex $waveform 0] * 1e9}] [expr {[lindex $waveform 1] * 1e9}]]
foreach corner $corners {
  puts $channel ""
  puts $channel "corner $corner"
  puts $channel "sinks [cell_counts $sinks]"
  puts $channel "buffers [cell_counts $buffers]"
  puts $channel "dummy loads [cell_counts $dummies]"
  foreach edge {rise fall} {
    lassign [must extremes [dict get $insertion $corner $edge]] least_name least greatest_name greatest
    puts $channel [format "TEL CLK %s insertion: least %.4f ns (%s), greatest %.4f ns (%s), skew %.4f ns" \
                     $edge $least $least_name $greatest $greatest_name [expr {$greatest - $least}]]
  }
  if {[dict size $other_insertion] > 0} {
    foreach edge {rise fall} {
      lassign [must extremes [dict get $other_insertion $corner $edge]] least_name least greatest_name greatest
      puts $channel [format "other sinks %s insertion: least %.4f ns (%s), greatest %.4f ns (%s)" \
                       $edge $least $least_name $greatest $greatest_name]
    }
  }
  foreach check {setup hold} {
    puts $channel "OpenSTA report_clock_skew -$check:"
    sta::redirect_string_begin
    report_clock_skew -$check -scenes $corner -digits 4
    puts -nonewline $channel [sta::redirect_string_end]
  }
}
close $channel
stage done
