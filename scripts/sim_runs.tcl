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
