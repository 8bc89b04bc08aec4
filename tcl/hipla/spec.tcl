# Specification reader

package require hipla::toml
package require hipla::spice

namespace eval ::hipla::spec {
    variable kits {sky130}
}

# Read a limits file
proc ::hipla::spec::read {path} {
    variable kits
    if {[catch {::hipla::toml::read $path} data]} {
        error "spec: $data"
    }

    # Require the kit, corners and rows
    foreach key {kit corner spec} {
        if {![dict exists $data $key] || [dict get $data $key] eq {}} {
            error "spec: $path has no $key"
        }
    }
    set kit [dict get $data kit]
    if {$kit ni $kits} {
        error "spec: $path names the kit '$kit', and only [join $kits {, }] is known"
    }

    # Check every corner's fields
    set names {}
    foreach corner [dict get $data corner] {
        if {[catch {dict size $corner}]} {
            error "spec: a corner in $path is not a table"
        }
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "spec: a corner in $path has no $key"
            }
        }
        set name [dict get $corner name]
        if {$name in $names} {
            error "spec: corner '$name' is given twice in $path"
        }
        lappend names $name
        if {[dict get $corner process] ni {tt ss ff sf fs}} {
            error "spec: corner '$name' in $path has the unknown process '[dict get $corner process]'"
        }
        foreach key {vdd temp} {
            if {![regexp $::hipla::spice::decimal [dict get $corner $key]]} {
                error "spec: corner '$name' in $path has a $key that is not a number"
            }
        }
        foreach key {res cap} {
            if {[dict exists $corner $key] && [dict get $corner $key] ni {high low nom}} {
                error "spec: corner '$name' in $path has $key '[dict get $corner $key]'"
            }
        }
    }

    # Check every row's name
    set names {}
    foreach row [dict get $data spec] {
        if {[catch {dict size $row}]} {
            error "spec: a row in $path is not a table"
        }
        if {![dict exists $row name]} {
            error "spec: a row in $path has no name"
        }
        set name [dict get $row name]
        if {$name in $names} {
            error "spec: row '$name' is given twice in $path"
        }
        lappend names $name
    }
    return $data
}

# List the corner names
proc ::hipla::spec::corner_names {spec} {
    return [lmap corner [dict get $spec corner] {dict get $corner name}]
}

# Look up a corner
proc ::hipla::spec::corner {spec name} {
    foreach corner [dict get $spec corner] {
        if {[dict get $corner name] ne $name} continue
        foreach key {res cap} {
            if {![dict exists $corner $key]} {
                dict set corner $key nom
            }
        }
        return $corner
    }
    error "spec: no corner '$name' (known: [join [corner_names $spec] {, }])"
}

# Look up a row
proc ::hipla::spec::row {spec name} {
    foreach row [dict get $spec spec] {
        if {[dict get $row name] eq $name} {
            return $row
        }
    }
    error "spec: no row '$name'"
}

package provide hipla::spec 0.1
