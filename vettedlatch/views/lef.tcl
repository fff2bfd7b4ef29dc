set cell $::env(CELL)
set gds $::env(GDS)
set out $::env(LEF)
set directions $::env(DIRECTIONS)

gds readonly true
gds read $gds
load $cell
select top cell
set scale [cif scale out]
set box [property FIXED_BBOX]
if {$box eq ""} {
    error "$cell has no prBoundary, so its LEF size is unknown"
}
property LEFclass CORE
property LEFsite CoreSite
property LEFsymmetry "X Y"

set index [port first]
while {$index != -1} {
    set name [port $index name]
    if {![dict exists $directions $name]} {
        error "pin $name of $cell has no direction"
    }
    set direction [dict get $directions $name]
    port $index class $direction
    switch $name {
        VDD { port $index use power; port $index shape abutment }
        VSS { port $index use ground; port $index shape abutment }
        default { port $index use signal }
    }
    set index [port $index next]
}

lef write $out -pinonly
quit -noprompt
