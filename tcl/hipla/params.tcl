# Parameter file reader

namespace eval ::hipla::params {
    namespace export read parse
    variable schema {
        photodiode {width height}
        load {w l}
        follower {w l}
        select {w l}
        mirror {w l ratio}
        ibias {}
    }
}

# Read and validate a parameter file
proc ::hipla::params::read {path} {
    if {![file readable $path]} {
        error "params: cannot read $path"
    }
    set channel [open $path r]
    set text [::read $channel]
    close $channel
    return [parse $text $path]
}

# Parse the text of a parameter file into a checked dict
proc ::hipla::params::parse {text {source "params"}} {
    variable schema

    # Drop comment lines
    set body {}
    foreach line [split $text \n] {
        if {[string match "#*" [string trim $line]]} continue
        append body $line \n
    }
    if {[catch {dict size $body} message]} {
        error "$source: not a Tcl dict ($message)"
    }

    # Check keys in both directions
    dict for {key value} $body {
        if {![dict exists $schema $key]} {
            error "$source: unknown key '$key'"
        }
    }
    dict for {key fields} $schema {
        if {![dict exists $body $key]} {
            error "$source: missing key '$key'"
        }
        set value [dict get $body $key]
        if {[llength $fields] == 0} {
            check_number $source $key $value
            continue
        }
        if {[catch {dict size $value}]} {
            error "$source: key '$key' is not a dict of [join $fields {, }]"
        }
        dict for {field number} $value {
            if {$field ni $fields} {
                error "$source: unknown key '$key.$field'"
            }
        }
        foreach field $fields {
            if {![dict exists $value $field]} {
                error "$source: missing key '$key.$field'"
            }
            check_number $source $key.$field [dict get $value $field]
        }
    }

    # Mirror ratio is a device count
    set ratio [dict get $body mirror ratio]
    if {![string is integer -strict $ratio]} {
        error "$source: key 'mirror.ratio' must be a whole number, got '$ratio'"
    }
    return $body
}

proc ::hipla::params::check_number {source key value} {
    if {![string is double -strict $value] || $value <= 0} {
        error "$source: key '$key' must be a positive number, got '$value'"
    }
}

package provide hipla::params 0.1
