#!/usr/bin/env tclsh
package require fileutil
source [file join [file dirname [info script]] sim_runs.tcl]

set config signoff/lna.toml
set out [lindex $argv 0]
if {$out eq ""} {
    puts stderr "usage: wiring_compare.tcl OUT_FOLDER"
    exit 2
}
file mkdir $out
set out [file normalize $out]

# RUN ONE BENCH TWICE
# The deck that signoff writes at tt, as it stands and with every wiring inductance of lna
# shorted by a 0 V source, each run by ngspice and the bench's post script.
proc run_pair {bench} {
    global config out
    if {[catch {exec signoff sim $config $bench --corner tt --samples 0 2>@1} message]} {
        puts stderr "wiring_compare: signoff sim $bench failed: $message"
        exit 1
    }
    set source build/signoff/lna.sim.$bench/spec/$bench/tt
    set post [post_command $source]
    if {$post eq ""} {
        puts stderr "wiring_compare: bench $bench has no post command"
        exit 1
    }
    set result {}
    foreach variant {with without} {
        set folder $out/$bench/$variant
        file delete -force $folder
        file mkdir [file dirname $folder]
        file copy $source $folder
        file copy -force build/signoff/lna.sim.$bench/spice/.spiceinit $folder/.spiceinit
        set deck [fileutil::cat $folder/run.sp]
        if {$variant eq "without"} {
            set count [regsub -all -line {^l(w\w+)\s+(\S+)\s+(\S+)\s+\S+} $deck {v\1 \2 \3 0} deck]
            if {$count != 12} {
                puts stderr "wiring_compare: $bench deck has $count wiring inductances, expected 12"
                exit 1
            }
            fileutil::writeFile $folder/run.sp $deck
        }
        if {[catch {exec sh -c "cd $folder && SPICE_USERINIT_DIR=. PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1"} message]} {
            puts stderr "wiring_compare: ngspice $bench $variant failed: $message"
            exit 1
        }
        if {[catch {exec env SIGNOFF_DIR=$folder bash -e -o pipefail -c $post > $folder/post.log 2>@1} message]} {
            puts stderr "wiring_compare: post of $bench $variant failed: $message"
            exit 1
        }
        set problems [log_problems $folder]
        if {$problems ne {}} {
            puts stderr "wiring_compare: $bench $variant: [join $problems {; }]"
            exit 1
        }
        dict for {name value} [folder_figures $folder] {
            dict set result $name $variant $value
        }
    }
    return $result
}

# TABLE
set lines {"| figure | with wiring inductance | without |" "|---|---|---|"}
foreach bench {sparam noise} {
    dict for {name pair} [run_pair $bench] {
        if {![dict exists $pair with] || ![dict exists $pair without]} {
            puts stderr "wiring_compare: $bench.$name is missing from one run"
            exit 1
        }
        lappend lines [format "| %s.%s | %.4g | %.4g |" $bench $name [dict get $pair with] [dict get $pair without]]
    }
}
fileutil::writeFile $out/table.md [join $lines \n]\n
puts [join $lines \n]
