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
      # The global activity setting would also give every gated clock the
      # full clock rate, so the same figure is set on each pin off the clock
      # network instead, and each gate's output gets the share of edges that
      # it passes in a calibrated read (164 cycles from the release to valid).
      set read_cycles 164
      set read_edges {step_gate 163 column_gate 66 row_gate 9 calibration_gate 14 program_gate 0 go_gate 0
                      data_row 8}
      set data_pins {}
      foreach pin [get_pins -hierarchical *] {
        if {![sta::is_clock $pin]} {
          lappend data_pins $pin
        }
      }
      set gates [get_cells -hierarchical -filter "ref_name == sg13g2_lgcp_1"]
      if {$::env(STA_DESIGN) == "etfuse64_ctrl" && [llength $gates] != 14} {
        error "expected 14 clock gates, found [llength $gates]"
      }
      set gate_share {}
      set activity [open $reports/activity_typ.rpt w]
      puts $activity "nets off the clock network: 0.25 transitions a cycle and duty 0.5 while reading, 0 after valid"
      foreach gate $gates {
        set name [get_full_name $gate]
        if {![regexp {^(data_row|[a-z]+_gate)[.\\[]} $name -> group]} {
          error "clock gate $name is in no known group"
        }
        set edges [dict get $read_edges $group]
        dict set gate_share [get_pins -of_objects $gate -filter "direction == output"] \
          [expr {double($edges) / $read_cycles}]
        puts $activity [format "%s: %d of %d edges while reading, none after valid" $name $edges $read_cycles]
      }
      close $activity

      proc set_activities {pins inputs gates net_activity gate_scale} {
        foreach pin $pins {
          set_power_activity -pins $pin -activity $net_activity -duty 0.5
        }
        set_power_activity -input_ports $inputs -activity $net_activity -duty 0.5
        dict for {pin share} $gates {
          set edges [expr {$share * $gate_scale}]
          set_power_activity -pins $pin -activity [expr {2.0 * $edges}] -duty [expr {0.5 * $edges}]
        }
      }

      set_activities $data_pins [all_inputs -no_clocks] $gate_share 0.25 1.0
      report_power -digits 6 > $reports/power_typ.rpt

      # After valid only the power-down flops see the clock.
      set_activities $data_pins [all_inputs -no_clocks] $gate_share 0 0.0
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
