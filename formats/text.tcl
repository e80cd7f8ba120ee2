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
