# nf.tcl -- noise figure of ledcds from the .noise bench.
#
#   tclsh scripts/nf.tcl [-rs 50] [-fmin 3.1e9] [-fmax 7e9] [-f0 5e9]
#                        [-breakdown OUT] [-blocks OUT2] [-sources FILE2] [FILE]
#
# FILE (default $SIGNOFF_DIR/noise.dat): wrdata of the noise1 plot, columns `frequency` and
# `inoise_spectrum`, the input-referred noise voltage density S in V/sqrt(Hz) at the source
# (ngspice's default densities, not `set sqrnoise`), with the source resistor and the output
# termination noiseless (`noisy=0`). Then
#     F(f) = 1 + S^2 / (4 k T0 Rs),   NF = 10 log10 F,   T0 = 290 K.
# Values between frequency points are taken by linear interpolation of F (that is, of the
# noise power density S^2).
#
# Figures:
#   nf_max_db  greatest NF over -fmin .. -fmax: every point inside the band plus both band
#              edges; the record must cover the band.
#   nf_5g_db   NF at -f0.
#
# -breakdown OUT writes a table of noise sources to OUT. ngspice makes one output-noise
# density vector per noise generator only when the noise analysis is given its fourth
# argument, points per summary (`.noise v(out) vsrc dec 20 1e9 1e10 1`). The vectors are
#     onoise_<element>            the element's total (root sum of squares of its generators)
#     onoise_<element>_<source>   one generator, e.g. _idid, _flicker, _rgate (psp103),
#                                 `_body thermal noise` (r3_cmc: names with blanks)
# with <element> the flattened name `<type letter>.<instance path>.<leaf>`, e.g.
# n.xdut.xcg.xm1.nsg13_lv_nmos for the kit MOSFET xdut.xcg.xm1. The bench writes the element
# totals (names without blanks) and onoise_spectrum, into FILE or into FILE2 (-sources);
# FILE2 may instead be an ngspice ASCII rawfile of the noise plot (`set filetype=ascii`, `write`),
# recognised by its Title line, which holds every generator whatever its name.
# A column is skipped when another column's name followed by `_` begins it (a generator whose
# element total is present); the rest are grouped by instance: the subcircuit instance that
# holds the primitive element, which for a kit device is the device instance itself
# (n.xdut.xcg.xm1.nsg13_lv_nmos -> xdut.xcg.xm1); a top-level element is its own instance.
# Each instance's share is its output noise power density over onoise_spectrum^2 at -fmin,
# -f0 and -fmax, in percent; the shares must add up to 100 +/- 1 %, else the columns do not
# describe the total (a missing source, a generator counted twice, squared densities) and the
# script fails. -depth N groups by the first N levels of the instance path instead.
#
# -blocks OUT2 writes the same shares grouped by block of the macro, from the same columns:
# every source whose instance path begins with one of the top's block instances (xdut.xcg,
# xdut.xbst, xdut.xaux, xdut.xmir, xdut.xbias) counts for that block, whatever the names of
# the devices inside it (an extracted block renumbers them); any other source inside xdut is the
# top's own (the losses of L1, La, Lo, C_OUT's plates, the wires between the blocks); a source
# outside xdut is the bench's (its drivers). A block with no source at all fails (the top's
# instance names and the record disagree), and so do shares that do not add up to 100 +/- 1 %.

source [file join [file dirname [info script]] datafile.tcl]

namespace eval ::nf {
    variable k 1.380649e-23
    variable T0 290.0
    # the macro's instance in the noise bench, and its blocks: instance in the top, cell
    variable top xdut
    variable blocks {
        xcg  lna_cg_pair
        xbst lna_boost
        xaux lna_aux
        xmir lna_mirror
        xbias lna_bias
    }
}

# Noise factor at each point from the input-referred density S.
proc ::nf::factor {s rs} {
    variable k
    variable T0
    set out {}
    foreach v $s {
        lappend out [expr {1.0 + $v * $v / (4.0 * $k * $T0 * $rs)}]
    }
    return $out
}

proc ::nf::db10 {x} {
    return [expr {10.0 * log10($x)}]
}

# Returns {nf_max_db nf_f0_db f_at_max}.
proc ::nf::figures {data rs fmin fmax f0} {
    set path [dict get $data path]
    set f [::datafile::column $data frequency]
    set s [::datafile::column $data inoise_spectrum]
    ::datafile::checkRising "$path: frequency" $f 1
    foreach v $s {
        if {$v < 0} {
            error "$path: negative inoise_spectrum $v"
        }
    }
    if {$fmin >= $fmax} {
        error "band -fmin $fmin .. -fmax $fmax is empty"
    }
    if {[lindex $f 0] > $fmin || [lindex $f end] < $fmax} {
        error "$path: the record ([format %g [lindex $f 0]] .. [format %g [lindex $f end]] Hz)\
               does not cover the band [format %g $fmin] .. [format %g $fmax] Hz"
    }
    set F [factor $s $rs]
    set best [::datafile::interp $f $F $fmin]
    set fbest $fmin
    foreach fi $f Fi $F {
        if {$fi > $fmin && $fi < $fmax && $Fi > $best} {
            set best $Fi
            set fbest $fi
        }
    }
    set Fhi [::datafile::interp $f $F $fmax]
    if {$Fhi > $best} {
        set best $Fhi
        set fbest $fmax
    }
    set F0 [::datafile::interp $f $F $f0]
    return [list [db10 $best] [db10 $F0] $fbest]
}

# Instance that owns a noise column (name without `onoise_`), and the element name.
proc ::nf::instance {element depth} {
    set parts [split $element .]
    if {[llength $parts] == 1} {
        set inst $element
    } elseif {[llength $parts] == 2} {
        # <type letter>.<name>: a top-level element
        set inst [lindex $parts 1]
    } else {
        # <type letter>.<path...>.<leaf>: the instance path that holds the leaf
        set inst [join [lrange $parts 1 end-1] .]
    }
    if {$depth > 0} {
        set inst [join [lrange [split $inst .] 0 [expr {$depth - 1}]] .]
    }
    return $inst
}

# Group of a noise column (its name without `onoise_`) by block of the macro: the block's
# instance (xcg, ...) when the element's instance path runs through xdut.<block>, `top` for an
# element of the top itself, `bench` for one outside the macro.
proc ::nf::block {element} {
    variable top
    variable blocks
    set parts [split $element .]
    if {[llength $parts] < 3} {
        # <name> or <type letter>.<name>: an element of the bench's own top level
        return bench
    }
    # <type letter>.<path...>.<leaf>: the instance path that holds the leaf
    set path [lrange $parts 1 end-1]
    if {[lindex $path 0] ne $top} {
        return bench
    }
    if {[llength $path] > 1 && [dict exists $blocks [lindex $path 1]]} {
        return [lindex $path 1]
    }
    return top
}

# Every noise source of the record, grouped by `keycmd` (a command prefix that takes the column
# name without `onoise_` and returns the group). Returns {groups sums ptot}: each group's share
# in percent at each of `freqs`, the sums of the shares, and onoise_spectrum^2 at `freqs`.
# Fails on a record that cannot describe the total (no element columns, a negative density,
# shares that do not add up to 100 +/- 1 %).
proc ::nf::shares {data freqs keycmd} {
    set path [dict get $data path]
    set f [::datafile::column $data frequency]
    ::datafile::checkRising "$path: frequency" $f 1
    foreach f1 $freqs {
        if {$f1 < [lindex $f 0] || $f1 > [lindex $f end]} {
            error "$path: [format %g $f1] Hz lies outside the record\
                   ([format %g [lindex $f 0]] .. [format %g [lindex $f end]] Hz)"
        }
    }
    set total [::datafile::column $data onoise_spectrum]
    set names [dict get $data names]
    set cols [dict get $data cols]
    set lower [string tolower $names]
    # Columns that are generators of an element whose total is present are skipped: a column
    # onoise_<el>_<gen> is skipped when onoise_<el> is a column too. Each of its prefixes that
    # ends before an underscore is looked up in the set of element columns (linear in the
    # number of columns; an extracted core has thousands).
    set elements [dict create]
    foreach n $lower {
        if {[string match onoise_* $n] && $n ne "onoise_spectrum"} {
            dict set elements $n 1
        }
    }
    set sources {}
    foreach n $lower col $cols {
        if {![string match onoise_* $n] || $n eq "onoise_spectrum"} {
            continue
        }
        set sub 0
        set at 7
        while {[set at [string first _ $n $at]] >= 0} {
            if {[dict exists $elements [string range $n 0 [expr {$at - 1}]]]} {
                set sub 1
                break
            }
            incr at
        }
        if {!$sub} {
            lappend sources [string range $n 7 end] $col
        }
    }
    if {[llength $sources] == 0} {
        error "$path: no onoise_<element> columns; give the noise analysis its points per\
               summary argument and write the element vectors"
    }
    # Power density per group at each frequency.
    set ptot {}
    foreach f1 $freqs {
        set p [::datafile::interp $f [lmap v $total {expr {$v * $v}}] $f1]
        if {!($p > 0)} {
            error "$path: onoise_spectrum is zero at [format %g $f1] Hz"
        }
        lappend ptot $p
    }
    set groups [dict create]
    foreach {el col} $sources {
        foreach v $col {
            if {$v < 0} {
                error "$path: negative density in onoise_$el"
            }
        }
        set key [{*}$keycmd $el]
        set p2 [lmap v $col {expr {$v * $v}}]
        set shares {}
        foreach f1 $freqs pt $ptot {
            lappend shares [expr {100.0 * [::datafile::interp $f $p2 $f1] / $pt}]
        }
        if {[dict exists $groups $key]} {
            set shares [lmap a [dict get $groups $key] b $shares {expr {$a + $b}}]
        }
        dict set groups $key $shares
    }
    set sums [lrepeat [llength $freqs] 0.0]
    dict for {key shares} $groups {
        set sums [lmap a $sums b $shares {expr {$a + $b}}]
    }
    foreach s $sums f1 $freqs {
        if {abs($s - 100.0) > 1.0} {
            error "$path: noise sources add up to [format %.2f $s] % of onoise_spectrum^2 at\
                   [format %g $f1] Hz: a source is missing or counted twice, or the densities\
                   are squared (sqrnoise)"
        }
    }
    return [list $groups $sums $ptot]
}

# Text of a shares table: `rows` are lists {label share share share}, `what` names a row.
proc ::nf::table {path freqs rows sums ptot what order} {
    set w 8
    foreach r $rows {
        set w [expr {max($w, [string length [lindex $r 0]])}]
    }
    set hdr [lmap f1 $freqs {format %.4g [expr {$f1 / 1e9}]}]
    set text "# ledcds output noise: share of each $what in the output noise power\
density, percent\n"
    append text "# from [file tail $path]; $order\n"
    append text [format "%-*s %10s %10s %10s\n" $w $what \
        "[lindex $hdr 0]GHz" "[lindex $hdr 1]GHz" "[lindex $hdr 2]GHz"]
    foreach r $rows {
        append text [format "%-*s %10.2f %10.2f %10.2f\n" $w {*}$r]
    }
    append text [format "%-*s %10.2f %10.2f %10.2f\n" $w total {*}$sums]
    set dens [lmap p $ptot {expr {sqrt($p) * 1e9}}]
    append text [format "# onoise_spectrum, nV/sqrt(Hz): %.4g %.4g %.4g\n" {*}$dens]
    return $text
}

# Shares table by instance: returns the text of the table.
proc ::nf::breakdown {data freqs depth} {
    lassign [shares $data $freqs [list apply {{depth el} {::nf::instance $el $depth}} $depth]] \
        groups sums ptot
    # Sort by the share at the middle frequency (-f0), greatest first.
    set rows {}
    dict for {inst shares} $groups {
        lappend rows [list $inst {*}$shares]
    }
    set rows [lsort -real -decreasing -index 2 $rows]
    set hdr [format %.4g [expr {[lindex $freqs 1] / 1e9}]]
    return [table [dict get $data path] $freqs $rows $sums $ptot instance \
        "sorted by the share at $hdr GHz"]
}

# Shares table by block of the macro (see -blocks): returns the text of the table.
proc ::nf::blockTable {data freqs} {
    variable top
    variable blocks
    lassign [shares $data $freqs ::nf::block] groups sums ptot
    set rows {}
    set legend {}
    dict for {inst cell} $blocks {
        if {![dict exists $groups $inst]} {
            error "[dict get $data path]: no noise source under $top.$inst ($cell): the\
                   record does not hold the macro's blocks under these instance names"
        }
        lappend rows [list $cell {*}[dict get $groups $inst]]
        lappend legend "$cell = $top.$inst"
    }
    foreach key {top bench} {
        if {[dict exists $groups $key]} {
            lappend rows [list $key {*}[dict get $groups $key]]
        }
    }
    lappend legend "top = the other sources in $top (L1, La, Lo, C_OUT, wires)" \
        "bench = sources outside $top"
    return [table [dict get $data path] $freqs $rows $sums $ptot block \
        "blocks by instance path: [join $legend {; }]"]
}

proc ::nf::run {argv} {
    set opts [::datafile::options $argv {
        rs 50 fmin 3.1e9 fmax 7e9 f0 5e9 breakdown {} blocks {} sources {} depth 0
    }]
    set rs [::datafile::number $opts rs]
    set fmin [::datafile::number $opts fmin]
    set fmax [::datafile::number $opts fmax]
    set f0 [::datafile::number $opts f0]
    set depth [dict get $opts depth]
    if {![string is integer -strict $depth] || $depth < 0} {
        error "option -depth: \"$depth\" is not a count"
    }
    set path [::datafile::inputFile $opts noise.dat]
    set data [::datafile::read $path]
    lassign [figures $data $rs $fmin $fmax $f0] nfmax nf0 fmaxat
    set notes [list [format "greatest NF at %.4g GHz, band %.4g .. %.4g GHz, Rs %g ohm" \
        [expr {$fmaxat / 1e9}] [expr {$fmin / 1e9}] [expr {$fmax / 1e9}] $rs]]
    set out [dict get $opts breakdown]
    set bout [dict get $opts blocks]
    if {$out eq "" && $bout eq ""} {
        if {[dict get $opts sources] ne ""} {
            error "option -sources needs -breakdown or -blocks"
        }
        return [list [list nf_max_db $nfmax nf_5g_db $nf0] $notes]
    }
    set src $data
    if {[dict get $opts sources] ne ""} {
        set srcpath [dict get $opts sources]
        if {[::datafile::isRaw $srcpath]} {
            set src [::datafile::readRaw $srcpath]
        } else {
            set src [::datafile::read $srcpath]
        }
    }
    # Both tables are made before either file is written: a failed table writes nothing.
    set freqs [list $fmin $f0 $fmax]
    set files {}
    if {$out ne ""} {
        lappend files $out [breakdown $src $freqs $depth] "noise source table"
    }
    if {$bout ne ""} {
        lappend files $bout [blockTable $src $freqs] "noise table by block"
    }
    foreach {file text what} $files {
        set fd [open $file w]
        puts -nonewline $fd $text
        close $fd
        lappend notes "$what written to $file"
    }
    return [list [list nf_max_db $nfmax nf_5g_db $nf0] $notes]
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    ::datafile::main {::nf::run $::argv}
}
