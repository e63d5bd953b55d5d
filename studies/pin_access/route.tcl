# Pin-access study block: pin access, global and detailed routing of the case cells
# Run by python3 -m studies.pin_access as openroad -exit -no_init route.tcl, with the variables below set.

foreach name {TECH_LEF SITE_LEF CELL_LEFS DEF EDITED_PINS OUT} {
    if {![info exists ::env($name)]} {
        puts stderr "route: $name is not set"
        exit 1
    }
}
set out $::env(OUT)
source [file join [file dirname [info script]] .. .. block grid.tcl]

# views
read_lef $::env(TECH_LEF)
read_lef $::env(SITE_LEF)
foreach lef $::env(CELL_LEFS) {
    read_lef $lef
}
read_def $::env(DEF)
set block [ord::get_db_block]
set_thread_count 1

# tracks and power, as in block/flow.tcl
otl12t_tracks
otl12t_power

place_pins -hor_layers met3 -ver_layers met2 -min_distance 1 -min_distance_in_tracks
set_routing_layers -signal met1-met4
set_global_routing_layer_adjustment met1-met4 0.2

# Pin access stops with an error after trying every cell: DRT-0073 names each pin
# it cannot reach, DRT-0085 each cell whose pins it cannot reach together. We
# disconnect those pins (for DRT-0085 the cell's edited pin first) and run it
# again, so that one run judges every pin. Each round disconnects a pin.
set edited {}
foreach item $::env(EDITED_PINS) {
    lassign [split $item /] inst term
    dict set edited $inst $term
}
set rounds [llength [$block getITerms]]
for {set round 1} {$round <= $rounds} {incr round} {
    set text ""
    if {![catch {tee -variable text {pin_access -verbose 1}} error]} {
        break
    }
    set pins [regexp -all -inline {No access point for (\S+)/(\S+) \(} $text]
    set cells [regexp -all -inline {Valid access pattern combination not found for\s+(\S+)} $text]
    if {$pins eq "" && $cells eq ""} {
        puts stderr "route: pin access failed in round $round with no pin or cell named: $error"
        exit 1
    }
    foreach {all inst term} $pins {
        set iterm [$block findITerm "$inst/$term"]
        if {$iterm eq "NULL"} {
            puts stderr "route: pin access names $inst/$term, which the block does not hold"
            exit 1
        }
        puts "route: no access point: $inst $term round $round"
        $iterm disconnect
    }
    foreach {all inst} $cells {
        set cell [$block findInst $inst]
        if {$cell eq "NULL" || ![dict exists $edited $inst]} {
            puts stderr "route: pin access names cell $inst, which is no case of the block"
            exit 1
        }
        set first [$block findITerm "$inst/[dict get $edited $inst]"]
        if {[$first getNet] ne "NULL"} {
            set iterms [list $first]
        } else {
            set iterms [$cell getITerms]
        }
        foreach iterm $iterms {
            set net [$iterm getNet]
            if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
                continue
            }
            puts "route: no access pattern: $inst [[$iterm getMTerm] getName] round $round"
            $iterm disconnect
        }
    }
}
if {$round > $rounds} {
    puts stderr "route: pin access did not finish in $rounds rounds"
    exit 1
}
puts "route: rounds of pin access $round"

# routing
global_route -allow_congestion
detailed_route -output_drc $out/route_drc.rpt -verbose 1
puts "route: detail-route violations [detailed_route_num_drvs]"

# access points of every connected signal pin, from its cell's origin
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE"} {
        continue
    }
    set origin [$inst getLocation]
    foreach iterm [$inst getITerms] {
        set net [$iterm getNet]
        if {$net eq "NULL" || [$net getSigType] ne "SIGNAL"} {
            continue
        }
        set points {}
        foreach point [$iterm getPrefAccessPoints] {
            lappend points [join [$point getPoint] ,]
        }
        puts "route: pin [$inst getName] [[$iterm getMTerm] getName] [$net getName] [$inst getOrient]\
              [join $origin ,] access [llength $points] [join $points { }]"
    }
}

write_def $out/route.def
puts "route: done"
