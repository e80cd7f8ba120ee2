# magic batch entry: source one cell script, report the error with its trace, and quit with a status
set script [lindex $argv end]

# coordinates are given to magic in its internal units of 5 nm; magic refuses a second units call
units internal
snap internal
if {[catch {source $script} message]} {
    puts stderr "layout failed: $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
