# ----------------------------------------------------------------------------
# bgr_amp.tcl: matched layout of the folded-cascode error amplifier
# ----------------------------------------------------------------------------

# ------------------------------- Unit counts --------------------------------

set fold_rows       7
set fold_columns    4
set fold_units      {m3 12 m4 12 mpb 2 mpt 2}
set bias_units      {mt 10 mb 1 mnt 1 mnb 1 mnc 1}
set res_segments    4
set res_length      52.095

# ------------------------------- Pitches ------------------------------------

set track_pitch  0.6
set row_gap      0.35
set tap_gap      1.3
set block_gap    2.5
set res_pitch    2.3
set lane_pitch   0.6
set spine_pitch  0.9

# d9 and d10 stay inside the mirror row, every other net has a spine.
set local_nets {d9 d10}
set port_nets  {vdda vssa inp inn out bias en}

source [file join [file dirname [info script]] common.tcl]

# Tracks of spine nets are drawn last, once the spines are placed.
proc track {net y x1 x2} {
    global local_nets tracks
    if {$net in $local_nets} {
        rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
    } else {
        lappend tracks [list $net $y $x1 $x2]
    }
}

# ------------------------------- Unit cells ---------------------------------

# Bounding box of some layers of a unit, in um (Magic's internal grid is 5 nm)
proc extent {cell layers} {
    load $cell
    select top cell
    select area $layers
    set bounds [select bbox]
    select clear
    return [lmap value $bounds {expr {$value * 0.005}}]
}

# Draws a MOSFET unit and records where its strips and gate contact lie.
proc mos_unit {name draw parameters} {
    global units
    unit_cell $name $draw $parameters
    set nf [dict get $parameters nf]
    lassign [extent $name ndiff,pdiff,ndc,pdc] dx1 dy1 dx2 dy2
    lassign [extent $name ndc,pdc] cx1 cy1 cx2 cy2
    lassign [extent $name pc] gx1 gy1 gx2 gy2
    lassign [extent $name poly,pc] - py1 - py2
    dict set units $name [dict create draw $draw nf $nf diff [list $dx1 $dy1 $dx2 $dy2] \
        contact [list $cy1 $cy2] strip [expr {$cx1 + 0.085}] pitch [expr {($cx2 - $cx1 - 0.17) / $nf}] \
        gate [list $gx1 [expr {($gy1 + $gy2) / 2}] $gx2] poly [list $py1 $py2]]
}

begin_layout
set units {}
mos_unit bgr_amp_pair       sky130_fd_pr__nfet_01v8_lvt {w 10 l 4 nf 8 guard 0 topc 1 botc 0}
mos_unit bgr_amp_pair_end   sky130_fd_pr__nfet_01v8_lvt {w 10 l 4 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_fold       sky130_fd_pr__pfet_01v8     {w 2.5 l 12 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_cascode    sky130_fd_pr__pfet_01v8_lvt {w 10 l 4 nf 2 guard 0 topc 1 botc 0}
mos_unit bgr_amp_cascode_end sky130_fd_pr__pfet_01v8_lvt {w 10 l 4 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_pbias      sky130_fd_pr__pfet_01v8     {w 2.5 l 4 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_pinv       sky130_fd_pr__pfet_01v8     {w 1 l 0.15 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_pswitch    sky130_fd_pr__pfet_01v8     {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_mirror     sky130_fd_pr__nfet_01v8     {w 8 l 8 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_mcascode   sky130_fd_pr__nfet_01v8_lvt {w 8 l 1 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_nbias      sky130_fd_pr__nfet_01v8     {w 4 l 4 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_ninv       sky130_fd_pr__nfet_01v8     {w 0.5 l 0.15 nf 1 guard 0 topc 1 botc 0}
mos_unit bgr_amp_nswitch    sky130_fd_pr__nfet_01v8     {w 1 l 0.5 nf 1 guard 0 topc 1 botc 0}
unit_cell bgr_amp_res sky130_fd_pr__res_high_po_1p41 [list w 1.41 l $res_length nx 1 guard 0]

load bgr_amp -silent
set tracks {}

# --------------------------------- Rows -------------------------------------

# A row of units with their diffusions' top edges level and its highest
# shape at ylimit. Each slot is {cell gate source drain}, and even strips
# take the source. Channel tracks run over the diffusions, and a unit too
# short for a track reaches down to it. A dummy (gate on source) or a diode
# (gate on drain) ties that strip to its gate. Returns the row's lowest
# shape, its right edge and the heights of its channel tracks.
proc mos_row {x ylimit slots gates channel} {
    global units track_pitch

    # heights relative to the diffusion top, the first track 0.4 um below it
    set gate_top -1e9
    set above -1e9
    set below [expr {-0.58 - ([llength $channel] - 1) * $track_pitch}]
    foreach slot $slots {
        set unit [dict get $units [lindex $slot 0]]
        lassign [dict get $unit diff] - dy1 - dy2
        lassign [dict get $unit poly] py1 py2
        set gate_top [expr {max($gate_top, [lindex [dict get $unit gate] 1] - $dy2)}]
        set above [expr {max($above, $py2 - $dy2)}]
        set below [expr {min($below, $py1 - $dy2, $dy1 - $dy2)}]
    }
    set above [expr {max($above, $gate_top + ([llength $gates] - 1) * $track_pitch + 0.18)}]
    set ytop [expr {$ylimit - $above}]

    set at {}
    set y [expr {$ytop - 0.4}]
    foreach net $channel {
        dict set at $net $y
        set y [expr {$y - $track_pitch}]
    }
    set y [expr {$ytop + $gate_top}]
    foreach net $gates {
        dict set gate_at $net $y
        set y [expr {$y + $track_pitch}]
    }

    set previous ""
    set used {}
    foreach slot $slots {
        lassign $slot cell gate source drain
        set unit [dict get $units $cell]
        lassign [dict get $unit diff] dx1 dy1 dx2 dy2
        lassign [dict get $unit contact] cy1 cy2
        lassign [dict get $unit gate] gx1 gy gx2
        set nf [dict get $unit nf]
        set pitch [dict get $unit pitch]
        if {$previous ne ""} {
            set x [expr {$x + ($previous eq [dict get $unit draw] ? 0.42 : 1.0)}]
        }
        set previous [dict get $unit draw]
        set ox [expr {$x - $dx1}]
        set oy [expr {$ytop - $dy2}]
        instance $cell $ox $oy
        set gy [expr {$oy + $gy}]
        set first [expr {$ox + [dict get $unit strip]}]
        set last [expr {$first + $nf * $pitch}]

        # fingers' gate contacts joined
        rect metal1 [expr {$ox + $gx1}] [expr {$gy - 0.115}] [expr {$ox + $gx2}] [expr {$gy + 0.115}]

        set tied {}
        if {$gate eq $source} {
            lappend tied 0
            rect metal1 [expr {$first - 0.115}] [expr {$oy + $cy2 - 0.1}] [expr {$first + 0.115}] [expr {$gy + 0.115}]
            rect metal1 [expr {$first - 0.115}] [expr {$gy - 0.115}] [expr {$ox + $gx1 + 0.1}] [expr {$gy + 0.115}]
        } elseif {$gate eq $drain && $nf == 1} {
            lappend tied 1
            rect metal1 [expr {$last - 0.115}] [expr {$oy + $cy2 - 0.1}] [expr {$last + 0.115}] [expr {$gy + 0.115}]
            rect metal1 [expr {$ox + $gx2 - 0.1}] [expr {$gy - 0.115}] [expr {$last + 0.115}] [expr {$gy + 0.115}]
        }

        # source and drain strips to their tracks
        for {set i 0} {$i <= $nf} {incr i} {
            set net [expr {$i % 2 ? $drain : $source}]
            if {$i in $tied && $net ne $source} continue
            set xs [expr {$first + $i * $pitch}]
            set yt [dict get $at $net]
            if {$yt + 0.13 > $oy + $cy2 + 0.06} {error "$cell: track $net above its strip"}
            if {$yt - 0.13 < $oy + $cy1 - 0.06} {
                rect metal1 [expr {$xs - 0.115}] [expr {$yt - 0.13}] [expr {$xs + 0.115}] [expr {$oy + $cy1 + 0.1}]
            }
            via1 $xs $yt
            dict lappend used $net $xs
        }

        # gate to its track, over the middle finger
        if {$gate ne $source} {
            set xg [expr {$first + (($nf - 1) / 2 + 0.5) * $pitch}]
            set yg [dict get $gate_at $gate]
            if {$yg > $gy} {
                rect metal1 [expr {$xg - 0.115}] $gy [expr {$xg + 0.115}] [expr {$yg + 0.13}]
            }
            via1 $xg $yg
            dict lappend gate_used $gate $xg
        }
        set x [expr {$x + $dx2 - $dx1}]
    }

    foreach {table place} [list $used $at $gate_used $gate_at] {
        dict for {net xs} $table {
            track $net [dict get $place $net] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
    return [list [expr {$ytop + $below}] $x $at]
}

set x0 0.0
set right 0.0

# ------------------------------- Input pair ---------------------------------

# Two columns of units in four rows, A B / B A / B A / A B, so that a
# gradient along either axis cancels, with a dummy at each end of a row.
# Gate and drain tracks swap places from row to row.
set pair(m1) {bgr_amp_pair inp tail f1}
set pair(m2) {bgr_amp_pair inn tail f2}
set pair_end {bgr_amp_pair_end vssa vssa vssa}
set pair_top 0.0
set y $pair_top
set index 0
foreach legs {{m1 m2} {m2 m1} {m2 m1} {m1 m2}} {
    set slots [list $pair_end]
    foreach leg $legs {lappend slots $pair($leg)}
    lappend slots $pair_end
    set swap [expr {$index % 2}]
    lassign [mos_row $x0 $y $slots [lindex {{inp inn} {inn inp}} $swap] \
        [lindex {{vssa tail f1 f2} {vssa tail f2 f1}} $swap]] y row_right at
    if {$index == 0} {set pair_tie [dict get $at vssa]}
    set right [expr {max($right, $row_right)}]

    # Latch-up rules want a p-tap within 15 um of every n-diff.
    if {$index == 1} {
        tap_strip p [expr {$x0 - 0.3}] [expr {$row_right + 0.3}] [expr {$y - $tap_gap / 2}]
        set y [expr {$y - $tap_gap}]
    } else {
        set y [expr {$y - $row_gap}]
    }
    incr index
}
set pair_bottom [expr {$y + $row_gap}]

# ------------------------------- PMOS block ---------------------------------

# Folding sources, bias units and dummy columns in one array, with the
# cascodes, their bias and the power-down switches in a row below it.
set pmos_top [expr {$pair_bottom - 2.0 - $block_gap}]
set y $pmos_top
set grid [centroid_grid $fold_rows $fold_columns $fold_units]
set fold(m3)  {bgr_amp_fold pb vdda f1}
set fold(m4)  {bgr_amp_fold pb vdda f2}
set fold(mpb) {bgr_amp_fold pb vdda pb}
set fold(mpt) {bgr_amp_fold pb vdda tb}
set fold_end {bgr_amp_fold vdda vdda vdda}
for {set row 0} {$row < $fold_rows} {incr row} {
    set slots [list $fold_end]
    foreach leg [lrange $grid [expr {$row * $fold_columns}] [expr {($row + 1) * $fold_columns - 1}]] {
        lappend slots $fold($leg)
    }
    lappend slots $fold_end
    set channel [lindex {{vdda f1 f2 tb} {vdda f2 f1 tb}} [expr {$row % 2}]]
    lassign [mos_row $x0 $y $slots pb $channel] y row_right at
    if {$row == 0} {set pmos_tie [dict get $at vdda]}
    set right [expr {max($right, $row_right)}]
    set y [expr {$y - $row_gap}]
}
set y [expr {$y + $row_gap}]
tap_strip n [expr {$x0 - 0.3}] [expr {$right + 0.3}] [expr {$y - $tap_gap / 2}]
set y [expr {$y - $tap_gap}]

set slots {
    {bgr_amp_cascode_end vdda vdda vdda}
    {bgr_amp_cascode pc f1 o1}
    {bgr_amp_cascode pc f2 out}
    {bgr_amp_cascode pc f2 out}
    {bgr_amp_cascode pc f1 o1}
    {bgr_amp_cascode_end vdda vdda vdda}
    {bgr_amp_pbias pc vdda pc}
    {bgr_amp_pinv en vdda enb}
    {bgr_amp_pswitch en vdda out}
    {bgr_amp_pswitch en vdda pb}
    {bgr_amp_pswitch en vdda pc}
}
lassign [mos_row $x0 $y $slots {pc en} {vdda out pc pb enb o1 f1 f2}] pmos_bottom row_right
set right [expr {max($right, $row_right)}]

# ------------------------------- NMOS block ---------------------------------

# The mirror and its cascodes interleaved A B B A between dummies, then the
# tail and bias units with MT spread evenly about the single units.
set nmos_top [expr {$pmos_bottom - 2.0 - $block_gap}]
set slots {
    {bgr_amp_mirror vssa vssa vssa}
    {bgr_amp_mirror o1 o1x d9}
    {bgr_amp_mirror o1 outx d10}
    {bgr_amp_mirror o1 outx d10}
    {bgr_amp_mirror o1 o1x d9}
    {bgr_amp_mirror vssa vssa vssa}
    {bgr_amp_mcascode vssa vssa vssa}
    {bgr_amp_mcascode o1 d9 o1}
    {bgr_amp_mcascode o1 d10 out}
    {bgr_amp_mcascode o1 d10 out}
    {bgr_amp_mcascode o1 d9 o1}
    {bgr_amp_mcascode vssa vssa vssa}
    {bgr_amp_ninv en vssa enb}
    {bgr_amp_nswitch enb vssa bias}
}
lassign [mos_row $x0 $nmos_top $slots {o1 en enb} {vssa enb bias o1 out d9 d10 o1x outx}] y row_right at
set nmos_tie [dict get $at vssa]
set right [expr {max($right, $row_right)}]

set bias(mt)  {bgr_amp_nbias tb vssa tail}
set bias(mb)  {bgr_amp_nbias bias vssa bias}
set bias(mnt) {bgr_amp_nbias tb vssa tb}
set bias(mnb) {bgr_amp_nbias bias vssa pb}
set bias(mnc) {bgr_amp_nbias bias vssa pc}
set bias_end {bgr_amp_nbias vssa vssa vssa}
set slots [list $bias_end]
foreach leg [centroid_grid 1 [tcl::mathop::+ {*}[dict values $bias_units]] $bias_units] {
    lappend slots $bias($leg)
}
lappend slots $bias_end
lassign [mos_row $x0 [expr {$y - $row_gap}] $slots {tb bias} {vssa tail pb pc}] nmos_bottom row_right
set right [expr {max($right, $row_right)}]

# -------------------------------- Resistors ---------------------------------

# R7 and R8 are each four series units in the row A B B A B A A B between
# dummies. Each chain turns at alternate ends, so both ends of a resistor
# sit on the left. Node k of a chain follows its k-th unit, and the inner
# nodes run on metal 1 lanes beyond the heads: odd ones right, even ones left.
set res_order {dummy r7 r8 r8 r7 r8 r7 r7 r8 dummy}
set res_input {r7 o1x r8 outx}
set res_span  [expr {$res_length / 2 + 2.08}]
set head      [expr {$res_length / 2 + 1.0}]
set res_top   [expr {$nmos_bottom - 1.0 - $block_gap}]
set res_x     [expr {$x0 + 2.0 + $res_span}]

set lane_x(left)  [expr {$res_x - $head - 1.6}]
set lane_x(right) [expr {$res_x + $head + 1.6}]
set lanes {}
proc res_pin {resistor node side x y} {
    global lanes lane_x lane_pitch res_input res_segments
    via1 $x $y
    if {$node == 0} {
        track [dict get $res_input $resistor] $y $x $x
    } elseif {$node == $res_segments} {
        track vssa $y $x $x
    } else {
        set key ${resistor}_$node
        if {![dict exists $lanes $key]} {
            set step [expr {$side eq "left" ? -$lane_pitch : $lane_pitch}]
            dict set lanes $key [list $lane_x($side) {}]
            set lane_x($side) [expr {$lane_x($side) + $step}]
        }
        set lane [lindex [dict get $lanes $key] 0]
        rect metal2 [expr {min($x, $lane) - 0.13}] [expr {$y - 0.18}] [expr {max($x, $lane) + 0.13}] [expr {$y + 0.18}]
        via1 $lane $y
        dict set lanes $key [list $lane [concat [lindex [dict get $lanes $key] 1] $y]]
    }
}

foreach resistor {r7 r8} {set segment($resistor) 0}
set position 0
foreach kind $res_order {
    set y [expr {$res_top - 1.5 - $position * $res_pitch}]
    place $res_x $y
    getcell bgr_amp_res 90 child 0 0
    set xl [expr {$res_x - $head}]
    set xr [expr {$res_x + $head}]
    if {$kind eq "dummy"} {
        via1 $xl $y
        via1 $xr $y
        track vssa $y $xl $xr
        if {$position == 0} {set res_tie $y}
    } else {
        set k [incr segment($kind)]
        res_pin $kind [expr {$k % 2 ? $k - 1 : $k}] left $xl $y
        res_pin $kind [expr {$k % 2 ? $k : $k - 1}] right $xr $y
    }
    incr position
}
dict for {key lane} $lanes {
    lassign $lane x ys
    rect metal1 [expr {$x - 0.15}] [expr {[tcl::mathfunc::min {*}$ys] - 0.13}] \
        [expr {$x + 0.15}] [expr {[tcl::mathfunc::max {*}$ys] + 0.13}]
}
set res_bottom [expr {$res_top - 3.0 - ([llength $res_order] - 1) * $res_pitch}]
set right [expr {max($right, $lane_x(right) + 0.4)}]

# ------------------------------ Guard rings ---------------------------------

set xa [expr {$x0 - 1.0}]
set xb [expr {$right + 1.0}]
ring $xa [expr {$pair_bottom - 1.0}] $xb [expr {$pair_top + 1.0}] p vssa $pair_tie
rect nwell [expr {$xa - 0.5}] [expr {$pmos_bottom - 1.5}] [expr {$xb + 0.5}] [expr {$pmos_top + 1.5}]
ring $xa [expr {$pmos_bottom - 1.0}] $xb [expr {$pmos_top + 1.0}] n vdda $pmos_tie
ring $xa [expr {$nmos_bottom - 1.0}] $xb [expr {$nmos_top + 1.0}] p vssa $nmos_tie
ring $xa $res_bottom $xb $res_top p vssa $res_tie

# --------------------------------- Spines -----------------------------------

set spine_nets {}
foreach entry $tracks {
    set net [lindex $entry 0]
    if {$net ni $spine_nets} {lappend spine_nets $net}
}
set spine_x [expr {$x0 + 2.0}]
foreach net [lsort $spine_nets] {
    set at_x($net) $spine_x
    set spine_x [expr {$spine_x + $spine_pitch}]
}
foreach entry $tracks {
    lassign $entry net yt x1 x2
    set xs $at_x($net)
    rect metal2 [expr {min($x1, $xs) - 0.18}] [expr {$yt - 0.18}] [expr {max($x2, $xs) + 0.18}] [expr {$yt + 0.18}]
    via2 $xs $yt
    lappend spine_y($net) $yt
}
foreach net $spine_nets {
    set low  [expr {[tcl::mathfunc::min {*}$spine_y($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$spine_y($net)] + 0.3}]
    set xs $at_x($net)
    rect metal3 [expr {$xs - 0.2}] $low [expr {$xs + 0.2}] $high
    if {$net in $port_nets} {
        set middle [expr {($low + $high) / 2}]
        pin $net metal3 [expr {$xs - 0.2}] [expr {$middle - 0.2}] [expr {$xs + 0.2}] [expr {$middle + 0.2}]
    }
}

# ---------------------------------- Output ----------------------------------

write_gds bgr_amp
