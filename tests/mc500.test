# Mismatch report tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench mc500.tcl]
source $script

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run mc500]
set limits [file join $cases mc500_limits.toml]
set good {
    dc {mc500_dc_sample_1.txt mc500_dc_sample_2.txt mc500_dc_sample_3.txt}
    ac {mc500_ac_sample_1.txt mc500_ac_sample_2.txt mc500_ac_sample_3.txt}
    settle {mc500_settle_sample_1.txt mc500_settle_sample_2.txt mc500_settle_sample_3.txt}
}

proc slurp {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Lay out the case samples
proc lay_out {name benches {point tt}} {
    set folder [file join $::run $name]
    file delete -force $folder
    dict for {bench files} $benches {
        set sample 0
        foreach file $files {
            set log [file join $folder case.sim.$bench spec $bench ${point}_sample_[incr sample] run.log]
            file mkdir [file dirname $log]
            file copy [file join $::cases $file] $log
        }
    }
    puts "mc500: laid out [file tail $folder]"
    return $folder
}

# Run mc500.tcl as make does
proc report {folder {samples 3} {benches {dc ac settle}}} {
    set code [catch {exec tclsh $::script -config $::limits -runs $folder -samples $samples -corner tt \
        -command "signoff sim case.toml BENCH --samples $samples --corner tt" -maker "mc500.test" \
        -out [file join $folder report.md] {*}$benches 2>@1} output]
    return [list $code $output]
}

proc rounded {values} {
    lmap value $values {format %.6g $value}
}

# Check the statistics
test mc500-1.1 {mean and sigma against hand values} -body {
    set numbers [::mc500::statistics {590 586 594}]
    rounded [list [dict get $numbers mean] [dict get $numbers sigma] [dict get $numbers count]]
} -result {590 4 3}

test mc500-1.2 {least and greatest, rising order} -body {
    set numbers [::mc500::statistics {58 62}]
    dict with numbers {list $least $least_sample $greatest $greatest_sample}
} -result {58 1 62 2}

test mc500-1.3 {least and greatest, falling order} -body {
    set numbers [::mc500::statistics {62 58}]
    dict with numbers {list $least $least_sample $greatest $greatest_sample}
} -result {58 2 62 1}

test mc500-1.4 {a single sample has no sigma} -body {
    ::mc500::statistics {590}
} -returnCodes error -match glob -result {*two samples or more*}

# Pick the worst sample
set least_45 {name slope_min min 45 statistic each}
set most_90 {name slope_max max 90 statistic each}
set sigma_8 {name fpn max 8 statistic sigma}
set window {name window min 0 max 10 statistic each}

test mc500-2.1 {min row, worst sample first} -body {
    ::mc500::judge $least_45 {44 50}
} -result {value 44 where {sample 1} met 0}

test mc500-2.2 {min row, worst sample second} -body {
    ::mc500::judge $least_45 {50 44}
} -result {value 44 where {sample 2} met 0}

test mc500-2.3 {max row, worst sample first} -body {
    ::mc500::judge $most_90 {95 80}
} -result {value 95 where {sample 1} met 0}

test mc500-2.4 {max row, worst sample second} -body {
    ::mc500::judge $most_90 {80 95}
} -result {value 95 where {sample 2} met 0}

test mc500-2.5 {min row just past its limit} -body {
    dict get [::mc500::judge $least_45 {46 44.999}] met
} -result 0

test mc500-2.6 {min row on its limit} -body {
    dict get [::mc500::judge $least_45 {46 45}] met
} -result 1

test mc500-2.7 {max row just past its limit} -body {
    dict get [::mc500::judge $most_90 {80 90.001}] met
} -result 0

test mc500-2.8 {max row on its limit} -body {
    dict get [::mc500::judge $most_90 {80 90}] met
} -result 1

test mc500-2.9 {sigma row just past its limit} -body {
    set verdict [::mc500::judge $sigma_8 {-8.001 0 8.001}]
    list [rounded [dict get $verdict value]] [dict get $verdict met]
} -result {8.001 0}

test mc500-2.10 {sigma row just inside its limit} -body {
    set verdict [::mc500::judge $sigma_8 {-7.999 0 7.999}]
    list [rounded [dict get $verdict value]] [dict get $verdict met] [dict get $verdict where]
} -result {7.999 1 {sigma of 3 samples}}

test mc500-2.11 {row with both limits takes the nearer one, high value second} -body {
    ::mc500::judge $window {1 9.5}
} -result {value 9.5 where {sample 2} met 1}

test mc500-2.12 {row with both limits takes the nearer one, high value first} -body {
    ::mc500::judge $window {9.5 1}
} -result {value 9.5 where {sample 1} met 1}

# Read one run.log
test mc500-3.1 {read every dc figure} -body {
    ::mc500::read_log [file join $cases mc500_dc_sample_2.txt] \
        {slope_min slope_max vout_10n vcol_min swing source_max source_room}
} -result {slope_min 58.0 slope_max 74.0 vout_10n 586.0 vcol_min 536.0 swing 128.0 source_max 1004.0 source_room 796.0}

test mc500-3.2 {read an exponent, beside another measure} -body {
    ::mc500::read_log [file join $cases mc500_ac_sample_3.txt] f3db
} -result {f3db 140.0}

test mc500-3.3 {a missing run.log fails} -body {
    ::mc500::read_log [file join $run no_such run.log] f3db
} -returnCodes error -match glob -result {mc500: there is no *}

test mc500-3.4 {a garbled value fails} -body {
    ::mc500::read_log [file join $cases mc500_dc_garbled.txt] {slope_min slope_max}
} -returnCodes error -result "mc500: [file join $cases mc500_dc_garbled.txt] gives slope_min as '6O.2', which is not a number"

test mc500-3.5 {a figure that is not printed fails} -body {
    ::mc500::read_log [file join $cases mc500_ac_sample_1.txt] {f3db t_settle}
} -returnCodes error -match glob -result {*has no line 't_settle = number'}

test mc500-3.6 {a figure printed twice fails} -setup {
    set path [file join $run twice.txt]
    spit $path "f3db = 135\nf3db = 136\n"
} -body {
    ::mc500::read_log $path f3db
} -returnCodes error -match glob -result {*prints f3db 2 times}

test mc500-3.7 {nan fails} -setup {
    set path [file join $run nan.txt]
    spit $path "f3db = nan\n"
} -body {
    ::mc500::read_log $path f3db
} -returnCodes error -match glob -result {*gives f3db as 'nan'*}

# Read one bench's samples
test mc500-4.1 {read three samples in order} -body {
    set folder [lay_out samples $good]
    set read [::mc500::read_samples [file join $folder case.sim.ac] ac 3]
    list [dict get $read point] [rounded [dict get $read values f3db]]
} -result {tt {135 130 140}}

test mc500-4.2 {fewer samples than asked fail} -body {
    set folder [lay_out few $good]
    ::mc500::read_samples [file join $folder case.sim.dc] dc 4
} -returnCodes error -match glob -result {*holds 3 samples, and 4 are needed}

test mc500-4.3 {more samples than asked fail} -body {
    set folder [lay_out more $good]
    ::mc500::read_samples [file join $folder case.sim.dc] dc 2
} -returnCodes error -match glob -result {*holds 3 samples, more than the 2 asked for}

test mc500-4.4 {a sample without run.log fails} -body {
    set folder [lay_out missing $good]
    file delete [file join $folder case.sim.dc spec dc tt_sample_2 run.log]
    ::mc500::read_samples [file join $folder case.sim.dc] dc 3
} -returnCodes error -match glob -result {mc500: there is no */tt_sample_2/run.log}

test mc500-4.5 {samples at two points fail} -body {
    set folder [lay_out points $good]
    file copy [file join $folder case.sim.dc spec dc tt_sample_1] [file join $folder case.sim.dc spec dc tt_temp_60_sample_1]
    ::mc500::read_samples [file join $folder case.sim.dc] dc 3
} -returnCodes error -match glob -result {*holds samples at 2 points (tt, tt_temp_60)*}

test mc500-4.6 {a bench that was not run fails} -body {
    ::mc500::read_samples [file join $run no_such] dc 3
} -returnCodes error -match glob -result {mc500: there is no run folder *}

test mc500-4.7 {a bench without known figures fails} -body {
    ::mc500::read_samples [file join $run no_such] psrr 3
} -returnCodes error -result {mc500: no figures are known for the bench psrr}

# Choose the rows
test mc500-5.1 {rows at tt leave out other corners and sweeps} -body {
    set setup [::mc500::setup $limits tt]
    list [dict get $setup name] [lmap row [dict get $setup rows] {dict get $row name}] \
        [lmap row [dict get $setup swept] {dict get $row name}]
} -result {case {slope_min slope_max fpn source_room bandwidth settling} settling_swept}

test mc500-5.2 {the project's rows at tt hold the specification's limits} -body {
    set setup [::mc500::setup [file join $root signoff column8.toml] tt]
    lmap row [dict get $setup rows] {
        if {[lindex [split [dict get $row figure] .] 0] ni {dc ac settle}} continue
        list [dict get $row name] [expr {[dict exists $row min] ? "min" : "max"}] \
            [expr {[dict exists $row min] ? [dict get $row min] : [dict get $row max]}] [dict get $row statistic]
    }
} -result {{source_room min 0 each} {slope_min min 45 each} {slope_max max 90 each} {bandwidth min 20 each} {fpn max 8 sigma} {settling max 50 each}}

test mc500-5.3 {a statistic the report does not judge fails} -setup {
    set path [file join $run mean.toml]
    spit $path [string map {{statistic = "sigma"} {statistic = "mean"}} [slurp $limits]]
} -body {
    ::mc500::setup $path tt
} -returnCodes error -match glob -result {*row fpn asks for the statistic 'mean'*}

test mc500-5.4 {an unknown corner fails} -body {
    ::mc500::setup $limits ff_cold
} -returnCodes error -match glob -result {*has no corner ff_cold}

# Write whole reports
test mc500-6.1 {report on three good benches} -body {
    set folder [lay_out whole $good]
    lassign [report $folder] code output
    set text [slurp [file join $folder report.md]]
    list $code [lindex [split $text \n] 0] \
        [regexp -line {^    signoff sim case.toml settle --samples 3 --corner tt$} $text] \
        [regexp -line {^\| slope_min \| dc.slope_min \| at least 45 \| 58 \| mV/dec \| sample 2 \| met \|$} $text] \
        [regexp -line {^\| slope_max \| dc.slope_max \| at most 90 \| 74 \| mV/dec \| sample 2 \| met \|$} $text] \
        [regexp -line {^\| fpn \| dc.vout_10n \| sigma at most 8 \| 4 \| mV \| sigma of 3 samples \| met \|$} $text] \
        [regexp -line {^\| bandwidth \| ac.f3db \| at least 20 \| 130 \| kHz \| sample 2 \| met \|$} $text] \
        [regexp -line {^\| settling \| settle.t_settle \| at most 50 \| 27 \| us \| sample 2 \| met \|$} $text] \
        [regexp -line {^\| dc.vout_10n \| mV \| 3 \| 590 \| 4 \| 586 \(2\) \| 594 \(3\) \|$} $text] \
        [regexp -line {^\| settle.t_to_bright \| us \| 3 \| 1.4 \| 0.1 \| 1.3 \(2\) \| 1.5 \(3\) \|$} $text] \
        [regexp {slope_min_hot|settling_swept} $text]
} -result {0 {<!-- Generated by mc500.test (bench/mc500.tcl); do not edit -->} 1 1 1 1 1 1 1 1 0}

test mc500-6.2 {a temperature on the command line is explained by the swept row} -body {
    set folder [lay_out held $good tt_temp_27.0]
    exec tclsh $script -config $limits -runs $folder -samples 3 -maker mc500.test \
        -command "signoff sim case.toml BENCH --samples 3 --corner tt --at temp=27" \
        -out [file join $folder report.md] dc ac settle
    set text [slurp [file join $folder report.md]]
    list [regexp -line {^The row settling_swept is run at 0 and 60 C, which would add } $text] \
        [regexp -line {tt_temp_27.0_sample_N/run.log`$} $text]
} -result {1 1}

test mc500-6.3 {a missed limit is written down and fails} -body {
    set folder [lay_out missed [dict replace $good dc {mc500_dc_sample_1.txt mc500_dc_sample_2.txt}]]
    spit [file join $folder case.sim.dc spec dc tt_sample_3 run.log] \
        [string map {{slope_min = 62} {slope_min = 44.9}} [slurp [file join $cases mc500_dc_sample_3.txt]]]
    lassign [report $folder 3 dc] code output
    list $code [regexp -line {^\| slope_min \| dc.slope_min \| at least 45 \| 44.9 \| mV/dec \| sample 3 \| missed \|$} \
        [slurp [file join $folder report.md]]]
} -result {1 1}

test mc500-6.4 {a missing run.log fails without a report} -body {
    set folder [lay_out gap $good]
    file delete [file join $folder case.sim.settle spec settle tt_sample_3 run.log]
    lassign [report $folder] code output
    list $code [file exists [file join $folder report.md]] [string match "*tt_sample_3/run.log*" $output]
} -result {1 0 1}

test mc500-6.5 {a garbled value fails without a report} -body {
    set folder [lay_out garbled [dict replace $good dc {mc500_dc_sample_1.txt mc500_dc_garbled.txt mc500_dc_sample_3.txt}]]
    lassign [report $folder] code output
    list $code [file exists [file join $folder report.md]] [string match "*'6O.2', which is not a number*" $output]
} -result {1 0 1}

test mc500-6.6 {too few samples fail without a report} -body {
    set folder [lay_out short [dict replace $good ac {mc500_ac_sample_1.txt mc500_ac_sample_2.txt}]]
    lassign [report $folder] code output
    list $code [file exists [file join $folder report.md]] [string match "*holds 2 samples, and 3 are needed*" $output]
} -result {1 0 1}

test mc500-6.7 {an option without its value fails} -body {
    catch {exec tclsh $script -config $limits -runs} output
    set output
} -result {mc500: -runs needs a value}

test mc500-6.8 {a missing option fails} -body {
    catch {exec tclsh $script -config $limits -runs $run -samples 3 -out [file join $run none.md] dc} output
    set output
} -result {mc500: -command is needed}

cleanupTests
