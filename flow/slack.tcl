# Worst slack of the routed search logic at each corner

read_db $::env(FLOW_RESULTS)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
set ::clock_tree_built 1
read_sdc $::env(SEARCH_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef

foreach corner {slow fast} {
    puts "== $corner setup"
    report_checks -path_delay max -scenes $corner -format slack_only -digits 4
    puts "== $corner hold"
    report_checks -path_delay min -scenes $corner -format slack_only -digits 4
}
puts "== end"
