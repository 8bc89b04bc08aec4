# Parameter file reader

namespace eval ::hipla::params {
    namespace export read parse
    variable schema {
        photodiode {width height}
        load {w l}
        follower {w l}
        select {w l}
        keeper {w l}
        mirror {w l ratio}
        ibias {}
    }
}

# Read and validate a parameter file
proc ::hipla::params::read {path} {
    if {![file isfile $path] || ![file readable $path]} {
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
    check_unique $source "" $body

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
        check_unique $source $key. $value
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
    if {![regexp {^[1-9][0-9]*$} $ratio]} {
        error "$source: key 'mirror.ratio' must be a whole number, got '$ratio'"
    }
    return $body
}

# Refuse a key given twice, which a dict would silently collapse
proc ::hipla::params::check_unique {source prefix pairs} {
    set seen {}
    foreach {key value} $pairs {
        if {$key in $seen} {
            error "$source: key '$prefix$key' is given twice"
        }
        lappend seen $key
    }
}

# Accept plain decimal numbers only, so NaN, Inf and hex fail
proc ::hipla::params::check_number {source key value} {
    set decimal {^\+?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {![regexp $decimal $value] || $value <= 0} {
        error "$source: key '$key' must be a positive number, got '$value'"
    }
}

package provide hipla::params 0.1
