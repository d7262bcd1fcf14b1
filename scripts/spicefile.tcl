# spicefile.tcl -- shared reading of SPICE netlists for the ledcds scripts (core_wires.tcl,
# merge_fingers.tcl): continuation lines joined, comments dropped, values with their suffixes.

namespace eval ::spicefile {}

# The lines of a SPICE text with `+` continuations joined, blank and comment lines dropped,
# each as {line-number text}.
proc ::spicefile::lines {text} {
    set out {}
    set n 0
    foreach l [split $text \n] {
        incr n
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} {
            continue
        }
        if {[string index $l 0] eq "+" && [llength $out]} {
            lset out end 1 "[lindex $out end 1] [string range $l 1 end]"
            continue
        }
        lappend out [list $n $l]
    }
    return $out
}

# A SPICE value (1.2e-15, 1.2f, 3p, 2meg) in its base unit; an error if it does not read.
proc ::spicefile::value {s} {
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[afpnumkgt])?$} \
            $s -> num suf]} {
        error "not a value: $s"
    }
    set mult [dict create "" 1 a 1e-18 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 \
        g 1e9 t 1e12]
    return [expr {$num * [dict get $mult [string tolower $suf]]}]
}
