# TOML reader

package require json

namespace eval ::hipla::toml {
    namespace export read

    # Pass dates on as ISO 8601 strings, because JSON has no date type.
    variable script {
import json, sys, tomllib
try:
    with open(sys.argv[1], "rb") as file:
        data = tomllib.load(file)
except tomllib.TOMLDecodeError as problem:
    sys.exit(f"TOML syntax error: {problem}")
except OSError as problem:
    sys.exit(problem.strerror or str(problem))
json.dump(data, sys.stdout, default=lambda value: value.isoformat())
}
}

# Read a TOML file
proc ::hipla::toml::read {path} {
    variable script

    # Convert to JSON with tomllib
    if {[catch {exec python3 -c $script $path} output]} {
        set reason [lindex [split [string trim $output] \n] end]
        error "cannot read $path: $reason"
    }
    if {[string trim $output] eq {}} {
        error "cannot read $path: python3 printed nothing"
    }

    # Parse the JSON text
    if {[catch {::json::json2dict $output} data]} {
        error "cannot read $path: the converted text is not JSON ($data)"
    }
    return $data
}

package provide hipla::toml 0.1
