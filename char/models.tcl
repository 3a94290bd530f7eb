namespace eval char {}

# statements of a SPICE file, each a list of its lines: a first line and its
# continuations, with comments and blank lines left out

proc char::spice_statements {path} {
    if {![file exists $path]} {
        error "no file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set statements {}
    set statement {}
    set first 0
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trimright $line]
        set start [string index [string trimleft $line] 0]
        if {$start eq "" || $start eq "*"} {
            continue
        }
        if {$start eq "+"} {
            if {![llength $statement]} {
                error "$path:$number: a continuation line with nothing to continue"
            }
            lappend statement $line
            continue
        }
        if {[llength $statement]} {
            lappend statements [list $first $statement]
        }
        set statement [list $line]
        set first $number
    }
    if {[llength $statement]} {
        lappend statements [list $first $statement]
    }
    return $statements
}

proc char::spice_words {line} {
    return [regexp -all -inline {[^\s=(){}',]+} $line]
}

# the statements of one .lib section, with included files read in place; a
# statement is {kind name lines}, kind being param, option, subckt or model

proc char::kit_section {path section} {
    set statements [spice_statements $path]
    set inside 0
    set found 0
    set body {}
    foreach entry $statements {
        lassign $entry number lines
        set words [spice_words [lindex $lines 0]]
        set keyword [string tolower [lindex $words 0]]
        if {!$inside} {
            if {$keyword eq ".lib" && [llength $words] == 2 && [string equal -nocase [lindex $words 1] $section]} {
                set inside 1
                set found 1
            }
            continue
        }
        if {$keyword eq ".endl"} {
            set inside 0
            break
        }
        lappend body $entry
    }
    if {!$found} {
        error "$path has no section $section"
    }
    if {$inside} {
        error "$path: section $section has no .endl"
    }
    return [kit_read $path $body]
}

proc char::kit_read {path statements} {
    set folder [file dirname $path]
    set result {}
    set depth 0
    foreach entry $statements {
        lassign $entry number lines
        set words [spice_words [lindex $lines 0]]
        set keyword [string tolower [lindex $words 0]]
        if {$depth > 0} {
            lappend block {*}$lines
            if {$keyword eq ".subckt"} {
                incr depth
            } elseif {$keyword eq ".ends"} {
                incr depth -1
                if {$depth == 0} {
                    lappend result [list subckt $name $block]
                }
            }
            continue
        }
        switch -- $keyword {
            .include - .inc {
                set included [string trim [lindex [regexp -inline {^\S+\s+(.*)$} [lindex $lines 0]] 1] "\"' "]
                if {$included eq ""} {
                    error "$path:$number: an .include without a file"
                }
                set included [file join $folder $included]
                if {![file exists $included]} {
                    error "$path:$number: no kit file $included"
                }
                lappend result {*}[kit_read $included [spice_statements $included]]
            }
            .lib {
                if {[llength $words] != 3} {
                    error "$path:$number: cannot read '[lindex $lines 0]'"
                }
                set included [file join $folder [lindex $words 1]]
                if {![file exists $included]} {
                    error "$path:$number: no kit file $included"
                }
                lappend result {*}[kit_section $included [lindex $words 2]]
            }
            .param {
                lappend result [list param "" $lines]
            }
            .option - .options {
                lappend result [list option "" $lines]
            }
            .subckt {
                set name [string tolower [lindex $words 1]]
                set block $lines
                set depth 1
            }
            .model {
                # binned cards are named NAME.N and found by NAME
                set name [regsub {\.[0-9]+$} [string tolower [lindex $words 1]] ""]
                lappend result [list model $name $lines]
            }
            default {
                error "$path:$number: cannot read '[lindex $lines 0]'"
            }
        }
    }
    if {$depth > 0} {
        error "$path: subcircuit $name has no .ends"
    }
    return $result
}

# subcircuits and models that a netlist instantiates and does not define itself

proc char::statement_text {lines} {
    set text [lindex $lines 0]
    foreach line [lrange $lines 1 end] {
        append text " " [string range [string trimleft $line] 1 end]
    }
    return [regsub -all {\s*=\s*} $text "="]
}

proc char::netlist_devices {path} {
    set defined {}
    set used {}
    foreach entry [spice_statements $path] {
        set words [regexp -all -inline {\S+} [string tolower [statement_text [lindex $entry 1]]]]
        set first [lindex $words 0]
        if {$first eq ".subckt"} {
            lappend defined [lindex $words 1]
            continue
        }
        switch -- [string index $first 0] {
            x {
                # the subcircuit is the last word before the first parameter
                set name ""
                foreach word [lrange $words 1 end] {
                    if {[string first = $word] >= 0} {
                        break
                    }
                    set name $word
                }
                lappend used $name
            }
            m {
                lappend used [lindex $words 5]
            }
        }
    }
    set result {}
    foreach name [lsort -unique $used] {
        if {$name ni $defined} {
            lappend result $name
        }
    }
    return $result
}

# the kit's models of one process, cut down to the subcircuits and models that the
# netlists reach and every parameter and option of the section

proc char::trimmed_models {process netlists} {
    set library [models]
    set statements [kit_section $library $process]
    set known {}
    foreach statement $statements {
        lassign $statement kind name
        if {$kind in {subckt model}} {
            dict lappend known $name $kind
        }
    }

    set wanted {}
    foreach netlist $netlists {
        foreach name [netlist_devices $netlist] {
            if {![dict exists $known $name]} {
                error "$netlist names $name, which the kit's $process models do not define"
            }
            dict set wanted $name 1
        }
    }
    set bodies {}
    foreach statement $statements {
        lassign $statement kind name lines
        if {$kind eq "subckt"} {
            dict lappend bodies $name {*}[lrange $lines 1 end]
        }
    }
    set queue [dict keys $wanted]
    while {[llength $queue]} {
        set queue [lassign $queue name]
        if {[dict exists $bodies $name]} {
            foreach line [dict get $bodies $name] {
                foreach word [spice_words [string tolower $line]] {
                    set word [regsub {\.[0-9]+$} $word ""]
                    if {[dict exists $known $word] && ![dict exists $wanted $word]} {
                        dict set wanted $word 1
                        lappend queue $word
                    }
                }
            }
        }
    }

    set lines [list "* written by char/char.tcl from $library, section $process, for [join [lsort [dict keys $wanted]] {, }]"]
    foreach statement $statements {
        lassign $statement kind name text
        if {$kind in {param option} || [dict exists $wanted $name]} {
            lappend lines {*}$text
        }
    }
    return [join $lines \n]\n
}
