# record.test -- scripts/record.tcl and scripts/cleantree.tcl: a record names a clean commit, and
# a tree that differs from its commit, or no git clone, is refused before anything runs.

source [file join [file dirname [file normalize [info script]]] cases harness.tcl]
scratch record

# A git clone in the scratch folder holding scripts/record.tcl, scripts/cleantree.tcl and one
# tracked file, committed; returns its root.
proc repo {name} {
    set r [file join $::tmp $name]
    file mkdir [file join $r scripts]
    foreach f {record.tcl cleantree.tcl} {
        file copy [file join $::scripts $f] [file join $r scripts $f]
    }
    set fd [open [file join $r notes.txt] w]; puts $fd one; close $fd
    exec git -C $r init -q
    exec git -C $r -c user.name=ledcds -c user.email=ledcds@localhost add -A
    exec git -C $r -c user.name=ledcds -c user.email=ledcds@localhost commit -q -m start
    return $r
}

# Runs record.tcl in ROOT; returns {exit-status stderr}.
proc record_in {root args} {
    set rc [catch {exec [info nameofexecutable] [file join $root scripts record.tcl] {*}$args \
        2> [file join $::tmp err.txt]} out opts]
    set code 0
    if {$rc} {
        set e [dict get $opts -errorcode]
        set code [expr {[lindex $e 0] eq "CHILDSTATUS" ? [lindex $e 2] : -1}]
    }
    set fd [open [file join $::tmp err.txt]]; set err [read $fd]; close $fd
    return [list $code $err]
}

proc slurp {path} {
    set fd [open $path]; set t [read $fd]; close $fd; return $t
}

test record-1 {a clean tree: the record names its commit and holds what the command printed} -body {
    set r [repo clean]
    set head [exec git -C $r rev-parse --short HEAD]
    lassign [record_in $r out.md "A title" echo printed-by-the-command] code err
    set t [slurp [file join $r out.md]]
    list $code [string match "*- commit: $head\n*" $t] [string match *printed-by-the-command* $t] \
        [string match "*- exit status: 0\n*" $t]
} -result {0 1 1 1}

test record-2 {a changed file: refused before the command runs, nothing written} -body {
    set r [repo changed]
    set fd [open [file join $r notes.txt] a]; puts $fd two; close $fd
    lassign [record_in $r out.md "A title" touch [file join $r ran]] code err
    list $code [string match {*differs from its commit*notes.txt*} $err] \
        [file exists [file join $r out.md]] [file exists [file join $r ran]]
} -result {2 1 0 0}

test record-3 {an untracked file makes the tree differ too} -body {
    set r [repo untracked]
    set fd [open [file join $r new.sp] w]; puts $fd x; close $fd
    lassign [record_in $r out.md "A title" echo x] code err
    list $code [string match {*differs from its commit*new.sp*} $err] [file exists [file join $r out.md]]
} -result {2 1 0}

test record-4 {no git clone: refused} -body {
    set r [file join $::tmp nogit]
    file mkdir [file join $r scripts]
    foreach f {record.tcl cleantree.tcl} {
        file copy [file join $::scripts $f] [file join $r scripts $f]
    }
    lassign [record_in $r out.md "A title" echo x] code err
    list $code [string match {*not a git clone*} $err] [file exists [file join $r out.md]]
} -result {2 1 0}

test record-5 {a failing command: the record is written with its status, and the script fails} -body {
    set r [repo failing]
    lassign [record_in $r out.md "A title" sh -c {echo partial; exit 3}] code err
    set t [slurp [file join $r out.md]]
    list $code [string match "*- exit status: 3 (failed)\n*" $t] [string match *partial* $t]
} -result {1 1 1}

test cleantree-1 {the commit of a clean clone, and the refusal once a file changes} -body {
    set r [repo direct]
    source [file join $::scripts cleantree.tcl]
    set a [expr {[::cleantree::commit $r] eq [exec git -C $r rev-parse --short HEAD]}]
    set fd [open [file join $r notes.txt] w]; puts $fd changed; close $fd
    list $a [catch {::cleantree::commit $r} msg] [string match {*differs*} $msg]
} -result {1 1 1}

finish
