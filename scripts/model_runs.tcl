# model_runs.tcl -- the long records on the Verilog-A model (outside CI): make iip3-sweep and
# make blocker.
#
#   tclsh scripts/model_runs.tcl iip3-sweep [-corners {tt ss_hot ff_cold}] [-csv runs/iip3_sweep.csv]
#   tclsh scripts/model_runs.tcl blocker [-corner tt] [-csv runs/blocker.csv]
#
# Each corner's model is fitted first, by the sign-off configuration's own model bench
# (`signoff sim signoff/ledcds.toml model --corner C`, the five drawn blocks extracted, into
# build/model_runs/C), which leaves the card, the model's macro and the kit header in its run
# folder; the runs below use them (three ngspice processes at once, one thread each).
#
# iip3-sweep: IIP3 of the model against the centre frequency fc = 3.1, 3.4, ... 6.7, 7.0 GHz:
#   tones at fc -/+ 50 MHz (benches/model/iip3.sp on benches/iip3_body.inc, levels -40 to -20
#   dBm, the floor in the same deck), scripts/iip3.tcl -f1 -f2. Prints a table and writes the
#   CSV (corner, fc_ghz, iip3_dbm).
# blocker: the wanted tone at 4 and at 6.5 GHz (-40 dBm available) beside a 5.5 GHz blocker of
#   none, -40, -30, -25, -20, -15, -10, -5 dBm (benches/model/blocker.sp, scripts/blocker.tcl):
#   the wanted tone's gain and its fall from the unblocked gain; and the NF that the gain's
#   fall implies, an estimate: ngspice has no periodic noise analysis, so the noise of the
#   model's own sources (at x and at s) is taken as unchanged by the blocker while the signal's
#   gain falls, F_b - 1 = (F - 1) G0 / G_b, with F from the model's .noise at the wanted
#   frequency (scripts/nf.tcl -f0). A gain that rises by more than 0.1 dB is marked beyond the
#   model's range: its large-signal terms (the bounded cubics and the output swing term of
#   model/ledcds.va) only compress, so a rise means a run that the model does not describe.
#   benches/blocker_tr.sp is the same run on the transistors (make blocker-tr). Prints a table
#   and writes the CSV (corner, f_w_ghz, p_b_dbm, gain_db, dgain_db, nf_db, in_range).
# Exits non-zero when a fit, a run or an extraction fails; the make targets record the output,
# failures too (scripts/record.tcl).

source [file join [file dirname [info script]] model.tcl]

namespace eval ::mruns {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable parallel 3
}

proc ::mruns::figures {text want what} {
    return [::model::figures $text $want $what]
}

# Fit the model at a corner; returns the run folder holding the card, macro and header.
proc ::mruns::fit {corner} {
    variable root
    set out [file join $root build model_runs $corner]
    file delete -force $out
    if {[catch {exec signoff sim signoff/ledcds.toml model --corner $corner --samples 0 --out $out 2>@1} log]} {
        error "the model bench failed at $corner: $log"
    }
    set dir [file join $out spec model $corner]
    foreach f {model_card.spice ledcds_model.spice header.spice model_noise.dat} {
        if {![file isfile [file join $dir $f]]} {
            error "the model bench at $corner left no $f in $dir:\n$log"
        }
    }
    puts "fit at $corner: [lindex [split $log \n] 0]"
    # ngspice's start-up file as signoff wrote it for the fit (the kit's compact models)
    set ::env(SPICE_USERINIT_DIR) [file join $out spice]
    set ::env(PDK) ihp-sg13g2
    if {![file isfile [file join $out spice .spiceinit]]} {
        error "the fit at $corner left no ngspice start-up file in [file join $out spice]"
    }
    return $dir
}

proc ::mruns::marks {dir} {
    variable root
    return [list @OSDI@ [::model::osdi] @HEADER@ [file join $dir header.spice] \
                @STDCELLS@ [::model::stdcells] @ROOT@ $root]
}

# A run folder beside the fit's, holding the model's macro and card.
proc ::mruns::runDir {fitdir name} {
    set d [file join [file dirname $fitdir] $name]
    file delete -force $d
    file mkdir $d
    foreach f {model_card.spice ledcds_model.spice} {
        file copy [file join $fitdir $f] $d
    }
    return $d
}

# Run jobs {name dir deck-text} three at a time; returns name -> log text.
proc ::mruns::batch {jobs} {
    variable parallel
    set logs [dict create]
    set running {}
    foreach job $jobs {
        lassign $job name dir text
        lappend running [list $name [::model::start $dir run $text]]
        if {[llength $running] >= $parallel} {
            lassign [lindex $running 0] n j
            dict set logs $n [::model::finish $j]
            set running [lrange $running 1 end]
        }
    }
    foreach r $running {
        lassign $r n j
        dict set logs $n [::model::finish $j]
    }
    return $logs
}

proc ::mruns::iip3Sweep {corners csv} {
    variable root
    set template [::model::slurp [file join $root benches model iip3.sp]]
    set rows {}
    foreach corner $corners {
        set fitdir [fit $corner]
        set marks [marks $fitdir]
        set jobs {}
        set fcs {}
        for {set k 0} {$k <= 13} {incr k} {
            lappend fcs [expr {$k == 13 ? 7.0 : 3.1 + 0.3 * $k}]
        }
        foreach fc $fcs {
            set flo [format %.3fe9 [expr {$fc - 0.05}]]
            set fhi [format %.3fe9 [expr {$fc + 0.05}]]
            set text [::model::fill $template $marks]
            set text [string map [list "\n.end" "\n.param f_lo=$flo f_hi=$fhi\n.end"] $text]
            set dir [runDir $fitdir iip3_[format %.1f $fc]]
            lappend jobs [list $fc $dir $text]
        }
        batch $jobs
        foreach job $jobs {
            lassign $job fc dir
            set flo [expr {($fc - 0.05) * 1e9}]
            set fhi [expr {($fc + 0.05) * 1e9}]
            if {[catch {exec tclsh [file join $root scripts iip3.tcl] -f1 $flo -f2 $fhi \
                            [file join $dir iip3.list]} log]} {
                error "iip3.tcl failed at $corner, [format %.1f $fc] GHz: $log"
            }
            set ip [dict get [figures $log iip3_dbm "iip3.tcl"] iip3_dbm]
            set note [join [lmap l [split $log \n] {expr {[string match note:* $l] ? [string trim [string range $l 5 end]] : [continue]}}] {; }]
            lappend rows [list $corner [format %.1f $fc] [format %.2f $ip] $note]
        }
    }
    puts ""
    puts "| corner | fc (GHz) | IIP3 (dBm), model | note |"
    puts "|---|---|---|---|"
    foreach r $rows {
        lassign $r c fc ip note
        puts "| $c | $fc | $ip | $note |"
    }
    set fh [open $csv w]
    puts $fh "# IIP3 of the Verilog-A model against frequency (scripts/model_runs.tcl iip3-sweep); generated"
    puts $fh "corner,fc_ghz,iip3_dbm"
    foreach r $rows {
        puts $fh [join [lrange $r 0 2] ,]
    }
    close $fh
}

proc ::mruns::blocker {corner csv} {
    variable root
    set template [::model::slurp [file join $root benches model blocker.sp]]
    set fitdir [fit $corner]
    set marks [marks $fitdir]
    set pw -40
    set levels {none -40 -30 -25 -20 -15 -10 -5}
    set rows {}
    foreach fw {4e9 6.5e9} {
        if {[catch {exec tclsh [file join $root scripts nf.tcl] -f0 $fw \
                        [file join $fitdir model_noise.dat]} log]} {
            error "nf.tcl failed on the model's noise at $fw Hz: $log"
        }
        set nf0 [dict get [figures $log nf_5g_db "nf.tcl"] nf_5g_db]
        set jobs {}
        foreach pb $levels {
            set p [expr {$pb eq "none" ? -200 : $pb}]
            set text [::model::fill $template [concat $marks [list @FW@ $fw @PW@ $pw @FB@ 5.5e9 @PB@ $p]]]
            set dir [runDir $fitdir blocker_[expr {$fw / 1e9}]_$pb]
            lappend jobs [list $pb $dir $text]
        }
        batch $jobs
        set vs [expr {sqrt(8 * 50 * 1e-3 * pow(10, $pw / 10.0))}]
        set g0 {}
        foreach job $jobs {
            lassign $job pb dir
            if {[catch {exec tclsh [file join $root scripts blocker.tcl] -f $fw -vs $vs \
                            [file join $dir blocker.dat]} log]} {
                error "blocker.tcl failed at [expr {$fw / 1e9}] GHz, blocker $pb: $log"
            }
            set g [dict get [figures $log gain_db "blocker.tcl"] gain_db]
            if {$g0 eq ""} {
                set g0 $g
            }
            set dg [expr {$g - $g0}]
            set nf [expr {10 * log10(1 + (pow(10, $nf0 / 10.0) - 1) * pow(10, -$dg / 10.0))}]
            # the model's large-signal terms only compress: a gain that rises is beyond its range
            set range [expr {$dg > 0.1 ? "beyond the model's range" : ""}]
            lappend rows [list $corner [expr {$fw / 1e9}] $pb [format %.2f $g] [format %.2f $dg] [format %.2f $nf] $range]
        }
    }
    puts ""
    puts "| corner | wanted (GHz) | blocker at 5.5 GHz (dBm) | wanted gain (dB), model | gain change (dB) | NF, estimate (dB) | note |"
    puts "|---|---|---|---|---|---|---|"
    foreach r $rows {
        puts "| [join $r { | }] |"
    }
    set fh [open $csv w]
    puts $fh "# Wanted-tone gain and NF estimate beside a 5.5 GHz blocker, Verilog-A model (scripts/model_runs.tcl blocker); generated"
    puts $fh "corner,f_w_ghz,p_b_dbm,gain_db,dgain_db,nf_db,in_range"
    foreach r $rows {
        puts $fh [join [concat [lrange $r 0 5] [expr {[lindex $r 6] eq "" ? 1 : 0}]] ,]
    }
    close $fh
}

proc ::mruns::main {argv} {
    variable root
    cd $root
    set what [lindex $argv 0]
    set opts [dict create corners {tt ss_hot ff_cold} corner tt csv {}]
    foreach {k v} [lrange $argv 1 end] {
        set key [string range $k 1 end]
        if {![dict exists $opts $key]} {
            error "unknown option $k"
        }
        dict set opts $key $v
    }
    file mkdir runs
    switch -- $what {
        iip3-sweep {
            set csv [expr {[dict get $opts csv] eq "" ? "runs/iip3_sweep.csv" : [dict get $opts csv]}]
            iip3Sweep [dict get $opts corners] $csv
        }
        blocker {
            set csv [expr {[dict get $opts csv] eq "" ? "runs/blocker.csv" : [dict get $opts csv]}]
            blocker [dict get $opts corner] $csv
        }
        default {
            error "usage: tclsh scripts/model_runs.tcl iip3-sweep|blocker \[options\]"
        }
    }
}

if {[catch {::mruns::main $argv} msg]} {
    puts stderr "error: $msg"
    exit 1
}
