# Sign-off rows of two designs side by side

package require json

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh doc/studies/side_by_side.tcl OLD_REPORT NEW_REPORT"
    exit 2
}

# Read the spec items of a report.json: worst figure, unit, bound, limit and where
proc rows {path} {
    if {![file isfile $path]} {
        error "side_by_side: no report $path"
    }
    set channel [open $path r]
    set report [::json::json2dict [read $channel]]
    close $channel
    if {![dict exists $report checks spec items]} {
        error "side_by_side: $path has no spec items"
    }
    set rows {}
    foreach item [dict get $report checks spec items] {
        set name [dict get $item name]
        set text [dict get $item text]
        if {$name eq "corners" || [string match "there is no*" $text]} continue
        if {![regexp {^([-+0-9.eE]+) (\S+) \(at (least|most) ([-+0-9.eE]+)\) at ([^;,]+)} $text \
                -> value unit word limit where]} {
            error "side_by_side: cannot read row $name in $path: '$text'"
        }
        set where [regsub { sample \d+$} $where {}]
        dict set rows $name [list $value $unit $word $limit $where]
    }
    return $rows
}

# Relative margin against the limit, none for a zero limit
proc margin {value word limit} {
    if {$limit == 0} {
        return -
    }
    set share [expr {$word eq "least" ? (double($value) - $limit) / abs($limit) : (double($limit) - $value) / abs($limit)}]
    return [format %.3f $share]
}

if {[catch {
    set old [rows [lindex $argv 0]]
    set new [rows [lindex $argv 1]]
} message]} {
    puts stderr $message
    exit 1
}

# Print one line a row, every row of either report
puts "| row | limit | old worst | old margin | new worst | new margin |"
puts "|---|---|---|---|---|---|"
foreach name [lsort -unique [concat [dict keys $old] [dict keys $new]]] {
    set cells [list $name]
    set limit -
    foreach rows [list $old $new] {
        if {![dict exists $rows $name]} {
            lappend cells - -
            continue
        }
        lassign [dict get $rows $name] value unit word limit_value where
        set limit "at $word $limit_value $unit"
        lappend cells "[format %.4g $value] ($where)" [margin $value $word $limit_value]
    }
    puts "| [lindex $cells 0] | $limit | [join [lrange $cells 1 end] { | }] |"
}
