# Device table tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::gmid

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run gmid]

proc case_table {name} {
    ::hipla::gmid::read_table [file join $::cases $name]
}

# Relative agreement within a tolerance
proc near {value expected {tolerance 1e-6}} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Compare every named quantity of a point with its hand value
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
    ::hipla::gmid::load nfet_01v8 good $::cases {0.5 1}
}

# Table reading
test gmid-1.1 {a good case table reads with its grid and title fields} -body {
    set table [case_table gmid_nfet_01v8_good_l0.5.txt]
    puts "gmid: case table axes [dict get $table axes]"
    list [dict get $table device] [dict get $table corner] [dict get $table length] \
        [dict get $table width] [dict get $table axes] [llength [dict get $table data id]]
} -result {nfet_01v8 good 0.5 1 {{0.4 0.5 0.6} {0.3 0.6} {0.0 0.3}} 12}

test gmid-1.2 {a pfet table uses the mirrored bias names} -body {
    set table [case_table gmid_pfet_01v8_good_l1.txt]
    dict get $table device
} -result pfet_01v8

test gmid-1.3 {a table with nan in a row fails} -body {
    case_table gmid_nfet_01v8_garbled_l1.txt
} -returnCodes error -match glob -result {*line 8 of *garbled_l1.txt is not 12 numbers*nan*}

test gmid-1.4 {a row with a missing column fails} -body {
    case_table gmid_nfet_01v8_columns_l1.txt
} -returnCodes error -match glob -result {*line 11 of *columns_l1.txt is not 12 numbers*}

test gmid-1.5 {a table cut in the middle of a row fails} -body {
    case_table gmid_nfet_01v8_truncated_l1.txt
} -returnCodes error -match glob -result {*truncated_l1.txt is truncated*}

test gmid-1.6 {a table without its column header fails} -body {
    case_table gmid_nfet_01v8_noheader_l1.txt
} -returnCodes error -match glob -result {*noheader_l1.txt has no column header*}

test gmid-1.7 {a table without its title line fails} -body {
    case_table gmid_nfet_01v8_notitle_l1.txt
} -returnCodes error -match glob -result {*notitle_l1.txt does not begin with*}

test gmid-1.8 {a table that gives one point twice fails} -body {
    case_table gmid_nfet_01v8_twice_l1.txt
} -returnCodes error -match glob -result {*twice_l1.txt gives the point 0.5, 0.6, 0 twice}

test gmid-1.9 {a table with fewer rows than its end line fails} -body {
    case_table gmid_nfet_01v8_short_l1.txt
} -returnCodes error -match glob -result {*short_l1.txt has 11 rows and its end line says 12}

test gmid-1.10 {a missing table fails} -body {
    case_table gmid_nfet_01v8_good_l2.txt
} -returnCodes error -match glob -result {gmid: no table *good_l2.txt*}

test gmid-1.11 {loading a corner reads every length} -body {
    dict get [good_set] lengths
} -result {0.5 1}

test gmid-1.12 {loading a length that has no table fails} -body {
    ::hipla::gmid::load nfet_01v8 good $cases {0.5 1 2}
} -returnCodes error -match glob -result {gmid: no table *gmid_nfet_01v8_good_l2.txt*}

test gmid-1.14 {lengths given in either order load in ascending order} -body {
    list [dict get [::hipla::gmid::load nfet_01v8 good $cases {1 0.5}] lengths] \
        [dict get [::hipla::gmid::load nfet_01v8 good $cases {0.5 1}] lengths]
} -result {{0.5 1} {0.5 1}}

test gmid-1.13 {a table whose title names another corner fails} -body {
    file mkdir $run
    file copy -force [file join $cases gmid_nfet_01v8_good_l1.txt] \
        [file join $run gmid_nfet_01v8_other_l1.txt]
    ::hipla::gmid::load nfet_01v8 other $run {1}
} -returnCodes error -match glob -result {*holds corner 'good', not 'other'}

# Sweep data from ngspice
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

# Interpolation against hand values from the case tables
test gmid-2.1 {a grid point returns the table row} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 1 0.5 0.6 0.3]
    puts "gmid: grid point $point"
    check_point $point {id 3.025e-09 gm 7.5625e-08 gds 1.21e-10 gmb 1.5125e-08 cgg 5.76e-15
        cgs 3.0976e-15 cgd 6e-17 vth 0.72 n 1.44}
} -result match

test gmid-2.2 {width scales currents, conductances and capacitances only} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 3 1 0.5 0.6 0.3]
    check_point $point {id 9.075e-09 gm 2.26875e-07 gds 3.63e-10 gmb 4.5375e-08 cgg 1.728e-14
        cgs 9.2928e-15 cgd 1.8e-16 vth 0.72 n 1.44 gmid 25}
} -result match

test gmid-2.3 {between gate points a positive quantity follows a log scale} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 0.5 0.45 0.3 0]
    check_point $point {id 2e-08 gm 5e-07 cgg 1.2e-15 vth 0.7}
} -result match

test gmid-2.4 {a sign change between gate points falls back to a straight line} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 0.5 0.45 0.3 0]
    check_point $point {cgd 1e-17}
} -result match

test gmid-2.5 {between two lengths the point follows log L} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 1 [expr {sqrt(0.5)}] 0.5 0.3 0]
    puts "gmid: L = 0.707 um point $point"
    check_point $point {id 2e-08 cgg 2.88e-15 vth 0.69 n 1.56}
} -result match

test gmid-2.6 {the midpoint of all four axes at W = 2 um} -body {
    set point [::hipla::gmid::point [good_set] nfet_01v8 good 2 [expr {sqrt(0.5)}] 0.45 0.45 0.15]
    puts "gmid: midpoint $point"
    check_point $point [list id 1.1e-08 gm 2.75e-07 vth 0.71 cgd [expr {2 * sqrt(2) * 1e-17}]]
} -result match

test gmid-2.7 {the table edges are inside} -body {
    set set [good_set]
    set low [::hipla::gmid::point $set nfet_01v8 good 1 0.5 0.4 0.3 0]
    set high [::hipla::gmid::point $set nfet_01v8 good 1 1 0.6 0.6 0.3]
    list [check_point $low {id 1e-08}] [check_point $high {id 1.21e-08}]
} -result {match match}

test gmid-2.8 {named quantities alone come back with the full point's values} -body {
    set set [good_set]
    set full [::hipla::gmid::point $set nfet_01v8 good 2 [expr {sqrt(0.5)}] 0.45 0.45 0.15]
    set some [::hipla::gmid::point $set nfet_01v8 good 2 [expr {sqrt(0.5)}] 0.45 0.45 0.15 {id gds}]
    list [dict keys $some] [expr {[dict get $some id] == [dict get $full id]}] \
        [expr {[dict get $some gds] == [dict get $full gds]}]
} -result {{id gds} 1 1}

test gmid-2.9 {an unknown quantity fails} -body {
    ::hipla::gmid::point [good_set] nfet_01v8 good 1 1 0.5 0.3 0 {id gain}
} -returnCodes error -result {gmid: no quantity 'gain' in the tables}

# Points outside the tables
foreach {number label arguments pattern} {
    1 {L just below the shortest}   {1 0.49 0.5 0.3 0}    {*L 0.49 is outside the tables (0.5 to 1 um)}
    2 {L just above the longest}    {1 1.01 0.5 0.3 0}    {*L 1.01 is outside the tables (0.5 to 1 um)}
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
    set set [::hipla::gmid::load pfet_01v8 good $cases {1}]
    ::hipla::gmid::point $set pfet_01v8 good 1 1 0.7 0.3 0
} -returnCodes error -match glob -result {*vsg 0.7 is outside the table (0.4 to 0.6)}

test gmid-3.14 {tables of another device fail} -body {
    ::hipla::gmid::point [good_set] pfet_01v8 good 1 1 0.5 0.3 0
} -returnCodes error -result {gmid: the tables are for device 'nfet_01v8', not 'pfet_01v8'}

test gmid-3.15 {tables of another corner fail} -body {
    ::hipla::gmid::point [good_set] nfet_01v8 tt 1 1 0.5 0.3 0
} -returnCodes error -result {gmid: the tables are for corner 'good', not 'tt'}

# Table names and the build list
test gmid-4.1 {the limits file asks for 84 tables, nfet tables at four inner temperatures among them} -body {
    set names [::hipla::gmid::expected]
    puts "gmid: [llength $names] tables, first [lindex $names 0], last [lindex $names end]"
    list [llength $names] [lindex $names 0] [lindex $names end] \
        [llength [lsearch -all $names gmid_nfet_01v8_ss_hot_t*]] [llength [lsearch -all $names gmid_pfet_01v8_ss_hot_t*]]
} -result {84 gmid_nfet_01v8_tt_l0.15.txt gmid_pfet_01v8_ff_hot_l4.txt 24 0}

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
    ::hipla::gmid::expected [file join $cases gmid_missing.limits.toml]
} -returnCodes error -match glob -result {spec: cannot read *gmid_missing.limits.toml*}

test gmid-4.3 {a name with an unknown device fails} -body {
    ::hipla::gmid::parse_name build/tables/gmid_nfet_05v0_tt_l1.txt
} -returnCodes error -match glob -result {gmid: 'gmid_nfet_05v0_tt_l1.txt' is not a table name*}

test gmid-4.4 {a name with L just below 0.15 um fails} -body {
    ::hipla::gmid::parse_name build/tables/gmid_nfet_01v8_tt_l0.14.txt
} -returnCodes error -match glob -result {*is not a table name*}

test gmid-4.5 {a corner that the limits file lacks fails before ngspice} -body {
    ::hipla::gmid::build [file join $run tables gmid_nfet_01v8_nocorner_l1.txt] [file join $run runs]
} -returnCodes error -match glob -result {spec: no corner 'nocorner'*}

test gmid-4.6 {the build list check finds a table left out} -body {
    set list [lmap name [lrange [::hipla::gmid::expected] 1 end] {file join build tables $name}]
    exec tclsh [file join $root bin hipla] tables -check {*}$list
} -returnCodes error -match glob -result {hipla: tables: the list leaves out build/tables/gmid_nfet_01v8_tt_l0.15.txt}

test gmid-4.7 {the build list check finds a table added} -body {
    set list [lmap name [::hipla::gmid::expected] {file join build tables $name}]
    exec tclsh [file join $root bin hipla] tables -check {*}$list build/tables/gmid_nfet_01v8_tt_l8.txt
} -returnCodes error -match glob -result {hipla: tables: the list adds build/tables/gmid_nfet_01v8_tt_l8.txt*}

test gmid-4.8 {building a table with a bad name fails} -body {
    exec tclsh [file join $root bin hipla] tables build/tables/gmid_nfet_05v0_tt_l1.txt
} -returnCodes error -match glob -result {hipla: gmid: 'gmid_nfet_05v0_tt_l1.txt' is not a table name*}

test gmid-4.9 {the shortest length is a valid name} -body {
    ::hipla::gmid::parse_name build/tables/gmid_pfet_01v8_ss_hot_l0.15.txt
} -result {pfet_01v8 ss_hot 0.15}

# Second method: table points against single ngspice operating points at tt
proc build_tables {device} {
    foreach length {0.5 1} {
        set path [file join $::run tables [::hipla::gmid::file_name $device tt $length]]
        set result [::hipla::gmid::build $path [file join $::run runs]]
        puts "gmid: built [file tail $path] ([dict get $result rows] rows,\
            [dict get $result seconds] s)"
    }
    return [::hipla::gmid::load $device tt [file join $::run tables] {0.5 1}]
}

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

# Compare the table and ngspice in I_D and g_m and return the worst error in percent
proc compare {set device width length vgs vds vsb} {
    set table [::hipla::gmid::point $set $device tt $width $length $vgs $vds $vsb]
    set simulated [operating_point $device $width $length $vgs $vds $vsb]
    set gate [lindex [dict get $::hipla::gmid::bias_columns $device] 0]
    set worst 0
    foreach name {id gm} {
        set error [expr {100.0 * ([dict get $table $name] / [dict get $simulated $name] - 1)}]
        puts [format "gmid: %s W %s L %s %s %s: %s table %.4g, ngspice %.4g (%+.1f %%)" \
            $device $width $length $gate $vgs $name \
            [dict get $table $name] [dict get $simulated $name] $error]
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# The tables are drawn at W = 1 um. At W = 2 um the kit gives the nfet up to about
# 10 % more current per um in moderate inversion, and the reverse short-channel fall
# of V_th between the 0.5 and 1 um tables is not linear in log L, which leaves up
# to about 10 % at L = 0.75 um. The two add to the 20 % allowed here.
test gmid-5.1 {nfet table at W = 2 um, L = 0.75 um agrees with ngspice within 20 %} -body {
    set set [build_tables nfet_01v8]
    set worst 0
    foreach vgs {0.5 0.8} {
        set worst [expr {max($worst, [compare $set nfet_01v8 2 0.75 $vgs 0.6 0.3])}]
    }
    puts [format "gmid: nfet worst error %.1f %%" $worst]
    expr {$worst <= 20}
} -result 1

# The pfet is compared at the table width, because its current per um falls by
# more than half from W = 1 to 2 um, so only the length is interpolated. Its V_th
# rises by 38 mV from the 0.5 to the 1 um table and bends in log L on the way,
# which leaves up to about 20 % in weak inversion.
test gmid-5.2 {pfet table at W = 1 um, L = 0.75 um agrees with ngspice within 20 %} -body {
    set set [build_tables pfet_01v8]
    set worst 0
    foreach vsg {0.5 0.8} {
        set worst [expr {max($worst, [compare $set pfet_01v8 1 0.75 $vsg 0.6 0.3])}]
    }
    puts [format "gmid: pfet worst error %.1f %%" $worst]
    expr {$worst <= 20}
} -result 1

test gmid-5.3 {a built table names its generator and holds the full grid} -body {
    set path [file join $run tables [::hipla::gmid::file_name nfet_01v8 tt 1]]
    set table [::hipla::gmid::read_table $path]
    set channel [open $path r]
    set first [gets $channel]
    close $channel
    puts "gmid: $first"
    list [string match "# hipla::gmid 0.1 table device=nfet_01v8 corner=tt *" $first] \
        [lmap axis [dict get $table axes] {llength $axis}]
} -result {1 {181 10 7}}

cleanupTests
