# otl12t_block: floorplan, taps, power grid, placement and routing with otl12t cells only
# Run by make block: openroad -exit -no_init block/flow.tcl, with the variables below in the environment.

foreach name {TECH_LEF SITE_LEF CELL_LEFS LIBERTY NETLIST TOP OUT TAP_CELL TAP_PITCH CORE_WIDTH CORE_ROWS} {
    if {![info exists ::env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set out $::env(OUT)
file mkdir $out

# views
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set block [ord::get_db_block]
set netlist_cells [llength [$block getInsts]]

# floorplan on whole rows and sites, one row and five sites of margin for the pins
set row_height 4.08
set x_margin 2.30
set y_margin $row_height
set core_top [expr {$y_margin + $::env(CORE_ROWS) * $row_height}]
set core_right [expr {$x_margin + $::env(CORE_WIDTH)}]
initialize_floorplan -site unit12t \
    -die_area [list 0 0 [expr {$core_right + $x_margin}] [expr {$core_top + $y_margin}]] \
    -core_area [list $x_margin $y_margin $core_right $core_top]

# routing tracks of the kit's technology LEF
make_tracks li1 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.17 -y_pitch 0.34
make_tracks met1 -x_offset 0.17 -x_pitch 0.34 -y_offset 0.17 -y_pitch 0.34
make_tracks met2 -x_offset 0.23 -x_pitch 0.46 -y_offset 0.23 -y_pitch 0.46
make_tracks met3 -x_offset 0.34 -x_pitch 0.68 -y_offset 0.34 -y_pitch 0.68
make_tracks met4 -x_offset 0.46 -x_pitch 0.92 -y_offset 0.46 -y_pitch 0.92
make_tracks met5 -x_offset 1.70 -x_pitch 3.40 -y_offset 1.70 -y_pitch 3.40

# Taps at both ends of every row and in a checkerboard between. tapcell's distance is
# half the in-row pitch, so the template's pitch is halved here.
tapcell -distance [expr {$::env(TAP_PITCH) / 2.0}] \
    -tapcell_master $::env(TAP_CELL) -endcap_master $::env(TAP_CELL)
set taps [expr {[llength [$block getInsts]] - $netlist_cells}]

# power: met1 rails under every row, met4 straps
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect
set_voltage_domain -name CORE -power VPWR -ground VGND
define_pdn_grid -name grid -voltage_domains CORE -pins met4
add_pdn_stripe -grid grid -layer met1 -width 0.48 -followpins
add_pdn_stripe -grid grid -layer met4 -width 1.6 -pitch 13.8 -offset 4.6
add_pdn_connect -grid grid -layers {met1 met4}
pdngen

# pins and placement
place_pins -hor_layers met3 -ver_layers met2 -min_distance 1.38
global_placement -density 0.6 -skip_initial_place
detailed_placement
check_placement -verbose
optimize_mirroring

# utilisation of logic and taps, before fill
proc cell_area {block} {
    set total 0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        set total [expr {$total + double([$master getWidth]) * [$master getHeight]}]
    }
    return $total
}
set core [ord::get_db_core]
set utilisation [expr {100.0 * [cell_area $block] / (double([$core dx]) * [$core dy])}]

# routing
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2
global_route -allow_congestion -verbose
detailed_route -output_drc $out/route_drc.rpt -verbose 1
set violations [detailed_route_num_drvs]

# fill every gap with taps, which carry full bands and rails
filler_placement $::env(TAP_CELL)
check_placement -verbose

# antenna check on the LEF antenna areas
set antennas [check_antennas -verbose]

# figures for CI
report_wire_length -net * -detailed_route -file $out/wire_length.csv
set wire 0.0
set lengths [open $out/wire_length.csv]
gets $lengths
while {[gets $lengths line] >= 0} {
    set wire [expr {$wire + [lindex $line 2]}]
}
close $lengths
set fill [expr {[llength [$block getInsts]] - $netlist_cells - $taps}]
puts "block: cells $netlist_cells from the netlist, $taps taps, $fill fill"
puts "block: rows [llength [$block getRows]]"
puts "block: utilisation [format %.1f $utilisation]% of the core before fill"
puts "block: wire length [format %.1f $wire] um"
puts "block: detail-route violations $violations"
puts "block: antenna violations $antennas"

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v

if {$violations != 0 || $antennas != 0} {
    puts stderr "flow: $violations detail-route violations, $antennas antenna violations"
    exit 1
}
