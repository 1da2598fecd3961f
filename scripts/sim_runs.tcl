# Shared by the runs outside CI that copy a deck of `signoff sim` into a folder of their own.
package require fileutil

# POST COMMAND
# The bench's post script as signoff ran it, without signoff's cd, or "" for a bench without one.
proc post_command {template} {
    set post ""
    if {[file exists $template/post.log.cmd]} {
        regexp {\-c '(.*)'\s*$} [fileutil::cat $template/post.log.cmd] -> post
    }
    return $post
}

# FIGURES
# Every "name = number" line of the ngspice and post logs, as signoff reads them.
proc folder_figures {folder} {
    set values {}
    foreach log {run.log post.log} {
        if {![file exists $folder/$log]} { continue }
        foreach line [split [fileutil::cat $folder/$log] \n] {
            if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)} $line -> name value] && [string is double -strict $value]} {
                dict set values $name $value
            }
        }
    }
    return $values
}

# LOG PROBLEMS
proc log_problems {folder} {
    set problems {}
    foreach log {run.log post.log} {
        if {![file exists $folder/$log]} { continue }
        foreach line [split [fileutil::cat $folder/$log] \n] {
            if {[regexp -nocase {error|timestep too small|aborted} $line]} {
                lappend problems "$log: [string range [string trim $line] 0 120]"
            }
        }
    }
    return $problems
}

# JOB POOL
# At most $::jobs commands at once, each one ngspice process. A job of higher cost starts
# first; jobs of equal cost keep their order.
set queue {}
set running 0
proc submit {command done {cost 0}} {
    lappend ::queue [list $cost $command $done]
    set ::queue [lsort -real -decreasing -index 0 $::queue]
}
proc pump {} {
    while {$::running < $::jobs && [llength $::queue]} {
        set ::queue [lassign $::queue job]
        lassign $job cost command done
        set channel [open |[list sh -c $command 2>@1] r]
        fconfigure $channel -blocking 0
        fileevent $channel readable [list finish $channel $done]
        incr ::running
    }
}
proc finish {channel done} {
    read $channel
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
    }
    incr ::running -1
    {*}$done $status
    pump
    if {$::running == 0 && ![llength $::queue]} { set ::idle 1 }
}
proc drain {} {
    pump
    if {$::running} { vwait ::idle }
}
