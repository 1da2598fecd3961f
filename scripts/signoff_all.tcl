#!/usr/bin/env tclsh
# Usage: tclsh scripts/signoff_all.tcl LOG_FOLDER ?--beside CONFIG ...? CONFIG ?CONFIG ...?
# Runs the configurations one after another at full priority, each on every core, and those
# named after --beside at once with the first, under nice. On 8 cores an ngspice run took a
# quarter more CPU time with 16 runs at once than with 8 (Runs outside CI, CI time), so the
# long configurations no longer share the cores. Each log is printed whole when all have
# ended, in the order given, and any run that fails fails the whole.
set out [lindex $argv 0]
set beside {}
set sequence {}
set next ""
foreach arg [lrange $argv 1 end] {
    if {$arg eq "--beside"} {
        set next beside
        continue
    }
    if {$next eq "beside"} {
        lappend beside $arg
        set next ""
    } else {
        lappend sequence $arg
    }
}
if {$out eq "" || $next ne "" || [llength $sequence] == 0} {
    puts stderr "usage: signoff_all.tcl LOG_FOLDER ?--beside CONFIG ...? CONFIG ?CONFIG ...?"
    exit 2
}
set configs [concat $sequence $beside]
foreach config $configs {
    if {![file isfile $config]} {
        puts stderr "signoff_all: $config missing"
        exit 1
    }
}
file mkdir $out

# START
proc start {config priority} {
    set name [file rootname [file tail $config]]
    set log [file join $::out $name.log]
    set channel [open |[list sh -c "${priority}signoff run $config > $log 2>&1; echo \$?"] r]
    fconfigure $channel -blocking 0
    fileevent $channel readable [list ended $channel $config]
    dict set ::runs $config [dict create log $log status "" started [clock seconds]]
    incr ::running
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
    if {[lsearch -exact $::sequence $config] >= 0 && [llength $::waiting] > 0} {
        start [lindex $::waiting 0] ""
        set ::waiting [lrange $::waiting 1 end]
    }
    if {$::running == 0} { set ::done 1 }
}

set running 0
set waiting [lrange $sequence 1 end]
start [lindex $sequence 0] ""
foreach config $beside {
    start $config "nice -n 10 "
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
