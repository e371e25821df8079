# Five-stage ring VCO, each stage with its own degenerated V-to-I and floor, and the output buffer
source design/pll_params.tcl
source layout/common.tcl

start_cell vco
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set resistor sky130_fd_pr__res_high_po_0p35

proc mos {w l nf pads} {
    set rows [dict get {top {topc 1 botc 0} bottom {topc 0 botc 1} both {topc 1 botc 1}} $pads]
    return [list w $w l $l nf $nf m 1 guard 0 {*}$rows]
}

# Geometry of a MOSFET before it is placed: pitch, half-width, top and bottom contact rows
proc shape {model w l nf pads} {
    return [finger_geometry $model [mos $w $l $nf $pads]]
}

# Placed MOSFET with its channel centred on x y; records what the routing below needs
proc place_mos {name model x y w l nf pads} {
    global device
    set parameters [mos $w $l $nf $pads]
    lassign [finger_geometry $model $parameters] pitch half top bottom
    set x [on_grid $x]
    set y [on_grid $y]
    place_device $name $model $x $y $parameters
    foreach key {x y w l nf pitch half} value [list $x $y $w $l $nf $pitch $half] {
        set device($name,$key) $value
    }
    set device($name,top) [expr {$top eq "" ? "" : $y + $top}]
    set device($name,bottom) [expr {$bottom eq "" ? "" : $y + $bottom}]
}

proc column {name index} {
    global device
    return [expr {$device($name,x) + ($index - $device($name,nf) / 2.0) * $device($name,pitch)}]
}

proc finger {name index} {
    global device
    return [expr {$device($name,x) + ($index - ($device($name,nf) - 1) / 2.0) * $device($name,pitch)}]
}

proc top_edge {name} {
    global device
    return [expr {$device($name,y) + $device($name,w) / 2.0}]
}

proc bottom_edge {name} {
    global device
    return [expr {$device($name,y) - $device($name,w) / 2.0}]
}

proc left_edge {name} {
    global device
    return [expr {$device($name,x) - $device($name,half)}]
}

proc right_edge {name} {
    global device
    return [expr {$device($name,x) + $device($name,half)}]
}

# Fingers contacted on one side. Below 0.26 um the generator alternates the contacts of a
# multi-finger device, the first finger taking the bottom one.
proc side_fingers {name side} {
    global device
    set nf $device($name,nf)
    set alternate [expr {$nf > 1 && $device($name,top) ne "" && $device($name,bottom) ne ""
        && $device($name,l) < 0.26}]
    set fingers {}
    for {set i 0} {$i < $nf} {incr i} {
        if {!$alternate || ($i % 2 == 1) == ($side eq "top")} {
            lappend fingers [finger $name $i]
        }
    }
    return $fingers
}

# Metal1 bar over the gate contacts of one side, reaching a via1 at via_x when one is given
proc gate_bar {name side {via_x ""}} {
    global device
    set y $device($name,$side)
    set half [pad_half $device($name,l)]
    set xs [side_fingers $name $side]
    set left [expr {[tcl::mathfunc::min {*}$xs] - $half}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + $half}]
    if {$via_x ne ""} {
        set left [expr {min($left, $via_x - 0.16)}]
        set right [expr {max($right, $via_x + 0.16)}]
    }
    rectangle metal1 $left [expr {$y - 0.115}] $right [expr {$y + 0.115}]
    if {$via_x ne ""} {
        via1 $via_x $y h v
    }
    return $y
}

# Two via landings of one net closer than 0.6 um are joined at full width on both metals,
# which leaves no notch between them
proc bridge {x y0 y1} {
    if {abs($y1 - $y0) < 0.6} {
        rectangle metal1 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] $y1
        rectangle metal2 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
    }
}

# Via1 on a source or drain column, just inside the top or bottom of the diffusion
proc column_via {name index end} {
    set x [column $name $index]
    set y [expr {$end eq "top" ? [top_edge $name] - 0.16 : [bottom_edge $name] + 0.16}]
    via1 $x $y v v
    return $y
}

# Floorplan
# Each stage is a column. Top down: VDD rail on the n-tap, the pull-up Mp, the ring channel,
# then Mn with the load capacitor Mc beside it, the bars of m, VDD and vctrl, Mv with the
# floor device Mf beside it, and the two resistors. Sources and drains are joined on metal2
# verticals, and horizontal runs stay on metal1 between the rows.
set tap_width 0.41
set ring_metal 0.6
set well_enclosure 0.18
# Bar to bar: half a bar, metal1 spacing and half a via landing
set bar_gap [expr {0.115 + 0.14 + 0.13}]

set pull_up_finger [expr {$vco_pi_w / $vco_pi_nf}]
set pull_down_finger [expr {$vco_ni_w / $vco_ni_nf}]
set vi_finger [expr {$vco_vi_w / $vco_vi_nf}]
set cap_finger [expr {$vco_cap_w / $vco_cap_nf}]

lassign [shape $pfet $pull_up_finger $vco_inv_l $vco_pi_nf both] p_pitch p_half p_top_row p_bottom_row
lassign [shape $nfet $pull_down_finger $vco_inv_l $vco_ni_nf both] n_pitch n_half n_top_row n_bottom_row
lassign [shape $nfet $cap_finger $vco_cap_l $vco_cap_nf top] c_pitch c_half c_top_row
lassign [shape $nfet $vi_finger $vco_vi_l $vco_vi_nf bottom] v_pitch v_half v_top_row v_bottom_row
lassign [shape $nfet $vco_floor_w $vco_floor_l 1 top] f_pitch f_half f_top_row
set b1p_row [lindex [shape $pfet $vco_b1p_w $vco_buf_l 1 bottom] 3]
set b2p_row [lindex [shape $pfet $vco_b2p_w $vco_buf_l 1 bottom] 3]
set b1n_row [lindex [shape $nfet $vco_b1n_w $vco_buf_l 1 top] 2]
set b2n_row [lindex [shape $nfet $vco_b2n_w $vco_buf_l 1 top] 2]

# Distance from a diffusion edge to its contact row
set p_pad [expr {max(-$p_bottom_row - $pull_up_finger / 2.0, -$b1p_row - $vco_b1p_w / 2.0, \
    -$b2p_row - $vco_b2p_w / 2.0)}]
set p_top_pad [expr {$p_top_row - $pull_up_finger / 2.0}]
set n_pad [expr {max($n_top_row - $pull_down_finger / 2.0, $b1n_row - $vco_b1n_w / 2.0, \
    $b2n_row - $vco_b2n_w / 2.0)}]
set n_bottom_pad [expr {-$n_bottom_row - $pull_down_finger / 2.0}]
set c_pad [expr {$c_top_row - $cap_finger / 2.0}]
set v_pad [expr {-$v_bottom_row - $vi_finger / 2.0}]
set f_pad [expr {$f_top_row - $vco_floor_w / 2.0}]

# Rows, bottom up. The resistors' heads keep 0.6 um from other poly.
set rv_reach [resistor_reach $resistor [list l $vco_rdeg_l guard 0]]
set rf_reach [resistor_reach $resistor [list l $vco_rfloor_l guard 0]]
set reach [expr {max($rv_reach, $rf_reach)}]
set resistor_y [on_grid [expr {$ring_metal + 0.5 + $reach}]]
set v_bottom [on_grid [expr {$resistor_y + $reach + 0.6 + $v_pad + 0.165}]]
set vctrl_y [expr {$v_bottom - $v_pad}]
set v_top [expr {$v_bottom + $vi_finger}]
set vdd_bar [expr {$v_top + $f_pad}]
set m_bar [expr {$vdd_bar + $bar_gap}]
set n_bottom [on_grid [expr {$m_bar + $bar_gap + $n_bottom_pad}]]
set n_top [expr {$n_bottom + $pull_down_finger}]
set n_pad_row [expr {$n_top + $n_pad}]
set c_top [expr {$n_top + $n_top_row - $pull_down_finger / 2.0 - $c_pad}]
set c_bottom [expr {$c_top - $cap_finger}]
# p-tap under Mc, so that no nfet lies 15 um or more from a substrate tap (LU.2)
set c_tap [expr {$c_bottom - 0.3 - 0.41}]
set c_bar [expr {$c_tap + 0.205}]

# Channel rows: nodes two stages apart lie side by side
set track_order {2 4 1 3 5}
set track_pitch 0.34
set index 0
foreach k $track_order {
    set track($k) [on_grid [expr {$n_pad_row + $bar_gap + $index * $track_pitch}]]
    incr index
}
set p_bottom [on_grid [expr {$track([lindex $track_order end]) + $bar_gap + $p_pad}]]
set p_top [expr {$p_bottom + $pull_up_finger}]
set rail_bottom [on_grid [expr {$p_top + $p_top_pad + 0.13 + 0.14}]]
set rail_top [expr {$rail_bottom + 0.7}]
set rail_via [expr {$rail_bottom + 0.53}]
set ntap_bottom [expr {$rail_bottom + 0.03}]
set ntap_top [expr {$ntap_bottom + 0.41}]
set well_top [expr {$ntap_top + $well_enclosure}]
set height [on_grid [expr {$rail_top + 0.2 + $ring_metal}]]

# Columns, relative to the left side of a stage. Mp's first drain and Mn's middle column share
# one output vertical; Mv starts under Mn's first source.
set input_x 0.25
set n_x [expr {$input_x + 0.35 + $n_half}]
set out_x [expr {$n_x + (1 - $vco_ni_nf / 2.0) * $n_pitch}]
set p_x [expr {$out_x - (1 - $vco_pi_nf / 2.0) * $p_pitch}]
set c_x [expr {$n_x + $n_half + 0.5 + $c_half}]
set v_x [expr {$n_x - $vco_ni_nf / 2.0 * $n_pitch + $vco_vi_nf / 2.0 * $v_pitch}]
set f_x [expr {$v_x + $v_half + 0.4 + $f_half}]
# Mc's ground drops to the ring right of the floor device's source
set vss_x [expr {max($c_x + $vco_cap_nf / 2.0 * $c_pitch, $f_x + $f_half + 0.35)}]
set stage_pitch [on_grid [expr {max($c_x + $c_half, $vss_x + 0.13) + 0.45}]]

# Stage order along the row, r5 next to the buffer
set ring_order {2 4 1 3 5}
set left_stage [on_grid [expr {$ring_metal + 0.7}]]
set place 0
foreach k $ring_order {
    set stage_x($k) [expr {$left_stage + $place * $stage_pitch}]
    incr place
}
set feed_x [expr {$ring_metal + 0.35}]

# Output buffer right of the last stage
set buffer_l $vco_buf_l
set x_b1 [on_grid [expr {$left_stage + 5 * $stage_pitch + 0.35 + [half_length $buffer_l]}]]
set x_b2 [expr {$x_b1 + [device_pitch $buffer_l $buffer_l]}]
set buffer_contact [contact_offset $buffer_l]
set well_left [expr {$left_stage + $p_x - $p_half - 0.4}]
set well_right [expr {$x_b2 + [half_length $buffer_l] + 0.4}]
set width [on_grid [expr {$well_right + 0.5 + $ring_metal}]]

# Guard ring, n-well and its tap under the rail
tap_ring psd 0 0 $width $height $tap_width $ring_metal
rectangle nwell $well_left [expr {$p_bottom - 0.4}] $well_right $well_top
tap_stripe nsd [expr {$well_left + $well_enclosure}] [expr {$well_right - $well_enclosure}] $ntap_bottom

# Ring stages
for {set k 1} {$k <= 5} {incr k} {
    set x0 $stage_x($k)
    set input [expr {$k == 1 ? 5 : $k - 1}]
    set gate_x [expr {$x0 + $input_x}]

    place_mos Mp$k $pfet [expr {$x0 + $p_x}] [expr {$p_bottom + $pull_up_finger / 2.0}] \
        $pull_up_finger $vco_inv_l $vco_pi_nf both
    place_mos Mn$k $nfet [expr {$x0 + $n_x}] [expr {$n_top - $pull_down_finger / 2.0}] \
        $pull_down_finger $vco_inv_l $vco_ni_nf both
    place_mos Mc$k $nfet [expr {$x0 + $c_x}] [expr {$c_top - $cap_finger / 2.0}] \
        $cap_finger $vco_cap_l $vco_cap_nf top
    place_mos Mv$k $nfet [expr {$x0 + $v_x}] [expr {$v_bottom + $vi_finger / 2.0}] \
        $vi_finger $vco_vi_l $vco_vi_nf bottom
    place_mos Mf$k $nfet [expr {$x0 + $f_x}] [expr {$v_top - $vco_floor_w / 2.0}] \
        $vco_floor_w $vco_floor_l 1 top
    set rv_x [column Mv$k [expr {2 * round($vco_vi_nf / 4.0)}]]
    set rf_x [column Mf$k 1]
    place_device Rv$k $resistor $rv_x $resistor_y [list l $vco_rdeg_l guard 0]
    place_device Rf$k $resistor $rf_x $resistor_y [list l $vco_rfloor_l guard 0]

    # input: both gate rows of Mp and Mn on one vertical
    set top_y [gate_bar Mp$k top $gate_x]
    set bottom_y [gate_bar Mn$k bottom $gate_x]
    gate_bar Mp$k bottom $gate_x
    gate_bar Mn$k top $gate_x
    vertical metal2 $gate_x $bottom_y $top_y 0.14
    via1 $gate_x $track($input)
    bridge $gate_x $track($input) $device(Mn$k,top)
    bridge $gate_x $track($input) $device(Mp$k,bottom)

    # Mp: sources up to the rail, drains down to the ring track
    for {set j 0} {$j <= $vco_pi_nf} {incr j} {
        set x [column Mp$k $j]
        if {$j % 2 == 0} {
            set y [column_via Mp$k $j top]
            vertical metal2 $x $y $rail_via 0.14
            via1 $x $rail_via h v
        } elseif {$j == 1} {
            set y [column_via Mp$k $j bottom]
            set n_y [column_via Mn$k 1 top]
            vertical metal2 $x $n_y $y 0.14
            via1 $x $track($k)
            bridge $x $track($k) $n_y
            bridge $x $track($k) $y
        } else {
            set y [column_via Mp$k $j bottom]
            vertical metal2 $x $track($k) $y 0.14
            via1 $x $track($k)
            bridge $x $track($k) $y
        }
    }

    for {set j 3} {$j <= $vco_ni_nf} {incr j 2} {
        set y [column_via Mn$k $j top]
        vertical metal2 [column Mn$k $j] $y $track($k) 0.14
        via1 [column Mn$k $j] $track($k)
        bridge [column Mn$k $j] $track($k) $y
    }

    # Mc: gate up to the ring track, sources and drains down to a bar and on to the ring
    set cap_gate [lindex [side_fingers Mc$k top] 0]
    set y [gate_bar Mc$k top]
    via1 $cap_gate $y h v
    vertical metal2 $cap_gate $y $track($k) 0.14
    via1 $cap_gate $track($k)
    bridge $cap_gate $track($k) $y
    for {set j 0} {$j <= $vco_cap_nf} {incr j} {
        vertical metal1 [column Mc$k $j] [expr {$c_bar - 0.13}] [expr {$c_bottom + 0.1}] 0.23
    }
    set cap_vss [expr {$x0 + $vss_x}]
    tap_stripe psd [expr {[column Mc$k 0] - 0.205}] [expr {$cap_vss + 0.205}] $c_tap
    horizontal metal1 [expr {[column Mc$k 0] - 0.205}] [expr {$cap_vss + 0.205}] $c_bar 0.26
    via1 $cap_vss $c_bar h v
    vertical metal2 $cap_vss [expr {$ring_metal - 0.14}] $c_bar 0.14
    via1 $cap_vss [expr {$ring_metal - 0.14}] h v

    # m: Mn sources, Mv drains and Mf drain
    set bar_left [column Mn$k 0]
    set bar_right [column Mf$k 0]
    for {set j 0} {$j <= $vco_ni_nf} {incr j} {
        if {$j % 2 == 0} {
            set x [column Mn$k $j]
            set y [column_via Mn$k $j bottom]
            vertical metal2 $x $m_bar $y 0.14
            via1 $x $m_bar h v
        }
    }
    # Mv's drains take the inner columns, which keeps the junction on m small
    set head [expr {$resistor_y + $rv_reach - 0.3}]
    for {set j 0} {$j <= $vco_vi_nf} {incr j} {
        set x [column Mv$k $j]
        if {$j % 2 == 1} {
            set y [column_via Mv$k $j top]
            vertical metal2 $x $y $m_bar 0.14
            via1 $x $m_bar h v
        } else {
            # s: sources down to the degeneration resistor
            set y [column_via Mv$k $j bottom]
            vertical metal2 $x $head $y 0.14
        }
    }
    horizontal metal2 [expr {[column Mv$k 0] - 0.13}] [expr {[column Mv$k $vco_vi_nf] + 0.13}] $head 0.26
    via1 $rv_x $head v v
    set y [column_via Mf$k 0 top]
    vertical metal2 [column Mf$k 0] $y $m_bar 0.14
    via1 [column Mf$k 0] $m_bar h v
    horizontal metal1 [expr {$bar_left - 0.16}] [expr {$bar_right + 0.16}] $m_bar 0.26

    # f: floor source down to its resistor
    set y [column_via Mf$k 1 bottom]
    set head [expr {$resistor_y + $rf_reach - 0.3}]
    vertical metal2 $rf_x $head $y 0.14
    via1 $rf_x $head v v

    # resistor feet to the ring
    foreach x [list $rv_x $rf_x] reach [list $rv_reach $rf_reach] {
        vertical metal1 $x [expr {$ring_metal - 0.1}] [expr {$resistor_y - $reach + 0.3}] 0.23
    }

    gate_bar Mf$k top
    gate_bar Mv$k bottom
}

# Floor gates and vctrl: bars across every stage, fed from the left side
set last $stage_x([lindex $ring_order end])
set vdd_end [expr {[lindex [side_fingers Mf[lindex $ring_order end] top] end] + [pad_half $vco_floor_l]}]
set vctrl_end [expr {[lindex [side_fingers Mv[lindex $ring_order end] bottom] end] + [pad_half $vco_vi_l]}]
horizontal metal1 [expr {$feed_x - 0.16}] $vdd_end $vdd_bar 0.23
horizontal metal1 [expr {$feed_x - 0.16}] $vctrl_end $vctrl_y 0.23
via1 $feed_x $vdd_bar h v
via1 $feed_x $rail_via h v
vertical metal2 $feed_x $vdd_bar $rail_via 0.14
via1 $feed_x $vctrl_y h v

# Ring tracks. The natural run of a node goes from its own stage's outputs to the next
# stage's input; each run is lengthened to the longest so that every node carries the same
# metal. Runs whose next stage lies to the left grow to the right, and the others to the left.
for {set k 1} {$k <= 5} {incr k} {
    set next [expr {$k % 5 + 1}]
    set outputs [list [column Mp$k 1] [lindex [side_fingers Mc$k top] 0]]
    for {set j 3} {$j <= $vco_pi_nf} {incr j 2} {
        lappend outputs [column Mp$k $j]
    }
    for {set j 3} {$j <= $vco_ni_nf} {incr j 2} {
        lappend outputs [column Mn$k $j]
    }
    set inputs [list [expr {$stage_x($next) + $input_x}]]
    if {$k == 5} {
        lappend inputs [expr {$x_b1 - $buffer_contact}]
    }
    set xs [concat $outputs $inputs]
    set run_left($k) [expr {[tcl::mathfunc::min {*}$xs] - 0.16}]
    set run_right($k) [expr {[tcl::mathfunc::max {*}$xs] + 0.16}]
    set leftward($k) [expr {$stage_x($next) < $stage_x($k)}]
}
set longest 0
for {set k 1} {$k <= 5} {incr k} {
    set longest [expr {max($longest, $run_right($k) - $run_left($k))}]
}
for {set k 1} {$k <= 5} {incr k} {
    if {$leftward($k)} {
        set run_right($k) [expr {$run_left($k) + $longest}]
    } else {
        set run_left($k) [expr {$run_right($k) - $longest}]
    }
    horizontal metal1 $run_left($k) $run_right($k) $track($k) 0.14
    net_label r$k metal1 $run_left($k) [expr {$track($k) - 0.07}] [expr {$run_left($k) + 0.26}] \
        [expr {$track($k) + 0.07}]
}

# Output buffer
foreach stage {1 2} x [list $x_b1 $x_b2] pw [list $vco_b1p_w $vco_b2p_w] nw [list $vco_b1n_w $vco_b2n_w] {
    place_mos Mb${stage}p $pfet $x [expr {$p_bottom + $pw / 2.0}] $pw $buffer_l 1 bottom
    place_mos Mb${stage}n $nfet $x [expr {$n_top - $nw / 2.0}] $nw $buffer_l 1 top
    set buffer_gate($stage) [column Mb${stage}p 0]
    set buffer_drain($stage) [column Mb${stage}p 1]
    set y [column_via Mb${stage}p 0 top]
    vertical metal2 $buffer_gate($stage) $y $rail_via 0.14
    via1 $buffer_gate($stage) $rail_via h v
    vertical metal1 $buffer_gate($stage) [expr {$ring_metal - 0.1}] [expr {[bottom_edge Mb${stage}n] + 0.1}] 0.23
    set p_y [gate_bar Mb${stage}p bottom $buffer_gate($stage)]
    set n_y [gate_bar Mb${stage}n top $buffer_gate($stage)]
    vertical metal2 $buffer_gate($stage) $n_y $p_y 0.14
    set p_y [column_via Mb${stage}p 1 bottom]
    set n_y [column_via Mb${stage}n 1 top]
    vertical metal2 $buffer_drain($stage) $n_y $p_y 0.14
}
via1 $buffer_gate(1) $track(5)
bridge $buffer_gate(1) $track(5) $device(Mb1p,bottom)
horizontal metal2 $buffer_drain(1) $buffer_gate(2) $track(1) 0.26
net_label b1 metal2 $buffer_drain(1) [expr {$track(1) - 0.13}] $buffer_gate(2) [expr {$track(1) + 0.13}]

# Ports
pin VDD metal1 [expr {$ring_metal + 0.2}] $rail_bottom [expr {$width - $ring_metal - 0.2}] $rail_top inout power
pin VSS metal1 0 0 $width $ring_metal inout ground
pin vctrl metal2 0 [expr {$vctrl_y - 0.13}] [expr {$feed_x + 0.13}] [expr {$vctrl_y + 0.13}] input signal
pin out metal2 [expr {$buffer_drain(2) - 0.13}] [expr {$track(3) - 0.13}] $width [expr {$track(3) + 0.13}] output signal

puts "vco: $width um x $height um, stage pitch $stage_pitch um"

# Output and DRC
finish_cell
