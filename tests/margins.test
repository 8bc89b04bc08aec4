# Model margin tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::margins

configure -verbose {start pass skip body error}
configure {*}$argv

set run [file join $root build run margins]
set tables [file join $root build tables]
set spec [::hipla::spec::read [file join $root signoff column8.limits.toml]]
set plan [::hipla::plan::build $spec]
set committed [::hipla::params::read [file join $root design column8.params]]
set cases [file join $root tests cases]

# Read the model
set load_size [::hipla::gmid::size_key [dict get $committed load w] [dict get $committed load l]]
test margins-6.1 {a missing table fails naming the device and its size} -body {
    set folder [file join $run missing_table]
    file delete -force $folder
    file mkdir $folder
    foreach pair [::hipla::gmid::sizes $committed] {
        if {$pair ne $load_size} {
            file copy [file join $tables [::hipla::gmid::file_name nfet_01v8 ss_hot_t45 {*}$pair]] $folder
        }
    }
    ::hipla::margins::measure $committed [dict get $plan points ss_hot_t45] $folder
} -returnCodes error -match glob -result "gmid: no table of nfet_01v8 at W [lindex $load_size 0] L [lindex $load_size 1] um at ss_hot_t45,\
    *[::hipla::gmid::file_name nfet_01v8 ss_hot_t45 {*}$load_size] is missing (make tables builds it*"

test margins-6.5 {a threshold shift reads the tables at V_GS less the shift, held on the gate axis} -body {
    set model [::hipla::pixel::model $committed [::hipla::spec::corner $spec tt] -tables $tables]
    set moved [dict replace $model shift {follower 0.002}]
    set plain [::hipla::pixel::device $model follower 0.498 0.9 0.0]
    set shifted [::hipla::pixel::device $moved follower 0.5 0.9 0.0]
    set edge [::hipla::pixel::device $moved follower 0.0 0.9 0.0]
    set floor [::hipla::pixel::device $model follower 0.0 0.9 0.0]
    list [expr {$plain eq $shifted}] [expr {$edge eq $floor}] \
        [expr {[::hipla::pixel::current $moved load 0.5 0.5 1.3] == [::hipla::pixel::current $model load 0.5 0.5 1.3]}]
} -result {1 1 1}

test margins-6.6 {the current alone equals the full read's current, in saturation and in triode} -body {
    set model [::hipla::pixel::model $committed [::hipla::spec::corner $spec tt] -tables $tables]
    set result {}
    foreach {role vgs vds vsb} {load 0.45 0.45 1.35 keeper 0.6 0.7 0.0 select 1.3 0.02 0.5} {
        lappend result [expr {[::hipla::pixel::current $model $role $vgs $vds $vsb]
            == [dict get [::hipla::pixel::device $model $role $vgs $vds $vsb] id]}]
    }
    set result
} -result {1 1 1}

# Run pool jobs
test margins-7.1 {a job with a missing table is fatal} -body {
    set folder [file join $run empty]
    file delete -force $folder
    file mkdir $folder
    lassign [::hipla::margins::job $committed [dict get $plan points ss_hot_t45] $folder] kind message
    list $kind [string match {gmid: no table of nfet_01v8*} $message]
} -result {fatal 1}

test margins-7.2 {a job whose bias the model cannot solve only fails} -body {
    ::hipla::margins::job [dict replace $committed ibias 1e-2] [dict get $plan points ss_hot_t45] $tables
} -match glob -result {fail {pixel: no the mirror's gate between*}}

# Build margin tables
test margins-8.1 {the spread of two shifts is their root sum square} -body {
    ::hipla::margins::spread 10.0 13.0 14.0
} -result 5.0

# Stand in for the results
proc results {plan keeper} {
    set results {}
    dict for {key point} [dict get $plan points] {
        dict set results $key [dict create slope_min {value 60.0 sigma 0.5} slope_max {value 80.0 sigma 0.5} \
            bandwidth {value 100e3 sigma 10} fpn {value 2e-3 sigma 0.0} settling {value 25e-6 sigma 1e-9} \
            supply {value 5e-6 sigma 0.0} area {value 1440.0 sigma 0.0} headroom {value 0.4 limit 0.15} \
            keeper $keeper]
    }
    return $results
}

test margins-8.2 {a row's held figure and margin match a hand calculation} -body {
    set first [lindex [::hipla::margins::table $plan [results $plan {low 20e-9 high 30e-9}]] 0]
    list [dict get $first row] [dict get $first corner] [format %.4f [dict get $first held]] \
        [format %.4f [dict get $first margin]]
} -result [list slope_min tt [format %.4f [expr {58.5 * $::hipla::plan::slope_factor}]] \
    [format %.4f [expr {(58.5 * $::hipla::plan::slope_factor - 45) / 45}]]]

test margins-8.3 {the constraints close the table, a keeper current past its window gives a negative margin} -body {
    set entries [::hipla::margins::table $plan [results $plan {low 20e-9 high 51e-9}]]
    lmap entry [lrange $entries end-2 end] {list [dict get $entry row] [format %.2f [dict get $entry margin]]}
} -result {{headroom 1.67} {keeper_low 1.00} {keeper_high -0.02}}

cleanupTests
