namespace eval char {
    variable supplies {VGND VNB VPB VPWR}
}

# a function file holds one output a line, as NAME = EXPRESSION in Liberty syntax;
# a cell without logic has the single line 'physical tap' or 'physical filler';
# a flip-flop adds the line 'ff STATE INVERSE clocked_on PIN next_state PIN'

proc char::read_function {path} {
    if {![file exists $path]} {
        error "no function file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set outputs {}
    set physical ""
    set ff {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim [regsub {#.*} $line ""]]
        if {$line eq ""} {
            continue
        }
        if {[regexp {^physical\s+(tap|filler)$} $line -> kind]} {
            set physical $kind
            continue
        }
        if {[regexp {^ff(\s|$)} $line]} {
            set name {[A-Za-z_][A-Za-z0-9_]*}
            if {![regexp "^ff\\s+($name)\\s+($name)\\s+clocked_on\\s+($name)\\s+next_state\\s+($name)\$" \
                $line -> state inverse clock data] || $state eq $inverse || $clock eq $data} {
                error "$path:$number: cannot read the ff line '$line'"
            }
            if {[dict size $ff]} {
                error "$path:$number: a second ff line"
            }
            set ff [dict create state $state inverse $inverse clocked_on $clock next_state $data]
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.+)$} $line -> pin expression]} {
            error "$path:$number: cannot read '$line'"
        }
        if {[dict exists $outputs $pin]} {
            error "$path:$number: $pin is given twice"
        }
        if {[catch {parse_expression $expression} tree]} {
            error "$path:$number: $tree"
        }
        dict set outputs $pin [dict create text $expression tree $tree line $number]
    }
    if {$physical ne "" && ([dict size $outputs] > 0 || [dict size $ff] > 0)} {
        error "$path: a $physical cell has no logic"
    }
    if {[dict size $ff] && [dict size $outputs] == 0} {
        error "$path: the ff drives no output"
    }
    return [dict create outputs $outputs physical $physical ff $ff]
}

# boolean expressions in Liberty syntax
# precedence, lowest first: | +, & *, ^, then ! and the postfix '

proc char::tokenize {text} {
    set tokens {}
    set rest $text
    while {[set rest [string trimleft $rest]] ne ""} {
        if {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(.*)$} $rest -> word rest]} {
            lappend tokens [list name $word]
        } elseif {[regexp {^([01])(.*)$} $rest -> digit rest]} {
            lappend tokens [list const $digit]
        } elseif {[string first [string index $rest 0] "!'&*|+^()"] >= 0} {
            lappend tokens [list op [string index $rest 0]]
            set rest [string range $rest 1 end]
        } else {
            error "unexpected '[string index $rest 0]' in '$text'"
        }
    }
    return $tokens
}

proc char::parse_expression {text} {
    variable tokens [tokenize $text]
    variable position 0
    set tree [parse_or]
    if {$position < [llength $tokens]} {
        error "unexpected '[lindex $tokens $position 1]' in '$text'"
    }
    return $tree
}

proc char::peek {} {
    variable tokens
    variable position
    return [lindex $tokens $position]
}

proc char::parse_or {} {
    variable position
    set tree [parse_and]
    while {[peek] in {{op |} {op +}}} {
        incr position
        set tree [list or $tree [parse_and]]
    }
    return $tree
}

proc char::parse_and {} {
    variable position
    set tree [parse_xor]
    while {[peek] in {{op &} {op *}}} {
        incr position
        set tree [list and $tree [parse_xor]]
    }
    return $tree
}

proc char::parse_xor {} {
    variable position
    set tree [parse_unary]
    while {[peek] eq {op ^}} {
        incr position
        set tree [list xor $tree [parse_unary]]
    }
    return $tree
}

proc char::parse_unary {} {
    variable position
    set token [peek]
    if {$token eq {op !}} {
        incr position
        return [list not [parse_unary]]
    }
    incr position
    switch -- [lindex $token 0] {
        name {set tree [list var [lindex $token 1]]}
        const {set tree [list const [lindex $token 1]]}
        op {
            if {[lindex $token 1] ne "("} {
                error "unexpected '[lindex $token 1]'"
            }
            set tree [parse_or]
            if {[peek] ne {op )}} {
                error "missing ')'"
            }
            incr position
        }
        default {error "expression ends early"}
    }
    while {[peek] eq {op '}} {
        incr position
        set tree [list not $tree]
    }
    return $tree
}

proc char::evaluate {tree values} {
    switch -- [lindex $tree 0] {
        var {return [dict get $values [lindex $tree 1]]}
        const {return [lindex $tree 1]}
        not {return [expr {![evaluate [lindex $tree 1] $values]}]}
        and {return [expr {[evaluate [lindex $tree 1] $values] && [evaluate [lindex $tree 2] $values]}]}
        or {return [expr {[evaluate [lindex $tree 1] $values] || [evaluate [lindex $tree 2] $values]}]}
        xor {return [expr {[evaluate [lindex $tree 1] $values] ^ [evaluate [lindex $tree 2] $values]}]}
    }
    error "bad expression tree $tree"
}

proc char::variables {tree} {
    switch -- [lindex $tree 0] {
        var {return [list [lindex $tree 1]]}
        const {return {}}
        not {return [variables [lindex $tree 1]]}
        default {return [lsort -unique [concat [variables [lindex $tree 1]] [variables [lindex $tree 2]]]]}
    }
}

proc char::verilog_expression {tree} {
    switch -- [lindex $tree 0] {
        var {return [lindex $tree 1]}
        const {return "1'b[lindex $tree 1]"}
        not {return "![verilog_expression [lindex $tree 1]]"}
        and {return "([verilog_expression [lindex $tree 1]] & [verilog_expression [lindex $tree 2]])"}
        or {return "([verilog_expression [lindex $tree 1]] | [verilog_expression [lindex $tree 2]])"}
        xor {return "([verilog_expression [lindex $tree 1]] ^ [verilog_expression [lindex $tree 2]])"}
    }
}

# states and conditions

proc char::states {pins} {
    set result {{}}
    foreach pin $pins {
        set next {}
        foreach state $result {
            lappend next [dict merge $state [dict create $pin 0]]
            lappend next [dict merge $state [dict create $pin 1]]
        }
        set result $next
    }
    return $result
}

proc char::condition {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms [expr {$value ? $pin : "!$pin"}]
    }
    return [join $terms &]
}

proc char::verilog_condition {state} {
    set terms {}
    dict for {pin value} $state {
        lappend terms "$pin == 1'b$value"
    }
    return [join $terms " && "]
}

# the cell: ports of its netlist and its function

proc char::subckt_ports {netlist cell} {
    if {![file exists $netlist]} {
        error "no netlist $netlist"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    set text [string map {"\n+" " "} $text]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> name ports]} {
            if {$name eq $cell} {
                return [regsub -all {\s+\S+=\S+} [string trim $ports] ""]
            }
        }
    }
    error "$netlist has no .subckt $cell"
}

proc char::describe_cell {cell netlist function_file} {
    variable supplies
    set function [read_function $function_file]
    set ports [subckt_ports $netlist $cell]
    foreach supply $supplies {
        if {$supply ni $ports} {
            error "$cell: the netlist has no port $supply"
        }
    }
    set outputs [dict keys [dict get $function outputs]]
    foreach output $outputs {
        if {$output ni $ports} {
            error "$cell: output $output is not a port of the netlist"
        }
    }
    set inputs {}
    foreach port $ports {
        if {$port ni $supplies && $port ni $outputs} {
            lappend inputs $port
        }
    }
    set ff [dict get $function ff]
    set known $inputs
    set used {}
    if {[dict size $ff]} {
        foreach key {clocked_on next_state} {
            if {[dict get $ff $key] ni $inputs} {
                error "$cell: the ff's $key [dict get $ff $key] is not an input"
            }
            lappend used [dict get $ff $key]
        }
        foreach key {state inverse} {
            if {[dict get $ff $key] in $ports} {
                error "$cell: the ff's $key [dict get $ff $key] is also a port"
            }
        }
        lappend known [dict get $ff state] [dict get $ff inverse]
    }
    dict for {output entry} [dict get $function outputs] {
        foreach name [variables [dict get $entry tree]] {
            if {$name ni $known} {
                error "$cell: $output depends on $name, which is not an input"
            }
            if {[dict size $ff] && $name in $inputs} {
                error "$cell: $output depends on the input $name besides the ff, which the characteriser does not handle"
            }
        }
        lappend used {*}[variables [dict get $entry tree]]
    }
    foreach input $inputs {
        if {$input ni $used} {
            error "$cell: input $input appears in no function"
        }
    }
    return [dict create name $cell ports $ports inputs $inputs outputs $outputs \
        functions [dict get $function outputs] physical [dict get $function physical] ff $ff]
}

proc char::sequential_cell {cell} {
    return [expr {[dict exists $cell ff] && [dict size [dict get $cell ff]]}]
}

proc char::output_value {cell output values} {
    return [evaluate [dict get $cell functions $output tree] $values]
}

# one arc for each input and output that the input can switch; an arc holds the
# side states that switch it, and is non-unate when the senses differ

proc char::arcs {cell} {
    set arcs {}
    if {[sequential_cell $cell]} {
        return {}
    }
    foreach output [dict get $cell outputs] {
        foreach input [dict get $cell inputs] {
            set others [lsearch -all -inline -exact -not [dict get $cell inputs] $input]
            set sensitised {}
            foreach side [states $others] {
                set low [output_value $cell $output [dict merge $side [dict create $input 0]]]
                set high [output_value $cell $output [dict merge $side [dict create $input 1]]]
                if {$low != $high} {
                    lappend sensitised [dict create side $side sense [expr {$high ? "positive" : "negative"}]]
                }
            }
            if {[llength $sensitised] == 0} {
                continue
            }
            set senses [lsort -unique [lmap entry $sensitised {dict get $entry sense}]]
            set sense [expr {[llength $senses] == 1 ? "[lindex $senses 0]_unate" : "non_unate"}]
            lappend arcs [dict create output $output input $input sense $sense states $sensitised]
        }
    }
    return $arcs
}

# outputs that one edge of an input switches, in function order

proc char::switching_outputs {cell input side rising} {
    set before [dict merge $side [dict create $input [expr {!$rising}]]]
    set after [dict merge $side [dict create $input $rising]]
    set result {}
    foreach output [dict get $cell outputs] {
        set old [output_value $cell $output $before]
        set new [output_value $cell $output $after]
        if {$old != $new} {
            lappend result [dict create output $output rising $new]
        }
    }
    return $result
}
