# Reads what the glue needs of a signoff configuration, and of the files it includes.
# A line that this reader does not understand is an error, never skipped.
namespace eval config {}

# VALUES
# One TOML value from position at of text: {value next}. Strings lose their quotes, arrays
# become lists, inline tables dicts; numbers and true or false stay as written.
proc config::value {text at} {
    set at [config::blank $text $at]
    set first [string index $text $at]
    if {$first eq "\""} {
        set value ""
        incr at
        while {1} {
            set char [string index $text $at]
            if {$char eq ""} { error "a string does not end" }
            incr at
            if {$char eq "\""} { return [list $value $at] }
            if {$char eq "\\"} {
                set escaped [string index $text $at]
                incr at
                append value [string map {n \n t \t} $escaped]
                continue
            }
            append value $char
        }
    }
    if {$first eq "\[" || $first eq "\{"} {
        set close [expr {$first eq "\[" ? "\]" : "\}"}]
        set items {}
        incr at
        while {1} {
            set at [config::blank $text $at]
            if {[string index $text $at] eq $close} { return [list $items [incr at]] }
            if {$first eq "\{"} {
                if {![regexp {\A\s*([A-Za-z_][\w-]*)\s*=} [string range $text $at end] match key]} {
                    error "an inline table has no key at '[string range $text $at [expr {$at + 20}]]'"
                }
                incr at [string length $match]
                lappend items $key
            }
            lassign [config::value $text $at] item at
            lappend items $item
            set at [config::blank $text $at]
            set char [string index $text $at]
            if {$char eq ","} { incr at; continue }
            if {$char ne $close} { error "expected , or $close at '[string range $text $at [expr {$at + 20}]]'" }
        }
    }
    if {[regexp {\A[-+]?[\w.]+(?:[eE][-+]\d+)?} [string range $text $at end] word]} {
        if {![string is double -strict $word] && $word ni {true false}} {
            error "'$word' is no number, string, list or table"
        }
        return [list $word [expr {$at + [string length $word]}]]
    }
    error "no value at '[string range $text $at [expr {$at + 20}]]'"
}

proc config::blank {text at} {
    while {[string is space -strict [string index $text $at]]} { incr at }
    return $at
}

# The line without a comment that starts outside a string.
proc config::uncommented {line} {
    set quoted 0
    for {set i 0} {$i < [string length $line]} {incr i} {
        set char [string index $line $i]
        if {$char eq "\\" && $quoted} { incr i; continue }
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$char eq "#" && !$quoted} { return [string range $line 0 [expr {$i - 1}]] }
    }
    return $line
}

# Brackets opened and not closed, outside strings.
proc config::open_brackets {text} {
    set depth 0
    set quoted 0
    for {set i 0} {$i < [string length $text]} {incr i} {
        set char [string index $text $i]
        if {$char eq "\\" && $quoted} { incr i; continue }
        if {$char eq "\""} { set quoted [expr {!$quoted}] }
        if {$quoted} { continue }
        if {$char in {[ \{}} { incr depth }
        if {$char in {] \}}} { incr depth -1 }
    }
    return $depth
}

# TABLES
# Every table of the file and its includes, in reading order, as {header dict} pairs. Keys
# outside any table go under the header "".
proc config::tables {path} {
    if {![file isfile $path]} { error "$path: missing" }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set tables {}
    set header ""
    set entries {}
    for {set number 0} {$number < [llength $lines]} {incr number} {
        set line [string trim [config::uncommented [lindex $lines $number]]]
        if {$line eq ""} { continue }
        if {[regexp {^\[\[?\s*([\w.-]+)\s*\]\]?$} $line -> name]} {
            lappend tables $header $entries
            set header $name
            set entries {}
            continue
        }
        if {![regexp {^([A-Za-z_][\w-]*)\s*=\s*(.*)$} $line -> key text]} {
            error "$path:[expr {$number + 1}]: cannot read '$line'"
        }
        set start $number
        while {[config::open_brackets $text] > 0 && $number + 1 < [llength $lines]} {
            incr number
            append text " " [string trim [config::uncommented [lindex $lines $number]]]
        }
        if {[catch {config::value $text 0} parsed]} {
            error "$path:[expr {$start + 1}]: $parsed"
        }
        lassign $parsed value next
        if {[string trim [string range $text $next end]] ne ""} {
            error "$path:[expr {$start + 1}]: cannot read '[string range $text $next end]' after the value of $key"
        }
        if {$header eq "" && $key eq "include"} {
            foreach included [expr {[string match {\[*} [string trim $text]] ? $value : [list $value]}] {
                lappend tables {*}[config::tables $included]
            }
            continue
        }
        dict set entries $key $value
    }
    lappend tables $header $entries
    return $tables
}

# NAMES AND ROWS
# A dict of corners (names), benches (names), drawn (cell layout pairs), osdi (files) and
# rows (dicts with name figure min max unit stretch at corners samples).
proc config::load {path} {
    set found [dict create corners {} benches {} drawn {} osdi {} rows {}]
    foreach {header entries} [config::tables $path] {
        if {$header in {corner bench cell spec} && ![dict exists $entries name]} {
            error "$path: a \[\[$header\]\] has no name"
        }
        switch -- $header {
            corner { dict lappend found corners [dict get $entries name] }
            bench { dict lappend found benches [dict get $entries name] }
            cell {
                if {[dict exists $entries layout]} {
                    dict lappend found drawn [dict get $entries name] [dict get $entries layout]
                }
            }
            spice {
                if {[dict exists $entries osdi]} { dict set found osdi [dict get $entries osdi] }
            }
            spec {
                set row [dict merge {name "" figure "" min "" max "" unit "" stretch false at {} corners {} samples 0} $entries]
                dict lappend found rows [dict filter $row key name figure min max unit stretch at corners samples]
            }
        }
    }
    return $found
}

# The limit as the tables print it.
proc config::limit {row} {
    set low [dict get $row min]
    set high [dict get $row max]
    if {$low ne "" && $high ne ""} { return "$low to $high" }
    if {$low ne ""} { return ">= $low" }
    if {$high ne ""} { return "<= $high" }
    return "no limit"
}
