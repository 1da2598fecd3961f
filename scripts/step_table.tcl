#!/usr/bin/env tclsh
# Usage: tclsh scripts/step_table.tcl build/signoff/lna_step/spec [OUT.md]

set corners {tt ss_cold ss_hot ff_cold ff_hot}
set states {0 1 2 3 4}

proc fail {message} {
    puts stderr "step_table.tcl: $message"
    exit 1
}

# FIGURES
# Each post.log holds lines "name = number"; a missing log or figure fails the table.
proc read_log {path} {
    if {![file isfile $path]} { fail "$path: missing" }
    set handle [open $path]
    set figures [dict create]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} { fail "$path: $name is '$value'" }
            dict set figures $name $value
        }
    }
    close $handle
    return $figures
}

proc figure {logs bench corner name} {
    set figures [dict get $logs $bench $corner]
    if {![dict exists $figures $name]} { fail "$bench at $corner: no figure $name" }
    return [dict get $figures $name]
}

proc least {args} {
    return [tcl::mathfunc::min {*}$args]
}

if {[llength $argv] < 1} { fail "usage: tclsh scripts/step_table.tcl RUN_SPEC_DIR \[OUT.md\]" }
set spec [lindex $argv 0]
set logs [dict create]
foreach bench {step_sparam step_noise step_p1db step_neut1 step_neut2} {
    foreach corner $corners {
        dict set logs $bench $corner [read_log [file join $spec $bench $corner post.log]]
    }
}

# TABLE
set lines {}
lappend lines "| corner | state | S21 (dB) | step (dB) | step error (dB) | phase (deg) | IP1dB (dBm) | NF (dB) | S11 (dB) | K dm | mu dm | K cm | mu cm | over (%) | under (%) | vce max (V) |"
lappend lines "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
foreach corner $corners {
    foreach k $states {
        set s21 [figure $logs step_sparam $corner s21_db_s$k]
        if {$k == 0} {
            set step 0
            set error "-"
            set phase 0
        } else {
            set step [format %.2f [figure $logs step_sparam $corner step_db_s$k]]
            set error [format %.2f [figure $logs step_sparam $corner step_err_db_s$k]]
            set phase [format %.2f [figure $logs step_sparam $corner phase_err_deg_s$k]]
        }
        set kdm [least [figure $logs step_sparam $corner k_dm_s$k] [figure $logs step_sparam $corner k_dm_hi_s$k]]
        set mudm [least [figure $logs step_sparam $corner mu_dm_s$k] [figure $logs step_sparam $corner mu_dm_hi_s$k]]
        set kcm [least [figure $logs step_sparam $corner k_cm_s$k] [figure $logs step_sparam $corner k_cm_hi_s$k]]
        set mucm [least [figure $logs step_sparam $corner mu_cm_s$k] [figure $logs step_sparam $corner mu_cm_hi_s$k]]
        set over [least [figure $logs step_neut1 $corner margin_neut1s${k}_pct] [figure $logs step_neut2 $corner margin_neut2s${k}_pct]]
        set under [least [figure $logs step_neut1 $corner margin_under_neut1s${k}_pct] [figure $logs step_neut2 $corner margin_under_neut2s${k}_pct]]
        lappend lines [format "| %s | %d | %.2f | %s | %s | %s | %.2f | %.2f | %.2f | %.2f | %.3f | %.2f | %.3f | %.1f | %.1f | %.2f |" \
            $corner $k $s21 $step $error $phase \
            [figure $logs step_p1db $corner ip1db_dbm_s$k] [figure $logs step_noise $corner nf_db_s$k] \
            [figure $logs step_sparam $corner s11_db_s$k] $kdm $mudm $kcm $mucm $over $under \
            [figure $logs step_p1db $corner vce_max_v_s$k]]
    }
}
set text "[join $lines \n]\n"
if {[llength $argv] > 1} {
    set handle [open [lindex $argv 1] w]
    puts -nonewline $handle $text
    close $handle
} else {
    puts -nonewline $text
}
