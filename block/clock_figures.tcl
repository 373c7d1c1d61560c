# instances of the given cells in a flat netlist from write_verilog
proc verilog_instances {path cells} {
  if {![file readable $path]} {
    error "no netlist at $path"
  }
  set channel [open $path r]
  set text [read $channel]
  close $channel
  if {![regexp -line {^\s*module\s+\S+} $text]} {
    error "$path holds no module"
  }
  if {![regexp -line {^\s*endmodule\s*$} $text]} {
    error "$path has no endmodule"
  }

  set instances [dict create]
  set pattern {^\s*(\S+)\s+(\\\S+|[A-Za-z_][A-Za-z0-9_$]*)\s*\(}
  foreach {match cell name} [regexp -all -line -inline $pattern $text] {
    if {$cell in $cells} {
      if {[string index $name 0] eq "\\"} {
        set name [string range $name 1 end]
      }
      if {[dict exists $instances $name]} {
        error "$path: instance $name appears twice"
      }
      dict set instances $name $cell
    }
  }
  return $instances
}

# scene, pin edge, clock and clock edge of an OpenSTA path tag; edges are rise or fall
proc parse_tag {tag} {
  if {![regexp {^\d+ (\S+) ([\^v])(max|min) (\S+)(?: ([\^v]))?( \(clock (prop|ideal)\))?} $tag \
          match scene pin_edge min_max clock clock_edge clock_path kind]} {
    error "unreadable path tag '$tag'"
  }
  set edges {^ rise v fall}
  return [dict create scene $scene pin_edge [dict get $edges $pin_edge] min_max $min_max \
            clock $clock clock_edge [expr {$clock_edge eq "" ? "" : [dict get $edges $clock_edge]}] \
            propagated [expr {$kind eq "prop"}] clock_path [expr {$clock_path ne ""}]]
}

# arrival of a clock edge at a pin in one scene, from the pin's {tag arrival} pairs;
# empty when no propagated clock path of that edge reaches the pin
proc clock_arrival {paths scene clock edge} {
  set found {}
  foreach {tag arrival} $paths {
    set fields [parse_tag $tag]
    if {[dict get $fields scene] ne $scene || [dict get $fields pin_edge] ne $edge
        || [dict get $fields clock] ne $clock || ![dict get $fields clock_path]} {
      continue
    }
    if {![dict get $fields propagated]} {
      error "clock $clock is ideal in path '$tag'"
    }
    if {[dict get $fields clock_edge] ne $edge} {
      error "the $edge at the pin comes from the [dict get $fields clock_edge] of $clock in '$tag'"
    }
    if {![string is double -strict $arrival]} {
      error "arrival '$arrival' of path '$tag' is not a number"
    }
    lappend found $arrival
  }
  if {[llength $found] > 1} {
    error "[llength $found] paths of the $edge of $clock in scene $scene"
  }
  return [lindex $found 0]
}

# least and greatest of a dict name -> value, as {least_name least greatest_name greatest}
proc extremes {values} {
  if {[dict size $values] == 0} {
    error "no values"
  }
  set least_name {}
  set greatest_name {}
  foreach name [lsort -dictionary [dict keys $values]] {
    set value [dict get $values $name]
    if {![string is double -strict $value]} {
      error "value '$value' of $name is not a number"
    }
    if {$least_name eq {} || $value < $least} {
      set least_name $name
      set least $value
    }
    if {$greatest_name eq {} || $value > $greatest} {
      set greatest_name $name
      set greatest $value
    }
  }
  return [list $least_name $least $greatest_name $greatest]
}

# names of a dict missing from another, in dictionary order
proc missing_names {wanted present} {
  set missing {}
  foreach name [lsort -dictionary [dict keys $wanted]] {
    if {![dict exists $present $name]} {
      lappend missing $name
    }
  }
  return $missing
}

# a short list for messages
proc name_list {names {count 8}} {
  set shown [join [lrange $names 0 [expr {$count - 1}]] {, }]
  if {[llength $names] > $count} {
    append shown " and [expr {[llength $names] - $count}] more"
  }
  return $shown
}
