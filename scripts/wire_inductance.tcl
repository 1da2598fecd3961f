# WIRE INDUCTANCE
# Partial self-inductance of a straight rectangular wire after Grover,
# L = 2e-7 l (ln(2l/(w+t)) + 0.5 + (w+t)/(3l)), which ignores the coupling to the other side.
proc wire_ph {length width thickness} {
    set l [expr {$length * 1e-6}]
    set wt [expr {($width + $thickness) * 1e-6}]
    return [expr {2e-7 * $l * (log(2.0 * $l / $wt) + 0.5 + $wt / (3.0 * $l)) * 1e12}]
}

if {[llength $argv] == 0 || [llength $argv] % 4 != 0} {
    puts stderr "usage: tclsh scripts/wire_inductance.tcl NAME LENGTH_UM WIDTH_UM THICKNESS_UM ..."
    exit 2
}
foreach {name length width thickness} $argv {
    foreach value [list $length $width $thickness] {
        if {![string is double -strict $value] || $value <= 0} {
            puts stderr "wire_inductance: $name has a size that is not a positive number: $value"
            exit 2
        }
    }
    puts [format "%s = %.1f pH (%.1f um long, %.2f um wide, %.2f um thick)" $name [wire_ph $length $width $thickness] $length $width $thickness]
}
