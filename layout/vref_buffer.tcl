# ----------------------------------------------------------------------------
# vref_buffer.tcl: layout of the two-stage VREF buffer
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] common.tcl]

set track_pitch  0.56
set spine_pitch  0.8
set slot_gap     0.5
set res_pitch    2.2
set ring_margin  1.6

# Each row keeps its tracks here until the spines are drawn.
set tracks {}
set spines {}
set spine_y {}

# ------------------------------- Unit cells ---------------------------------

# The generator centres a unit on its bounding box, so the channel of a unit
# with its gate contact on top sits 0.155 um (NMOS) or 0.18 um (PMOS) low.
proc mos_unit {name device w l nf} {
    global geo
    unit_cell $name sky130_fd_pr__$device [list w $w l $l nf $nf guard 0 topc 1 botc 0]
    set pmos [string match pfet* $device]
    set shift [expr {$pmos ? -0.18 : -0.155}]
    set pitch [expr {$l + 0.29}]
    set geo($name) [dict create kind [expr {$pmos ? "p" : "n"}] l $l nf $nf pitch $pitch \
        top [expr {$w / 2.0 + $shift}] bottom [expr {-$w / 2.0 + $shift}] \
        pad [expr {$w / 2.0 + $shift + ($pmos ? 0.32 : 0.275)}] \
        half [expr {$nf * $pitch / 2.0 + 0.145}]]
}

proc res_unit {name l} {
    global geo
    unit_cell $name sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $l nx 1 guard 0]
    set geo($name) [dict create kind r l $l top [expr {$l / 2.0 + 2.05}] \
        bottom [expr {-$l / 2.0 - 2.05}] pad 2.1 half 0.905]
}

begin_layout

#        name            device         W     L    nf
mos_unit pmirror         pfet_01v8      2     8    1
mos_unit pbias           pfet_01v8      1.1   8    1
mos_unit pswitch         pfet_01v8      1     0.5  1
mos_unit pcascode        pfet_01v8      20    0.5  2
mos_unit poutput         pfet_01v8      10    0.5  6
mos_unit ninput          nfet_01v8_lvt  10    3    2
mos_unit ninput_dummy    nfet_01v8_lvt  10    3    1
mos_unit ncascode        nfet_01v8      20    0.5  2
mos_unit ncascode_dummy  nfet_01v8      20    0.5  1
mos_unit nmirror         nfet_01v8      8     8    1
mos_unit ntail           nfet_01v8      1     4    1
mos_unit nbias           nfet_01v8      2     4    1
mos_unit nquarter        nfet_01v8      0.5   4    1
mos_unit nlong           nfet_01v8      0.5   20   1
mos_unit nsmall          nfet_01v8      0.5   0.5  1
mos_unit nswitch         nfet_01v8      1     0.5  1
mos_unit nslow           nfet_01v8      1     1    1
mos_unit nwide           nfet_01v8      2     0.5  1

# R1 and R2 are eight units each, as the schematic draws them
res_unit rdegeneration 13.105
unit_cell ccompensation sky130_fd_pr__cap_mim_m3_1 {w 22 l 22 nx 1 ny 1}
unit_cell cfeedforward  sky130_fd_pr__cap_mim_m3_1 {w 12.25 l 12.25 nx 1 ny 1}

load vref_buffer -silent

# --------------------------------- Helpers ----------------------------------

proc drop {x y_from y_to} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y_from, $y_to)}] [expr {$x + 0.115}] [expr {max($y_from, $y_to)}]
    via1 $x $y_to
}

proc via3 {x y} {
    place [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

# A strip of tap under the tracks of a row, n-tap in PMOS rows
proc row_tap {kind x1 x2 y} {
    tap_strip [expr {$kind eq "p" ? "n" : "p"}] $x1 $x2 $y
}

# The metal of a tap tie is as wide as the via over its whole height, since
# the narrower drop left notches between the contact and the via.
proc tie {x y_tap y_track} {
    rect metal1 [expr {$x - 0.18}] [expr {min($y_tap, $y_track) - 0.13}] [expr {$x + 0.18}] [expr {max($y_tap, $y_track) + 0.13}]
    place [expr {$x - 0.085}] [expr {$y_tap - 0.085}] [expr {$x + 0.085}] [expr {$y_tap + 0.085}]
    sky130::mcon_draw
    via1 $x $y_track
}

# Joins a strip to the gate contact of its own finger (dummies and diodes)
proc bridge {x_strip x_gate y_top y_pad} {
    set x1 [expr {min($x_strip - 0.115, $x_gate)}]
    set x2 [expr {max($x_strip + 0.115, $x_gate)}]
    rect metal1 $x1 [expr {$y_top - 0.3}] $x2 [expr {$y_pad + 0.115}]
}

proc add_track {region net y x} {
    global row_tracks
    dict lappend row_tracks [list $region $net $y] $x
}

proc is_dummy {gate contacts} {
    expr {[lsort -unique $contacts] eq [list $gate]}
}

proc is_resistor {unit} {
    global geo
    expr {[dict get $geo($unit) kind] eq "r"}
}

# ---------------------------------- Rows ------------------------------------

# A row places units side by side with their channels aligned at the top.
# Gate contacts go up to gate tracks, the first of which runs on the contacts
# themselves; sources and drains go down to channel tracks under the row.
# A slot is {unit gate contacts ?well net?}, a resistor {unit top bottom},
# and {gap width} leaves space. A well net gives the unit a well and a tap
# ring of its own. Returns the lowest y of the row.
proc row {name region kind x0 ytop slots {first_nets {}}} {
    global geo track_pitch row_tracks rows tracks

    set gates [gate_order $slots]
    set y_top [expr {$ytop - 0.3 - max(0, [llength $gates] - 1) * $track_pitch - 0.32}]
    lassign [place_slots $x0 $y_top $slots] placed x_end y_bottom

    set bars [resistor_bars $placed]
    set tie [expr {$kind eq "p" ? "vdda" : "vssa"}]
    set track_y {}
    set i 0
    foreach net [channel_order $placed $first_nets $bars $tie] {
        dict set track_y $net [expr {$y_bottom - 0.6 - $i * $track_pitch}]
        incr i
    }
    set y_last [expr {$y_bottom - 0.6 - ($i - 1) * $track_pitch}]

    set row_tracks [dict create]
    set wells {}
    set ends {}
    foreach item $placed {
        if {[is_resistor [lindex $item 0]]} {
            lappend ends $item
        } else {
            lappend wells {*}[mos_pins $region $item $gates [expr {$y_top + 0.275}] $track_y]
        }
    }
    resistor_pins $region $ends $bars $track_y

    # Taps under the row, outside own wells, tied at the left end
    set y_tap [expr {$y_bottom - 0.6 - $track_pitch / 2.0}]
    set spans [tap_spans [expr {$x0 - 1.0}] [expr {$x_end + 0.5}] $wells]
    foreach span $spans {row_tap $kind {*}$span $y_tap}
    if {[lindex $spans 0 0] == $x0 - 1.0} {
        set x_tie [expr {$x0 - 0.6}]
        tie $x_tie $y_tap [dict get $track_y $tie]
        add_track $region $tie [dict get $track_y $tie] $x_tie
    }

    # Rows of tall units get a second strip over their gate tracks, so that
    # every diffusion stays within the latch-up distance of a tap.
    if {$y_top - $y_bottom > 12.0} {
        foreach span $spans {row_tap $kind {*}$span [expr {$ytop - 0.15}]}
    }

    set y_low [expr {min($y_last, $y_tap) - 0.4}]
    if {$kind eq "p"} {
        rect nwell [expr {$x0 - 1.5}] $y_low [expr {$x_end + 1.0}] $ytop
    }

    # tracks wait for the spines
    dict for {key xs} $row_tracks {
        lassign $key region net y
        lappend tracks [list $region $net $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set rows($name) [list $x0 $x_end $y_low $ytop $track_y]
    return $y_low
}

# Gate nets of a row's units, the most used first
proc gate_order {slots} {
    global geo
    set count [dict create]
    foreach slot $slots {
        lassign $slot unit gate contacts
        if {$unit eq "gap" || [is_resistor $unit] || [is_dummy $gate $contacts]} continue
        dict incr count $gate [dict get $geo($unit) nf]
    }
    set pairs [lsort -integer -decreasing -index 1 [lmap {net n} $count {list $net $n}]]
    return [lmap pair $pairs {lindex $pair 0}]
}

# Places the units of a row. Returns the placed slots with their centres,
# the right end of the row and the lowest diffusion or resistor end.
proc place_slots {x0 y_top slots} {
    global geo slot_gap res_pitch ring_margin
    set x $x0
    set placed {}
    set y_bottom $y_top
    foreach slot $slots {
        lassign $slot unit gate contacts well
        if {$unit eq "gap"} {
            set x [expr {$x + $gate}]
            continue
        }
        set g $geo($unit)
        if {[is_resistor $unit]} {
            set xc [expr {$x + $res_pitch / 2.0}]
            set yc [expr {$y_top - 0.6 - [dict get $g top]}]
            set x [expr {$x + $res_pitch}]
        } else {
            set margin [expr {$well ne "" ? $ring_margin : 0}]
            set xc [expr {$x + $margin + [dict get $g half]}]
            set yc [expr {$y_top - [dict get $g top]}]
            set x [expr {$xc + [dict get $g half] + $margin + $slot_gap}]
        }
        instance $unit $xc $yc
        lappend placed [list $unit $gate $contacts $well $xc $yc]
        set y_bottom [expr {min($y_bottom, $yc + [dict get $g bottom])}]
    }
    return [list $placed [expr {$x - $slot_gap}] $y_bottom]
}

# Channel nets: the given ones first, then those of the units in order of
# use, then the links of the resistor chains that need a track.
proc channel_order {placed first bars tie} {
    set channel $first
    set links {}
    foreach item $placed {
        lassign $item unit gate contacts well
        if {[is_resistor $unit]} {
            if {![string match r?_* $contacts]} {
                set nets [list $contacts]
            } else {
                set nets {}
                if {$contacts ni $bars} {lappend links $contacts}
            }
        } elseif {[is_dummy $gate $contacts]} {
            set nets [list $gate]
        } else {
            set nets {}
            foreach net [concat $contacts $well] {
                if {$net ne $gate} {lappend nets $net}
            }
        }
        foreach net $nets {
            if {$net ni $channel} {lappend channel $net}
        }
    }
    foreach net [concat $links $tie] {
        if {$net ni $channel} {lappend channel $net}
    }
    return $channel
}

# Gate contacts up to their tracks and strips down to theirs. A dummy's gate
# is bridged to its first strip and a diode's to its drain. Returns the span
# of the unit's own well, if it has one.
proc mos_pins {region item gates y_gate track_y} {
    global geo track_pitch
    lassign $item unit gate contacts well xc yc
    set g $geo($unit)
    set pitch [dict get $g pitch]
    set nf [dict get $g nf]
    set y_pad [expr {$yc + [dict get $g pad]}]
    set y_strip [expr {$yc + [dict get $g bottom]}]
    set y_dtop [expr {$yc + [dict get $g top]}]
    set dummy [is_dummy $gate $contacts]

    for {set k 0} {$k < $nf} {incr k} {
        set xf [expr {$xc + ($k - ($nf - 1) / 2.0) * $pitch}]
        if {$dummy} {
            bridge [expr {$xf - $pitch / 2.0}] $xf $y_dtop $y_pad
            continue
        }
        set j [lsearch $gates $gate]
        set yg [expr {$y_gate + $j * $track_pitch}]
        if {$j == 0} {
            via1 $xf $y_pad
        } else {
            rect metal1 [expr {$xf - 0.115}] $y_pad [expr {$xf + 0.115}] $yg
            via1 $xf $yg
        }
        add_track $region $gate $yg $xf
    }

    set bridged 0
    for {set j 0} {$j <= $nf} {incr j} {
        set xs [expr {$xc + ($j - $nf / 2.0) * $pitch}]
        set net [lindex $contacts $j]
        if {!$dummy && $net eq $gate && !$bridged} {
            bridge $xs [expr {$xs + ($j == 0 ? 1 : -1) * $pitch / 2.0}] $y_dtop $y_pad
            set bridged 1
            continue
        }
        set yt [dict get $track_y $net]
        drop $xs $y_strip $yt
        add_track $region $net $yt $xs
    }

    if {$well eq ""} {return {}}
    set half [dict get $g half]
    set xa [expr {$xc - $half - 0.75}]
    set xb [expr {$xc + $half + 0.75}]
    set ya [expr {$y_strip - 0.5}]
    set yb [expr {$y_pad + 0.5}]
    place $xa $ya $xb $yb
    sky130::guard_ring_draw nsc nsubdiff
    rect nwell [expr {$xa - 0.4}] [expr {$ya - 0.4}] [expr {$xb + 0.4}] [expr {$yb + 0.4}]
    set yt [dict get $track_y $well]
    tie $xa $ya $yt
    add_track $region $well $yt $xa
    return [list [list [expr {$xa - 0.4}] [expr {$xb + 0.4}]]]
}

# Links of the resistor chains that join two neighbours at their bottoms
proc resistor_bars {placed} {
    set index 0
    set seen {}
    foreach item $placed {
        lassign $item unit top bottom
        if {![is_resistor $unit]} continue
        dict lappend seen $bottom $index
        incr index
    }
    set bars {}
    dict for {net indices} $seen {
        lassign $indices a b
        if {[string match r?_* $net] && [llength $indices] == 2 && $b - $a == 1} {lappend bars $net}
    }
    return $bars
}

# Resistor ends. Neighbours with one top net are joined by a bar at their
# tops, bars join the bottoms listed, and other bottoms go down to their
# tracks. A dummy is shorted end to end.
proc resistor_pins {region ends bars track_y} {
    global geo
    set previous {}
    foreach item $ends {
        lassign $item unit top bottom well xc yc
        set y_low [expr {$yc + [dict get $geo($unit) bottom]}]
        set y_high [expr {$yc + [dict get $geo($unit) top]}]
        if {$top eq $bottom} {
            rect metal1 [expr {$xc - 0.3}] $y_low [expr {$xc + 0.3}] $y_high
        }
        if {$previous ne ""} {
            lassign $previous top_before bottom_before x_before
            if {$top eq $top_before && $top ne $bottom} {
                rect metal1 $x_before [expr {$y_high - 2.0}] $xc [expr {$y_high - 0.2}]
            }
            if {$bottom eq $bottom_before && $bottom in $bars} {
                rect metal1 $x_before [expr {$y_low + 0.2}] $xc [expr {$y_low + 2.0}]
            }
        }
        if {$bottom ni $bars} {
            set yt [dict get $track_y $bottom]
            drop $xc [expr {$y_low + 1.0}] $yt
            add_track $region $bottom $yt $xc
        }
        set previous [list $top $bottom $xc]
    }
}

# Spans of a tap strip from x1 to x2 that keep clear of the own wells
proc tap_spans {x1 x2 wells} {
    set spans [list [list $x1 $x2]]
    foreach well $wells {
        lassign $well wa wb
        set next {}
        foreach span $spans {
            lassign $span sa sb
            if {$wb < $sa || $wa > $sb} {
                lappend next $span
                continue
            }
            if {$wa - 1.0 - $sa > 1.0} {lappend next [list $sa [expr {$wa - 1.0}]]}
            if {$sb - $wb - 1.0 > 1.0} {lappend next [list [expr {$wb + 1.0}] $sb]}
        }
        set spans $next
    }
    return $spans
}

# ---------------------------------- Spines ----------------------------------

# Tracks are drawn here, each reaching every spine of its net that serves
# its region. Rows of the mirror and of the output corner sit side by side,
# so each reaches only the spines of its own region. The lower rows span the
# cell and reach every spine of their nets (region all).
proc draw_spines {} {
    global tracks spines spine_y
    foreach track $tracks {
        lassign $track region net y x1 x2
        set reach {}
        foreach spine $spines {
            lassign $spine snet sx sregions
            if {$snet eq $net && $region in $sregions} {lappend reach $sx}
        }
        set xa [tcl::mathfunc::min $x1 {*}$reach]
        set xb [tcl::mathfunc::max $x2 {*}$reach]
        if {$xa == $xb} continue
        rect metal2 [expr {$xa - 0.18}] [expr {$y - 0.18}] [expr {$xb + 0.18}] [expr {$y + 0.18}]
        foreach sx $reach {
            via2 $sx $y
            dict lappend spine_y [list $net $sx] $y
        }
    }
    dict for {key ys} $spine_y {
        lassign $key net sx
        set low  [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set high [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        rect metal3 [expr {$sx - 0.2}] $low [expr {$sx + 0.2}] $high
    }
}

# Stretches a spine to a via from above
proc spine_reach {net x y} {
    global spine_y
    dict lappend spine_y [list $net $x] $y
}

proc spine_at {net x {regions all}} {
    global spines
    lappend spines [list $net $x [concat $regions all]]
}

# --------------------------------- Mirror -----------------------------------

# M5 (folda) and M6 (foldb) are interleaved about the centre of a 4 x 8 grid,
# with their bias diodes M22 and M27 next to the centre. The fifth column
# holds the cascode bias units and dummies.
set grid [centroid_grid 8 4 {a 14 b 14 p 1 n 1}]
set slot_of {
    a     {pmirror vbp  {vdda folda}}
    b     {pmirror vbp  {vdda foldb}}
    p     {pmirror vbp  {vdda vbp}}
    n     {pmirror vbp  {vdda vbn}}
    dummy {pmirror vdda {vdda vdda}}
}
set column_five {
    {pmirror         vdda   {vdda vdda}}
    {pmirror         vdda   {vdda vdda}}
    {pbias           vbpc   {vdda vbpc}}
    {pbias           vbp    {vdda hold}}
    {pbias           vbpc   {vdda vbnc}}
    {pmirror         vdda   {vdda vdda}}
    {pmirror         vdda   {vdda vdda}}
    {pmirror         vdda   {vdda vdda}}
}

set mirror_x 1.0
set y 0.0
for {set r 0} {$r < 8} {incr r} {
    set slots {}
    foreach leg [lrange $grid [expr {$r * 4}] [expr {$r * 4 + 3}]] {
        lappend slots [dict get $slot_of $leg]
    }
    lappend slots [lindex $column_five $r]
    set y [row mirror$r mirror p $mirror_x $y $slots {vdda folda foldb}]
}
set mirror_bottom $y

# ------------------------------ Spine corridor ------------------------------

# The corridor right of C1 carries the spines of the mirror rows, with out
# next to the bottom plates of C1 and casb next to C5.
set corridor {out vbn vbp vbpc vbnc hold folda foldb vdda gate casb}
set corridor_x 48.7
foreach net $corridor {
    set x($net) [expr {$corridor_x + [lsearch $corridor $net] * $spine_pitch}]
    spine_at $net $x($net) mirror
}
set right_x [expr {$x(casb) + 1.0}]

# ---------------------------- Compensation caps -----------------------------

# C1 is four units over the mirror. The left column is flipped, so the bottom
# plate contacts of the array face outwards and the top plates (casb) join in
# the middle. The bottom plates (out) are joined across the gaps, which must
# be filled whole to keep metal3 clear of the caps, and run into the out spine.
set unit_x 24.66
set unit_y 23.2
set c1_left -0.6
set c1_top   1.0
set c1_x0 [expr {$c1_left + 11.93}]
set c1_y0 [expr {$c1_top - 11.2}]
set c1_x1 [expr {$c1_x0 + $unit_x}]
set c1_y1 [expr {$c1_y0 - $unit_y}]
foreach cx [list $c1_x0 $c1_x1] {
    foreach cy [list $c1_y0 $c1_y1] {
        place $cx $cy
        if {$cx == $c1_x0} {getcell ccompensation h child 0 0} else {getcell ccompensation child 0 0}
    }
    rect metal4 [expr {$cx - 9.0}] [expr {$c1_y1 + 10.7}] [expr {$cx + 9.0}] [expr {$c1_y0 - 10.7}]
}
set c1_right  [expr {$c1_x1 + 11.93}]
set c1_bottom [expr {$c1_y1 - 11.2}]
rect metal4 [expr {$c1_x0 + 11.4}] [expr {$c1_y1 - 10.7}] [expr {$c1_x1 - 11.4}] [expr {$c1_y0 + 10.7}]
rect metal3 [expr {$c1_x0 - 11.93}] [expr {$c1_y1 + 11.2}] $c1_right [expr {$c1_y0 - 11.2}]
rect metal3 [expr {$c1_x0 + 11.93}] $c1_bottom [expr {$c1_x1 - 11.93}] $c1_top
rect metal3 $c1_right [expr {$c1_bottom + 2.0}] [expr {$x(out) + 0.15}] [expr {$c1_top - 2.0}]

# casb leaves the top plates over the upper right unit's contact
set tab_x [expr {$c1_x1 + 8.5}]
rect metal4 $tab_x [expr {$c1_y0 + 10.0}] [expr {$tab_x + 1.5}] [expr {$c1_top + 1.6}]
rect metal4 $tab_x [expr {$c1_top + 0.8}] [expr {$x(casb) + 0.25}] [expr {$c1_top + 1.6}]
set tab_y [expr {$c1_top + 1.2}]
via3 $x(casb) $tab_y
spine_reach casb $x(casb) $tab_y

# C5 sits right of the corridor. Its top plate (vdda) goes left to the vdda
# spine, and its bottom plate contact (casb) under it to the casb spine.
set c5_x [expr {$x(casb) + 1.5 + 7.055}]
set c5_y [expr {$c1_top - 6.325}]
place $c5_x $c5_y
getcell cfeedforward child 0 0
rect metal4 [expr {$x(vdda) - 0.25}] [expr {$c5_y - 0.6}] [expr {$c5_x - 6.0}] [expr {$c5_y + 0.6}]
via3 $x(vdda) $c5_y
set c5_casb [expr {$c5_y - 6.925}]
rect metal4 [expr {$c5_x + 6.555}] [expr {$c5_casb - 0.25}] [expr {$c5_x + 7.035}] [expr {$c5_y - 6.0}]
rect metal4 [expr {$x(casb) - 0.25}] [expr {$c5_casb - 0.25}] [expr {$c5_x + 7.035}] [expr {$c5_casb + 0.25}]
via3 $x(casb) $c5_casb
spine_reach casb $x(casb) $c5_casb
set c5_bottom [expr {$c5_y - 6.325}]

# ------------------------------ Output device -------------------------------

# M13 in its own ring, the PMOS switches under it, both right of the corridor
set right_row_x [expr {$right_x + 0.5}]
set y [row output right p $right_row_x [expr {$c5_bottom - 1.6}] {
    {poutput         gate   {vdda out vdda out vdda out vdda} vdda}
} {out vdda}]
set y [row switches right p $right_row_x $y {
    {pswitch         en     {vdda enb}}
    {pswitch         en     {vdda vbp}}
    {pswitch         en     {vdda vbpc}}
    {pswitch         en     {vdda folda}}
    {pswitch         en     {vdda foldb}}
    {pswitch         en     {vdda hold}}
    {pswitch         rel    {vdda gate}}
    {pswitch         hold   {vdda rel}}
} {vdda}]
set right_bottom $y

set right_nets {gate out vdda en enb rel hold vbpc vbp folda foldb}
foreach net $right_nets {
    set rx($net) [expr {$right_x + 0.2 + [lsearch $right_nets $net] * $spine_pitch}]
    spine_at $net $rx($net) right
}

# ------------------------------- Lower rows ---------------------------------

set lower_x 1.0
set y [expr {min($mirror_bottom, $c1_bottom, $right_bottom) - 1.5}]

# Cascodes in wells of their own beside the NMOS cascode mirror (A B B A) and
# the degeneration resistors. R1 and R2 are eight units each in pairs,
# interleaved about the centre (R1 R2 R2 R1 R1 R2 R2 R1), with a dummy at
# each end.
set y [row cascodes all n $lower_x $y {
    {pcascode        vbpc   {folda mira folda} folda}
    {pcascode        vbpc   {foldb gate foldb} foldb}
    {ncascode_dummy  vssa   {vssa vssa}}
    {ncascode        vbnc   {casa mira casa}}
    {ncascode        vbnc   {casb gate casb}}
    {ncascode        vbnc   {casb gate casb}}
    {ncascode        vbnc   {casa mira casa}}
    {ncascode_dummy  vssa   {vssa vssa}}
    {gap 0.3}
    {rdegeneration   vssa   vssa}
    {rdegeneration   r1_1   vssa}
    {rdegeneration   r1_1   r1_2}
    {rdegeneration   r2_1   vssa}
    {rdegeneration   r2_1   r2_2}
    {rdegeneration   r2_3   r2_2}
    {rdegeneration   r2_3   r2_4}
    {rdegeneration   r1_3   r1_2}
    {rdegeneration   r1_3   r1_4}
    {rdegeneration   r1_5   r1_4}
    {rdegeneration   r1_5   r1_6}
    {rdegeneration   r2_5   r2_4}
    {rdegeneration   r2_5   r2_6}
    {rdegeneration   r2_7   r2_6}
    {rdegeneration   r2_7   degb}
    {rdegeneration   r1_7   r1_6}
    {rdegeneration   r1_7   dega}
    {rdegeneration   vssa   vssa}
} {folda foldb mira gate casa casb}]

# Input pair in two rows, A B B A over B A A B, so that gradients along and
# across the rows cancel. M11 and M12 beside the first row, the bias and
# output sinks beside the second.
set y [row pair_upper all n $lower_x $y {
    {ninput_dummy    vssa   {vssa vssa}}
    {ninput          inp    {tail foldb tail}}
    {ninput          inn    {tail folda tail}}
    {ninput          inn    {tail folda tail}}
    {ninput          inp    {tail foldb tail}}
    {ninput_dummy    vssa   {vssa vssa}}
    {gap 1.0}
    {nmirror         vssa   {vssa vssa}}
    {nmirror         mira   {dega casa}}
    {nmirror         mira   {degb casb}}
    {nmirror         vssa   {vssa vssa}}
} {tail folda foldb}]

set y [row pair_lower all n $lower_x $y {
    {ninput_dummy    vssa   {vssa vssa}}
    {ninput          inn    {tail folda tail}}
    {ninput          inp    {tail foldb tail}}
    {ninput          inp    {tail foldb tail}}
    {ninput          inn    {tail folda tail}}
    {ninput_dummy    vssa   {vssa vssa}}
    {gap 1.0}
    {nbias           ibias  {vssa out}}
    {nquarter        ibias  {vssa vbp}}
    {nbias           ibias  {vssa out}}
    {nbias           ibias  {vssa ibias}}
    {nbias           ibias  {vssa out}}
    {nquarter        ibias  {vssa vbpc}}
} {tail folda foldb}]

# Tail units about the tail diode M28 and the release sink M42
set y [row tail all n $lower_x $y {
    {ntail           vssa   {vssa vssa}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa vbn}}
    {ntail           vbn    {vssa hold}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vbn    {vssa tail}}
    {ntail           vssa   {vssa vssa}}
} {vssa tail}]

# NMOS cascode bias and the power-down switches
set y [row switches_low all n $lower_x $y {
    {nlong           vbnc   {vssa vbnc}}
    {nsmall          en     {vssa enb}}
    {nslow           enb    {vssa ibias}}
    {nwide           enb    {vssa out}}
    {nslow           enb    {vssa vbn}}
    {nswitch         enb    {vssa vbnc}}
    {nswitch         enb    {vssa mira}}
    {nsmall          hold   {vssa rel}}
} {vssa}]

# ------------------------------- Lower spines -------------------------------

set lower_nets {vssa tail inp inn mira casa dega degb ibias}
set lower_x0 8.0
foreach net $lower_nets {
    set x($net) [expr {$lower_x0 + [lsearch $lower_nets $net] * 1.6}]
    spine_at $net $x($net)
}

# ------------------------------ Spines and ports ----------------------------

# The output device reaches the corridor in metal 4, next to C1.
foreach {net row} {out output vdda switches} {
    set yj [dict get [lindex $rows($row) 4] $net]
    rect metal4 [expr {$x($net) - 0.25}] [expr {$yj - 0.25}] [expr {$rx($net) + 0.25}] [expr {$yj + 0.25}]
    via3 $x($net) $yj
    via3 $rx($net) $yj
    spine_reach $net $x($net) $yj
    spine_reach $net $rx($net) $yj
}
spine_reach out $x(out) [expr {$c1_bottom + 3.0}]

draw_spines

foreach {net sx} [list vdda $x(vdda) vssa $x(vssa) out $x(out) inp $x(inp) inn $x(inn) \
        ibias $x(ibias) en $rx(en)] {
    set ys [dict get $spine_y [list $net $sx]]
    set yp [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0}]
    pin $net metal3 [expr {$sx - 0.2}] [expr {$yp - 0.2}] [expr {$sx + 0.2}] [expr {$yp + 0.2}]
}

# ---------------------------------- Output ----------------------------------

write_gds vref_buffer
