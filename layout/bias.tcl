# Reference current: res_high_po pieces from VDD into the nfet diode, with a MOS filter cap on nbias
source design/pll_params.tcl
source layout/common.tcl

start_cell bias
set nfet sky130_fd_pr__nfet_01v8
set resistor sky130_fd_pr__res_high_po_0p35

# The schematic draws the reference as the vector Rref[3:0], so the piece count is fixed there
if {$bias_res_pieces != 4} {
    error "bias: bias_res_pieces is $bias_res_pieces, but xschem/bias.sch draws 4 pieces"
}

proc mos {w l} {
    return [list w $w l $l nf 1 m 1 guard 0 topc 1 botc 0]
}

# Floorplan
# Left to right inside the substrate ring: the resistor pieces standing side by side and
# joined at alternate ends, the diode fingers, then the filter cap fingers. Every device
# stands on one baseline with its gate contact on top. Sources and the cap's diffusion drop
# to the ring on metal1; gates and diode drains join the nbias bar on metal2 above the row.
set tap_width 0.41
set ring_metal 0.6
set margin 1.0
set res_pitch 1.55

# A resistor's metal1 head ends 2.05 um past its body and its poly head 2.16 um; vias and
# jumpers sit 0.13 um inside the metal end
set res_tip [expr {$bias_res_l / 2.0 + 1.92}]
set res_reach [expr {$bias_res_l / 2.0 + 2.2}]
set x_res0 [on_grid [expr {$ring_metal + $margin + 0.175}]]
set res_y [on_grid [expr {$ring_metal + $margin + $res_reach}]]
set top_tip [expr {$res_y + $res_tip}]
set bottom_tip [expr {$res_y - $res_tip}]
for {set i 0} {$i < $bias_res_pieces} {incr i} {
    set x_res($i) [expr {$x_res0 + $i * $res_pitch}]
}
set x_res_last $x_res([expr {$bias_res_pieces - 1}])

# Device row: diode fingers, then cap fingers
set baseline [expr {$ring_metal + 0.5}]
set devices {}
for {set k 0} {$k < $bias_diode_nf} {incr k} {
    lappend devices [list Mdiode$k $bias_diode_w $bias_diode_l diode [expr {$k % 2}]]
}
for {set k 0} {$k < $bias_cap_nf} {incr k} {
    lappend devices [list Mcap$k $bias_cap_w $bias_cap_l cap 0]
}
set x [expr {$x_res_last + 0.175 + 1.5 + [half_length $bias_diode_l]}]
set previous_l {}
set placed {}
foreach device $devices {
    lassign $device name w l role flip
    if {$previous_l ne ""} {
        set x [expr {$x + [device_pitch $previous_l $l]}]
    }
    lappend placed [list $name $w $l $role $flip [on_grid $x]]
    set previous_l $l
}
set right_edge [expr {[lindex $placed end 5] + [half_length $previous_l]}]

set width [on_grid [expr {$right_edge + 0.6 + $ring_metal}]]

# Devices
foreach piece [array names x_res] {
    place_device Rref$piece $resistor $x_res($piece) $res_y [list l $bias_res_l guard 0]
}
foreach device $placed {
    lassign $device name w l role flip x
    place_device $name $nfet $x [expr {$baseline + $w / 2.0}] [mos $w $l]
}

# nbias bar above every gate contact and the resistor tips
set bar_y 0
foreach device $placed {
    set bar_y [expr {max($bar_y, $gate_pad([lindex $device 0]))}]
}
set bar_y [on_grid [expr {max($bar_y, $top_tip) + 0.6}]]
set height [on_grid [expr {$bar_y + 0.13 + 0.6 + $ring_metal}]]

# Substrate ring
tap_ring psd 0 0 $width $height $tap_width $ring_metal

# Resistor chain: VDD on the first top head, pieces joined at alternate ends
for {set i 0} {$i < $bias_res_pieces - 1} {incr i} {
    set tip [expr {$i % 2 ? $top_tip : $bottom_tip}]
    horizontal metal1 [expr {$x_res($i) - 0.125}] [expr {$x_res([expr {$i + 1}]) + 0.125}] $tip 0.26
}
set free_tip [expr {$bias_res_pieces % 2 ? $bottom_tip : $top_tip}]
via1 $x_res0 $top_tip v v
vertical metal2 $x_res0 $top_tip $height 0.3
via1 $x_res_last $free_tip v v
vertical metal2 $x_res_last $free_tip $bar_y 0.14

# Device columns
foreach device $placed {
    lassign $device name w l role flip x
    set contact [contact_offset $l]
    set centre [expr {$baseline + $w / 2.0}]
    if {$role eq "cap"} {
        set vss_columns [list [expr {$x - $contact}] [expr {$x + $contact}]]
        set drain_columns {}
    } elseif {$flip} {
        set vss_columns [list [expr {$x + $contact}]]
        set drain_columns [list [expr {$x - $contact}]]
    } else {
        set vss_columns [list [expr {$x - $contact}]]
        set drain_columns [list [expr {$x + $contact}]]
    }
    foreach column $vss_columns {
        vertical metal1 $column [expr {$ring_metal - 0.1}] [expr {$baseline + 0.3}] 0.23
    }
    foreach column $drain_columns {
        via1 $column $centre v v
        vertical metal2 $column $centre $bar_y 0.14
    }
    via1 $x $gate_pad($name) h v
    vertical metal2 $x $gate_pad($name) $bar_y 0.14
}
horizontal metal2 [expr {$x_res_last - 0.07}] $width $bar_y 0.26

# Ports
pin VSS metal1 0 0 $width $ring_metal inout ground
pin VDD metal2 [expr {$x_res0 - 0.15}] [expr {$height - $ring_metal}] [expr {$x_res0 + 0.15}] $height inout power
pin nbias metal2 [expr {$width - $ring_metal}] [expr {$bar_y - 0.13}] $width [expr {$bar_y + 0.13}] output signal

# Output and DRC
finish_cell
