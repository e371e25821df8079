# PFD in one row, the ref and fb sides mirror images of each other around the reset logic
source design/pll_params.tcl
source layout/common.tcl
source layout/logic.tcl

start_cell pfd

# Tallest finger in each strip; wider devices are split into equal fingers
set p_finger 2.0
set n_finger 1.0

proc fingers {p_width n_width} {
    global p_finger n_finger
    return [expr {max(int(ceil($p_width / $p_finger - 1e-6)), int(ceil($n_width / $n_finger - 1e-6)))}]
}

proc split_inverter {input output p_width n_width {outer source}} {
    set count [fingers $p_width $n_width]
    return [inverter $input $output [expr {$p_width / $count}] [expr {$n_width / $count}] $count $outer]
}

# One side, from the reset logic outwards. Its clock comes up from the bottom edge between
# the flop's two clock gates, and the pump signals leave at the top edge.
proc side {ck s sb x suffix tg_p_w tg_n_w} {
    global pfd_core_p_w pfd_core_n_w pfd_pull_p_w pfd_reset_n_w pfd_drv_p_w pfd_drv_n_w
    global pfd_inv_p_w pfd_inv_n_w pfd_out_p_w pfd_out_n_w
    global pfd_keep_p_w pfd_keep_n_w pfd_hold_l
    foreach net {a b p q low high} {
        set $net ${net}_$suffix
    }

    # Flop. The reset pulldown and the b pull-up take two fingers each. The second pull-up
    # finger gets a gate column of its own, because over the ck gate of the b stack it would
    # need a track above ck, which already sits above rst, and the row would grow by two tracks.
    set reset_n_w [expr {$pfd_reset_n_w / 2.0}]
    set pull_p_w [expr {$pfd_pull_p_w / 2.0}]
    set core [list \
        [list d $a VSS {}] \
        [list g rst rst $pfd_core_p_w $reset_n_w $pfd_hold_l] \
        [list d ~ $a {}] \
        [list g $ck rst $pfd_core_p_w $reset_n_w $pfd_hold_l] \
        [list d VDD VSS [list [list $ck bottom]]] \
        [list g $a $a $pull_p_w $pfd_core_n_w $pfd_hold_l] \
        [list d $b ~ {}] \
        [list g "" $ck 0 $pfd_core_n_w] \
        [list d VDD $b {}] \
        [list g $a "" $pull_p_w 0 $pfd_hold_l] \
        [list d $b "" {}] \
    ]

    # Driver with x at both ends, the transmission gate sharing one of them. The gate's tie
    # nets drop to the rails at the nearest source columns.
    set driver [split_inverter $b $x $pfd_drv_p_w $pfd_drv_n_w drain]
    lset driver 2 3 [list [list $low VSS]]
    set count [fingers $tg_p_w $tg_n_w]
    set transmission [list [list d $x $x {}]]
    for {set k 0} {$k < $count} {incr k} {
        set node [expr {$k % 2 ? $x : $q}]
        lappend transmission [list g $low $high [expr {$tg_p_w / $count}] [expr {$tg_n_w / $count}]]
        lappend transmission [list d $node $node {}]
    }
    set signal [split_inverter $x $p $pfd_inv_p_w $pfd_inv_n_w]
    lset signal 0 3 [list [list $high VDD]]

    # Output stage, symmetric about its middle: s driver, keeper pair, sb driver
    set s_driver [split_inverter $p $s $pfd_out_p_w $pfd_out_n_w]
    set sb_driver [mirror_columns [split_inverter $q $sb $pfd_out_p_w $pfd_out_n_w] {}]
    lset s_driver 2 3 [list [list $s top]]
    lset sb_driver end-2 3 [list [list $sb top]]
    set keepers [join_columns \
        [mirror_columns [split_inverter $sb $s $pfd_keep_p_w $pfd_keep_n_w] {}] \
        [split_inverter $s $sb $pfd_keep_p_w $pfd_keep_n_w]]
    return [join_columns $core $driver $transmission $signal $s_driver $keepers $sb_driver]
}

# Reset logic. Each NAND device is split in two fingers, the xu pair on the ref side and the
# xd pair on the fb side so that the twin tracks of xu and xd do not overlap. The three na1
# contacts are joined on a track.
set gate_p_w [expr {$pfd_gate_p_w / 2.0}]
set gate_n_w [expr {$pfd_gate_n_w / 2.0}]
set nand [list \
    [list d VDD na1 {}] \
    [list g xu xu $gate_p_w $gate_n_w] \
    [list d nand nand {}] \
    [list g xu xu $gate_p_w $gate_n_w] \
    [list d VDD na1 {}] \
    [list g xd xd $gate_p_w $gate_n_w] \
    [list d nand VSS {}] \
    [list g xd xd $gate_p_w $gate_n_w] \
    [list d VDD na1 {}] \
]
set reset [join_columns $nand [split_inverter nand rst $pfd_gate_p_w $pfd_gate_n_w]]

# Sides and row. The ref side is drawn as an fb side with its own transmission gate, then
# mirrored and renamed, so that both sides keep one wiring.
set fb_side [side fb dn dnb xd d $pfd_dn_tg_p_w $pfd_dn_tg_n_w]
set names {fb ref dn up dnb upb xd xu a_d a_u b_d b_u p_d p_u q_d q_u low_d low_u high_d high_u}
set ref_side [mirror_columns [side fb dn dnb xd d $pfd_up_tg_p_w $pfd_up_tg_n_w] $names]
set row [join_columns $ref_side $reset $fb_side]

set twins {}
foreach {fb_net ref_net} $names {
    dict set twins $fb_net $ref_net
    dict set twins $ref_net $fb_net
}
set ports {ref input fb input up output upb output dn output dnb output}
lassign [logic_row $row $ports $twins] width height tracks
puts "pfd: $width um x $height um, $tracks tracks"

finish_cell
