# Fine capacitor array

# Geometry in nanometres
set pitch 4000
set plate 3730
set half_plate [expr {$plate / 2}]
set channel 7000
set inner [expr {$channel / 2 + $half_plate}]
# The ring columns sit 4.8 um out, so that the straps of column 0 can cover its outer plate edge
# as they do between any two units, and still clear the dummies' TopMetal1 by 1.64 um.
set ring_x [expr {$inner + 7 * $pitch + 4800}]
set ring_y [expr {4 * $pitch + $pitch / 2}]
set strip 1640
set half_strip [expr {$strip / 2}]
set via_offset 1375
set track_width 200
set line_width 300
set line_bottom -21500
set shield_x [expr {$channel / 2 + 1000}]
set spine_top [expr {$ring_y + $half_plate + 1000}]
set output [expr {[info exists ::env(LAYOUT_GDS)] ? $::env(LAYOUT_GDS) : "build/layout/fine_array.gds"}]

# Quadrant map, outer row first and outer column first. S is the site of bit 0, bit 1 or the spare.
set quadrant {
    {6 5 6 4 6 5 6 3}
    {5 6 4 6 5 6 3 6}
    {6 4 6 5 6 2 6 5}
    {S 6 5 6 4 6 5 6}
}

proc um {value} {
    return [format "%.3fum" [expr {$value / 1000.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc site_x {side column} {
    global inner pitch
    return [expr {$side * ($inner + (7 - $column) * $pitch)}]
}

proc site_y {row} {
    global pitch
    return [expr {(2 * $row - 7) * $pitch / 2}]
}

# Keep the tracks clear of the row strap above them, so that no track sees VG through a gap
proc track_y {row bit} {
    set rank [lsearch [row_bits $row] [expr {max($bit, 1)}]]
    return [expr {[site_y $row] + [lindex {-1550 -1100 1100 1550} $rank]}]
}

# Bits 0 and 1 share a track position in rows 3 and 4, so bit 1's line must lie left of bit 0's
proc line_x {bit} {
    return [expr {(3 - $bit) * 600}]
}

# Bit of a core site, or "spare"
proc site_bit {side column row} {
    global quadrant
    set level [expr {$row >= 4 ? 7 - $row : $row}]
    set bit [lindex $quadrant $level $column]
    if {$bit ne "S"} {
        return $bit
    }
    if {$row >= 4} {
        return [expr {$side < 0 ? 1 : 0}]
    }
    return [expr {$side < 0 ? "spare" : 1}]
}

# Bits of a row, with bits 0 and 1 on one track position
proc row_bits {row} {
    set bits {}
    foreach side {-1 1} {
        for {set column 0} {$column < 8} {incr column} {
            set bit [site_bit $side $column $row]
            if {$bit ne "spare"} {
                lappend bits [expr {max($bit, 1)}]
            }
        }
    }
    return [lsort -unique $bits]
}

proc place_unit {x y name} {
    global unit_cell half_plate
    box position [um [expr {$x - $half_plate}]] [um [expr {$y - $half_plate}]]
    getcell $unit_cell
    identify $name
}

# Make the unit with the kit's generator
drc off
load fine_array
box 0 0 0 0
magic::gencell sg13g2::cap_cmim prototype w 2.53 l 2.53
set unit_cell [lindex [cellname list children fine_array] 0]
select cell prototype
delete
select clear

# Place the core units and collect each bit's via sites
array set count {}
array set reach {}
foreach side {-1 1} {
    for {set row 0} {$row < 8} {incr row} {
        for {set column 0} {$column < 8} {incr column} {
            set bit [site_bit $side $column $row]
            set x [site_x $side $column]
            set y [site_y $row]
            if {$bit eq "spare"} {
                place_unit $x $y D_spare
                continue
            }
            if {![info exists count($bit)]} {
                set count($bit) 0
            }
            place_unit $x $y C${bit}_$count($bit)
            incr count($bit)
            lappend reach($bit,$side,$row) [expr {$x + $side * $via_offset}]
        }
    }
}

# Check the unit counts
for {set bit 0} {$bit < 7} {incr bit} {
    if {$count($bit) != (1 << $bit)} {
        error "bit $bit has $count($bit) units"
    }
}

# Place the dummy ring
set dummies 0
set ring_columns [list [expr {-$ring_x}] $ring_x]
foreach side {-1 1} {
    for {set column 0} {$column < 8} {incr column} {
        lappend ring_columns [site_x $side $column]
    }
}
foreach x $ring_columns {
    foreach y [list [expr {-$ring_y}] $ring_y] {
        place_unit $x $y D_$dummies
        incr dummies
    }
}
for {set row 0} {$row < 8} {incr row} {
    foreach x [list [expr {-$ring_x}] $ring_x] {
        place_unit $x [site_y $row] D_$dummies
        incr dummies
    }
}
puts "placed [array size count] bits and [expr {$dummies + 1}] dummies"

# Drop each unit's bottom plate to its bit's track
foreach key [array names reach] {
    lassign [split $key ,] bit side row
    set y [track_y $row $bit]
    foreach x $reach($key) {
        square metal4 $x $y 400
        square via4 $x $y 200
        square via3 $x $y 200
    }
}

# Run the tracks into the channel
foreach key [array names reach] {
    lassign [split $key ,] bit side row
    set y [track_y $row $bit]
    set far [expr {$side < 0 ? [tcl::mathfunc::min {*}$reach($key)] : [tcl::mathfunc::max {*}$reach($key)]}]
    set end [expr {[line_x $bit] - $side * 150}]
    rect metal3 [expr {$far + $side * 150}] [expr {$y - $track_width / 2}] $end [expr {$y + $track_width / 2}]
    square via2 [line_x $bit] $y 200
    if {![info exists top($bit)] || $y > $top($bit)} {
        set top($bit) $y
    }
}

# Draw the bit lines down the channel
for {set bit 0} {$bit < 7} {incr bit} {
    set x [line_x $bit]
    rect metal2 [expr {$x - $line_width / 2}] $line_bottom [expr {$x + $line_width / 2}] [expr {$top($bit) + 150}]
}

# Shield the channel on Metal4
set shield_top [expr {$ring_y + 500}]
rect metal4 [expr {-$shield_x}] [expr {-$shield_top}] $shield_x $shield_top
foreach y [list [expr {-$ring_y}] $ring_y] {
    for {set x -4000} {$x <= 4000} {incr x 800} {
        square via4 $x $y 200
    }
}

# Cover the tracks under every gap between plates, where the row straps would see them
foreach side {-1 1} {
    for {set column 0} {$column < 7} {incr column} {
        set x [expr {[site_x $side $column] - $side * $pitch / 2}]
        rect metal4 [expr {$x - 200}] [expr {-$ring_y - 300}] [expr {$x + 200}] [expr {$ring_y + 300}]
        foreach y [list [expr {-$ring_y}] $ring_y] {
            square via4 $x $y 200
        }
    }
}

# Give the inner columns a neighbouring plate on VSS, as every other unit has
set core_top [expr {[site_y 7] + $half_plate}]
foreach side {-1 1} {
    set edge [expr {$side * ($channel / 2 - 270)}]
    rect metal5 $edge [expr {-$core_top}] [expr {$edge - $side * 1500}] $core_top
    for {set row 0} {$row < 7} {incr row} {
        square via4 [expr {$edge - $side * 750}] [expr {[site_y $row] + $pitch / 2}] 200
    }
}

# Join the dummy ring on Metal5 and TopMetal1
set outer [expr {$ring_x + $half_plate}]
foreach x [list [expr {-$ring_x}] $ring_x] {
    rect metal5 [expr {$x - $half_plate}] [expr {-$ring_y - $half_plate}] [expr {$x + $half_plate}] [expr {$ring_y + $half_plate}]
    rect metal6 [expr {$x - $half_strip}] [expr {-$ring_y - $half_strip}] [expr {$x + $half_strip}] [expr {$ring_y + $half_strip}]
}
foreach y [list [expr {-$ring_y}] $ring_y] {
    rect metal5 [expr {-$outer}] [expr {$y - $half_plate}] $outer [expr {$y + $half_plate}]
}
set gap [expr {$half_strip + $strip}]
rect metal6 [expr {-$ring_x}] [expr {-$ring_y - $half_strip}] $ring_x [expr {-$ring_y + $half_strip}]
rect metal6 [expr {-$ring_x}] [expr {$ring_y - $half_strip}] [expr {-$gap}] [expr {$ring_y + $half_strip}]
rect metal6 $gap [expr {$ring_y - $half_strip}] $ring_x [expr {$ring_y + $half_strip}]

# Tie the ring's top plates to its bottom plates beside the channel
set via_x [expr {$gap + 630}]
foreach x [list [expr {-$via_x}] $via_x] {
    foreach y [list [expr {-$ring_y}] $ring_y] {
        square via5 $x $y 620
    }
}

# Tie the spare unit to the ring
set spare_x [site_x -1 0]
set spare_y [site_y 3]
rect metal5 [expr {-$ring_x}] [expr {$spare_y - 1000}] $spare_x [expr {$spare_y + 1000}]
rect metal6 [expr {-$ring_x}] [expr {$spare_y - $half_strip}] $spare_x [expr {$spare_y + $half_strip}]

# Strap the top plates along the rows to the VG spine
for {set row 0} {$row < 8} {incr row} {
    set y [site_y $row]
    foreach side {-1 1} {
        set start [expr {[site_x $side 0] + $side * $pitch / 2}]
        if {[site_bit $side 0 $row] eq "spare"} {
            set start [site_x $side 1]
        }
        rect metal6 $start [expr {$y - $half_strip}] 0 [expr {$y + $half_strip}]
    }
}
rect metal6 [expr {-$half_strip}] [expr {[site_y 0] - $half_strip}] $half_strip $spine_top

# Label the ports
rect metal6 [expr {-$half_strip}] [expr {$spine_top - 500}] $half_strip $spine_top
label VG FreeSans 0.5um 0 0 0 c metal6
port make
for {set bit 0} {$bit < 7} {incr bit} {
    set x [line_x $bit]
    rect metal2 [expr {$x - $line_width / 2}] $line_bottom [expr {$x + $line_width / 2}] [expr {$line_bottom + 500}]
    label B$bit FreeSans 0.2um 0 0 0 c metal2
    port make
}
rect metal5 [expr {-$outer}] [expr {-$ring_y - $half_plate}] [expr {-$outer + 1000}] [expr {-$ring_y - $half_plate + 1000}]
label VSS FreeSans 0.5um 0 0 0 c metal5
port make

# Write the layout
file mkdir [file dirname $output]
select top cell
gds write $output
puts "wrote $output"
quit -noprompt
