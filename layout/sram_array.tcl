# ==============================================================================
# sram_array.tcl  16x16 bitcell array with replica and dummy columns
# ==============================================================================

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/sram_array.tcl

# ------------------------------------------------------------------------------
# Pitch and floorplan (um)
# ------------------------------------------------------------------------------

set rows     16
set columns  16
set width    2.60
set height   3.18

# strap columns: decoder side, between columns 7 and 8, before the replica
set strap_left   1.20
set strap_middle 1.20
set strap_right  1.50

# Metal2 tracks of a data cell: BL, the VSS shield, BLB. The shield keeps
# 0.4 um or more from each line, well over minimum space, because the
# restore after a write draws every fF of bitline to VSS from VDDP.
set bl_x     0.75
set shield_x 1.35
set blb_x    2.00

# poly word lines and the strap via stack, in cell coordinates
set wl_low  {0.24 0.37}
set wl_high {2.81 2.94}
set strap_via1 {1.29 1.49}
set strap_via2 {1.69 1.89}
set strap_m3   {1.64 1.94}

set output [expr {[info exists env(GDS)] ? $env(GDS) : "build/layout/sram_array.gds"}]

drc off
snap internal
cellname rename (UNNAMED) sram_array
load sram_array

# ------------------------------------------------------------------------------
# Painting helpers
# ------------------------------------------------------------------------------

# origin and mirror flags of the cell being painted
set ox 0.0
set oy 0.0
set mx 0
set my 0

proc um {value} { return "[format %.3f $value]um" }

proc paint_at {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc place {x y} {
    global ox oy mx my width height
    set gx [expr {$mx ? $ox + $width - $x : $ox + $x}]
    set gy [expr {$my ? $oy + $height - $y : $oy + $y}]
    return [list $gx $gy]
}

proc r {layer x1 y1 x2 y2} {
    lassign [place $x1 $y1] a b
    lassign [place $x2 $y2] c d
    paint_at $layer [expr {min($a,$c)}] [expr {min($b,$d)}] [expr {max($a,$c)}] [expr {max($b,$d)}]
}

proc column_x {column} {
    global strap_left strap_middle strap_right width
    set x [expr {$strap_left + $column * $width}]
    if {$column >= 8}  { set x [expr {$x + $strap_middle}] }
    if {$column >= 16} { set x [expr {$x + $strap_right}] }
    return $x
}

proc set_cell {row column} {
    global ox oy mx my height
    set ox [column_x $column]
    set oy [expr {$row * $height}]
    set mx [expr {$column % 2}]
    set my [expr {$row % 2}]
}

# ------------------------------------------------------------------------------
# Bitcell
# ------------------------------------------------------------------------------
# VSS edge at x = 0 (ptap and rail shared with the mirrored neighbour), VDDA
# edge at x = width (n-well, ntap and rail shared), BL contact on y = 0 and BLB
# contact on y = height, each shared with the mirrored row.
# kind: data, active (replica on RWL), cut (replica, unpowered), dummy

proc bitcell {kind} {
    global width height wl_low wl_high bl_x shield_x blb_x
    set w $width

    # wells and ties, the ptap implant sized for the pSD area rule
    r nwell 1.44 0 $w $height
    r psd -0.15 1.24 0.15 1.94
    r psc -0.08 1.51 0.08 1.67
    r nsd [expr {$w - 0.15}] 1.36 [expr {$w + 0.15}] 1.82
    r nsc [expr {$w - 0.08}] 1.51 [expr {$w + 0.08}] 1.67

    # NMOS strip: BL, access, q, pull-down, VSS, pull-down, qb, access, BLB
    r ndiff 0.60 -0.15 0.90 0.15
    r ndiff 0.675 0.15 0.825 0.55
    r ndiff 0.575 0.55 0.925 2.63
    r ndiff 0.675 2.63 0.825 3.03
    r ndiff 0.60 3.03 0.90 3.33

    # PMOS strip: q, pull-up, VDDA, pull-up, qb
    r pdiff 1.75 0.46 2.05 0.76
    r pdiff 1.825 0.76 1.975 1.44
    r pdiff 1.75 1.44 2.05 1.74
    r pdiff 1.825 1.74 1.975 2.42
    r pdiff 1.75 2.42 2.05 2.72

    # word line poly, cut at the replica's VDDA edge
    set end [expr {$kind eq "data" ? $w : $w - 0.12}]
    r poly 0 [lindex $wl_low 0] $end [lindex $wl_low 1]
    r poly 0 [lindex $wl_high 0] $end [lindex $wl_high 1]

    # gate qb (pull-down 0.13, pull-up 0.5) with its contact on track 2
    r poly 0.37 1.035 1.645 1.165
    r poly 1.645 0.85 2.155 1.35
    r poly 1.39 0.95 1.69 1.25
    # gate q with its contact on track 1
    r poly 0.37 2.015 1.645 2.145
    r poly 1.645 1.83 2.155 2.33
    r poly 1.05 1.93 1.35 2.23

    # contacts
    r ndc 0.67 -0.08 0.83 0.08
    r ndc 0.67 0.62 0.83 0.78
    r ndc 0.67 1.51 0.83 1.67
    r ndc 0.67 2.40 0.83 2.56
    r ndc 0.67 3.10 0.83 3.26
    r pdc 1.82 0.53 1.98 0.69
    r pdc 1.82 1.51 1.98 1.67
    r pdc 1.82 2.49 1.98 2.65
    r pc 1.12 2.00 1.28 2.16
    r pc 1.46 1.02 1.62 1.18

    # rails and supply stubs
    r metal1 -0.15 0 0.15 $height
    r metal1 0 1.51 0.88 1.67
    r metal1 [expr {$w - 0.15}] 0 [expr {$w + 0.15}] $height
    if {$kind in {data active}} {
        r metal1 1.82 1.46 $w 1.72
    } else {
        # unpowered: the pull-up sources go to q, which is tied to VSS
        r metal1 1.82 0.53 1.98 1.72
    }

    # storage nodes, q on track 1 and qb on track 2
    r metal1 0.62 0.53 2.03 0.78
    r metal1 1.12 0.53 1.28 2.21
    r metal1 0.62 2.40 2.03 2.65
    r metal1 1.46 0.97 1.62 2.65
    if {$kind ne "data"} {
        r metal1 0 0.53 0.62 0.78
    }

    # bitline contacts and vias; the data cell takes BLB past the shield track
    r metal1 0.59 -0.16 0.91 0.16
    r via1 0.65 -0.10 0.85 0.10
    switch $kind {
        data {
            r metal1 0.59 3.02 [expr {$blb_x + 0.15}] 3.34
            r via1 [expr {$blb_x - 0.10}] 3.08 [expr {$blb_x + 0.10}] 3.28
        }
        active {
            r metal1 0.59 3.02 $w 3.34
        }
        default {
            r metal1 0.59 3.02 1.40 3.34
            r via1 1.15 3.08 1.35 3.28
        }
    }

    # bitlines with the VSS shield between them; the shield reaches VSS at
    # the top bus, since the q node holds its Metal1 track inside the cell
    if {$kind eq "data"} {
        foreach x [list $bl_x $shield_x $blb_x] {
            r metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] [expr {$height + 0.15}]
        }
    }
}

# ------------------------------------------------------------------------------
# Word line strap: poly contacts on both gates of a row, Metal1 to Metal3
# ------------------------------------------------------------------------------

proc strap {row x {metal3 1}} {
    global ox oy mx my wl_low wl_high strap_via1 strap_via2 height
    set ox 0.0
    set oy [expr {$row * $height}]
    set mx 0
    set my [expr {$row % 2}]
    foreach gate [list $wl_low $wl_high] {
        set middle [expr {([lindex $gate 0] + [lindex $gate 1]) / 2}]
        r poly [expr {$x - 0.15}] [expr {$middle - 0.15}] [expr {$x + 0.15}] [expr {$middle + 0.15}]
        r pc [expr {$x - 0.08}] [expr {$middle - 0.08}] [expr {$x + 0.08}] [expr {$middle + 0.08}]
    }
    r metal1 [expr {$x - 0.15}] 0.155 [expr {$x + 0.15}] 3.025
    r via1 [expr {$x - 0.10}] [lindex $strap_via1 0] [expr {$x + 0.10}] [lindex $strap_via1 1]
    if {$metal3} {
        r metal2 [expr {$x - 0.15}] 1.19 [expr {$x + 0.15}] 1.99
        r via2 [expr {$x - 0.10}] [lindex $strap_via2 0] [expr {$x + 0.10}] [lindex $strap_via2 1]
    }
}

# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set_cell $row $column
        bitcell data
    }
    set_cell $row 16
    bitcell [expr {$row < 2 ? "active" : "cut"}]
    set_cell $row 17
    bitcell dummy
}

# geometry of the edges in array coordinates
set top       [expr {$rows * $height}]
set middle_x  [expr {[column_x 7] + $width}]
set replica_x [column_x 16]
set dummy_x   [column_x 17]
set right_x   [expr {$dummy_x + $width}]
set bus_low   {-1.10 -0.70}
set bus_high  [list [expr {$top + 0.50}] [expr {$top + 1.00}]]
set pin_low   -1.20

# word line straps and Metal3 lines
set strap_x [list 0.65 [expr {$middle_x + $strap_middle / 2}] [expr {[column_x 15] + $width + 0.50}]]
set m3_end  [expr {[lindex $strap_x 2] + 0.15}]
for {set row 0} {$row < $rows} {incr row} {
    foreach x $strap_x { strap $row $x }
    set ox 0.0
    set oy [expr {$row * $height}]
    set mx 0
    set my [expr {$row % 2}]
    foreach gate [list $wl_low $wl_high] {
        r poly 0.50 [lindex $gate 0] [column_x 0] [lindex $gate 1]
        r poly $middle_x [lindex $gate 0] [expr {$middle_x + $strap_middle}] [lindex $gate 1]
        r poly [expr {[column_x 15] + $width}] [lindex $gate 0] [lindex $strap_x 2] [lindex $gate 1]
    }
    r metal3 0 [lindex $strap_m3 0] $m3_end [lindex $strap_m3 1]
}

# replica word line: rows 0 and 1 of the replica column strapped to RWL in
# Metal2, the cut rows and the dummy column tied to VSS under their rails
set rwl_x [expr {$replica_x - 0.50}]
for {set row 0} {$row < $rows} {incr row} {
    set ox 0.0
    set oy [expr {$row * $height}]
    set mx 0
    set my [expr {$row % 2}]
    foreach gate [list $wl_low $wl_high] {
        set middle [expr {([lindex $gate 0] + [lindex $gate 1]) / 2}]
        if {$row < 2} {
            r poly [expr {$rwl_x - 0.15}] [lindex $gate 0] $replica_x [lindex $gate 1]
            r poly [expr {$rwl_x - 0.15}] [expr {$middle - 0.15}] [expr {$rwl_x + 0.15}] [expr {$middle + 0.15}]
            r pc [expr {$rwl_x - 0.08}] [expr {$middle - 0.08}] [expr {$rwl_x + 0.08}] [expr {$middle + 0.08}]
        } else {
            r poly [expr {$replica_x - 0.15}] [expr {$middle - 0.15}] [expr {$replica_x + 0.15}] [expr {$middle + 0.15}]
            r pc [expr {$replica_x - 0.08}] [expr {$middle - 0.08}] [expr {$replica_x + 0.08}] [expr {$middle + 0.08}]
        }
        r poly [expr {$right_x - 0.15}] [expr {$middle - 0.15}] [expr {$right_x + 0.15}] [expr {$middle + 0.15}]
        r pc [expr {$right_x - 0.08}] [expr {$middle - 0.08}] [expr {$right_x + 0.08}] [expr {$middle + 0.08}]
    }
}
set ox 0.0; set oy 0.0; set mx 0; set my 0
r metal1 [expr {$rwl_x - 0.15}] 0.155 [expr {$rwl_x + 0.15}] [expr {2 * $height - 0.155}]
foreach row {0 1} {
    set y [expr {$row * $height + 1.59}]
    r via1 [expr {$rwl_x - 0.10}] [expr {$y - 0.10}] [expr {$rwl_x + 0.10}] [expr {$y + 0.10}]
}
r metal2 [expr {$rwl_x - 0.10}] $pin_low [expr {$rwl_x + 0.10}] [expr {$height + 1.74}]

# replica bitline over rows 0 to 6, ending at the contact shared with rows 5
# and 6; the VSS line on the BLB track beside it loads RBL as the shield
# loads a data bitline
set bl [expr {$replica_x + 0.75}]
set blb [expr {$replica_x + 1.25}]
r metal2 [expr {$bl - 0.10}] $pin_low [expr {$bl + 0.10}] [expr {6 * $height + 0.15}]

# cut part and dummy column: bitlines tied to the VSS bus at the top
set dummy_bl  [expr {$dummy_x + $width - 0.75}]
set dummy_blb [expr {$dummy_x + $width - 1.25}]
r metal2 [expr {$bl - 0.10}] [expr {8 * $height - 0.15}] [expr {$bl + 0.10}] [lindex $bus_high 1]
r metal2 [expr {$blb - 0.10}] -0.15 [expr {$blb + 0.10}] [lindex $bus_high 1]
foreach x [list $dummy_bl $dummy_blb] {
    r metal2 [expr {$x - 0.10}] -0.15 [expr {$x + 0.10}] [lindex $bus_high 1]
}
foreach x [list $bl $blb $dummy_bl $dummy_blb] {
    set y [expr {([lindex $bus_high 0] + [lindex $bus_high 1]) / 2}]
    r via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# pair shields up to the VSS bus
for {set column 0} {$column < $columns} {incr column} {
    set left [column_x $column]
    set x [expr {$column % 2 ? $left + $width - $shield_x : $left + $shield_x}]
    set y [expr {([lindex $bus_high 0] + [lindex $bus_high 1]) / 2}]
    r metal2 [expr {$x - 0.10}] $top [expr {$x + 0.10}] [lindex $bus_high 1]
    r via1 [expr {$x - 0.10}] [expr {$y - 0.10}] [expr {$x + 0.10}] [expr {$y + 0.10}]
}

# ------------------------------------------------------------------------------
# Supply buses: VSS rails up to the top bus, VDDA rails down to the bottom bus
# ------------------------------------------------------------------------------

set vss_edges {}
set vdda_edges {}
for {set column 0} {$column < 18} {incr column} {
    set left [column_x $column]
    set right [expr {$left + $width}]
    if {$column % 2} {
        lappend vdda_edges $left
        lappend vss_edges $right
    } else {
        lappend vss_edges $left
        lappend vdda_edges $right
    }
}
foreach x [lsort -unique -real $vss_edges] {
    r metal1 [expr {$x - 0.15}] $top [expr {$x + 0.15}] [lindex $bus_high 1]
}
foreach x [lsort -unique -real $vdda_edges] {
    r metal1 [expr {$x - 0.15}] [lindex $bus_low 0] [expr {$x + 0.15}] 0
}
r metal1 [expr {[column_x 0] - 0.15}] [lindex $bus_high 0] [expr {$right_x + 0.15}] [lindex $bus_high 1]
r metal1 [expr {[column_x 0] + $width - 0.15}] [lindex $bus_low 0] [expr {$dummy_x + 0.15}] [lindex $bus_low 1]

# ------------------------------------------------------------------------------
# Bitlines to the column periphery and pins
# ------------------------------------------------------------------------------

proc pin {name layer x1 y1 x2 y2} {
    paint_at $layer $x1 $y1 $x2 $y2
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
}

for {set column 0} {$column < $columns} {incr column} {
    set left [column_x $column]
    if {$column % 2} {
        set x_bl [expr {$left + $width - $bl_x}]
        set x_blb [expr {$left + $width - $blb_x}]
    } else {
        set x_bl [expr {$left + $bl_x}]
        set x_blb [expr {$left + $blb_x}]
    }
    pin BL$column metal2 [expr {$x_bl - 0.10}] $pin_low [expr {$x_bl + 0.10}] 0
    pin BLB$column metal2 [expr {$x_blb - 0.10}] $pin_low [expr {$x_blb + 0.10}] 0
}
for {set row 0} {$row < $rows} {incr row} {
    set base [expr {$row * $height}]
    if {$row % 2} {
        pin WL$row metal3 0 [expr {$base + $height - 1.94}] 0.40 [expr {$base + $height - 1.64}]
    } else {
        pin WL$row metal3 0 [expr {$base + 1.64}] 0.40 [expr {$base + 1.94}]
    }
}
pin RWL metal2 [expr {$rwl_x - 0.10}] $pin_low [expr {$rwl_x + 0.10}] [expr {$pin_low + 0.40}]
pin RBL metal2 [expr {$bl - 0.10}] $pin_low [expr {$bl + 0.10}] [expr {$pin_low + 0.40}]
pin VDDA metal1 [expr {[column_x 0] + $width - 0.15}] [lindex $bus_low 0] [expr {[column_x 0] + $width + 0.25}] [lindex $bus_low 1]
pin VSS metal1 [expr {[column_x 0] - 0.15}] [lindex $bus_high 0] [expr {[column_x 0] + 0.25}] [lindex $bus_high 1]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir [file dirname $output]
gds write $output
save build/layout/sram_array.mag
quit -noprompt
