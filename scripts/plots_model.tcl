# plots_model.tcl -- the datasheet's curves from the records on the Verilog-A model
# (make plots-model; needs gnuplot):
#   docs/iip3_sweep.png  IIP3 against frequency at each corner (runs/iip3_sweep.csv, make iip3-sweep)
#   docs/blocker.png     wanted-tone gain change and NF estimate against the 5.5 GHz blocker's
#                        level (runs/blocker.csv, make blocker); points beyond the model's range
#                        are left out
# Each plot names the record it comes from. Fails when a record is missing or a line is garbled.

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
set out [file join $root build plots]
file mkdir $out

# The rows of a generated CSV (comment lines and the header dropped), each checked to have
# `n` fields.
proc csvRows {path n} {
    if {![file isfile $path]} {
        error "$path: no such record (make the target that writes it first)"
    }
    set fh [open $path]
    set rows {}
    set header 1
    foreach line [split [read $fh] \n] {
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        if {$header} {
            set header 0
            continue
        }
        set f [split $line ,]
        if {[llength $f] != $n} {
            error "$path: line \"$line\" has [llength $f] fields, not $n"
        }
        lappend rows $f
    }
    close $fh
    if {![llength $rows]} {
        error "$path: no rows"
    }
    return $rows
}

proc gnuplot {script} {
    set fh [open [file join $::out plot_model.gp] w]
    puts $fh $script
    close $fh
    exec gnuplot [file join $::out plot_model.gp] 2>@ stderr
}

# ---- IIP3 against frequency
set rows [csvRows runs/iip3_sweep.csv 3]
set plots {}
foreach corner [lsort -unique [lmap r $rows {lindex $r 0}]] {
    set fh [open [file join $out iip3_$corner.txt] w]
    foreach r $rows {
        if {[lindex $r 0] eq $corner} {
            puts $fh "[lindex $r 1] [lindex $r 2]"
        }
    }
    close $fh
    lappend plots "'$out/iip3_$corner.txt' u 1:2 w lp lw 2 pt 7 ps 0.6 t '$corner'"
}
gnuplot "
set terminal pngcairo size 800,360 font ',10'
set output 'docs/iip3_sweep.png'
set title \"ledcds IIP3 against frequency, tones 100 MHz apart\\n{/*0.8 Verilog-A model fitted from the extracted blocks; runs/iip3_sweep.md (make iip3-sweep)}\" font ',10'
set grid
set xlabel 'centre frequency (GHz)'
set ylabel 'IIP3 (dBm)'
plot [join $plots {, }], -8 w l dt 2 lc rgb 'gray' t 'limit (at 5 GHz)'
"

# ---- blocker
set rows [csvRows runs/blocker.csv 7]
set plots {}
foreach fw [lsort -unique [lmap r $rows {lindex $r 1}]] {
    set fh [open [file join $out blocker_$fw.txt] w]
    foreach r $rows {
        lassign $r corner f pb g dg nf inrange
        if {$f eq $fw && $pb ne "none" && $inrange} {
            puts $fh "$pb $dg $nf"
        }
    }
    close $fh
    lappend plots $fw
}
set p1 [join [lmap fw $plots {string cat "'$out/blocker_$fw.txt' u 1:2 w lp lw 2 pt 7 t 'wanted at $fw GHz'"}] {, }]
set p2 [join [lmap fw $plots {string cat "'$out/blocker_$fw.txt' u 1:3 w lp lw 2 pt 7 t 'wanted at $fw GHz'"}] {, }]
gnuplot "
set terminal pngcairo size 800,560 font ',10'
set output 'docs/blocker.png'
set multiplot layout 2,1 title \"ledcds beside a 5.5 GHz WLAN blocker, wanted tone at -40 dBm, tt\\n{/*0.8 Verilog-A model; NF an estimate (no periodic noise); runs/blocker.md (make blocker)}\" font ',10'
set grid
set ylabel 'gain change (dB)'
plot $p1
set xlabel 'blocker level (dBm, available)'
set ylabel 'NF, estimate (dB)'
plot $p2
unset multiplot
"
puts "wrote docs/iip3_sweep.png docs/blocker.png"
