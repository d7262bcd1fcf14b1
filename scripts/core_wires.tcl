# core_wires.tcl -- the wiring capacitance of each net between the blocks of the drawn core: the
# core's extracted capacitance on the net less what the blocks' own extractions put on their
# ports of that net.
#
#   tclsh scripts/core_wires.tcl [-core build/extracted/ledcds_core.spice]
#                                [-schematic design/ledcds_core.spice] [-cell ledcds_core]
#                                [-leaves build/extracted] [-nets {x r q s d6 ...}]
#
# The core's netlist is `signoff extract signoff/ledcds_core.toml ledcds_core`; each block's is
# `signoff extract signoff/<block>.toml <block>` (LEAVES/<block>.spice). The schematic's
# subcircuit CELL names, instance by instance, which block port lies on which core net. For
# each net it prints (fF):
#   core_<net>_ff    every C element of the core's netlist with a terminal on the net
#   blocks_<net>_ff  for each instance, every C element of its block's netlist with a terminal
#                    on one of the block's ports on that net, summed over the instances
#   wire_<net>_ff    the difference: what the wires between the blocks add
# An element counts once on a net even when both its terminals lie on it. A missing file, a
# net that the core's netlist or the schematic does not hold, a block netlist without its
# subcircuit, and a C line that does not read as `Cname a b value` fail with a message on
# stderr, before any figure is printed.

namespace eval ::cw {
    variable nets {x r q s d6 vb1n vb1p vb3n vb3p vb2 vb2c vb6 en}
}

source [file join [file dirname [info script]] datafile.tcl]
source [file join [file dirname [info script]] spicefile.tcl]

# The text of a file that must exist (::datafile::lines fails on a missing one).
proc ::cw::slurp {path} {
    return [join [::datafile::lines $path] \n]
}

# The subcircuit CELL of a netlist text: {ports body-lines}; an error if it is not there.
proc ::cw::subckt {text cell path} {
    set in 0
    set ports {}
    set body {}
    foreach nl [::spicefile::lines $text] {
        lassign $nl n l
        set w [split [regsub -all {\s+} $l " "] " "]
        set kw [string tolower [lindex $w 0]]
        if {!$in && $kw eq ".subckt" && [lindex $w 1] eq $cell} {
            set in 1
            foreach p [lrange $w 2 end] {
                if {[string first = $p] < 0} {lappend ports $p}
            }
            continue
        }
        if {$in && $kw eq ".ends"} {
            return [list $ports $body]
        }
        if {$in} {
            lappend body $nl
        }
    }
    error "$path: no subcircuit $cell"
}

# The C elements of body lines: a list of {a b farads}; a C line that does not read fails.
proc ::cw::caps {body path} {
    set out {}
    foreach nl $body {
        lassign $nl n l
        if {[string toupper [string index $l 0]] ne "C"} {
            continue
        }
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 4} {
            error "$path:$n: garbled C line: $l"
        }
        if {[catch {::spicefile::value [lindex $w 3]} c]} {
            error "$path:$n: garbled C line: $l"
        }
        lappend out [list [lindex $w 1] [lindex $w 2] $c]
    }
    return $out
}

# Every net named on the body lines and ports (element terminals: all words after the name
# that are not parameters).
proc ::cw::named {ports body} {
    set names [dict create]
    foreach p $ports {dict set names $p 1}
    foreach nl $body {
        foreach w [lrange [regexp -all -inline {\S+} [lindex $nl 1]] 1 end] {
            if {[string first = $w] < 0} {dict set names $w 1}
        }
    }
    return $names
}

# The sum of the C elements with a terminal in the set NETS (each element once).
proc ::cw::sum {caps nets} {
    set s 0.0
    foreach c $caps {
        lassign $c a b v
        if {[lsearch -exact $nets $a] >= 0 || [lsearch -exact $nets $b] >= 0} {
            set s [expr {$s + $v}]
        }
    }
    return $s
}

# The instances of the schematic's subcircuit CELL: a list of {name nets block}.
proc ::cw::instances {text cell path} {
    lassign [subckt $text $cell $path] ports body
    set out {}
    foreach nl $body {
        lassign $nl n l
        if {[string toupper [string index $l 0]] ne "X"} {
            continue
        }
        set w [lmap x [regexp -all -inline {\S+} $l] {
            if {[string first = $x] >= 0} continue
            set x
        }]
        lappend out [list [lindex $w 0] [lrange $w 1 end-1] [lindex $w end]]
    }
    if {![llength $out]} {
        error "$path: subcircuit $cell has no instance"
    }
    return $out
}

# The table: a list of {net core blocks wire} in farads.
proc ::cw::table {corePath schPath cell leafDir nets} {
    set coreText [slurp $corePath]
    lassign [subckt $coreText $cell $corePath] cports cbody
    set ccaps [caps $cbody $corePath]
    set cnames [named $cports $cbody]
    set insts [instances [slurp $schPath] $cell $schPath]
    # each block's ports and C elements, read once
    set leaf [dict create]
    foreach i $insts {
        lassign $i name inets blk
        if {[dict exists $leaf $blk]} {
            continue
        }
        set p [file join $leafDir $blk.spice]
        lassign [subckt [slurp $p] $blk $p] lports lbody
        dict set leaf $blk [list $lports [caps $lbody $p]]
    }
    set out {}
    foreach net $nets {
        if {![dict exists $cnames $net]} {
            error "$corePath: no net $net in $cell"
        }
        set core [sum $ccaps [list $net]]
        set blocks 0.0
        set seen 0
        foreach i $insts {
            lassign $i name inets blk
            lassign [dict get $leaf $blk] lports lcaps
            if {[llength $lports] != [llength $inets]} {
                error "$schPath: $name has [llength $inets] nets, $blk [llength $lports] ports"
            }
            set on {}
            foreach p $lports n $inets {
                if {$n eq $net} {lappend on $p}
            }
            if {[llength $on]} {
                incr seen
                set blocks [expr {$blocks + [sum $lcaps $on]}]
            }
        }
        if {!$seen} {
            error "$schPath: no block of $cell has a port on $net"
        }
        lappend out [list $net $core $blocks [expr {$core - $blocks}]]
    }
    return $out
}

proc ::cw::main {argv} {
    set o [dict create -core build/extracted/ledcds_core.spice \
        -schematic design/ledcds_core.spice -cell ledcds_core -leaves build/extracted \
        -nets $::cw::nets]
    if {[llength $argv] % 2} {
        error "usage: core_wires.tcl ?-core F? ?-schematic F? ?-cell C? ?-leaves DIR? ?-nets L?"
    }
    foreach {k v} $argv {
        if {![dict exists $o $k]} {
            error "unknown option $k"
        }
        dict set o $k $v
    }
    set t [table [dict get $o -core] [dict get $o -schematic] [dict get $o -cell] \
        [dict get $o -leaves] [dict get $o -nets]]
    foreach row $t {
        lassign $row net core blocks wire
        puts [format "core_%s_ff = %.3f" $net [expr {$core * 1e15}]]
        puts [format "blocks_%s_ff = %.3f" $net [expr {$blocks * 1e15}]]
        puts [format "wire_%s_ff = %.3f" $net [expr {$wire * 1e15}]]
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::cw::main $::argv} msg]} {
        puts stderr "core_wires: $msg"
        exit 1
    }
}
