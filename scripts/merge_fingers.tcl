# merge_fingers.tcl -- a drawn block's extracted netlist with its parallel transistor fingers
# joined, for simulation.
#
#   tclsh scripts/merge_fingers.tcl IN OUT
#
# IN is Magic's flat extraction of a block as `signoff extract` writes it (one instance per
# finger: lna_aux's 1000/0.13 um M6 is 100 instances of 10 um). OUT holds the same subcircuits
# with every group of MOS instances that lie in parallel -- the same kit model, gate, bulk, w, l
# and other parameters, and the same two diffusion nets in either order -- written as one
# instance with m = the group's count. Its junction areas and perimeters (ad, as, pd, ps) are
# the group's means, each taken on the side that it lies on, so that m times them is the group's
# sum. Every other line (capacitors, resistors, MIM capacitors, ports) is written unchanged.
#
# Why: the kit's MOS subcircuit multiplies by m (the PSP model's mult) and draws the mismatch of
# an m-fold device with a sigma divided by sqrt(m) (sg13g2_moslv_mod_mismatch.lib, delvto and
# factuo over sqrt(m*l*w)), so one m = N instance stands for N parallel fingers in the DC
# operating point, the small signal and the distortion, and in the mismatch's distribution (one
# draw of the sum rather than N draws), at one device evaluation instead of N.
#
# Prints one note a subcircuit (instances before and after) on stdout. A missing or empty file,
# no subcircuit, a subcircuit without .ends, a MOS line with fewer than four nets or a value that
# does not read, and junction parameters given on some fingers of a group only fail with a
# message on stderr, and write no OUT.

source [file join [file dirname [info script]] datafile.tcl]
source [file join [file dirname [info script]] spicefile.tcl]

namespace eval ::mf {
    # The kit's MOS subcircuits (cornerMOSlv.lib, cornerMOShv.lib).
    variable mosRe {^sg13_(lv|hv)_(nmos|pmos)$}
    # The junction parameters, each with its partner on the other diffusion.
    variable side {ad as as ad pd ps ps pd}
}

# A parameter's value written back: the value read, in plain exponent form.
proc ::mf::num {v} {
    return [format %.6g $v]
}

# One MOS line: a dict name d g s b model params (ordered list of {key value}) m; an error
# where it does not read.
proc ::mf::mos {words where} {
    set nets {}
    set params {}
    set model ""
    foreach w [lrange $words 1 end] {
        set eq [string first = $w]
        if {$eq < 0} {
            if {[llength $params]} {
                error "$where: a net after the parameters: $w"
            }
            lappend nets $w
            continue
        }
        set k [string tolower [string range $w 0 $eq-1]]
        set v [string range $w $eq+1 end]
        if {[catch {::spicefile::value $v} x]} {
            error "$where: parameter $k does not read: $v"
        }
        lappend params [list $k $x]
    }
    if {[llength $nets] != 5} {
        error "$where: a transistor needs four nets and its model: [join $words { }]"
    }
    lassign $nets d g s b model
    set m 1.0
    set keep {}
    foreach p $params {
        if {[lindex $p 0] eq "m"} {
            set m [lindex $p 1]
        } else {
            lappend keep $p
        }
    }
    return [dict create name [lindex $words 0] d $d g $g s $s b $b model $model \
        params $keep m $m]
}

# The key that parallel fingers share: model, gate, bulk, the two diffusions in order, and
# every parameter but the junction ones.
proc ::mf::key {dev} {
    set other {}
    foreach p [dict get $dev params] {
        if {[lindex $p 0] ni {ad as pd ps}} {
            lappend other "[lindex $p 0]=[num [lindex $p 1]]"
        }
    }
    set ds [lsort [list [dict get $dev d] [dict get $dev s]]]
    return [list [dict get $dev model] [dict get $dev g] [dict get $dev b] $ds [lsort $other]]
}

# A group of parallel fingers as one instance line (the first finger's name, nets and
# parameter order; junction parameters as means on the first finger's sides; m the sum).
proc ::mf::joined {group where} {
    variable side
    set first [lindex $group 0]
    set mtot 0.0
    set sums [dict create]
    set given [dict create]
    foreach dev $group {
        set m [dict get $dev m]
        set mtot [expr {$mtot + $m}]
        set flip [expr {[dict get $dev d] ne [dict get $first d]}]
        set have {}
        foreach p [dict get $dev params] {
            lassign $p k v
            if {$k ni {ad as pd ps}} {
                continue
            }
            # on a finger drawn the other way round, its drain side is the first one's source
            if {$flip} {
                set k [dict get $side $k]
            }
            dict incr given $k
            dict set sums $k [expr {([dict exists $sums $k] ? [dict get $sums $k] : 0.0) + $m * $v}]
        }
    }
    dict for {k n} $given {
        if {$n != [llength $group]} {
            error "$where: $k given on $n of the [llength $group] fingers of\
                   [dict get $first name]"
        }
    }
    set out [list [dict get $first name] [dict get $first d] [dict get $first g] \
        [dict get $first s] [dict get $first b] [dict get $first model]]
    foreach p [dict get $first params] {
        lassign $p k v
        if {[dict exists $sums $k]} {
            set v [expr {[dict get $sums $k] / $mtot}]
        }
        lappend out "$k=[num $v]"
    }
    lappend out "m=[num $mtot]"
    return [join $out " "]
}

# The merged text of netlist TEXT (read from PATH), and the notes.
proc ::mf::merge {text path} {
    variable mosRe
    set out {}
    set notes {}
    set in ""
    set nsub 0
    foreach nl [::spicefile::lines $text] {
        lassign $nl n l
        set words [regexp -all -inline {\S+} $l]
        set kw [string tolower [lindex $words 0]]
        if {$kw eq ".subckt"} {
            if {$in ne ""} {
                error "$path:$n: .subckt inside $in"
            }
            set in [lindex $words 1]
            incr nsub
            lappend out $l
            set body {}
            set groups [dict create]
            set nmos 0
            continue
        }
        if {$kw eq ".ends"} {
            if {$in eq ""} {
                error "$path:$n: .ends outside a subcircuit"
            }
            foreach item $body {
                if {[lindex $item 0] eq "line"} {
                    lappend out [lindex $item 1]
                } else {
                    lappend out [joined [dict get $groups [lindex $item 1]] "$path ($in)"]
                }
            }
            lappend out $l
            lappend notes "note: merge_fingers: $in: $nmos transistor instances as\
                [dict size $groups]"
            set in ""
            continue
        }
        if {$in eq ""} {
            lappend out $l
            continue
        }
        set model ""
        foreach w [lrange $words 1 end] {
            if {[string first = $w] >= 0} {
                break
            }
            set model $w
        }
        if {[string toupper [string index $l 0]] ne "X" || ![regexp $mosRe $model]} {
            lappend body [list line $l]
            continue
        }
        set dev [mos $words "$path:$n"]
        incr nmos
        set k [key $dev]
        if {![dict exists $groups $k]} {
            lappend body [list group $k]
        }
        dict lappend groups $k $dev
    }
    if {$in ne ""} {
        error "$path: subcircuit $in has no .ends"
    }
    if {!$nsub} {
        error "$path: no subcircuit"
    }
    return [list [join $out \n] $notes]
}

proc ::mf::main {argv} {
    if {[llength $argv] != 2} {
        error "usage: merge_fingers.tcl IN OUT"
    }
    lassign $argv inPath outPath
    set text [join [::datafile::lines $inPath] \n]
    lassign [merge $text $inPath] merged notes
    set head "* Generated by scripts/merge_fingers.tcl from $inPath (Magic's extraction):\n"
    append head "* parallel transistor fingers joined as m-fold instances; do not edit."
    set tmp $outPath.tmp
    set f [open $tmp w]
    puts $f $head
    puts $f $merged
    close $f
    file rename -force $tmp $outPath
    foreach note $notes {
        puts $note
    }
}

if {[info exists ::argv0] && [file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {::mf::main $::argv} msg]} {
        puts stderr "merge_fingers: $msg"
        exit 1
    }
}
