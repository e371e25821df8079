# Four-phase generator: Johnson counter, four matched retiming slices and their clock star
source design/pll_params.tcl
source layout/common.tcl

start_cell phasegen

# Rows
# Each row is built like a standard-cell row: VSS rail on a p-tap, nfets with their
# diffusion bottoms aligned, a channel of metal1 tracks, pfets with their diffusion tops
# aligned, and the VDD rail on an n-tap. Every device is an island of fingers. Sources run
# to the rails on li, drains and pass-gate terminals cross the channel on li, and each net
# has one metal1 track. An inverter takes its gate contacts in the channel above its source
# columns. A transmission gate takes them outside its island, the pfet's on the left at the
# top of the channel and the nfet's on the right at the bottom, with li stubs to the tracks.
set track_pitch 0.46
set contact_space 0.29
set n_bottom 0.775
set rail_height 0.6

# Every part is drawn through a transform, so that one plan serves all four slices:
# x -> sx x + ox and y -> sy y + oy
set transform {1 1 0 0}

proc place_part {sx sy ox oy} {
    global transform
    set transform [list $sx $sy $ox $oy]
}

proc draw {layer x0 y0 x1 y1} {
    global transform
    lassign $transform sx sy ox oy
    rectangle $layer [expr {$sx * $x0 + $ox}] [expr {$sy * $y0 + $oy}] \
        [expr {$sx * $x1 + $ox}] [expr {$sy * $y1 + $oy}]
}

proc draw_box {layer x y half_x half_y} {
    draw $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

# Vertical strip centred on x, and horizontal band centred on y
proc strip {layer x y0 y1 {half 0.085}} {
    draw $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

proc band {layer x0 x1 y {half 0.085}} {
    draw $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

# Contacts, each with its own landing pads
proc contact_mcon {x y} {
    draw_box mcon $x $y 0.085 0.085
    draw_box metal1 $x $y 0.145 0.115
}

proc contact_via1 {x y} {
    draw_box metal1 $x $y 0.16 0.13
    draw_box via1 $x $y 0.13 0.13
    draw_box metal2 $x $y 0.13 0.16
}

proc contact_via2 {x y} {
    draw_box metal2 $x $y 0.185 0.185
    draw_box via2 $x $y 0.14 0.14
    draw_box metal3 $x $y 0.165 0.165
}

proc contact_via3 {x y} {
    draw_box metal3 $x $y 0.25 0.25
    draw_box via3 $x $y 0.16 0.16
    draw_box metal4 $x $y 0.165 0.165
}

# Poly contact with its li pad, reaching the track at track_y on li
proc gate_contact {x y track_y} {
    draw_box poly $x $y 0.145 0.165
    draw_box pc $x $y 0.085 0.085
    draw_box li $x $y 0.175 0.085
    strip li $x [expr {min($y, $track_y) - 0.085}] [expr {max($y, $track_y) + 0.085}]
    contact_mcon $x $track_y
}

# Row geometry from the finger limits and the number of tracks
proc row_geometry {n_limit p_limit tracks} {
    global track_pitch n_bottom
    set n_top [expr {$n_bottom + $n_limit}]
    set track0 [on_grid [expr {$n_top + 0.3}]]
    set p_bottom [on_grid [expr {$track0 + ($tracks - 1) * $track_pitch + 0.32}]]
    set p_top [expr {$p_bottom + $p_limit}]
    set well [on_grid [expr {($n_top + 0.34 + $p_bottom - 0.18) / 2.0}]]
    return [dict create n_top $n_top track0 $track0 p_bottom $p_bottom p_top $p_top \
        well $well top [on_grid [expr {$p_top + 0.86}]] tracks $tracks]
}

proc track_y {geometry index} {
    global track_pitch
    return [expr {[dict get $geometry track0] + $index * $track_pitch}]
}

# Rails, taps and n-well of a row from x0 to x1
proc paint_frame {geometry x0 x1} {
    global rail_height
    set top [dict get $geometry top]
    draw metal1 $x0 0 $x1 $rail_height
    draw metal1 $x0 [expr {$top - $rail_height}] $x1 $top
    foreach {tap contact bottom} [list psd psc 0 nsd nsc [expr {$top - 0.59}]] {
        set x_in [expr {$x0 + 0.2}]
        set x_out [expr {$x1 - 0.2}]
        draw $tap $x_in $bottom $x_out [expr {$bottom + 0.41}]
        draw li $x_in $bottom $x_out [expr {$bottom + 0.41}]
        foreach layer [list $contact mcon] {
            band $layer [expr {$x_in + 0.12}] [expr {$x_out - 0.12}] [expr {$bottom + 0.205}]
        }
    }
    draw nwell $x0 [dict get $geometry well] $x1 $top
}

# Plans
# A plan places the devices and ports of one part along a row and gives every net a
# track; painting it needs only the row geometry and a transform.
proc new_plan {plan n_limit p_limit start {even_fingers 0}} {
    global plans
    set plans($plan,even_fingers) $even_fingers
    set plans($plan,n_limit) $n_limit
    set plans($plan,p_limit) $p_limit
    set plans($plan,cursor) $start
    set plans($plan,devices) {}
    set plans($plan,ports) {}
}

proc add_device {plan kind name nets wp wn l} {
    global plans devices contact_space
    set nf [expr {max(int(ceil(double($wp) / $plans($plan,p_limit) - 1e-6)), \
        int(ceil(double($wn) / $plans($plan,n_limit) - 1e-6)), 1)}]
    if {$plans($plan,even_fingers) && $nf % 2} {
        incr nf
    }
    set pitch [on_grid [expr {$l + $contact_space}]]
    set margin [expr {$kind eq "inverter" ? 0.28 : 0.7}]
    set col0 [on_grid [expr {$plans($plan,cursor) + $margin}]]
    set plans($plan,cursor) [on_grid [expr {$col0 + $nf * $pitch + $margin}]]
    set devices($plan,$name) [dict create kind $kind nets $nets nf $nf l $l pitch $pitch \
        col0 $col0 wp [on_grid [expr {double($wp) / $nf}]] wn [on_grid [expr {double($wn) / $nf}]]]
    lappend plans($plan,devices) $name
}

proc add_inverter {plan name in out wp wn {l 0.15}} {
    add_device $plan inverter $name [list $in $out] $wp $wn $l
}

# Transmission gate between a and b, pfet gate gp and nfet gate gn
proc add_gate {plan name a b gp gn wp wn {l 0.15}} {
    add_device $plan gate $name [list $a $b $gp $gn] $wp $wn $l
}

proc add_gap {plan width} {
    global plans
    set plans($plan,cursor) [on_grid [expr {$plans($plan,cursor) + $width}]]
}

# Static master-slave flop of the reference netlist, clock inverters first
proc add_flop {plan prefix ck d q clock_p clock_n master_p master_n gate_p gate_n slave_p slave_n} {
    global pg_tgm_p_w pg_tgm_n_w pg_fb_w pg_fb_l pg_fbtg_w
    foreach net {cb c m mb mf s sf} {
        set $net ${prefix}_$net
    }
    add_inverter $plan ${prefix}_c1 $ck $cb $clock_p $clock_n
    add_inverter $plan ${prefix}_c2 $cb $c $clock_p $clock_n
    add_gate $plan ${prefix}_tm $d $m $c $cb $pg_tgm_p_w $pg_tgm_n_w
    add_gate $plan ${prefix}_gm $m $mf $cb $c $pg_fbtg_w $pg_fbtg_w
    add_inverter $plan ${prefix}_fm $mb $mf $pg_fb_w $pg_fb_w $pg_fb_l
    add_inverter $plan ${prefix}_im $m $mb $master_p $master_n
    add_gate $plan ${prefix}_ts $mb $s $cb $c $gate_p $gate_n
    add_gate $plan ${prefix}_gs $s $sf $c $cb $pg_fbtg_w $pg_fbtg_w
    add_inverter $plan ${prefix}_fs $q $sf $pg_fb_w $pg_fb_w $pg_fb_l
    add_inverter $plan ${prefix}_is $s $q $slave_p $slave_n
}

# Port kinds: down, up and out (via1, then metal2 to the row's bottom, top or right edge),
# stack (via1 and via2), stack_up (stack, then metal3 to the top edge) and stack4 (stack and
# via3)
proc add_port {plan net x kind} {
    global plans
    lappend plans($plan,ports) [list $net [on_grid $x] $kind]
}

proc column_x {plan name index} {
    global devices
    set device $devices($plan,$name)
    return [expr {[dict get $device col0] + $index * [dict get $device pitch]}]
}

proc last_column {plan name} {
    global devices
    return [column_x $plan $name [dict get $devices($plan,$name) nf]]
}

proc shift_plan {plan dx} {
    global plans devices
    foreach name $plans($plan,devices) {
        set col0 [dict get $devices($plan,$name) col0]
        dict set devices($plan,$name) col0 [on_grid [expr {$col0 + $dx}]]
    }
    set plans($plan,cursor) [on_grid [expr {$plans($plan,cursor) + $dx}]]
}

# Points where each net meets its track, then a left-edge assignment of the tracks
proc assign_tracks {plan} {
    global plans devices
    foreach name $plans($plan,devices) {
        set device $devices($plan,$name)
        set nets [dict get $device nets]
        for {set j 0} {$j <= [dict get $device nf]} {incr j} {
            lappend points([lindex $nets [expr {$j % 2}]]) [column_x $plan $name $j]
        }
        if {[dict get $device kind] eq "gate"} {
            lappend points([lindex $nets 2]) [expr {[column_x $plan $name 0] - 0.44}]
            lappend points([lindex $nets 3]) [expr {[last_column $plan $name] + 0.44}]
        }
    }
    foreach port $plans($plan,ports) {
        lassign $port net x
        lappend points($net) $x
    }
    set spans {}
    foreach net [array names points] {
        set left [expr {[tcl::mathfunc::min {*}$points($net)] - 0.16}]
        set right [expr {[tcl::mathfunc::max {*}$points($net)] + 0.16}]
        if {$right - $left < 0.4} {
            set right [expr {$left + 0.4}]
        }
        lappend spans [list $left $right $net]
    }
    set ends {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span left right net
        set chosen -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 0.25 <= $left} {
                set chosen $k
                break
            }
        }
        if {$chosen < 0} {
            set chosen [llength $ends]
            lappend ends $right
        } else {
            lset ends $chosen $right
        }
        set plans($plan,track,$net) $chosen
        set plans($plan,span,$net) [list $left $right]
    }
    set plans($plan,nets) [lsort [array names points]]
    set plans($plan,tracks) [expr {max(2, [llength $ends])}]
    return $plans($plan,tracks)
}

proc net_track {plan geometry net} {
    global plans
    return [track_y $geometry $plans($plan,track,$net)]
}

# Diffusion islands and contact columns of a device, the nfet's bottom-aligned and the
# pfet's top-aligned
proc paint_islands {device geometry} {
    global n_bottom
    dict with device {}
    set n_edge [expr {$n_bottom + $wn}]
    set p_top [dict get $geometry p_top]
    set p_edge [expr {$p_top - $wp}]
    set last [expr {$col0 + $nf * $pitch}]
    draw ndiff [expr {$col0 - 0.145}] $n_bottom [expr {$last + 0.145}] $n_edge
    draw pdiff [expr {$col0 - 0.145}] $p_edge [expr {$last + 0.145}] $p_top
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$col0 + $j * $pitch}]
        strip ndc $x [expr {$n_bottom + 0.04}] [expr {$n_edge - 0.04}]
        strip pdc $x [expr {$p_edge + 0.04}] [expr {$p_top - 0.04}]
    }
    return [list $n_edge $p_edge]
}

# Even columns of an inverter are sources, with the gate contacts above them
proc paint_inverter {plan name geometry} {
    global devices n_bottom
    set device $devices($plan,$name)
    dict with device {}
    lassign $nets in out
    lassign [paint_islands $device $geometry] n_edge p_edge
    set p_top [dict get $geometry p_top]
    set top [dict get $geometry top]
    set in_y [net_track $plan $geometry $in]
    set out_y [net_track $plan $geometry $out]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$col0 + ($k + 0.5) * $pitch}]
        strip poly $x [expr {$n_bottom - 0.13}] [expr {$p_top + 0.13}] [expr {$l / 2.0}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$col0 + $j * $pitch}]
        if {$j % 2 == 0} {
            strip li $x 0.3 [expr {$n_edge + 0.04}]
            strip li $x [expr {$p_edge - 0.04}] [expr {$top - 0.3}]
            gate_contact $x $in_y $in_y
        } else {
            strip li $x [expr {$n_bottom - 0.04}] [expr {$p_top + 0.04}]
            contact_mcon $x $out_y
        }
    }
    # gate bar through the contacts and fingers
    set last_finger [expr {$col0 + ($nf - 0.5) * $pitch + $l / 2.0}]
    set last_pad [expr {$col0 + 2 * ($nf / 2) * $pitch + 0.145}]
    band poly [expr {$col0 - 0.145}] [expr {max($last_finger, $last_pad)}] $in_y
}

proc paint_gate {plan name geometry} {
    global devices n_bottom
    set device $devices($plan,$name)
    dict with device {}
    lassign $nets a b gp gn
    paint_islands $device $geometry
    set p_top [dict get $geometry p_top]
    set n_bar [track_y $geometry 0]
    set p_bar [track_y $geometry [expr {[dict get $geometry tracks] - 1}]]
    for {set k 0} {$k < $nf} {incr k} {
        set x [expr {$col0 + ($k + 0.5) * $pitch}]
        strip poly $x [expr {$n_bottom - 0.13}] [expr {$n_bar + 0.085}] [expr {$l / 2.0}]
        strip poly $x [expr {$p_bar - 0.085}] [expr {$p_top + 0.13}] [expr {$l / 2.0}]
    }
    for {set j 0} {$j <= $nf} {incr j} {
        set x [expr {$col0 + $j * $pitch}]
        strip li $x [expr {$n_bottom - 0.04}] [expr {$p_top + 0.04}]
        contact_mcon $x [net_track $plan $geometry [expr {$j % 2 ? $b : $a}]]
    }
    set first_finger [expr {$col0 + 0.5 * $pitch - $l / 2.0}]
    set last_finger [expr {$col0 + ($nf - 0.5) * $pitch + $l / 2.0}]
    set p_pad [expr {$col0 - 0.44}]
    set n_pad [expr {$col0 + $nf * $pitch + 0.44}]
    band poly [expr {$p_pad - 0.145}] $last_finger $p_bar
    band poly $first_finger [expr {$n_pad + 0.145}] $n_bar
    gate_contact $p_pad $p_bar [net_track $plan $geometry $gp]
    gate_contact $n_pad $n_bar [net_track $plan $geometry $gn]
}

proc paint_plan {plan geometry} {
    global plans devices
    foreach name $plans($plan,devices) {
        paint_[dict get $devices($plan,$name) kind] $plan $name $geometry
    }
    foreach net $plans($plan,nets) {
        lassign $plans($plan,span,$net) left right
        set y [net_track $plan $geometry $net]
        band metal1 $left $right $y 0.115
    }
    set top [dict get $geometry top]
    foreach port $plans($plan,ports) {
        lassign $port net x kind
        set y [net_track $plan $geometry $net]
        contact_via1 $x $y
        switch $kind {
            down {strip metal2 $x 0 $y 0.13}
            up {strip metal2 $x $y $top 0.13}
            out {band metal2 $x $plans($plan,right) $y 0.2}
            default {contact_via2 $x $y}
        }
        switch $kind {
            stack_up {strip metal3 $x $y $top 0.2}
            stack4 {contact_via3 $x $y}
        }
    }
}

# Slice: retiming flop and its two buffers, clock at the left end and the phase at the right.
# Fingers grow with the flop up to 10 um for a pfet, which keeps every diffusion well within
# 15 um of its tap (LU.2, LU.3). Wider devices take more fingers.
set flop_p [tcl::mathfunc::max $pg_rt_clk_p_w $pg_rt_mst_p_w $pg_rt_tg_p_w $pg_rt_slv_p_w]
set flop_n [tcl::mathfunc::max $pg_rt_clk_n_w $pg_rt_mst_n_w $pg_rt_tg_n_w $pg_rt_slv_n_w]
set slice_p_limit [on_grid [expr {min(10.0, max(4.0, $flop_p / 2.0))}]]
set slice_n_limit [on_grid [expr {min(5.0, max(2.0, $flop_n / 2.0))}]]
new_plan slice $slice_n_limit $slice_p_limit 0.5
add_flop slice r ck d q $pg_rt_clk_p_w $pg_rt_clk_n_w $pg_rt_mst_p_w $pg_rt_mst_n_w \
    $pg_rt_tg_p_w $pg_rt_tg_n_w $pg_rt_slv_p_w $pg_rt_slv_n_w
add_inverter slice b1 q o $pg_buf1_p_w $pg_buf1_n_w
add_inverter slice b2 o ph $pg_buf2_p_w $pg_buf2_n_w
set ck_x [column_x slice r_c1 0]
set d_x [column_x slice r_tm 0]
set ph_x [on_grid [expr {$plans(slice,cursor) + 0.3}]]
add_port slice ck $ck_x stack
add_port slice d $d_x down
add_port slice ph $ph_x out
set slice_width [on_grid [expr {$ph_x + 0.5}]]
set plans(slice,right) $slice_width

# Centre column: half of the star driver in each slice row, the two halves mirror images of
# each other. Each half has an even number of fingers, so that it is symmetric about the
# centre line too. clkn comes down the centre line and vco_clk rises from both halves to
# the root.
set centre_half 2.4
set root_drop 0.75
new_plan driver $slice_n_limit $slice_p_limit 0 1
add_inverter driver i2 clkn vco_clk [expr {$pg_star_p_w / 2.0}] [expr {$pg_star_n_w / 2.0}]
shift_plan driver [expr {-([column_x driver i2 0] + [last_column driver i2]) / 2.0}]
add_port driver clkn 0 up
add_port driver clkn 0 down
add_port driver vco_clk [expr {-$root_drop}] stack_up
add_port driver vco_clk $root_drop stack_up

# Johnson rows: ja with its inverter and the input inverter above the slices, jb with its
# inverter below. Each flop's clock input sits on the centre line, where the counter's own
# branch comes down. The lines a and bn between the two rows toggle at the launching edge
# of two phases each, so they stay away from the clock inverters and run down the outer
# edges, over a VSS strap.
set end_width 3.4
set d_offset [expr {$centre_half + $d_x}]
set cross_x [on_grid [expr {$centre_half + $slice_width + $end_width - 0.7}]]
set counter_p_limit [tcl::mathfunc::max $pg_j_p_w $pg_in_p_w $pg_tgm_p_w $pg_fb_w $pg_fbtg_w]
set counter_n_limit [tcl::mathfunc::max $pg_j_n_w $pg_in_n_w $pg_tgm_n_w $pg_fb_w $pg_fbtg_w]
foreach {plan flop inverter d q out left_net right_net} {
    upper ja na bn a an a an
    lower jb nb a b bn b bn
} {
    new_plan $plan $counter_n_limit $counter_p_limit 0
    add_inverter $plan $inverter $q $out $pg_j_p_w $pg_j_n_w
    add_gap $plan 1.0
    if {$plan eq "upper"} {
        add_inverter $plan i1 clk clkn $pg_in_p_w $pg_in_n_w
        add_gap $plan 0.5
    }
    add_flop $plan $flop ck $d $q {*}[lrepeat 4 $pg_j_p_w $pg_j_n_w]
    shift_plan $plan [expr {-[column_x $plan ${flop}_c1 0]}]
    add_port $plan ck 0 stack4
    add_port $plan $left_net [expr {-$d_offset}] down
    add_port $plan $right_net $d_offset down
    add_port $plan a [expr {-$cross_x}] stack4
    add_port $plan bn $cross_x stack4
}
set clk_x [column_x upper i1 0]
set clkn_x [expr {[last_column upper i1] + 0.2}]
add_port upper clk $clk_x stack_up
add_port upper clkn $clkn_x down

# Row geometries
set slice_tracks [tcl::mathfunc::max [assign_tracks slice] [assign_tracks driver]]
set slice_row [row_geometry $slice_n_limit $slice_p_limit $slice_tracks]
set counter_tracks [tcl::mathfunc::max [assign_tracks upper] [assign_tracks lower]]
set counter_row [row_geometry $counter_n_limit $counter_p_limit $counter_tracks]
set slice_height [dict get $slice_row top]
set counter_height [dict get $counter_row top]

# Floorplan
# Bottom up: jb's row (flipped, VSS on top), the slices of ph1 and ph3, the shared VDD rail
# with the star's root, the slices of ph0 and ph2 (flipped), ja's row. The left slices are
# mirror images of the right ones, so the four slices and the four legs of the star from
# the root to their clock inputs are the same shape. The end columns carry the rail straps
# and the lines between the Johnson rows.
set half_width [on_grid [expr {$centre_half + $slice_width + $end_width}]]
set width [expr {2 * $half_width}]
set centre $half_width
set mid [expr {$counter_height + $slice_height}]
set upper_base [expr {$mid + $slice_height}]
set height [expr {$upper_base + $counter_height}]
set right_slice [expr {$centre + $centre_half}]
set left_slice [expr {$centre - $centre_half}]

place_part 1 -1 0 $counter_height
paint_frame $counter_row 0 $width
place_part 1 -1 $centre $counter_height
paint_plan lower $counter_row

place_part 1 1 0 $counter_height
paint_frame $slice_row 0 $width
place_part 1 1 $centre $counter_height
paint_plan driver $slice_row
place_part -1 1 $left_slice $counter_height
paint_plan slice $slice_row
place_part 1 1 $right_slice $counter_height
paint_plan slice $slice_row

place_part 1 -1 0 $upper_base
paint_frame $slice_row 0 $width
place_part 1 -1 $centre $upper_base
paint_plan driver $slice_row
place_part -1 -1 $left_slice $upper_base
paint_plan slice $slice_row
place_part 1 -1 $right_slice $upper_base
paint_plan slice $slice_row

place_part 1 1 0 $upper_base
paint_frame $counter_row 0 $width
place_part 1 1 $centre $upper_base
paint_plan upper $counter_row
place_part 1 1 0 0

# Clock star: a metal3 H from the root to the four clock inputs
set leg_x [expr {$centre_half + $ck_x}]
set leg_y [expr {$slice_height - [net_track slice $slice_row ck]}]
horizontal metal3 [expr {$centre - $leg_x - 0.2}] [expr {$centre + $leg_x + 0.2}] $mid 0.4
foreach side {-1 1} {
    set x [expr {$centre + $side * $leg_x}]
    vertical metal3 $x [expr {$mid - $leg_y - 0.2}] [expr {$mid + $leg_y + 0.2}] 0.4
}
net_label vco_clk metal3 [expr {$centre + 0.4}] [expr {$mid - 0.1}] [expr {$centre + 0.5}] \
    [expr {$mid + 0.1}]

# Counter branch on the centre line and the lines between the Johnson rows, on metal4
place_part 1 1 $centre 0
contact_via3 0 $mid
set lower_y [expr {$counter_height - [net_track lower $counter_row ck]}]
set upper_y [expr {$upper_base + [net_track upper $counter_row ck]}]
strip metal4 0 $lower_y $upper_y 0.2
foreach net {a bn} x [list [expr {-$cross_x}] $cross_x] {
    set lower_y [expr {$counter_height - [net_track lower $counter_row $net]}]
    set upper_y [expr {$upper_base + [net_track upper $counter_row $net]}]
    strip metal4 $x $lower_y $upper_y 0.2
}

# clkn from the input inverter over to the centre line
band metal2 [expr {min($clkn_x, 0) - 0.13}] [expr {max($clkn_x, 0) + 0.13}] $upper_base 0.13
place_part 1 1 0 0

# Phase outputs to the side edges
set upper_ph [expr {$upper_base - [net_track slice $slice_row ph]}]
set lower_ph [expr {$counter_height + [net_track slice $slice_row ph]}]
foreach name {ph0 ph2 ph1 ph3} side {-1 1 -1 1} y [list $upper_ph $upper_ph $lower_ph $lower_ph] {
    set inner [expr {$centre + $side * ($centre_half + $slice_width)}]
    set edge [expr {$side < 0 ? 0 : $width}]
    horizontal metal2 $inner $edge $y 0.4
    set pin_end [expr {$edge - $side * 0.6}]
    pin $name metal2 [expr {min($edge, $pin_end)}] [expr {$y - 0.2}] [expr {max($edge, $pin_end)}] \
        [expr {$y + 0.2}] output signal
}

# Rail straps on metal3 in the end columns, the VSS strap under the counter line, where it
# shields the phase output that crosses below
set ground_rails [list $counter_height $upper_base]
set supply_rails [list 0.3 $mid [expr {$height - 0.3}]]
foreach side {-1 1} {
    set ground_x [expr {$centre + $side * $cross_x}]
    set supply_x [expr {$centre + $side * ($half_width - 2.2)}]
    vertical metal3 $ground_x [expr {$counter_height - 0.3}] [expr {$upper_base + 0.3}] 1.0
    vertical metal3 $supply_x 0 $height 0.8
    foreach x [list $ground_x $supply_x] rails [list $ground_rails $supply_rails] {
        foreach y $rails {
            contact_via1 $x $y
            contact_via2 $x $y
        }
    }
}

# Ports
pin VDD metal1 0 0 $width $rail_height inout power
pin VDD metal1 0 [expr {$height - $rail_height}] $width $height inout power
foreach y $ground_rails {
    pin VSS metal1 0 [expr {$y - $rail_height}] $width [expr {$y + $rail_height}] inout ground
}
set clk_pin [expr {$centre + $clk_x}]
pin clk metal3 [expr {$clk_pin - 0.2}] [expr {$height - 0.6}] [expr {$clk_pin + 0.2}] $height \
    input signal

puts "phasegen: $width um x $height um, slice $slice_width um, tracks $slice_tracks and\
    $counter_tracks"

# Output and DRC
finish_cell
