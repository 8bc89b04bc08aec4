# Settle bench step study

proc usage {} {
    puts stderr "usage: tclsh doc/studies/settle_step.tcl OLD NEW"
    puts stderr "OLD and NEW hold one signoff sim --out folder a corner group, and may hold"
    puts stderr "time.txt with a line GROUP USER SYSTEM WALL in seconds for each group"
    exit 2
}

set figures {t_settle t_to_dim t_to_bright}

# Read every run's figures into a dict of run folder to figures
proc read_runs {root} {
    set root [file normalize $root]
    set runs {}
    foreach log [glob -nocomplain -directory $root */spec/settle/*/run.log] {
        set folder [file dirname $log]
        set group [lindex [file split [string range $folder [string length $root]+1 end]] 0]
        set name [file tail $folder]
        set channel [open $log r]
        set text [read $channel]
        close $channel
        set values {}
        set rows 0
        foreach {-> count} [regexp -all -inline -line {^No. of Data Rows : (\d+)} $text] {
            if {$count > $rows} {
                set rows $count
            }
        }
        dict set values rows $rows
        foreach figure $::figures {
            if {[regexp -line "^$figure = (\\S+)\\s*\$" $text -> value]} {
                dict set values $figure $value
            }
        }
        dict set runs $name [dict create group $group figures $values]
    }
    return $runs
}

# Read the CPU seconds of each group from time.txt
proc read_times {root} {
    set times {}
    set path [file join $root time.txt]
    if {![file exists $path]} {
        return $times
    }
    set channel [open $path r]
    foreach line [split [read $channel] \n] {
        if {[llength $line] == 4} {
            lassign $line group user system
            dict set times $group [expr {$user + $system}]
        }
    }
    close $channel
    return $times
}

if {[llength $argv] != 2} {
    usage
}
lassign $argv old_root new_root

puts "settle_step: reading $old_root"
set old [read_runs $old_root]
puts "settle_step: reading $new_root"
set new [read_runs $new_root]
if {[dict size $old] == 0 || [dict size $new] == 0} {
    puts stderr "settle_step: no settle runs found"
    exit 1
}

# Pair the runs by folder name and gather the worst change at each point
set points {}
set failed 0
foreach name [lsort -dictionary [dict keys $old]] {
    if {![regexp {^(.*)_sample_\d+$} $name -> point]} {
        continue
    }
    dict incr count $point
    if {![dict exists $new $name]} {
        puts "settle_step: $name has no run with the new deck"
        incr failed
        continue
    }
    set before [dict get $old $name figures]
    set after [dict get $new $name figures]
    foreach figure $figures {
        if {![dict exists $before $figure] || ![dict exists $after $figure]} {
            puts "settle_step: $name gives no $figure with one deck"
            incr failed
            continue
        }
        set change [expr {abs([dict get $after $figure] / [dict get $before $figure] - 1)}]
        set key [list $point $figure]
        if {![dict exists $points $key] || $change > [dict get $points $key]} {
            dict set points $key $change
        }
    }
}

# Count the runs of each group for the CPU figures
set old_times [read_times $old_root]
set new_times [read_times $new_root]
proc group_runs {runs group} {
    set total 0
    dict for {name run} $runs {
        if {[dict get $run group] eq $group} {
            incr total
        }
    }
    return $total
}

# Print one row a point
puts [format "%-24s %7s %9s %9s %9s %9s %9s %10s" point samples t_settle t_to_dim t_to_bright "old CPU-s" "new CPU-s" "new points"]
set worst 0
foreach point [lsort -dictionary [dict keys $count]] {
    set row [format "%-24s %7d" $point [dict get $count $point]]
    foreach figure $figures {
        if {[dict exists $points [list $point $figure]]} {
            set change [dict get $points [list $point $figure]]
            append row [format " %8.4f%%" [expr {100 * $change}]]
            if {$change > $worst} {
                set worst $change
            }
        } else {
            append row [format " %9s" -]
        }
    }
    set sample [lindex [dict keys $old] [lsearch -glob [dict keys $old] ${point}_sample_*]]
    set group [dict get $old $sample group]
    foreach times [list $old_times $new_times] runs [list $old $new] {
        if {[dict exists $times $group]} {
            append row [format " %9.2f" [expr {[dict get $times $group] / [group_runs $runs $group]}]]
        } else {
            append row [format " %9s" -]
        }
    }
    set most 0
    dict for {name run} $new {
        if {[string match ${point}_sample_* $name]} {
            set most [expr {max($most, [dict get $run figures rows])}]
        }
    }
    append row [format " %10d" $most]
    puts $row
}

puts [format "settle_step: worst change %.4f%% over %d runs" [expr {100 * $worst}] [dict size $old]]
if {$failed || $worst >= 0.01} {
    puts "settle_step: FAIL"
    exit 1
}
puts "settle_step: every figure moves by less than 1%"
