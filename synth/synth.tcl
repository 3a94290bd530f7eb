# usage: yosys -c synth/synth.tcl -- -rtl FILE -top MODULE [-out FILE] [-stat FILE] [-liberty FILE]
#     [-half-adder CELL|none] [-report FILE]
# without -half-adder the chain takes the half adder that the report's half-adder study picks

set options [dict create \
    rtl {} \
    top {} \
    out {} \
    stat {} \
    liberty build/lib/ivhalf__tt_025C_3v30.lib \
    half-adder {} \
    report build/report/comparison.rst]
set inverter ivhalf__inv_1
set buffer {ivhalf__buf_2 A X}
set tie {ivhalf__conb_1 HI LO}
set never {ivhalf__tap_1 ivhalf__fill_1}
set synth_folder [file dirname [file normalize [info script]]]

proc fail {message} {
    error "synth: $message"
}

# options
source [file join $synth_folder .. report options.tcl]
if {[catch {report::parse_options $options $argv 0} parsed]} {
    fail $parsed
}
set options [lindex $parsed 0]
foreach key {rtl top} {
    if {[dict get $options $key] eq ""} {
        fail "-$key is required"
    }
}
set top [dict get $options top]
set liberty [dict get $options liberty]
foreach path [concat [dict get $options rtl] [list $liberty]] {
    if {![file isfile $path]} {
        fail "no such file $path"
    }
}
set out [dict get $options out]
if {$out eq ""} {
    set out build/synth/$top.v
}
set stat [dict get $options stat]
if {$stat eq ""} {
    set stat [file rootname $out].stat
}

# the pick is read by the same code that checks the modules against it
set half_adder [dict get $options half-adder]
if {$half_adder eq ""} {
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    set reader "import sys; sys.path.insert(0, sys.argv\[1\]); import picks\ntry:\n    print(picks.read_pick(sys.argv\[2\]))\nexcept picks.PickError as error:\n    sys.exit(str(error))"
    if {[catch {exec $python -c $reader [file join $synth_folder .. checks] [dict get $options report]} half_adder]} {
        fail "no half adder picked: $half_adder"
    }
    set half_adder [string trim $half_adder]
}

# library
yosys read_liberty -lib $liberty
foreach cell [concat [list $inverter $half_adder] [lindex $buffer 0] [lindex $tie 0]] {
    if {$cell eq "none"} {
        continue
    }
    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*$} $cell]} {
        fail "'$cell' is not a cell name"
    }
    yosys select -assert-any =$cell
}
if {$half_adder ne "none"} {
    foreach pin {A B S CO} {
        yosys select -assert-any =$half_adder/$pin
    }
}
set dont_use [concat {*}[lmap cell $never {list -dont_use $cell}]]

# elaboration
foreach path [dict get $options rtl] {
    yosys read_verilog -noautowire $path
}
yosys hierarchy -check -top $top
yosys proc
yosys flatten -noscopeinfo
yosys opt_expr
yosys opt_clean
yosys opt -nodffe -nosdff
yosys wreduce
yosys opt_clean

# increments onto the half-adder chain, before alumacc turns every $add into an $alu
if {$half_adder ne "none"} {
    yosys techmap -D HALF_ADDER=$half_adder -D INVERTER=$inverter -map [file join $synth_folder increment.v] t:\$add
    yosys hierarchy -check -top $top
}

# generic synthesis, then the library
yosys synth -top $top -run coarse:
yosys dfflibmap -liberty $liberty {*}$dont_use
yosys opt
yosys abc -liberty $liberty {*}$dont_use
yosys opt_clean
yosys hilomap -hicell [lindex $tie 0] [lindex $tie 1] -locell [lindex $tie 0] [lindex $tie 2]

# an output that carries an input or another output gets its own driver
yosys splitnets
yosys opt_clean -purge
yosys insbuf -buf {*}$buffer
yosys opt_clean

# every cell must be a library cell, and none of the cells that are never mapped
yosys hierarchy -check -top $top
yosys select -assert-none t:\$*
foreach cell $never {
    yosys select -assert-none t:$cell
}
yosys check -assert

file mkdir [file dirname $out] [file dirname $stat]
yosys write_verilog -noattr -noexpr $out
yosys tee -q -o $stat stat -liberty $liberty
