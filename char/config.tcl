namespace eval char {}

# the corners of a limits file; reads the TOML that such a file uses and fails on anything else

proc char::toml_value {text} {
    if {[regexp {^"([^"\\]*)"$} $text -> string]} {
        return $string
    }
    if {[string is double -strict $text] || $text in {true false}} {
        return $text
    }
    if {[regexp {^\[.*\]$} $text] || [regexp {^\{.*\}$} $text]} {
        return $text
    }
    error "cannot read the value $text"
}

proc char::read_corners {path} {
    if {![file exists $path]} {
        error "no limits file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set corners {}
    set table ""
    set corner {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[\s*([A-Za-z0-9_.]+)\s*\]\]$} $line -> name]} {
            if {$table eq "corner"} {
                lappend corners $corner
            }
            set table $name
            set corner {}
            continue
        }
        if {[regexp {^\[\s*([A-Za-z0-9_.]+)\s*\]$} $line -> name]} {
            if {$table eq "corner"} {
                lappend corners $corner
            }
            set table $name
            continue
        }
        if {![regexp {^([A-Za-z0-9_]+)\s*=\s*(.*?)\s*(#[^"]*)?$} $line -> key value]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[catch {toml_value $value} value]} {
            error "$path:$number: $value"
        }
        if {$table eq "corner"} {
            dict set corner $key $value
        }
    }
    if {$table eq "corner"} {
        lappend corners $corner
    }

    set result {}
    foreach corner $corners {
        foreach key {name process vdd temp} {
            if {![dict exists $corner $key]} {
                error "$path: a corner has no $key"
            }
        }
        foreach key {vdd temp} {
            if {![string is double -strict [dict get $corner $key]]} {
                error "$path: corner [dict get $corner name]: $key is not a number"
            }
        }
        lappend result $corner
    }
    if {[llength $result] == 0} {
        error "$path: no corner"
    }
    return $result
}

proc char::find_corner {corners name} {
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name"
}

# cell area from the SIZE of its LEF macro

proc char::lef_area {path cell} {
    if {![file exists $path]} {
        error "no LEF $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set inside 0
    foreach line [split $text \n] {
        if {[regexp {^\s*MACRO\s+(\S+)} $line -> name]} {
            set inside [expr {$name eq $cell}]
        } elseif {$inside && [regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]} {
            if {![string is double -strict $width] || ![string is double -strict $height]} {
                error "$path: cannot read the SIZE of $cell"
            }
            return [expr {$width * $height}]
        }
    }
    error "$path: no SIZE for $cell"
}

# the kit's combined models, which load several times faster than libs.tech/ngspice
proc char::models {} {
    global env
    if {![info exists env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set models [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
    if {![file exists $models]} {
        error "no models at $models"
    }
    return $models
}
