proc setting {name default} {
  if {[info exists ::env($name)] && $::env($name) ne ""} {
    return $::env($name)
  }
  return $default
}

proc stop {message} {
  puts stderr "place_route: $message"
  exit 1
}

proc stage {name} {
  set now [clock milliseconds]
  if {[info exists ::stage_name]} {
    puts [format "place_route: %-10s %6.1f s" $::stage_name [expr {($now - $::stage_start) / 1000.0}]]
  }
  set ::stage_name $name
  set ::stage_start $now
}

proc master_names {} {
  set names {}
  foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
      lappend names [$master getName]
    }
  }
  return $names
}

source [file join [file dirname [info script]] route_report.tcl]

set netlist [setting NETLIST build/block/sbox_tel.v]
set top [setting TOP sbox_tel]
set lef_dir [setting LEF_DIR build/lef]
set site_lef [setting SITE_LEF lef/tel_site.lef]
set out_dir [setting OUT_DIR build/block]
set sdc [setting SDC [file join [file dirname [info script]] sbox.sdc]]
set utilisation [setting UTILISATION 0.5]
set threads [setting THREADS 2]
set seed [setting SEED 1]
set tel_liberty [setting TEL_LIBERTY lib/tel_typ_1p20V_25C.lib]
set kit_cells_dir $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
if {![file isdirectory $kit_cells_dir]} {
  set kit_cells_dir $::env(PDK_ROOT)/libs.ref/sg13g2_stdcell
}
set kit_lef $kit_cells_dir/lef
set kit_liberty $kit_cells_dir/lib/sg13g2_stdcell_typ_1p20V_25C.lib
set platform [setting FLOW_HOME /opt/orfs/flow]/platforms/ihp-sg13g2
set rc_script $platform/setRC.tcl
set rc_rules $platform/rcx_patterns.rules

foreach path [list $netlist $site_lef $sdc $kit_lef/sg13g2_tech.lef $kit_lef/sg13g2_stdcell.lef \
                $tel_liberty $kit_liberty $rc_script $rc_rules] {
  if {![file exists $path]} {
    stop "missing $path"
  }
}
set cell_lefs {}
foreach path [lsort [glob -nocomplain -directory $lef_dir *.lef]] {
  if {[file tail $path] ne [file tail $site_lef]} {
    lappend cell_lefs $path
  }
}
if {$cell_lefs eq {}} {
  stop "no cell LEF in $lef_dir"
}
file mkdir $out_dir
foreach name {6_final.odb 6_final.def 6_final.txt 6_final.v 6_final.spef} {
  file delete -force [file join $out_dir $name]
}
set_thread_count $threads
stage read

# libraries and netlist
read_liberty $tel_liberty
read_liberty $kit_liberty
read_lef $kit_lef/sg13g2_tech.lef
read_lef $kit_lef/sg13g2_stdcell.lef
read_lef $site_lef
set kit_cells [master_names]
foreach path $cell_lefs {
  read_lef $path
}
set row_cells {}
foreach name [master_names] {
  if {[lsearch -exact $kit_cells $name] < 0} {
    lappend row_cells $name
  }
}
read_verilog $netlist
link_design $top
read_sdc $sdc

# every row cell in the LEF folder must be placed
set block [ord::get_db_block]
set missing {}
foreach cell $row_cells {
  set used 0
  foreach inst [$block getInsts] {
    if {[[$inst getMaster] getName] eq $cell} {
      set used 1
      break
    }
  }
  if {!$used} {
    lappend missing $cell
  }
}
if {$missing ne {}} {
  stop "no instance of [join $missing {, }] in $top"
}
stage floorplan

# floorplan
# The core starts on a multiple of 0.48 um across and of 3.78 um up, so the
# cell pins fall on the tracks below, and its height is a whole number of
# 7.56 um TelSite rows.
set dbu [$block getDbUnitsPerMicron]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set margin_x 13.44
set margin_y 15.12
set side [expr {sqrt($cell_area / $utilisation)}]
set core_width [expr {ceil($side / 0.48) * 0.48}]
set core_height [expr {ceil($side / 7.56) * 7.56}]
initialize_floorplan \
  -die_area [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]] \
  -site CoreSite -additional_sites TelSite

# tracks
# The kit's tech LEF pitches are kept (Metal1, Metal3 and Metal5 at 0.42 um
# across, Metal2 and Metal4 at 0.48 um) because every TEL and kit pin lies on
# that grid. The ORFS platform's track file swaps the two pitches.
foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
  make_tracks $layer -x_offset 0 -x_pitch 0.48 -y_offset 0 -y_pitch 0.42
}
make_tracks TopMetal1 -x_offset 1.64 -x_pitch 3.28 -y_offset 1.64 -y_pitch 3.28
stage place

# placement
set_routing_layers -signal Metal2-Metal4
global_placement -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -corner_avoidance 15 -min_distance 2
global_placement
detailed_placement
optimize_mirroring
check_placement -verbose
stage cts

# clock tree
# The clock is stopped at the TEL outputs, which follow CLK through
# combinational arcs, and named with -clk_nets, because CTS crashed when it
# looked for the clock itself. Without -no_insertion_delay the TEL CLK pins
# get a tree apart from the latches', with three times the buffers and 74 ps
# of skew by the placement estimate. buf_1 and buf_2 are left out as too
# weak for the clock, and each buffer type lengthens CTS's characterisation.
source $rc_script
set tel_outputs {}
foreach inst [get_cells *] {
  if {[lsearch -exact $row_cells [get_property $inst ref_name]] >= 0} {
    foreach pin [get_pins -of_objects $inst -filter "direction == output"] {
      lappend tel_outputs $pin
    }
  }
}
set_sense -type clock -stop_propagation $tel_outputs
clock_tree_synthesis -clk_nets clk -root_buf sg13g2_buf_16 \
  -buf_list {sg13g2_buf_4 sg13g2_buf_8 sg13g2_buf_16} \
  -sink_clustering_enable -repair_clock_nets -no_insertion_delay
detailed_placement
optimize_mirroring
check_placement -verbose

# kit fill
# Fill closes every gap before the grid, because the NWell of neighbouring
# cells would otherwise leave notches under NW.b at the gaps.
filler_placement {sg13g2_decap_8 sg13g2_decap_4 sg13g2_fill_2 sg13g2_fill_1}
check_placement -verbose
stage grid

# power grid
# Followpins alone leave the VDD rails of different rows apart, so a ring on
# Metal5 and TopMetal1 and TopMetal1 stripes join them. Metal5 wider than
# 1.4 um needs two cuts to TopMetal1 (MINIMUMCUT), and two TopVia1 cuts need
# 2.1 um of TopMetal1, so the ring is 2.2 um wide.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect
set_voltage_domain -name CORE -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains CORE -pins TopMetal1
add_pdn_ring -grid core -layers {Metal5 TopMetal1} -widths 2.2 -spacings 2.0 -core_offsets 2.0
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins -extend_to_core_ring
add_pdn_stripe -grid core -layer TopMetal1 -width 2.0 -spacing 2.0 -pitch 20.0 -offset 10.0 \
  -extend_to_core_ring
add_pdn_connect -grid core -layers {Metal1 TopMetal1}
add_pdn_connect -grid core -layers {Metal5 TopMetal1}
pdngen
stage route

# routing
# Metal2 carries every pin access and the grid's via stacks, so global
# routing leaves half of it, and a third of Metal3, to the detailed router.
set_global_routing_layer_adjustment Metal2 0.5
set_global_routing_layer_adjustment Metal3 0.3
global_route -congestion_iterations 50
set drc_report [file join $out_dir 5_route_drc.rpt]
file delete -force $drc_report
detailed_route -output_drc $drc_report -droute_end_iter 64 -or_seed $seed -verbose 1
if {[catch {check_routing [drt::detailed_route_num_drvs] $drc_report} message]} {
  stop $message
}
stage write

# outputs
# Extraction rewrites the routed wires without the router's patches, so the
# database, DEF, netlist and summary are written before it.
set physical_only {}
foreach master [lsort -unique [lmap inst [$block getInsts] {[$inst getMaster] getName}]] {
  if {[[[ord::get_db] findMaster $master] getType] in {CORE_SPACER CORE_ANTENNACELL CORE_WELLTAP}} {
    lappend physical_only $master
  }
}
write_db [file join $out_dir 6_final.odb]
write_def [file join $out_dir 6_final.def]
write_verilog -remove_cells $physical_only [file join $out_dir 6_final.v]

# summary
set counts [dict create]
set logic_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  dict incr counts [$master getName]
  if {[$master getType] ne "CORE_SPACER"} {
    set logic_area [expr {$logic_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
  }
}
set wire_length 0
foreach net [$block getNets] {
  set wire [$net getWire]
  if {$wire ne "NULL"} {
    foreach length [drt::route_layer_lengths $wire] {
      incr wire_length $length
    }
  }
}
set core [$block getCoreArea]
set die [$block getDieArea]
set core_area [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set summary [open [file join $out_dir 6_final.txt] w]
puts $summary "# Generated by block/place_route.tcl from $netlist."
puts $summary [format "%-16s %.2f x %.2f um" die [expr {[$die dx] / double($dbu)}] [expr {[$die dy] / double($dbu)}]]
puts $summary [format "%-16s %.2f x %.2f um" core [expr {[$core dx] / double($dbu)}] [expr {[$core dy] / double($dbu)}]]
puts $summary [format "%-16s %.1f um2" core_area $core_area]
puts $summary [format "%-16s %.1f um2" logic_area $logic_area]
puts $summary [format "%-16s %.3f" utilisation [expr {$logic_area / $core_area}]]
puts $summary [format "%-16s %.1f um" wire_length [expr {$wire_length / double($dbu)}]]
foreach name [lsort [dict keys $counts]] {
  puts $summary [format "%-16s %d" $name [dict get $counts $name]]
}
close $summary
stage extract

# parasitics
# The platform has one set of extraction rules, which serves both corners.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $rc_rules
write_spef [file join $out_dir 6_final.spef]
stage done
