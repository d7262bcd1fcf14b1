# deck.tcl -- shared text helpers for the command benches that write their own ngspice decks
# (scripts/loops.tcl, scripts/model.tcl).

namespace eval ::deck {}

# `text` with each relative .include path made absolute under `root` (the project's root, from
# which the decks' include paths are written).
proc ::deck::absoluteIncludes {text root} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> path]
                && [file pathtype $path] eq "relative"} {
            set line ".include [file join $root $path]"
        }
        lappend out $line
    }
    return [join $out \n]
}
