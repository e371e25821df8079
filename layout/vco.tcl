# Current-starved five-stage ring VCO with its V-to-I bias and output buffer
source design/pll_params.tcl
source layout/common.tcl

start_cell vco
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

proc mos {w l pad_side} {
    set pads [dict get {top {topc 1 botc 0} bottom {topc 0 botc 1}} $pad_side]
    return [list w $w l $l nf 1 m 1 guard 0 {*}$pads]
}

proc row_pad {model pad_side devices} {
    set pad 0
    foreach {w l} $devices {
        set pad [expr {max($pad, [gate_pad_offset $model [mos $w $l $pad_side]])}]
    }
    return $pad
}

# Gate contact of a placed device widened to a landing for a via1 at via_x
proc gate_tab {name x l via_x} {
    global gate_pad
    set y $gate_pad($name)
    set half [pad_half $l]
    rectangle metal1 [expr {min($x - $half, $via_x - 0.16)}] [expr {$y - 0.13}] \
        [expr {max($x + $half, $via_x + 0.16)}] [expr {$y + 0.13}]
    via1 $via_x $y h v
}

# Gate contact of a placed device joined to the bias bus at bus_y
proc bus_stub {name x l bus_y} {
    global gate_pad
    set half [pad_half $l]
    rectangle metal1 [expr {$x - $half}] [expr {min($gate_pad($name) - 0.115, $bus_y - 0.13)}] \
        [expr {$x + $half}] [expr {max($gate_pad($name) + 0.115, $bus_y + 0.13)}]
}

proc vss_strap {column top} {
    global ring_metal
    vertical metal1 $column [expr {$ring_metal - 0.1}] [expr {$top + 0.1}] 0.23
}

# Sources of devices whose gates face a bias bus hop over it on metal2
proc vdd_jumper {column top} {
    global rail_via
    set start [expr {$top - 0.16}]
    via1 $column $start v v
    vertical metal2 $column $start $rail_via 0.14
    via1 $column $rail_via h v
}

proc vss_jumper {column bottom} {
    global ring_via
    set start [expr {$bottom + 0.16}]
    via1 $column $start v v
    vertical metal2 $column $ring_via $start 0.14
    via1 $column $ring_via h v
}

# Floorplan
# Bottom to top: guard ring, nb bus, N row (top edges aligned), ring channel, P row (bottom
# edges aligned), pb bus, VDD rail on the n-tap, guard ring. Each stage is one column: the
# inverter device on the channel side with its current source stacked behind it. The two
# long floor devices stand upright left of the n-well, Mvi over Rdeg right of it.
set tap_width 0.41
set ring_metal 0.6
set well_gap 0.3
set well_enclosure 0.18

# Facing poly end caps of two devices end to end, 0.13 um each, 0.21 um apart (poly.2)
set stack_gap 0.47

set stage_l [expr {max($vco_ps_l, $vco_ns_l, $vco_inv_l)}]
set mirror_l [expr {max($vco_pmir_l, $vco_nmir_l)}]
set n_source_pad [gate_pad_offset $nfet [mos $vco_ns_w $vco_ns_l bottom]]
set p_source_pad [gate_pad_offset $pfet [mos $vco_ps_w $vco_ps_l top]]
set mirror_pad [gate_pad_offset $nfet [mos $vco_nmir_w $vco_nmir_l bottom]]
set diode_pad [gate_pad_offset $pfet [mos $vco_pdiode_w $vco_pmir_l top]]
set pn_pad [gate_pad_offset $pfet [mos $vco_pmir_w $vco_pmir_l top]]
set n_ring_pad [row_pad $nfet top [list $vco_ni_w $vco_inv_l $vco_b1n_w $vco_buf_l $vco_b2n_w $vco_buf_l]]
set p_ring_pad [row_pad $pfet bottom [list $vco_pi_w $vco_inv_l $vco_b1p_w $vco_buf_l $vco_b2p_w $vco_buf_l]]
set n_buffer_width [expr {max($vco_b1n_w, $vco_b2n_w)}]
set p_buffer_width [expr {max($vco_b1p_w, $vco_b2p_w)}]

# via1 on the guard ring clear of its mcon row
set ring_via [expr {$ring_metal - 0.14}]
set nb_bus [expr {$ring_metal + 0.14 + 0.13}]
set n_top [on_grid [expr {$nb_bus + max($n_source_pad + $vco_ns_w + $stack_gap + $vco_ni_w, \
    $mirror_pad + $vco_nmir_w, $n_buffer_width + 0.4)}]]
set n_stack [expr {$n_top - $vco_ni_w - $stack_gap}]

# Channel rows: nodes two stages apart lie side by side
set track_order {2 4 1 3 5}
set track_pitch 0.34
set index 0
foreach k $track_order {
    set track($k) [expr {$n_top + $n_ring_pad + 0.13 + 0.27 + 0.07 + $index * $track_pitch}]
    incr index
}
set p_bottom [expr {$track([lindex $track_order end]) + 0.07 + 0.27 + 0.13 + $p_ring_pad}]
set p_stack [expr {$p_bottom + $vco_pi_w + $stack_gap}]

# Right column, top down under the pb bus: Mvi's gate contacts, Mvi, Rdeg. Rdeg's contact
# heads reach 2.08 um past the ends of its body and its URPM 2.28 um; its heads keep
# 0.48 um from Mvi's poly (poly.9).
set vi_pad [gate_pad_offset $nfet [mos $vco_vi_w $vco_vi_l top]]
set vi_drop [expr {0.13 + 0.14 + 0.13 + $vi_pad + $vco_vi_w / 2.0}]
set rdeg_drop [expr {$vi_drop + $vco_vi_w / 2.0 + 0.13 + 0.48 + $vco_rdeg_l / 2.0 + 2.08}]
set pb_bus [on_grid [expr {max($p_bottom + max($vco_pi_w + $stack_gap + $vco_ps_w + $p_source_pad, \
    $vco_pmir_w + $pn_pad, $vco_pdiode_w + $diode_pad, $p_buffer_width + 0.4), \
    $ring_metal + 0.3 + $rdeg_drop + $vco_rdeg_l / 2.0 + 2.28)}]]
set vi_y [expr {$pb_bus - $vi_drop}]
set rdeg_y [expr {$pb_bus - $rdeg_drop}]

# Floor column: Mfl2 with its gate contacts on the left, Mfl1 beside it with them on the right
set floor_half [half_length $vco_floor_l]
set floor_pad [expr {[gate_pad_offset $nfet [mos $vco_floor_w $vco_floor_l bottom]] + $vco_floor_w / 2.0}]
set floor_end [contact_offset $vco_floor_l]
set x_fl2 [on_grid [expr {$ring_metal + 0.2 + $floor_pad + 0.115}]]
set x_fl1 [on_grid [expr {$x_fl2 + $vco_floor_w + $stack_gap}]]
set floor_y [on_grid [expr {$ring_metal + 0.3 + $floor_half}]]
set floor_top [expr {$floor_y + $floor_half}]

# Rail above whichever is taller, the P row or the floor column
set rail_bottom [on_grid [expr {max($pb_bus + 0.27, $floor_top + 0.2)}]]
set rail_top [expr {$rail_bottom + 0.7}]
set rail_via [expr {$rail_bottom + 0.53}]
set ntap_bottom [expr {$rail_bottom + 0.03}]
set ntap_top [expr {$ntap_bottom + 0.41}]
set well_top [expr {$ntap_top + $well_enclosure}]

# The n-well starts past Mfl1's gate contacts; its left tap column keeps 0.19 um from them (licon.14)
set x_well_tap [on_grid [expr {$x_fl1 + $floor_pad + 0.085 + 0.19 + 0.205}]]
set well_left [expr {$x_well_tap - 0.205 - $well_enclosure}]
set x_pd [on_grid [expr {$x_well_tap + 0.205 + 0.27 + [half_length $vco_pmir_l]}]]
set x_pn [expr {$x_pd + [device_pitch $vco_pmir_l $vco_pmir_l]}]
set stage_pitch [device_pitch $stage_l $stage_l]
set x_first [expr {$x_pn + [device_pitch $mirror_l $stage_l]}]
set inverter_contact [contact_offset $vco_inv_l]

# Stage order along the row, r5 next to the buffer. Each inverter input runs halfway between
# its own output and the one to its left, so every hop spans two and a half stage pitches.
set ring_order {2 4 1 3 5}
set place 0
foreach k $ring_order {
    set x_stage($k) [expr {$x_first + $place * $stage_pitch}]
    set x_output($k) [expr {$x_stage($k) + $inverter_contact}]
    set x_input($k) [on_grid [expr {$x_output($k) - $stage_pitch / 2.0}]]
    incr place
}
set x_last [expr {$x_first + 4 * $stage_pitch}]

set buffer_contact [contact_offset $vco_buf_l]
set x_b1 [expr {$x_last + [device_pitch $stage_l $vco_buf_l]}]
set x_b2 [expr {$x_b1 + [device_pitch $vco_buf_l $vco_buf_l]}]
set well_right [expr {$x_b2 + [half_length $vco_buf_l] + $well_enclosure}]
set x_vi [on_grid [expr {$well_right + 0.34 + [half_length $vco_vi_l]}]]
set vi_drain [expr {$x_vi - [contact_offset $vco_vi_l]}]
set vi_source [expr {$x_vi + [contact_offset $vco_vi_l]}]

set width [on_grid [expr {$vi_source + 0.115 + 0.14 + $ring_metal}]]
set height [on_grid [expr {$rail_top + 0.2 + $ring_metal}]]

# Guard ring, n-well and its taps
tap_ring psd 0 0 $width $height $tap_width $ring_metal
rectangle nwell $well_left [expr {$p_bottom - 0.5}] $well_right $well_top
tap_stripe nsd [expr {$well_left + $well_enclosure}] [expr {$well_right - $well_enclosure}] $ntap_bottom
# The tap on the rail may lie more than 15 um above the foot of the row (LU.3)
tap_column nsd $x_well_tap [expr {$p_bottom - 0.5 + $well_enclosure}] $ntap_top
tap_column nsd $x_b2 [expr {$p_bottom + $p_buffer_width + 0.27}] $ntap_top

# Bias mirrors
place_device Mpd $pfet $x_pd [expr {$p_bottom + $vco_pdiode_w / 2.0}] [mos $vco_pdiode_w $vco_pmir_l top]
place_device Mpn $pfet $x_pn [expr {$p_bottom + $vco_pmir_w / 2.0}] [mos $vco_pmir_w $vco_pmir_l top]
place_device Mnd $nfet $x_pn [expr {$n_top - $vco_nmir_w / 2.0}] [mos $vco_nmir_w $vco_nmir_l bottom]
# Mpn and Mnd have their drains on the left, which keeps nb away from the first ring input
bus_stub Mpd $x_pd $vco_pmir_l $pb_bus
bus_stub Mpn $x_pn $vco_pmir_l $pb_bus
bus_stub Mnd $x_pn $vco_nmir_l $nb_bus
vdd_jumper [expr {$x_pd - [contact_offset $vco_pmir_l]}] [expr {$p_bottom + $vco_pdiode_w}]
vdd_jumper [expr {$x_pn + [contact_offset $vco_pmir_l]}] [expr {$p_bottom + $vco_pmir_w}]
vss_jumper [expr {$x_pn + [contact_offset $vco_nmir_l]}] [expr {$n_top - $vco_nmir_w}]

set pn_drain [expr {$x_pn - [contact_offset $vco_pmir_l]}]
set nd_drain [expr {$x_pn - [contact_offset $vco_nmir_l]}]
set jog_y [expr {($n_top + $p_bottom) / 2.0}]
via1 $pn_drain [expr {$p_bottom + 0.16}] v v
via1 $nd_drain [expr {$n_top - 0.16}] v v
vertical metal2 $pn_drain $jog_y [expr {$p_bottom + 0.16}] 0.14
horizontal metal2 [expr {min($pn_drain, $nd_drain) - 0.07}] [expr {max($pn_drain, $nd_drain) + 0.07}] $jog_y 0.14
vertical metal2 $nd_drain $nb_bus $jog_y 0.14
via1 $nd_drain $nb_bus

# V-to-I converter and floor current
place_device Mvi $nfet $x_vi $vi_y [mos $vco_vi_w $vco_vi_l top]
place_device Rdeg sky130_fd_pr__res_xhigh_po_0p35 $x_vi $rdeg_y [list l $vco_rdeg_l guard 0]
place_device Mfl2 $nfet $x_fl2 $floor_y [mos $vco_floor_w $vco_floor_l bottom] 90
place_device Mfl1 $nfet $x_fl1 $floor_y [mos $vco_floor_w $vco_floor_l bottom] 270

# Drains of Mpd and Mvi up to the pb bus
set pd_drain [expr {$x_pd + [contact_offset $vco_pmir_l]}]
set pd_via [expr {$p_bottom + $vco_pdiode_w - 0.16}]
set vi_via [expr {$vi_y + $vco_vi_w / 2.0 - 0.16}]
foreach x [list $pd_drain $vi_drain] y [list $pd_via $vi_via] {
    via1 $x $y v v
    vertical metal2 $x $y $pb_bus 0.14
    via1 $x $pb_bus
}

# vs down to Rdeg's upper contact head, the lower head out to the ring
set rdeg_head [expr {$vco_rdeg_l / 2.0 + 1.0}]
vertical metal1 $vi_source [expr {$rdeg_y + $rdeg_head - 0.13}] [expr {$vi_y - $vco_vi_w / 2.0 + 0.3}] 0.23
horizontal metal1 [expr {$x_vi - 0.125}] [expr {$vi_source + 0.115}] [expr {$rdeg_y + $rdeg_head}] 0.26
horizontal metal1 [expr {$x_vi - 0.125}] [expr {$width - $ring_metal + 0.1}] [expr {$rdeg_y - $rdeg_head}] 0.26
gate_tab Mvi $x_vi $vco_vi_l $x_vi

# Both floor gates up to the rail
foreach x [list [expr {$x_fl2 - $floor_pad}] [expr {$x_fl1 + $floor_pad}]] {
    vertical metal1 $x $floor_y [expr {$rail_bottom + 0.1}] 0.23
}

# fl across the upper ends, VSS from Mfl2's lower end to the ring, pb from Mfl1's to Mpd's drain
rectangle metal1 [expr {$x_fl2 - $vco_floor_w / 2.0}] [expr {$floor_y + $floor_end - 0.115}] \
    [expr {$x_fl1 + $vco_floor_w / 2.0}] [expr {$floor_y + $floor_end + 0.115}]
vertical metal1 $x_fl2 [expr {$ring_metal - 0.1}] [expr {$floor_y - $floor_end}] 0.23
set floor_via [expr {$floor_y - $floor_end}]
set pb_link [expr {$p_bottom + $vco_pdiode_w / 2.0}]
via1 $x_fl1 $floor_via h v
vertical metal2 $x_fl1 $floor_via [expr {$pb_link + 0.07}] 0.14
horizontal metal2 [expr {$x_fl1 - 0.07}] $pd_drain $pb_link 0.14
via1 $pd_drain $pb_link v h

# Ring stages
# Source left and drain right on the inverters, the other way round on their current
# sources, so that p and n close within the column and the output faces the buffer.
for {set k 1} {$k <= 5} {incr k} {
    set x $x_stage($k)
    set input [expr {$k == 1 ? 5 : $k - 1}]
    place_device Mpi$k $pfet $x [expr {$p_bottom + $vco_pi_w / 2.0}] [mos $vco_pi_w $vco_inv_l bottom]
    place_device Mps$k $pfet $x [expr {$p_stack + $vco_ps_w / 2.0}] [mos $vco_ps_w $vco_ps_l top]
    place_device Mni$k $nfet $x [expr {$n_top - $vco_ni_w / 2.0}] [mos $vco_ni_w $vco_inv_l top]
    place_device Mns$k $nfet $x [expr {$n_stack - $vco_ns_w / 2.0}] [mos $vco_ns_w $vco_ns_l bottom]
    bus_stub Mps$k $x $vco_ps_l $pb_bus
    bus_stub Mns$k $x $vco_ns_l $nb_bus
    vdd_jumper [expr {$x + [contact_offset $vco_ps_l]}] [expr {$p_stack + $vco_ps_w}]
    vss_jumper [expr {$x + [contact_offset $vco_ns_l]}] [expr {$n_stack - $vco_ns_w}]

    # current sources to inverter
    rectangle metal1 [expr {$x - [contact_offset $vco_ps_l] - 0.115}] [expr {$p_bottom + $vco_pi_w - 0.2}] \
        [expr {$x - $inverter_contact + 0.115}] [expr {$p_stack + 0.2}]
    rectangle metal1 [expr {$x - [contact_offset $vco_ns_l] - 0.115}] [expr {$n_stack - 0.2}] \
        [expr {$x - $inverter_contact + 0.115}] [expr {$n_top - $vco_ni_w + 0.2}]

    # inverter input and output
    gate_tab Mpi$k $x $vco_inv_l $x_input($k)
    gate_tab Mni$k $x $vco_inv_l $x_input($k)
    vertical metal2 $x_input($k) $gate_pad(Mni$k) $gate_pad(Mpi$k) 0.14
    via1 $x_input($k) $track($input)
    via1 $x_output($k) [expr {$p_bottom + 0.16}] v v
    via1 $x_output($k) [expr {$n_top - 0.16}] v v
    vertical metal2 $x_output($k) [expr {$n_top - 0.16}] [expr {$p_bottom + 0.16}] 0.14
    via1 $x_output($k) $track($k)
}

# Output buffer
foreach stage {1 2} x [list $x_b1 $x_b2] pw [list $vco_b1p_w $vco_b2p_w] nw [list $vco_b1n_w $vco_b2n_w] {
    place_device Mb${stage}p $pfet $x [expr {$p_bottom + $pw / 2.0}] [mos $pw $vco_buf_l bottom]
    place_device Mb${stage}n $nfet $x [expr {$n_top - $nw / 2.0}] [mos $nw $vco_buf_l top]
    set buffer_gate($stage) [expr {$x - $buffer_contact}]
    set buffer_drain($stage) [expr {$x + $buffer_contact}]
    vdd_jumper [expr {$x - $buffer_contact}] [expr {$p_bottom + $pw}]
    vss_strap [expr {$x - $buffer_contact}] [expr {$n_top - $nw}]
    gate_tab Mb${stage}p $x $vco_buf_l $buffer_gate($stage)
    gate_tab Mb${stage}n $x $vco_buf_l $buffer_gate($stage)
    via1 $buffer_drain($stage) [expr {$p_bottom + 0.16}] v v
    via1 $buffer_drain($stage) [expr {$n_top - 0.16}] v v
    vertical metal2 $buffer_drain($stage) [expr {$n_top - 0.16}] [expr {$p_bottom + 0.16}] 0.14
}

# The first stage taps r5 on the last ring output, so r5 gets no vertical of its own
foreach name {Mb1p Mb1n} {
    horizontal metal2 $x_output(5) $buffer_gate(1) $gate_pad($name) 0.14
}
vertical metal2 $buffer_gate(2) $gate_pad(Mb2n) $gate_pad(Mb2p) 0.14
horizontal metal2 $buffer_drain(1) $buffer_gate(2) $track(3) 0.26

# Ring tracks
for {set k 1} {$k <= 5} {incr k} {
    set next [expr {$k % 5 + 1}]
    set start [expr {min($x_output($k), $x_input($next)) - 0.16}]
    horizontal metal1 $start [expr {max($x_output($k), $x_input($next)) + 0.16}] $track($k) 0.14
    net_label r$k metal1 $start [expr {$track($k) - 0.07}] [expr {$start + 0.26}] [expr {$track($k) + 0.07}]
}

# Bias buses
horizontal metal1 [expr {$x_pd - [pad_half $vco_pmir_l]}] [expr {$vi_drain + 0.16}] $pb_bus 0.26
horizontal metal1 [expr {$nd_drain - 0.16}] [expr {$x_last + [pad_half $vco_ns_l]}] $nb_bus 0.26
net_label pb metal1 [expr {$x_pd - 0.13}] [expr {$pb_bus - 0.13}] [expr {$x_pd + 0.13}] [expr {$pb_bus + 0.13}]
net_label nb metal1 [expr {$x_pn - 0.13}] [expr {$nb_bus - 0.13}] [expr {$x_pn + 0.13}] [expr {$nb_bus + 0.13}]

# Ports
pin VDD metal1 [expr {$ring_metal + 0.2}] $rail_bottom [expr {$width - $ring_metal - 0.2}] $rail_top inout power
pin VSS metal1 0 0 $width $ring_metal inout ground
pin vctrl metal2 [expr {$x_vi - 0.07}] $gate_pad(Mvi) [expr {$x_vi + 0.07}] $height input signal
pin out metal2 [expr {$buffer_drain(2) - 0.13}] [expr {$track(3) - 0.13}] $width [expr {$track(3) + 0.13}] output signal

# Output
select top cell
file mkdir build/gds build/lef
gds write build/gds/vco.gds
lef write build/lef/vco.lef

# Magic DRC, full rules
# After the output on purpose: once the checker has run, gds write drops Rdeg's URPM
# layer and the resistor extracts as a generic poly resistor.
drc style drc(full)
drc on
drc check
drc catchup
puts "vco: [drc list count total] Magic DRC errors"
quit -noprompt
