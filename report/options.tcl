namespace eval report {}

# -key value pairs over a dict of defaults, other words and flags
# A program that takes no other word passes words 0, so that the first such word fails
# where it stands, as it did before any later option was read.

proc report::parse_options {options arguments {words 1} {flags {}}} {
    set others {}
    set raised {}
    while {[llength $arguments]} {
        set arguments [lassign $arguments word]
        set key [string range $word 1 end]
        if {[string match -* $word] && $key in $flags} {
            lappend raised $key
            continue
        }
        if {$words && ![string match -* $word]} {
            lappend others $word
            continue
        }
        if {![string match -* $word] || ![dict exists $options $key] || ![llength $arguments]} {
            error "unknown option or missing value: $word"
        }
        set arguments [lassign $arguments value]
        dict set options $key $value
    }
    return [list $options $others $raised]
}
