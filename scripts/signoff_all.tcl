#!/usr/bin/env tclsh
# Usage: tclsh scripts/signoff_all.tcl LOG_FOLDER CONFIG ?CONFIG ...?
# Runs every configuration's `signoff run` at once, so that one run's faults, which use few
# cores, overlap the others' rows. The first configuration runs at full priority and the rest
# under nice, so that the first reaches its faults early and the rest fill the cores that its
# faults leave. Each log is printed whole when all have ended, in the order given, and any run
# that fails fails the whole.
lassign $argv out
set configs [lrange $argv 1 end]
if {$out eq "" || [llength $configs] == 0} {
    puts stderr "usage: signoff_all.tcl LOG_FOLDER CONFIG ?CONFIG ...?"
    exit 2
}
file mkdir $out

# START
set running 0
foreach config $configs {
    if {![file isfile $config]} {
        puts stderr "signoff_all: $config missing"
        exit 1
    }
    set name [file rootname [file tail $config]]
    set log [file join $out $name.log]
    set priority [expr {$running > 0 ? "nice -n 10 " : ""}]
    set channel [open |[list sh -c "${priority}signoff run $config > $log 2>&1; echo \$?"] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ended $channel $config]
    dict set runs $config [dict create log $log status "" started [clock seconds]]
    incr running
    puts "signoff_all: started $config[expr {$priority eq "" ? "" : " under nice"}]"
}

proc ended {channel config} {
    append ::text($config) [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status [string trim $::text($config)]
    if {[catch {close $channel}] || ![string is integer -strict $status]} { set status 1 }
    dict set ::runs $config status $status
    set took [expr {[clock seconds] - [dict get $::runs $config started]}]
    puts "signoff_all: $config ended with exit code $status after $took s"
    incr ::running -1
    if {$::running == 0} { set ::done 1 }
}
vwait done

# LOGS
set failed 0
foreach config $configs {
    set log [dict get $runs $config log]
    puts "\n==== signoff run $config ===="
    if {[file exists $log]} {
        set channel [open $log]
        puts -nonewline [read $channel]
        close $channel
    } else {
        puts "no log"
    }
    if {[dict get $runs $config status] != 0} { incr failed }
}
if {$failed} {
    puts stderr "signoff_all: $failed of [llength $configs] runs failed"
    exit 1
}
