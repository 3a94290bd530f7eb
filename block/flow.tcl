set out build/block
set tech_lef $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef
set liberty build/lib/ivhalf__tt_025C_3v30.lib
set tap ivhalf__tap_1

set_thread_count 2

read_lef $tech_lef
read_lef lef/ivhalf_site.lef
foreach lef [lsort [glob build/lef/ivhalf__*.lef]] {
    read_lef $lef
}
read_liberty $liberty
read_verilog modules/ivhalf_fa38.v
read_verilog modules/ivhalf_cmp42.v
read_verilog build/synth/counter.v
read_verilog block/ivhalf_block.v
link_design ivhalf_block

# floorplan
# the core starts on the 0.48 um site grid and one row above the die edge
# (11 met1 pitches), so track offsets taken from the die origin hold in every row
initialize_floorplan -site ivhalf_site \
    -die_area {0 0 80.64 81.40} \
    -core_area {1.92 4.07 78.72 77.33}

make_tracks li1  -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met1 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met2 -x_offset 0.24 -x_pitch 0.48 -y_offset 0.185 -y_pitch 0.37
make_tracks met3 -x_offset 0.24 -x_pitch 0.96 -y_offset 0.185 -y_pitch 0.74
make_tracks met4 -x_offset 0.48 -x_pitch 0.96 -y_offset 0.555 -y_pitch 1.11
make_tracks met5 -x_offset 1.68 -x_pitch 3.36 -y_offset 1.665 -y_pitch 3.33

# taps and end caps
# tapcell sets inner-row taps twice the distance apart and outer-row taps one
# distance apart, each snapped down to the site grid. At 7 um no cell is more
# than about 7 um from a tap in its own row, half the 15 um rule; the distance
# grows only when the widest row cell would not fit between inner-row taps.
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
set site [[lindex [[ord::get_db_block] getRows] 0] getSite]
set site_width [expr {[$site getWidth] / double($dbu)}]
set widest_sites 0
foreach library [[ord::get_db] getLibs] {
    foreach master [$library getMasters] {
        if {[$master getSite] eq "NULL" || [[$master getSite] getName] ne [$site getName]} {
            continue
        }
        set sites [expr {[$master getWidth] / [$site getWidth]}]
        if {$sites > $widest_sites} {
            set widest_sites $sites
            set widest [$master getName]
        }
    }
}
# a quarter site over the least distance, so that snapping keeps the gap
set distance [expr {max(7.0, ($widest_sites + 1.5) * $site_width / 2.0)}]
set inner_gap [expr {int(floor(2.0 * $distance / $site_width + 1e-9)) - 1}]
puts [format "taps: distance %.2f um, inner-row gap %d sites for the widest row cell %s of %d sites" \
    $distance $inner_gap $widest $widest_sites]
tapcell -tapcell_master $tap -endcap_master $tap -distance $distance

# power grid
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern .* -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern .* -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name Core -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains Core -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.51 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.44 -offset 5.76
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pins, inputs west and outputs east
set_io_pin_constraint -direction input -region left:*
set_io_pin_constraint -direction output -region right:*
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1

# placement
global_placement -density 0.6
detailed_placement
# every gap is filled, because a gap of one to four sites breaks nwell.2a or
# the HV n-well spacing
filler_placement ivhalf__fill_1
check_placement -verbose

# routing
set_routing_layers -signal met1-met3
set_global_routing_random -seed 1
global_route
detailed_route -or_seed 1 \
    -output_drc $out/route_drc.rpt
if {[file size $out/route_drc.rpt] > 0} {
    error "detailed routing left violations, listed in $out/route_drc.rpt"
}
check_antennas

write_db $out/final.odb
write_def $out/final.def
write_verilog $out/final.v
