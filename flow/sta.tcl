# routed controller at one Liberty corner
set results $::env(STA_RESULTS)
set reports $::env(STA_REPORTS)
set corner $::env(STA_CORNER)

if {[catch {
  read_liberty $::env(STA_LIB)
  read_verilog $results/6_final.v
  link_design $::env(STA_DESIGN)

  # The SPEF is read after the SDC, because a load set later would be timed
  # without the parasitics until the SPEF was read again.
  set ::clock_tree_built 1
  source $::env(ETFUSE_SDC)
  read_spef $results/6_final.spef

  check_setup -verbose > $reports/check_$corner.rpt
  report_checks -path_delay min_max -format full_clock -digits 4 > $reports/paths_$corner.rpt

  switch $corner {
    slow {
      report_worst_slack -max -digits 4 > $reports/setup_slow.rpt
    }
    fast {
      report_worst_slack -min -digits 4 > $reports/hold_fast.rpt
    }
    typ {
      # Every net but the clock toggles once in four cycles, above the
      # sequencer's average: cmp_en and eq toggle every cycle while the
      # comparator runs, the rest of the state at most once a step.
      set_power_activity -global -activity 0.25 -duty 0.5
      report_power -digits 6 > $reports/power_typ.rpt

      # After valid the sequencer is held in reset and only the clock moves.
      set_power_activity -global -activity 0 -duty 0.5
      report_power -digits 6 > $reports/power_valid_typ.rpt
      set count [open $reports/cells.rpt w]
      puts $count "cells [llength [get_cells *]]"
      close $count
    }
    default {
      error "unknown corner $corner"
    }
  }
} message]} {
  puts stderr "sta: $message"
  exit 1
}
exit 0
