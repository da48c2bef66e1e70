define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

foreach corner {slow fast} {
  puts "corner $corner"
  report_checks -corner $corner -path_delay max -format end -digits 4
  report_checks -corner $corner -path_delay min -format end -digits 4
}
