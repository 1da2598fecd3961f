#!/usr/bin/env tclsh
# Usage: tclsh scripts/results_table.tcl VALUES_CSV README ?CONFIG?
# A missing or broken input stops the script with one line on stderr, before README is written.
package require csv
source [file join [file dirname [info script]] config_read.tcl]

proc fail {message} {
    puts stderr "results_table: $message"
    exit 1
}

proc read_file {path what} {
    if {![file exists $path]} { fail "$path missing; $what" }
    if {![file isfile $path] || [catch {open $path} channel]} { fail "$path cannot be read; $what" }
    set text [read $channel]
    close $channel
    return $text
}

proc main {values_file readme_file config} {
    # LIMITS
    # Rows come from the locked limits and the project's configuration, in that order.
    if {[catch {config::load $config} settings]} { fail [lindex [split $settings \n] 0] }
    set corners [dict get $settings corners]
    set rows [dict get $settings rows]

    # VALUES
    set expected {row where value unit netlist}
    set lines [split [string trimright [read_file $values_file "signoff run $config writes it"] \n] \n]
    if {![llength $lines] || [string trim [lindex $lines 0]] eq ""} { fail "$values_file is empty" }
    set header [csv::split [string trimright [lindex $lines 0] \r]]
    if {$header ne $expected} {
        fail "$values_file has the columns [join $header {, }], not [join $expected {, }]"
    }
    if {[llength $lines] < 2} { fail "$values_file holds no value, only its header" }
    set values [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split [string trimright $line \r]]
        if {[llength $fields] != [llength $expected]} {
            fail "$values_file:$number: [llength $fields] fields, not [llength $expected]"
        }
        lassign $fields row where value unit netlist
        if {![string is double -strict $value]} { fail "$values_file:$number: the value of $row is '$value', not a number" }
        if {$netlist ne "schematic"} {
            fail "$values_file:$number: $row at $where is from '$netlist', not the schematic"
        }
        dict lappend values $row [list $where $value]
    }

    # BOUND FLAGS
    # A row named after another with _bound flags each of its values: 1 for a lower bound.
    set bounds [dict create]
    foreach row $rows {
        set name [dict get $row name]
        if {![string match *_bound $name] || ![dict exists $values $name]} { continue }
        set target [string range $name 0 end-6]
        foreach pair [dict get $values $name] {
            lassign $pair where flag
            if {$flag != 0 && $flag != 1} { fail "$values_file: $name at $where is $flag, not a bound flag of 0 or 1" }
            if {$flag == 1} { dict set bounds [list $target $where] 1 }
        }
    }

    # TABLE
    proc fmt {value {bound 0}} {
        if {abs($value) >= 100} { set text [format %.0f $value] } else { set text [format %.4g $value] }
        if {$bound} { return "above $text" }
        return $text
    }
    set lines {}
    lappend lines "| row | limit | unit | [join $corners { | }] |"
    lappend lines "|[string repeat {---|} [expr {3 + [llength $corners]}]]"
    foreach row $rows {
        set name [dict get $row name]
        set limit [config::limit $row]
        if {![dict exists $values $name]} {
            lappend lines "| $name | $limit | [dict get $row unit] | [join [lrepeat [llength $corners] {not measured}] { | }] |"
            continue
        }
        set cells {}
        set samples {}
        foreach corner $corners { dict set cells $corner "" }
        # A row with a trim code shows each code's value in its corner's cell.
        set codes {}
        foreach pair [dict get $values $name] {
            lassign $pair where value
            set bound [dict exists $bounds [list $name $where]]
            set corner [lindex $where 0]
            if {$corner ni $corners} {
                fail "$values_file: $name at '$where' names no corner of the table"
            }
            set code ""
            if {[regexp {code=(\d+)(\.0*)?(\s|$)} $where -> code]} { lappend codes $code }
            if {[string match "* sample*" $where]} {
                lappend samples [list $value $bound]
            } elseif {$code ne ""} {
                set shown [dict get $cells $corner]
                dict set cells $corner [string trimleft "$shown, code $code: [fmt $value $bound]" ", "]
            } else {
                dict set cells $corner [fmt $value $bound]
            }
        }
        if {[llength $samples] > 0} {
            set sorted [lsort -real -index 0 $samples]
            set seeds [expr {$codes eq {} ? "[llength $samples] seeds" : "[llength $samples] runs, codes [join [lsort -unique $codes] {, }]"}]
            dict set cells [lindex $corners 0] "[fmt {*}[lindex $sorted 0]] to [fmt {*}[lindex $sorted end]] ($seeds)"
        }
        set label $name
        if {[dict get $row stretch] eq "true"} { append label " (stretch)" }
        set shown {}
        foreach corner $corners { lappend shown [dict get $cells $corner] }
        lappend lines "| $label | $limit | [dict get $row unit] | [join $shown { | }] |"
    }

    # README SECTION
    set text [read_file $readme_file "it holds the results section"]
    set begin "<!-- results: generated by scripts/results_table.tcl, do not edit -->"
    set end "<!-- results end -->"
    set first [string first $begin $text]
    set last [string first $end $text]
    if {$first < 0 || $last < $first} {
        fail "no results markers in $readme_file"
    }
    set text "[string range $text 0 [expr {$first + [string length $begin] - 1}]]\n[join $lines \n]\n[string range $text $last end]"
    if {[catch {open $readme_file w} channel]} { fail "$readme_file: cannot be written" }
    puts -nonewline $channel $text
    close $channel
}

lassign $argv values_file readme_file config
if {$values_file eq "" || $readme_file eq ""} {
    puts stderr "usage: results_table.tcl VALUES_CSV README ?CONFIG?"
    exit 2
}
if {$config eq ""} { set config signoff/lna.toml }
# Anything not foreseen above still ends in one line.
if {[catch {main $values_file $readme_file $config} message]} { fail [lindex [split $message \n] 0] }
