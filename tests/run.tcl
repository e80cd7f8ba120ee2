# every *.test below tests/ or the folder given, each in its own tclsh; scratch files that tcltest
# puts in the working folder land in build/tests
set tests [file dirname [file normalize [info script]]]
set root [file dirname $tests]
set scratch [file join $root build tests]
file mkdir $scratch

proc test_files {folder} {
    set files [lsort [glob -nocomplain -directory $folder -type f *.test]]
    foreach inner [lsort [glob -nocomplain -directory $folder -type d *]] {
        if {[file tail $inner] in {cases fixtures faults}} continue
        lappend files {*}[test_files $inner]
    }
    return $files
}

set folder [file normalize [expr {[llength $argv] ? [lindex $argv 0] : $tests}]]
set files [test_files $folder]
if {[llength $files] == 0} {
    puts "no test files below $folder"
    exit 1
}

set passed 0
set failed 0
foreach path $files {
    set name [string range $path [string length $root/] end]
    cd $scratch
    set status [catch {exec [info nameofexecutable] $path 2>@1} output]
    cd $root
    set closing [regexp -all -inline -line {^(\d+) passed, (\d+) failed$} $output]
    if {[llength $closing] == 0} {
        puts $output
        puts "$name: no closing count, counted as one failure"
        incr failed
        continue
    }
    lassign [lrange $closing end-2 end] - file_passed file_failed
    if {$status && $file_failed == 0} {
        puts $output
        puts "$name: exited with an error, counted as one failure"
        incr file_failed
    } elseif {$file_failed > 0} {
        puts $output
    }
    puts [format "%-36s %4d passed, %d failed" $name $file_passed $file_failed]
    incr passed $file_passed
    incr failed $file_failed
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
