# Test runner

set folder [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0

# Read the listed misses, which are reported but do not fail the run.
set misses {}
set channel [open [file join $folder misses] r]
foreach line [split [read $channel] \n] {
    if {[string trim $line] eq {} || [string match #* $line]} continue
    if {![regexp {^(\S+)\s+(\S.*)$} $line -> name reason]} {
        puts "all: cannot read the line '$line' of tests/misses"
        exit 1
    }
    dict set misses $name $reason
}
close $channel
set missed {}
set mended {}

# Run every test file
foreach path [lsort [glob -directory $folder *.test]] {
    set name [file tail $path]
    puts "all: running $name"
    set pipe [open |[list [info nameofexecutable] $path {*}$argv 2>@1] r]
    set summary 0
    set names {}
    while {[gets $pipe line] >= 0} {
        puts $line
        if {[regexp {^==== (\S+) FAILED$} $line -> test] && $test ni $names} {
            lappend names $test
        }
        if {[regexp {^\+\+\+\+ (\S+) PASSED$} $line -> test] && [dict exists $misses $test]} {
            lappend mended $test
        }
        if {[regexp {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> filePassed fileSkipped fileFailed]} {
            incr passed $filePassed
            incr skipped $fileSkipped
            incr failed $fileFailed
            foreach test $names {
                if {[dict exists $misses $test]} {
                    lappend missed $test
                    incr failed -1
                }
            }
            set summary 1
        }
    }

    # Count a file that dies or prints no summary as one failure.
    if {[catch {close $pipe} message]} {
        puts "all: $name exited with an error ($message)"
        incr failed
    } elseif {!$summary} {
        puts "all: $name printed no summary"
        incr failed
    }
}

# Fail on a listed miss that passes, so that the list stays true.
foreach name $mended {
    puts "all: $name passes and is still listed in tests/misses"
    incr failed
}
foreach name $missed {
    puts "all: listed miss $name: [dict get $misses $name]"
}
puts "$passed passed, $failed failed, $skipped skipped"
exit [expr {$failed > 0}]
