# loops.tcl -- phase margin of every internal DC-feedback loop of ledcds (command bench `loops`).
#
#   tclsh scripts/loops.tcl
#
# Run by signoff once a corner, in $SIGNOFF_DIR, with $SIGNOFF_HEADER (models, temperature,
# {vdd}) and $SIGNOFF_NETLIST (the blocks as signoff simulates them: the schematic, or the
# extracted netlist of a drawn block, whose devices are renumbered). Each loop is opened at a net
# that survives extraction: a net of the top (design/ledcds.spice, never drawn), or a net
# labelled in a drawn block. The break is found by its terminal nets, never by a device's name:
# the one device (or parallel pieces of it) that conducts between nets `from` and `to` of the
# cell that holds the loop has its `to` terminal moved to a new node to_lb, and a 0 V source
# (voltage injection) and a 0 A source (current injection) are put there. The whole macro runs
# twice in .ac (Middlebrook's double injection: the loop stays closed at DC, and both sides of
# the break keep their own impedances):
#     Tv = -v(ret)/v(fwd)            with vinj ac 1,  iinj ac 0
#     Ti = -i_ret/i_fwd              with vinj ac 0,  iinj ac 1 (into ret)
#     1/(1+T) = 1/(1+Tv) + 1/(1+Ti)
# where fwd is the net `to` (what the rest of the cell sees) and ret is to_lb (the device's end).
# A device conducts between two nets when they are its two ends (a resistor, an inductor, a
# subcircuit of the project's such as ledcds_ind: its first two nodes) or its channel (a MOS
# device: drain and source); capacitors, which carry no DC, are never a break.
# The loops:
#   m6   top:       s -> Rs8 -> M8a -> M9a, M9b -> g6 -> M6 -> d6 -> La -> s
#                   (opened at La's end at s: the top's nets d6 and s)
#   rf   lna_boost: r -> Rf -> rf1 -> Msf -> g3n -> M3n -> r
#                   (opened at the switch Msf's end at g3n: lna_boost's nets rf1 and g3n, which
#                   the drawn block labels)
# Prints pm_m6_deg, pm_rf_deg and pm_min_deg; exits non-zero when a break is not found, or when
# a run or an extraction fails.

source [file join [file dirname [info script]] pm.tcl]
source [file join [file dirname [info script]] deck.tcl]

namespace eval ::loops {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    # loop name, cell that holds the loop (ledcds is the top), its instance in the top ({} for
    # the top itself), the nets `from` and `to` at the two ends of the device to open; `to` is
    # the forward node
    variable breaks {
        {m6 ledcds    {}   d6  s}
        {rf lna_boost xbst rf1 g3n}
    }
}

proc ::loops::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "environment variable $name is not set (run through signoff)"
    }
    return $::env($name)
}

# The text of subcircuit `name` in `netlist` (from .subckt to .ends), as a list of lines,
# continuation lines joined.
proc ::loops::subckt {netlist name} {
    set lines {}
    foreach line [split $netlist \n] {
        if {[string match {+*} $line] && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }
    set out {}
    set inside 0
    foreach line $lines {
        set words [string tolower [regexp -inline -all {\S+} $line]]
        if {!$inside && [lindex $words 0] eq ".subckt" && [lindex $words 1] eq [string tolower $name]} {
            set inside 1
        }
        if {$inside} {
            lappend out $line
            if {[lindex $words 0] eq ".ends"} {
                return $out
            }
        }
    }
    error "subcircuit $name not found in the netlist"
}

# The nodes of an element line (its words) and the positions of the two nodes it conducts
# between, as {nodes ends}; {} for a line that is no element, or an element that carries no DC
# (a capacitor). An X line's nodes run up to its subcircuit name, the last word before the
# first `key=value`.
proc ::loops::terminals {words} {
    set first [string tolower [lindex $words 0]]
    switch -glob -- $first {
        r* - l* {
            return [list [lrange $words 1 2] {0 1}]
        }
        m* {
            return [list [lrange $words 1 4] {0 2}]
        }
        x* {
            set k 1
            while {$k < [llength $words] && [string first = [lindex $words $k]] < 0} {
                incr k
            }
            set model [string tolower [lindex $words [expr {$k - 1}]]]
            set nodes [lrange $words 1 [expr {$k - 2}]]
            if {[llength $nodes] < 2 || [string match cap* $model]} {
                return {}
            }
            if {[string match *nmos* $model] || [string match *pmos* $model]} {
                if {[llength $nodes] < 3} {
                    return {}
                }
                return [list $nodes {0 2}]
            }
            return [list $nodes {0 1}]
        }
    }
    return {}
}

# A copy of cell `cell` (its lines from .subckt to .ends), renamed cell_lb, with the loop opened
# at the device(s) that conduct between nets `from` and `to`: their `to` end moves to to_lb,
# where the two injection sources go.
proc ::loops::opened {lines cell from to} {
    set out {}
    set found {}
    foreach line $lines {
        set words [regexp -inline -all {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            lset words 1 ${cell}_lb
            lappend out [join $words]
            continue
        }
        if {$first eq ".ends"} {
            lappend out "vinj $to ${to}_lb dc 0 ac {vz}"
            lappend out "iinj 0 ${to}_lb dc 0 ac {iz}"
            lappend out ".ends ${cell}_lb"
            continue
        }
        set t [terminals $words]
        if {[llength $t]} {
            lassign $t nodes ends
            set e0 [string tolower [lindex $nodes [lindex $ends 0]]]
            set e1 [string tolower [lindex $nodes [lindex $ends 1]]]
            if {[lsort [list $e0 $e1]] eq [lsort [list $from $to]]} {
                set k [lindex $ends [expr {$e0 eq $to ? 0 : 1}]]
                lset words [expr {$k + 1}] ${to}_lb
                lappend found [lindex $words 0]
                lappend out [join $words]
                continue
            }
        }
        lappend out $line
    }
    if {[llength $found] == 0} {
        error "$cell: no device conducts between nets $from and $to (are both labelled?)"
    }
    return [list [join $out \n] $found]
}

# The top's text with each .include made absolute (relative paths are the project root's).
proc ::loops::top {} {
    variable root
    set text [read [set fh [open [file join $root design ledcds.spice]]]][close $fh]
    return [::deck::absoluteIncludes $text $root]
}

proc ::loops::deck {name cell xi from to dir} {
    set netlist [read [set fh [open [env SIGNOFF_NETLIST]]]][close $fh]
    set top [top]
    if {$cell eq "ledcds"} {
        lassign [opened [subckt $top ledcds] ledcds $from $to] cut found
        set top "$top\n$cut"
        set path xdut
    } else {
        lassign [opened [subckt $netlist $cell] $cell $from $to] cut found
        set top [regsub -all -nocase "\\m$cell\\M" $top ${cell}_lb]
        set top [regsub -all -nocase {\mledcds\M} $top ledcds_lb]
        set top "$cut\n$top"
        set path xdut.$xi
    }
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set stdcells [file join $pdk ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    return "loops $name: $cell opened between $from and $to at [join $found {, }], forward node $to
.include [env SIGNOFF_HEADER]
.include [env SIGNOFF_NETLIST]
.include $stdcells
$top
.param vz=1 iz=0
vvdd vdd 0 {vdd}
iiref 0 iref 50u
riref iref 0 1meg
xben en vdd vdd 0 sg13g2_buf_4
xbcl clamp 0 vdd 0 sg13g2_buf_4
xdut rfin rfout iref en clamp vdd 0 ledcds_lb
rsrc rfin 0 50
cpad rfin 0 100f
cmix rfout 0 100f
rload rfout 0 50
.control
set wr_singlescale
set wr_vecnames
ac dec 40 1e3 1e11
let vf = v($path.$to)
let vr = v($path.${to}_lb)
let tv = -vr/vf
alterparam vz=0
alterparam iz=1
reset
ac dec 40 1e3 1e11
let ifw = -i(v.$path.vinj)
let iret = -1 - i(v.$path.vinj)
let ti = -iret/ifw
let tt = 1/(1/(ac1.tv + 1) + 1/(ti + 1)) - 1
let tmag = mag(tt)
let tph = cph(tt)*180/pi
wrdata [file join $dir loop_$name.dat] tmag tph
.endc
.end
"
}

proc ::loops::main {} {
    variable breaks
    set dir [env SIGNOFF_DIR]
    set pms {}
    foreach b $breaks {
        lassign $b name cell xi from to
        set sp [file join $dir loop_$name.sp]
        set fh [open $sp w]
        puts $fh [deck $name $cell $xi $from $to $dir]
        close $fh
        set log [file join $dir loop_$name.log]
        if {[catch {exec ngspice -b $sp > $log 2>@1} msg]} {
            error "ngspice failed on loop $name: $msg (see $log)"
        }
        set text [read [set fh [open $log]]][close $fh]
        if {[regexp -line -nocase {^\s*(error|fatal)\M.*$} $text bad]} {
            error "ngspice reported on loop $name: $bad (see $log)"
        }
        set rec [::datafile::read [file join $dir loop_$name.dat]]
        lassign [::pm::margin [::datafile::column $rec frequency] \
                     [::datafile::column $rec tmag] [::datafile::column $rec tph]] pm notes
        foreach line $notes {
            puts "note: loop $name: [string range $line 6 end]"
        }
        puts [format "pm_%s_deg = %.3f" $name $pm]
        lappend pms $pm
    }
    puts [format "pm_min_deg = %.3f" [tcl::mathfunc::min {*}$pms]]
}

if {[catch {::loops::main} msg]} {
    puts stderr "error: $msg"
    exit 1
}
