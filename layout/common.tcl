# Placement and routing procs for the PLL cells; lengths in um

proc start_cell {name} {
    global top_cell
    set top_cell $name
    load $name -silent
    drc off
}

proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc set_box {x0 y0 x1 y1} {
    set left [on_grid [expr {min($x0, $x1)}]]
    set right [on_grid [expr {max($x0, $x1)}]]
    set bottom [on_grid [expr {min($y0, $y1)}]]
    set top [on_grid [expr {max($y0, $y1)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
}

proc rectangle {layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    paint $layer
}

proc horizontal {layer x0 x1 y width} {
    set half [expr {$width / 2.0}]
    rectangle $layer $x0 [expr {$y - $half}] $x1 [expr {$y + $half}]
}

proc vertical {layer x y0 y1 width} {
    set half [expr {$width / 2.0}]
    rectangle $layer [expr {$x - $half}] $y0 [expr {$x + $half}] $y1
}

# Geometry of a generated nf=1 MOSFET, relative to its channel centre
proc contact_offset {l} {
    return [expr {($l + 0.29) / 2.0}]
}

proc half_length {l} {
    return [expr {$l / 2.0 + 0.29}]
}

proc pad_half {l} {
    return [expr {max(0.145, $l / 2.0 - 0.02)}]
}

# Centre distance of two devices side by side at minimum diffusion spacing
proc device_pitch {left_l right_l} {
    return [on_grid [expr {[half_length $left_l] + [half_length $right_l] + 0.27}]]
}

# Via1 with the extra 0.03 um of metal along h or v that via.5a and met2.5 ask for
proc via1 {x y {metal1 h} {metal2 v}} {
    foreach {layer direction} [list metal1 $metal1 metal2 $metal2] {
        if {$direction eq "h"} {
            rectangle $layer [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
        } else {
            rectangle $layer [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
        }
    }
    rectangle via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Bounding box in um of one layer of a cell, or of the whole cell for an empty layer; the
# edit cell returns to the cell under construction
proc layer_box {cell layer} {
    global top_cell
    load $cell
    set saved_units [units]
    units microns
    select top cell
    if {$layer ne ""} {
        box values -100um -100um 100um 100um
        select clear
        select area $layer
    }
    set bounds [select bbox]
    select clear
    units {*}$saved_units
    load $top_cell
    return $bounds
}

# Generated cell of a device, with its channel (resistor body) centre and, for a MOSFET,
# the height of its gate contact above that centre
proc device_cell {model parameters} {
    global device_cells
    set key [list $model $parameters]
    if {![info exists device_cells($key)]} {
        set cell [magic::gencell_makecell sky130::$model {*}$parameters]
        switch -glob $model {
            *nfet* {set body nfet}
            *pfet* {set body pfet}
            *res_xhigh_po* {set body uhrpoly}
            *res_high_po* {set body xhrpoly}
            default {error "device_cell: no body layer known for $model"}
        }
        lassign [layer_box $cell $body] left bottom right top
        set centre_x [expr {($left + $right) / 2.0}]
        set centre_y [expr {($bottom + $top) / 2.0}]
        set pad {}
        if {$body in {nfet pfet}} {
            lassign [layer_box $cell pc] left bottom right top
            set pad [expr {($bottom + $top) / 2.0 - $centre_y}]
        }
        set device_cells($key) [list $cell $centre_x $centre_y $pad]
    }
    return $device_cells($key)
}

# Distance from the diffusion edge to the centre of the gate contact
proc gate_pad_offset {model parameters} {
    set pad [lindex [device_cell $model $parameters] 3]
    return [expr {abs($pad) - [dict get $parameters w] / 2.0}]
}

# Device with its channel (resistor body) centred on x y; records the gate contact of an
# upright MOSFET in gate_pad. Turned 90 a MOSFET has its gate contacts on the left, turned
# 270 on the right.
proc place_device {name model x y parameters {orientation 0}} {
    global gate_pad
    lassign [device_cell $model $parameters] cell centre_x centre_y pad
    set x [on_grid $x]
    set y [on_grid $y]
    set_box $x $y $x $y
    if {$orientation == 0} {
        getcell $cell child ${centre_x}um ${centre_y}um
        if {$pad ne ""} {
            set gate_pad($name) [expr {$y + $pad}]
        }
    } else {
        getcell $cell $orientation child ${centre_x}um ${centre_y}um
    }
    identify $name
}

# Tap ring whose outer edge is the given box: diffusion, licon, li, mcon and metal1
proc tap_ring {tap x0 y0 x1 y1 {width 0.41} {metal_width 0.5}} {
    set contact [dict get {psd psc nsd nsc} $tap]
    foreach {layer w} [list $tap $width li $width metal1 $metal_width] {
        rectangle $layer $x0 $y0 $x1 [expr {$y0 + $w}]
        rectangle $layer $x0 [expr {$y1 - $w}] $x1 $y1
        rectangle $layer $x0 $y0 [expr {$x0 + $w}] $y1
        rectangle $layer [expr {$x1 - $w}] $y0 $x1 $y1
    }
    set near 0.12
    set far [expr {$near + 0.17}]
    foreach layer [list $contact mcon] {
        rectangle $layer [expr {$x0 + $near}] [expr {$y0 + $near}] [expr {$x1 - $near}] [expr {$y0 + $far}]
        rectangle $layer [expr {$x0 + $near}] [expr {$y1 - $far}] [expr {$x1 - $near}] [expr {$y1 - $near}]
        rectangle $layer [expr {$x0 + $near}] [expr {$y0 + $near}] [expr {$x0 + $far}] [expr {$y1 - $near}]
        rectangle $layer [expr {$x1 - $far}] [expr {$y0 + $near}] [expr {$x1 - $near}] [expr {$y1 - $near}]
    }
}

# Straight tap stripe 0.41 um high with licon and mcon down its middle
proc tap_stripe {tap x0 x1 y0} {
    set contact [dict get {psd psc nsd nsc} $tap]
    set y1 [expr {$y0 + 0.41}]
    rectangle $tap $x0 $y0 $x1 $y1
    rectangle li $x0 $y0 $x1 $y1
    foreach layer [list $contact mcon] {
        rectangle $layer [expr {$x0 + 0.12}] [expr {$y0 + 0.12}] [expr {$x1 - 0.12}] [expr {$y1 - 0.12}]
    }
}

# Tap column 0.41 um wide with licon down its middle, on li only
proc tap_column {tap x y0 y1} {
    set contact [dict get {psd psc nsd nsc} $tap]
    rectangle $tap [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rectangle li [expr {$x - 0.205}] $y0 [expr {$x + 0.205}] $y1
    rectangle $contact [expr {$x - 0.085}] [expr {$y0 + 0.12}] [expr {$x + 0.085}] [expr {$y1 - 0.12}]
}

proc net_label {name layer x0 y0 x1 y1} {
    set_box $x0 $y0 $x1 $y1
    label $name c $layer
}

proc pin {name layer x0 y0 x1 y1 class use} {
    rectangle $layer $x0 $y0 $x1 $y1
    label $name c $layer
    port make
    port class $class
    port use $use
}

# Finger pitch, diffusion half-width and gate contact rows of a generated MOSFET. The rows are
# heights of the contact centres above the channel centre, empty where the device has none.
proc finger_geometry {model parameters} {
    global finger_geometries
    set key [list $model $parameters]
    if {![info exists finger_geometries($key)]} {
        lassign [device_cell $model $parameters] cell centre_x centre_y
        set body [expr {[string match *pfet* $model] ? "pfet" : "nfet"}]
        set diffusion [expr {$body eq "pfet" ? "pdiff" : "ndiff"}]
        set nf [dict get $parameters nf]
        set l [dict get $parameters l]
        lassign [layer_box $cell $body] left bottom right top
        set pitch [expr {$nf > 1 ? ($right - $left - $l) / ($nf - 1) : $l + 0.29}]
        lassign [layer_box $cell $diffusion] left bottom right top
        set half_width [expr {($right - $left) / 2.0}]
        lassign [layer_box $cell pc] left bottom right top
        set top_row [expr {$top > $centre_y ? $top - 0.085 - $centre_y : ""}]
        set bottom_row [expr {$bottom < $centre_y ? $bottom + 0.085 - $centre_y : ""}]
        set finger_geometries($key) [list $pitch $half_width $top_row $bottom_row]
    }
    return $finger_geometries($key)
}

# Half-length of a generated resistor from its centre to the ends of its contact heads
proc resistor_reach {model parameters} {
    lassign [device_cell $model $parameters] cell
    lassign [layer_box $cell ""] left bottom right top
    return [expr {($top - $bottom) / 2.0}]
}

# GDS and LEF of the cell under construction, then Magic's full DRC. The checker runs after
# the output on purpose: once it has run, gds write drops the resistors' implant layers and
# they extract as generic poly resistors.
proc finish_cell {} {
    global top_cell
    select top cell
    file mkdir build/gds build/lef
    gds write build/gds/$top_cell.gds
    lef write build/lef/$top_cell.lef
    drc style drc(full)
    drc on
    drc check
    drc catchup
    puts "$top_cell: [drc list count total] Magic DRC errors"
    quit -noprompt
}
