# nf.test -- scripts/nf.tcl on noise records of known noise figure.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch nf

# Input-referred density that gives noise factor F with source resistance rs.
proc density {F {rs 50}} {
    return [expr {sqrt(($F - 1.0) * 4.0 * 1.380649e-23 * 290.0 * $rs)}]
}
proc db {F} {
    return [expr {10.0 * log10($F)}]
}
# Record with frequency and inoise_spectrum from pairs {f F ...}.
proc noiseRecord {name pairs {names {frequency inoise_spectrum}}} {
    set f {}
    set s {}
    foreach {fi Fi} $pairs {
        lappend f $fi
        lappend s [density $Fi]
    }
    return [record [file join $::tmp $name] $names [list $f $s]]
}

# F = 2 everywhere: NF 3.0103 dB.
set flat [noiseRecord flat.dat {1e9 2 3e9 2 4e9 2 5e9 2 6e9 2 8e9 2}]

test nf-flat {a flat factor of 2 is 3.0103 dB at the band and at 5 GHz} -body {
    set f [figures {nf_max_db nf_5g_db} nf.tcl $flat]
    list [near [dict get $f nf_max_db] [db 2] 1e-3] [near [dict get $f nf_5g_db] [db 2] 1e-3]
} -result {ok ok}

test nf-rs {-rs scales the source noise: the same density is F = 1.5 at 100 ohm} -body {
    set f [figures {nf_max_db nf_5g_db} nf.tcl -rs 100 $flat]
    near [dict get $f nf_5g_db] [db 1.5] 1e-3
} -result ok

test nf-signoff-dir {FILE defaults to $SIGNOFF_DIR/noise.dat} -setup {
    file mkdir [file join $::tmp sd]
    file copy -force $flat [file join $::tmp sd noise.dat]
} -body {
    set f [figures {nf_max_db nf_5g_db} nf.tcl -signoff [file join $::tmp sd]]
    near [dict get $f nf_max_db] [db 2] 1e-3
} -result ok

test nf-case {column names are found whatever their case} -body {
    set p [noiseRecord upper.dat {1e9 2 8e9 2} {FREQUENCY Inoise_Spectrum}]
    near [dict get [figures {nf_max_db nf_5g_db} nf.tcl $p] nf_max_db] [db 2] 1e-3
} -result ok

# The greatest NF lies inside the band; larger values outside the band do not count.
test nf-max-inside {the peak inside the band, not the larger ones outside it} -body {
    set p [noiseRecord peak.dat {1e9 20 2e9 20 3.1e9 2 4e9 4 4.5e9 3 6e9 2 7e9 2 7.5e9 30 9e9 30}]
    set f [figures {nf_max_db nf_5g_db} nf.tcl $p]
    list [near [dict get $f nf_max_db] [db 4] 1e-3] \
        [near [dict get $f nf_5g_db] [db [expr {3 - 1.0 / 3.0}]] 1e-3]
} -result {ok ok}

# Band edges by linear interpolation (of the factor F), the worst at either edge in turn.
test nf-edge-high {the worst at the upper edge: F(7 GHz) = 3 between 6.5 and 7.5 GHz} -body {
    set p [noiseRecord hi.dat {3e9 1.5 4e9 1.5 6.5e9 2 7.5e9 4}]
    near [dict get [figures {nf_max_db nf_5g_db} nf.tcl $p] nf_max_db] [db 3] 1e-3
} -result ok

test nf-edge-low {the worst at the lower edge: F(3.1 GHz) = 3 between 2.6 and 3.6 GHz} -body {
    set p [noiseRecord lo.dat {2.6e9 4 3.6e9 2 6e9 1.5 7.5e9 1.5}]
    near [dict get [figures {nf_max_db nf_5g_db} nf.tcl $p] nf_max_db] [db 3] 1e-3
} -result ok

test nf-f0 {nf_5g_db interpolates F between grid points: F(5 GHz) = 3} -body {
    set p [noiseRecord mid.dat {3e9 1.2 4.5e9 2 5.5e9 4 7e9 1.2}]
    set f [figures {nf_max_db nf_5g_db} nf.tcl $p]
    list [near [dict get $f nf_5g_db] [db 3] 1e-3] [near [dict get $f nf_max_db] [db 4] 1e-3]
} -result {ok ok}

test nf-options {-fmin -fmax -f0 move the band and the spot frequency} -body {
    set p [noiseRecord opt.dat {1e9 2 2e9 8 3e9 2 4e9 2 5e9 3 8e9 2}]
    set f [figures {nf_max_db nf_5g_db} nf.tcl -fmin 1e9 -fmax 3e9 -f0 4e9 $p]
    list [near [dict get $f nf_max_db] [db 8] 1e-3] [near [dict get $f nf_5g_db] [db 2] 1e-3]
} -result {ok ok}

# ---- inputs that must fail ----
test nf-short-high {a record that stops below 7 GHz fails} -body {
    fails *cover* nf.tcl [noiseRecord s1.dat {1e9 2 6.9e9 2}]
} -result fails

test nf-short-low {a record that starts above 3.1 GHz fails} -body {
    fails *cover* nf.tcl [noiseRecord s2.dat {3.2e9 2 8e9 2}]
} -result fails

test nf-missing-column {no inoise_spectrum column fails} -body {
    fails {*no column*inoise_spectrum*} nf.tcl \
        [noiseRecord nc.dat {1e9 2 8e9 2} {frequency onoise_spectrum}]
} -result fails

test nf-missing-file {a missing file fails} -body {
    fails {*no such file*} nf.tcl [file join $::tmp none.dat]
} -result fails

test nf-no-file {neither FILE nor SIGNOFF_DIR fails} -body {
    fails *SIGNOFF_DIR* nf.tcl
} -result fails

test nf-garbled {a garbled number fails} -body {
    fails {*not a finite number*} nf.tcl [file join $::cases noise_garbled.dat]
} -result fails

test nf-nan {nan in the record fails} -body {
    fails {*not a finite number*} nf.tcl [file join $::cases noise_nan.dat]
} -result fails

test nf-cut-row {a row with a missing field fails} -body {
    fails {*fields*} nf.tcl [file join $::cases noise_cut_row.dat]
} -result fails

test nf-empty {an empty file fails} -body {
    close [open [file join $::tmp empty.dat] w]
    fails {*empty*} nf.tcl [file join $::tmp empty.dat]
} -result fails

test nf-header-only {a header without rows fails} -body {
    fails {*no rows*} nf.tcl [file join $::cases noise_header_only.dat]
} -result fails

test nf-one-row {a single frequency point fails} -body {
    fails {*too short*} nf.tcl [noiseRecord one.dat {5e9 2}]
} -result fails

test nf-not-rising {frequencies out of order fail} -body {
    fails {*does not rise*} nf.tcl [noiseRecord dn.dat {1e9 2 5e9 2 4e9 2 8e9 2}]
} -result fails

test nf-duplicate-column {a name written twice with different values fails} -body {
    set p [file join $::tmp dup.dat]
    record $p {frequency inoise_spectrum frequency} {{1e9 8e9} {1e-9 1e-9} {1e9 9e9}}
    fails {*appears twice*} nf.tcl $p
} -result fails

test nf-bad-option {an unknown option fails} -body {
    fails {*unknown option*} nf.tcl -fmid 5e9 $flat
} -result fails

# ---- noise source table ----
# Columns named "-" count in the total but are not written (a source missing from the file).
# Element totals (kept), generators of an element whose total is present (skipped), an
# element known only by its generators (summed), a top-level element, a second element
# inside one kit instance. Shares at 3.1 / 5 / 7 GHz are set by the powers below.
proc sourcesRecord {name cols} {
    set f {1e9 3.1e9 5e9 7e9 9e9}
    set names {frequency}
    set data [list $f]
    set total {0 0 0 0 0}
    foreach {n p count} $cols {
        if {$n ne "-"} {
            lappend names $n
            lappend data [lmap x $p {expr {sqrt($x) * 1e-9}}]
        }
        if {$count} {
            set total [lmap a $total b $p {expr {$a + $b}}]
        }
    }
    lappend names onoise_spectrum
    lappend data [lmap x $total {expr {sqrt($x) * 1e-9}}]
    return [record [file join $::tmp $name] $names $data]
}
set srcCols {
    onoise_n.xdut.xcg.xm1n.nsg13_lv_nmos       {10 10 50 20 10} 1
    onoise_n.xdut.xcg.xm1n.nsg13_lv_nmos_idid  {9 9 45 18 9}    0
    onoise_n.xdut.xcg.xm1n.nsg13_lv_nmos_rgate {1 1 5 2 1}      0
    onoise_n.xdut.xcs.xr1.nr1                  {20 20 10 10 20} 1
    onoise_m.xdut.xbias.m3_id                  {5 5 15 30 5}    1
    onoise_m.xdut.xbias.m3_1overf              {5 5 5 20 5}     1
    onoise_rs                                  {60 60 20 10 60} 1
}

test nf-breakdown-table {shares per instance, sorted by the 5 GHz share, total 100} -body {
    set src [sourcesRecord src.dat $srcCols]
    set out [file join $::tmp table.txt]
    figures {nf_max_db nf_5g_db} nf.tcl -breakdown $out -sources $src $flat
    set rows {}
    foreach line [split [read [set fd [open $out]]][close $fd] \n] {
        if {[regexp {^(\S+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)$} $line -> n a b c]} {
            lappend rows [list $n [format %.2f $a] [format %.2f $b] [format %.2f $c]]
        }
    }
    set rows
} -result {{xdut.xcg.xm1n 10.00 50.00 22.22} {xdut.xbias 10.00 20.00 55.56}\
    {rs 60.00 20.00 11.11} {xdut.xcs.xr1 20.00 10.00 11.11} {total 100.00 100.00 100.00}}

test nf-breakdown-depth {-depth 2 groups by block} -body {
    set src [sourcesRecord src2.dat $srcCols]
    set out [file join $::tmp table2.txt]
    figures {nf_max_db nf_5g_db} nf.tcl -breakdown $out -sources $src -depth 2 $flat
    set fd [open $out]
    set text [read $fd]
    close $fd
    list [regexp -line {^xdut.xcg\s+10.00\s+50.00\s+22.22$} $text] \
        [regexp -line {^xdut.xcs\s+20.00\s+10.00\s+11.11$} $text]
} -result {1 1}

test nf-breakdown-missing {a source missing from the columns fails: shares add to 80 %} -body {
    set cols [lrange $srcCols 0 end-3]
    lappend cols - {60 60 20 10 60} 1
    fails {*add up to*} nf.tcl -breakdown [file join $::tmp t3.txt] \
        -sources [sourcesRecord src3.dat $cols] $flat
} -result fails

test nf-breakdown-squared {densities written with sqrnoise fail the sum check} -body {
    set p [file join $::tmp sq.dat]
    record $p {frequency onoise_a onoise_b onoise_spectrum} \
        {{1e9 9e9} {1e-18 1e-18} {3e-18 3e-18} {4e-18 4e-18}}
    fails {*add up to*} nf.tcl -breakdown [file join $::tmp t4.txt] -sources $p $flat
} -result fails

test nf-breakdown-none {no onoise_ element columns fails} -body {
    set p [file join $::tmp none.dat]
    record $p {frequency onoise_spectrum} {{1e9 9e9} {1e-9 1e-9}}
    fails {*no onoise_*} nf.tcl -breakdown [file join $::tmp t5.txt] -sources $p $flat
} -result fails

test nf-breakdown-ngspice {ngspice 45 names: psp103 and rppd in subcircuits} -body {
    set out [file join $::tmp t6.txt]
    set f [figures {nf_max_db nf_5g_db} nf.tcl -breakdown $out \
        -sources [file join $::cases noise_cs_sources.dat] [file join $::cases noise_cs.dat]]
    set fd [open $out]
    set text [read $fd]
    close $fd
    set names {}
    set sum {0 0 0}
    foreach line [split $text \n] {
        if {[regexp {^(xdut\S+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$} $line -> n a b c]} {
            lappend names $n
            set sum [lmap s $sum x [list $a $b $c] {expr {$s + $x}}]
        }
    }
    list [lsort $names] [lmap s $sum {expr {abs($s - 100) < 0.05}}] \
        [expr {[dict get $f nf_max_db] >= [dict get $f nf_5g_db]}]
} -result {{xdut.xcg.xm1 xdut.xcg.xr1} {1 1 1} 1}

test nf-breakdown-blank-names {r3_cmc generator names hold blanks: `wrdata all` fails} -body {
    fails {*blank*} nf.tcl -breakdown [file join $::tmp t7.txt] \
        -sources [file join $::cases noise_blank_names.dat] [file join $::cases noise_cs.dat]
} -result fails

test nf-breakdown-no-figures-on-failure {a failed table prints no figure} -body {
    set r [run nf.tcl -breakdown [file join $::tmp t8.txt] \
        -sources [file join $::tmp nowhere.dat] $flat]
    list [expr {[dict get $r rc] != 0}] [dict size [dict get $r figs]]
} -result {1 0}

test nf-breakdown-raw {an ASCII rawfile gives the same table as the wrdata element totals} -body {
    set a [file join $::tmp raw_a.txt]
    set b [file join $::tmp raw_b.txt]
    figures {nf_max_db nf_5g_db} nf.tcl -breakdown $a \
        -sources [file join $::cases noise_cs_sources.dat] [file join $::cases noise_cs.dat]
    figures {nf_max_db nf_5g_db} nf.tcl -breakdown $b \
        -sources [file join $::cases noise_cs_rawfile.txt] [file join $::cases noise_cs.dat]
    set rows {}
    foreach out [list $a $b] {
        set fd [open $out]
        set text [read $fd]
        close $fd
        set r {}
        foreach line [split $text \n] {
            if {[regexp {^(xdut\S+)\s+([0-9.]+)\s+([0-9.]+)\s+([0-9.]+)$} $line -> n x y z]} {
                lappend r $n $x $y $z
            }
        }
        lappend rows $r
    }
    # same instances, shares within 0.01 % (the raw file carries more digits)
    set same 1
    foreach {n1 x1 y1 z1} [lindex $rows 0] {n2 x2 y2 z2} [lindex $rows 1] {
        if {$n1 ne $n2 || abs($x1 - $x2) > 0.01 || abs($y1 - $y2) > 0.01 || abs($z1 - $z2) > 0.01} {
            set same 0
        }
    }
    list [llength [lindex $rows 1]] $same
} -result {8 1}

test nf-breakdown-raw-cut {a rawfile cut before its Values section fails} -body {
    fails {*Values*} nf.tcl -breakdown [file join $::tmp raw_c.txt] \
        -sources [file join $::cases noise_cut_rawfile.txt] [file join $::cases noise_cs.dat]
} -result fails

test nf-breakdown-raw-complex {a complex plot (an .ac rawfile) fails} -body {
    set p [file join $::tmp cplx.raw]
    set fd [open $p w]
    puts $fd "Title: t\nDate: d\nPlotname: AC Analysis\nFlags: complex\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tv(o)\tvoltage\nValues:\n 0\t1e9,0\n\t1,0"
    close $fd
    fails {*complex*} nf.tcl -breakdown [file join $::tmp raw_d.txt] -sources $p \
        [file join $::cases noise_cs.dat]
} -result fails

test nf-breakdown-raw-count {a rawfile whose values disagree with its point count fails} -body {
    set p [file join $::tmp count.raw]
    set fd [open $p w]
    puts $fd "Title: t\nDate: d\nPlotname: Noise\nFlags: real\nNo. Variables: 2\nNo. Points: 2\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tonoise_spectrum\tvoltage-density\nValues:\n 0\t1e9\n\t1e-9"
    close $fd
    fails {*numbers where*} nf.tcl -breakdown [file join $::tmp raw_e.txt] -sources $p \
        [file join $::cases noise_cs.dat]
} -result fails

# ---- noise table by block ----
# Sources under every block of the macro with device names of any form (renumbered, as an
# extracted block has them), generators to skip, the top's own (the passives' losses, a wire),
# the bench's (a kit buffer, the source). Powers per frequency {1 3.1 5 7 9 GHz} are set so
# that the shares at 3.1 / 5 / 7 GHz read straight from them.
set blkCols {
    onoise_n.xdut.xcg.xm17.nsg13_lv_nmos        {10 10 20 10 10} 1
    onoise_n.xdut.xcg.xm17.nsg13_lv_nmos_idid   {9 9 18 9 9}     0
    onoise_n.xdut.xcg.x21.nr1                   {5 5 5 5 5}      1
    onoise_n.xdut.xbst.x9.nsg13_lv_pmos         {5 5 10 20 5}    1
    onoise_n.xdut.xaux.x104.nsg13_lv_nmos       {20 20 20 20 20} 1
    onoise_m.xdut.xmir.m5_id                    {10 10 10 10 10} 1
    onoise_m.xdut.xmir.m5_1overf                {5 5 5 5 5}      1
    onoise_n.xdut.xbias.xq.nsg13_lv_nmos        {5 5 5 5 5}      1
    onoise_r.xdut.xla.r1                        {10 10 5 5 10}   1
    onoise_r.xdut.rw1                           {5 5 5 5 5}      1
    onoise_n.xben.xn0.nsg13_lv_nmos             {5 5 0 0 5}      1
    onoise_rs                                   {20 20 15 15 20} 1
}
proc blockRows {path} {
    set fd [open $path]
    set text [read $fd]
    close $fd
    set rows {}
    foreach line [split $text \n] {
        if {[regexp {^(\S+)\s+([-0-9.]+)\s+([-0-9.]+)\s+([-0-9.]+)$} $line -> n a b c]} {
            lappend rows [list $n [format %.2f $a] [format %.2f $b] [format %.2f $c]]
        }
    }
    return $rows
}

test nf-blocks-table {shares by block whatever the device names, top and bench apart} -body {
    set out [file join $::tmp blocks.txt]
    figures {nf_max_db nf_5g_db} nf.tcl -blocks $out \
        -sources [sourcesRecord blk.dat $blkCols] $flat
    blockRows $out
} -result {{lna_cg_pair 15.00 25.00 15.00} {lna_boost 5.00 10.00 20.00}\
    {lna_aux 20.00 20.00 20.00} {lna_mirror 15.00 15.00 15.00} {lna_bias 5.00 5.00 5.00}\
    {top 15.00 10.00 10.00} {bench 25.00 15.00 15.00} {total 100.00 100.00 100.00}}

test nf-blocks-with-breakdown {-blocks and -breakdown together: both tables from one record} -body {
    set a [file join $::tmp both_i.txt]
    set b [file join $::tmp both_b.txt]
    figures {nf_max_db nf_5g_db} nf.tcl -breakdown $a -blocks $b \
        -sources [sourcesRecord blk2.dat $blkCols] $flat
    list [lindex [blockRows $b] 2] [lsearch -inline -index 0 [blockRows $a] xdut.xaux.x104]
} -result {{lna_aux 20.00 20.00 20.00} {xdut.xaux.x104 20.00 20.00 20.00}}

# The mirror's instance renamed in the top (xmirror): its sources add up with the top's, the
# sum holds, and the missing block is what fails.
test nf-blocks-missing-block {a record with no source under one block fails} -body {
    set cols [string map {.xmir. .xmirror.} $blkCols]
    fails {*xdut.xmir*} nf.tcl -blocks [file join $::tmp b3.txt] \
        -sources [sourcesRecord blk3.dat $cols] $flat
} -result fails

test nf-blocks-missing-source {a source missing from the columns fails the sum check} -body {
    set cols [lreplace $blkCols end-2 end - {20 20 15 15 20} 1]
    fails {*add up to*} nf.tcl -blocks [file join $::tmp b4.txt] \
        -sources [sourcesRecord blk4.dat $cols] $flat
} -result fails

test nf-blocks-garbled {a garbled number in the source record fails, and writes no table} -body {
    set p [sourcesRecord blk5.dat $blkCols]
    set fd [open $p]
    set text [read $fd]
    close $fd
    set lines [split $text \n]
    lset lines 2 [regsub {\S+\s*$} [lindex $lines 2] "1.2e-9x "]
    set fd [open $p w]
    puts -nonewline $fd [join $lines \n]
    close $fd
    set out [file join $::tmp b5.txt]
    list [fails {*not a finite number*} nf.tcl -blocks $out -sources $p $flat] [file exists $out]
} -result {fails 0}

test nf-blocks-no-table-on-failure {a failed block table writes neither table} -body {
    set cols [string map {.xbias. .xbias2.} $blkCols]
    set a [file join $::tmp b6_i.txt]
    set b [file join $::tmp b6_b.txt]
    list [fails {*xdut.xbias*} nf.tcl -breakdown $a -blocks $b \
        -sources [sourcesRecord blk6.dat $cols] $flat] [file exists $a] [file exists $b]
} -result {fails 0 0}

test nf-blocks-sources-alone {-sources without -breakdown or -blocks fails} -body {
    fails {*needs -breakdown or -blocks*} nf.tcl -sources [sourcesRecord blk7.dat $blkCols] $flat
} -result fails

finish
