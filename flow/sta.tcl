# Routed sequencer timing at one corner

foreach name {SEQ_CORNER SEQ_LIBERTY SEQ_ODB SEQ_SPEF SEQ_SDC} {
    if {![info exists ::env($name)]} {
        puts "sta: $name is not set"
        exit 1
    }
}
foreach name {SEQ_LIBERTY SEQ_ODB SEQ_SPEF SEQ_SDC} {
    if {![file readable $::env($name)]} {
        puts "sta: $::env($name) is missing"
        exit 1
    }
}

# Load the routed design at this corner
read_liberty $::env(SEQ_LIBERTY)
read_db $::env(SEQ_ODB)
read_sdc $::env(SEQ_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SEQ_SPEF)

# Derate every cell and net delay by 5% either way
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Report
puts "corner $::env(SEQ_CORNER)"
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_clock_skew
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
