# cds_record.test -- scripts/cds_record.tcl: figures read from a run's logs, and the stage that
# limits IIP3 named from the stage bench's figures.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch cds_record
source [file join $::scripts cds_record.tcl]

proc logFile {dir name text} {
    file mkdir $dir
    set fd [open [file join $dir $name] w]
    puts -nonewline $fd $text
    close $fd
}

test cds-record-figures {echo lines, measures with at=, and a post's figures; nothing else} -body {
    set d [file join $::tmp run1]
    logFile $d run.log "Circuit: x\ns21_min_db          =  1.188857e+01 at=  7.000000e+09\ngm1_ms = 4.4455\nTotal CPU time (seconds) = 12.3\nvector = not_a_number\n"
    logFile $d post.log "note: 3 of 5 levels clear the floor\niip3_dbm = -4.77548\n"
    set f [::rec::figures $d]
    list [lsort [dict keys $f]] [dict get $f s21_min_db] [dict get $f iip3_dbm]
} -result {{gm1_ms iip3_dbm s21_min_db} 1.188857e+01 -4.77548}

test cds-record-figures-none {a run folder without logs gives no figure} -body {
    dict size [::rec::figures [file join $::tmp nothing]]
} -result 0

# A cds_stages result as ::rec::run returns it.
proc stagesResult {figs {ok 1}} {
    dict create cmd "signoff sim records/cds.toml cds_stages" ok $ok figs $figs netlist extracted \
        dir {} tail {} status [expr {!$ok}]
}

set base {stage_x_share 0.05 stage_x_iip3_dbm 1.1 stage_cg_share 0.08 stage_cg_iip3_dbm 2.0
    stage_mir_share 0.12 stage_mir_iip3_dbm 3.5 stage_aux_share 0.75 stage_aux_iip3_dbm -3.4
    branch_aux_iip3_dbm -4.3 branch_aux_held_iip3_dbm 4.2
    branch_mir_iip3_dbm -3.5 branch_mir_held_iip3_dbm 4.5}

test cds-record-limit-swing {the M2 branch carries most, and holding s gains 8.5 dB: the swing at s} -body {
    string match "the swing at s, through M2c's drain: M2 through M2c, with 75 % *-4.3 dBm with s free and 4.2 dBm*" \
        [::rec::limiting [stagesResult $base]]
} -result 1

test cds-record-limit-m2 {holding s gains under 3 dB: M2 itself} -body {
    set f [dict replace $base branch_aux_held_iip3_dbm -1.4]
    string match "M2 through M2c, with 75 %*(the swing at s is not what limits)" \
        [::rec::limiting [stagesResult $f]]
} -result 1

test cds-record-limit-pair {the input pair carries most: named without the swing test} -body {
    set f [dict replace $base stage_cg_share 0.8 stage_aux_share 0.05]
    ::rec::limiting [stagesResult $f]
} -result {the input pair, with 80 % of the output IM3 (own intercept 2.0 dBm)}

test cds-record-limit-failed {a failed stage run names nothing} -body {
    ::rec::limiting [stagesResult {} 0]
} -result {not named: the stage run failed}

test cds-record-limit-floor {no share (no level over the floor) names nothing} -body {
    ::rec::limiting [stagesResult {stage_aux_iip3_dbm 9.0}]
} -result {not named: no level's output IM3 clears the numerical floor}

test cds-record-fig {a figure, a failed run, a missing figure} -body {
    set r [stagesResult {iip3_dbm -4.7755}]
    list [::rec::fig $r iip3_dbm] [::rec::fig [stagesResult {} 0] iip3_dbm] [::rec::fig $r nf_5g_db]
} -result {-4.78 failed none}

# ---- the intercept where the IM3 slope is 3
test cds-record-levels {per-level figures of counting levels only, in rising level} -body {
    set d [file join $::tmp lv1]
    logFile $d post.log "note: 3 of 5 levels clear the floor (-104 dB) by 20 dB\nnote: level -40 dBm: IM3 within 20 dB of the floor, not counted (bound -8.64 dBm)\nnote: level -20 dBm: -4.78 dBm (-4.41 at 2f1-f2, -4.78 at 2f2-f1), counts\nnote: level -30 dBm: -4.19 dBm (-3.75 at 2f1-f2, -4.19 at 2f2-f1), counts\niip3_dbm = -4.78\n"
    ::rec::levels $d
} -result {{-30.0 -4.19} {-20.0 -4.78}}

test cds-record-levels-none {no post.log, or no counting level: none} -body {
    set d [file join $::tmp lv2]
    logFile $d post.log "note: no level clears the floor\niip3_dbm = -3\n"
    list [::rec::levels [file join $::tmp lv_missing]] [::rec::levels $d]
} -result {{} {}}

# Local slopes: -30 -> -25: 3 - 2 (-4.40 + 4.00)/5 = 3.16; -25 -> -20: 3 - 2 (-5.40 + 4.40)/5 = 3.40.
test cds-record-slope3 {the adjacent pair whose local slope is nearest 3 gives the mean of its two} -body {
    lassign [::rec::slope3 {{-30 -4.00} {-25 -4.40} {-20 -5.40}}] x sl p1 p2
    list [format %.2f $x] [format %.2f $sl] $p1 $p2
} -result {-4.20 3.16 -30 -25}

# The same levels with the flat pair last: the choice follows the slope, not the order.
test cds-record-slope3-other-end {the flat pair at the top levels is chosen there} -body {
    lassign [::rec::slope3 {{-30 -3.00} {-25 -4.00} {-20 -4.10}}] x sl p1 p2
    list [format %.2f $x] [format %.2f $sl] $p1 $p2
} -result {-4.05 3.04 -25 -20}

test cds-record-slope3-one {one counting level: no intercept} -body {
    ::rec::slope3 {{-20 -4.78}}
} -result {}

finish
