# record.tcl -- run a long target's command and record what it printed, failures too.
#
#   tclsh scripts/record.tcl OUT.md TITLE COMMAND [ARG ...]
#
# Runs COMMAND (from the project's root), then writes OUT.md: the title, the command line,
# the commit, the date, the wall time, the exit status and everything the command printed
# (stdout and stderr). The record is written whatever the exit status; the script then exits
# with the command's status. It refuses, before running anything and writing nothing (exit 2),
# outside a git clone and in a tree that differs from its commit (scripts/cleantree.tcl).

source [file join [file dirname [info script]] cleantree.tcl]

proc ::main {argv} {
    if {[llength $argv] < 3} {
        puts stderr "usage: tclsh scripts/record.tcl OUT.md TITLE COMMAND \[ARG ...\]"
        exit 2
    }
    lassign $argv out title
    set cmd [lrange $argv 2 end]
    set root [file normalize [file join [file dirname [info script]] ..]]
    cd $root
    if {[catch {::cleantree::commit $root} commit]} {
        puts stderr "record.tcl: $commit"
        exit 2
    }
    set t0 [clock milliseconds]
    set status 0
    if {[catch {exec {*}$cmd 2>@1} text opts]} {
        set code [dict get $opts -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    file mkdir [file dirname $out]
    set fh [open $out w]
    puts $fh "# $title"
    puts $fh ""
    puts $fh "Written by `tclsh scripts/record.tcl` (a make target of the Makefile); not edited."
    puts $fh ""
    puts $fh "- command: `[join $cmd { }]`"
    puts $fh "- commit: $commit"
    puts $fh "- date: [clock format [clock seconds] -format {%Y-%m-%d %H:%M UTC} -gmt 1]"
    puts $fh "- wall time: [format %.0f $wall] s"
    puts $fh "- exit status: $status[expr {$status == 0 ? {} : { (failed)}}]"
    puts $fh ""
    puts $fh "```"
    puts $fh [string trimright $text]
    puts $fh "```"
    close $fh
    puts $text
    exit [expr {$status == 0 ? 0 : 1}]
}

::main $argv
