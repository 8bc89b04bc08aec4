# Test runner

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Run each test file in its own tclsh
foreach path [lsort [glob -directory $folder *.test]] {
    set name [file tail $path]
    puts "all: running $name"
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    set summary 0
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> filePassed fileSkipped fileFailed]} {
            incr passed $filePassed
            incr skipped $fileSkipped
            incr failed $fileFailed
            set summary 1
        }
    }

    # Count a file that dies or ends without its summary as one failure
    if {[catch {close $pipe} message]} {
        puts "all: $name exited with an error ($message)"
        incr failed
    } elseif {!$summary} {
        puts "all: $name printed no summary"
        incr failed
    }
}

puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
