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

    # Optional keys, which the netlist and the layout do not read
    variable optional {predicted}
    variable predicted_fields {figure held margin}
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
    variable optional
    dict for {key value} $body {
        if {![dict exists $schema $key] && $key ni $optional} {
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

    if {[dict exists $body predicted]} {
        check_predicted $source [dict get $body predicted]
    }
    return $body
}

# Check the predicted section: row, then corner, then figure, held figure and margin
proc ::hipla::params::check_predicted {source predicted} {
    variable predicted_fields
    set real {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    if {[catch {dict size $predicted}] || [dict size $predicted] == 0} {
        error "$source: key 'predicted' is not a dict of rows"
    }
    check_unique $source predicted. $predicted
    dict for {row corners} $predicted {
        if {![regexp {^\w+$} $row]} {
            error "$source: key 'predicted.$row' is not a row name"
        }
        if {[catch {dict size $corners}] || [dict size $corners] == 0} {
            error "$source: key 'predicted.$row' is not a dict of corners"
        }
        check_unique $source predicted.$row. $corners
        dict for {corner entry} $corners {
            set key predicted.$row.$corner
            if {![regexp {^\w+$} $corner]} {
                error "$source: key '$key' is not a corner name"
            }
            if {[catch {dict size $entry}]} {
                error "$source: key '$key' is not a dict of [join $predicted_fields {, }]"
            }
            check_unique $source $key. $entry
            dict for {field value} $entry {
                if {$field ni $predicted_fields} {
                    error "$source: unknown key '$key.$field'"
                }
            }
            foreach field $predicted_fields {
                if {![dict exists $entry $field]} {
                    error "$source: missing key '$key.$field'"
                }
                set value [dict get $entry $field]
                if {![regexp $real $value]} {
                    error "$source: key '$key.$field' must be a number, got '$value'"
                }
            }
        }
    }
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
