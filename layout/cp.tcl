# Charge pump with drain-side steering, its cascode biases and the idle-node buffer
source design/pll_params.tcl
source layout/common.tcl

start_cell cp
set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Floorplan
# Bottom to top: VSS rail on the p-tap, N row (diffusion bottoms aligned), P row (diffusion
# tops aligned) in the n-well, VDD rail on the n-tap. Every device sits in its own slot along
# its row. Source and drain fingers are strapped on metal2 inside the slot, and metal3 drops
# join the straps and gate strips to metal4 tracks, one per net and row.
set rail_height 0.6
set n_bottom 1.3
set p_tallest [expr {max($cp_up_w, $cp_pswitch_w, $cp_pcas_w)}]
set well_enclosure 0.18
set slot_margin 0.45
set drop_pitch 0.75
set drop_width 0.4
set track_pitch 0.65
set track_width 0.34

# Metal4 tracks: one per net over the N row for the N terminals and one over the P row for
# the P terminals, so that no drop of one row crosses a drop of the other. A net with
# terminals in both rows joins its two tracks at the right end of the cell. vctrl runs
# between the two cascode biases, which are quiet, and never beside idle or a switch drive.
set n_nets {dn dnb dn_x dn_d ref_x btn nbias pbias vcasn vctrl vcasp idle bnl bpl}
set p_nets {pbias vcasn vctrl vcasp idle bnl bpl up_x up_d ref_p btp up upb}
set index 0
foreach net $n_nets {
    set track(n,$net) [on_grid [expr {$n_bottom + 0.4 + $index * $track_pitch}]]
    incr index
}
set p_top [on_grid [expr {$track(n,[lindex $n_nets end]) + 1.1 + $p_tallest}]]
set vdd_rail [expr {$p_top + 0.45}]
set height [expr {$vdd_rail + $rail_height}]
set index 0
foreach net $p_nets {
    set track(p,$net) [on_grid [expr {$p_top - 0.6 - $index * $track_pitch}]]
    incr index
}

set drops {}

proc finger_parameters {w l nf pad_side} {
    set top [expr {$pad_side eq "top" ? 1 : 0}]
    return [list w $w l $l nf $nf m 1 guard 0 topc $top botc [expr {1 - $top}]]
}

# Free x for a metal3 drop between y0 and y1 inside lo..hi, nearest to prefer
proc free_drop {lo hi prefer y0 y1} {
    global drops drop_pitch
    set steps [expr {int(round(($hi - $lo) / 0.05))}]
    set candidates {}
    for {set step 0} {$step <= $steps} {incr step} {
        set x [on_grid [expr {$lo + $step * 0.05}]]
        lappend candidates [list [expr {abs($x - $prefer)}] $x]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        set clear 1
        foreach drop $drops {
            lassign $drop other bottom top
            if {abs($other - $x) < $drop_pitch - 0.001 && $y0 < $top + 0.6 && $y1 > $bottom - 0.6} {
                set clear 0
                break
            }
        }
        if {$clear} {
            return $x
        }
    }
    error "no room for a metal3 drop in $lo..$hi between $y0 and $y1"
}

# Via2 at x y, metal3 down or up to the net's track, via3 there
proc drop_to_track {row net x y} {
    global track drops drop_width track_span
    set track_y $track($row,$net)
    set bottom [expr {min($y, $track_y) - 0.2}]
    set top [expr {max($y, $track_y) + 0.2}]
    if {$top - $bottom < 0.7} {
        set top [expr {$bottom + 0.7}]
    }
    rectangle metal2 [expr {$x - 0.2}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
    rectangle via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    vertical metal3 $x $bottom $top $drop_width
    rectangle via3 [expr {$x - 0.16}] [expr {$track_y - 0.16}] [expr {$x + 0.16}] [expr {$track_y + 0.16}]
    lappend drops [list $x $bottom $top]
    extend_track $row $net $x
}

proc extend_track {row net x} {
    global track_span
    if {[info exists track_span($row,$net)]} {
        lassign $track_span($row,$net) left right
        set track_span($row,$net) [list [expr {min($left, $x)}] [expr {max($right, $x)}]]
    } else {
        set track_span($row,$net) [list $x $x]
    }
}

# Metal2 strap at y over the given finger columns, joined to the net's track
proc strap {row net columns y lo hi} {
    global track
    set prefer [expr {([lindex $columns 0] + [lindex $columns end]) / 2.0}]
    set track_y $track($row,$net)
    set x [free_drop $lo $hi $prefer [expr {min($y, $track_y)}] [expr {max($y, $track_y)}]]
    foreach column $columns {
        via1 $column $y v h
    }
    set left [expr {min([tcl::mathfunc::min {*}$columns] - 0.16, $x - 0.2)}]
    set right [expr {max([tcl::mathfunc::max {*}$columns] + 0.16, $x + 0.2)}]
    rectangle metal2 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    drop_to_track $row $net $x $y
}

# Device of nf fingers centred in the slot x0..x1 of its row, wired to its nets. Even
# columns are sources, odd columns drains. Sources on a rail run straight to it on metal1.
proc device {name row x0 x1 w l nf gate drain source} {
    global nfet pfet n_bottom p_top rail_height vdd_rail track
    set model [expr {$row eq "n" ? $nfet : $pfet}]
    set pad_side [expr {$row eq "n" ? "top" : "bottom"}]
    set parameters [finger_parameters $w $l $nf $pad_side]
    set centre_x [on_grid [expr {($x0 + $x1) / 2.0}]]
    if {$row eq "n"} {
        set centre_y [expr {$n_bottom + $w / 2.0}]
    } else {
        set centre_y [expr {$p_top - $w / 2.0}]
    }
    place_device $name $model $centre_x $centre_y $parameters
    set pad [lindex [device_cell $model $parameters] 3]
    set pad_y [expr {[on_grid $centre_y] + $pad}]

    # The generator repeats fingers every L + 0.29 um (one shared contact column)
    set pitch [expr {$l + 0.29}]
    set sources {}
    set drains {}
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$centre_x + ($k - $nf / 2.0) * $pitch}]
        if {$k % 2 == 0} {lappend sources $x} else {lappend drains $x}
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$centre_x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set bottom [expr {$centre_y - $w / 2.0}]
    set top [expr {$centre_y + $w / 2.0}]
    set lo [expr {$x0 + 0.25}]
    set hi [expr {$x1 - 0.25}]

    # gate strip over the pads, then up to metal2
    if {$nf > 1} {
        horizontal metal1 [expr {[lindex $gates 0] - 0.2}] [expr {[lindex $gates end] + 0.2}] $pad_y 0.23
    }
    set track_y $track($row,$gate)
    set x [free_drop $lo $hi $centre_x [expr {min($pad_y, $track_y)}] [expr {max($pad_y, $track_y)}]]
    set nearest [lindex [lsort -real -command [list nearer $x] $gates] 0]
    via1 $nearest $pad_y h h
    horizontal metal2 [expr {min($nearest, $x) - 0.16}] [expr {max($nearest, $x) + 0.16}] $pad_y 0.3
    drop_to_track $row $gate $x $pad_y

    # A device too short for two straps gets both at mid-height, source left, drain right
    set short [expr {$w < 1.3}]
    if {$row eq "n"} {
        set source_y [expr {$short ? $centre_y : $bottom + 0.35}]
        set drain_y [expr {$short ? $centre_y : $top - 0.35}]
    } else {
        set source_y [expr {$short ? $centre_y : $top - 0.35}]
        set drain_y [expr {$short ? $centre_y : $bottom + 0.35}]
    }

    if {$source in {VDD VSS}} {
        foreach column $sources {
            if {$row eq "n"} {
                vertical metal1 $column [expr {$rail_height - 0.1}] [expr {$bottom + 0.3}] 0.23
            } else {
                vertical metal1 $column [expr {$top - 0.3}] [expr {$vdd_rail + 0.1}] 0.23
            }
        }
    } elseif {$short} {
        strap $row $source $sources $source_y $lo [lindex $sources 0]
    } else {
        strap $row $source $sources $source_y $lo $hi
    }
    if {$short} {
        strap $row $drain $drains $drain_y [lindex $drains end] $hi
    } else {
        strap $row $drain $drains $drain_y $lo $hi
    }
}

proc nearer {x a b} {
    return [expr {abs($a - $x) < abs($b - $x) ? -1 : 1}]
}

# Slot of a device: its fingers and room for four drops
proc slot_width {w l nf} {
    global slot_margin drop_pitch
    set body [expr {$nf * ($l + 0.29) + 0.29}]
    return [on_grid [expr {max($body + 2 * $slot_margin, 4 * $drop_pitch + 0.5)}]]
}

proc row {name start devices} {
    set x $start
    foreach entry $devices {
        lassign $entry device w l nf gate drain source
        set next [expr {$x + [slot_width $w $l $nf]}]
        device $device $name $x $next $w $l $nf $gate $drain $source
        set x $next
    }
    return $x
}

# N row: DN sink and its steering, the UP reference sink, cascode bias, buffer halves
set n_devices [list \
    [list Mdn $cp_dn_w $cp_dn_l $cp_dn_fingers nbias dn_x VSS] \
    [list Mdnc $cp_ncas_w $cp_ncas_l $cp_ncas_fingers vcasn dn_d dn_x] \
    [list Msdv $cp_nswitch_w $cp_nswitch_l 1 dn vctrl dn_d] \
    [list Msdi $cp_nswitch_w $cp_nswitch_l 1 dnb idle dn_d] \
    [list Mrnc $cp_ncas_w $cp_ncas_l $cp_ncas_fingers vcasn pbias ref_x] \
    [list Mrn $cp_dn_w $cp_dn_l $cp_dn_fingers nbias ref_x VSS] \
    [list Mcn $cp_bias_sink_w $cp_dn_l 1 nbias vcasp VSS] \
    [list Mcd $cp_ncas_diode_w $cp_ncas_diode_l 1 vcasn vcasn VSS] \
    [list Mbt $cp_buf_ntail_w $cp_dn_l 1 nbias btn VSS] \
    [list Mbn1 $cp_buf_npair_w $cp_buf_npair_l $cp_buf_npair_fingers vctrl bnl btn] \
    [list Mbn2 $cp_buf_npair_w $cp_buf_npair_l $cp_buf_npair_fingers idle idle btn] \
    [list Mbk1 $cp_buf_nload_w $cp_buf_nload_l 1 bpl bpl VSS] \
    [list Mbk2 $cp_buf_nload_w $cp_buf_nload_l 1 bpl idle VSS] \
]

# P row: UP source and its steering, the reference diode, cascode bias, buffer; the p pair
# sits in a well of its own, tied to its sources
set p_devices [list \
    [list Mup $cp_up_w $cp_up_l $cp_up_fingers pbias up_x VDD] \
    [list Mupc $cp_pcas_w $cp_pcas_l $cp_pcas_fingers vcasp up_d up_x] \
    [list Msuv $cp_pswitch_w $cp_pswitch_l 1 upb vctrl up_d] \
    [list Msui $cp_pswitch_w $cp_pswitch_l 1 up idle up_d] \
    [list Mrpc $cp_pcas_w $cp_pcas_l $cp_pcas_fingers vcasp pbias ref_p] \
    [list Mrp $cp_up_w $cp_up_l $cp_up_fingers pbias ref_p VDD] \
    [list Mcp $cp_pcas_diode_w $cp_pcas_diode_l 1 vcasp vcasp VDD] \
    [list Mcm $cp_pcas_diode_w $cp_pcas_diode_l 1 vcasp vcasn VDD] \
    [list Mbpt $cp_up_w $cp_up_l $cp_buf_ptail_fingers pbias btp VDD] \
    [list Mbl1 $cp_buf_pload_w $cp_buf_pload_l $cp_buf_pload_fingers bnl bnl VDD] \
    [list Mbl2 $cp_buf_pload_w $cp_buf_pload_l $cp_buf_pload_fingers bnl idle VDD] \
]
set pair_devices [list \
    [list Mbp1 $cp_buf_ppair_w $cp_buf_ppair_l $cp_buf_ppair_fingers vctrl bpl btp] \
    [list Mbp2 $cp_buf_ppair_w $cp_buf_ppair_l $cp_buf_ppair_fingers idle idle btp] \
]

set n_end [row n 0.3 $n_devices]
set well_right [row p 0.3 $p_devices]

# The island well keeps 1.27 um from the main well (nwell.2a)
set island_left [on_grid [expr {$well_right + 1.4}]]
set pair_end [row p [expr {$island_left + 0.1}] $pair_devices]
set island_right [expr {$pair_end + 0.1}]
set joiner_left [on_grid [expr {max($n_end, $island_right) + 0.5}]]
set index 0
foreach net $n_nets {
    if {$net ni $p_nets} continue
    set x [expr {$joiner_left + $index * $drop_pitch}]
    set bottom [expr {$track(n,$net) - 0.2}]
    set top [expr {$track(p,$net) + 0.2}]
    vertical metal3 $x $bottom $top $drop_width
    foreach row {n p} {
        rectangle via3 [expr {$x - 0.16}] [expr {$track($row,$net) - 0.16}] \
            [expr {$x + 0.16}] [expr {$track($row,$net) + 0.16}]
        extend_track $row $net $x
    }
    incr index
}
set width [on_grid [expr {$joiner_left + $index * $drop_pitch + 0.3}]]

# Wells and taps
set pair_bottom [expr {$p_top - $cp_buf_ppair_w}]
set tap_bottom [expr {$p_top + 0.4}]
rectangle nwell 0 [expr {$p_top - $p_tallest - $well_enclosure - 0.5}] $well_right $height
rectangle nwell $island_left [expr {$pair_bottom - $well_enclosure - 0.5}] $island_right $height
tap_stripe psd 0.3 [expr {$width - 0.3}] 0.1
tap_stripe nsd 0.5 [expr {$well_right - 0.5}] $tap_bottom
tap_stripe nsd [expr {$island_left + 0.5}] [expr {$island_right - 0.5}] $tap_bottom

# The island tap joins btp on metal1 above the pair, away from the VDD rail
set island_tap_y [expr {$tap_bottom + 0.205}]
rectangle metal1 [expr {$island_left + 0.5}] [expr {$island_tap_y - 0.2}] \
    [expr {$island_right - 0.5}] [expr {$island_tap_y + 0.2}]
set x [free_drop [expr {$island_left + 0.8}] [expr {$island_right - 0.8}] \
    [expr {($island_left + $island_right) / 2.0}] $track(p,btp) $island_tap_y]
via1 $x $island_tap_y h h
drop_to_track p btp $x $island_tap_y

# Tracks, with the ports taken to the left edge on the N track (up and upb on the P track)
set ports {nbias up upb dn dnb vctrl}
foreach key [lsort [array names track_span]] {
    lassign [split $key ,] row net
    lassign $track_span($key) left right
    set left [expr {$net in $ports ? 0 : $left - 0.2}]
    horizontal metal4 $left [expr {$right + 0.2}] $track($key) $track_width
    if {$net ni $ports} {
        net_label $net metal4 [expr {$right - 0.1}] [expr {$track($key) - 0.1}] \
            [expr {$right + 0.1}] [expr {$track($key) + 0.1}]
    }
}

# Ports
pin VSS metal1 0 0 $width $rail_height inout ground
pin VDD metal1 0 $vdd_rail [expr {$island_left - 0.5}] $height inout power
foreach net $ports {
    set class [expr {$net eq "vctrl" ? "inout" : "input"}]
    set row [expr {$net in $n_nets ? "n" : "p"}]
    pin $net metal4 0 [expr {$track($row,$net) - 0.17}] 0.6 [expr {$track($row,$net) + 0.17}] $class signal
}

# Output and DRC
finish_cell
