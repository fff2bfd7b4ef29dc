set platform $::env(PIN_ACCESS_PLATFORM)

proc record {args} {
    puts "PA [join $args { }]"
}

set_thread_count 1

# design
read_lef $::env(PIN_ACCESS_TECH_LEF)
foreach lef $::env(PIN_ACCESS_LEFS) {
    read_lef $lef
}
read_def $::env(PIN_ACCESS_DEF)

# tracks and layers of the flow
source $platform/make_tracks.tcl
source $platform/fastroute.tcl

add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set block [ord::get_db_block]
set tech [ord::get_db_tech]
set grid [$block findTrackGrid [$tech findLayer Metal2]]
if {$grid eq "NULL"} {
    error "make_tracks.tcl made no Metal2 tracks"
}
lassign [$grid getGridPatternX 0] origin count step
record dbu [$block getDbUnitsPerMicron]
record track Metal2 $origin $step [$grid getNumGridPatternsX]
foreach inst [$block getInsts] {
    lassign [$inst getLocation] x y
    record inst [$inst getName] [[$inst getMaster] getName] $x $y [$inst getOrient]
}

# signal pins and their nets
set iterms [dict create]
set nets [dict create]
foreach inst [$block getInsts] {
    foreach iterm [$inst getITerms] {
        if {[$iterm getSigType] in {POWER GROUND}} {
            continue
        }
        set key [$inst getName]/[[$iterm getMTerm] getName]
        dict set iterms $key $iterm
        dict set nets $key [$iterm getNet]
    }
}

# groups and their pin order
set groups [dict create]
set owners [dict create]
set handle [open $::env(PIN_ACCESS_GROUPS)]
foreach line [split [read $handle] "\n"] {
    if {[llength $line] == 0} {
        continue
    }
    set members [lrange $line 1 end]
    foreach key $members {
        if {![dict exists $iterms $key]} {
            error "group [lindex $line 0] names $key, which is no signal pin of the array"
        }
        dict set owners [lindex [split $key /] 0] [lindex $line 0]
    }
    dict set groups [lindex $line 0] $members
}
close $handle

proc connect_only {keys} {
    global iterms nets
    dict for {key iterm} $iterms {
        if {[$iterm getNet] ne "NULL"} {
            $iterm disconnect
        }
    }
    foreach key $keys {
        set net [dict get $nets $key]
        if {$net ne "NULL"} {
            [dict get $iterms $key] connect $net
        }
    }
}

# The router stops at the first cell it cannot access, so each attempt is caught and its
# messages are read back to learn which groups failed and which pins had no access point.
proc attempt {keys} {
    connect_only $keys
    record attempt begin [llength $keys]
    utl::teeStringBegin
    set failed [catch {pin_access}]
    set text [utl::teeStringEnd]
    record attempt end $failed
    return [list $failed $text]
}

proc blamed {text} {
    global owners
    set named {}
    set points {}
    set listing 0
    foreach line [split $text "\n"] {
        set instance ""
        if {[regexp {DRT-0073\] No access point for (\S+) } $line -> term]
            || [regexp {DRT-0086\] Term (\S+) } $line -> term]} {
            lappend points $term
            set instance [lindex [split $term /] 0]
        } elseif {[regexp {DRT-0087\] No valid pattern for unique instance (\S+),} $line -> instance]} {
            set listing 0
        } elseif {[string match {*DRT-0085*} $line]} {
            set listing 1
        } elseif {$listing && [dict exists $owners [string trim $line]]} {
            set instance [string trim $line]
        } else {
            set listing 0
        }
        if {[dict exists $owners $instance]} {
            lappend named [dict get $owners $instance]
        }
    }
    return [list [lsort -unique $named] $points]
}

# Pins of the failing groups join one at a time, all groups in step, and a pin with
# which the router finds no access pattern for its group is refused and left out.
proc settle {failing} {
    global groups settled refused
    set queue [dict create]
    set kept [dict create]
    foreach owner $failing {
        dict set queue $owner [dict get $groups $owner]
        dict set kept $owner {}
    }
    while {[dict size $queue] > 0} {
        set keys {}
        dict for {owner pending} $queue {
            lappend keys {*}[dict get $kept $owner] [lindex $pending 0]
        }
        lassign [attempt $keys] failed text
        if {$failed} {
            lassign [blamed $text] blamed_owners points
            set named {}
            foreach owner $blamed_owners {
                if {[dict exists $queue $owner]} {
                    lappend named $owner
                }
            }
            if {[llength $named] == 0} {
                error "pin access failed in no group it names"
            }
        } else {
            set named {}
        }
        foreach owner [dict keys $queue] {
            set pending [dict get $queue $owner]
            set head [lindex $pending 0]
            if {!$failed} {
                dict lappend kept $owner $head
            } elseif {$owner in $named} {
                dict set refused $head [expr {$head in $points ? "point" : "pattern"}]
            } else {
                continue
            }
            if {[llength $pending] > 1} {
                dict set queue $owner [lrange $pending 1 end]
            } else {
                dict unset queue $owner
            }
        }
    }
    foreach owner $failing {
        dict set settled $owner [dict get $kept $owner]
    }
}

# access points
set settled [dict create]
set refused [dict create]
while {1} {
    set keys {}
    dict for {owner members} $groups {
        lappend keys {*}[expr {[dict exists $settled $owner] ? [dict get $settled $owner] : $members}]
    }
    lassign [attempt $keys] failed text
    if {!$failed} {
        break
    }
    set failing {}
    foreach owner [lindex [blamed $text] 0] {
        if {[dict exists $settled $owner]} {
            error "pin access still fails in group $owner after its refused pins were left out"
        }
        lappend failing $owner
    }
    if {[llength $failing] == 0} {
        error "pin access failed in no group it names"
    }
    settle $failing
}
set access [dict create]
foreach key $keys {
    dict set access $key [llength [[dict get $iterms $key] getPrefAccessPoints]]
}

# routing on the access points found above
global_route
detailed_route -no_pin_access -output_drc $::env(PIN_ACCESS_DRC) -droute_end_iter $::env(PIN_ACCESS_ITERATIONS) -verbose 1
record violations [detailed_route_num_drvs]

# Every segment and via of a routed net as a box on its layer. The detailed router writes
# each of them as a path of its own, but junctions are followed all the same. Patches are
# left out, as they only add area at a via or wire end that is already counted.
proc wire_boxes {decoder net} {
    set boxes {}
    set wire [$net getWire]
    if {$wire eq "NULL"} {
        return $boxes
    }
    $decoder begin $wire
    set layer ""
    set point {}
    set points [dict create]
    while {1} {
        set code [$decoder next]
        if {$code == $::odb::dbWireDecoder_END_DECODE} {
            break
        }
        if {$code == $::odb::dbWireDecoder_PATH} {
            set layer [[$decoder getLayer] getName]
            set point {}
        } elseif {$code in [list $::odb::dbWireDecoder_JUNCTION $::odb::dbWireDecoder_SHORT $::odb::dbWireDecoder_VWIRE]} {
            set layer [[$decoder getLayer] getName]
            set point [dict get $points [$decoder getJunctionValue]]
        } elseif {$code in [list $::odb::dbWireDecoder_POINT $::odb::dbWireDecoder_POINT_EXT]} {
            set next [lrange [$decoder getPoint] 0 1]
            dict set points [$decoder getJunctionId] $next
            if {$point ne {}} {
                lassign $point x1 y1
                lassign $next x2 y2
                lappend boxes [list $layer [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] \
                    [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
            }
            set point $next
        } elseif {$code in [list $::odb::dbWireDecoder_VIA $::odb::dbWireDecoder_TECH_VIA]} {
            if {$code == $::odb::dbWireDecoder_VIA} {
                set via [$decoder getVia]
            } else {
                set via [$decoder getTechVia]
            }
            set bottom [[$via getBottomLayer] getName]
            set top [[$via getTopLayer] getName]
            lassign $point x y
            lappend boxes [list $bottom $x $y $x $y] [list $top $x $y $x $y]
            set layer [expr {$layer eq $bottom ? $top : $bottom}]
        }
    }
    return $boxes
}

proc touches {iterm boxes} {
    foreach geometry [$iterm getGeometries] {
        lassign $geometry layer rect
        set name [$layer getName]
        foreach box $boxes {
            lassign $box box_layer left bottom right top
            if {$box_layer eq $name && $left <= [$rect xMax] && $right >= [$rect xMin]
                && $bottom <= [$rect yMax] && $top >= [$rect yMin]} {
                return 1
            }
        }
    }
    return 0
}

# pin records
set decoder [odb::new_dbWireDecoder]
set boxes [dict create]
dict for {key iterm} $iterms {
    lassign [split $key /] inst pin
    set wired [dict get $nets $key]
    set net_name [expr {$wired eq "NULL" ? "-" : [$wired getName]}]
    set net [$iterm getNet]
    if {[dict exists $refused $key]} {
        record pin $inst $pin $net_name 0 [dict get $refused $key] -
        continue
    }
    if {$net eq "NULL"} {
        record pin $inst $pin $net_name 0 - -
        continue
    }
    set others [expr {[llength [$net getITerms]] - 1}]
    if {$others == 0} {
        set connected alone
    } else {
        if {![dict exists $boxes $net_name]} {
            dict set boxes $net_name [wire_boxes $decoder $net]
        }
        set connected [expr {[touches $iterm [dict get $boxes $net_name]] ? "yes" : "no"}]
    }
    record pin $inst $pin $net_name [dict get $access $key] - $connected
}
record end
