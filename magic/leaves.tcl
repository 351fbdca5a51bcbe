# LEAF CELLS
# Each procedure draws one leaf in a new cell and writes its GDS into the folder given.

proc leaf_start {name} {
    load $name -silent
    select top cell
    erase
    box 0 0 0 0
}

proc leaf_write {name folder} {
    save $folder/$name
    gds write $folder/$name.gds
}

proc leaf_device {name folder draw defaults params} {
    leaf_start $name
    set merged [dict merge [$defaults] $params]
    $draw $merged
    leaf_write $name $folder
}

# MOS UNITS
proc leaf_nfet {name folder w l} {
    leaf_device $name $folder sky130::sky130_fd_pr__nfet_g5v0d10v5_draw \
        sky130::sky130_fd_pr__nfet_g5v0d10v5_defaults \
        [dict create w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1]
}

proc leaf_pfet {name folder w l} {
    leaf_device $name $folder sky130::sky130_fd_pr__pfet_g5v0d10v5_draw \
        sky130::sky130_fd_pr__pfet_g5v0d10v5_defaults \
        [dict create w $w l $l m 1 nf 1 guard 0 topc 1 botc 0 full_metal 1]
}

# RESISTOR PIECE
# The model is one of the kit's fixed-width subcircuits, whose defaults carry its width.
proc leaf_resistor {name folder model l} {
    leaf_device $name $folder sky130::${model}_draw sky130::${model}_defaults \
        [dict create l $l m 1 nx 1 guard 0]
}

# GUARD-RING PIECES
# A straight piece runs along x from 0 to length, a corner is a square of
# the ring width. Contacts sit on a 0.5 um pitch so that pieces abut cleanly.
proc tap_band {x0 x1 width diff contact} {
    box ${x0}um 0um ${x1}um ${width}um
    paint $diff
    paint li
    paint m1
    set half [expr {$width / 2.0}]
    for {set x [expr {$x0 + 0.25}]} {$x < $x1} {set x [expr {$x + 0.5}]} {
        box [expr {$x - 0.085}]um [expr {$half - 0.085}]um [expr {$x + 0.085}]um [expr {$half + 0.085}]um
        paint $contact
        paint mcon
    }
}

proc leaf_tap {name folder kind length width} {
    leaf_start $name
    if {$kind eq "p"} {
        tap_band 0 $length $width mvpsd mvpsc
    } else {
        box -0.4um -0.4um [expr {$length + 0.4}]um [expr {$width + 0.4}]um
        paint nwell
        tap_band 0 $length $width mvnsd mvnsc
    }
    leaf_write $name $folder
}

# PNP
# The kit's generator for this device places the kit's own cell, so it is drawn here at the kit's
# geometry. Magic extracts sky130_fd_pr__pnp_05v5_W3p40L3p40 only for an emitter of 11.55 to 11.57 um2.
set pnp_size 6.7                ;# cell edge
set pnp_collector {0.13 0.505}  ;# p-tap ring offset and width
set pnp_base_well 0.765         ;# n-well base offset
set pnp_base {0.945 0.36}       ;# n-tap ring offset and width
set pnp_emitter 1.65            ;# emitter offset, so 3.40 um square
set pnp_emitter_metal 0.175     ;# metal1 inset over the emitter

proc paint_box {x0 y0 x1 y1 layers} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    foreach layer $layers {
        paint $layer
    }
}

# A closed ring from offset to size - offset, covered by li and metal1. The contact strips of the
# top and bottom stop 0.12 um short of the ring's ends for licon.7, and those of the sides clear them.
proc pnp_ring {size offset width diff contact} {
    set far [expr {$size - $offset}]
    set inner [expr {$offset + $width}]
    set inner_far [expr {$far - $width}]
    foreach side [list [list $offset $offset $far $inner] [list $offset $inner_far $far $far] \
                      [list $offset $offset $inner $far] [list $inner_far $offset $far $far]] {
        paint_box {*}$side [list $diff li m1]
    }
    set low [expr {$offset + $width / 2.0 - 0.085}]
    set high [expr {$far - $width / 2.0 + 0.085}]
    set end [expr {$offset + 0.12}]
    set far_end [expr {$far - 0.12}]
    set side_end [expr {$inner + 0.2}]
    set side_far_end [expr {$inner_far - 0.2}]
    foreach strip [list [list $end $low $far_end [expr {$low + 0.17}]] \
                       [list $end [expr {$high - 0.17}] $far_end $high] \
                       [list $low $side_end [expr {$low + 0.17}] $side_far_end] \
                       [list [expr {$high - 0.17}] $side_end $high $side_far_end]] {
        paint_box {*}$strip [list $contact mcon]
    }
}

proc port_label {text x0 y0 x1 y1 index} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    label $text c m1
    port make $index
}

proc leaf_pnp {name folder} {
    global pnp_size pnp_collector pnp_base_well pnp_base pnp_emitter pnp_emitter_metal
    leaf_start $name
    lassign $pnp_collector collector_offset collector_width
    lassign $pnp_base base_offset base_width
    set well_high [expr {$pnp_size - $pnp_base_well}]
    set emitter_low $pnp_emitter
    set emitter_high [expr {$pnp_size - $pnp_emitter}]
    set metal_low [expr {$emitter_low + $pnp_emitter_metal}]
    set metal_high [expr {$emitter_high - $pnp_emitter_metal}]

    # BASE WELL
    paint_box $pnp_base_well $pnp_base_well $well_high $well_high nbase

    # RINGS
    pnp_ring $pnp_size $collector_offset $collector_width psd psc
    pnp_ring $pnp_size $base_offset $base_width nsd nsc

    # EMITTER
    paint_box $emitter_low $emitter_low $emitter_high $emitter_high [list pdiff li]
    paint_box $metal_low $metal_low $metal_high $metal_high m1
    paint_box [expr {$emitter_low + 0.1}] [expr {$emitter_low + 0.1}] \
        [expr {$emitter_high - 0.1}] [expr {$emitter_high - 0.1}] pdc
    paint_box [expr {$metal_low + 0.06}] [expr {$metal_low + 0.06}] \
        [expr {$metal_high - 0.06}] [expr {$metal_high - 0.06}] mcon

    # PORTS
    set mid [expr {$pnp_size / 2.0}]
    port_label C [expr {$mid - 0.5}] $collector_offset [expr {$mid + 0.5}] [expr {$collector_offset + $collector_width}] 1
    port_label B [expr {$mid - 0.5}] $base_offset [expr {$mid + 0.5}] [expr {$base_offset + $base_width}] 2
    port_label E [expr {$mid - 0.5}] [expr {$mid - 0.5}] [expr {$mid + 0.5}] [expr {$mid + 0.5}] 3
    leaf_write $name $folder
}
