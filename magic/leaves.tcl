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
