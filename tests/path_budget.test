# path_budget.test -- scripts/path_budget.tcl on fitted parameters of known answer.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch path_budget
source [file join $::scripts path_budget.tcl]

# n0 gq0 = 3 x 10 mS = 30 mS; at f = f1 = fq the CG path is 30 / |1 + j|^2 = 15 mS;
# g20 = 60 mS with f2 = f: 60 / sqrt(2) = 42.43 mS.
set p {p_n0 3.0 p_gq0 0.01 p_f1 5e9 p_fq 5e9 p_g20 0.06 p_f2 5e9}

test path-budget-known {both paths at their poles: 15 mS and 42.43 mS} -body {
    lassign [::pb::paths $p 5e9] cg aux share
    list [format %.2f $cg] [format %.2f $aux]
} -result {15.00 42.43}

# At f = f1 = fq the CG phasor is -j 15 mS, the aux phasor (30 - j 30) mS: the sum 30 - j 45,
# |sum| = 54.08 mS, share 15 / 54.08 = 0.2774.
test path-budget-share {the CG share of the phasor sum, not of the magnitudes} -body {
    format %.4f [lindex [::pb::paths $p 5e9] 2]
} -result 0.2774

test path-budget-low {far below the poles the paths are their DC values} -body {
    lassign [::pb::paths $p 1e6] cg aux share
    list [format %.2f $cg] [format %.2f $aux] [format %.3f $share]
} -result {30.00 60.00 0.333}

proc modelDir {root corner cmd cg aux} {
    set d [file join $root spec model $corner]
    file mkdir $d
    foreach {f t} [list command.log $cmd blk_cg_pair.log $cg blk_aux.log $aux] {
        set fh [open [file join $d $f] w]
        puts -nonewline $fh $t
        close $fh
    }
}

test path-budget-missing-figure {a command.log without p_fq fails} -body {
    set r [file join $::tmp run1]
    modelDir $r tt "p_n0 = 3\np_gq0 = 0.01\np_f1 = 5e9\np_g20 = 0.06\np_f2 = 5e9\np_gin = 0.0125\np_cx = 5e-13\n" \
        "cx_ff = 150\n" "cxa_ff = 370\n"
    fails {*no figure p_fq*} path_budget.tcl $r
} -result fails

test path-budget-no-runs {a folder without model runs fails} -body {
    fails {*no model bench runs*} path_budget.tcl [file join $::tmp nothing]
} -result fails

test path-budget-table {a whole run: one row a frequency, and the capacitance table} -body {
    set r [file join $::tmp run2]
    modelDir $r tt "p_n0 = 3\np_gq0 = 0.01\np_f1 = 5e9\np_fq = 5e9\np_g20 = 0.06\np_f2 = 5e9\np_gin = 0.0125\np_cx = 5.2e-13\n" \
        "cx_ff = 150\n" "cxa_ff = 370\n"
    set res [run path_budget.tcl $r -freqs 5e9]
    list [dict get $res rc] [regexp {\| tt \| 5.0 \| 15.0 \| 42.4 \| 28 % \|} [dict get $res out]] \
        [regexp {\| tt \| 150 \| 370 \| 520 \| 80 \|} [dict get $res out]]
} -result {0 1 1}

finish
