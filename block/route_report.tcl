proc route_violations {path} {
  if {![file readable $path]} {
    error "no detailed routing report at $path"
  }
  set channel [open $path r]
  set lines [split [read $channel] "\n"]
  close $channel

  set count 0
  set open 0
  set number 0
  foreach line $lines {
    incr number
    set line [string trim $line]
    if {$line eq ""} {
      continue
    }
    if {[string match "violation type:*" $line]} {
      if {$open} {
        error "$path:$number: violation without a bbox line"
      }
      incr count
      set open 1
    } elseif {[regexp {^bbox = \( *-?[0-9.]+, *-?[0-9.]+ *\) - \( *-?[0-9.]+, *-?[0-9.]+ *\) on Layer \S+$} $line]} {
      if {!$open} {
        error "$path:$number: bbox line outside a violation"
      }
      set open 0
    } elseif {![regexp {^(srcs|congestion information):} $line] || !$open} {
      error "$path:$number: unreadable line '$line'"
    }
  }
  if {$open} {
    error "$path: last violation has no bbox line"
  }
  return $count
}

# the router's count and its report must both be zero
proc check_routing {drvs path} {
  set reported [route_violations $path]
  if {$drvs != 0 || $reported != 0} {
    error "detailed routing left $drvs violations ($reported in $path)"
  }
}
