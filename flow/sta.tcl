set results $::env(FLOW_RESULTS)
set kit $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

define_corners slow fast
read_liberty -corner slow $kit/sky130_fd_sc_hd__ss_n40C_1v60.lib
read_liberty -corner fast $kit/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

proc worst {delay corner} {
  set paths [find_timing_paths -path_delay $delay -corner $corner -group_path_count 1 -sort_by_slack]
  if {[llength $paths] == 0} {
    error "no $delay path at corner $corner"
  }
  set least ""
  foreach path $paths {
    set slack [get_property $path slack]
    if {$least eq "" || $slack < $least} {
      set least $slack
    }
  }
  return $least
}

# SLACKS
foreach corner {slow fast} {
  set derated($corner,setup) [worst max $corner]
  set derated($corner,hold) [worst min $corner]
}
unset_timing_derate
foreach corner {slow fast} {
  foreach check {setup hold} delay {max min} {
    puts [format "slack check=%s corner=%s derated=%.4f plain=%.4f" \
      $check $corner $derated($corner,$check) [worst $delay $corner]]
  }
}
