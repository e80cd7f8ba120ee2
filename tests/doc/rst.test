package require tcltest
namespace import ::tcltest::*
configure -verbose e

set root [file normalize [file join [file dirname [info script]] .. ..]]
set scratch [makeDirectory rst_scratch]
# the python3 on PATH, which CI checks for docutils; PYTHON_EXE is the klayout one and may lack it
set python python3

# docutils messages at warning level and above, written as FILE:LINE: (LEVEL/N) TEXT;
# the last line counts the files parsed, so that a run cut short is noticed
set parser {
import io
import sys
import docutils.core

for path in sys.argv[1:]:
    with open(path, encoding="utf-8") as source:
        text = source.read()
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=path, settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream})
    sys.stdout.write(stream.getvalue())
print("parsed", len(sys.argv) - 1)
}

# messages for the files given, from the project's top so that they name doc/...
proc messages {command paths} {
    set here [pwd]
    cd $::root
    set failed [catch {exec {*}$command - {*}$paths << $::parser 2>@1} output]
    cd $here
    if {$failed} {
        error "docutils check failed to run with $command: $output"
    }
    set lines [split [string trimright $output \n] \n]
    if {[lindex $lines end] ne "parsed [llength $paths]"} {
        error "docutils check ended early with $command: $output"
    }
    string trim [join [lrange $lines 0 end-1] \n]
}

proc rst_files {folder} {
    set files [lsort [glob -nocomplain -directory $folder -type f *.rst]]
    foreach inner [lsort [glob -nocomplain -directory $folder -type d *]] {
        lappend files {*}[rst_files $inner]
    }
    return $files
}

set documents [lmap path [rst_files [file join $root doc]] {
    string range $path [string length $root/] end
}]

test documents-found {the documents and the generated tables are found} -body {
    expr {"doc/cells.rst" in $documents && "doc/tables/delay.rst" in $documents}
} -result 1

foreach document $documents {
    test rst-$document "$document parses without warnings" -body {
        messages [list $python] [list $document]
    } -result {}
}

test rst-short-underline {a title underline one character short is reported} -body {
    set path [file join $scratch short_underline.rst]
    set channel [open $path w]
    puts $channel "Domino cells\n===========\n\nEvery cell is one row of the unit site."
    close $channel
    messages [list $python] [list $path]
} -match glob -result {*short_underline.rst:2: (WARNING/2) Title underline too short.*}

test rst-missing-include {an include of a missing file is reported} -body {
    set path [file join $scratch missing_include.rst]
    set channel [open $path w]
    puts $channel "Domino cells\n============\n\n.. include:: tables/no_such.rst"
    close $channel
    messages [list $python] [list $path]
} -match glob -result {*missing_include.rst:4: (SEVERE/4) Problems with "include" directive path*}

test rst-no-python {a Python that cannot be run fails the check} -body {
    messages [list [file join $scratch no_such_python]] [list doc/cells.rst]
} -returnCodes error -match glob -result {docutils check failed to run*}

test rst-no-docutils {a Python without docutils fails the check} -body {
    messages [list $python -S] [list doc/cells.rst]
} -returnCodes error -match glob -result {*No module named 'docutils'*}

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
