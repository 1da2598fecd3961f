#!/usr/bin/env tclsh
package require fileutil
source [file join [file dirname [info script]] sim_runs.tcl]

lassign $argv out variant
if {$out eq "" || $variant ni {"" lna lna_step}} {
    puts stderr "usage: crossings.tcl OUT_FOLDER ?lna|lna_step?"
    exit 2
}
# at most JOBS ngspice runs at once (default 3)
set jobs [expr {[info exists env(JOBS)] ? $env(JOBS) : 3}]
if {$variant eq "lna_step"} {
    set config signoff/lna_step.toml
    set benches {step_sparam step_noise step_p1db step_neut1 step_neut2}
    set p1db step_p1db
    set sparam step_sparam
    set s21 s21_db_s0
} else {
    set config signoff/lna.toml
    set benches {sparam noise p1db function neutralization kick bias}
    set p1db p1db
    set sparam sparam
    set s21 s21_db
}
# BENCHES narrows the run to some of these, for a quick look at one figure.
if {[info exists env(BENCHES)]} {
    foreach bench $env(BENCHES) {
        if {$bench ni $benches} {
            puts stderr "crossings.tcl: $bench is not a bench of $variant ($benches)"
            exit 2
        }
    }
    set benches $env(BENCHES)
}
set config_name [file rootname [file tail $config]]

# CROSSINGS
# process res cap hbt temp vdd; ff_cold is the lock's corner, for trim runs only
# Passives run against transistors at both temperatures, since the slow part's gain loss at
# 85 C adds to that of fast passives.
set crossings {
    ss_cold        {ss wcs wcs wcs -20 1.14}
    ff_hot_low     {ff bcs bcs bcs 85 1.14}
    ff_hot_rc_wcs  {ff wcs wcs bcs 85 1.26}
    ss_cold_rc_bcs {ss bcs bcs wcs -20 1.14}
    ss_hot_rc_bcs  {ss bcs bcs wcs 85 1.14}
    ff_cold_rc_wcs {ff wcs wcs bcs -20 1.26}
    ff_cold        {ff bcs bcs bcs -20 1.26}
}
set swept {ss_cold ff_hot_low ff_hot_rc_wcs ss_cold_rc_bcs ss_hot_rc_bcs ff_cold_rc_wcs}

# ROWS
# Every row of the lock and the configuration that holds at every corner.
proc read_rows {path} {
    set rows {}
    set row {}
    foreach line [concat [split [fileutil::cat $path] \n] {{[end]}}] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {[dict exists $row figure] && ![dict exists $row corners] && ![dict exists $row samples]} {
                lappend rows $row
            }
            set row {}
            if {$line eq {[[spec]]}} { set row {min "" max "" unit "" stretch 0} }
            continue
        }
        if {$row eq {} || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} { continue }
        set value [string trim $value {"}]
        if {$key eq "stretch"} { set value [expr {$value eq "true"}] }
        dict set row $key $value
    }
    return $rows
}
# lna_step carries its own rows and includes no locked file.
set rows [read_rows $config]
if {$variant ne "lna_step"} { set rows [concat [read_rows signoff/lna.limits.toml] $rows] }
# Figures without a row at these crossings, printed and required all the same.
set extra [dict create $p1db {gain_ss_db vcb_min1_v vcb_min2_v vcb_idle1_v vcb_idle2_v}]
if {$variant ne "lna_step"} { dict set extra function p_mw; dict set extra bias {i_stage1_ma i_stage2_ma} }

proc bench_rows {bench} {
    lmap row $::rows { if {[lindex [split [dict get $row figure] .] 0] ne $bench} continue; set row }
}
proc bench_figures {bench} {
    set names [lmap row [bench_rows $bench] { lindex [split [dict get $row figure] .] 1 }]
    if {[dict exists $::extra $bench]} { lappend names {*}[dict get $::extra $bench] }
    lsort -unique $names
}

proc met {row value} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {![string is double -strict $value]} { return 0 }
    expr {($low eq "" || $value >= $low) && ($high eq "" || $value <= $high)}
}

proc limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} { return "$low to $high" }
    if {$low ne ""} { return ">= $low" }
    return "<= $high"
}

proc fmt {value} {
    if {![string is double -strict $value]} { return $value }
    if {abs($value) >= 100} { return [format %.0f $value] }
    return [format %.4g $value]
}

proc check_run {key folder status} {
    set problems {}
    if {$status != 0} { lappend problems "exit code $status" }
    lappend problems {*}[log_problems $folder]
    set values [folder_figures $folder]
    foreach name [bench_figures [lindex $key 1]] {
        if {![dict exists $values $name]} { lappend problems "no figure $name" }
    }
    dict set ::results $key [dict create folder $folder values $values problems $problems]
    puts "[join $key { }]: [expr {$problems eq {} ? {ran} : "FAILED: [join $problems {; }]"}]"
}

# SIGNOFF RUNS
# The deck at tt is the template. The run at ss_cold is signoff's own figure for the agreement check.
file delete -force $out
file mkdir $out/signoff
set results {}
foreach bench $benches {
    submit "signoff sim $config $bench --corner tt --samples 0 > $out/signoff/$bench.tt.log" \
        [list template_done $bench]
    submit "signoff sim $config $bench --corner ss_cold --samples 0 --out $out/signoff/$bench > $out/signoff/$bench.ss_cold.log" \
        [list reference_done $bench]
}
proc template_done {bench status} {
    if {$status != 0} { dict set ::results [list template $bench 4] [dict create folder "" values {} problems [list "signoff sim at tt, exit code $status"]] }
}
proc reference_done {bench status} {
    check_run [list signoff $bench 4] $::out/signoff/$bench/spec/$bench/ss_cold $status
}
drain

# CROSSING RUN
# A copy of the template with the kit's sections, temperature, supply and trim rewritten.
proc crossing {name bench code} {
    set key [list $name $bench $code]
    if {[dict exists $::results $key]} { return }
    if {[dict exists $::results [list template $bench 4]]} {
        dict set ::results $key [dict create folder "" values {} problems [list "no template at tt"]]
        return
    }
    set template build/signoff/$::config_name.sim.$bench/spec/$bench/tt
    set folder $::out/$name/$bench.code$code
    file mkdir $folder
    lassign [dict get $::crossings $name] process res cap hbt temp vdd
    if {[catch {
        set text [fileutil::cat $template/run.sp]
        set edits [list \
            {(?n)^\* run at .*$} "* crossing $name, $process, $vdd V, $temp C, res $res, cap $cap, hbt $hbt, code $code" \
            {(cornerMOS[lh]v\.lib) mos_tt} "\\1 mos_$process" \
            {(cornerRES\.lib) res_typ} "\\1 res_$res" \
            {(cornerCAP\.lib) cap_typ} "\\1 cap_$cap" \
            {(cornerHBT\.lib) hbt_typ} "\\1 hbt_$hbt" \
            {(cornerDIO\.lib) dio_tt} "\\1 dio_$process" \
            {(?n)^\.temp \S+$} ".temp $temp" \
            {(?n)^\.param vdd=\S+$} ".param vdd=$vdd" \
            {(?n)^\.param tcorner=\S+$} ".param tcorner=$temp"]
        if {$code != 4} {
            lappend edits {(?n)^\.param code=\S+( |$)} ".param code=$code\\1"
        }
        foreach {pattern replacement} $edits {
            if {[regsub -all $pattern $text $replacement text] == 0} { error "no match for $pattern" }
        }
        if {[regexp {\.lib \S+ \w+_(tt|typ)\s} $text]} { error "a typical section is left" }
        fileutil::writeFile $folder/run.sp $text
        file copy $template/cells.spice $folder/
        file copy build/signoff/$::config_name.sim.$bench/spice/.spiceinit $folder/
        set run "cd $folder && SPICE_USERINIT_DIR=. PDK=ihp-sg13g2 stdbuf -oL ngspice -b run.sp > run.log 2>&1"
        set post [post_command $template]
        set commands [list $run]
        if {$post ne ""} { lappend commands "SIGNOFF_DIR=[file normalize $folder] bash -e -o pipefail -c '$post' > $folder/post.log 2>&1" }
        fileutil::writeFile $folder/run.cmd [join $commands \n]\n
    } message]} {
        dict set ::results $key [dict create folder $folder values {} problems [list "deck not written: $message"]]
        puts "[join $key { }]: FAILED: $message"
        return
    }
    dict set ::results $key {}
    submit $run [list crossing_done $key $folder $post]
}
proc crossing_done {key folder post status} {
    if {$status == 0 && $post ne ""} {
        set status [catch {exec env SIGNOFF_DIR=[file normalize $folder] bash -e -o pipefail -c $post > $folder/post.log 2>@1}]
    }
    check_run $key $folder $status
}

proc value {key name} {
    if {![dict exists $::results $key values $name]} { return "" }
    dict get $::results $key values $name
}

# CODE 4 AT EVERY CROSSING
foreach name $swept {
    foreach bench $benches { crossing $name $bench 4 }
}
drain

# TRIM EXTREMES
# At the worst crossing of each block, and for p1db at ff_cold and ss_cold besides.
proc worst {bench name sense} {
    set best ""
    foreach crossing $::swept {
        set value [value [list $crossing $bench 4] $name]
        if {$value eq ""} { continue }
        if {$best eq "" || ($sense eq "max" ? $value > $best_value : $value < $best_value)} {
            set best $crossing
            set best_value $value
        }
    }
    return $best
}
proc slowest_bias {} {
    set times {}
    foreach crossing $::swept {
        set settle [lmap name {t_settle1_us t_settle2_us} { value [list $crossing bias 4] $name }]
        if {"" ni $settle} { lappend times [list $crossing [tcl::mathfunc::max {*}$settle]] }
    }
    lindex [lsort -real -decreasing -index 1 $times] 0 0
}
set trims [list $p1db [worst $p1db vce_max_v max] $p1db [worst $p1db ip1db_dbm min] $p1db ff_cold $p1db ss_cold \
    $sparam [worst $sparam $s21 min]]
if {$variant ne "lna_step"} { lappend trims function [worst function gain_db min] bias [slowest_bias] }
set trims [concat {*}[lmap {bench name} $trims { if {$bench ni $benches} continue; list $bench $name }]]
foreach {bench name} $trims {
    if {$name eq ""} { continue }
    foreach code {0 7} { crossing $name $bench $code }
}
drain

# TABLE
set revision [exec git rev-parse --short HEAD]
if {[exec git status --porcelain -- design benches scripts signoff Makefile] ne ""} { append revision " with uncommitted changes" }
# The netlist is the one signoff wrote for the templates, lna_core extracted or not.
set netlist "the schematic"
foreach cells [glob -nocomplain build/signoff/$config_name.sim.*/spec/*/tt/cells.spice] {
    if {[string match "*lna_core, extracted by Magic*" [fileutil::cat $cells]]} {
        set netlist "lna_core extracted by Magic, with the wiring inductance estimates of lna"
    }
}
set lines [list "# Crossing runs of $config_name" "" "Made by `make crossings` on revision $revision, on $netlist." ""]
lappend lines "| crossing | mos | res | cap | hbt | temp (C) | vdd (V) |" "|---|---|---|---|---|---|---|"
dict for {name corner} $crossings { lappend lines "| $name | [join $corner { | }] |" }

lappend lines "" "## Runs" "" "| crossing | bench | code | figures | limits | folder |" "|---|---|---|---|---|---|"
set failed {}
set worst_rows {}
dict for {key result} $results {
    lassign $key name bench code
    if {$name in {template signoff}} {
        if {[dict get $result problems] ne {}} { lappend failed "$name $bench: [join [dict get $result problems] {; }]" }
        continue
    }
    if {[dict get $result problems] ne {}} {
        lappend failed "$name $bench code $code: [join [dict get $result problems] {; }]"
        lappend lines "| $name | $bench | $code | did not run | missed | [dict get $result folder] |"
        continue
    }
    set shown {}
    set missed {}
    foreach row [bench_rows $bench] {
        set figure [lindex [split [dict get $row figure] .] 1]
        set value [value $key $figure]
        set label [dict get $row name]
        if {![dict get $row stretch]} { lappend shown "$label [fmt $value]" }
        if {![met $row $value]} {
            lappend missed "$label [fmt $value] ([limit $row][expr {[dict get $row stretch] ? ", stretch" : ""}])"
        }
        set old [expr {[dict exists $worst_rows $label] ? [dict get $worst_rows $label] : {}}]
        set sign [expr {[dict get $row min] ne "" ? 1 : -1}]
        if {$old eq {} || $sign * $value < $sign * [lindex $old 0]} {
            dict set worst_rows $label [list $value "$name code $code" $row]
        }
    }
    if {[dict exists $extra $bench]} {
        foreach figure [dict get $extra $bench] { lappend shown "$figure [fmt [value $key $figure]]" }
    }
    set verdict [expr {$missed eq {} ? "met" : "missed: [join $missed {, }]"}]
    lappend lines "| $name | $bench | $code | [join $shown {, }] | $verdict | [dict get $result folder] |"
}

lappend lines "" "## Worst case of each row" "" "| row | limit | worst | run | met |" "|---|---|---|---|---|"
dict for {label worst} $worst_rows {
    lassign $worst value where row
    set kind [expr {[dict get $row stretch] ? " (stretch)" : ""}]
    lappend lines "| $label$kind | [limit $row] [dict get $row unit] | [fmt $value] | $where | [expr {[met $row $value] ? "met" : "missed"}] |"
}

# TRIM EXTREMES OF THE HEADROOM
# Review finding E1: p1db at ff_cold and ss_cold with every code run, and the least
# collector-base voltage of each stage over every p1db run.
set e1 {ip1db_dbm vce_max_v vcb_min1_v vcb_min2_v vcb_idle1_v vcb_idle2_v}
lappend lines "" "## Headroom at the trim extremes" "" "| crossing | code | [join $e1 { | }] |" "|---|---|[string repeat ---| [llength $e1]]"
foreach name {ff_cold ss_cold} {
    foreach code {0 4 7} {
        set key [list $name $p1db $code]
        if {![dict exists $results $key values]} { continue }
        set shown [lmap figure $e1 { fmt [value $key $figure] }]
        if {[dict get $results $key problems] ne {}} { set shown [lrepeat [llength $e1] "did not run"] }
        lappend lines "| $name | $code | [join $shown { | }] |"
    }
}
lappend lines "" "| figure | least over every p1db run | run |" "|---|---|---|"
foreach figure {vcb_min1_v vcb_min2_v vcb_idle1_v vcb_idle2_v} {
    set least {}
    dict for {key result} $results {
        lassign $key name bench code
        if {$bench ne $p1db || $name in {template signoff}} continue
        set value [value $key $figure]
        if {$value ne "" && ($least eq {} || $value < [lindex $least 0])} { set least [list $value "$name code $code"] }
    }
    lappend lines "| $figure | [fmt [lindex $least 0]] | [lindex $least 1] |"
}

# AGREEMENT WITH SIGNOFF AT SS_COLD
# The same deck and sections, so the figures should agree to the printed digits.
lappend lines "" "## Agreement with signoff at ss_cold" "" "| figure | signoff | crossings | difference |" "|---|---|---|---|"
set disagree 0
foreach bench $benches {
    foreach figure [bench_figures $bench] {
        set theirs [value [list signoff $bench 4] $figure]
        set ours [value [list ss_cold $bench 4] $figure]
        if {$theirs eq "" || $ours eq ""} {
            set difference "not compared"
            incr disagree
        } else {
            set difference [format %.2g [expr {$ours - $theirs}]]
            if {abs($ours - $theirs) > 1e-3 * max(abs($theirs), 1e-9)} { incr disagree }
        }
        lappend lines "| $bench.$figure | [fmt $theirs] | [fmt $ours] | $difference |"
    }
}

lappend lines "" "## Runs that did not run" ""
if {$failed eq {}} { lappend lines "None." }
foreach line $failed { lappend lines "- $line" }
fileutil::writeFile $out/table.md [join $lines \n]\n
puts "crossings: table in $out/table.md"

if {$failed ne {} || $disagree} {
    puts stderr "crossings: [llength $failed] runs failed, $disagree figures differ from signoff at ss_cold"
    exit 1
}
