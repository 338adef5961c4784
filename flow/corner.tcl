# One Liberty corner on the routed fercal_digital: worst slacks, and power at the typical corner.
# openroad -exit flow/corner.tcl, with FERCAL_ODB, FERCAL_SPEF, FERCAL_LIB, FERCAL_SDC and FERCAL_POWER set

foreach name {FERCAL_ODB FERCAL_SPEF FERCAL_LIB FERCAL_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "corner: $name is not a readable file"
        exit 1
    }
}

# design, parasitics and constraints
read_liberty $::env(FERCAL_LIB)
read_db $::env(FERCAL_ODB)
set ::clock_tree_built 1
source $::env(FERCAL_SDC)
read_spef $::env(FERCAL_SPEF)

# slacks
puts "corner: [file tail $::env(FERCAL_LIB)]"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -format full_clock_expanded
report_checks -path_delay min -digits 4 -format full_clock_expanded

# Leakage with no switching at all: the logic keeps its registers while the analog part
# is powered down.
if {[info exists ::env(FERCAL_POWER)] && $::env(FERCAL_POWER)} {
    set_power_activity -global -activity 0
    set_power_activity -input -activity 0
    report_power -digits 6
}
