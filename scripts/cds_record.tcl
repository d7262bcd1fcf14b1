# cds_record.tcl -- the CDS record of ledcds (make cds-record; outside CI): IIP3 with the
# design's CDS bias and with M1p and M3p at their NMOS partners' inversion level, and the stage
# that limits IIP3, written to docs/cds.md.
#
#   tclsh scripts/cds_record.tcl OUT.md [-work /tmp/cds_record]
#
# Each case is a temporary copy of the project under WORK/<case>/root (the tracked files as
# they stand in the work tree, and the GDS that `make layout` makes there); the comparison
# cases apply their patch from records/cds/ to that copy, never to the project. In each copy,
# one run at a time, at tt:
#   schematic   signoff sim records/cds_sch.toml cds_op        gm, Id, gm/Id of the CDS pairs
#               signoff sim signoff/ledcds_sch.toml headroom   the boost gain A, 1/(gm1(1+A))
#   extracted   signoff sim signoff/ledcds.toml iip3           the IIP3 row's bench
#               signoff sim signoff/ledcds.toml sp             S21, S11
#               signoff sim signoff/ledcds.toml noise          NF
#               signoff sim records/cds.toml cds_stages        each stage's own intercept
# (each with --corner tt --samples 0 --out WORK/<case>/<bench>). A run's figures are read from
# the `name = number` lines of its logs under WORK/<case>/<bench>/spec/<bench>/tt/; whether it ran
# on the schematic or on the drawn blocks' extracted netlists is read from signoff's closing
# line ("Schematic of ..."). A run that fails or prints no figure is tabulated as failed with
# its last lines; the record is still written, and the script then exits non-zero.

namespace eval ::rec {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable drawn {lna_cg_pair lna_boost lna_aux lna_mirror}
    # name, patch (relative to the project, {} for none), what the case is
    variable cases {
        design {} "the design's CDS bias, from lna_bias's replicas as designed"
        equal records/cds/equal_inversion.patch "M1p and M3p at the gm/Id of M1n and M3n: no derivative superposition"
        equal_m1p records/cds/equal_inversion_m1p.patch "M1p alone at M1n's gm/Id, the boost pair as designed"
    }
    # config, bench, what it is
    variable runs {
        records/cds_sch.toml cds_op schematic
        signoff/ledcds_sch.toml headroom schematic
        signoff/ledcds.toml iip3 extracted
        signoff/ledcds.toml sp extracted
        signoff/ledcds.toml noise extracted
        records/cds.toml cds_stages extracted
    }
    variable numRe {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

source [file join [file dirname [info script]] cleantree.tcl]

# The text of a file.
proc ::rec::slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

# A copy of the project's tracked files (as they stand in the work tree) at dest.
proc ::rec::copyProject {dest} {
    variable root
    file delete -force $dest
    file mkdir $dest
    set files [split [string trimright [exec git -C $root ls-files] \n] \n]
    foreach f $files {
        set src [file join $root $f]
        if {![file exists $src]} {
            continue
        }
        file mkdir [file dirname [file join $dest $f]]
        file copy -force $src [file join $dest $f]
    }
}

# Figures from a run's logs: every `name = number` line of command.log, run.log and post.log
# (a measure's `name = number at= number` too).
proc ::rec::figures {dir} {
    variable numRe
    set figs [dict create]
    foreach log {run.log post.log command.log} {
        set p [file join $dir $log]
        if {![file exists $p]} {
            continue
        }
        foreach line [split [slurp $p] \n] {
            if {[regexp {^\s*([A-Za-z][A-Za-z0-9_]*)\s*=\s*(\S+)(\s+at=\s*\S+)?\s*$} $line -> k v]
                    && [regexp $numRe $v]} {
                dict set figs $k $v
            }
        }
    }
    return $figs
}

# One bench at tt in the copy at `croot`, into `out`. Returns a dict: cmd, ok (figures printed,
# no error), figs, netlist ("extracted" or "schematic"), dir (the run's folder), tail (the last
# lines of the output), status (signoff's exit status, non-zero also when a row is missed) and
# missed (the rows that signoff judged missed, "row: what").
proc ::rec::run {croot out config bench} {
    variable drawn
    set cmd "signoff sim $config $bench --corner tt --samples 0 --out $out"
    set here [pwd]
    cd $croot
    set status [catch {exec signoff sim $config $bench --corner tt --samples 0 --out $out 2>@1} text]
    cd $here
    set dir [file join $out spec $bench tt]
    set figs [figures $dir]
    set schem {}
    regexp -line {^Not a sign-off\. Schematic of ([^;]*);} $text -> schem
    set netlist extracted
    foreach d $drawn {
        if {[string first $d $schem] >= 0} {
            set netlist schematic
        }
    }
    if {$schem eq "" || [string match "*and * more*" $schem]} {
        # signoff names only a few cells: judge by the extraction folders instead
        set netlist [expr {[llength [glob -nocomplain -directory [file join $out cells] *]] \
            ? "extracted" : "schematic"}]
    }
    # signoff exits non-zero when a row is missed; the run itself failed only where it printed
    # no figure (a failed simulation or command prints none)
    set ok [expr {[dict size $figs] > 0 && ![regexp {exited with} $text]}]
    set missed {}
    foreach {- row what} [regexp -all -inline -line {^row (\S+), missed[^:]*: (.*)$} $text] {
        lappend missed "$row: $what"
    }
    set tail [join [lrange [split [string trim $text] \n] end-5 end] \n]
    return [dict create cmd $cmd ok $ok figs $figs netlist $netlist dir $dir tail $tail \
        status $status missed $missed]
}

# ---- The intercept where the IM3 slope is 3 (design review R36).
# The per-level figures of an iip3 run, from the notes of its post.log ("level P dBm: X dBm ...,
# counts"): a list of {P X}, counting levels only, in rising P.
proc ::rec::levels {dir} {
    set p [file join $dir post.log]
    if {![file exists $p]} {
        return {}
    }
    set out {}
    foreach line [split [slurp $p] \n] {
        if {[regexp {^note: level (\S+) dBm: (\S+) dBm .*, counts$} $line -> P X]
                && [string is double -strict $P] && [string is double -strict $X]} {
            lappend out [list [expr {double($P)}] [expr {double($X)}]]
        }
    }
    return [lsort -real -index 0 $out]
}

# Of adjacent counting levels P1 < P2 with figures X1, X2 (each the slope-3 extrapolation from its
# own level, with the fundamental at slope 1), the local IM3 slope is 3 - 2 (X2 - X1)/(P2 - P1);
# the pair whose local slope lies nearest 3 gives the intercept where the slope is 3: the mean of
# X1 and X2. Returns {intercept slope P1 P2}, or {} with fewer than two levels.
proc ::rec::slope3 {levels} {
    set best {}
    set bestd {}
    foreach a [lrange $levels 0 end-1] b [lrange $levels 1 end] {
        lassign $a p1 x1
        lassign $b p2 x2
        if {$p2 <= $p1} {
            continue
        }
        set sl [expr {3.0 - 2.0 * ($x2 - $x1) / ($p2 - $p1)}]
        set d [expr {abs($sl - 3.0)}]
        if {$bestd eq "" || $d < $bestd} {
            set bestd $d
            set best [list [expr {0.5 * ($x1 + $x2)}] $sl $p1 $p2]
        }
    }
    return $best
}

# ---- The model's IIP3 in each case.
# The `model` bench of signoff/ledcds.toml (scripts/model.tcl) run in the case's copy (`croot`,
# patched for the comparison cases): the Verilog-A model fitted from the block runs of that
# bias, with its IIP3, its S21 at 5 GHz and the transistors' S21 at 5 GHz of the same run.
proc ::rec::modelIip3 {croot work case} {
    puts "case $case: model"
    return [run $croot [file join $work $case model] signoff/ledcds.toml model]
}

# ---- docs/cds.md

# A figure of a run for the tables: "failed" for a run that failed, "none" where the run did not
# print that figure.
proc ::rec::fig {res name {fmt %.2f}} {
    if {$res eq "" || ![dict get $res ok]} {
        return "failed"
    }
    if {![dict exists [dict get $res figs] $name]} {
        return "none"
    }
    return [format $fmt [dict get [dict get $res figs] $name]]
}

proc ::rec::table {header rows} {
    set out [list "| [join $header { | }] |" "|[string repeat ---| [llength $header]]"]
    foreach r $rows {
        lappend out "| [join $r { | }] |"
    }
    return [join $out \n]
}

# The stage that limits IIP3 in one case, from its cds_stages figures: the stage with the
# largest share of the output IM3; where that is the M2 branch or the mirror and its own
# intercept (in its own current) rises by 3 dB or more once s is held at AC ground, the swing at
# s through that branch's drain.
proc ::rec::limiting {res} {
    if {$res eq "" || ![dict get $res ok]} {
        return "not named: the stage run failed"
    }
    set f [dict get $res figs]
    set best {}
    foreach n {x r cg mir aux s out} {
        if {[dict exists $f stage_${n}_share]} {
            set sh [dict get $f stage_${n}_share]
            if {$best eq "" || $sh > [lindex $best 1]} {
                set best [list $n $sh]
            }
        }
    }
    if {$best eq ""} {
        return "not named: no level's output IM3 clears the numerical floor"
    }
    lassign $best n sh
    set names {x "the input node x" r "the boost" cg "the input pair" mir "the mirror (M5)"
        aux "M2 through M2c" s "the load at s" out "the output network"}
    set text [format "%s, with %.0f %% of the output IM3 (own intercept %.1f dBm)" \
        [dict get $names $n] [expr {100 * $sh}] [dict get $f stage_${n}_iip3_dbm]]
    if {$n in {aux mir}} {
        set free [dict get $f branch_${n}_iip3_dbm]
        set held [dict get $f branch_${n}_held_iip3_dbm]
        set dev [dict get {aux M2c mir M5} $n]
        if {$held - $free >= 3} {
            set text [format "the swing at s, through %s's drain: %s; in its own current the\
                branch's own intercept is %.1f dBm with s free and %.1f dBm with s held at AC\
                ground" $dev $text $free $held]
        } else {
            set text [format "%s; in its own current the branch's own intercept is %.1f dBm with\
                s free and %.1f dBm with s held at AC ground (the swing at s is not what limits)" \
                $text $free $held]
        }
    }
    return $text
}

# What the design case's figures say of the CDS bias: the share of the output IM3 that the
# stages it sets carry, the swing at s against M2c's headroom, and the IIP3 differences.
proc ::rec::reading {results} {
    variable cases
    set st [dict get $results design cds_stages]
    if {$st eq "" || ![dict get $st ok]} {
        return {}
    }
    set f [dict get $st figs]
    set cds 0.0
    set out 0.0
    foreach n {x r cg} {
        if {[dict exists $f stage_${n}_share]} {
            set cds [expr {$cds + [dict get $f stage_${n}_share]}]
        }
    }
    foreach n {mir aux} {
        if {[dict exists $f stage_${n}_share]} {
            set out [expr {$out + [dict get $f stage_${n}_share]}]
        }
    }
    set L {}
    lappend L [format "In \`design\`, the stages whose devices the CDS bias sets (the input node x, which\
the CG pair loads; the input pair; the boost) carry together %.0f %% of the output IM3 at -20 dBm\
per tone, and the two branches into s (M2 through M2c, the mirror) %.0f %% (extracted)." \
        [expr {100 * $cds}] [expr {100 * $out}]]
    set hr [dict get $results design headroom]
    if {[fig $st s_tone_mv %.0f] ni {failed none} && [fig $hr vdsat_margin_m2c_mv %.0f] ni {failed none}} {
        lappend L [format "There s swings %s mV per tone (%s mV at the two tones' peak, extracted) against\
M2c's Vds - Vdsat of %s mV and M6's Vsd - Vdsat of %s mV at the operating point (schematic)." \
            [fig $st s_tone_mv %.0f] [format %.0f [expr {2 * [dict get $f s_tone_mv]}]] \
            [fig $hr vdsat_margin_m2c_mv %.0f] [fig $hr vdsat_margin_m6_mv %.0f]]
    }
    set ds [fig [dict get $results design iip3] iip3_dbm]
    foreach {c - what} $cases {
        if {$c eq "design"} {
            continue
        }
        set v [fig [dict get $results $c iip3] iip3_dbm]
        if {$v ni {failed none} && $ds ni {failed none}} {
            lappend L [format "IIP3 with the design's CDS bias less IIP3 of \`%s\` (%s): %+.2f dB\
                (extracted, the iip3 row's bench)." $c $what [expr {$ds - $v}]]
        }
    }
    return $L
}

proc ::rec::markdown {commit dirty work results failures} {
    variable cases
    set L {}
    lappend L "# The CDS record of ledcds" ""
    lappend L "IIP3 of the macro with the design's CDS bias and with the CDS pairs' PMOS devices at their NMOS\
partners' inversion level, and the stage that limits IIP3 (design review R17). Written by\
`make cds-record` (`tclsh scripts/cds_record.tcl docs/cds.md`, outside CI) at commit $commit$dirty,\
typical corner (tt, 1.2 V, 27 C), one run at a time, runs kept under `$work`. Technique:\
complementary derivative superposition in the CG pair and the gm-boosting pair, after *Linearity\
Enhanced Noise Cancelling Low Noise Amplifier for Ultra-Wideband Application* (Patel, Koringa),\
section 3-1 and section 3-4 \"Distortion Cancellation\"." ""
    lappend L "Every figure names its run below its table and says whether it comes from the schematic\
(all five blocks as drawn in \`design/\`) or from the extracted core (lna_cg_pair, lna_boost,\
lna_aux and lna_mirror from their layouts' extracted netlists, lna_bias and the top from their\
schematics)." ""
    lappend L "## Cases" ""
    set rows {}
    foreach {c patch what} $cases {
        lappend rows [list "`$c`" $what [expr {$patch eq "" ? "none" : "`$patch`"}]]
    }
    lappend L [table {case what patch} $rows] ""
    lappend L "Each comparison case is the patch applied by the record to a temporary copy of the project;\
only \`design/lna_bias.spice\` (schematic) changes, never a drawn block. The patch sizes come from the\
schematic operating points (\`records/cds_op.sp\`) and its first lines say what each is." ""

    # operating points
    lappend L "## Operating points (schematic)" ""
    set rows {}
    foreach {k label fmt} {
        gmid_m1n "M1n gm/Id (1/V)" %.2f  gmid_m1p "M1p gm/Id (1/V)" %.2f
        gmid_m3n "M3n gm/Id (1/V)" %.2f  gmid_m3p "M3p gm/Id (1/V)" %.2f
        id_m1n_ua "M1n Id (uA)" %.0f  id_m1p_ua "M1p Id (uA)" %.0f
        id_m3n_ua "M3n Id (uA)" %.0f  id_m3p_ua "M3p Id (uA)" %.0f
        gm_m1n_ms "M1n gm (mS)" %.2f  gm_m1p_ms "M1p gm (mS)" %.2f
        gm_m3n_ms "M3n gm (mS)" %.2f  gm_m3p_ms "M3p gm (mS)" %.2f
        gm1_ms "gm1 = gm1n + gm1p (mS)" %.2f
        id_m4_ua "M4 Id (uA)" %.0f
        vdsat_margin_m1p_mv "M1p Vds - Vdsat (mV)" %.0f
        vdsat_margin_m3p_mv "M3p Vds - Vdsat (mV)" %.0f
        gmid_mr1p "replica Mr1p gm/Id (1/V)" %.2f  gmid_mr3p "replica Mr3p gm/Id (1/V)" %.2f
        idd_op_ma "supply current at the operating point (mA)" %.2f
    } {
        set r [list $label]
        foreach {c - -} $cases {
            lappend r [fig [dict get $results $c cds_op] $k $fmt]
        }
        lappend rows $r
    }
    foreach {k label fmt} {a_boost "boost gain A at 5 GHz" %.3f rin_sizing_ohm "1/(gm1(1+A)) (ohm)" %.1f
            vdsat_margin_m2_mv "M2 Vds - Vdsat (mV)" %.0f vdsat_margin_m2c_mv "M2c Vds - Vdsat (mV)" %.0f
            vdsat_margin_m6_mv "M6 Vsd - Vdsat (mV)" %.0f} {
        set r [list $label]
        foreach {c - -} $cases {
            lappend r [fig [dict get $results $c headroom] $k $fmt]
        }
        lappend rows $r
    }
    lappend L [table [concat figure [lmap {c - -} $cases {set c}]] $rows] ""
    lappend L "Runs (schematic): \`[dict get $results design cds_op cmd]\` and\
\`[dict get $results design headroom cmd]\`; the comparison cases ran the same commands in their\
patched copies, into \`$work/<case>/\`." ""

    # whole-circuit figures
    lappend L "## The macro (extracted core)" ""
    set rows {}
    foreach {b k label fmt} {
        iip3 iip3_dbm "IIP3 (dBm), the iip3 row's bench" %.2f
        cds_stages iip3_dbm "IIP3 (dBm) at -25 and -20 dBm, the stage bench" %.2f
        cds_stages s_tone_mv "swing at s, each tone, at -20 dBm per tone (mV)" %.0f
        sp s21_5g_db "S21 at 5 GHz (dB)" %.2f
        sp s21_min_db "S21, least 3.1-7 GHz (dB)" %.2f
        sp s11_max_db "S11, greatest 3.1-7 GHz (dB)" %.2f
        noise nf_5g_db "NF at 5 GHz (dB)" %.2f
        noise nf_max_db "NF, greatest 3.1-7 GHz (dB)" %.2f
    } {
        set r [list $label]
        foreach {c - -} $cases {
            set res [dict get $results $c $b]
            set v [fig $res $k $fmt]
            if {$v ne "failed" && [dict get $res netlist] ne "extracted"} {
                append v " (schematic)"
            }
            lappend r $v
        }
        lappend rows $r
    }
    # the iip3 row's per-level figures and the intercept where the IM3 slope is 3
    set rl [list "IIP3 of each counting level (dBm), the iip3 row's bench"]
    set r3 [list "IIP3 where the IM3 slope is 3 (dBm): adjacent levels, their local slope"]
    foreach {c - -} $cases {
        set res [dict get $results $c iip3]
        if {$res eq "" || ![dict get $res ok]} {
            lappend rl failed
            lappend r3 failed
            continue
        }
        set lv [levels [dict get $res dir]]
        lappend rl [expr {[llength $lv] ? [join [lmap l $lv {format "%g: %.2f" {*}$l}] ", "] : "none"}]
        set s3 [slope3 $lv]
        if {$s3 eq ""} {
            lappend r3 "fewer than two counting levels"
        } else {
            lassign $s3 x sl p1 p2
            lappend r3 [format "%.2f (%g and %g dBm, slope %.2f)" $x $p1 $p2 $sl]
        }
    }
    lappend rows $rl $r3
    lappend L [table [concat figure [lmap {c - -} $cases {set c}]] $rows] ""
    lappend L "The iip3 row keeps its rule, the lowest extrapolation over its counting levels (first\
row); beside it, the intercept where the IM3 slope is 3 is the mean of the two adjacent counting\
levels whose local slope, 3 - 2 dX/dP with X each level's own figure, lies nearest 3 (scripts/cds_record.tcl\
::rec::slope3): there the third-order term is clean, and the CDS bias's effect shows without the\
output stage's compression." ""
    set d [dict get $results design]
    lappend L "Runs (extracted): \`[dict get $d iip3 cmd]\`, \`[dict get $d sp cmd]\`,\
\`[dict get $d noise cmd]\`, \`[dict get $d cds_stages cmd]\`; the comparison cases ran the same\
commands in their patched copies, into \`$work/<case>/\`." ""
    # stages
    lappend L "## The stage that limits IIP3 (extracted core)" ""
    foreach {c - -} $cases {
        lappend L "- \`$c\`: [limiting [dict get $results $c cds_stages]]."
    }
    lappend L ""
    set r [reading $results]
    if {[llength $r]} {
        lappend L [join $r " "] ""
    }
    set rows {}
    foreach {n label} {x "input node x" r "boost (M3n, M3p)" cg "input pair (M1n, M1p)"
            mir "mirror (M4, M5)" aux "M2 through M2c" s "load at s" out "output network"} {
        set r [list $label]
        foreach {c - -} $cases {
            set res [dict get $results $c cds_stages]
            lappend r "[fig $res stage_${n}_iip3_dbm %.1f] / [fig $res stage_${n}_share %.2f]"
        }
        lappend rows $r
    }
    lappend L "Each stage's own intercept referred to the input (dBm) / its share of the output IM3\
(at -20 dBm per tone):" ""
    lappend L [table [concat stage [lmap {c - -} $cases {set c}]] $rows] ""
    set rows {}
    foreach {k label} {
        branch_aux_iip3_dbm "M2 branch, s free" branch_aux_held_iip3_dbm "M2 branch, s held"
        branch_mir_iip3_dbm "mirror branch, s free" branch_mir_held_iip3_dbm "mirror branch, s held"
        node_x_iip3_dbm "node x" node_r_iip3_dbm "node r" node_a_iip3_dbm "node a"
        node_q_iip3_dbm "node q" node_d2_iip3_dbm "node d2" node_s_iip3_dbm "node s"
        node_out_iip3_dbm "node rfout" node_cg_iip3_dbm "current cg (into q)"
        node_mir_iip3_dbm "current mir (M5)" node_aux_iip3_dbm "current aux (M2c)"
        node_la_iip3_dbm "current la (M6 branch)"
    } {
        set r [list $label]
        foreach {c - -} $cases {
            lappend r [fig [dict get $results $c cds_stages] $k %.1f]
        }
        lappend rows $r
    }
    lappend L "The two branches into s in their own currents (own intercept, dBm), and each signal's\
cumulative intercept P + (F - IM3)/2 (dBm):" ""
    lappend L [table [concat signal [lmap {c - -} $cases {set c}]] $rows] ""
    lappend L "Run (extracted): \`[dict get $d cds_stages cmd]\` and the same in each patched copy;\
the per-level table is \`stages.tsv\` in each run's folder." ""
    lappend L "### How the stage figures are derived" ""
    lappend L "The stage bench (\`scripts/cds_stages.tcl\`, command bench of \`records/cds.toml\`) runs the\
iip3 row's two-tone bench (4.95 and 5.05 GHz, -25 and -20 dBm per tone, the floor at -20 dBm with\
one tone) on a copy of the top with 0 V ammeters where the blocks meet: the current from the CG\
pair into q (cg), from the mirror into s (mir), from lna_aux into s (aux) and from La into s (la);\
and it records the voltages at x, r, q, s, d6, rfout and the labelled nets a and d2. The ammeters\
exist only in the bench's deck, never in the product. Complex IM3 phasors at 2f1-f2 and 2f2-f1 come\
from the last 20 ns of each record (whole periods of all four tones). The stages form a\
feed-forward graph x -> r (boost), {x, r} -> cg (input pair), cg -> mir (mirror), x -> aux\
(M2 through M2c), mir + aux -> s (the load at s), s -> rfout; each edge's linear transfer at the\
IM3 frequencies comes from two .ac runs (the source driven; a current injected into r), and a\
stage's own IM3 is its output's IM3 less what its inputs' IM3 explains through those transfers.\
Carried to rfout by the graph's gain downstream, the stages' contributions add up to the\
output's IM3 exactly (the bench checks it). A stage's intercept is P + (F_out - C)/2 in dB: the\
IIP3 the macro would have if that stage made its only IM3; its share is the part of the output's\
IM3 phasor it carries (shares add up to 1, a negative one cancels). A figure counts where the\
contribution is 20 dB above the same algebra applied to the one-tone floor record (design review\
R8); where none does, the floor's bound is given, as the iip3 extractor does. The branch figures\
read the M2 branch and the mirror branch in their own currents (own IM3 against the x or cg\
current), once with s free and once with s held at AC ground by 1 nF in the bench, which takes\
the swing at s off M2c's and M5's drains: the difference is what the swing at s costs." ""

    # model
    lappend L "## On the model" ""
    set rows {}
    foreach {c - -} $cases {
        set m [dict get $results $c model]
        if {$m eq ""} {
            lappend rows [list "`$c`" "not run" [fig [dict get $results $c iip3] iip3_dbm] "not run" "not run"]
        } else {
            lappend rows [list "`$c`" [fig $m iip3_dbm] [fig [dict get $results $c iip3] iip3_dbm] \
                [fig $m s21_5g_db] [fig $m tr_s21_5g_db]]
        }
    }
    lappend L "The Verilog-A model (model/ledcds.va) fitted in each case from the block runs of that\
bias (the \`model\` bench of signoff/ledcds.toml, the five blocks extracted): its IIP3 comes from\
the Taylor coefficients of the blocks' currents against v(x) and against v(s) (the paper's\
section 3-4, eq. 14-21, with the swing at s added), beside the transistors' IIP3 of the iip3\
row's bench above." ""
    lappend L [table {case "model IIP3 (dBm)" "transistors' IIP3 (dBm)" "model S21 at 5 GHz (dB)" "transistors' S21 at 5 GHz (dB)"} $rows] ""
    if {[lsearch -exact [lmap {c - -} $cases {dict get $results $c model}] {}] >= 0} {
        lappend L "Not run in a case whose copy could not be made or patched (see Failures)." ""
    }
    set mruns [lmap {c - -} $cases {set m [dict get $results $c model]; expr {$m eq "" ? [continue] : [dict get $m cmd]}}]
    if {[llength $mruns]} {
        lappend L "Runs (model): [join [lmap r $mruns {string cat "`" $r "`"}] {, }], each in its case's copy." ""
    }

    lappend L "## Rows missed in these runs" ""
    set any 0
    foreach {c - -} $cases {
        dict for {b res} [dict get $results $c] {
            if {$b eq "model" || $res eq ""} {
                continue
            }
            foreach m [dict get $res missed] {
                lappend L "- \`$c\` $b ([dict get $res netlist]): row $m"
                set any 1
            }
        }
    }
    if {!$any} {
        lappend L "None."
    }
    lappend L "" "signoff judged these rows of the configurations at tt while the record ran their\
benches (stretch rows included); the record reads the figures, not the verdicts." ""
    lappend L "## Failures" ""
    if {[llength $failures] == 0} {
        lappend L "None: every run printed its figures." ""
    } else {
        foreach f $failures {
            lappend L "- $f"
        }
        lappend L ""
    }
    return [join $L \n]
}

proc ::rec::main {argv} {
    variable root
    variable cases
    variable runs
    if {[llength $argv] < 1} {
        error "usage: tclsh scripts/cds_record.tcl OUT.md \[-work DIR\]"
    }
    set outfile [lindex $argv 0]
    set work /tmp/cds_record
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k {
            -work { set work [file normalize $v] }
            default { error "unknown option $k" }
        }
    }
    # a record names a clean commit (refused otherwise, before any run)
    set commit [::cleantree::commit $root]
    set dirty ""
    set results [dict create]
    set failures {}
    foreach {c patch what} $cases {
        set croot [file join $work $c root]
        puts "case $c: copying the project to $croot"
        copyProject $croot
        set ok 1
        if {$patch ne ""} {
            if {[catch {exec patch -p1 --batch --forward -d $croot -i [file join $root $patch] 2>@1} msg]} {
                lappend failures "\`$c\`: the patch \`$patch\` did not apply: [string map {\n { }} $msg]"
                set ok 0
            }
        }
        if {$ok && [catch {exec make -C $croot layout 2>@1} msg]} {
            lappend failures "\`$c\`: \`make layout\` failed in the copy: [string range $msg end-300 end]"
            set ok 0
        }
        foreach {config bench kind} $runs {
            if {!$ok} {
                dict set results $c $bench [dict create cmd "signoff sim $config $bench --corner tt\
                    --samples 0 --out [file join $work $c $bench]" ok 0 figs {} netlist $kind \
                    dir {} tail {} status 1 missed {}]
                continue
            }
            puts "case $c: $bench"
            set res [run $croot [file join $work $c $bench] $config $bench]
            dict set results $c $bench $res
            if {![dict get $res ok]} {
                lappend failures "\`$c\` $bench ([dict get $res netlist]): `[dict get $res cmd]`\
                    [expr {[dict get $res status] ? "failed" : "printed no figure"}]:\
                    [string map {\n { / }} [dict get $res tail]]"
            } elseif {[dict get $res netlist] ne $kind} {
                lappend failures "\`$c\` $bench ran on the [dict get $res netlist], not on the $kind"
            }
        }
        dict set results $c model [expr {$ok ? [modelIip3 $croot $work $c] : {}}]
        set mres [dict get $results $c model]
        if {$mres ne "" && ![dict get $mres ok]} {
            lappend failures "\`$c\` model (extracted): `[dict get $mres cmd]` printed no figure:\
                [string map {\n { / }} [dict get $mres tail]]"
        }
    }
    writeRecord $outfile [markdown $commit $dirty $work $results $failures] [llength $failures]
}

# Write a record's text to outfile; with failures, say so and exit non-zero (the record stands).
proc ::rec::writeRecord {outfile text nfail} {
    set fh [open $outfile w]
    puts -nonewline $fh $text
    close $fh
    puts "wrote $outfile"
    if {$nfail} {
        puts stderr "$nfail failure(s), listed in $outfile"
        exit 1
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::rec::main $::argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
