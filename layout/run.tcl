# ----------------------------------------------------------------------------
# run.tcl : run one layout script in Magic, failing on any error
# ----------------------------------------------------------------------------
# magic -dnull -noconsole -rcfile RC layout/run.tcl with SCRIPT naming the
# script. Magic would otherwise report a failed script and exit with 0.

if {[catch {source $env(SCRIPT)} problem]} {
    puts stderr "layout: $env(SCRIPT): $problem"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
