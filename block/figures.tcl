# counts behind the routed block's checks and printed figures

# rows whose cells' widths do not add up to the row's width
proc row_shortfalls {block} {
    set found {}
    foreach row [$block getRows] {
        set box [$row getBBox]
        set covered 0
        foreach inst [$block getInsts] {
            set place [$inst getBBox]
            if {[$place yMin] == [$box yMin] && [$place xMin] >= [$box xMin] && [$place xMin] < [$box xMax]} {
                incr covered [[$inst getMaster] getWidth]
            }
        }
        if {$covered != [$box dx]} {
            lappend found "[$row getName] has [$box dx] dbu and $covered dbu of cells"
        }
    }
    return $found
}

# supply pins of every instance that are on no net
proc floating_supplies {block} {
    set floating 0
    foreach inst [$block getInsts] {
        foreach iterm [$inst getITerms] {
            if {[[$iterm getMTerm] getSigType] in {POWER GROUND} && [$iterm getNet] eq "NULL"} {
                incr floating
            }
        }
    }
    return $floating
}

# instances of each master named
proc count_masters {block masters} {
    set counts [dict create]
    foreach master $masters {
        dict set counts $master 0
    }
    foreach inst [$block getInsts] {
        set master [[$inst getMaster] getName]
        if {[dict exists $counts $master]} {
            dict incr counts $master
        }
    }
    return $counts
}

# via cuts per cut layer, on the signal nets' wires and on the power grid's special wires
proc via_cuts {block special} {
    set counts [dict create]
    set decoder [odb::dbWireDecoder]
    foreach net [$block getNets] {
        if {[$net isSpecial] != $special} {
            continue
        }
        set vias {}
        if {$special} {
            foreach swire [$net getSWires] {
                foreach box [$swire getWires] {
                    if {[$box isVia]} {
                        set via [$box getTechVia]
                        lappend vias [expr {$via == "NULL" ? [$box getBlockVia] : $via}]
                    }
                }
            }
        } elseif {[set wire [$net getWire]] != "NULL"} {
            $decoder begin $wire
            while {[set step [$decoder next]] != $odb::dbWireDecoder_END_DECODE} {
                if {$step == $odb::dbWireDecoder_TECH_VIA} {
                    lappend vias [$decoder getTechVia]
                } elseif {$step == $odb::dbWireDecoder_VIA} {
                    lappend vias [$decoder getVia]
                }
            }
        }
        foreach via $vias {
            foreach box [$via getBoxes] {
                set layer [$box getTechLayer]
                if {[$layer getType] == "CUT"} {
                    dict incr counts [$layer getName]
                }
            }
        }
    }
    return $counts
}

# the cuts between two routing layers, mcon up
proc cut_layers {} {
    set found {}
    foreach layer [[ord::get_db_tech] getLayers] {
        set below [$layer getLowerLayer]
        if {[$layer getType] == "CUT" && $below != "NULL" && [$below getType] == "ROUTING"} {
            lappend found [$layer getName]
        }
    }
    return $found
}

# as 'mcon 118, via 104, ...', every such layer named
proc format_cuts {counts} {
    set fields {}
    foreach layer [cut_layers] {
        lappend fields "$layer [expr {[dict exists $counts $layer] ? [dict get $counts $layer] : 0}]"
    }
    return [join $fields ", "]
}
