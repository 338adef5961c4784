# Runs fercal's logic through the stock sky130hd flow of $FLOW_HOME.
# tclsh flow/run.tcl WORK_DIR ?TOP? ?RTL_DIR?

if {[llength $argv] < 1 || [llength $argv] > 3} {
    puts stderr "usage: tclsh flow/run.tcl WORK_DIR ?TOP? ?RTL_DIR?"
    exit 2
}
lassign $argv work top rtl
set home [file normalize [file join [file dirname [info script]] ..]]
set work [file normalize $work]
if {$top eq ""} { set top fercal_digital }
if {$rtl eq ""} { set rtl [file join $home rtl] }
foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "flow: $name is not set"
        exit 2
    }
}

# start from an empty work folder, so nothing of an older run is read
file delete -force $work
file mkdir $work
cd $work

set command [list make -f $::env(FLOW_HOME)/Makefile \
    DESIGN_CONFIG=[file join $home flow config.mk] \
    WORK_HOME=$work FERCAL_HOME=$home FERCAL_RTL=[file normalize $rtl] DESIGN_NAME=$top]
puts "flow: $command"

# Yosys's abc hangs with a long TMPDIR and no terminal type.
set ::env(TMPDIR) /tmp
if {![info exists ::env(TERM)] || $::env(TERM) in {"" dumb}} { set ::env(TERM) xterm }

set log [file join $work flow.log]
if {[catch {exec {*}$command >& $log} message]} {
    puts stderr "flow: failed, last lines of $log:"
    puts stderr [exec tail -n 30 $log]
    exit 1
}
puts "flow: $top finished in $work"
