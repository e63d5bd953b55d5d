# otl12t_block: floorplan, taps, power grid, placement, routing and fill with otl12t cells only
# Run by make block: openroad -exit -no_init block/flow.tcl, with the variables below in the environment.

foreach name {TECH_LEF SITE_LEF CELL_LEFS LIBERTY NETLIST TOP OUT TAP_CELL FILL_CELLS TAP_PITCH CORE_WIDTH CORE_ROWS} {
    if {![info exists ::env($name)]} {
        puts stderr "flow: $name is not set"
        exit 1
    }
}
set out $::env(OUT)
file mkdir $out
source [file join [file dirname [info script]] grid.tcl]
source [file join [file dirname [info script]] figures.tcl]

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

otl12t_tracks

# Taps at both ends of every row and in a checkerboard between. tapcell's distance is
# half the in-row pitch, so the template's pitch is halved here.
tapcell -distance [expr {$::env(TAP_PITCH) / 2.0}] \
    -tapcell_master $::env(TAP_CELL) -endcap_master $::env(TAP_CELL)
set taps [expr {[llength [$block getInsts]] - $netlist_cells}]

otl12t_power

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

# fill every gap with the fill cells, widest first
filler_placement $::env(FILL_CELLS)
check_placement -verbose

# Fill placed after the power grid has its supply pins on no net until the
# global connections are applied again.
global_connect
set floating [floating_supplies $block]
if {$floating != 0} {
    puts stderr "flow: $floating supply pins are on no net after fill"
    exit 1
}

# the rows must be covered end to end, and fill must add no tap
set shortfalls [row_shortfalls $block]
if {[llength $shortfalls] != 0} {
    puts stderr "flow: rows not fully covered after fill: [join $shortfalls {; }]"
    exit 1
}

set fill_counts [count_masters $block $::env(FILL_CELLS)]
set fill [expr {[llength [$block getInsts]] - $netlist_cells - $taps}]
set fill_placed [tcl::mathop::+ {*}[dict values $fill_counts]]
set taps_after [dict get [count_masters $block [list $::env(TAP_CELL)]] $::env(TAP_CELL)]
if {$fill_placed != $fill || $taps_after != $taps} {
    puts stderr "flow: fill added $fill cells, $fill_placed of them fill cells, and the taps went from $taps to $taps_after"
    exit 1
}

# antenna check on the LEF antenna areas
set antennas [check_antennas -verbose]

# figures for CI
# A figure that cannot be read stops the flow, so that CI never prints a zero in its place.
proc unread {name} {
    puts stderr "flow: the $name could not be read"
    exit 1
}

report_wire_length -net * -detailed_route -file $out/wire_length.csv
set wire 0.0
set lengths [open $out/wire_length.csv]
gets $lengths
while {[gets $lengths line] >= 0} {
    if {[llength $line] != 4 || ![string is double -strict [lindex $line 2]]} {
        unread "wire length ($line)"
    }
    set wire [expr {$wire + [lindex $line 2]}]
}
close $lengths
if {$wire <= 0} {
    unread "wire length"
}
if {![string is integer -strict $violations]} {
    unread "detail-route violation count"
}
if {![string is integer -strict $antennas]} {
    unread "antenna violation count"
}
set signal_cuts [via_cuts $block 0]
set power_cuts [via_cuts $block 1]
if {[dict size $signal_cuts] == 0 || [dict size $power_cuts] == 0} {
    unread "via count"
}

set fill_fields {}
dict for {master count} $fill_counts {
    lappend fill_fields "$count $master"
}
puts "block: cells $netlist_cells from the netlist, $taps taps, $fill fill"
puts "block: fill [join $fill_fields {, }]"
puts "block: rows [llength [$block getRows]], each covered end to end"
puts "block: supply pins on no net $floating"
puts "block: utilisation [format %.1f $utilisation]% of the core before fill"
puts "block: wire length [format %.1f $wire] um"
puts "block: detail-route violations $violations"
puts "block: antenna violations $antennas"
puts "block: via cuts on signal nets: [format_cuts $signal_cuts]"
puts "block: via cuts on the power grid: [format_cuts $power_cuts]"

write_db $out/6_final.odb
write_def $out/6_final.def
write_verilog $out/6_final.v

if {$violations != 0 || $antennas != 0} {
    puts stderr "flow: $violations detail-route violations, $antennas antenna violations"
    exit 1
}
