# Worker pool

package require Thread

namespace eval ::hipla::pool {
    variable folder [file dirname [file dirname [file normalize [info script]]]]
    variable pool {}
    variable size 0
}

# Start the workers
proc ::hipla::pool::start {count packages} {
    variable folder
    variable pool
    variable size
    stop
    if {![string is integer -strict $count] || $count < 0} {
        error "pool: the worker count '$count' is not a whole number"
    }
    if {$count == 0} return
    set script [list lappend ::auto_path $folder]
    foreach name $packages {
        append script \n[list package require $name]
    }
    set pool [tpool::create -minworkers $count -maxworkers $count -initcmd $script]
    set size $count
}

proc ::hipla::pool::stop {} {
    variable pool
    variable size
    if {$pool ne {}} {
        tpool::release $pool
    }
    set pool {}
    set size 0
}

proc ::hipla::pool::size {} {
    variable size
    return $size
}

# Run jobs by id
# Wait for every job before raising a failure, so that none is left running.
proc ::hipla::pool::run {jobs} {
    variable pool
    if {$pool eq {}} {
        error "pool: no workers are running"
    }
    set ids {}
    foreach job $jobs {
        if {[llength $job] != 2} {
            error "pool: a job must be an id and a command, not '[string range $job 0 80]'"
        }
        lassign $job id command
        dict set ids [tpool::post $pool $command] $id
    }

    # Collect the replies
    set results {}
    set pending [dict keys $ids]
    set failure {}
    while {[llength $pending] > 0} {
        foreach done [tpool::wait $pool $pending pending] {
            if {[catch {tpool::get $pool $done} result] && $failure eq {}} {
                set failure "pool: job [dict get $ids $done] failed: $result"
            }
            dict set results [dict get $ids $done] $result
        }
    }
    if {$failure ne {}} {
        error $failure
    }
    return $results
}

package provide hipla::pool 0.1
