# design_points.tcl -- the design points of ledcds tried on the fitted Verilog-A model and on the
# transistors before a block is resized (make design-points; outside CI), written to a markdown
# record (runs/design_points.md).
#
#   tclsh scripts/design_points.tcl OUT.md [-work /tmp/design_points] [-corners "ss_hot ff_hot"]
#                                         [-jobs 4]
#
# Each point is a temporary copy of the project under WORK/<point>/root (the tracked files as
# they stand in the work tree); every point but `design` applies its patch from records/points/
# to that copy, never to the project. In each copy, at each corner, on the schematic of all five
# blocks (--schematic: a point may resize a drawn block, whose extracted layout does not follow
# the patch, so every point is compared on the schematic):
#   signoff sim signoff/ledcds.toml model sp noise iip3 --schematic   the model fitted from the
#       point's own block runs (scripts/model.tcl: S21 at 5 GHz, S21 least and S11 greatest over
#       3.1-7 GHz, NF, IIP3) and the transistors' S21, S11, NF and IIP3 rows' benches
#   signoff sim signoff/ledcds_sch.toml headroom                      Vds - Vdsat of M2, M2c, M6
# (each with --corner C --samples 0 -j 1 --out WORK/<point>/<bench group>_C). Up to -jobs points
# run at once. A run's figures are the `name = number` lines of its logs; a run that prints no
# figure is tabulated as failed, the record is still written, and the script exits non-zero.

source [file join [file dirname [info script]] cds_record.tcl]
source [file join [file dirname [info script]] cleantree.tcl]

namespace eval ::pts {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # the model's figures, the transistors' and the headroom's: {bench figure column-title format}
    variable columns {
        model s21_min_db {model S21 least (dB)} %.2f
        model s11_max_db {model S11 greatest (dB)} %.2f
        model nf_max_db {model NF greatest (dB)} %.2f
        model iip3_dbm {model IIP3 (dBm)} %.2f
        sp s21_min_db {S21 least (dB)} %.2f
        sp s11_max_db {S11 greatest (dB)} %.2f
        noise nf_max_db {NF greatest (dB)} %.2f
        iip3 iip3_dbm {IIP3 (dBm)} %.2f
        headroom vdsat_margin_m2_mv {M2 (mV)} %.0f
        headroom vdsat_margin_m2c_mv {M2c (mV)} %.0f
        headroom vdsat_margin_m6_mv {M6 (mV)} %.0f
    }
}

# The points: `design` (no patch) and one a patch of records/points/, in name order; the patch's
# first paragraph says what the point is.
proc ::pts::points {} {
    variable root
    set out [list design {} "the design as it stands"]
    foreach p [lsort [glob -nocomplain -directory [file join $root records points] *.patch]] {
        set what {}
        foreach line [split [::rec::slurp $p] \n] {
            if {[string match "--- *" $line] || [string match "diff *" $line]} {
                break
            }
            lappend what [string trim $line]
        }
        # the first two lines say what the record's patches are; the rest is the point
        set what [string trim [join [lrange $what 2 end] " "]]
        lappend out [file rootname [file tail $p]] [file join records points [file tail $p]] $what
    }
    return $out
}

# Start one point's runs in the background (a shell script in its folder); returns the channel.
proc ::pts::start {work name patch corners} {
    variable root
    set dir [file join $work $name]
    set croot [file join $dir root]
    ::rec::copyProject $croot
    set lines [list "set -u" "cd [list $croot]"]
    if {$patch ne ""} {
        lappend lines "patch -p1 --batch --forward -i [list [file join $root $patch]] > [list [file join $dir patch.log]] 2>&1 || exit 3"
    }
    foreach c $corners {
        lappend lines "signoff sim signoff/ledcds.toml model sp noise iip3 --corner $c --samples 0\
            --schematic -j 1 --out [list [file join $dir tr_$c]] > [list [file join $dir tr_$c.log]] 2>&1"
        lappend lines "signoff sim signoff/ledcds_sch.toml headroom --corner $c --samples 0 -j 1\
            --out [list [file join $dir hr_$c]] > [list [file join $dir hr_$c.log]] 2>&1"
    }
    lappend lines "exit 0"
    set sh [file join $dir run.sh]
    set fh [open $sh w]
    puts $fh [join $lines \n]
    close $fh
    return [open |[list sh $sh] r]
}

# The figures of one point at one corner: bench -> figures dict ({} for a run with no figure).
proc ::pts::collect {work name c} {
    set dir [file join $work $name]
    set res [dict create]
    foreach {bench sub} [list model tr_$c sp tr_$c noise tr_$c iip3 tr_$c headroom hr_$c] {
        dict set res $bench [::rec::figures [file join $dir $sub spec $bench $c]]
    }
    return $res
}

proc ::pts::main {argv} {
    variable root
    variable columns
    if {[llength $argv] < 1} {
        error "usage: tclsh scripts/design_points.tcl OUT.md \[-work DIR\] \[-corners LIST\] \[-jobs N\]"
    }
    set outfile [lindex $argv 0]
    set work /tmp/design_points
    set corners {ss_hot ff_hot}
    set jobs 4
    foreach {k v} [lrange $argv 1 end] {
        switch -- $k {
            -work { set work [file normalize $v] }
            -corners { set corners $v }
            -jobs { set jobs $v }
            default { error "unknown option $k" }
        }
    }
    # a record names a clean commit (refused otherwise, before any run)
    set commit [::cleantree::commit $root]
    set dirty ""
    set points [points]
    set running {}
    foreach {name patch what} $points {
        puts "point $name: started"
        lappend running [start $work $name $patch $corners]
        if {[llength $running] >= $jobs} {
            catch {close [lindex $running 0]}
            set running [lrange $running 1 end]
        }
    }
    foreach ch $running {
        catch {close $ch}
    }
    set failures {}
    set rows {}
    foreach {name patch what} $points {
        if {$patch ne "" && [file exists [file join $work $name patch.log]]
                && ![file exists [file join $work $name tr_[lindex $corners 0].log]]} {
            lappend failures "`$name`: the patch `$patch` did not apply"
        }
        foreach c $corners {
            set res [collect $work $name $c]
            set row [list "`$name`" $c]
            foreach {bench fig title fmt} $columns {
                set figs [dict get $res $bench]
                if {[dict size $figs] == 0} {
                    lappend row failed
                    if {"$name $c $bench" ni $failures} {
                        lappend failures "$name $c $bench"
                    }
                } elseif {![dict exists $figs $fig]} {
                    lappend row none
                } else {
                    lappend row [format $fmt [dict get $figs $fig]]
                }
            }
            lappend rows $row
        }
    }
    set md {}
    lappend md "# Design points of ledcds on the fitted model and on the transistors" ""
    lappend md "Written by `make design-points` (`tclsh scripts/design_points.tcl $outfile`, outside CI) at\
        commit $commit$dirty, [clock format [clock seconds] -format {%Y-%m-%d %H:%M} -gmt 1] UTC. Each point\
        is the patch of `records/points/` applied to a temporary copy of the project under `$work`;\
        every figure is from the schematic of all five blocks (`--schematic`, since a point may resize a\
        drawn block), so the figures compare the points with one another, not with the extracted core's\
        rows. The model's figures are the Verilog-A model fitted from that point's own block runs\
        (`model` bench); the transistors' are the `sp`, `noise` and `iip3` benches; the margins are\
        Vds - Vdsat from `signoff/ledcds_sch.toml headroom`."
    lappend md "" "## Points" "" "| point | what |" "|---|---|"
    foreach {name patch what} $points {
        lappend md "| `$name` | $what |"
    }
    lappend md "" "## Figures" ""
    set head "| point | corner |"
    set rule "|---|---|"
    foreach {bench fig title fmt} $columns {
        append head " $title |"
        append rule "---|"
    }
    lappend md $head $rule
    foreach r $rows {
        lappend md "| [join $r { | }] |"
    }
    lappend md "" "Runs: in each copy, `signoff sim signoff/ledcds.toml model sp noise iip3 --corner C\
        --samples 0 --schematic -j 1 --out $work/<point>/tr_C` and `signoff sim signoff/ledcds_sch.toml\
        headroom --corner C --samples 0 -j 1 --out $work/<point>/hr_C`, C in [join $corners {, }]."
    if {[llength $failures]} {
        lappend md "" "## Failed runs" ""
        foreach f $failures {
            lappend md "- $f"
        }
    }
    ::rec::writeRecord $outfile "[join $md \n]\n" [llength $failures]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::pts::main $::argv} msg]} {
        puts stderr "error: $msg"
        exit 1
    }
}
