# Third-order loop filter: R from vctrl to vc1, C1 on vc1 and C2 on vctrl as MIM unit arrays
source design/pll_params.tcl
source layout/common.tcl

start_cell lpf
set resistor sky130_fd_pr__res_high_po_0p35

# The schematic draws R1 as a single piece
if {$lpf_res_pieces != 1} {
    error "lpf: lpf_res_pieces is $lpf_res_pieces, but xschem/lpf.sch draws R1 as one piece"
}

# Square via of the given size with metal of the given size on both sides
proc stacked_via {via lower upper x y size metal} {
    set half [expr {$size / 2.0}]
    set metal_half [expr {$metal / 2.0}]
    foreach layer [list $lower $upper] {
        rectangle $layer [expr {$x - $metal_half}] [expr {$y - $metal_half}] \
            [expr {$x + $metal_half}] [expr {$y + $metal_half}]
    }
    rectangle $via [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# metal2 up to metal4 on one spot, over a via1
proc via_to_metal4 {x y} {
    stacked_via via2 metal2 metal3 $x $y 0.6 0.9
    stacked_via via3 metal3 metal4 $x $y 0.6 0.9
}

# Floorplan
# The units sit on a square grid whose bottom plates merge into one metal3 sheet on VSS.
# Slots are filled along a snake that starts in the bottom row next to the free slots:
# C2 first, then C1, and consecutive units of one capacitor are bridged on metal4. The
# resistor stands in a free slot of the bottom row inside its own substrate ring, with
# C2's first unit to its left and a C1 unit above it.
set unit $lpf_unit_um
set gap 1.2
set pitch [expr {$unit + $gap}]
set total [expr {$lpf_c1_units + $lpf_c2_units}]
set columns [expr {int(ceil(sqrt($total + 1)))}]
while 1 {
    set rows [expr {int(ceil(($total + 1.0) / $columns))}]
    set bottom_units [expr {$total - $columns * ($rows - 1)}]
    if {$bottom_units > 0} {
        break
    }
    incr columns
}

set order {}
for {set column [expr {$bottom_units - 1}]} {$column >= 0} {incr column -1} {
    lappend order [list $column 0]
}
for {set row 1} {$row < $rows} {incr row} {
    set sweep {}
    for {set column 0} {$column < $columns} {incr column} {
        lappend sweep $column
    }
    if {$row % 2 == 0} {
        set sweep [lreverse $sweep]
    }
    foreach column $sweep {
        lappend order [list $column $row]
    }
}
set index 0
foreach slot $order {
    set group($slot) [expr {$index < $lpf_c2_units ? "C2" : "C1"}]
    incr index
}

# The resistor takes the first free slot under a C1 unit
set resistor_column [expr {max($bottom_units, $lpf_c2_units - $bottom_units)}]
if {$resistor_column >= $columns} {
    error "lpf: with $lpf_c1_units and $lpf_c2_units units no free slot of the bottom row lies under C1"
}
set resistor_slot [list $resistor_column 0]

proc slot_x {column} {
    global pitch
    return [expr {($column + 0.5) * $pitch}]
}

proc slot_y {row} {
    global pitch
    return [expr {($row + 0.5) * $pitch}]
}

set width [expr {$columns * $pitch}]
set height [expr {$rows * $pitch}]

# MIM units
# The top plate is contacted along a metal4 stripe through the middle of each unit rather
# than under a full metal4 plate. Magic counts metal4 over metal3 as wiring capacitance
# even where the top plate screens it, which put 36 fF on every unit (4.4 %); the stripe
# leaves about 8 fF.
set stripe 2.0
set stripe_half [expr {$stripe / 2.0}]
set half [expr {$unit / 2.0}]
set plate_half [expr {$half - 0.195}]
set contact_half [expr {$half - 0.2}]
set half_pitch [expr {$pitch / 2.0}]
foreach slot $order {
    lassign $slot column row
    set x [slot_x $column]
    set y [slot_y $row]
    rectangle metal3 [expr {$x - $half_pitch}] [expr {$y - $half_pitch}] [expr {$x + $half_pitch}] [expr {$y + $half_pitch}]
    rectangle mimcap [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    rectangle mimcc [expr {$x - $contact_half}] [expr {$y - $stripe_half + 0.005}] \
        [expr {$x + $contact_half}] [expr {$y + $stripe_half - 0.005}]
    horizontal metal4 [expr {$x - $plate_half}] [expr {$x + $plate_half}] $y $stripe
}

# Stripes continue across the gap to the next unit of the same capacitor
for {set index 1} {$index < [llength $order]} {incr index} {
    set from [lindex $order [expr {$index - 1}]]
    set to [lindex $order $index]
    if {$group($from) ne $group($to)} {
        continue
    }
    lassign $from column0 row0
    lassign $to column1 row1
    set x0 [slot_x $column0]
    set y0 [slot_y $row0]
    set x1 [slot_x $column1]
    set y1 [slot_y $row1]
    if {$row0 == $row1} {
        horizontal metal4 [expr {min($x0, $x1)}] [expr {max($x0, $x1)}] $y0 $stripe
    } else {
        vertical metal4 $x0 [expr {min($y0, $y1)}] [expr {max($y0, $y1)}] $stripe
    }
}

# Resistor in its own substrate ring
lassign $resistor_slot column row
set res_x [slot_x $column]
set res_y [slot_y $row]
set res_tip [expr {$lpf_res_l / 2.0 + 1.92}]
set ring_half_x 2.5
set ring_half_y [expr {$lpf_res_l / 2.0 + 3.2}]
place_device R1 $resistor $res_x $res_y [list l $lpf_res_l guard 0]
set ring_left [expr {$res_x - $ring_half_x}]
tap_ring psd $ring_left [expr {$res_y - $ring_half_y}] [expr {$res_x + $ring_half_x}] [expr {$res_y + $ring_half_y}]

# The ring reaches the VSS sheet under C2's first unit on metal3
set c2_x [slot_x [expr {$bottom_units - 1}]]
set tie_x [expr {$ring_left + 0.25}]
set tie_y [expr {$res_y - 3.0}]
via1 $tie_x $tie_y v v
stacked_via via2 metal2 metal3 $tie_x $tie_y 0.6 0.9
horizontal metal3 [expr {$c2_x + $half_pitch - 0.5}] $tie_x $tie_y 0.9

# vctrl from the lower head to the stripe of C2's first unit, vc1 from the upper head up
# to the stripe of the C1 unit above
set lower_tip [expr {$res_y - $res_tip}]
set upper_tip [expr {$res_y + $res_tip}]
foreach tip [list $lower_tip $upper_tip] {
    via1 $res_x $tip v v
    via_to_metal4 $res_x $tip
}
set jog_x [expr {$res_x - 1.5}]
horizontal metal4 [expr {$c2_x + $plate_half - 0.5}] [expr {$jog_x + 0.5}] $res_y 1.0
vertical metal4 $jog_x [expr {$lower_tip - 0.5}] [expr {$res_y + 0.5}] 1.0
horizontal metal4 [expr {$jog_x - 0.5}] [expr {$res_x + 0.45}] $lower_tip 1.0
vertical metal4 $res_x [expr {$upper_tip - 0.45}] [expr {$res_y + $pitch}] 1.0

# Ports on the bottom edge below the resistor slot
set pin_bottom [expr {$res_y - $pitch / 2.0}]
set vctrl_x [expr {$res_x - 4.0}]
set vc1_x [expr {$res_x + 4.0}]
vertical metal4 $vctrl_x $pin_bottom [expr {$res_y + 0.5}] 1.0
horizontal metal4 $res_x [expr {$vc1_x + 0.5}] $upper_tip 1.0
vertical metal4 $vc1_x $pin_bottom [expr {$upper_tip + 0.5}] 1.0
pin vctrl metal4 [expr {$vctrl_x - 0.5}] $pin_bottom [expr {$vctrl_x + 0.5}] [expr {$pin_bottom + 1.0}] inout signal
pin vc1 metal4 [expr {$vc1_x - 0.5}] $pin_bottom [expr {$vc1_x + 0.5}] [expr {$pin_bottom + 1.0}] inout signal
pin VSS metal3 0 0 2.0 2.0 inout ground

# Output and DRC
finish_cell
