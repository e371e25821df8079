# Logic rows painted straight in diffusion, poly and li, with a metal1 channel between the strips

# A row is a list of columns from left to right, diffusion and gate columns in turn. A gate
# column {g P N P_width N_width ?P_length? ?N_length?} names the gate nets of its pfet and
# nfet, empty where the strip has no device, and their lengths, 0.15 unless given. A
# diffusion column {d P N extras} names the node of each strip, which is a contacted net, ~
# for a series node without contact, empty for no diffusion, or A|B where the strip breaks
# (A ends the left piece, B starts the right one). Each extra {net target} drops the net on
# metal2 to the VDD or VSS rail or to the top or bottom edge.
#
# The pfets are bottom-aligned on the channel and the nfets top-aligned on it. Every gate is
# contacted in the channel, on the metal1 track of its net. Source and drain contacts reach
# their tracks on metal2, and VDD and VSS contacts reach the tap stripes on li.

# Inverter of one or more fingers, sources at both ends unless outer is drain
proc inverter {input output p_width n_width {fingers 1} {outer source}} {
    set columns {}
    for {set k 0} {$k <= $fingers} {incr k} {
        if {($k % 2 == 0) == ($outer eq "source")} {
            lappend columns [list d VDD VSS {}]
        } else {
            lappend columns [list d $output $output {}]
        }
        if {$k < $fingers} {
            lappend columns [list g $input $input $p_width $n_width]
        }
    }
    return $columns
}

proc merge_node {left right} {
    if {$left eq ""} {
        return $right
    }
    if {$right eq "" || $left eq $right} {
        return $left
    }
    return "$left|$right"
}

# Pieces end to end. The last diffusion column of one piece and the first of the next become
# one column, shared where their nets agree and broken where they differ.
proc join_columns {args} {
    set row {}
    foreach piece $args {
        if {[llength $row] == 0} {
            set row $piece
            continue
        }
        lassign [lindex $row end] - p_left n_left extras_left
        lassign [lindex $piece 0] - p_right n_right extras_right
        set joined [list d [merge_node $p_left $p_right] [merge_node $n_left $n_right] \
            [concat $extras_left $extras_right]]
        set row [concat [lrange $row 0 end-1] [list $joined] [lrange $piece 1 end]]
    }
    return $row
}

proc rename_node {node names} {
    set parts {}
    foreach part [split $node |] {
        lappend parts [expr {[dict exists $names $part] ? [dict get $names $part] : $part}]
    }
    return [join [lreverse $parts] |]
}

# Mirror image of a piece, with its nets renamed
proc mirror_columns {columns names} {
    set mirrored {}
    foreach column [lreverse $columns] {
        if {[lindex $column 0] eq "g"} {
            lassign $column - p n p_width n_width
            lappend mirrored [list g [rename_node $p $names] [rename_node $n $names] $p_width $n_width \
                {*}[lrange $column 5 end]]
            continue
        }
        lassign $column - p n extras
        set renamed {}
        foreach extra $extras {
            lappend renamed [list [rename_node [lindex $extra 0] $names] [lindex $extra 1]]
        }
        lappend mirrored [list d [rename_node $p $names] [rename_node $n $names] $renamed]
    }
    return $mirrored
}

# Gates of L = 0.15 are 0.48 apart across a contact and 1.0 across a break. Two devices of one
# strip with a gate column between them that has none in that strip also keep 1.0, for the
# diffusion spacing. A longer gate widens every pitch, contact offset and diffusion end
# around its column by half the extra length. A gate contact keeps 0.36 from the strips, so
# that its li clears the li of the diffusion contacts beside it.
namespace eval logic {
    variable base_length 0.15
    variable gate_pitch 0.48
    variable break_pitch 1.0
    variable contact_offset 0.24
    variable diffusion_end 0.365
    variable track_pitch 0.4
    variable channel_margin 0.36
    variable pad_inset 0.15
    variable rail_height 0.6
    variable edge_margin 0.8
}

# x of every gate column, keyed by its index in the row
proc logic::place {columns} {
    variable gate_pitch
    variable break_pitch
    variable contact_offset
    variable edge_margin
    set gates {}
    set previous ""
    set last_device {p "" n ""}
    for {set i 0} {$i < [llength $columns]} {incr i} {
        if {[lindex $columns $i 0] ne "g"} {
            continue
        }
        set grow [logic::grow [lindex $columns $i]]
        if {$previous eq ""} {
            set x [expr {$edge_margin + $contact_offset + $grow}]
        } else {
            set between [lindex $columns [expr {$i - 1}]]
            set wide [expr {[string match *|* [lindex $between 1]] || [string match *|* [lindex $between 2]]}]
            set x [expr {$x + ($wide ? $break_pitch : $gate_pitch) + [logic::grow [lindex $columns $previous]] + $grow}]
        }
        foreach strip {p n} {
            if {[logic::device [lindex $columns $i] $strip] eq ""} {
                continue
            }
            set before [dict get $last_device $strip]
            if {$before ne "" && $before != $previous} {
                set x [expr {max($x, [dict get $gates $before] + $break_pitch + [logic::grow [lindex $columns $before]] + $grow)}]
            }
            dict set last_device $strip $i
        }
        dict set gates $i $x
        set previous $i
    }
    return $gates
}

# Width of the device of one strip in a gate column, empty for none
proc logic::device {column strip} {
    lassign $column - p n p_width n_width
    if {$strip eq "p"} {
        return [expr {$p eq "" ? "" : $p_width}]
    }
    return [expr {$n eq "" ? "" : $n_width}]
}

# Gate length of the device of one strip, empty for none
proc logic::length {column strip} {
    variable base_length
    if {[logic::device $column $strip] eq ""} {
        return ""
    }
    set length [lindex $column [expr {$strip eq "p" ? 5 : 6}]]
    if {$length eq ""} {
        return $base_length
    }
    if {$length < $base_length - 1e-6} {
        error "logic row: gate length $length is below $base_length"
    }
    return $length
}

# Half the extra length of the longest gate of a column, by which its surroundings move out
proc logic::grow {column} {
    variable base_length
    set longest $base_length
    foreach strip {p n} {
        set length [logic::length $column $strip]
        if {$length ne ""} {
            set longest [expr {max($longest, $length)}]
        }
    }
    return [expr {($longest - $base_length) / 2.0}]
}

# Distance from a gate column's centre to the contacts beside it
proc logic::contact_distance {columns i} {
    return [expr {$logic::contact_offset + [logic::grow [lindex $columns $i]]}]
}

proc logic::is_rail {net} {
    return [expr {$net in {VDD VSS}}]
}

# Contact positions of every diffusion column: one in a plain column, and in a wide one a left
# and a right one, next to their gates
proc logic::places {columns gates i} {
    set left [expr {$i > 0 ? [dict get $gates [expr {$i - 1}]] : ""}]
    set right [expr {$i < [llength $columns] - 1 ? [dict get $gates [expr {$i + 1}]] : ""}]
    if {$left eq ""} {
        return [list [expr {$right - [logic::contact_distance $columns [expr {$i + 1}]]}]]
    }
    if {$right eq ""} {
        return [list [expr {$left + [logic::contact_distance $columns [expr {$i - 1}]]}]]
    }
    set near_left [expr {$left + [logic::contact_distance $columns [expr {$i - 1}]]}]
    set near_right [expr {$right - [logic::contact_distance $columns [expr {$i + 1}]]}]
    if {$near_right - $near_left > 0.02} {
        return [list $near_left $near_right]
    }
    return [list [expr {($near_left + $near_right) / 2.0}]]
}

# Contacts {strip net x} of the row, and the diffusion that fills a wide column between two
# devices of one node
proc logic::contacts {columns gates} {
    set contacts {}
    set fills {}
    set count [llength $columns]
    for {set i 0} {$i < $count} {incr i 2} {
        lassign [lindex $columns $i] kind p n
        if {$kind ne "d"} {
            error "logic row: column $i is not a diffusion column"
        }
        set places [logic::places $columns $gates $i]
        foreach strip {p n} node [list $p $n] {
            set left_device [expr {$i > 0 ? [logic::device [lindex $columns [expr {$i - 1}]] $strip] : ""}]
            set right_device [expr {$i < $count - 1 ? [logic::device [lindex $columns [expr {$i + 1}]] $strip] : ""}]
            if {$node eq ""} {
                if {$left_device ne "" || $right_device ne ""} {
                    error "logic row: column $i leaves a $strip device without a contact"
                }
                continue
            }
            if {$i == 0 || $i == $count - 1} {
                if {$node eq "~" || [string match *|* $node]} {
                    error "logic row: end column $i must hold one contacted net"
                }
                lappend contacts [list $strip $node [lindex $places 0]]
                continue
            }
            if {[string match *|* $node]} {
                lassign [split $node |] net_left net_right
                lappend contacts [list $strip $net_left [lindex $places 0]]
                lappend contacts [list $strip $net_right [lindex $places end]]
                continue
            }
            if {[llength $places] == 2 && $left_device ne "" && $right_device ne ""} {
                lappend fills [list $strip [dict get $gates [expr {$i - 1}]] [dict get $gates [expr {$i + 1}]] \
                    [expr {min($left_device, $right_device)}]]
            }
            if {$node eq "~"} {
                continue
            }
            if {[llength $places] == 1} {
                lappend contacts [list $strip $node [lindex $places 0]]
                continue
            }
            if {$left_device ne ""} {
                lappend contacts [list $strip $node [lindex $places 0]]
            }
            if {$right_device ne ""} {
                lappend contacts [list $strip $node [lindex $places 1]]
            }
        }
    }
    return [list $contacts $fills]
}

# Left-edge track assignment, bottom up. A net that must stand above another in some column
# waits until that net has its track, and twins (mirror images) share one track.
proc logic::assign_tracks {spans constraints twins} {
    set groups {}
    foreach net [dict keys $spans] {
        set group [list $net]
        if {[dict exists $twins $net]} {
            set group [lsort [list $net [dict get $twins $net]]]
        }
        if {$group ni $groups} {
            lappend groups $group
        }
    }
    set tracks {}
    set track 0
    while {[llength $groups] > 0} {
        if {$track > 60} {
            error "logic row: no track order fits (the column constraints form a cycle, or twins overlap)"
        }
        set ready {}
        foreach group $groups {
            set waiting 0
            foreach constraint $constraints {
                lassign $constraint upper lower gap
                if {$upper in $group && (![dict exists $tracks $lower] || [dict get $tracks $lower] + $gap > $track)} {
                    set waiting 1
                }
            }
            if {!$waiting} {
                set lo 1e9
                foreach net $group {
                    set lo [expr {min($lo, [lindex [dict get $spans $net] 0])}]
                }
                lappend ready [list $lo $group]
            }
        }
        set taken {}
        foreach entry [lsort -real -index 0 $ready] {
            set group [lindex $entry 1]
            set wanted {}
            foreach net $group {
                lappend wanted [dict get $spans $net]
            }
            set free 1
            set placed $taken
            foreach span $wanted {
                foreach other $placed {
                    if {[lindex $span 0] < [lindex $other 1] + 0.46 && [lindex $other 0] < [lindex $span 1] + 0.46} {
                        set free 0
                    }
                }
                lappend placed $span
            }
            if {$free} {
                foreach net $group {
                    dict set tracks $net $track
                }
                set taken [concat $taken $wanted]
                set groups [lsearch -all -inline -not -exact $groups $group]
            }
        }
        incr track
    }
    return $tracks
}

# The whole row with its rails, taps and pins. ports maps a signal net to its pin class, and
# edges lists {net left} or {net right} for a net that leaves on metal2 at a side.
proc logic_row {columns ports {twins {}} {edges {}}} {
    set track_pitch $logic::track_pitch
    set rail $logic::rail_height
    set gates [logic::place $columns]
    lassign [logic::contacts $columns $gates] contacts fills
    set last [lindex [dict keys $gates] end]
    set width [on_grid [expr {[dict get $gates $last] + [logic::contact_distance $columns $last] + $logic::edge_margin}]]

    # Strip heights
    set p_height 0
    set n_height 0
    dict for {i x} $gates {
        foreach strip {p n} {
            set w [logic::device [lindex $columns $i] $strip]
            if {$w ne ""} {
                set ${strip}_height [expr {max([set ${strip}_height], $w)}]
            }
        }
    }

    # Gate pads, stubs and drops
    set pads {}
    dict for {i x} $gates {
        lassign [lindex $columns $i] - p n
        foreach net [lsort -unique [list $p $n]] {
            if {$net eq ""} {
                continue
            }
            if {[logic::is_rail $net]} {
                error "logic row: the gate in column $i is tied straight to $net, which needs a net of its own and a drop"
            }
            lappend pads [list $net $x]
        }
    }
    set stubs {}
    foreach contact $contacts {
        lassign $contact strip net x
        if {![logic::is_rail $net]} {
            lappend stubs [list $net $x $strip]
        } elseif {($strip eq "p") != ($net eq "VDD")} {
            error "logic row: $net contact in the $strip strip"
        }
    }

    # A drop takes the contact of its own net in the column, or else a place with no other
    # net's stub
    set drops {}
    for {set i 0} {$i < [llength $columns]} {incr i 2} {
        foreach extra [lindex $columns $i 3] {
            set net [lindex $extra 0]
            set own ""
            set clear ""
            foreach place [logic::places $columns $gates $i] {
                set others 0
                foreach stub $stubs {
                    if {abs([lindex $stub 1] - $place) < 0.01} {
                        if {[lindex $stub 0] eq $net} {
                            set own $place
                        } else {
                            set others 1
                        }
                    }
                }
                if {!$others && $clear eq ""} {
                    set clear $place
                }
            }
            set x [expr {$own ne "" ? $own : $clear}]
            if {$x eq ""} {
                error "logic row: no room for the drop of $net in column $i"
            }
            lappend drops [list $net [lindex $extra 1] $x]
        }
    }

    # Span of every net; one whose terminals share a single x needs no track
    set edge_x [dict create left 0.3 right [expr {$width - 0.3}]]
    set points {}
    foreach item [concat $pads $stubs] {
        lappend points [lrange $item 0 1]
    }
    foreach drop $drops {
        lappend points [list [lindex $drop 0] [lindex $drop 2]]
    }
    foreach edge $edges {
        lappend points [list [lindex $edge 0] [dict get $edge_x [lindex $edge 1]]]
    }
    set spans {}
    foreach point $points {
        lassign $point net x
        if {[dict exists $spans $net]} {
            lassign [dict get $spans $net] lo hi
            dict set spans $net [list [expr {min($lo, $x)}] [expr {max($hi, $x)}]]
        } else {
            dict set spans $net [list $x $x]
        }
    }
    set routed {}
    dict for {net span} $spans {
        if {[lindex $span 1] - [lindex $span 0] > 0.01 || [lsearch -index 0 -exact $pads $net] >= 0} {
            dict set routed $net $span
        }
    }

    # A pfet stub over another net's nfet stub takes a track more, and a gate column with two
    # gate nets two more, for the poly between their pads
    set constraints {}
    foreach upper $stubs {
        lassign $upper net x strip
        foreach lower $stubs {
            lassign $lower other other_x other_strip
            if {$strip eq "p" && $other_strip eq "n" && abs($other_x - $x) < 0.01 && $other ne $net} {
                lappend constraints [list $net $other 1]
            }
        }
    }
    dict for {i x} $gates {
        lassign [lindex $columns $i] - p n
        if {$p ne "" && $n ne "" && $p ne $n} {
            lappend constraints [list $p $n 2]
        }
    }
    set kept {}
    foreach constraint $constraints {
        if {[dict exists $routed [lindex $constraint 0]] && [dict exists $routed [lindex $constraint 1]]} {
            lappend kept $constraint
        }
    }
    set tracks [logic::assign_tracks $routed $kept $twins]
    set track_count [expr {[dict size $tracks] ? [tcl::mathfunc::max {*}[dict values $tracks]] + 1 : 1}]

    # Heights, bottom up: VSS rail and p-tap, nfet strip, channel, pfet strip, n-tap and VDD rail
    set n_top [expr {0.845 + $n_height}]
    set first_track [expr {$n_top + $logic::channel_margin}]
    set p_bottom [expr {$first_track + ($track_count - 1) * $track_pitch + $logic::channel_margin}]
    set height [on_grid [expr {$p_bottom + $p_height + 0.93}]]
    set track_y {}
    dict for {net track} $tracks {
        dict set track_y $net [expr {$first_track + $track * $track_pitch}]
    }
    set pad_y [dict create p [expr {$p_bottom + $logic::pad_inset}] n [expr {$n_top - $logic::pad_inset}]]
    set target_y [dict create VDD [expr {$height - $rail / 2.0}] VSS [expr {$rail / 2.0}] top $height bottom 0]

    # Well and taps
    rectangle nwell 0 [expr {$p_bottom - 0.18}] $width $height
    # The p-tap sits 0.13 above the edge so that its implant stays inside the cell
    tap_stripe psd 0.3 [expr {$width - 0.3}] 0.13
    tap_stripe nsd 0.3 [expr {$width - 0.3}] [expr {$height - 0.59}]

    # Diffusion. Where a narrower device shares a contact, the wider one's end above the
    # narrower width stops 0.325 past its gate, which keeps 0.08 from the narrow gate's poly.
    dict for {i x} $gates {
        set grow [logic::grow [lindex $columns $i]]
        foreach strip {p n} layer {pdiff ndiff} {
            set w [logic::device [lindex $columns $i] $strip]
            if {$w eq ""} continue
            foreach side {-1 1} {
                set reach $w
                set neighbour [expr {$i + 2 * $side}]
                if {[dict exists $gates $neighbour] && [llength [logic::places $columns $gates [expr {$i + $side}]]] == 1} {
                    set other [logic::device [lindex $columns $neighbour] $strip]
                    if {$other ne "" && $other < $w} {
                        set reach $other
                    }
                }
                set inner [expr {$x + $side * (0.325 + $grow)}]
                set outer [expr {$x + $side * ($logic::diffusion_end + $grow)}]
                if {$strip eq "p"} {
                    rectangle $layer $x $p_bottom $inner [expr {$p_bottom + $w}]
                    rectangle $layer $x $p_bottom $outer [expr {$p_bottom + $reach}]
                } else {
                    rectangle $layer $x [expr {$n_top - $w}] $inner $n_top
                    rectangle $layer $x [expr {$n_top - $reach}] $outer $n_top
                }
            }
        }
    }
    foreach fill $fills {
        lassign $fill strip left right w
        if {$strip eq "p"} {
            rectangle pdiff $left $p_bottom $right [expr {$p_bottom + $w}]
        } else {
            rectangle ndiff $left [expr {$n_top - $w}] $right $n_top
        }
    }

    # Poly: a shared gate crosses the channel, a single one runs to its pad. A shared gate of
    # two lengths changes width at its pad, which covers the step.
    dict for {i x} $gates {
        lassign [lindex $columns $i] - p n p_width n_width
        set p_length [logic::length [lindex $columns $i] p]
        set n_length [logic::length [lindex $columns $i] n]
        if {$p ne "" && $p eq $n && $p_length == $n_length} {
            vertical poly $x [expr {$n_top - $n_width - 0.13}] [expr {$p_bottom + $p_width + 0.13}] $p_length
            continue
        }
        if {$p ne ""} {
            vertical poly $x [dict get $track_y $p] [expr {$p_bottom + $p_width + 0.13}] $p_length
        }
        if {$n ne ""} {
            vertical poly $x [expr {$n_top - $n_width - 0.13}] [dict get $track_y $n] $n_length
        }
    }
    foreach pad $pads {
        lassign $pad net x
        set y [dict get $track_y $net]
        rectangle poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
    }

    # li and contacts. A contact spans the narrower of the devices beside it.
    set heights {}
    foreach contact $contacts {
        lassign $contact strip net x
        set h ""
        dict for {i gate_x} $gates {
            set w [logic::device [lindex $columns $i] $strip]
            if {abs($gate_x - $x) < [logic::contact_distance $columns $i] + 0.01 && $w ne ""} {
                set h [expr {$h eq "" ? $w : min($h, $w)}]
            }
        }
        lappend heights $h
        if {$strip eq "p"} {
            set bottom [expr {$p_bottom - 0.02}]
            set top [expr {$net eq "VDD" ? $height - 0.54 : $p_bottom + $h + 0.02}]
        } else {
            set bottom [expr {$net eq "VSS" ? 0.49 : $n_top - $h - 0.02}]
            set top [expr {$n_top + 0.02}]
        }
        vertical li $x $bottom $top 0.17
    }
    foreach pad $pads {
        lassign $pad net x
        set y [dict get $track_y $net]
        vertical li $x [expr {$y - 0.17}] [expr {$y + 0.17}] 0.17
    }
    foreach contact $contacts h $heights {
        lassign $contact strip net x
        if {$strip eq "p"} {
            vertical pdc $x [expr {$p_bottom + 0.06}] [expr {$p_bottom + $h - 0.06}] 0.17
        } else {
            vertical ndc $x [expr {$n_top - $h + 0.06}] [expr {$n_top - 0.06}] 0.17
        }
    }
    foreach pad $pads {
        lassign $pad net x
        set y [dict get $track_y $net]
        rectangle pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # metal1 tracks and stub pads
    dict for {net y} $track_y {
        lassign [dict get $routed $net] lo hi
        horizontal metal1 [expr {$lo - 0.16}] [expr {$hi + 0.16}] $y 0.26
    }
    foreach stub $stubs {
        lassign $stub net x strip
        set y [dict get $pad_y $strip]
        rectangle metal1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        rectangle mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    foreach pad $pads {
        lassign $pad net x
        set y [dict get $track_y $net]
        rectangle mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }

    # metal2: one vertical per net and column through its pads, its track and its drop target
    set verticals {}
    foreach stub $stubs {
        lassign $stub net x strip
        dict lappend verticals [list $net [format %.3f $x]] [dict get $pad_y $strip]
    }
    foreach drop $drops {
        lassign $drop net target x
        set key [list $net [format %.3f $x]]
        if {![dict exists $verticals $key] && ![dict exists $track_y $net]} {
            error "logic row: the drop of $net at $x has no track to start from"
        }
        dict lappend verticals $key [dict get $target_y $target]
    }
    set extents {}
    dict for {key ys} $verticals {
        lassign $key net x
        if {[dict exists $track_y $net]} {
            lappend ys [dict get $track_y $net]
        }
        set ys [lsort -unique -real $ys]
        set bottom [expr {[lindex $ys 0] == 0 ? 0 : [lindex $ys 0] - 0.13}]
        set top [expr {[lindex $ys end] == $height ? $height : [lindex $ys end] + 0.13}]
        dict set extents $key [list $bottom $top]
        rectangle metal2 [expr {$x - 0.16}] $bottom [expr {$x + 0.16}] $top
        foreach y $ys {
            if {$y != 0 && $y != $height} {
                via1 $x $y h h
            }
        }
    }
    dict for {key extent} $extents {
        dict for {other other_extent} $extents {
            if {$key eq $other || abs([lindex $key 1] - [lindex $other 1]) > 0.01} continue
            if {[lindex $extent 0] < [lindex $other_extent 1] + 0.14 && [lindex $other_extent 0] < [lindex $extent 1] + 0.14} {
                error "logic row: metal2 of [lindex $key 0] and [lindex $other 0] meet at x = [lindex $key 1]"
            }
        }
    }

    # Pins
    foreach edge $edges {
        lassign $edge net side
        set x [dict get $edge_x $side]
        set y [dict get $track_y $net]
        set outer [expr {$side eq "left" ? 0 : $width}]
        via1 $x $y h h
        rectangle metal2 $outer [expr {$y - 0.13}] $x [expr {$y + 0.13}]
        if {[dict exists $ports $net]} {
            pin $net metal2 $outer [expr {$y - 0.13}] [expr {($outer + $x) / 2.0}] [expr {$y + 0.13}] \
                [dict get $ports $net] signal
        }
    }
    foreach drop $drops {
        lassign $drop net target x
        if {$target in {top bottom} && [dict exists $ports $net]} {
            set y0 [expr {$target eq "top" ? $height - $rail : 0}]
            pin $net metal2 [expr {$x - 0.16}] $y0 [expr {$x + 0.16}] [expr {$y0 + $rail}] \
                [dict get $ports $net] signal
        }
    }
    pin VSS metal1 0 0 $width $rail inout ground
    pin VDD metal1 0 [expr {$height - $rail}] $width $height inout power
    return [list $width $height $track_count]
}
