namespace eval ::formats {}

# a file's text, or an error that names it
proc ::formats::text {path} {
    if {![file readable $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::formats::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}
