#!/usr/bin/env tclsh
# usage: tclsh report/datasheet.tcl [-out FOLDER] [-config FILE] [-corners FILE] [-liberty PATTERN]
#     [-lef PATTERN] [-netlist PATTERN] [-function PATTERN] [-measure FILE] [CELL...]
#        tclsh report/datasheet.tcl -list [-config FILE]
# a PATTERN holds {cell} or {corner}; the cells default to [library] cells of the configuration

set here [file dirname [file normalize [info script]]]
foreach part {compare.tcl second_sources.tcl ../char/verilog.tcl} {
    source [file join [file dirname [file normalize [info script]]] $part]
}

namespace eval datasheet {
    variable options [dict create \
        out build/datasheets \
        config signoff/ivhalf.toml \
        corners signoff/ivhalf.limits.toml \
        liberty {build/lib/ivhalf__{corner}.lib} \
        lef build/lef/{cell}.lef \
        netlist build/extracted/{cell}.spice \
        function cells/{cell}/{cell}.func \
        measure measure/README.md]

    variable structures [dict create \
        ivhalf__inv_1 "It is a unit inverter." \
        ivhalf__buf_2 "It is a unit inverter driving an output inverter of two unit devices in parallel on each side." \
        ivhalf__nand2_1 "It is a static NAND of two nfets in series and two pfets in parallel." \
        ivhalf__nor2_1 "It is a static NOR of two nfets in parallel and two pfets in series." \
        ivhalf__or2_1 "It is the static NOR of ivhalf__nor2_1 into a unit inverter." \
        ivhalf__xnor2_1 "It is built from two input inverters and the 8-transistor complex gate of\
\"CMOS XNOR gate: twelve transistors\"." \
        ivhalf__ha16_1 "S comes from the 12-transistor complementary XOR of \"CMOS half adder: 16-transistor circuit\",\
and CO from NOR(A', B') on that XOR's input inverters." \
        ivhalf__ha18_1 "S comes from the same XOR as in ivhalf__ha16_1, and CO from NAND(A, B) and an inverter." \
        ivhalf__haxs_1 "S comes from the 12-transistor static XNOR of \"CMOS XNOR gate: twelve transistors\"\
and an output inverter, and CO from NOR(A', B')." \
        ivhalf__fa28_1 "It is the mirror adder: a 10-transistor mirror carry stage gives CO',\
a 14-transistor mirror sum stage gives S' from CO', A, B and CI, and an inverter drives each output." \
        ivhalf__conb_1 "HI is driven by a pfet and LO by an nfet, and the gate of each is held by a diode-connected\
transistor of the other kind." \
        ivhalf__tap_1 "It is one site wide, with a p-tap under VGND and an n-tap in the n-well tied to VPWR,\
and also serves as the endcap of a row." \
        ivhalf__fill_1 "It is one site wide and holds only the rails, the wells and the implant and marker bands." \
        ivhalf__dfxtp_1 "It is a master and a slave latch of transmission gates, with two clock inverters inside,\
and an inverter drives Q."]

    variable supply_roles [dict create primary_power "power rail" primary_ground "ground rail" \
        nwell "n-well" pwell "p-well"]

    # a Liberty entry of an edge that another output's table holds must be zero, in pJ
    variable zero_energy 1e-9
}

# a reader for the TOML of the sign-off configuration: tables, arrays of tables,
# strings, numbers, booleans, arrays over several lines and inline tables

proc datasheet::read_toml {path} {
    variable toml_text
    variable toml_rest
    variable toml_path $path
    if {![file exists $path]} {
        error "no configuration $path"
    }
    set toml_text [report::read_file $path]
    set toml_rest $toml_text
    set top [dict create]
    set tables [dict create]
    set arrays [dict create]
    set target top
    while {1} {
        toml_gap
        if {$toml_rest eq ""} {
            break
        }
        if {[regexp {^\[\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]\]} $toml_rest match name]} {
            toml_take $match
            toml_end_line
            dict lappend arrays $name [dict create]
            set target [list array $name]
            continue
        }
        if {[regexp {^\[[ \t]*([A-Za-z0-9_-]+)[ \t]*\]} $toml_rest match name]} {
            if {[dict exists $tables $name]} {
                toml_error "the table \[$name\] is given twice"
            }
            toml_take $match
            toml_end_line
            dict set tables $name [dict create]
            set target [list table $name]
            continue
        }
        set key [toml_key]
        toml_space
        if {[string index $toml_rest 0] ne "="} {
            toml_error "expected '=' after $key"
        }
        toml_take =
        set value [toml_value]
        toml_end_line
        switch -- [lindex $target 0] {
            top {
                if {[dict exists $top $key]} {
                    toml_error "$key is given twice"
                }
                dict set top $key $value
            }
            table {
                set name [lindex $target 1]
                if {[dict exists $tables $name $key]} {
                    toml_error "$key is given twice in \[$name\]"
                }
                dict set tables $name $key $value
            }
            array {
                set name [lindex $target 1]
                set entries [dict get $arrays $name]
                set entry [lindex $entries end]
                if {[dict exists $entry $key]} {
                    toml_error "$key is given twice in an entry of \[\[$name\]\]"
                }
                dict set entry $key $value
                lset entries end $entry
                dict set arrays $name $entries
            }
        }
    }
    set result $top
    foreach part [list $tables $arrays] {
        dict for {name value} $part {
            if {[dict exists $result $name]} {
                error "$path: $name is both a key and a table"
            }
            dict set result $name $value
        }
    }
    return $result
}

proc datasheet::toml_error {message} {
    variable toml_text
    variable toml_rest
    variable toml_path
    set at [expr {[string length $toml_text] - [string length $toml_rest]}]
    set line [expr {1 + [regexp -all {\n} [string range $toml_text 0 [expr {$at - 1}]]]}]
    error "$toml_path:$line: $message"
}

proc datasheet::toml_take {text} {
    variable toml_rest
    set toml_rest [string range $toml_rest [string length $text] end]
}

proc datasheet::toml_space {} {
    variable toml_rest
    regexp {^[ \t]*} $toml_rest match
    toml_take $match
}

# blanks, line ends and comments
proc datasheet::toml_gap {} {
    variable toml_rest
    regexp {^(?:[ \t\r\n]|#[^\n]*)*} $toml_rest match
    toml_take $match
}

proc datasheet::toml_end_line {} {
    variable toml_rest
    regexp {^[ \t]*(?:#[^\n]*)?} $toml_rest match
    toml_take $match
    if {$toml_rest eq ""} {
        return
    }
    if {![regexp {^\r?\n} $toml_rest match]} {
        toml_error "cannot read '[lindex [split $toml_rest \n] 0]'"
    }
    toml_take $match
}

proc datasheet::toml_key {} {
    variable toml_rest
    if {[regexp {^([A-Za-z0-9_-]+)} $toml_rest match key]
        || [regexp {^"([^"\\\n]*)"} $toml_rest match key]} {
        toml_take $match
        if {[string index $toml_rest 0] eq "."} {
            toml_error "the dotted key $key is not read"
        }
        return $key
    }
    toml_error "cannot read '[lindex [split $toml_rest \n] 0]'"
}

proc datasheet::toml_value {} {
    variable toml_rest
    toml_space
    switch -- [string index $toml_rest 0] {
        "\"" {
            if {[string range $toml_rest 0 2] eq "\"\"\""} {
                toml_error "a multi-line string is not read"
            }
            if {![regexp {^"((?:[^"\\\n]|\\.)*)"} $toml_rest match text]} {
                toml_error "a string is not closed"
            }
            if {[regexp {\\[^"\\nt]} $text]} {
                toml_error "an escape in \"$text\" is not read"
            }
            toml_take $match
            return [string map {\\\" \" \\\\ \\ \\n \n \\t \t} $text]
        }
        ' {
            if {![regexp {^'([^'\n]*)'} $toml_rest match text]} {
                toml_error "a string is not closed"
            }
            toml_take $match
            return $text
        }
        \[ {
            toml_take \[
            set values {}
            while {1} {
                toml_gap
                if {[string index $toml_rest 0] eq "\]"} {
                    toml_take \]
                    return $values
                }
                lappend values [toml_value]
                toml_gap
                switch -- [string index $toml_rest 0] {
                    , {toml_take ,}
                    \] {}
                    default {toml_error "expected ',' or '\]' in an array"}
                }
            }
        }
        \{ {
            toml_take \{
            set values [dict create]
            toml_space
            if {[string index $toml_rest 0] eq "\}"} {
                toml_take \}
                return $values
            }
            while {1} {
                toml_space
                set key [toml_key]
                toml_space
                if {[string index $toml_rest 0] ne "="} {
                    toml_error "expected '=' after $key"
                }
                toml_take =
                dict set values $key [toml_value]
                toml_space
                switch -- [string index $toml_rest 0] {
                    , {toml_take ,}
                    \} {
                        toml_take \}
                        return $values
                    }
                    default {toml_error "expected ',' or '\}' in an inline table"}
                }
            }
        }
    }
    if {[regexp {^([+-]?[0-9][0-9_]*(?:\.[0-9][0-9_]*)?(?:[eE][+-]?[0-9]+)?|true|false)(?=[ \t\r\n,\]\}#]|$)} $toml_rest match text]} {
        toml_take $match
        return [string map {_ {}} $text]
    }
    toml_error "cannot read the value '[lindex [split $toml_rest \n] 0]'"
}

# the configuration's cell list and its entries by name

proc datasheet::library_cells {config path} {
    if {![dict exists $config library cells]} {
        error "$path has no \[library\] cells"
    }
    set cells [dict get $config library cells]
    if {![llength $cells]} {
        error "$path: \[library\] cells is empty"
    }
    foreach cell $cells {
        if {![regexp {^[A-Za-z0-9_]+$} $cell]} {
            error "$path: '$cell' in \[library\] cells is not a cell name"
        }
    }
    return $cells
}

proc datasheet::entry {config kind name} {
    if {![dict exists $config $kind]} {
        return {}
    }
    set found [lmap entry [dict get $config $kind] {
        if {![dict exists $entry name] || [dict get $entry name] ne $name} continue
        set entry
    }]
    if {[llength $found] > 1} {
        error "the configuration has [llength $found] \[\[$kind\]\] entries named $name"
    }
    return [lindex $found 0]
}

# numbers for the page

proc datasheet::significant {value {digits 3}} {
    if {$value == 0} {
        return 0
    }
    set places [expr {max(0, $digits - 1 - int(floor(log10(abs($value)))))}]
    return [format %.*f $places $value]
}

proc datasheet::leakage_factor {library path} {
    set unit [report::liberty_attribute $library leakage_power_unit]
    switch -- $unit {
        1uW {return 1e6}
        1nW {return 1e3}
        1pW {return 1.0}
        default {error "$path: leakage_power_unit '$unit' is not 1uW, 1nW or 1pW"}
    }
}

# a level of the configuration, as a number or as vdd less or plus a margin
proc datasheet::level {text vdd where} {
    set text [string trim $text]
    if {[string is double -strict $text]} {
        return $text
    }
    if {$text eq "vdd"} {
        return $vdd
    }
    if {[regexp {^vdd\s*([-+])\s*([0-9]*\.?[0-9]+)$} $text -> sign margin]} {
        return [expr {$sign eq "-" ? $vdd - $margin : $vdd + $margin}]
    }
    error "$where: cannot read the level '$text'"
}

# each corner's Liberty, units and FO4 point

proc datasheet::corner_data {corners pattern} {
    set problems {}
    set result {}
    foreach corner $corners {
        set name [dict get $corner name]
        set path [report::expand $pattern corner $name]
        if {[catch {
            set library [char::read_liberty $path]
            report::check_voltage $library $path $corner
            set units [report::units $library $path]
            set point [report::operating_point $library $path $report::inverter]
            set leakage [leakage_factor $library $path]
        } message]} {
            lappend problems [expr {[string match "$path*" $message] ? $message : "$path: $message"}]
            continue
        }
        lappend result [dict create name $name vdd [dict get $corner vdd] path $path library $library \
            units $units point $point leakage $leakage]
    }
    if {[llength $problems]} {
        error [join $problems \n]
    }
    return $result
}

# size: the LEF macro and the devices of the extracted netlist

proc datasheet::size {cell lef netlist physical} {
    set size [report::lef_size $lef $cell]
    dict set size area [expr {[dict get $size width] * [dict get $size height]}]

    # a cell without logic has no transistor, which report::transistors refuses
    if {[catch {report::transistors $netlist $cell} devices]} {
        if {$physical eq "" || $devices ne "$netlist: $cell has no transistor"} {
            error $devices
        }
        set devices [dict create devices 0 width 0.0 nfets 0 pfets 0]
    }
    dict set size devices [dict get $devices devices]
    dict set size gate [dict get $devices width]
    return $size
}

# the side states of the function under which an arc of the Liberty is sensitised

proc datasheet::arc_states {functional input output when where} {
    set tree {}
    if {$when ne "" && [catch {char::parse_expression $when} tree]} {
        error "$where: cannot read when '$when'"
    }
    set states {}
    foreach arc $functional {
        if {[dict get $arc input] ne $input || [dict get $arc output] ne $output} {
            continue
        }
        foreach state [dict get $arc states] {
            if {$when ne ""} {
                foreach name [char::variables $tree] {
                    if {![dict exists $state side $name]} {
                        error "$where: when '$when' names $name, which is no side input"
                    }
                }
                if {![char::evaluate $tree [dict get $state side]]} {
                    continue
                }
            }
            lappend states $state
        }
    }
    if {![llength $states]} {
        error "$where: the function never lets $input switch $output in this state"
    }
    return $states
}

# the output whose table holds the energy of an output edge: the characteriser writes
# an edge that switches several outputs in the first of them, in function order

proc datasheet::holder {description input output states edge where} {
    set holders {}
    foreach state $states {
        set rising [expr {($edge eq "rise") == ([dict get $state sense] eq "positive")}]
        set switching [char::switching_outputs $description $input [dict get $state side] $rising]
        lappend holders [dict get [lindex $switching 0] output]
    }
    set holders [lsort -unique $holders]
    if {[llength $holders] != 1} {
        error "$where: the $edge edge is written in the tables of [join $holders { and }] by side state"
    }
    return [lindex $holders 0]
}

proc datasheet::arcs {description group corner} {
    variable zero_energy
    set cell [dict get $description name]
    set path [dict get $corner path]
    set library [dict get $corner library]
    set slew [dict get $corner point slew]
    set load [dict get $corner point load]
    set time [dict get $corner units time]
    set energy [dict get $corner units energy]
    set functional [char::arcs $description]

    set rows {}
    foreach arc [char::liberty_arcs $library $cell] {
        set input [dict get $arc input]
        set output [dict get $arc output]
        set when [dict get $arc when]
        set where "$path: $cell/$output from $input"
        if {$when ne ""} {
            append where " when $when"
        }
        set states [arc_states $functional $input $output $when $where]
        set side [dict get [lindex $states 0] side]
        set pin [report::find $group pin $output "$path: $cell"]
        set timing [report::state_group $pin timing $input $side $where]
        set power [report::state_group $pin internal_power $input $side $where]
        set row [dict create input $input output $output when $when corner [dict get $corner name]]
        foreach edge {rise fall} {
            foreach {key kind} [list delay cell_$edge slew ${edge}_transition] {
                set table [report::one_group $timing $kind "$where timing"]
                dict set row $key $edge [expr {[report::lookup $table $slew $load "$where $kind"] * $time}]
            }
            set table [report::one_group $power ${edge}_power "$where internal_power"]
            set value [report::lookup $table $slew $load "$where ${edge}_power"]
            set holder [holder $description $input $output $states $edge $where]
            if {$holder eq $output} {
                dict set row energy $edge [expr {$value * $energy}]
            } elseif {abs($value) > $zero_energy} {
                error "$where: ${edge}_power is [char::number $value] at the FO4 point, although $holder's table holds that edge"
            } else {
                dict set row energy $edge "in $holder"
            }
        }
        lappend rows $row
    }

    # every state that the function sensitises must have its arc
    foreach arc $functional {
        set pin [report::find $group pin [dict get $arc output] "$path: $cell"]
        foreach state [dict get $arc states] {
            report::state_group $pin timing [dict get $arc input] [dict get $state side] \
                "$path: $cell/[dict get $arc output] from [dict get $arc input]"
        }
    }
    return $rows
}

proc datasheet::leakage {group corner inputs} {
    set path [dict get $corner path]
    set cell [lindex $group 2 0]
    set factor [dict get $corner leakage]
    set total [report::number [report::liberty_attribute $group cell_leakage_power] "$path: $cell cell_leakage_power"]
    set states [lmap state [char::liberty_groups $group leakage_power] {
        expr {[report::number [report::liberty_attribute $state value] "$path: $cell leakage_power"] * $factor}
    }]
    if {[llength $inputs] && [llength $states] != 2 ** [llength $inputs]} {
        error "$path: $cell has [llength $states] leakage_power states for [llength $inputs] inputs"
    }
    if {![llength $states]} {
        set states [list [expr {$total * $factor}]]
    }
    return [dict create corner [dict get $corner name] total [expr {$total * $factor}] \
        low [tcl::mathfunc::min {*}$states] high [tcl::mathfunc::max {*}$states] count [llength $states]]
}

# every figure of one cell

proc datasheet::cell_data {cell corners config options} {
    variable supply_roles
    set netlist [report::expand [dict get $options netlist] cell $cell]
    set function [report::expand [dict get $options function] cell $cell]
    set lef [report::expand [dict get $options lef] cell $cell]
    set ff [char::flip_flop_function $function]
    if {[dict size $ff]} {
        return [flip_flop_data $cell $ff $corners $netlist $lef]
    }
    set description [char::describe_cell $cell $netlist $function]
    set physical [dict get $description physical]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set data [dict create cell $cell description $description size [size $cell $lef $netlist $physical]]

    set ports {}
    foreach port [dict get $description ports] {
        dict set ports $port [dict create]
    }
    set timing {}
    set leakage {}
    foreach corner $corners {
        set path [dict get $corner path]
        set group [report::find [dict get $corner library] cell $cell $path]
        foreach port [dict get $description ports] {
            if {$port ni [concat $inputs $outputs]} {
                set pin [report::find $group pg_pin $port "$path: $cell"]
                set type [report::liberty_attribute $pin pg_type]
                if {![dict exists $supply_roles $type]} {
                    error "$path: $cell/$port has the pg_type '$type'"
                }
                dict set ports $port role [dict get $supply_roles $type]
                continue
            }
            set pin [report::find $group pin $port "$path: $cell"]
            set direction [expr {$port in $inputs ? "input" : "output"}]
            if {[report::liberty_attribute $pin direction] ne $direction} {
                error "$path: $cell/$port is not an $direction in the Liberty"
            }
            if {$direction eq "input"} {
                set view [dict create path $path cell $cell pins [dict create $port $pin]]
                dict set ports $port capacitance [dict get $corner name] \
                    [report::input_capacitance $view $port [dict get $corner units capacitance]]
            }
        }
        if {[llength $inputs]} {
            lappend timing {*}[arcs $description $group $corner]
        }
        if {$physical eq ""} {
            lappend leakage [leakage $group $corner $inputs]
        }
    }
    dict set data ports $ports
    dict set data timing $timing
    dict set data leakage $leakage

    set entry [entry $config cell $cell]
    if {$physical ne ""} {
        dict set data bench [bench $cell $entry $config [dict get $options measure]]
    } elseif {![llength $inputs]} {
        dict set data levels [levels $description $entry $corners]
    }
    return $data
}

# a flip-flop: its pins, the arc from the clock's rising edge, the constraints and the
# clock's energy at the FO4 point of each corner

proc datasheet::flip_flop_data {cell ff corners netlist lef} {
    variable supply_roles
    set description [char::flip_flop_cell $cell $netlist $ff]
    set clock [dict get $ff clock]
    set data [dict get $ff data]
    set outputs [dict get $ff outputs]
    set result [dict create cell $cell description $description size [size $cell $lef $netlist ""] \
        ports {} timing {} constraints {} clock_energy {} leakage {}]
    foreach corner $corners {
        set name [dict get $corner name]
        set path [dict get $corner path]
        set library [dict get $corner library]
        set units [dict get $corner units]
        set point [dict get $corner point]
        set group [report::find $library cell $cell $path]
        foreach port [dict get $description ports] {
            if {$port in [list $clock $data]} {
                set pin [report::find $group pin $port "$path: $cell"]
                if {[report::liberty_attribute $pin direction] ne "input"} {
                    error "$path: $cell/$port is not an input in the Liberty"
                }
                set view [dict create path $path cell $cell pins [dict create $port $pin]]
                dict set result ports $port capacitance $name \
                    [report::input_capacitance $view $port [dict get $units capacitance]]
            } elseif {[dict exists $outputs $port]} {
                set pin [report::find $group pin $port "$path: $cell"]
                if {[report::liberty_attribute $pin direction] ne "output"} {
                    error "$path: $cell/$port is not an output in the Liberty"
                }
                dict set result ports $port {}
            } else {
                set type [report::liberty_attribute [report::find $group pg_pin $port "$path: $cell"] pg_type]
                if {![dict exists $supply_roles $type]} {
                    error "$path: $cell/$port has the pg_type '$type'"
                }
                dict set result ports $port role [dict get $supply_roles $type]
            }
        }

        set timing [char::flip_flop_timing $library $description $point]
        foreach output [dict keys $outputs] {
            set arc [flip_flop_arc $group $output $clock "$path: $cell/$output from $clock"]
            set row [dict create corner $name output $output]
            foreach edge {rise fall} {
                foreach {key kind table} [list delay cell_$edge timing slew ${edge}_transition timing energy ${edge}_power power] {
                    set where "$path: $cell/$output $kind"
                    set factor [dict get $units [expr {$key eq "energy" ? "energy" : "time"}]]
                    dict set row $key $edge [expr {[report::lookup [report::one_group [dict get $arc $table] $kind $where] \
                        [dict get $point slew] [dict get $point load] $where] * $factor}]
                }
            }
            dict lappend result timing $row
        }
        set row [dict create corner $name]
        foreach key {setup hold width} {
            foreach edge {rise fall} {
                dict set row $key $edge [expr {[dict get $timing $key $edge] * [dict get $units time]}]
            }
        }
        dict lappend result constraints $row
        set energy [second::liberty_clock_energy $path $cell]
        dict lappend result clock_energy [dict create corner $name low [dict get $energy 0] high [dict get $energy 1]]

        set states [lmap state [char::liberty_groups $group leakage_power] {
            expr {[report::number [report::liberty_attribute $state value] "$path: $cell leakage_power"] * [dict get $corner leakage]}
        }]
        if {[llength $states] != 8} {
            error "$path: $cell has [llength $states] leakage_power states, expected 8 of $clock, $data and the stored level"
        }
        set total [report::number [report::liberty_attribute $group cell_leakage_power] "$path: $cell cell_leakage_power"]
        dict lappend result leakage [dict create corner $name total [expr {$total * [dict get $corner leakage]}] \
            low [tcl::mathfunc::min {*}$states] high [tcl::mathfunc::max {*}$states]]
    }
    return $result
}

# the timing and internal_power groups of an output from the clock's rising edge
proc datasheet::flip_flop_arc {group output clock where} {
    set pin [report::find $group pin $output $where]
    set arc {}
    foreach kind {timing internal_power} key {timing power} {
        set found [lmap entry [char::liberty_groups $pin $kind] {
            if {[report::liberty_attribute $entry related_pin] ne $clock} continue
            if {$kind eq "timing" && [report::liberty_attribute $entry timing_type] ne "rising_edge"} continue
            set entry
        }]
        if {[llength $found] != 1} {
            error "$where: [llength $found] $kind groups from $clock, expected one"
        }
        dict set arc $key [lindex $found 0]
    }
    return $arc
}

# the parts that the pages of flip-flops and of combinational cells share

proc datasheet::page_head {cell} {
    return [list ".. written by report/datasheet.tcl from the function file, LEF, extracted netlist and Liberty of $cell,\
and the sign-off configuration" "" $cell [string repeat = [string length $cell]] ""]
}

proc datasheet::capacitance_text {capacitance} {
    return [format "%.3f (%.3f-%.3f)" [dict get $capacitance value] [dict get $capacitance low] [dict get $capacitance high]]
}

proc datasheet::size_table {size} {
    return [sheet_table {{width (um)} {height (um)} {area (um2)} devices {gate width (um)}} \
        [list [list [format %.2f [dict get $size width]] [format %.2f [dict get $size height]] \
            [format %.3f [dict get $size area]] [dict get $size devices] [format %.2f [dict get $size gate]]]]]
}

proc datasheet::point_table {corners} {
    return [sheet_table {corner {VDD (V)} {load (fF)} {input slew (ps)}} [lmap corner $corners {
        set point [dict get $corner point]
        set units [dict get $corner units]
        list [dict get $corner name] [format %.2f [dict get $corner vdd]] \
            [format %.3f [expr {[dict get $point load] * [dict get $units capacitance]}]] \
            [format %.2f [expr {[dict get $point slew] * [dict get $units time]}]]
    }]]
}

proc datasheet::leakage_table {leakage} {
    return [sheet_table {corner {cell_leakage_power (pW)} {range over states (pW)}} [lmap row $leakage {
        list [dict get $row corner] [significant [dict get $row total]] \
            "[significant [dict get $row low]]-[significant [dict get $row high]]"
    }]]
}

proc datasheet::flip_flop_page {data corners} {
    variable structures
    set cell [dict get $data cell]
    set description [dict get $data description]
    set clock [dict get $description clock]
    set input [dict get $description data]
    set state [dict get $description state]
    set names [lmap corner $corners {dict get $corner name}]

    set out [page_head $cell]
    set functions [lmap {output sense} [dict get $description outputs] {
        literal "$output = [expr {$sense eq "positive" ? "" : "!"}]$input"
    }]
    set text "$cell is a positive-edge D flip-flop with the function [join_words $functions] at the rising edge of $clock.\
Its stored state is $state in the Liberty."
    if {[dict exists $structures $cell]} {
        append text " " [dict get $structures $cell]
    }
    lappend out $text
    lappend out ""

    lappend out [report::section Ports]
    lappend out ""
    set headers [concat {port direction function} [lmap name $names {string cat "C at " $name " (fF)"}]]
    set table {}
    dict for {port entry} [dict get $data ports] {
        if {[dict exists $entry capacitance]} {
            set line [list $port input [expr {$port eq $clock ? "clock, rising edge" : "data"}]]
            foreach name $names {
                lappend line [capacitance_text [dict get $entry capacitance $name]]
            }
        } elseif {[dict exists $entry role]} {
            set line [list $port supply [dict get $entry role]]
        } else {
            set sense [dict get $description outputs $port]
            set line [list $port output [literal [expr {$sense eq "positive" ? $state : "!$state"}]]]
        }
        while {[llength $line] < [llength $headers]} {
            lappend line ""
        }
        lappend table $line
    }
    lappend out [sheet_table $headers $table]
    lappend out ""
    lappend out "Pin capacitance is the Liberty's, with the range over edges and states in parentheses."
    lappend out ""

    lappend out [report::section Size]
    lappend out ""
    lappend out [size_table [dict get $data size]]
    lappend out ""

    lappend out [report::section "Operating point"]
    lappend out ""
    lappend out "Every figure below is read at the library's FO4 point, a load of four inputs of $report::inverter\
and that inverter's own output slew into it, by interpolation in the Liberty's tables.\
Setup, hold and pulse width take that slew on both $clock and $input."
    lappend out ""
    lappend out [point_table $corners]
    lappend out ""

    lappend out [report::section Timing]
    lappend out ""
    lappend out "Delays from $clock rising at 50 % and slews from 20 % to 80 % of the supply are in ps,\
and the internal energy of the output's edge in fJ."
    lappend out ""
    lappend out [sheet_table {output corner {rise delay} {fall delay} {rise slew} {fall slew} {rise energy} {fall energy}} \
        [lmap row [dict get $data timing] {
            concat [list [dict get $row output] [dict get $row corner]] \
                [lmap key {{delay rise} {delay fall} {slew rise} {slew fall} {energy rise} {energy fall}} {
                    format %.1f [dict get $row {*}$key]
                }]
        }]]
    lappend out ""

    lappend out [report::section Constraints]
    lappend out ""
    lappend out "Setup and hold of $input rising and falling against $clock rising, and the least\
width of $clock high and low, in ps."
    lappend out ""
    lappend out [sheet_table {corner {setup rise} {setup fall} {hold rise} {hold fall} {high width} {low width}} \
        [lmap row [dict get $data constraints] {
            concat [list [dict get $row corner]] [lmap key {{setup rise} {setup fall} {hold rise} {hold fall}
                {width rise} {width fall}} {format %.1f [dict get $row {*}$key]}]
        }]]
    lappend out ""

    lappend out [report::section "Clock energy"]
    lappend out ""
    lappend out "The internal energy of one rise and one fall of $clock that leave Q unchanged, in fJ,\
with $input and the stored level both low or both high."
    lappend out ""
    lappend out [sheet_table {corner {both low} {both high}} [lmap row [dict get $data clock_energy] {
        list [dict get $row corner] [format %.1f [dict get $row low]] [format %.1f [dict get $row high]]
    }]]
    lappend out ""

    lappend out [report::section Leakage]
    lappend out ""
    lappend out [leakage_table [dict get $data leakage]]
    lappend out ""
    lappend out "The range covers the eight states of $clock, $input and the stored level."
    return [join $out \n]\n
}

# the bench that stands in for the logic and arcs of a cell without logic

proc datasheet::bench {cell entry config measure} {
    if {$entry eq "" || ![dict exists $entry bench]} {
        error "$cell has no logic and the configuration names no bench for it"
    }
    set name [dict get $entry bench]
    set bench [entry $config bench $name]
    if {$bench eq "" || ![dict exists $bench command]} {
        error "the configuration has no \[\[bench\]\] $name with a command, which $cell names"
    }
    set rows {}
    if {[dict exists $config spec]} {
        foreach row [dict get $config spec] {
            if {![dict exists $row figure] || ![string match "$name.*" [dict get $row figure]]} {
                continue
            }
            set bounds {}
            foreach key {min max} {
                if {[dict exists $row $key]} {
                    lappend bounds $key [report::number [dict get $row $key] "\[\[spec\]\] [dict get $row name] $key"]
                }
            }
            if {![llength $bounds]} {
                error "\[\[spec\]\] [dict get $row name] has neither min nor max"
            }
            lappend rows [dict merge [dict create unit "" about ""] $row [dict create bounds $bounds]]
        }
    }
    if {![llength $rows]} {
        error "no \[\[spec\]\] row bounds a figure of the bench $name of $cell"
    }
    return [dict create name $name command [dict get $bench command] \
        reason [expr {[dict exists $entry reason] ? [dict get $entry reason] : ""}] \
        rows $rows section [measure_section $measure $cell]]
}

# the title and section of the measurement write-up that covers a cell
proc datasheet::measure_section {path cell} {
    if {![file exists $path]} {
        error "no $path, which describes the benches"
    }
    set short [regsub {^.*?__} $cell ""]
    set title ""
    set found {}
    foreach line [split [report::read_file $path] \n] {
        if {$title eq "" && [regexp {^#\s+(.+?)\s*$} $line -> text]} {
            set title $text
        } elseif {[regexp {^##\s+(.+?)\s*$} $line -> text] && [regexp "\\m[string map {_ \\_} $short]\\M" $text]} {
            lappend found $text
        }
    }
    if {$title eq "" || [llength $found] != 1} {
        error "$path has [llength $found] sections that name $short, expected one"
    }
    return [dict create title $title section [lindex $found 0]]
}

# the output levels of a cell without inputs, judged by the logic check
proc datasheet::levels {description entry corners} {
    set cell [dict get $description name]
    if {$entry eq "" || ![dict exists $entry levels]} {
        error "$cell has no input and the configuration gives no levels for its outputs"
    }
    set rows {}
    foreach output [dict get $description outputs] {
        if {![dict exists $entry levels $output]} {
            error "the configuration gives no levels for $cell/$output"
        }
        set bounds [dict get $entry levels $output]
        if {[llength $bounds] != 2} {
            error "the levels of $cell/$output are not a pair"
        }
        set value [char::output_value $description $output {}]
        set bound [lindex $bounds [expr {$value ? 1 : 0}]]
        set row [dict create output $output value $value bound $bound]
        foreach corner $corners {
            dict set row at [dict get $corner name] \
                [level $bound [dict get $corner vdd] "levels of $cell/$output"]
        }
        lappend rows $row
    }
    set start [expr {[dict exists $entry start] ? [dict get $entry start] : {}}]
    return [dict create rows $rows start $start]
}

# reStructuredText

proc datasheet::literal {text} {
    return "``[string trim $text]``"
}

proc datasheet::join_words {words} {
    if {[llength $words] < 3} {
        return [join $words " and "]
    }
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc datasheet::arc_label {row} {
    return [list [dict get $row input] [dict get $row output] [dict get $row when]]
}

# a table of the page in a table directive whose widths follow the text: the
# longest value of a column up to 40 characters, and at least its longest word
# or header word, plus two for the cell's padding; a PDF writer then wraps
# headers and prose at spaces and splits no value
proc datasheet::sheet_table {headers rows} {
    set widths {}
    set index 0
    foreach header $headers {
        set word [tcl::mathfunc::max {*}[lmap part [split $header " "] {string length $part}]]
        set value 0
        foreach row $rows {
            set text [lindex $row $index]
            set value [expr {max($value, [string length $text])}]
            foreach part [split $text " "] {
                set word [expr {max($word, [string length $part])}]
            }
        }
        lappend widths [expr {max($word, min($value, 40)) + 2}]
        incr index
    }
    set lines [list ".. table::" "   :widths: [join $widths " "]" ""]
    foreach line [split [report::simple_table $headers $rows] \n] {
        lappend lines [string trimright "   $line"]
    }
    return [join $lines \n]
}

proc datasheet::page {data corners} {
    variable structures
    set cell [dict get $data cell]
    set description [dict get $data description]
    set physical [dict get $description physical]
    set inputs [dict get $description inputs]
    set outputs [dict get $description outputs]
    set corner_names [lmap corner $corners {dict get $corner name}]

    set out [page_head $cell]
    switch -- $physical {
        tap {set text "$cell is the tap cell of the library and has no logic."}
        filler {set text "$cell is the filler cell of the library and has no logic."}
        default {
            set functions [lmap output $outputs {
                literal "$output = [dict get $description functions $output text]"
            }]
            set text "$cell has the function[expr {[llength $functions] > 1 ? "s" : ""}] [join_words $functions]."
        }
    }
    if {[dict exists $structures $cell]} {
        append text " " [dict get $structures $cell]
    }
    lappend out $text
    lappend out ""

    lappend out [report::section Ports]
    lappend out ""
    set headers {port direction function}
    if {[llength $inputs]} {
        lappend headers {*}[lmap name $corner_names {string cat "C at " $name " (fF)"}]
    }
    set table {}
    dict for {port entry} [dict get $data ports] {
        if {$port in $inputs} {
            set line [list $port input ""]
            foreach name $corner_names {
                lappend line [capacitance_text [dict get $entry capacitance $name]]
            }
        } elseif {$port in $outputs} {
            set line [list $port output [literal [dict get $description functions $port text]]]
        } else {
            set line [list $port supply [dict get $entry role]]
        }
        if {[llength $inputs]} {
            while {[llength $line] < [llength $headers]} {
                lappend line ""
            }
        }
        lappend table $line
    }
    lappend out [sheet_table $headers $table]
    lappend out ""
    if {[llength $inputs]} {
        lappend out "Pin capacitance is the geometric mean of the smallest and largest side state, with their range in parentheses."
        lappend out ""
    }

    lappend out [report::section Size]
    lappend out ""
    lappend out [size_table [dict get $data size]]
    lappend out ""
    lappend out "Width and height are the LEF SIZE, and devices are counted in the extracted netlist."
    lappend out ""

    if {[llength $inputs]} {
        lappend out {*}[timing_text $data $corners]
    }
    if {[dict exists $data levels]} {
        lappend out {*}[levels_text $data $corners]
    }
    if {[llength [dict get $data leakage]]} {
        lappend out [report::section Leakage]
        lappend out ""
        if {[llength $inputs]} {
            lappend out [leakage_table [dict get $data leakage]]
            lappend out ""
            lappend out "cell_leakage_power is the mean over the [expr {2 ** [llength $inputs]}] input states."
        } else {
            set table [lmap row [dict get $data leakage] {
                list [dict get $row corner] [significant [dict get $row total]]
            }]
            lappend out [sheet_table {corner {cell_leakage_power (pW)}} $table]
            lappend out ""
            lappend out "The cell has no input, so this is its only state."
        }
        lappend out ""
    }
    if {[dict exists $data bench]} {
        lappend out {*}[bench_text $data]
    }
    return [join [lrange $out 0 end-1] \n]\n
}

proc datasheet::timing_text {data corners} {
    set out {}
    lappend out [report::section "Operating point"]
    lappend out ""
    lappend out "Timing and energy are read at the library's FO4 point, a load of four inputs of $report::inverter\
and that inverter's own output slew into it, by bilinear interpolation (Half-adder comparison, section Operating point)."
    lappend out ""
    lappend out [point_table $corners]
    lappend out ""

    if {[llength [dict get $data description inputs]] >= 3} {
        lappend out {*}[condensed_text $data $corners]
        return $out
    }

    lappend out [report::section Timing]
    lappend out ""
    lappend out "Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ,\
named by the output's edge."
    lappend out ""
    set table [lmap row [dict get $data timing] {
        set line [concat [arc_label $row] [list [dict get $row corner]]]
        foreach key {{delay rise} {delay fall} {slew rise} {slew fall}} {
            lappend line [format %.1f [dict get $row {*}$key]]
        }
        foreach edge {rise fall} {
            lappend line [energy_text [dict get $row energy $edge]]
        }
        set line
    }]
    lappend out [sheet_table {input output when corner {rise delay} {fall delay} {rise slew} {fall slew}
        {rise energy} {fall energy}} $table]
    lappend out ""
    lappend out [energy_note $data]
    lappend out ""
    return $out
}

proc datasheet::energy_text {value} {
    return [expr {[string is double -strict $value] ? [format %.1f $value] : $value}]
}

proc datasheet::energy_note {data} {
    set text "Internal energy is the supply's energy less leakage, and less the load's C·VDD² on a rising output."
    set shared [lsearch -all -inline -glob [concat {*}[lmap row [dict get $data timing] {dict values [dict get $row energy]}]] "in *"]
    if {[llength $shared]} {
        set first [string range [lindex $shared 0] 3 end]
        append text " An edge that switches several outputs is written once, in the table of $first with the others unloaded."
    }
    return $text
}

# cells of three or more inputs: one row for each input and output, at the side state
# with the longest delay of each edge, and a column for each corner

proc datasheet::slowest_rows {data corners} {
    set pairs {}
    foreach row [dict get $data timing] {
        set pair [list [dict get $row input] [dict get $row output]]
        if {$pair ni $pairs} {
            lappend pairs $pair
        }
    }
    set result {}
    foreach pair $pairs {
        lassign $pair input output
        set entry [dict create input $input output $output]
        foreach corner $corners {
            set name [dict get $corner name]
            foreach edge {rise fall} {
                set slowest {}
                foreach row [dict get $data timing] {
                    if {[dict get $row input] ne $input || [dict get $row output] ne $output
                        || [dict get $row corner] ne $name} {
                        continue
                    }
                    if {$slowest eq "" || [dict get $row delay $edge] > [dict get $slowest delay $edge]} {
                        set slowest $row
                    }
                }
                if {$slowest eq ""} {
                    error "[dict get $data cell]: no arc from $input to $output at $name"
                }
                foreach key {delay slew energy} {
                    dict set entry $name $key $edge [dict get $slowest $key $edge]
                }
            }
        }
        lappend result $entry
    }
    return $result
}

proc datasheet::condensed_text {data corners} {
    set rows [slowest_rows $data $corners]
    set names [lmap corner $corners {dict get $corner name}]
    set out {}
    lappend out [report::section Timing]
    lappend out ""
    lappend out "Delays at 50 % and slews from 20 % to 80 % of the supply in ps, and internal energies in fJ,\
each given as the output's rise and fall. Each edge is read at the side state with its longest delay."
    lappend out ""
    set headers {input output}
    foreach name $names {
        lappend headers "delay at $name (ps)" "slew at $name (ps)" "energy at $name (fJ)"
    }
    set table [lmap row $rows {
        set line [list [dict get $row input] [dict get $row output]]
        foreach name $names {
            foreach key {delay slew} {
                lappend line [format "%.1f / %.1f" [dict get $row $name $key rise] [dict get $row $name $key fall]]
            }
            set energies [lmap edge {rise fall} {energy_text [dict get $row $name energy $edge]}]
            lappend line [expr {[lindex $energies 0] eq [lindex $energies 1] ? [lindex $energies 0] : [join $energies " / "]}]
        }
        set line
    }]
    lappend out [sheet_table $headers $table]
    lappend out ""
    lappend out [energy_note $data]
    lappend out ""
    return $out
}

proc datasheet::levels_text {data corners} {
    set cell [dict get $data cell]
    set levels [dict get $data levels]
    set out {}
    lappend out [report::section Levels]
    lappend out ""
    lappend out "$cell has no input, so it has no timing arcs and no switching energy.\
The logic check of the sign-off judges each output's settled level against the bound below at each corner."
    lappend out ""
    set table [lmap row [dict get $levels rows] {
        set sense [expr {[dict get $row value] ? "at least" : "at most"}]
        set bound "[string map {vdd VDD} [string trim [dict get $row bound]]] V"
        concat [list [dict get $row output] [dict get $row value] "$sense $bound"] \
            [lmap corner $corners {format %.3f [dict get $row at [dict get $corner name]]}]
    }]
    set headers [concat {output level bound} [lmap corner $corners {string cat [dict get $corner name] " (V)"}]]
    lappend out [sheet_table $headers $table]
    lappend out ""
    set start [dict get $levels start]
    if {[dict size $start]} {
        set groups [dict create]
        dict for {net value} $start {
            dict lappend groups [expr {$value eq "0" ? "0 V" : [string toupper $value]}] $net
        }
        set parts [lmap {value nets} $groups {string cat [join_words $nets] " at " $value}]
        lappend out "The check starts the cell with [join_words $parts], so each output must reach its level from there."
        lappend out ""
    }
    return $out
}

proc datasheet::bench_text {data} {
    set cell [dict get $data cell]
    set bench [dict get $data bench]
    set out {}
    lappend out [report::section Bench]
    lappend out ""
    set text "$cell has no timing arcs. In place of the logic and arcs checks the sign-off runs the bench\
[dict get $bench name] at every corner, and each row below must hold there."
    if {[dict get $bench reason] ne ""} {
        append text " The configuration gives the reason as \"[dict get $bench reason]\"."
    }
    lappend out $text
    lappend out ""
    set table [lmap row [dict get $bench rows] {
        set bounds [dict get $row bounds]
        set unit [expr {[dict get $row unit] eq "" ? "" : " [dict get $row unit]"}]
        if {[dict exists $bounds min] && [dict exists $bounds max]} {
            set text "[dict get $bounds min] to [dict get $bounds max]$unit"
        } elseif {[dict exists $bounds min]} {
            set text "at least [dict get $bounds min]$unit"
        } else {
            set text "at most [dict get $bounds max]$unit"
        }
        list [dict get $row name] [dict get $row figure] $text [dict get $row about]
    }]
    lappend out [sheet_table {row figure bound about} $table]
    lappend out ""
    set section [dict get $bench section]
    lappend out "The bench runs [literal [dict get $bench command]], whose method is described in\
[dict get $section title], section [dict get $section section]."
    lappend out ""
    return $out
}

proc datasheet::main {arguments} {
    variable options
    lassign [report::parse_options $options $arguments 1 list] options cells flags
    set list_only [expr {"list" in $flags}]
    set config_path [dict get $options config]
    set config [read_toml $config_path]
    set library [library_cells $config $config_path]
    if {$list_only} {
        return [join $library]
    }
    if {![llength $cells]} {
        set cells $library
    }
    foreach cell $cells {
        if {$cell ni $library} {
            error "$cell is not in \[library\] cells of $config_path"
        }
    }

    set out [dict get $options out]
    foreach cell $cells {
        file delete -force [file join $out $cell.rst]
    }
    set problems {}
    if {[catch {char::read_corners [dict get $options corners]} corners]} {
        lappend problems $corners
    } elseif {[catch {corner_data $corners [dict get $options liberty]} corners]} {
        lappend problems $corners
    }
    set pages {}
    if {![llength $problems]} {
        foreach cell $cells {
            if {[catch {cell_data $cell $corners $config $options} data]} {
                lappend problems $data
                continue
            }
            if {[dict exists $data description clock]} {
                dict set pages $cell [flip_flop_page $data $corners]
            } else {
                dict set pages $cell [page $data $corners]
            }
        }
    }
    if {[llength $problems]} {
        error "no datasheet written, since these inputs are missing or cannot be read:\n[join $problems \n]"
    }

    file mkdir $out
    dict for {cell text} $pages {
        set path [file join $out $cell.rst]
        set temporary $path.[pid].tmp
        set channel [open $temporary w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $temporary $path
    }
    return "wrote [dict size $pages] datasheets in $out"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
    puts $message
}
