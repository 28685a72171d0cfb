# ----------------------------------------------------------------------------
# common.tcl: drawing helpers shared by the cell layouts
# ----------------------------------------------------------------------------

proc um {value} {
    return [format %.3fum [expr {round($value * 200) / 200.0}]]
}

proc place {x1 y1 {x2 ""} {y2 ""}} {
    if {$x2 eq ""} {set x2 $x1; set y2 $y1}
    box values [um $x1] [um $y1] [um $x2] [um $y2]
}

proc rect {layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    paint $layer
}

proc via1 {x y} {
    place [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    place [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    sky130::via2_draw
}

proc unit_cell {name draw parameters} {
    load $name -silent
    place 0 0
    sky130::${draw}_draw [dict merge [sky130::${draw}_defaults] $parameters]
}

proc instance {cell x y} {
    place $x $y
    getcell $cell child 0 0
}

proc ring {x1 y1 x2 y2 tap net tie_y} {
    if {$tap eq "n"} {set contact nsc; set diffusion nsubdiff} else {set contact psc; set diffusion psubdiff}
    place $x1 $y1 $x2 $y2
    sky130::guard_ring_draw $contact $diffusion
    foreach {a b c d} [list $x1 $y1 $x1 $y2  $x2 $y1 $x2 $y2  $x1 $y1 $x2 $y1  $x1 $y2 $x2 $y2] {
        if {$a == $c} {
            place [expr {$a - 0.085}] [expr {$b + 0.3}] [expr {$c + 0.085}] [expr {$d - 0.3}]
        } else {
            place [expr {$a + 0.3}] [expr {$b - 0.085}] [expr {$c - 0.3}] [expr {$d + 0.085}]
        }
        sky130::mcon_draw
    }
    via1 $x2 $tie_y
    track $net $tie_y $x2 $x2
}

# Slots of a rows x columns grid, row-major. Each leg takes point-symmetric
# pairs spread evenly over the first half, so every leg shares the centre.
# The odd unit of each leg with an odd count goes to the middle slots.
proc centroid_grid {rows columns counts} {
    set slots [expr {$rows * $columns}]
    set pairs 0
    set middle {}
    foreach {leg n} $counts {
        set want($leg) [expr {$n / 2}]
        set done($leg) 0
        incr pairs $want($leg)
        if {$n % 2} {lappend middle $leg}
    }
    set spare [expr {$slots - 2 * $pairs - [llength $middle]}]
    if {$spare < 0} {error "$slots slots hold fewer units than $counts"}
    if {$spare % 2} {lappend middle dummy}

    set order [lrepeat [expr {$spare / 2}] dummy]
    for {set i 0} {$i < $pairs} {incr i} {
        set best ""
        set lead -1e9
        foreach {leg n} $counts {
            set gap [expr {double($want($leg)) * ($i + 1) / $pairs - $done($leg)}]
            if {$gap > $lead + 1e-9} {set lead $gap; set best $leg}
        }
        incr done($best)
        lappend order $best
    }
    return [concat $order $middle [lreverse $order]]
}

# A metal 2 track. A cell script may redefine it to route some nets its own way.
proc track {net y x1 x2} {
    rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
}

# A port label on metal, in the top cell
proc pin {net layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $net c $layer
    port make
}

# A strip of n-tap or p-tap under local interconnect, with its contacts
proc tap_strip {tap x1 x2 y} {
    if {$tap eq "n"} {set contact nsc; set diffusion nsubdiff} else {set contact psc; set diffusion psubdiff}
    place $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint li
    paint $diffusion
    place [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
    paint $contact
}

# Metal 3 spines at x0, pitch apart, one for each net of spine_nets. Each
# track {net y x1} runs in metal 2 from x1 to its net's spine, and every net
# of port_nets is labelled as a port halfway along its spine.
proc spines {spine_nets port_nets tracks x0 pitch} {
    set spine_x $x0
    foreach net $spine_nets {
        set x($net) $spine_x
        set spine_x [expr {$spine_x + $pitch}]
    }
    foreach entry $tracks {
        lassign $entry net yt x1
        rect metal2 [expr {$x1 - 0.18}] [expr {$yt - 0.18}] [expr {$x($net) + 0.19}] [expr {$yt + 0.18}]
        via2 $x($net) $yt
        lappend spine_y($net) $yt
    }
    foreach net $spine_nets {
        set low  [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
        rect metal3 [expr {$x($net) - 0.2}] $low [expr {$x($net) + 0.2}] $high
        if {$net in $port_nets} {
            set middle [expr {($low + $high) / 2}]
            pin $net metal3 [expr {$x($net) - 0.2}] [expr {$middle - 0.2}] [expr {$x($net) + 0.2}] [expr {$middle + 0.2}]
        }
    }
}

# A label that names an inner net, so that the extraction keeps the
# schematic's name for it
proc name_net {net layer x1 y1 x2 y2} {
    place $x1 $y1 $x2 $y2
    label $net c $layer
}

# Every script starts here: internal snapping and the kit's device cells
proc begin_layout {} {
    snap internal
    addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_pr/mag
}

# Writes build/layout/CELL.gds from the project's root and leaves Magic.
proc write_gds {cell} {
    load $cell
    select top cell
    file mkdir build/layout
    cd build/layout
    gds write $cell.gds
    quit -noprompt
}

