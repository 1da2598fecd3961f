#!/usr/bin/env tclsh
# Usage: tclsh scripts/bench_runs.tcl ?--names-only? CONFIG OUT CORNERS BENCH ?BENCH ...?
# CORNERS is one word, names split by spaces or commas. SIGNOFF and JOBS come from the environment.
# --names-only checks the corner and bench names and runs nothing, so that make can name a typing
# slip before it builds the GDS and the model.
source [file join [file dirname [info script]] config_read.tcl]

proc fail {message {code 2}} {
    puts stderr "bench_runs: $message"
    exit $code
}

set names_only [expr {[lindex $argv 0] eq "--names-only"}]
if {$names_only} { set argv [lrange $argv 1 end] }
lassign $argv config out corner_list
set benches [lrange $argv 3 end]
if {$config eq "" || $out eq ""} {
    fail "usage: bench_runs.tcl CONFIG OUT CORNERS BENCH ?BENCH ...?"
}
set signoff [expr {[info exists env(SIGNOFF)] && $env(SIGNOFF) ne "" ? $env(SIGNOFF) : "signoff"}]
if {[info exists env(JOBS)] && $env(JOBS) ne ""} {
    set jobs $env(JOBS)
} elseif {[catch {exec nproc} jobs]} {
    set jobs 1
}
if {![string is integer -strict $jobs] || $jobs < 1} { fail "JOBS is '$jobs', not a number of cores" }

# NAMES
# All checked before the first bench starts; exit 2.
if {[catch {config::load $config} settings]} { fail [lindex [split $settings \n] 0] }
set corners [lsearch -all -inline -not [split [string map {, " "} $corner_list]] ""]
if {![llength $corners]} { fail "no corner given; the corners of $config are [join [dict get $settings corners] {, }]" }
if {![llength $benches]} { fail "no bench given; the benches of $config are [join [dict get $settings benches] {, }]" }
foreach corner $corners {
    if {$corner ni [dict get $settings corners]} {
        fail "no corner '$corner' in $config; its corners are [join [dict get $settings corners] {, }]"
    }
}
foreach bench $benches {
    if {$bench ni [dict get $settings benches]} {
        fail "no bench '$bench' in $config; its benches are [join [dict get $settings benches] {, }]"
    }
}
# A name given twice runs once.
set corners [dict keys [dict create {*}[concat {*}[lmap name $corners { list $name 1 }]]]]
set benches [dict keys [dict create {*}[concat {*}[lmap name $benches { list $name 1 }]]]]
if {$names_only} { exit 0 }

# INPUTS
if {[auto_execok [lindex $signoff 0]] eq ""} { fail "[lindex $signoff 0] is not on PATH" }
set inputs [dict values [dict get $settings drawn]]
lappend inputs {*}[dict get $settings osdi]
foreach input $inputs {
    if {[regexp {[*$]} $input]} { continue }
    if {![file isfile $input]} { fail "$input missing, which $config names (make gds model builds it)" }
}

# RUNS OF A BENCH
# One run for each set of conditions that its rows ask for, at each corner, without mismatch rows.
proc bench_rows {bench} {
    set found {}
    foreach row [dict get $::settings rows] {
        if {[dict get $row samples] == 0 && [string tolower [lindex [split [dict get $row figure] .] 0]] eq [string tolower $bench]} {
            lappend found $row
        }
    }
    return $found
}
proc bench_runs {bench} {
    set conditions {}
    foreach row [bench_rows $bench] {
        set count 1
        dict for {name values} [dict get $row at] { set count [expr {$count * [llength $values]}] }
        dict set conditions [dict get $row at] $count
    }
    set runs [tcl::mathop::+ 0 {*}[dict values $conditions]]
    return [expr {max(1, $runs) * [llength $::corners]}]
}

# ORDER
# Rough seconds of one run at tt, for the order alone: the longest start first, so that no long
# run starts last. A bench not listed counts as 100 s.
set cost {blocker 240 p1db 200 model_large 80 kick 90 off_input 50 neutralization 47 function 26 sparam 25 sparam_off 18 trim 12 model 10 bias 4 noise 2 coil 1}
# ngspice processes that a command bench starts at once, whatever -j says.
set wide {model_large 6}
set queue [lsort -stride 2 -index 1 -integer -decreasing [concat {*}[lmap bench $benches {
    list $bench [expr {[dict exists $cost $bench] ? [dict get $cost $bench] : 100}]
}]]]
set queue [dict keys $queue]

# POOL
# One signoff sim a bench, its output in OUT/BENCH.log; a bench takes a core a run.
file mkdir $out
set free $jobs
set running 0
set results {}
set started [clock milliseconds]

proc start_next {} {
    while {$::free > 0 && [llength $::queue]} {
        set ::queue [lassign $::queue bench]
        set runs [bench_runs $bench]
        set cores [expr {min(max($runs, [dict exists $::wide $bench] ? [dict get $::wide $bench] : 1), $::free)}]
        incr ::free -$cores
        incr ::running
        file delete -force [file join $::out $bench] [file join $::out $bench.log]
        set log [open [file join $::out $bench.log] w]
        set command [list {*}$::signoff sim $::config $bench --corner [join $::corners ,] --samples 0 -j $cores --out [file join $::out $bench]]
        puts $log "\$ [join $command]"
        flush $log
        if {[catch {open |[concat $command [list << "" 2>@1]] r} channel]} {
            puts $log $channel
            close $log
            ended $bench 1 $cores [clock milliseconds]
            continue
        }
        fconfigure $channel -blocking 0
        fileevent $channel readable [list output $bench $channel $log $cores [clock milliseconds]]
        puts "start  $bench, [plural $runs run] on [plural $cores core]"
        flush stdout
    }
}

proc plural {count word {words ""}} {
    if {$count == 1} { return "$count $word" }
    return "$count [expr {$words eq "" ? "${word}s" : $words}]"
}

proc output {bench channel log cores since} {
    puts -nonewline $log [read $channel]
    if {![eof $channel]} { return }
    fconfigure $channel -blocking 1
    set status 0
    if {[catch {close $channel} message options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : 1}]
        if {[lindex $code 0] ne "CHILDSTATUS"} { puts $log $message }
    }
    close $log
    ended $bench $status $cores $since
}

# A bench passes when signoff passes it and it printed a figure.
proc ended {bench status cores since} {
    set seconds [expr {([clock milliseconds] - $since) / 1000.0}]
    set text [read_file [file join $::out $bench.log]]
    set figures [run_figures $bench]
    set why ""
    if {$status != 0} {
        set why [failure $text]
    } elseif {![dict size $figures]} {
        set status 1
        set why "no figure printed"
    }
    dict set ::results $bench [dict create status $status seconds $seconds figures $figures verdicts [verdicts $text]]
    if {$status == 0} {
        puts "pass   $bench after [format %.0f $seconds] s"
    } else {
        puts "FAIL   $bench after [format %.0f $seconds] s: $why (log [file join $::out $bench.log])"
    }
    flush stdout
    incr ::free $cores
    incr ::running -1
    start_next
    if {$::running == 0 && ![llength $::queue]} { set ::done 1 }
}

proc read_file {path} {
    if {![file isfile $path]} { return "" }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# The first line of signoff's output that says what went wrong.
proc failure {text} {
    foreach pattern {{^SIGNOFF ERROR} {runs? failed|: ngspice:|no such file} {^row \S+, (missed|not measured)} {.}} {
        foreach line [split $text \n] {
            if {[regexp $pattern $line] && ![string match {$ *} $line]} {
                return [string range [string trim $line] 0 199]
            }
        }
    }
    return "exit code without output"
}

# Row verdicts as signoff prints them: row NAME, met on the schematic: ...
proc verdicts {text} {
    set found {}
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), ([a-z]+(?: [a-z]+)?)(?: on the schematic)?: } $line -> name status]} {
            dict set found $name $status
        }
    }
    return $found
}

# FIGURES
# Every "name = number" line of a run's logs, read as signoff reads them: {point {name values}}.
proc run_figures {bench} {
    set found {}
    set folder [file join $::out $bench spec $bench]
    foreach point [lsort -dictionary [glob -nocomplain -type d -directory $folder -tails *]] {
        set values {}
        foreach log {run.log post.log command.log} {
            foreach line [split [read_file [file join $folder $point $log]] \n] {
                if {[regexp {^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$} $line -> name value rest]
                        && [string trim $rest] ne "bytes."} {
                    regsub {,-?0\.0*e\+00$} $value "" value
                    dict lappend values [string tolower $name] $value
                }
            }
        }
        if {[dict size $values]} { dict set found $point $values }
    }
    return $found
}

start_next
if {$running} { vwait done }

# TABLE
proc fmt {value} {
    if {![string is double -strict $value]} { return $value }
    if {$value != 0 && (abs($value) >= 1e6 || abs($value) < 1e-3)} { return [format %.4g $value] }
    if {abs($value) >= 100} { return [format %.0f $value] }
    return [format %.4g $value]
}
proc cell {values} {
    if {[llength $values] <= 3} { return [join [lmap value $values { fmt $value }] {, }] }
    set numbers [lsearch -all -inline -not -regexp $values {[^-+0-9.eE]}]
    if {[llength $numbers] != [llength $values]} { return [join [lmap value $values { fmt $value }] {, }] }
    return "[fmt [tcl::mathfunc::min {*}$numbers]] to [fmt [tcl::mathfunc::max {*}$numbers]] ([llength $values] values)"
}
# A run folder is its corner, then any conditions: tt_code_0 is "tt code 0".
proc point_label {point} {
    foreach corner $::corners {
        if {$point eq $corner} { return $corner }
        if {[string match ${corner}_* $point]} {
            return "$corner [string map {_ " "} [string range $point [string length $corner]+1 end]]"
        }
    }
    return [string map {_ " "} $point]
}
# Sort key of a run folder: its corner's place, the plain run first, then by name.
proc point_key {point} {
    foreach corner $::corners {
        if {$point eq $corner} { return [format "%03d 0 %s" [lsearch $::corners $corner] $point] }
        if {[string match ${corner}_* $point]} { return [format "%03d 1 %s" [lsearch $::corners $corner] $point] }
    }
    return [format "%03d 1 %s" [llength $::corners] $point]
}

set points {}
dict for {bench result} $results {
    lappend points {*}[dict keys [dict get $result figures]]
}
set points [lmap pair [lsort -dictionary -index 0 [lmap point [lsort -unique $points] { list [point_key $point] $point }]] {
    lindex $pair 1
}]

set lines [list [list bench figure {*}[lmap point $points { point_label $point }] rows]]
foreach bench $benches {
    if {![dict exists $results $bench]} { continue }
    set result [dict get $results $bench]
    set figures [dict get $result figures]
    # Figures in the order the logs print them.
    set ordered {}
    dict for {point values} $figures {
        foreach name [dict keys $values] { if {$name ni $ordered} { lappend ordered $name } }
    }
    if {![llength $ordered]} {
        lappend lines [list $bench "no figure" {*}[lrepeat [llength $points] ""] ""]
        continue
    }
    set rows [bench_rows $bench]
    foreach name $ordered {
        set cells {}
        foreach point $points {
            if {[dict exists $figures $point $name]} {
                lappend cells [cell [dict get $figures $point $name]]
            } else {
                lappend cells ""
            }
        }
        set judged {}
        foreach row $rows {
            if {[string tolower [lindex [split [dict get $row figure] .] end]] ne $name} { continue }
            set words "[dict get $row name] [config::limit $row]"
            if {[dict get $row unit] ne ""} { append words " [dict get $row unit]" }
            dict for {condition values} [dict get $row at] { append words ", at $condition [join $values {, }]" }
            if {[dict get $row stretch] eq "true"} { append words ", stretch" }
            set verdict [expr {[dict exists $result verdicts [dict get $row name]] ? [dict get $result verdicts [dict get $row name]] : "no verdict"}]
            lappend judged "$words: $verdict"
        }
        lappend lines [list $bench $name {*}$cells [join $judged {; }]]
    }
}

# Padded columns read in a terminal and as markdown.
set widths {}
foreach line $lines {
    foreach cell $line index [lsearch -all $line *] {
        set width [string length $cell]
        if {$index >= [llength $widths]} { lappend widths $width } elseif {$width > [lindex $widths $index]} { lset widths $index $width }
    }
}
set last [expr {[llength $widths] - 1}]
set table {}
foreach line $lines number [lsearch -all $lines *] {
    set padded [lmap cell $line width $widths { format %-*s $width $cell }]
    lset padded $last [string trimright [lindex $padded $last]]
    lappend table "| [join $padded { | }] |"
    if {$number == 0} {
        lappend table "|[join [lmap width $widths { string repeat - [expr {$width + 2}] }] |]|"
    }
}

# DRAWN CELLS
# Which netlist of each drawn cell the benches simulated.
set notes {}
foreach {cell layout} [dict get $settings drawn] {
    set extracted {}
    set schematic {}
    set without {}
    foreach bench $benches {
        set netlists [file join $out $bench netlists]
        if {![file isdirectory $netlists]} { continue }
        if {[file isfile $netlists/$cell.spice]} {
            set first [lindex [split [read_file $netlists/$cell.spice] \n] 0]
            if {[string match -nocase "*extracted by magic*" $first]} { lappend extracted $bench } else { lappend schematic $bench }
        } elseif {[file isfile $netlists/$cell.schematic.spice]} {
            lappend schematic $bench
        } else {
            lappend without $bench
        }
    }
    set words {}
    if {![llength $extracted] && ![llength $schematic] && ![llength $without]} { continue }
    if {[llength $extracted]} {
        lappend words "$cell is simulated from Magic's extraction of the drawn core, $layout, in [join $extracted {, }]"
    }
    if {[llength $schematic]} { lappend words "from its schematic in [join $schematic {, }]" }
    if {[llength $without]} { lappend words "[join $without {, }] [expr {[llength $without] == 1 ? "holds" : "hold"}] no $cell" }
    lappend notes "[join $words {; }]."
    if {[llength $extracted]} {
        lappend notes "The row verdicts are signoff's. Its lines say \"on the schematic\" in the benches with the extracted core too."
    }
}

set failed {}
dict for {bench result} $results {
    if {[dict get $result status] != 0} { lappend failed $bench }
}
set seconds [expr {([clock milliseconds] - $started) / 1000}]
set verdict "[plural [llength $benches] bench benches] at [join $corners {, }]: [expr {[llength $benches] - [llength $failed]}] passed"
if {[llength $failed]} { append verdict ", [llength $failed] failed ([join $failed {, }])" }
append verdict ", in $seconds s. Runs in $out, this table in [file join $out table.md]."
lappend notes $verdict

set channel [open [file join $out table.md] w]
puts $channel [join $table \n]
puts $channel ""
puts $channel [join $notes \n]
close $channel
puts ""
puts [join $table \n]
puts ""
puts [join $notes \n]
exit [expr {[llength $failed] ? 1 : 0}]
