# Device table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::gmid
package require hipla::params

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run gmid]
set tables [file join $root build tables]
set params [::hipla::params::read [file join $root design column8.params]]

proc case_table {name} {
    ::hipla::gmid::read_table [file join $::cases $name]
}

# Compare within a relative tolerance
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Compare with hand values
proc check_point {point expected} {
    set wrong {}
    dict for {name value} $expected {
        if {![near [dict get $point $name] $value]} {
            lappend wrong "$name [dict get $point $name] (hand $value)"
        }
    }
    return [expr {$wrong eq {} ? "match" : [join $wrong {, }]}]
}

proc good_set {} {
    ::hipla::gmid::load nfet_01v8 good $::cases {{1 0.5} {1 1}}
}

# Empty a test's run folder
proc fresh {name} {
    set folder [file join $::run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Copy the good table
# The copy has another size and corner, and its currents and conductances per
# um are scaled by a factor.
proc scaled_table {folder corner width length factor} {
    set lines [split [string trimright [::hipla::spice::slurp \
        [file join $::cases gmid_nfet_01v8_good_w1_l1.txt]] \n] \n]
    set title [lindex $lines 0]
    regsub { corner=good } $title " corner=$corner " title
    regsub { l=1 w=1 } $title " l=$length w=$width " title
    set result [list $title {*}[lrange $lines 1 2]]
    foreach line [lrange $lines 3 end-1] {
        set values [lrange $line 0 2]
        foreach value [lrange $line 3 6] {
            lappend values [format %.9g [expr {$value * $factor}]]
        }
        lappend result [join [concat $values [lrange $line 7 end]]]
    }
    lappend result [lindex $lines end]
    set path [file join $folder [::hipla::gmid::file_name nfet_01v8 $corner $width $length]]
    set channel [open $path w]
    puts $channel [join $result \n]
    close $channel
    return $path
}

# Read tables
test gmid-1.1 {a good case table reads with its grid and title fields} -body {
    set table [case_table gmid_nfet_01v8_good_w1_l0.5.txt]
    puts "gmid: case table axes [dict get $table axes]"
    list [dict get $table device] [dict get $table corner] [dict get $table length] \
        [dict get $table width] [dict get $table axes] [llength [dict get $table data id]]
} -result {nfet_01v8 good 0.5 1 {{0.4 0.5 0.6} {0.3 0.6} {0.0 0.3}} 12}

test gmid-1.2 {a pfet table uses the mirrored bias names} -body {
    set table [case_table gmid_pfet_01v8_good_w1_l1.txt]
    dict get $table device
} -result pfet_01v8

test gmid-1.3 {a table with nan in a row fails} -body {
    case_table gmid_nfet_01v8_garbled_w1_l1.txt
} -returnCodes error -match glob -result {*line 8 of *garbled_w1_l1.txt is not 12 numbers*nan*}

test gmid-1.4 {a row with a missing column fails} -body {
    case_table gmid_nfet_01v8_columns_w1_l1.txt
} -returnCodes error -match glob -result {*line 11 of *columns_w1_l1.txt is not 12 numbers*}

test gmid-1.5 {a table cut in the middle of a row fails} -body {
    case_table gmid_nfet_01v8_truncated_w1_l1.txt
} -returnCodes error -match glob -result {*truncated_w1_l1.txt is truncated*}

test gmid-1.6 {a table without its column header fails} -body {
    case_table gmid_nfet_01v8_noheader_w1_l1.txt
} -returnCodes error -match glob -result {*noheader_w1_l1.txt has no column header*}

test gmid-1.7 {a table without its title line fails} -body {
    case_table gmid_nfet_01v8_notitle_w1_l1.txt
} -returnCodes error -match glob -result {*notitle_w1_l1.txt does not begin with*}

test gmid-1.8 {a table that gives one point twice fails} -body {
    case_table gmid_nfet_01v8_twice_w1_l1.txt
} -returnCodes error -match glob -result {*twice_w1_l1.txt gives the point 0.5, 0.6, 0 twice}

test gmid-1.9 {a table with fewer rows than its end line fails} -body {
    case_table gmid_nfet_01v8_short_w1_l1.txt
} -returnCodes error -match glob -result {*short_w1_l1.txt has 11 rows and its end line says 12}

test gmid-1.10 {a missing table fails} -body {
    case_table gmid_nfet_01v8_good_w1_l2.txt
} -returnCodes error -match glob -result {gmid: no table *good_w1_l2.txt*}

test gmid-1.11 {loading reads the table of each size once} -body {
    set set [::hipla::gmid::load nfet_01v8 good $cases {{1 1} {1 0.5} {1.0 1.00}}]
    list [lsort [dict keys [dict get $set tables]]] [dict get $set lookups]
} -result {{{1 0.5} {1 1}} {}}

test gmid-1.12 {a grid size without its table fails naming the device, the size and make tables} -body {
    ::hipla::gmid::load nfet_01v8 good $cases {{1 1} {1 1.4}}
} -returnCodes error -match glob -result {gmid: no table of nfet_01v8 at W 1 L 1.4 um at good, *gmid_nfet_01v8_good_w1_l1.4.txt is missing (make tables builds it*}

test gmid-1.14 {a size that is not a width and a length fails} -body {
    ::hipla::gmid::load nfet_01v8 good $cases {{1 1} 0.5}
} -returnCodes error -result {gmid: size '0.5' is not a width and a length in um}

test gmid-1.13 {a table whose title names another corner fails} -body {
    set folder [fresh other_corner]
    file copy -force [file join $cases gmid_nfet_01v8_good_w1_l1.txt] \
        [file join $folder gmid_nfet_01v8_other_w1_l1.txt]
    ::hipla::gmid::load nfet_01v8 other $folder {{1 1}}
} -returnCodes error -match glob -result {*holds corner 'good', not 'other'}

test gmid-1.20 {a table whose title gives another width than its name fails} -body {
    set folder [fresh other_width]
    file copy -force [file join $cases gmid_nfet_01v8_good_w1_l1.txt] \
        [file join $folder gmid_nfet_01v8_good_w2_l1.txt]
    ::hipla::gmid::load nfet_01v8 good $folder {{2 1}}
} -returnCodes error -match glob -result {*gmid_nfet_01v8_good_w2_l1.txt holds w 1, not 2}

# Read sweep data
test gmid-1.15 {a wrdata file reads into names and rows} -body {
    set data [::hipla::spice::read_data [file join $cases gmid_sweep_good.data]]
    list [llength [dict get $data names]] [dict get $data rows]
} -result {3 {{0.00000000e+00 6.00000000e-01 1.64138000e-14} {1.00000000e-02 6.00000000e-01 2.14124000e-14}}}

foreach {number name pattern} {
    16 gmid_sweep_nan.data      {spice: line 2 of *gmid_sweep_nan.data has the value 'nan'}
    17 gmid_sweep_columns.data  {spice: line 3 of *gmid_sweep_columns.data has 2 values for 3 vectors}
    18 gmid_sweep_nonames.data  {spice: *gmid_sweep_nonames.data has no vector names}
    19 gmid_sweep_missing.data  {spice: no data file *gmid_sweep_missing.data}
} {
    test gmid-1.$number "sweep data $name fails" -body {
        ::hipla::spice::read_data [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

# Interpolate against hand values
test gmid-2.1 {a grid point returns the table row} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 1 0.5 0.6 0.3]
    puts "gmid: grid point $point"
    check_point $point {id 3.025e-09 gm 7.5625e-08 gds 1.21e-10 gmb 1.5125e-08 cgg 5.76e-15
        cgs 3.0976e-15 cgd 6e-17 vth 0.72 n 1.44}
} -result match

test gmid-2.2 {a table's own width scales currents, conductances and capacitances only} -body {
    set folder [fresh own_width]
    scaled_table $folder good 3 1 1.0
    set set [::hipla::gmid::load nfet_01v8 good $folder {{3 1}}]
    set point [::hipla::gmid::point $set nfet_01v8 good 3 1 0.5 0.6 0.3]
    check_point $point {id 9.075e-09 gm 2.26875e-07 gds 3.63e-10 gmb 4.5375e-08 cgg 1.728e-14
        cgs 9.2928e-15 cgd 1.8e-16 vth 0.72 n 1.44 gmid 25}
} -result match

test gmid-2.10 {a width without its own table is refused where no wider table exists} -body {
    ::hipla::gmid::load nfet_01v8 good $cases {{2.5 1}}
} -returnCodes error -result {gmid: nfet_01v8 at W 2.5 L 1 um has no table at good and lies outside the tables' sizes (W 1 to 1, L 0.5 to 1 um), which are never extrapolated}

test gmid-2.3 {between gate points a positive quantity follows a log scale} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 0.5 0.45 0.3 0]
    check_point $point {id 2e-08 gm 5e-07 cgg 1.2e-15 vth 0.7}
} -result match

test gmid-2.4 {a sign change between gate points falls back to a straight line} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 0.5 0.45 0.3 0]
    check_point $point {cgd 1e-17}
} -result match

# Refuse an unscaled length
# The case tables carry four times the current per um at L = 0.5 um as at
# 1 um, so the current times L changes by half between them.
test gmid-2.5 {a length between two tables whose current does not scale as 1/L is refused} -body {
    set set [::hipla::gmid::load nfet_01v8 good $cases [list [list 1 [expr {sqrt(0.5)}]]]]
    ::hipla::gmid::point $set nfet_01v8 good 1 [expr {sqrt(0.5)}] 0.5 0.3 0
} -returnCodes error -result {gmid: nfet_01v8 at W 1 L 0.7071 um at good has no table, and the current times L of L 0.5 and 1 um at W 1 um differs by a factor 0.5000 at V_GS 0.5, V_DS 0.3, V_SB 0 V, beyond the 5 % that a lookup allows}

test gmid-2.6 {the midpoint of the three bias axes} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 1 0.45 0.45 0.15]
    puts "gmid: midpoint $point"
    check_point $point {id 2.75e-09 gm 6.875e-08 vth 0.7}
} -result match

test gmid-2.7 {the table edges are inside} -body {
    set set [good_set]
    set low [::hipla::gmid::point $set nfet_01v8 good 1 0.5 0.4 0.3 0]
    set high [::hipla::gmid::point $set nfet_01v8 good 1 1 0.6 0.6 0.3]
    list [check_point $low {id 1e-08}] [check_point $high {id 1.21e-08}]
} -result {match match}

test gmid-2.8 {named quantities alone come back with the full point's values} -body {
    set set [good_set]
    set full [::hipla::gmid::point $set nfet_01v8 good 1 1 0.45 0.45 0.15]
    set some [::hipla::gmid::point $set nfet_01v8 good 1 1 0.45 0.45 0.15 {id gds}]
    list [dict keys $some] [expr {[dict get $some id] == [dict get $full id]}] \
        [expr {[dict get $some gds] == [dict get $full gds]}]
} -result {{id gds} 1 1}

test gmid-2.9 {an unknown quantity fails} -body {
    ::hipla::gmid::point [good_set] nfet_01v8 good 1 1 0.5 0.3 0 {id gain}
} -returnCodes error -result {gmid: no quantity 'gain' in the tables}

# Refuse points outside the tables
foreach {number label arguments pattern} {
    1 {L just below the shortest}   {1 0.49 0.5 0.3 0}    {gmid: nfet_01v8 at W 1 L 0.49 um was not loaded at good}
    2 {L just above the longest}    {1 1.01 0.5 0.3 0}    {gmid: nfet_01v8 at W 1 L 1.01 um was not loaded at good}
    3 {V_GS just below the sweep}   {1 1 0.39 0.3 0}      {*vgs 0.39 is outside the table (0.4 to 0.6)}
    4 {V_GS just above the sweep}   {1 1 0.61 0.3 0}      {*vgs 0.61 is outside the table (0.4 to 0.6)}
    5 {V_DS just below the sweep}   {1 1 0.5 0.29 0}      {*vds 0.29 is outside the table (0.3 to 0.6)}
    6 {V_DS just above the sweep}   {1 1 0.5 0.61 0}      {*vds 0.61 is outside the table (0.3 to 0.6)}
    7 {V_SB just below the sweep}   {1 1 0.5 0.3 -0.01}   {*vsb -0.01 is outside the table (0.0 to 0.3)}
    8 {V_SB just above the sweep}   {1 1 0.5 0.3 0.31}    {*vsb 0.31 is outside the table (0.0 to 0.3)}
    9 {zero width}                  {0 1 0.5 0.3 0}       {*width 0 is not positive}
    10 {negative width}             {-1 1 0.5 0.3 0}      {*width -1 is not positive}
    11 {a bias that is not a number} {1 1 abc 0.3 0}      {*vgs 'abc' is not a number}
    12 {a length of nan}            {1 nan 0.5 0.3 0}     {*length 'nan' is not a number}
} {
    test gmid-3.$number "$label fails" -body {
        ::hipla::gmid::point [good_set] nfet_01v8 good {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

test gmid-3.13 {a pfet bias outside the sweep is named as V_SG} -body {
    set set [::hipla::gmid::load pfet_01v8 good $cases {{1 1}}]
    ::hipla::gmid::point $set pfet_01v8 good 1 1 0.7 0.3 0
} -returnCodes error -match glob -result {*vsg 0.7 is outside the table (0.4 to 0.6)}

test gmid-3.14 {tables of another device fail} -body {
    ::hipla::gmid::point [good_set] pfet_01v8 good 1 1 0.5 0.3 0
} -returnCodes error -result {gmid: the tables are for device 'nfet_01v8', not 'pfet_01v8'}

test gmid-3.15 {tables of another corner fail} -body {
    ::hipla::gmid::point [good_set] nfet_01v8 tt 1 1 0.5 0.3 0
} -returnCodes error -result {gmid: the tables are for corner 'good', not 'tt'}

foreach {number label size} {
    16 {L just below the shortest}  {1 0.49}
    17 {L just above the longest}   {1 1.01}
} {
    test gmid-3.$number "loading $label is refused" -body {
        ::hipla::gmid::load nfet_01v8 good $cases [list $size]
    } -returnCodes error -match glob -result "gmid: nfet_01v8 at W [lindex $size 0] L [lindex $size 1] um has no table at good and lies outside the tables' sizes*never extrapolated"
}

# Give the tables' span
proc table_span {folder} {
    set nodes [::hipla::gmid::nodes nfet_01v8 tt $folder]
    set widths [lsort -real [lmap node $nodes {lindex $node 0}]]
    set lengths [lsort -real [lmap node $nodes {lindex $node 1}]]
    return "W [lindex $widths 0] to [lindex $widths end], L [lindex $lengths 0] to [lindex $lengths end] um"
}

# Refuse a keeper past 8 um
test gmid-3.18 {a keeper just past the last length node is refused, not extrapolated} -body {
    list [dict size [dict get [::hipla::gmid::load nfet_01v8 tt $tables {{0.42 8}}] tables]] \
        [catch {::hipla::gmid::load nfet_01v8 tt $tables {{0.42 8.5}}} message] $message
} -result [list 1 1 "gmid: nfet_01v8 at W 0.42 L 8.5 um has no table at tt and lies outside the tables' sizes\
    ([table_span $tables]), which are never extrapolated"]

# Leave out the follower's table
set follower_size [::hipla::gmid::size_key [dict get $params follower w] [dict get $params follower l]]
test gmid-3.19 {a missing committed table fails naming the device, the size and make tables} -body {
    set folder [fresh missing_committed]
    foreach pair [::hipla::gmid::sizes $params] {
        if {$pair ne $follower_size} {
            file copy [file join $tables [::hipla::gmid::file_name nfet_01v8 tt {*}$pair]] $folder
        }
    }
    ::hipla::gmid::load nfet_01v8 tt $folder [::hipla::gmid::sizes $params]
} -returnCodes error -match glob -result "gmid: no table of nfet_01v8 at W [lindex $follower_size 0] L [lindex $follower_size 1] um at tt,\
    *[::hipla::gmid::file_name nfet_01v8 tt {*}$follower_size] is missing (make tables builds it*"

# Look up around 5 %
proc scaling_set {name nodes size} {
    set folder [fresh $name]
    foreach node $nodes {
        scaled_table $folder $name {*}$node
    }
    return [::hipla::gmid::load nfet_01v8 $name $folder [list $size]]
}

test gmid-6.1 {a width between tables 4.9 % apart follows log W and scales by W} -body {
    set set [scaling_set wide049 {{1 1 1.0} {2 1 1.049}} {1.5 1}]
    set point [::hipla::gmid::point $set nfet_01v8 wide049 1.5 1 0.5 0.6 0.3]
    set fraction [expr {log(1.5) / log(2.0)}]
    set hand [expr {1.5 * 3.025e-9 * 1.049 ** $fraction}]
    puts [format "gmid: W 1.5 um between W 1 and 2 um, I_D %.6g A, hand %.6g A" [dict get $point id] $hand]
    list [dict get $set lookups] [check_point $point [list id $hand \
        gm [expr {1.5 * 7.5625e-8 * 1.049 ** $fraction}] cgg [expr {1.5 * 5.76e-15}] vth 0.72]]
} -result {{{1.5 1} {1 2 1 1}} match}

test gmid-6.2 {a width between tables 5.1 % apart is refused naming the device, size and corner} -body {
    set set [scaling_set wide051 {{1 1 1.0} {2 1 1.051}} {1.5 1}]
    ::hipla::gmid::point $set nfet_01v8 wide051 1.5 1 0.5 0.6 0.3
} -returnCodes error -result {gmid: nfet_01v8 at W 1.5 L 1 um at wide051 has no table, and the current per um of W 1 and 2 um at L 1 um differs by a factor 1.0510 at V_GS 0.5, V_DS 0.6, V_SB 0.3 V, beyond the 5 % that a lookup allows}

test gmid-6.3 {a length between tables 4.9 % apart in current times L follows log L} -body {
    set set [scaling_set long049 [list {1 1 1.0} [list 1 2 [expr {1.049 / 2}]]] {1 1.5}]
    set point [::hipla::gmid::point $set nfet_01v8 long049 1 1.5 0.5 0.6 0.3]
    set fraction [expr {log(1.5) / log(2.0)}]
    set hand [expr {3.025e-9 * (1.049 / 2) ** $fraction}]
    puts [format "gmid: L 1.5 um between L 1 and 2 um, I_D %.6g A, hand %.6g A" [dict get $point id] $hand]
    list [dict get $set lookups] [check_point $point [list id $hand cgg 5.76e-15 n 1.44]]
} -result {{{1 1.5} {1 1 1 2}} match}

test gmid-6.4 {a length between tables 5.1 % apart in current times L is refused} -body {
    set set [scaling_set long051 [list {1 1 1.0} [list 1 2 [expr {1.051 / 2}]]] {1 1.5}]
    ::hipla::gmid::point $set nfet_01v8 long051 1 1.5 0.5 0.6 0.3
} -returnCodes error -result {gmid: nfet_01v8 at W 1 L 1.5 um at long051 has no table, and the current times L of L 1 and 2 um at W 1 um differs by a factor 1.0510 at V_GS 0.5, V_DS 0.6, V_SB 0.3 V, beyond the 5 % that a lookup allows}

test gmid-6.5 {a size between four tables is judged at both lengths and both widths} -body {
    set nodes [list {1 1 1.0} {2 1 0.97} [list 1 2 [expr {1.03 / 2}]] [list 2 2 [expr {1.03 * 1.04 / 2}]]]
    set set [scaling_set corner4 $nodes {1.5 1.5}]
    ::hipla::gmid::point $set nfet_01v8 corner4 1.5 1.5 0.5 0.6 0.3
} -returnCodes error -result {gmid: nfet_01v8 at W 1.5 L 1.5 um at corner4 has no table, and the current times L of L 1 and 2 um at W 2 um differs by a factor 1.1043 at V_GS 0.5, V_DS 0.6, V_SB 0.3 V, beyond the 5 % that a lookup allows}

test gmid-6.6 {a size between tables with one corner table missing fails naming it} -body {
    set folder [fresh corner3]
    foreach node [list {1 1 1.0} {2 1 1.04} [list 1 2 [expr {1.03 / 2}]]] {
        scaled_table $folder corner3 {*}$node
    }
    ::hipla::gmid::load nfet_01v8 corner3 $folder {{1.5 1.5}}
} -returnCodes error -match glob -result {gmid: no table of nfet_01v8 at W 1.5 L 1.5 um at corner3, *gmid_nfet_01v8_corner3_w1.5_l1.5.txt is missing and so is *gmid_nfet_01v8_corner3_w2_l2.txt around it*}

# Name tables and build lists
test gmid-4.1 {the committed sizes give 45 tables, five sizes at nine corner points} -body {
    set names [::hipla::gmid::committed $params]
    puts "gmid: [llength $names] tables, first [lindex $names 0], last [lindex $names end]"
    list [llength $names] [lindex $names 0] [lindex $names end] \
        [llength [lsearch -all $names gmid_nfet_01v8_ss_hot_t*]] [llength [lsearch -all $names gmid_pfet_01v8_*]]
} -result [list 45 [::hipla::gmid::file_name nfet_01v8 tt [dict get $params load w] [dict get $params load l]] \
    [::hipla::gmid::file_name nfet_01v8 ss_hot_t60 [dict get $params mirror w] [dict get $params mirror l]] 20 0]

test gmid-4.13 {the size grid gives 1521 tables, 13 widths by 13 lengths at nine corner points} -body {
    set names [::hipla::gmid::grid]
    list [llength $names] [lindex $names 0] [lindex $names end] [llength [lsort -unique $names]]
} -result {1521 gmid_nfet_01v8_tt_w0.42_l0.15.txt gmid_nfet_01v8_ss_hot_t60_w20_l8.txt 1521}

test gmid-4.14 {a table name carries the size as plain decimals} -body {
    list [::hipla::gmid::file_name nfet_01v8 tt 4.7550 1.0] [::hipla::gmid::parse_name \
        build/tables/gmid_nfet_01v8_ss_hot_t45_w0.42_l8.txt]
} -result {gmid_nfet_01v8_tt_w4.755_l1.txt {nfet_01v8 ss_hot_t45 0.42 8}}

test gmid-4.10 {an inner temperature is the row's corner at that temperature} -body {
    set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
    set corner [::hipla::gmid::corner $spec ss_hot_t45]
    list [::hipla::gmid::inner_corners $spec] [dict get $corner name] [dict get $corner process] \
        [dict get $corner vdd] [dict get $corner temp] [dict get $corner res] [dict get $corner cap]
} -result {{ss_hot_t0 ss_hot_t27 ss_hot_t45 ss_hot_t60} ss_hot_t45 ss 1.62 45 high high}

test gmid-4.11 {a temperature that no row sweeps is no corner} -body {
    ::hipla::gmid::corner [::hipla::spec::read [file join $root signoff column8.limits.toml]] ss_hot_t50
} -returnCodes error -match glob -result {spec: no corner 'ss_hot_t50'*}

test gmid-4.12 {names of temperatures below zero and a fraction of a degree} -body {
    list [::hipla::gmid::temp_name ss_cold -10] [catch {::hipla::gmid::temp_name tt 27.5} message] $message
} -result {ss_cold_tm10 1 {gmid: the temperature '27.5' of corner tt is not a whole number of degrees}}

test gmid-4.2 {a missing limits file fails} -body {
    ::hipla::gmid::grid [file join $cases gmid_missing.limits.toml]
} -returnCodes error -match glob -result {spec: cannot read *gmid_missing.limits.toml*}

test gmid-4.3 {a name with an unknown device fails} -body {
    ::hipla::gmid::parse_name build/tables/gmid_nfet_05v0_tt_w1_l1.txt
} -returnCodes error -match glob -result {gmid: 'gmid_nfet_05v0_tt_w1_l1.txt' is not a table name*}

test gmid-4.4 {a name with L just below 0.15 um or W just below 0.42 um fails} -body {
    list [catch {::hipla::gmid::parse_name build/tables/gmid_nfet_01v8_tt_w1_l0.14.txt} message] \
        [string match {*is not a table name*} $message] \
        [catch {::hipla::gmid::parse_name build/tables/gmid_nfet_01v8_tt_w0.41_l1.txt} message] \
        [string match {*is not a table name*} $message]
} -result {1 1 1 1}

test gmid-4.5 {a corner that the limits file lacks fails before ngspice} -body {
    ::hipla::gmid::build [file join $run tables gmid_nfet_01v8_nocorner_w1_l1.txt] [file join $run runs]
} -returnCodes error -match glob -result {spec: no corner 'nocorner'*}

test gmid-4.6 {the build list check finds a table left out} -body {
    set list [lmap name [lrange [::hipla::gmid::committed $params] 1 end] {file join build tables $name}]
    exec tclsh [file join $root bin hipla] tables -check {*}$list
} -returnCodes error -match glob -result "hipla: tables: the list leaves out build/tables/[lindex [::hipla::gmid::committed $params] 0]"

test gmid-4.7 {the build list check finds a table added} -body {
    set list [split [exec tclsh [file join $root bin hipla] tables -list] \n]
    exec tclsh [file join $root bin hipla] tables -check {*}$list build/tables/gmid_nfet_01v8_tt_w1_l8.txt
} -returnCodes error -match glob -result {hipla: tables: the list adds build/tables/gmid_nfet_01v8_tt_w1_l8.txt, which the committed sizes do not need}

test gmid-4.8 {building a table with a bad name fails} -body {
    exec tclsh [file join $root bin hipla] tables build/tables/gmid_nfet_05v0_tt_w1_l1.txt
} -returnCodes error -match glob -result {hipla: gmid: 'gmid_nfet_05v0_tt_w1_l1.txt' is not a table name*}

test gmid-4.9 {the least size is a valid name} -body {
    ::hipla::gmid::parse_name build/tables/gmid_pfet_01v8_ss_hot_w0.42_l0.15.txt
} -result {pfet_01v8 ss_hot 0.42 0.15}

# Check tables against ngspice
proc operating_point {device width length vgs vds vsb} {
    set sign [dict get $::hipla::gmid::polarity $device]
    set spec [::hipla::spec::read [file join $::root signoff column8.limits.toml]]
    set instance [::hipla::gmid::instance $device]
    set lines [list "* $device operating point"]
    lappend lines {*}[::hipla::kit::corner_lines [::hipla::kit::root] [::hipla::spec::corner $spec tt]]
    lappend lines "Vd d 0 dc [expr {$sign * $vds}]" "Vg g 0 dc [expr {$sign * $vgs}]" \
        "Vb b 0 dc [expr {-$sign * $vsb}]" \
        "XM d g 0 b sky130_fd_pr__$device w=$width l=$length" \
        .control op "let drain = @$instance\[id\]" "let transconductance = @$instance\[gm\]" \
        {echo "id = $&drain"} {echo "gm = $&transconductance"} .endc .end
    set folder [file join $::run op_${device}_w${width}_l${length}_vgs$vgs]
    return [::hipla::spice::run $folder [join $lines \n] {id gm}]
}

# Find the worst error
proc compare {set device width length vgs vds vsb} {
    set table [::hipla::gmid::point $set $device tt $width $length $vgs $vds $vsb]
    set simulated [operating_point $device $width $length $vgs $vds $vsb]
    set gate [lindex [dict get $::hipla::gmid::bias_columns $device] 0]
    set worst 0
    foreach name {id gm} {
        set error [expr {100.0 * ([dict get $table $name] / [dict get $simulated $name] - 1)}]
        puts [format "gmid: %s W %s L %s %s %s: %s table %.4g, ngspice %.4g (%+.2f %%)" \
            $device $width $length $gate $vgs $name \
            [dict get $table $name] [dict get $simulated $name] $error]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# Check the follower's point
# The bias lies between table nodes on all but the body axis. The 3 % limit is
# well above the blend's error and well below that of a table scaled from
# another width.
test gmid-5.1 {the follower's committed table agrees with an ngspice operating point within 3 %} -body {
    lassign [dict get $params follower] - width - length
    set set [::hipla::gmid::load nfet_01v8 tt $tables [list [list $width $length]]]
    set worst [compare $set nfet_01v8 $width $length 0.645 1.25 0.0]
    puts [format "gmid: follower worst error %.2f %%" $worst]
    expr {$worst <= 3}
} -result 1

# Build the pfet's own table
# Its current per um moves too far between widths for a lookup.
test gmid-5.2 {a pfet table built at its own size agrees with ngspice within 3 %} -body {
    set path [file join $run tables [::hipla::gmid::file_name pfet_01v8 tt 2 0.5]]
    set result [::hipla::gmid::build $path [file join $run runs]]
    puts "gmid: built [file tail $path] ([dict get $result rows] rows, [dict get $result seconds] s)"
    set set [::hipla::gmid::load pfet_01v8 tt [file join $run tables] {{2 0.5}}]
    set worst 0
    foreach vsg {0.555 0.805} {
        set worst [expr {max($worst, [compare $set pfet_01v8 2 0.5 $vsg 0.75 0.15])}]
    }
    puts [format "gmid: pfet worst error %.2f %%" $worst]
    expr {$worst <= 3}
} -result 1

test gmid-5.3 {a built table names its generator, its size and holds the full grid} -body {
    set path [file join $run tables [::hipla::gmid::file_name pfet_01v8 tt 2 0.5]]
    set table [::hipla::gmid::read_table $path]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    puts "gmid: $first"
    list [string match "# hipla::gmid 0.1 table device=pfet_01v8 corner=tt *" $first] \
        [dict get $table width] [dict get $table length] [lmap axis [dict get $table axes] {llength $axis}]
} -result {1 2 0.5 {181 10 7}}

# Check the read caches
# Count a command's calls
proc calls {command script} {
    set ::calls 0
    set counter [list apply {args {incr ::calls}}]
    trace add execution $command enter $counter
    try {
        uplevel 1 $script
    } finally {
        trace remove execution $command enter $counter
    }
    return $::calls
}

# Wait for a file to settle
proc settle {path} {
    puts "gmid: waiting for [file tail $path] to settle"
    file stat $path status
    while {[clock seconds] - $status(ctime) < $::hipla::kit::settle} {
        after 200
    }
}

# Move V_th in place
proc moved_table {path} {
    set text [::hipla::spice::slurp $path]
    set channel [open $path w]
    puts -nonewline $channel [string map {" 0.68 " " 0.69 "} $text]
    close $channel
}

test gmid-7.1 {a second read of a settled table gives the same value without parsing it again} -body {
    set path [scaled_table [fresh cache_read] cache 1 1 1.0]
    settle $path
    set count [calls ::hipla::gmid::parse_table {
        set first [::hipla::gmid::read_table $path]
        set second [::hipla::gmid::read_table $path]
    }]
    list $count [expr {$first eq $second}]
} -result {1 1}

test gmid-7.2 {a table changed within the settling time is parsed on every read} -body {
    set path [scaled_table [fresh cache_fresh] cache 1 1 1.0]
    calls ::hipla::gmid::parse_table {
        ::hipla::gmid::read_table $path
        ::hipla::gmid::read_table $path
    }
} -result 2

test gmid-7.3 {a table rewritten at the same size with its old time is parsed again} -body {
    set path [scaled_table [fresh cache_rewrite] cache 1 1 1.0]
    settle $path
    set count [calls ::hipla::gmid::parse_table {
        set before [lindex [dict get [::hipla::gmid::read_table $path] data vth] 0]
        set size [file size $path]
        set time [file mtime $path]
        moved_table $path
        file mtime $path $time
        settle $path
        set after [lindex [dict get [::hipla::gmid::read_table $path] data vth] 0]
    }]
    list $count [expr {[file size $path] == $size}] $before $after
} -result {2 1 0.68 0.69}

test gmid-7.4 {a table that fails to read is not kept, and reads once put right} -body {
    set folder [fresh cache_garbled]
    set path [file join $folder gmid_nfet_01v8_good_w1_l1.txt]
    file copy [file join $cases gmid_nfet_01v8_garbled_w1_l1.txt] $path
    settle $path
    set count [calls ::hipla::gmid::parse_table {
        set first [catch {::hipla::gmid::read_table $path} message]
        set second [catch {::hipla::gmid::read_table $path}]
        file copy -force [file join $cases gmid_nfet_01v8_good_w1_l1.txt] $path
        set third [catch {::hipla::gmid::read_table $path}]
    }]
    list $count $first $second $third [string match {*line 8 of *is not 12 numbers*} $message]
} -result {3 1 1 0 1}

test gmid-7.5 {a load is kept until its folder or one of its tables changes} -body {
    set folder [fresh cache_load]
    set path [scaled_table $folder loads 1 1 1.0]
    scaled_table $folder loads 1 0.5 1.0
    settle $folder
    set counts {}
    lappend counts [calls ::hipla::gmid::load_tables {
        set first [::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}]
        set second [::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}]
    }]

    # Add a table, then rewrite
    scaled_table $folder loads 2 1 1.0
    settle $folder
    lappend counts [calls ::hipla::gmid::load_tables {
        set third [::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}]
    }]
    scaled_table $folder loads 1 1 1.1
    settle $path
    lappend counts [calls ::hipla::gmid::load_tables {
        set fourth [::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}]
    }]
    set current [lmap set [list $first $third $fourth] {
        format %.4g [lindex [dict get $set tables {1 1} data id] 0]
    }]
    list $counts [expr {$first eq $second}] $current
} -result {{1 1 1} 1 {2.5e-09 2.5e-09 2.75e-09}}

test gmid-7.6 {a load that fails is not kept} -body {
    set folder [fresh cache_missing]
    settle $folder
    calls ::hipla::gmid::load_tables {
        catch {::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}}
        catch {::hipla::gmid::load nfet_01v8 loads $folder {{1 1}}}
    }
} -result 2

cleanupTests
