# core_wires.test -- scripts/core_wires.tcl on small netlists of known answer (tests/cases/core_wires).

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch core_wires
set cw [file join $::cases core_wires]

# The case: block a (ports i o vss) as Xa on in mid vss, block b (g o f vss) as Xb on mid out
# mid vss. Core: in 2.5 + 0.5 = 3.0 fF, mid 10 + 0.5 + 1.5 = 12.0 fF, out 1.5 + 4 (a continued
# line) = 5.5 fF. Blocks: in = a's i, 2 + 0.5 = 2.5 fF; mid = a's o, 3 + 0.5 = 3.5 fF, and b's g
# and f, 1 + 0.25 + 0.75 (counted once) = 2.0 fF; out = b's o, 3 fF.
proc caseArgs {args} {
    set d [dict create -core [file join $::cw core.spice] -schematic [file join $::cw sch.spice] \
        -cell top -leaves $::cw -nets {in mid out}]
    foreach {k v} $args {dict set d $k $v}
    return $d
}

test core-wires-known {core, blocks and wiring capacitance of each net} -body {
    set f [figures {core_in_ff blocks_in_ff wire_in_ff core_mid_ff blocks_mid_ff wire_mid_ff
        core_out_ff blocks_out_ff wire_out_ff} core_wires.tcl {*}[caseArgs]]
    lmap k {core_in_ff blocks_in_ff wire_in_ff core_mid_ff blocks_mid_ff wire_mid_ff
        core_out_ff blocks_out_ff wire_out_ff} {format %.3f [dict get $f $k]}
} -result {3.000 2.500 0.500 12.000 5.500 6.500 5.500 3.000 2.500}

test core-wires-two-ports-one-net {a block element between two ports on the same net counts once} -body {
    set f [figures {core_mid_ff blocks_mid_ff wire_mid_ff} core_wires.tcl {*}[caseArgs -nets mid]]
    near [dict get $f wire_mid_ff] 6.5 0.01
} -result ok

test core-wires-procs {the value reader takes SPICE suffixes} -body {
    source [file join $::scripts core_wires.tcl]
    lmap v {2.5e-15 10f 3p 0.5F 2meg 1e3} {format %.4g [::spicefile::value $v]}
} -result {2.5e-15 1e-14 3e-12 5e-16 2e+06 1000}

test core-wires-missing-core {a missing core netlist fails} -body {
    fails {*no such file*} core_wires.tcl {*}[caseArgs -core [file join $::tmp none.spice]]
} -result fails

test core-wires-missing-leaf {a missing block netlist fails} -body {
    fails {*blka.spice: no such file*} core_wires.tcl {*}[caseArgs -leaves $::tmp]
} -result fails

test core-wires-leaf-without-subckt {a block netlist without its subcircuit fails} -body {
    fails {*no subcircuit blka*} core_wires.tcl {*}[caseArgs -leaves [file join $::cw nosub]]
} -result fails

test core-wires-missing-net {a net that the core does not hold fails, and prints no zero} -body {
    fails {*no net nosuch*} core_wires.tcl {*}[caseArgs -nets {in nosuch}]
} -result fails

test core-wires-net-on-no-block {a core net on no block port fails} -body {
    fails {*no block of top has a port on xb_n*} core_wires.tcl {*}[caseArgs -nets xb_n]
} -result fails

test core-wires-garbled {a C line without its value fails} -body {
    fails {*core_garbled.spice:4: garbled C line*} core_wires.tcl \
        {*}[caseArgs -core [file join $::cw core_garbled.spice]]
} -result fails

test core-wires-bad-value {a C line whose value does not read fails} -body {
    fails {*core_badvalue.spice:4: garbled C line*} core_wires.tcl \
        {*}[caseArgs -core [file join $::cw core_badvalue.spice]]
} -result fails

test core-wires-cell-missing {a core netlist without the cell fails} -body {
    fails {*no subcircuit ledcds_core*} core_wires.tcl {*}[caseArgs -cell ledcds_core]
} -result fails

finish
