# model.tcl -- the `model` command bench of ledcds: fits the Verilog-A model (model/ledcds.va)
# from block runs at one corner, simulates it, and compares its S21 at 5 GHz with the
# transistors' in the same run.
#
#   tclsh scripts/model.tcl            (run by signoff once a corner, in $SIGNOFF_DIR)
#   tclsh scripts/model.tcl -macro DIR (writes ledcds_model.spice into DIR and prints the path
#                                       of the compiled model; for the make targets on the model)
#
# With $SIGNOFF_HEADER (models, temperature, {vdd}) and $SIGNOFF_NETLIST (the five blocks as
# signoff simulates them: extracted where drawn, lna_bias as its schematic):
#  1. compiles model/ledcds.va with OpenVAF into build/model/ledcds.osdi when that is missing or
#     older than the source;
#  2. runs the block benches benches/blocks/cg_pair.sp, mirror.sp, aux.sp and core_im.sp on
#     the header and netlist (each deck's own includes of the five blocks are dropped, the
#     netlist stands in for them), and reads their figures;
#  3. fits the model's parameters (scripts/model_fit.tcl) and writes the card model_card.spice:
#       gin, cx      blk_cg_pair gin_ms, cx_ff (CG pair with the boost) + blk_aux gxa_ms, cxa_ff
#                    (the aux stage's gate coupling), at 5 GHz
#       n0, fq       blk_mirror n_ratio (100 MHz); fq from |n5| (5 GHz, from the mirror's pin)
#       gq0, f1      blk_cg_pair gq (5 GHz, into the mirror's pin): f1 carries the phase of
#                    gq n5 that the mirror's single pole leaves, so that n0 gq0 / ((1 + j f/f1)
#                    (1 + j f/fq)) equals gq n5 at 5 GHz
#       g20, f2      blk_aux g2 (5 GHz, s at AC ground)
#       gs, cs       blk_aux gs_ms, cs_ff; gd6, cd6: blk_aux gd6_ms, cd6_ff
#       a2x, a3x, a2s, a3s   the Taylor coefficients of the input current and of the current at s
#                    against v(x) (core_im.dat of benches/blocks/core_im.sp, ::model_fit::taylor)
#       b2s, b3s     those of the current at s against v(s) (its core_im_s.dat)
#       i0s, ms, vks, vovs   the output devices leaving saturation as s swings down: the DC
#                    current at s and the bend of the current at s against v(s) when s is driven
#                    by a 1 GHz tone to ground (its core_im_clip.dat, ::model_fit::bend)
#       noise        gm2n = blk_aux gm2_ms, gm4 = blk_mirror gpin_ms, kshare = blk_cg_pair
#                    k_share; Rsn, Rsp, Rb the drawn values of design/lna_cg_pair.spice (700,
#                    700, 2200 ohm; not read from a run); gamma = 1 (the channel-noise factor,
#                    not read from a run)
#     No parameter comes from the whole macro's S21, which the model is compared with.
#  4. simulates the model's macro (the top, design/ledcds.spice, with the five blocks replaced by
#     the model's core and the wires at r and q, which lie inside the core, left out):
#     benches/model/sp.sp, noise.sp (scripts/nf.tcl) and iip3.sp (scripts/iip3.tcl);
#  5. simulates the transistors' S21 at 5 GHz (benches/model/s21_tr.sp), beside the block runs.
# The two-tone block run, the transistors' S21 run and the model's IIP3 run go in the
# background beside the others (three ngspice processes at most, one thread each), so that a
# corner takes well under a minute.
# Prints the fitted parameters (p_* figures), the model's figures s21_5g_db, s11_5g_db,
# s21_min_db and s11_max_db (3.1-7 GHz), nf_5g_db, iip3_dbm, the transistors' tr_s21_5g_db and
#   s21_error_db = |model S21 - transistors' S21| at 5 GHz.
# Exits non-zero when a compilation, a run or a figure fails.

source [file join [file dirname [info script]] model_fit.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable f0 5e9
    # the five blocks, whose schematics the block decks include and the netlist replaces
    variable cells {lna_cg_pair lna_boost lna_aux lna_mirror lna_bias}
    # the drawn values of the CG pair's resistors (design/lna_cg_pair.spice), ohm
    variable rdrawn {rsn 700 rsp 700 rb 2200}
}

proc ::model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set (run through signoff)"
    }
    return $::env($name)
}

proc ::model::slurp {path} {
    set fh [open $path]
    set text [read $fh]
    close $fh
    return $text
}

proc ::model::spit {path text} {
    set fh [open $path w]
    puts -nonewline $fh $text
    close $fh
}

proc ::model::stdcells {} {
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set path [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $path]} {
        error "the kit's standard cells are not at $path"
    }
    return $path
}

# The compiled model, made again when missing or older than its source.
proc ::model::osdi {} {
    variable root
    set va [file join $root model ledcds.va]
    set out [file join $root build model ledcds.osdi]
    if {![file isfile $out] || [file mtime $out] < [file mtime $va]} {
        file mkdir [file dirname $out]
        if {[catch {exec openvaf $va -o $out 2>@1} msg]} {
            error "OpenVAF failed on $va: $msg"
        }
        if {![file isfile $out]} {
            error "OpenVAF wrote no $out"
        }
    }
    return $out
}

# Relative .include paths of a deck made absolute (the project root's).
proc ::model::absolute {text} {
    variable root
    return [::deck::absoluteIncludes $text $root]
}

# A block bench on the run's header and netlist: its title line, then the two includes, then
# the deck without its own includes of the five blocks.
proc ::model::blockDeck {name} {
    variable root
    variable cells
    set text [slurp [file join $root benches blocks $name.sp]]
    set lines [split $text \n]
    set out [list [lindex $lines 0] ".include [env SIGNOFF_HEADER]" ".include [env SIGNOFF_NETLIST]"]
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^\s*\.include\s+\S*/(\w+)\.spice\s*$} $line -> cell]
                && [lsearch -exact $cells [string tolower $cell]] >= 0} {
            continue
        }
        lappend out $line
    }
    return [absolute [join $out \n]]
}

# Start one deck in dir (ngspice in the background, one thread); `finish` waits for it and
# returns the log's text, failing on ngspice's exit status or an error line in the log.
proc ::model::start {dir name text} {
    set sp [file join $dir $name.sp]
    set log [file join $dir $name.log]
    spit $sp $text
    set here [pwd]
    cd $dir
    set ch [open |[list ngspice -b $sp >& $log] w]
    cd $here
    return [list $ch $name $log]
}

proc ::model::finish {job} {
    lassign $job ch name log
    set failed [catch {close $ch} msg]
    set out [slurp $log]
    if {$failed} {
        error "ngspice failed on $name: $msg (see $log)"
    }
    foreach pattern {{^\s*(error|fatal)\M.*$} {^.*[Tt]imestep too small.*$} {^.*simulation\(s\) aborted.*$}
                     {^.*no such vector.*$} {^.*interrupted due to error.*$} {^.*unable to open input file.*$}
                     {^.*no such command.*$} {^\s*undefined parameter.*$} {^.*unable to find definition of model.*$}} {
        if {[regexp -line -nocase $pattern $out bad]} {
            error "ngspice on $name: [string trim $bad] (see $log)"
        }
    }
    return $out
}

proc ::model::ngspice {dir name text} {
    return [finish [start $dir $name $text]]
}

# The `name = number` figures of a log, as a dict; each name in `want` must be there.
proc ::model::figures {log want what} {
    set out [dict create]
    foreach line [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $line -> n v]
                && [string is double -strict $v] && $v == $v && abs($v) < 1e300} {
            dict set out [string tolower $n] $v
        }
    }
    foreach n $want {
        if {![dict exists $out $n]} {
            error "$what printed no $n"
        }
    }
    return $out
}

# The model's macro: the top with its five block instances replaced by the model's core and the
# wire loads at r and q (inside the core) left out.
proc ::model::macro {} {
    variable root
    variable cells
    set text [absolute [slurp [file join $root design ledcds.spice]]]
    set out [list "* ledcds_model: written by scripts/model.tcl from design/ledcds.spice, the five\
                   blocks replaced by the Verilog-A core (model/ledcds.va)"]
    set core 0
    foreach line [split $text \n] {
        set words [string tolower [regexp -inline -all {\S+} $line]]
        if {[string match x* [lindex $words 0]] && [lsearch -exact $cells [lindex $words end]] >= 0} {
            if {!$core} {
                lappend out "Ncore x s d6 ledcds_core_fit"
                set core 1
            }
            continue
        }
        if {[string match c* [lindex $words 0]] && [llength $words] >= 4
                && ([lindex $words 1] in {r q} || [lindex $words 2] in {r q})} {
            continue
        }
        lappend out $line
    }
    if {!$core} {
        error "design/ledcds.spice instantiates none of the blocks [join $cells {, }]"
    }
    return [join $out \n]
}

proc ::model::fill {text marks} {
    return [string map $marks $text]
}

proc ::model::fmt {x} {
    return [format %.6g $x]
}

proc ::model::main {} {
    variable root
    variable f0
    variable rdrawn
    set dir [env SIGNOFF_DIR]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set osdi [osdi]
    set notes {}

    # 2. the block benches; the two-tone run and the transistors' S21 run beside the AC ones
    set marks [list @OSDI@ $osdi @HEADER@ $header @STDCELLS@ [stdcells] @NETLIST@ $netlist @ROOT@ $root]
    set jim [start $dir blk_core_im [blockDeck core_im]]
    set jtr [start $dir s21_tr [fill [slurp [file join $root benches model s21_tr.sp]] $marks]]
    set cg [figures [ngspice $dir blk_cg_pair [blockDeck cg_pair]] \
                {gin_ms cx_ff k_share gq_re_ms gq_im_ms} "blk_cg_pair"]
    set mir [figures [ngspice $dir blk_mirror [blockDeck mirror]] \
                 {n_ratio n5_re n5_im gpin_ms} "blk_mirror"]
    set aux [figures [ngspice $dir blk_aux [blockDeck aux]] \
                 {gs_ms cs_ff gd6_ms cd6_ff g2_re_ms g2_im_ms gxa_ms cxa_ff gm2_ms} "blk_aux"]
    set tr [figures [finish $jtr] {s21_5g_db} "the transistors' sp run"]
    finish $jim
    set tay [::model_fit::taylor [file join $dir core_im.dat] 4.8e9 5.2e9 2.5e-9]
    set tays [::model_fit::taylor [file join $dir core_im_s.dat] 4.8e9 5.2e9 2.5e-9]
    set bnd [::model_fit::bend [file join $dir core_im_clip.dat] 4e-9]
    foreach n [concat [dict get $tay notes] [dict get $tays notes] [dict get $bnd notes]] {
        lappend notes "core_im: $n"
    }
    lappend notes [format "core_im: output swing term fitted within %.3f mA rms" \
        [expr {1e3 * [dict get $bnd rms]}]]

    # 3. the fit
    set p [dict create]
    dict set p gin [expr {1e-3 * ([dict get $cg gin_ms] + [dict get $aux gxa_ms])}]
    dict set p cx [expr {1e-15 * ([dict get $cg cx_ff] + [dict get $aux cxa_ff])}]
    set n0 [dict get $mir n_ratio]
    set n5 [list [dict get $mir n5_re] [dict get $mir n5_im]]
    lassign [::model_fit::mirrorPole $n0 $n5 $f0] fq nn
    lappend notes {*}$nn
    if {$fq eq ""} {
        set fq 1e15
    }
    dict set p n0 $n0
    dict set p fq $fq
    # the CG path: its own pole takes the phase of gq n5 that the mirror's pole leaves
    set gq [list [expr {1e-3 * [dict get $cg gq_re_ms]}] [expr {1e-3 * [dict get $cg gq_im_ms]}]]
    set prod [::model_fit::cmul $gq $n5]
    set phq [expr {-atan($f0 / $fq)}]
    set rest [::model_fit::cdiv $prod [list [expr {cos($phq)}] [expr {sin($phq)}]]]
    lassign [::model_fit::pole $rest $f0] g1 f1 nn
    lappend notes {*}[lmap n $nn {string cat "CG path: " $n}]
    if {$f1 eq ""} {
        set f1 1e15
    }
    # n0 gq0 / (1 + j f/f1) = rest * sqrt(1 + (f0/fq)^2) ... so that the product matches at f0
    dict set p gq0 [expr {$g1 * sqrt(1 + ($f0 / $fq) ** 2) / $n0}]
    dict set p f1 $f1
    lassign [::model_fit::pole [list [expr {1e-3 * [dict get $aux g2_re_ms]}] \
                                     [expr {1e-3 * [dict get $aux g2_im_ms]}]] $f0] g20 f2 nn
    lappend notes {*}[lmap n $nn {string cat "aux path: " $n}]
    if {$f2 eq ""} {
        set f2 1e15
    }
    dict set p g20 $g20
    dict set p f2 $f2
    dict set p gs [expr {1e-3 * [dict get $aux gs_ms]}]
    dict set p cs [expr {max(0.0, 1e-15 * [dict get $aux cs_ff])}]
    dict set p gd6 [expr {max(0.0, 1e-3 * [dict get $aux gd6_ms])}]
    dict set p cd6 [expr {max(0.0, 1e-15 * [dict get $aux cd6_ff])}]
    foreach {key col} {x ix s is} {
        if {![dict exists $tay $col]} {
            error "core_im.dat has no column $col"
        }
        dict set p a2$key [dict get $tay $col a2]
        dict set p a3$key [dict get $tay $col a3]
    }
    if {![dict exists $tays is]} {
        error "core_im_s.dat has no column is"
    }
    dict set p b2s [dict get $tays is a2]
    dict set p b3s [dict get $tays is a3]
    foreach k {i0s ms vks vovs} {
        dict set p $k [dict get $bnd $k]
    }
    dict set p gamma 1.0
    dict set p gm2n [expr {1e-3 * [dict get $aux gm2_ms]}]
    dict set p gm4 [expr {1e-3 * [dict get $mir gpin_ms]}]
    dict set p kshare [expr {min(1.0, [dict get $cg k_share])}]
    dict for {k v} $rdrawn {
        dict set p $k $v
    }
    set card ".model ledcds_core_fit ledcds_core"
    dict for {k v} $p {
        append card "\n+ $k=[fmt $v]"
    }
    spit [file join $dir model_card.spice] "* the model's card at corner [env SIGNOFF_CORNER], written by scripts/model.tcl\n$card\n"
    spit [file join $dir ledcds_model.spice] [macro]

    # 4. the model (its IIP3 run beside the others)
    set jip [start $dir model_iip3 [fill [slurp [file join $root benches model iip3.sp]] $marks]]
    set msp [figures [ngspice $dir model_sp [fill [slurp [file join $root benches model sp.sp]] $marks]] \
                 {s21_5g_db s11_5g_db s21_min_db s11_max_db} "the model's sp run"]
    ngspice $dir model_noise [fill [slurp [file join $root benches model noise.sp]] $marks]
    if {[catch {exec tclsh [file join $root scripts nf.tcl] [file join $dir model_noise.dat]} nflog]} {
        error "nf.tcl failed on the model's noise: $nflog"
    }
    set mnf [figures $nflog {nf_5g_db nf_max_db} "nf.tcl on the model"]
    finish $jip
    if {[catch {exec tclsh [file join $root scripts iip3.tcl] [file join $dir iip3.list]} iplog]} {
        error "iip3.tcl failed on the model: $iplog"
    }
    set mip [figures $iplog {iip3_dbm} "iip3.tcl on the model"]
    foreach line [split $iplog \n] {
        if {[string match note:* $line]} {
            lappend notes "model iip3: [string trim [string range $line 5 end]]"
        }
    }

    foreach n $notes {
        puts "note: [string map {= :} $n]"
    }
    dict for {k v} $p {
        puts "p_$k = [fmt $v]"
    }
    puts "s21_5g_db = [fmt [dict get $msp s21_5g_db]]"
    puts "s11_5g_db = [fmt [dict get $msp s11_5g_db]]"
    puts "s21_min_db = [fmt [dict get $msp s21_min_db]]"
    puts "s11_max_db = [fmt [dict get $msp s11_max_db]]"
    puts "nf_5g_db = [fmt [dict get $mnf nf_5g_db]]"
    puts "nf_max_db = [fmt [dict get $mnf nf_max_db]]"
    puts "iip3_dbm = [fmt [dict get $mip iip3_dbm]]"
    puts "tr_s21_5g_db = [fmt [dict get $tr s21_5g_db]]"
    puts "s21_error_db = [fmt [expr {abs([dict get $msp s21_5g_db] - [dict get $tr s21_5g_db])}]]"
}

proc ::model::writeMacro {dir} {
    spit [file join $dir ledcds_model.spice] [macro]
    puts [osdi]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[lindex $::argv 0] eq "-macro"} {
        set code [catch {::model::writeMacro [lindex $::argv 1]} msg]
    } else {
        set code [catch {::model::main} msg]
    }
    if {$code} {
        puts stderr "error: $msg"
        exit 1
    }
}
