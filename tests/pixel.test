# Pixel model tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::params
package require hipla::spec
package require hipla::kit
package require hipla::pixel

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run pixel]
set tables [file join $root build tables]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set params [::hipla::params::read [file join $root design column8.params]]

# Take signoff's figures
# The commands that made them are listed in doc/studies/model.md.
set signoff_fpn_tt 2.80480e-3
set signoff_vcol_min {tt 478.831e-3 ss_hot 370.886e-3 ss_cold 188.313e-3}
set signoff_slopes_tt {64.1306 68.4599}
set signoff_idd_ff_hot 2.80437e-6
set signoff_settle_tt 17.422e-6

# Build one model a corner
proc model_at {name} {
    global models
    if {![info exists models($name)]} {
        puts "pixel: loading the $name tables"
        set models($name) [::hipla::pixel::model $::params [::hipla::spec::corner $::spec $name] \
            -tables $::tables]
    }
    return $models($name)
}

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Empty a test's run folder
proc fresh {name} {
    set folder [file join $::run $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

# Read numbers and pick extremes
test pixel-1.1 {SPICE numbers with scale suffixes} -body {
    lmap text {500p 10n 50n 1.5meg 2e-3 4.7u 7F} {format %.6g [::hipla::pixel::number $text]}
} -result {5e-10 1e-08 5e-08 1.5e+06 0.002 4.7e-06 7e-15}

test pixel-1.2 {a number with an unknown suffix fails} -body {
    ::hipla::pixel::number 10x
} -returnCodes error -result {pixel: '10x' has the unknown scale 'x'}

test pixel-1.3 {a word that is not a number fails} -body {
    ::hipla::pixel::number nan
} -returnCodes error -result {pixel: 'nan' is not a number}

test pixel-1.4 {least and greatest find the first extreme in either order} -body {
    list [::hipla::pixel::least {2.0 1.0}] [::hipla::pixel::least {1.0 2.0}] \
        [::hipla::pixel::greatest {2.0 1.0}] [::hipla::pixel::greatest {1.0 2.0}]
} -result {{1.0 1} {1.0 0} {2.0 0} {2.0 1}}

test pixel-1.5 {an empty list has no least value} -body {
    ::hipla::pixel::least {}
} -returnCodes error -result {pixel: no values to take the least of}

test pixel-1.6 {the slope range names the least and greatest slope in both orders} -body {
    set rising [lrepeat 20 60.0]
    lset rising 3 50.0
    lset rising 17 70.0
    set falling [lreverse $rising]
    set result {}
    foreach slopes [list $rising $falling] {
        set range [::hipla::pixel::slope_range {} $slopes]
        lappend result [dict get $range min] [format %.4g [dict get $range min_at]] \
            [dict get $range max] [format %.4g [dict get $range max_at]]
    }
    set result
} -result {50.0 9.976e-10 70.0 2.506e-08 50.0 1.991e-08 70.0 7.924e-10}

test pixel-1.7 {the worse settling direction is picked in both orders} -body {
    list [::hipla::pixel::worse {dim 30e-6 bright 2e-6}] [::hipla::pixel::worse {dim 2e-6 bright 30e-6}]
} -result {{3e-5 dim} {3e-5 bright}}

# Combine two poles
test pixel-2.1 {two equal poles are 3 dB down at sqrt(sqrt(2) - 1) of the pole} -body {
    set hand [expr {100e3 * sqrt(sqrt(2.0) - 1.0)}]
    set model [::hipla::pixel::two_poles 100e3 100e3]
    puts [format "pixel: equal poles %.2f Hz, hand %.2f Hz" $model $hand]
    within $model $hand 1e-9
} -result 1

test pixel-2.2 {a far second pole leaves the first, whichever is given first} -body {
    list [format %.1f [::hipla::pixel::two_poles 10e3 10e9]] [format %.1f [::hipla::pixel::two_poles 10e9 10e3]]
} -result {10000.0 10000.0}

test pixel-2.3 {two poles a factor of two apart give less than the slower one} -body {
    set first [::hipla::pixel::two_poles 100e3 200e3]
    set second [::hipla::pixel::two_poles 200e3 100e3]
    list [format %.0f $first] [expr {$first == $second}]
} -result {83759 1}

test pixel-2.4 {a pole that is not positive fails} -body {
    ::hipla::pixel::two_poles 0 1e3
} -returnCodes error -result {pixel: the poles must be positive (0, 1e3 Hz)}

# Time the recovery
test pixel-3.1 {a small kick recovers in tau ln(kick / band)} -body {
    set time [::hipla::pixel::recovery 1e-3 1e-4 10e-6 1.0]
    set hand [expr {10e-6 * log(10.0)}]
    puts [format "pixel: small kick %.4g s, hand %.4g s" $time $hand]
    within $time $hand 1e-3
} -result 1

test pixel-3.2 {a kick inside the band needs no time} -body {
    ::hipla::pixel::recovery 1e-3 2e-3 10e-6 0.03
} -result 0.0

test pixel-3.3 {a large kick recovers faster than its time constant alone gives} -body {
    set swing 0.03
    set time [::hipla::pixel::recovery 0.3 2e-3 10e-6 $swing]
    set hand [expr {10e-6 * log((1.0 - exp(-0.3 / $swing)) / (1.0 - exp(-2e-3 / $swing)))}]
    list [within $time $hand 1e-9] [expr {$time < 10e-6 * log(0.3 / 2e-3)}]
} -result {1 1}

test pixel-5.1 {wiring sums the capacitors on pd3 and COL of a case netlist} -body {
    set wiring [::hipla::pixel::wiring [file join $cases pixel_wiring.spice]]
    list [format %.4g [expr {[dict get $wiring pd] * 1e15}]] \
        [format %.4g [expr {[dict get $wiring pd_follower] * 1e15}]] \
        [format %.4g [expr {[dict get $wiring col] * 1e15}]] [dict get $wiring capacitors]
} -result {7 0.75 30.1 11}

test pixel-5.2 {the schematic has no wiring} -body {
    set folder [fresh wiring]
    set path [file join $folder cells.spice]
    set channel [open $path w]
    foreach cell {logpixel_dummy logpixel column_bias column8} {
        puts $channel [::hipla::spice::slurp [file join $root cells $cell.spice]]
    }
    close $channel
    ::hipla::pixel::wiring $path
} -result {pd 0.0 pd_follower 0.0 col 0.0 capacitors 0}

test pixel-5.3 {a capacitor value that is not a number fails} -body {
    ::hipla::pixel::wiring [file join $cases pixel_wiring_garbled.spice]
} -returnCodes error -match glob -result {pixel: the capacitor cw2 in column8 of *pixel_wiring_garbled.spice has the value '2e-15x'}

test pixel-5.4 {a netlist without column8 fails} -body {
    ::hipla::pixel::wiring [file join $cases pixel_no_column8.spice]
} -returnCodes error -match glob -result {pixel: *pixel_no_column8.spice has no column8 subcircuit}

test pixel-5.5 {a missing netlist fails} -body {
    ::hipla::pixel::wiring [file join $cases pixel_missing.spice]
} -returnCodes error -match glob -result {pixel: cannot read the netlist *pixel_missing.spice}

# Refuse bad tables
set load_size [::hipla::gmid::size_key [dict get $params load w] [dict get $params load l]]
set load_table [::hipla::gmid::file_name nfet_01v8 tt {*}$load_size]

# Copy tables but the load's
proc without_load {name} {
    set folder [fresh $name]
    foreach pair [::hipla::gmid::sizes $::params] {
        if {$pair ne $::load_size} {
            file copy [file join $::tables [::hipla::gmid::file_name nfet_01v8 tt {*}$pair]] $folder
        }
    }
    return $folder
}

test pixel-6.1 {a missing table fails naming the device and its size} -body {
    ::hipla::pixel::model $params [::hipla::spec::corner $spec tt] -tables [without_load missing_table]
} -returnCodes error -match glob -result "gmid: no table of nfet_01v8 at W [lindex $load_size 0] L [lindex $load_size 1] um at tt,\
    *$load_table is missing (make tables builds it*"

test pixel-6.2 {a garbled table fails} -body {
    set folder [without_load garbled_table]
    file copy [file join $cases pixel_garbled_table.txt] [file join $folder $load_table]
    ::hipla::pixel::model $params [::hipla::spec::corner $spec tt] -tables $folder
} -returnCodes error -match glob -result "gmid: line 7 of *$load_table is not 12 numbers*nan*"

test pixel-6.3 {tables at another temperature than the corner fail} -body {
    set corner [::hipla::spec::corner $spec ss_hot]
    dict set corner temp 45
    ::hipla::pixel::model $params $corner -tables $tables
} -returnCodes error -result {pixel: the tables of ss_hot are at 85 C and the corner at 45 C}

test pixel-6.4 {a photocurrent that needs V_GS past the tables fails} -body {
    ::hipla::pixel::operating [model_at tt] 0.1
} -returnCodes error -result {pixel: a photocurrent of 0.1 A puts V_PD outside the tables (0.000 to 1.750 V at VDD 1.8 V)}

test pixel-6.5 {a body bias just past the tables' body axis fails} -body {
    ::hipla::pixel::device [model_at tt] load 0.4 0.4 1.81
} -returnCodes error -result {pixel: V_SB 1.8100 V is outside the tables' body axis (0.0 to 1.8 V)}

# Give the tables' span
proc table_span {folder} {
    set nodes [::hipla::gmid::nodes nfet_01v8 tt $folder]
    set widths [lsort -real [lmap node $nodes {lindex $node 0}]]
    set lengths [lsort -real [lmap node $nodes {lindex $node 1}]]
    return "W [lindex $widths 0] to [lindex $widths end], L [lindex $lengths 0] to [lindex $lengths end] um"
}

test pixel-6.8 {the keeper reads its own 8 um table, and a keeper just past it is refused} -body {
    set model [model_at tt]
    set keeper [::hipla::pixel::sized_point $model 0.42 8 0.6 0.5 0.0]
    set table [::hipla::gmid::read_table [file join $tables gmid_nfet_01v8_tt_w0.42_l8.txt]]
    set direct [::hipla::gmid::table_point $table 0.6 0.5 0.0]
    set longer [dict replace $params keeper {w 0.42 l 8.01}]
    list [expr {abs([dict get $keeper id] / (0.42 * [dict get $direct id]) - 1) < 1e-12}] \
        [catch {::hipla::pixel::model $longer [::hipla::spec::corner $spec tt] -tables $tables} message] $message
} -result [list 1 1 "gmid: nfet_01v8 at W 0.42 L 8.01 um has no table at tt and lies outside the tables' sizes\
    ([table_span $tables]), which are never extrapolated"]

test pixel-6.6 {a negative drain voltage fails} -body {
    ::hipla::pixel::device [model_at tt] select 1.2 -0.01 0.5
} -returnCodes error -result {pixel: V_DS -0.0100 V of the select is negative}

test pixel-6.7 {the body parabola meets the table on its nodes and between them} -body {
    set model [model_at tt]
    set tables_tt [dict get $model tables]
    set result {}
    foreach vsb {0.6 0.75} {
        set table [::hipla::gmid::point $tables_tt nfet_01v8 tt {*}$load_size 0.5 0.6 $vsb]
        set parabola [::hipla::pixel::device $model load 0.5 0.6 $vsb]
        set ratio [expr {[dict get $parabola id] / [dict get $table id]}]
        puts [format "pixel: load at V_SB %.2f V, parabola/table current %.4f" $vsb $ratio]
        lappend result [within [dict get $parabola id] [dict get $table id] 0.02]
    }
    set result
} -result {1 1}

# Check against hand values
test pixel-7.1 {the slope equals g_F n U_T ln 10 from the same tables} -body {
    set model [model_at tt]
    set point [::hipla::pixel::operating $model 10e-9]
    dict with point {}
    set vdd [dict get $model vdd]
    set ut [dict get $model ut]

    # Take n and the gain
    set load [::hipla::pixel::device $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    set follower [::hipla::pixel::device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set keeper [::hipla::pixel::device $model keeper $gate $vs 0.0]
    set n [expr {($iph + $dark) / (([dict get $load gm] + [dict get $load gmb] + [dict get $load gds]) * $ut)}]
    set gain [expr {[dict get $follower gm] / ([dict get $follower gm] + [dict get $follower gds] + [dict get $keeper gds])}]
    set hand [expr {$gain * $n * $ut * log(10.0) * 1e3}]
    set slope [::hipla::pixel::slope $model 10e-9]
    puts [format "pixel: tt 10 nA slope %.3f mV/dec, hand %.3f mV/dec (g_F %.4f, n %.4f, U_T %.3f mV)" \
        $slope $hand $gain $n [expr {$ut * 1e3}]]
    within $slope $hand 0.05
} -result 1

test pixel-7.2 {the photodiode pole equals I / (2 pi n U_T C_PD) and the column pole lowers it a little} -body {
    set model [model_at tt]
    set point [::hipla::pixel::operating $model 10e-9]
    dict with point {}
    set vdd [dict get $model vdd]
    set ut [dict get $model ut]

    # Sum C_PD, bootstrapped
    set load [::hipla::pixel::device $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    set follower [::hipla::pixel::device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set n [expr {($iph + $dark) / (([dict get $load gm] + [dict get $load gmb] + [dict get $load gds]) * $ut)}]
    set gain [expr {[dict get $follower gm] / ([dict get $follower gm] + [dict get $follower gds])}]
    set width [dict get $params photodiode width]
    set height [dict get $params photodiode height]
    set junction [::hipla::junction::capacitance [dict get $model photodiode] [expr {$width * $height}] \
        [expr {2.0 * ($width + $height)}] $vpd 27]
    set cpd [expr {$junction + [dict get $load cgs] + [dict get $follower cgd]
        + ([dict get $follower cgg] - [dict get $follower cgd]) * (1.0 - $gain)}]
    set hand [expr {($iph + $dark) / (2 * acos(-1.0) * $n * $ut * $cpd)}]
    set column [expr {[dict get $follower gm] / (2 * acos(-1.0) * 10e-12)}]

    set band [::hipla::pixel::bandwidth $model 10e-9]
    puts [format "pixel: tt 10 nA f3db %.2f kHz, photodiode pole %.2f kHz, hand %.2f kHz (C_PD %.1f fF,\
        n %.4f), column pole %.1f kHz, hand %.1f kHz" [expr {[dict get $band f3db] / 1e3}] \
        [expr {[dict get $band fpd] / 1e3}] [expr {$hand / 1e3}] [expr {$cpd * 1e15}] $n \
        [expr {[dict get $band fcol] / 1e3}] [expr {$column / 1e3}]]
    list [within [dict get $band fpd] $hand 0.02] [within [dict get $band fcol] $column 0.05] \
        [within [dict get $band f3db] $hand 0.10] [expr {[dict get $band f3db] < $hand}]
} -result {1 1 1 1}

# Find the -3 dB point
# Two real poles give |H| = 1 / sqrt(2) where f^2 solves
# f^4 + (p1^2 + p2^2) f^2 - p1^2 p2^2 = 0.
test pixel-7.5 {the bandwidth equals the -3 dB point of the hand photodiode and column poles} -body {
    set model [model_at tt]
    set band [::hipla::pixel::bandwidth $model 10e-9]
    set point [::hipla::pixel::operating $model 10e-9]
    dict with point {}
    set vdd [dict get $model vdd]
    set ut [dict get $model ut]
    set load [::hipla::pixel::device $model load [expr {$vdd - $vpd}] [expr {$vdd - $vpd}] $vpd]
    set follower [::hipla::pixel::device $model follower [expr {$vpd - $vs}] [expr {$vdd - $vs}] 0.0]
    set n [expr {($iph + $dark) / (([dict get $load gm] + [dict get $load gmb] + [dict get $load gds]) * $ut)}]
    set gain [expr {[dict get $follower gm] / ([dict get $follower gm] + [dict get $follower gds])}]
    set width [dict get $params photodiode width]
    set height [dict get $params photodiode height]
    set junction [::hipla::junction::capacitance [dict get $model photodiode] [expr {$width * $height}] \
        [expr {2.0 * ($width + $height)}] $vpd 27]
    set cpd [expr {$junction + [dict get $load cgs] + [dict get $follower cgd]
        + ([dict get $follower cgg] - [dict get $follower cgd]) * (1.0 - $gain)}]
    set first [expr {($iph + $dark) / (2 * acos(-1.0) * $n * $ut * $cpd)}]
    set second [expr {[dict get $follower gm] / (2 * acos(-1.0) * 10e-12)}]
    set sum [expr {$first ** 2 + $second ** 2}]
    set hand [expr {sqrt((-$sum + sqrt($sum ** 2 + 4.0 * $first ** 2 * $second ** 2)) / 2.0)}]
    puts [format "pixel: tt 10 nA f3db %.2f kHz, hand %.2f kHz from poles %.2f and %.2f kHz" \
        [expr {[dict get $band f3db] / 1e3}] [expr {$hand / 1e3}] [expr {$first / 1e3}] [expr {$second / 1e3}]]
    within [dict get $band f3db] $hand 0.05
} -result 1

# Check against signoff's figures
# The sample sigma of 40 samples has a relative standard error of 11 %, so the
# model must lie within three of them, as the mismatch module's own check does.
test pixel-8.1 {the output sigma at 10 nA agrees with the 40-sample figure within three standard errors} -body {
    set fpn [::hipla::pixel::fpn [model_at tt]]
    set tolerance [::hipla::mismatch::tolerance 40]
    puts [format "pixel: tt fpn %.3f mV (load %.3f, follower %.3f, column current %.3f), signoff %.3f mV,\
        tolerance %.0f %%" [expr {[dict get $fpn sigma] * 1e3}] [expr {[dict get $fpn load] * 1e3}] \
        [expr {[dict get $fpn follower] * 1e3}] [expr {[dict get $fpn column] * 1e3}] \
        [expr {$signoff_fpn_tt * 1e3}] [expr {$tolerance * 100}]]
    within [dict get $fpn sigma] $signoff_fpn_tt $tolerance
} -result 1

# Allow 20 mV on V_COL
# A lost threshold or a wrong sense moves V_COL by hundreds of mV.
test pixel-8.2 {the lowest column voltage agrees with the dc bench within 20 mV} -body {
    set result {}
    dict for {name measured} $signoff_vcol_min {
        set vcol [::hipla::pixel::vcol_min [model_at $name]]
        puts [format "pixel: %s vcol_min %.1f mV, signoff %.1f mV" $name [expr {$vcol * 1e3}] [expr {$measured * 1e3}]]
        lappend result [expr {abs($vcol - $measured) <= 20e-3}]
    }
    set result
} -result {1 1 1}

# Allow 5 % on the supply
# Bias, column and photocurrents carry most of the current and are modelled
# closely, and the keepers read their own 0.42 / 8 um table.
test pixel-8.3 {the supply current at ff_hot and 1.8 V agrees with the supply bench within 5 %} -body {
    set model [model_at ff_hot]
    dict set model vdd 1.8
    set supply [::hipla::pixel::supply $model]
    puts [format "pixel: ff_hot 1.8 V idd %.4f uA (keepers %.3f uA, column %.4f uA), signoff %.4f uA" \
        [expr {[dict get $supply idd] * 1e6}] [expr {[dict get $supply keepers] * 1e6}] \
        [expr {[dict get $supply column] * 1e6}] [expr {$signoff_idd_ff_hot * 1e6}]]
    within [dict get $supply idd] $signoff_idd_ff_hot 0.05
} -result 1

# Allow 20 % on settling
# The kick and the recovery are modelled at two operating points only.
test pixel-8.4 {the settling estimate at tt is within 20 % of the settle bench, dim direction worse} -body {
    set settle [::hipla::pixel::settle [model_at tt]]
    puts [format "pixel: tt t_settle %.2f us (%s), to dim %.2f us, to bright %.2f us, signoff %.2f us" \
        [expr {[dict get $settle t_settle] * 1e6}] [dict get $settle direction] \
        [expr {[dict get $settle t_to_dim] * 1e6}] [expr {[dict get $settle t_to_bright] * 1e6}] \
        [expr {$signoff_settle_tt * 1e6}]]
    list [within [dict get $settle t_settle] $signoff_settle_tt 0.20] [dict get $settle direction]
} -result {1 dim}

test pixel-8.5 {the slopes over the dc grid span the dc bench's least and greatest slope at tt} -body {
    set range [::hipla::pixel::slope_range [model_at tt]]
    lassign $signoff_slopes_tt least greatest
    puts [format "pixel: tt slopes %.2f to %.2f mV/dec, signoff %.2f to %.2f mV/dec" \
        [dict get $range min] [dict get $range max] $least $greatest]
    list [llength [dict get $range slopes]] [within [dict get $range min] $least 0.10] \
        [within [dict get $range max] $greatest 0.10]
} -result {20 1 1}

# Run the predict bench
proc bench_env {folder iph netlist} {
    set header [file join $folder header.spice]
    set corner [::hipla::spec::corner $::spec tt]
    set lines [::hipla::kit::corner_lines [::hipla::kit::root] $corner]
    lappend lines ".option seed=1" ".param vdd=1.8" ".param iph=$iph" \
        ".include \"[file join $::root signoff column8.param]\"" \
        ".include \"[file join $::root signoff pocket.spice]\""
    set channel [open $header w]
    puts $channel [join $lines \n]
    close $channel

    # Write signoff's start-up file
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa"
    close $channel

    return [dict create SIGNOFF_CORNER tt SIGNOFF_PROCESS tt SIGNOFF_VDD 1.8 SIGNOFF_TEMP 27 \
        SIGNOFF_SEED {} SIGNOFF_IPH $iph SIGNOFF_DIR $folder SIGNOFF_HEADER $header \
        SIGNOFF_NETLIST $netlist SPICE_USERINIT_DIR $folder]
}

# Run the bench
# A value of - leaves the variable out.
proc bench_run {script environment} {
    set saved {}
    dict for {key value} $environment {
        if {[info exists ::env($key)]} {
            dict set saved $key $::env($key)
        } else {
            dict set saved $key -
        }
    }
    dict for {key value} $environment {
        if {$value eq "-"} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    set code [catch {exec [info nameofexecutable] $script 2>@1} output]
    dict for {key value} $saved {
        if {$value eq "-"} {
            unset -nocomplain ::env($key)
        } else {
            set ::env($key) $value
        }
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list $code $output]
}

proc schematic_netlist {folder} {
    set path [file join $folder cells.spice]
    set channel [open $path w]
    foreach cell {logpixel_dummy logpixel column_bias column8} {
        puts $channel [::hipla::spice::slurp [file join $::root cells $cell.spice]]
    }
    close $channel
    return $path
}

set script [file join $root bench predict.tcl]

test pixel-9.1 {the bench prints both errors and the raw figures on the schematic at tt and 10 nA} -body {
    set folder [fresh bench_good]
    lassign [bench_run $script [bench_env $folder 10n [schematic_netlist $folder]]] code output
    puts $output
    set names {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> name value] && [string is double -strict $value]} {
            lappend names $name
        }
    }
    list $code [lsort $names]
} -result {0 {bandwidth_err f3db_model f3db_sim slope_err slope_model slope_sim}}

test pixel-9.2 {the bench fails without a photocurrent} -body {
    set folder [fresh bench_no_iph]
    set environment [bench_env $folder 10n [schematic_netlist $folder]]
    dict set environment SIGNOFF_IPH -
    bench_run $script $environment
} -result {1 {predict: SIGNOFF_IPH is not set; signoff sets it when it runs this bench}}

test pixel-9.3 {the bench fails on a garbled photocurrent} -body {
    set folder [fresh bench_garbled_iph]
    bench_run $script [bench_env $folder 10q [schematic_netlist $folder]]
} -result {1 {predict: pixel: '10q' has the unknown scale 'q'}}

test pixel-9.4 {the bench fails on a garbled capacitor in the netlist} -body {
    set folder [fresh bench_garbled_netlist]
    lassign [bench_run $script [bench_env $folder 10n [file join $cases pixel_wiring_garbled.spice]]] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {predict: model: pixel: the capacitor cw2 in column8 of *has the value '2e-15x'}}

test pixel-9.5 {the bench fails when the column carries no signal} -body {
    set folder [fresh bench_no_select]
    lassign [bench_run $script [bench_env $folder 10n [file join $cases predict_no_select.spice]]] code output
    list $code [lindex [split $output \n] end]
} -result {1 {predict: ngspice gives slope_sim = 0, which is not positive}}

test pixel-9.6 {the bench fails when ngspice cannot find a model} -body {
    set folder [fresh bench_unknown_model]
    lassign [bench_run $script [bench_env $folder 10n [file join $cases predict_unknown_model.spice]]] code output
    list $code [lindex [split $output \n] end]
} -match glob -result {1 {predict: ngspice: spice: *}}

test pixel-9.7 {the bench fails when a table is missing} -body {
    set folder [fresh bench_no_tables]

    # Copy the project without tables
    set copy [file join $folder project]
    file mkdir [file join $copy bench] [file join $copy build tables]
    foreach name {predict.tcl predict_column.sp settings.tcl} {
        file copy [file join $root bench $name] [file join $copy bench]
    }
    foreach name {tcl signoff design} {
        file link -symbolic [file join $copy $name] [file join $root $name]
    }
    lassign [bench_run [file join $copy bench predict.tcl] \
        [bench_env $folder 10n [schematic_netlist $folder]]] code output
    list $code [lindex [split $output \n] end]
} -match glob -result [list 1 "predict: model: gmid: no table of nfet_01v8 at W [lindex $load_size 0] L [lindex $load_size 1] um\
    at tt, *$load_table is missing (make tables builds it*"]

# Check the kept operating points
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

test pixel-10.1 {a tokened model solves each point once} -body {
    set model [::hipla::pixel::tokened [model_at tt]]
    set count [calls ::hipla::pixel::solve_selected {
        set first [::hipla::pixel::operating $model 10e-9]
        set second [::hipla::pixel::operating $model 10e-9]
    }]
    set idle [calls ::hipla::pixel::solve_deselected {
        set third [::hipla::pixel::deselected $model 10e-9]
        set fourth [::hipla::pixel::deselected $model 10e-9]
    }]
    list $count $idle [expr {$first eq $second}] [expr {$third eq $fourth}]
} -result {1 1 1 1}

test pixel-10.2 {a point of the model without a token equals the kept one and is solved every time} -body {
    set plain [model_at tt]
    set model [::hipla::pixel::tokened $plain]
    set kept [::hipla::pixel::operating $model 10e-9]
    set count [calls ::hipla::pixel::solve_selected {
        set first [::hipla::pixel::operating $plain 10e-9]
        set second [::hipla::pixel::operating $plain 10e-9]
    }]
    list $count [expr {$first eq $kept}] [expr {$second eq $kept}]
} -result {2 1 1}

test pixel-10.3 {another photocurrent, supply or threshold shift is another point} -body {
    set model [::hipla::pixel::tokened [model_at tt]]
    set base [::hipla::pixel::operating $model 10e-9]
    set shifted $model
    dict set shifted shift load 0.01
    set lower $model
    dict set lower vdd 1.7
    set count [calls ::hipla::pixel::solve_selected {
        set points [list [::hipla::pixel::operating $model 11e-9] \
            [::hipla::pixel::operating $shifted 10e-9] [::hipla::pixel::operating $lower 10e-9]]
    }]
    list $count [lmap point $points {expr {[dict get $point vcol] != [dict get $base vcol]}}]
} -result {3 {1 1 1}}

test pixel-10.4 {a fresh token drops the points of the older one, in either order of use} -body {
    set older [::hipla::pixel::tokened [model_at tt]]
    ::hipla::pixel::operating $older 10e-9
    set newer [::hipla::pixel::tokened $older]
    set count [calls ::hipla::pixel::solve_selected {
        ::hipla::pixel::operating $newer 10e-9
        ::hipla::pixel::operating $older 10e-9
        ::hipla::pixel::operating $newer 10e-9
    }]
    list $count [expr {[dict get $older token] ne [dict get $newer token]}]
} -result {3 1}

test pixel-10.5 {a point that fails is not kept} -body {
    set model [::hipla::pixel::tokened [model_at tt]]
    set count [calls ::hipla::pixel::solve_selected {
        foreach step {1 2} {
            catch {::hipla::pixel::operating $model 0.1} message
        }
    }]
    list $count $message
} -result {2 {pixel: a photocurrent of 0.1 A puts V_PD outside the tables (0.000 to 1.750 V at VDD 1.8 V)}}

cleanupTests
