# Limits file tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::spec

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run spec]
file mkdir $run
set base [file join $cases spec_two_corners.limits.toml]
set channel [open $base r]
set base_text [read $channel]
close $channel

# Write the two-corner case with some text replaced
proc variant {name changes} {
    foreach {from to} $changes {
        if {[string first $from $::base_text] < 0} {
            error "spec test: '$from' is not in $::base"
        }
    }
    set path [file join $::run $name.limits.toml]
    set channel [open $path w]
    puts -nonewline $channel [string map $changes $::base_text]
    close $channel
    return $path
}

set spec [::hipla::spec::read $base]

# Read good files
test spec-1.1 {the committed limits read with their five corners} -body {
    set committed [::hipla::spec::read [file join $root signoff column8.limits.toml]]
    set ss_hot [::hipla::spec::corner $committed ss_hot]
    list [dict get $committed kit] [::hipla::spec::corner_names $committed] [dict get $ss_hot res] [dict get $ss_hot cap]
} -result {sky130 {tt ss_hot ss_cold ff_cold ff_hot} high high}

test spec-1.2 {a corner without res or cap reads them as nom, the other keeps its own} -body {
    list [::hipla::spec::corner_names $spec] [::hipla::spec::corner $spec tt] [::hipla::spec::corner $spec ss_hot]
} -result {{tt ss_hot} {name tt process tt vdd 1.8 temp 27 res nom cap nom}\
    {name ss_hot process ss vdd 1.62 temp 85 res high cap high}}

test spec-1.3 {rows are found by name} -body {
    set slope [::hipla::spec::row $spec slope_min]
    set bandwidth [::hipla::spec::row $spec bandwidth]
    list [dict get $slope min] [dict get $slope unit] [dict get $bandwidth min] [dict get $bandwidth figure]
} -result {45 mV/dec 20 ac.f3db}

test spec-1.4 {the process fs, res low and cap nom are accepted} -body {
    set inside [::hipla::spec::read [variant inside {{process = "tt"} {process = "fs"
res = "low"
cap = "nom"}}]]
    lmap key {process res cap} {dict get [::hipla::spec::corner $inside tt] $key}
} -result {fs low nom}

test spec-1.5 {an unknown corner fails and the known ones are listed} -body {
    ::hipla::spec::corner $spec TT
} -returnCodes error -result {spec: no corner 'TT' (known: tt, ss_hot)}

test spec-1.6 {an unknown row fails} -body {
    ::hipla::spec::row $spec Bandwidth
} -returnCodes error -result {spec: no row 'Bandwidth'}

# Refuse missing and garbled entries
foreach {number name changes pattern} {
    1 no_kit {{kit = "sky130"
} {}} {spec: */no_kit.limits.toml has no kit}
    2 no_corner {{[[corner]]} {[[corners]]}} {spec: */no_corner.limits.toml has no corner}
    3 no_spec {{[[spec]]} {[[specs]]}} {spec: */no_spec.limits.toml has no spec}
    4 other_kit {sky130 sky130A} {spec: */other_kit.limits.toml names the kit 'sky130A', and only sky130 is known}
    5 no_name {{name = "tt"
} {}} {spec: a corner in */no_name.limits.toml has no name}
    6 no_process {{process = "tt"
} {}} {spec: a corner in */no_process.limits.toml has no process}
    7 no_vdd {{vdd = 1.8
} {}} {spec: a corner in */no_vdd.limits.toml has no vdd}
    8 no_temp {{temp = 27
} {}} {spec: a corner in */no_temp.limits.toml has no temp}
    9 twice {{name = "ss_hot"} {name = "tt"}} {spec: corner 'tt' is given twice in */twice.limits.toml}
    10 process {{process = "tt"} {process = "TT"}} {spec: corner 'tt' in */process.limits.toml has the unknown process 'TT'}
    11 vdd_unit {{vdd = 1.8} {vdd = "1.8V"}} {spec: corner 'tt' in */vdd_unit.limits.toml has a vdd that is not a number}
    12 temp_unit {{temp = 27} {temp = "27C"}} {spec: corner 'tt' in */temp_unit.limits.toml has a temp that is not a number}
    13 res {{res = "high"} {res = "nominal"}} {spec: corner 'ss_hot' in */res.limits.toml has res 'nominal'}
    14 cap {{cap = "high"} {cap = "High"}} {spec: corner 'ss_hot' in */cap.limits.toml has cap 'High'}
    15 vdd_nan {{vdd = 1.8} {vdd = nan}} {spec: cannot read */vdd_nan.limits.toml: the converted text is not JSON*}
    16 garbled {{vdd = 1.8} {vdd = 1.8 V}} {spec: cannot read */garbled.limits.toml: TOML syntax error*}
} {
    test spec-2.$number "the variant $name fails" -body {
        ::hipla::spec::read [variant $name $changes]
    } -returnCodes error -match glob -result $pattern
}

test spec-2.17 {a missing file fails} -body {
    ::hipla::spec::read [file join $cases spec_nothing_here.limits.toml]
} -returnCodes error -match glob -result {spec: cannot read */spec_nothing_here.limits.toml: *}

# Refuse values Tcl reads as numbers, repeated rows and empty lists
foreach {number name changes pattern} {
    1 vdd_text_nan {{vdd = 1.8} {vdd = "nan"}} {spec: corner 'tt' in */vdd_text_nan.limits.toml has a vdd that is not a number}
    2 temp_text_hex {{temp = 27} {temp = "0x1b"}} {spec: corner 'tt' in */temp_text_hex.limits.toml has a temp that is not a number}
    3 row_twice_falling {{name = "bandwidth"} {name = "slope_min"}} {spec: *slope_min*twice*}
    4 row_twice_rising {{name = "bandwidth"} {name = "slope_min"} {min = 45} {min = 20} {min = 20} {min = 45}}
        {spec: *slope_min*twice*}
    5 row_no_name {{name = "bandwidth"
} {}} {spec: *row*no_name.limits.toml*name*}
    6 no_corners {{kit = "sky130"} {kit = "sky130"
corner = []} {[[corner]]} {[[spare]]}} {spec: */no_corners.limits.toml*corner*}
    7 no_rows {{kit = "sky130"} {kit = "sky130"
spec = []} {[[spec]]} {[[spare]]}} {spec: */no_rows.limits.toml*spec*}
    8 corner_text {{kit = "sky130"} {kit = "sky130"
corner = "tt"} {[[corner]]} {[[spare]]}} {spec: a corner in */corner_text.limits.toml is not a table}
    9 row_text {{kit = "sky130"} {kit = "sky130"
spec = "slope_min"} {[[spec]]} {[[spare]]}} {spec: a row in */row_text.limits.toml is not a table}
    10 vdd_leading_zero {{vdd = 1.8} {vdd = "010"}}
        {spec: corner 'tt' in */vdd_leading_zero.limits.toml has a vdd that is not a number}
} {
    test spec-3.$number "the variant $name fails" -body {
        ::hipla::spec::read [variant $name $changes]
    } -returnCodes error -match glob -result $pattern
}

cleanupTests
