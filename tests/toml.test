# TOML reader tests

package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root tcl]
package require hipla::toml

configure -verbose {start pass skip body error}
configure {*}$argv

set cases [file join $root tests cases]
set run [file join $root build run toml]
file delete -force $run
file mkdir $run

proc case {name} {
    return [file join $::cases $name]
}

# Read the signoff configuration
test toml-1.1 {a missing file fails and is named} -body {
    ::hipla::toml::read [case nothing_here.toml]
} -returnCodes error -match glob -result {cannot read */nothing_here.toml: *}

test toml-1.2 {a syntax error fails and is named} -body {
    ::hipla::toml::read [case fault_garbled.toml]
} -returnCodes error -match glob -result {cannot read */fault_garbled.toml: TOML syntax error*}

test toml-1.3 {the committed configuration reads with its fault list} -body {
    set data [::hipla::toml::read [file join $root signoff column8.toml]]
    set fault [lindex [dict get $data fault] 0]
    list [dict get $data include] [dict get $fault name] [dict get $fault patch]
} -result {signoff/column8.limits.toml follower_min_area tests/faults/follower_min_area.patch}

test toml-1.4 {a missing python3 fails} -setup {
    set path $env(PATH)
    set env(PATH) ""
} -body {
    ::hipla::toml::read [file join $root signoff column8.toml]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {cannot read */column8.toml: *python3*}

set types [::hipla::toml::read [case toml_types.toml]]

# Read every type
test toml-2.1 {strings, numbers and booleans keep their values} -body {
    lmap key {title count scale negative stretch} {dict get $types $key}
} -result {{braces {like} these and "quotes"} 40 0.999 -40 true}

test toml-2.2 {a string outside ASCII keeps its character} -body {
    list [dict get $types unit] [string length [dict get $types unit]]
} -result [list \u00b5A 2]

test toml-2.3 {dates pass as ISO 8601 strings} -body {
    list [dict get $types day] [dict get $types stamp]
} -result {2024-03-01 2024-03-01T12:30:00+00:00}

test toml-2.4 {tables and arrays of tables keep their order} -body {
    set rows [dict get $types row]
    list [dict get $types window] [lmap row $rows {dict get $row name}] [dict get [lindex $rows 0] at temp]
} -result {{low 1.62 high 1.98} {first second} {0 27}}

test toml-2.5 {a document with only a comment reads as an empty dict} -body {
    ::hipla::toml::read [case toml_empty.toml]
} -result {}

test toml-2.6 {a path with a space reads} -body {
    set folder [file join $run "with space"]
    file mkdir $folder
    file copy -force [case toml_types.toml] [file join $folder types.toml]
    dict get [::hipla::toml::read [file join $folder types.toml]] count
} -result 40

test toml-2.7 {the committed limits read with their kit and corners} -body {
    set limits [::hipla::toml::read [file join $root signoff column8.limits.toml]]
    puts "toml: committed limits give [llength [dict get $limits corner]] corners and [llength [dict get $limits spec]] rows"
    list [dict get $limits kit] [dict get [lindex [dict get $limits corner] 0] name]
} -result {sky130 tt}

# Refuse missing and garbled files
test toml-3.1 {a missing file fails} -body {
    ::hipla::toml::read [case toml_nothing_here.toml]
} -returnCodes error -match glob -result {cannot read */toml_nothing_here.toml: No such file or directory}

test toml-3.2 {a folder fails} -body {
    ::hipla::toml::read $run
} -returnCodes error -match glob -result {cannot read */build/run/toml: Is a directory}

test toml-3.3 {an unquoted string fails at its line} -body {
    ::hipla::toml::read [case toml_garbled.toml]
} -returnCodes error -match glob -result {cannot read */toml_garbled.toml: TOML syntax error: *(at line 3, column 8)}

test toml-3.4 {a key given twice fails at the second} -body {
    ::hipla::toml::read [case toml_twice.toml]
} -returnCodes error -match glob -result {cannot read */toml_twice.toml: TOML syntax error: *(at line 3, column *)}

test toml-3.5 {a nan float fails} -body {
    ::hipla::toml::read [case toml_nan.toml]
} -returnCodes error -match glob -result {cannot read */toml_nan.toml: the converted text is not JSON (*)}

test toml-3.6 {an infinite float fails} -body {
    ::hipla::toml::read [case toml_inf.toml]
} -returnCodes error -match glob -result {cannot read */toml_inf.toml: the converted text is not JSON (*)}

test toml-3.7 {a file in Latin-1 fails} -body {
    # Write the file here, so that no editor can re-encode the byte.
    set path [file join $run latin1.toml]
    set channel [open $path w]
    fconfigure $channel -encoding iso8859-1
    puts $channel "# A unit written in Latin-1\nunit = \"\u00b5A\""
    close $channel
    ::hipla::toml::read $path
} -returnCodes error -match glob -result {cannot read */latin1.toml: *utf-8*}

test toml-3.9 {a python3 that prints nothing fails} -setup {
    set folder [file join $run silent]
    file mkdir $folder
    set channel [open [file join $folder python3] w]
    puts $channel "#!/bin/sh\nexit 0"
    close $channel
    file attributes [file join $folder python3] -permissions 0755
    set path $env(PATH)
    set env(PATH) $folder
} -body {
    ::hipla::toml::read [case toml_types.toml]
} -cleanup {
    set env(PATH) $path
} -returnCodes error -match glob -result {cannot read */toml_types.toml: python3 printed nothing}

cleanupTests
