# Worst sign-off figure of each row at each corner

package require csv

if {[llength $argv] != 1} {
    puts stderr "usage: tclsh doc/studies/corner_table.tcl build/signoff/column8/spec/values.csv"
    exit 2
}
set path [lindex $argv 0]
if {![file isfile $path]} {
    puts stderr "corner_table: no file $path"
    exit 1
}

# Rows of the table, their figure's sense and the corner order
set rows {
    slope_min {slope_min slope_min_extremes} least
    slope_max {slope_max slope_max_extremes} greatest
    bandwidth {bandwidth bandwidth_extremes} least
    fpn {fpn fpn_extremes} greatest
    settling {settling settling_extremes} greatest
    supply {supply} greatest
    reach {reach} least
    source_room {source_room} least
    psrr {psrr} least
    noise {noise} greatest
    predict_slope {predict_slope} greatest
    predict_bandwidth {predict_bandwidth} greatest
}
set corners {tt ss_hot ss_cold ff_cold ff_hot}

# Read every value, keyed by row name and corner
set channel [open $path r]
set lines [split [string trim [read $channel]] \n]
close $channel
if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
    puts stderr "corner_table: $path does not begin with signoff's header"
    exit 1
}
set values {}
set number 1
foreach line [lrange $lines 1 end] {
    incr number
    set fields [::csv::split $line]
    if {[llength $fields] != 5} {
        puts stderr "corner_table: line $number of $path has [llength $fields] fields"
        exit 1
    }
    lassign $fields name where value
    if {![string is double -strict $value]} {
        puts stderr "corner_table: line $number of $path has the value '$value'"
        exit 1
    }
    # The midrange row's inner temperatures stand apart from the corner itself
    if {[regexp {temp=} $where]} continue
    set corner [lindex [split $where " ,"] 0]
    dict lappend values [list $name $corner] $value
}

# Print the worst value of each row at each corner
puts "| figure | [join $corners { | }] |"
puts "|---|[string repeat ---| [llength $corners]]"
foreach {label names sense} $rows {
    set cells {}
    foreach corner $corners {
        set found {}
        foreach name $names {
            if {[dict exists $values [list $name $corner]]} {
                lappend found {*}[dict get $values [list $name $corner]]
            }
        }
        if {[llength $found] == 0} {
            lappend cells {}
            continue
        }
        set sorted [lsort -real $found]
        set worst [expr {$sense eq "least" ? [lindex $sorted 0] : [lindex $sorted end]}]
        lappend cells [format %.4g $worst]
    }
    puts "| $label | [join $cells { | }] |"
}
