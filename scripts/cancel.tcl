# cancel.tcl -- how far the auxiliary path cancels the CG pair's channel noise at the output
# (noise bench, post step).
#
#   tclsh scripts/cancel.tcl -with WITH.raw -without WITHOUT.raw [-match GLOB] [-freqs "3.1e9 5e9 7e9"]
#
# WITH.raw, WITHOUT.raw: ASCII rawfiles of the noise bench's two analyses, the amplifier as built
# and with the auxiliary path's output shunted (1 nF from M2's drain d2 to ground, so that M2's
# current no longer reaches s). In each record the output noise power density of the sources
# whose element name (the column name without onoise_, lower case) matches GLOB is summed; the
# default GLOB, n.xdut.xcg.*.nsg13_lv_*, takes the transistors of lna_cg_pair (M1n, M1p) under
# whatever names extraction gives them, and none of its resistors. Generators of an element whose
# total is in the record are not counted twice (scripts/nf.tcl's rule). For each frequency F
#     cg_cancel_<F>_db = 10 log10(P_without / P_with)
# is printed, <F> the frequency in GHz with g for the point (3g1, 5g, 7g). Positive: the
# auxiliary path cancels that noise at the output; negative: it adds to it.
# Fails on a missing or garbled record, a frequency outside a record, no matching source, or
# a matched group without power in a record.

source [file join [file dirname [info script]] nf.tcl]

namespace eval ::cancel {
    variable pattern {}
}

proc ::cancel::key {el} {
    variable pattern
    if {[string match $pattern [string tolower $el]]} {
        return pair
    }
    return other
}

# Summed power density of the matching sources at each of `freqs`.
proc ::cancel::power {path freqs} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    if {![::datafile::isRaw $path]} {
        error "$path: not an ngspice ASCII rawfile (no Title line)"
    }
    set data [::datafile::readRaw $path]
    lassign [::nf::shares $data $freqs ::cancel::key] groups sums ptot
    if {![dict exists $groups pair]} {
        variable pattern
        error "$path: no noise source matches $pattern"
    }
    set p {}
    foreach s [dict get $groups pair] pt $ptot f $freqs {
        set v [expr {$s / 100.0 * $pt}]
        if {!($v > 0)} {
            error "$path: the matched sources carry no power at [format %g $f] Hz"
        }
        lappend p $v
    }
    return $p
}

# 3.1e9 -> 3g1, 5e9 -> 5g, 6.25e9 -> 6g25
proc ::cancel::label {f} {
    set g [string trimright [string trimright [format %.3f [expr {$f / 1e9}]] 0] .]
    if {[string first . $g] < 0} {
        return ${g}g
    }
    return [string map {. g} $g]
}

proc ::cancel::run {argv} {
    variable pattern
    set opts [::datafile::options $argv {
        with {} without {} match n.xdut.xcg.*.nsg13_lv_* freqs {3.1e9 5e9 7e9}
    }]
    if {[dict get $opts file] ne ""} {
        error "unexpected argument [dict get $opts file]: give -with and -without"
    }
    foreach k {with without} {
        if {[dict get $opts $k] eq ""} {
            error "option -$k is missing"
        }
    }
    set pattern [string tolower [dict get $opts match]]
    set freqs {}
    foreach f [dict get $opts freqs] {
        dict set one v $f
        lappend freqs [::datafile::number $one v]
    }
    if {![llength $freqs]} {
        error "option -freqs: no frequency"
    }
    set pw [power [dict get $opts with] $freqs]
    set po [power [dict get $opts without] $freqs]
    set figs {}
    foreach f $freqs a $pw b $po {
        lappend figs cg_cancel_[label $f]_db [expr {10.0 * log10($b / $a)}]
    }
    return [list $figs [list "sources matching [dict get $opts match]; positive: cancelled"]]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::datafile::main {::cancel::run $::argv}
}
