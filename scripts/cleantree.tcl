# cleantree.tcl -- the commit that a record names, from a clean tree only (records in runs/ and
# docs/: scripts/record.tcl, crossings.tcl, cds_record.tcl, design_points.tcl).
#
#   ::cleantree::commit ROOT
#       the short hash of HEAD of the git clone at ROOT; an error when ROOT is no git clone or
#       when its tree differs from HEAD (changed, staged or untracked files; what .gitignore
#       lists, build/ among it, does not count), so that no record names a commit that does not
#       hold what made it.

namespace eval ::cleantree {}

proc ::cleantree::commit {root} {
    if {[catch {exec git -C $root rev-parse --short HEAD 2>@1} commit]} {
        error "$root is not a git clone with a commit: a record names the commit that made it"
    }
    set changes [string trim [exec git -C $root status --porcelain --untracked-files=normal]]
    if {$changes ne ""} {
        set files [lrange [split $changes \n] 0 4]
        error "the tree at $root differs from its commit $commit ([join $files {; }]):\
               a record is made from a clean tree (commit or stash first)"
    }
    return $commit
}
