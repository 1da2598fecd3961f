#!/usr/bin/env tclsh
package require fileutil
source [file join [file dirname [info script]] sim_runs.tcl]

set config signoff/lna.toml
lassign $argv out option
if {$out eq "" || $option ni {"" --table --search}} {
    puts stderr "usage: p1db_settle.tcl OUT_FOLDER ?--table|--search?"
    exit 2
}
# at most JOBS ngspice runs at once (default 3)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
set corners {tt ff_hot ff_cold ss_cold}
set records {1.2 2 4 8}
# --search runs only the bench's level search against the full grid
if {$option eq "--search"} { set records {} }
# settled when the two longest records agree this closely, and the search is the grid's
set settled {ip1db_dbm 0.1 vce_max_v 0.005}

# FIGURES
set figures {ip1db_dbm gain_ss_db vce_max_v vce_max_sweep_v pin_vce_limit_dbm pin_vce_limit_bound}
set dc {i_stage1 i_stage2 v_b1 v_b2 v_e1 v_e2 vcer1 vcer2}
foreach name $dc { lappend figures ${name}_idle ${name}_top }

proc check_run {key folder status} {
    set problems {}
    if {$status != 0} { lappend problems "exit code $status" }
    lappend problems {*}[log_problems $folder]
    set values [folder_figures $folder]
    set wanted [expr {[lindex $key 0] eq "signoff" ? {ip1db_dbm vce_max_v} : $::figures}]
    foreach name $wanted {
        if {![dict exists $values $name]} { lappend problems "no figure $name" }
    }
    dict set ::results $key [dict create folder $folder values $values problems $problems]
    puts "[join $key { }]: [expr {$problems eq {} ? {ran} : "FAILED: [join $problems {; }]"}]"
}

set results {}
set revision [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- design benches scripts signoff Makefile] ne ""} { append revision " with uncommitted changes" }

# RECORD COPIES
# The template with the record, the currents and the bias nodes edited in.
proc template_done {corner status} {
    set template $::out/signoff/$corner/spec/p1db/$corner
    check_run [list signoff $corner] $template $status
    if {[dict get $::results [list signoff $corner] problems] ne {}} {
        foreach record $::records {
            dict set ::results [list $corner $record] [dict create folder "" values {} problems [list "no template"]]
        }
        dict set ::results [list $corner grid] [dict create folder "" values {} problems [list "no template"]]
        return
    }
    foreach record $::records { copy $corner $record $template }
    copy $corner grid $template
}
proc copy {corner record template} {
    set key [list $corner $record]
    set folder $::out/$corner/[expr {$record eq "grid" ? "grid" : "rec$record"}]
    file mkdir $folder
    set columns "i_stage1 i_stage2 v_b1 v_b2 v_e1 v_e2"
    set lets [join [list \
        "let i_stage1 = l.xdut.lwe1p#branch + l.xdut.lwe1n#branch" \
        "let i_stage2 = l.xdut.lwe2p#branch + l.xdut.lwe2n#branch" \
        "let v_b1 = (v(xdut.b1p) + v(xdut.b1n))/2" \
        "let v_b2 = (v(xdut.b2p) + v(xdut.b2n))/2" \
        "let v_e1 = (v(xdut.e1p) + v(xdut.e1n))/2" \
        "let v_e2 = (v(xdut.e2p) + v(xdut.e2n))/2"] \n]
    if {[catch {
        set text [fileutil::cat $template/run.sp]
        set edits [list \
            {(?n)^\* run at .*$} "* p1db_settle, $corner, [expr {$record eq "grid" ? "every level of the grid" : "record $record ns"}]" \
            {(?n)^(save .*)$} "\\1\nsave l.xdut.lwe1p#branch l.xdut.lwe1n#branch l.xdut.lwe2p#branch l.xdut.lwe2n#branch" \
            {(?n)^(wrdata p1db_\{\$level\}\.txt .*)$} "$lets\n\\1 $columns"]
        foreach {pattern replacement} $edits {
            if {[regsub -all $pattern $text $replacement text] != 1} { error "not one match for $pattern" }
        }
        if {$record eq "grid"} {
            # the bench's own records at every level of its grid
            if {[regsub -all {(?n)^([ \t]*set fullgrid = )0$} $text {\11} text] != 1} { error "no fullgrid line" }
        } elseif {[regsub -all {(?n)^([ \t]*let trec = )[0-9.e-]+$} $text "\\1${record}e-9" text] == 0} {
            # every record of the sweep, whatever the bench gives each level
            error "no record line"
        }
        fileutil::writeFile $folder/run.sp $text
        file copy $template/cells.spice $folder/
        file copy $::out/signoff/$corner/spice/.spiceinit $folder/
        set run "cd $folder && SPICE_USERINIT_DIR=. PDK=ihp-sg13g2 stdbuf -oL ngspice -b run.sp > run.log 2>&1"
        set post [post_command $template]
        if {$post eq ""} { error "no post command in $template" }
        append post " --sweep-vce" [join [lmap name $::dc { string cat " --dc " $name }] ""]
        fileutil::writeFile $folder/run.cmd "$run\nSIGNOFF_DIR=[file normalize $folder] bash -e -o pipefail -c '$post' > $folder/post.log 2>&1\n"
    } message]} {
        dict set ::results $key [dict create folder $folder values {} problems [list "deck not written: $message"]]
        puts "[join $key { }]: FAILED: $message"
        return
    }
    submit $run [list copy_done $key $folder $post] [expr {$record eq "grid" ? 16 : $record}]
}
proc copy_done {key folder post status} {
    if {$status == 0} {
        set status [catch {exec env SIGNOFF_DIR=[file normalize $folder] bash -e -o pipefail -c $post > $folder/post.log 2>@1}]
    }
    check_run $key $folder $status
}

# SIGNOFF RUNS
# signoff's own p1db run at each corner is the template of its copies.
# With --table the folders of the last run are read again and nothing runs.
if {$option eq "--table"} {
    foreach corner $corners {
        check_run [list signoff $corner] $out/signoff/$corner/spec/p1db/$corner 0
        foreach record $records { check_run [list $corner $record] $out/$corner/rec$record 0 }
        check_run [list $corner grid] $out/$corner/grid 0
    }
} else {
    file delete -force $out
    file mkdir $out/signoff
    foreach corner $corners {
        submit "signoff sim $config p1db --corner $corner --samples 0 --out $out/signoff/$corner > $out/signoff/$corner.log" \
            [list template_done $corner] 100
    }
    drain
}

# TABLE
proc value {key name} {
    if {![dict exists $::results $key values $name]} { return "" }
    dict get $::results $key values $name
}
proc fmt {value {digits 4}} {
    if {![string is double -strict $value]} { return "-" }
    return [format %.${digits}g $value]
}
# a lower bound where no vce reached the limit by the bench's top level
proc abs_max {key} {
    set text [fmt [value $key pin_vce_limit_dbm] 5]
    if {[value $key pin_vce_limit_bound] == 1} { return "above $text" }
    return $text
}
proc ma {value} {
    if {![string is double -strict $value]} { return "-" }
    return [format %.3f [expr {$value * 1e3}]]
}

set netlist "the schematic"
foreach corner $corners {
    set cells $out/signoff/$corner/spec/p1db/$corner/cells.spice
    if {[file exists $cells] && [string match "*lna_core, extracted by Magic*" [fileutil::cat $cells]]} {
        set netlist "lna_core extracted by Magic, with the wiring inductance estimates of lna"
    }
}
set lines [list "# Record length of the p1db transients" "" \
    "Made by `make p1db-settle` on revision $revision, on $netlist. Each record is read over its last 20 periods. Currents and bias nodes are means over those periods at the lowest (idle) and highest drive." ""]

lappend lines "## Figures" "" \
    "| corner | record (ns) | ip1db (dBm) | gain_ss (dB) | vce_max to IP1dB (V) | vce_max whole sweep (V) | I stage 1 idle/top (mA) | I stage 2 idle/top (mA) | vb1 idle/top (V) | vb2 idle/top (V) | ve1 top (V) | ve2 top (V) | replica 1 idle/top (V) | replica 2 idle/top (V) |" \
    "|---|---|---|---|---|---|---|---|---|---|---|---|---|---|"
set failed {}
foreach corner $corners {
    foreach record $records {
        set key [list $corner $record]
        if {![dict exists $results $key] || [dict get $results $key problems] ne {}} {
            set why [expr {[dict exists $results $key problems] ? [join [dict get $results $key problems] {; }] : "not run"}]
            lappend failed "$corner record $record ns: $why"
            lappend lines "| $corner | $record | did not run |||||||||||| "
            continue
        }
        lappend lines [format "| %s | %s | %s | %s | %s | %s | %s / %s | %s / %s | %s / %s | %s / %s | %s | %s | %s / %s | %s / %s |" \
            $corner $record [fmt [value $key ip1db_dbm]] [fmt [value $key gain_ss_db]] \
            [fmt [value $key vce_max_v]] [fmt [value $key vce_max_sweep_v]] \
            [ma [value $key i_stage1_idle]] [ma [value $key i_stage1_top]] \
            [ma [value $key i_stage2_idle]] [ma [value $key i_stage2_top]] \
            [fmt [value $key v_b1_idle]] [fmt [value $key v_b1_top]] \
            [fmt [value $key v_b2_idle]] [fmt [value $key v_b2_top]] \
            [fmt [value $key v_e1_top]] [fmt [value $key v_e2_top]] \
            [fmt [value $key vcer1_idle]] [fmt [value $key vcer1_top]] \
            [fmt [value $key vcer2_idle]] [fmt [value $key vcer2_top]]]
    }
}

# MOVES AND VERDICT
# Between the two longest records, and the 1.2 ns figures against the longest.
set verdicts {}
if {[llength $records] >= 2} {
    set long [lindex $records end]
    set longer [lindex $records end-1]
    set moved {ip1db_dbm vce_max_v vce_max_sweep_v i_stage1_top i_stage2_top v_b1_top v_b2_top vcer1_top vcer2_top}
    lappend lines "" "## Moved from $longer to $long ns" "" "| corner | [join $moved { | }] | settled |" "|---|[string repeat ---| [llength $moved]]---|"
    set verdicts {}
    foreach corner $corners {
        set a [list $corner $longer]
        set b [list $corner $long]
        set shown {}
        foreach name $moved {
            set x [value $a $name]
            set y [value $b $name]
            if {$x eq "" || $y eq ""} { lappend shown "-"; continue }
            set d [expr {$y - $x}]
            if {[string match i_* $name]} {
                lappend shown [format %+.3f [expr {$d * 1e3}]]
            } else {
                lappend shown [format %+.4f $d]
            }
        }
        set ok 1
        dict for {name tolerance} $settled {
            set x [value $a $name]
            set y [value $b $name]
            if {$x eq "" || $y eq "" || abs($y - $x) > $tolerance} { set ok 0 }
        }
        lappend lines "| $corner | [join $shown { | }] | [expr {$ok ? "yes" : "no"}] |"
        dict set verdicts $corner settled $ok
    }
    lappend lines "" "Currents in mA, voltages in V, ip1db in dB. Settled means ip1db within [dict get $settled ip1db_dbm] dB and vce_max within [expr {1e3 * [dict get $settled vce_max_v]}] mV."

    set short [lindex $records 0]
    lappend lines "" "## The bench's $short ns records against $long ns" "" \
        "| corner | ip1db $short ns | ip1db $long ns | ip1db side | vce_max $short ns | vce_max $long ns | vce_max side |" "|---|---|---|---|---|---|---|"
    foreach corner $corners {
        set a [list $corner $short]
        set b [list $corner $long]
        set p [value $a ip1db_dbm]
        set q [value $b ip1db_dbm]
        set u [value $a vce_max_v]
        set w [value $b vce_max_v]
        if {"" in [list $p $q $u $w]} {
            lappend lines "| $corner | [fmt $p] | [fmt $q] | not compared | [fmt $u] | [fmt $w] | not compared |"
            continue
        }
        lappend lines "| $corner | [fmt $p] | [fmt $q] | [expr {$p <= $q ? "safe" : "unsafe"}] | [fmt $u] | [fmt $w] | [expr {$u >= $w ? "safe" : "unsafe"}] |"
    }
}

# SEARCH AGAINST THE GRID
# The bench's level search against every level of its grid, both at the bench's own records.
lappend lines "" "## The bench's level search against every level of its grid" "" \
    "| corner | ip1db search | ip1db grid | vce_max search | vce_max grid | abs max input search (dBm) | abs max input grid (dBm) | levels search / grid | same |" \
    "|---|---|---|---|---|---|---|---|---|"
set search_differs 0
foreach corner $corners {
    set a [list signoff $corner]
    set b [list $corner grid]
    set counts [lmap key [list $a $b] {
        if {[dict exists $results $key folder] && [dict get $results $key folder] ne ""} {
            llength [glob -nocomplain [dict get $results $key folder]/p1db_*.txt]
        } else { string cat - }
    }]
    set ok 1
    foreach {name tolerance} {ip1db_dbm 0.1 vce_max_v 0.005 pin_vce_limit_dbm 0.1} {
        set x [value $a $name]
        set y [value $b $name]
        if {$x eq "" || $y eq "" || abs($y - $x) >= $tolerance} { set ok 0 }
    }
    if {[value $a pin_vce_limit_bound] ne [value $b pin_vce_limit_bound]} { set ok 0 }
    if {!$ok} { incr search_differs }
    lappend lines [format "| %s | %s | %s | %s | %s | %s | %s | %s | %s |" $corner \
        [fmt [value $a ip1db_dbm] 5] [fmt [value $b ip1db_dbm] 5] [fmt [value $a vce_max_v] 5] [fmt [value $b vce_max_v] 5] \
        [abs_max $a] [abs_max $b] [join $counts { / }] [expr {$ok ? "yes" : "no"}]]
}
lappend lines "" "Same means ip1db and the absolute maximum input within 0.1 dB, vce_max within 5 mV, and the absolute maximum input a bound in both or in neither."

# AGREEMENT WITH SIGNOFF
# A copy at the bench's own record runs signoff's deck, so its figures should agree to the
# printed digits. A bench with more than one record has no such copy.
set bench_records [regexp -all -inline -line {^[ \t]*let trec = ([0-9.e-]+)$} [fileutil::cat benches/p1db.sp]]
set bench_records [lsort -unique -real [lmap {line record} $bench_records { expr {$record * 1e9} }]]
set disagree 0
if {[llength $bench_records] == 1 && [lindex $bench_records 0] in $records} {
    set same [lindex $bench_records 0]
    lappend lines "" "## Agreement of the $same ns copies with signoff" "" "| corner | figure | signoff | copy |" "|---|---|---|---|"
    foreach corner $corners {
        foreach name {ip1db_dbm vce_max_v} {
            set theirs [value [list signoff $corner] $name]
            set ours [value [list $corner $same] $name]
            if {$theirs eq "" || $ours eq "" || abs($ours - $theirs) > 1e-3 * max(abs($theirs), 1e-9)} { incr disagree }
            lappend lines "| $corner | $name | [fmt $theirs 6] | [fmt $ours 6] |"
        }
    }
} else {
    lappend lines "" "## Figures of signoff" "" "The bench records [join $bench_records { and }] ns, so no copy runs its deck unchanged." "" "| corner | ip1db_dbm | vce_max_v |" "|---|---|---|"
    foreach corner $corners {
        lappend lines "| $corner | [fmt [value [list signoff $corner] ip1db_dbm] 6] | [fmt [value [list signoff $corner] vce_max_v] 6] |"
    }
}

foreach corner $corners {
    foreach key [list [list signoff $corner] [list $corner grid]] {
        if {![dict exists $results $key]} {
            lappend failed "[join $key { }]: not run"
        } elseif {[dict get $results $key problems] ne {}} {
            lappend failed "[join $key { }]: [join [dict get $results $key problems] {; }]"
        }
    }
}
lappend lines "" "## Runs that did not run" ""
if {$failed eq {}} { lappend lines "None." }
foreach line $failed { lappend lines "- $line" }
fileutil::writeFile $out/table.md [join $lines \n]\n
puts "p1db_settle: table in $out/table.md"

if {$failed ne {} || $disagree || $search_differs} {
    puts stderr "p1db_settle: [llength $failed] runs failed, $disagree figures differ from signoff, $search_differs corners where the search differs from the grid"
    exit 1
}
