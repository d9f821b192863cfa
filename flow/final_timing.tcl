# Worst post-route slack over the slow and fast corners

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

report_checks -path_delay min_max -group_path_count 1 -digits 3 -format full_clock_expanded

# OpenSTA gives a latch that borrows zero slack. The clock-gate latch always borrows, since its
# enable starts on the edge that opens it, so its slack is the time it may still borrow before
# it closes on the edge that raises comp_clk.
proc latch_slack { pin slack corner } {
  if { $slack < 0 } {
    return $slack
  }
  sta::redirect_string_begin
  report_checks -to $pin -path_delay max -scenes $corner -digits 3
  set report [sta::redirect_string_end]
  if { ![regexp {max time borrow\s+(-?[0-9.]+)} $report - limit] } {
    return $slack
  }
  if { ![regexp {actual time borrow\s+(-?[0-9.]+)} $report - borrowed] } {
    error "no time borrowed at $pin"
  }
  puts "latch $pin at $corner borrows $borrowed of $limit ns"
  return [expr {$limit - $borrowed}]
}

# Path ends are gone once another report runs, so their figures are copied first.
proc setup_slack { corner } {
  set ends {}
  foreach path_end [find_timing_paths -path_delay max -scenes $corner \
                      -group_path_count 10000 -endpoint_path_count 1] {
    lappend ends [list [get_full_name [$path_end pin]] \
                    [sta::time_sta_ui [$path_end slack]] [$path_end is_latch_check]]
  }
  set worst {}
  foreach end $ends {
    lassign $end pin slack is_latch
    if { $is_latch } {
      set slack [latch_slack $pin $slack $corner]
    }
    if { $worst == {} || $slack < $worst } {
      set worst $slack
    }
  }
  return $worst
}

# worst slack
set period [get_property [get_clocks clk] period]
foreach check {setup hold} {
  set worst {}
  foreach corner $::env(CORNERS) {
    if { $check == "setup" } {
      set slack [setup_slack $corner]
    } else {
      set slack [sta::worst_slack -min -scene $corner]
    }
    # A corner without timed paths reports no slack or a huge one.
    if { $slack == {} || abs($slack) >= $period } {
      error "no $check slack from a timed path at $corner"
    }
    puts "$check slack at $corner: [format %.3f $slack] ns"
    if { $worst == {} || $slack < $worst } {
      set worst $slack
    }
  }
  puts "${check}_slack_ns = [format %.3f $worst]"
}
