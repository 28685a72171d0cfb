# ----------------------------------------------------------------------------
# rc_filter.tcl: noise filter, bypass switch and drivers
# ----------------------------------------------------------------------------

# --------------------------------- Sizes ------------------------------------

set res_segments   4
set res_dummies    2
set res_w          0.69
set res_l          79.25
set res_pitch      1.17

set mim_rows       4
set mim_columns    4
set mim_unit       25.0
set mim_dummy      2.0
set mim_gap_x      3.06
set mim_gap_y      1.2
set strap_width    2.0

set switch_offset  1.6
set track_pitch    0.7

source [file join [file dirname [info script]] common.tcl]

# ------------------------------- Unit cells ---------------------------------

# Each unit is placed by the centre of its diffusion (or of its capacitor
# plate), which the generator draws off the cell's centre by these amounts.
begin_layout
proc unit {name draw parameters dx dy} {
    global centre
    unit_cell $name $draw $parameters
    dict set centre $name [list $dx $dy]
}
proc device {name x y} {
    global centre
    lassign [dict get $centre $name] dx dy
    instance $name [expr {$x - $dx}] [expr {$y - $dy}]
}

unit rc_filter_res sky130_fd_pr__res_xhigh_po_0p69 \
    [list w $res_w l $res_l nx [expr {$res_segments + 2 * $res_dummies}] guard 0] 0 0
unit rc_filter_mim sky130_fd_pr__cap_mim_m3_1 [list w $mim_unit l $mim_unit] -0.73 0
unit rc_filter_mim_side sky130_fd_pr__cap_mim_m3_1 [list w $mim_dummy l $mim_unit] -0.73 0
unit rc_filter_mim_end sky130_fd_pr__cap_mim_m3_1 [list w $mim_unit l $mim_dummy] -0.73 0
unit rc_filter_mim_corner sky130_fd_pr__cap_mim_m3_1 [list w $mim_dummy l $mim_dummy] -0.73 0
unit rc_filter_ms1 sky130_fd_pr__pfet_01v8 [list w 12 l 0.15 nf 2 guard 0] 0 0
unit rc_filter_ms3 sky130_fd_pr__pfet_01v8 [list w 12 l 0.15 nf 1 guard 0 topc 1 botc 0] 0 -0.18
unit rc_filter_ms2 sky130_fd_pr__nfet_01v8_lvt [list w 4 l 0.15 nf 1 guard 0 topc 0 botc 1] 0 0.155
unit rc_filter_ms4 sky130_fd_pr__nfet_01v8_lvt [list w 2 l 0.15 nf 1 guard 0 topc 0 botc 1] 0 0.155
unit rc_filter_mp1 sky130_fd_pr__nfet_01v8 [list w 0.42 l 4 nf 1 guard 0 topc 0 botc 1] 0 0.155
unit rc_filter_driver_p sky130_fd_pr__pfet_01v8 [list w 1 l 0.5 nf 1 guard 0 topc 0 botc 1] 0 0.18
unit rc_filter_driver_n sky130_fd_pr__nfet_01v8 [list w 0.5 l 0.5 nf 1 guard 0 topc 1 botc 0] 0 -0.155

load rc_filter -silent

proc wire {layer x1 y1 x2 y2 {half 0.15}} {
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Metal 1 along the whole of a ring, corners included, so that straps may
# join it anywhere
proc ring_metal {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x1 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x2 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.115}] [expr {$x2 + 0.115}] [expr {$y1 + 0.115}]
    rect metal1 [expr {$x1 - 0.115}] [expr {$y2 - 0.115}] [expr {$x2 + 0.115}] [expr {$y2 + 0.115}]
}

# A strip of tap under local interconnect and metal 1
proc tap_strip_metal {tap x1 x2 y} {
    tap_strip $tap $x1 $x2 $y
    sky130::mcon_draw
}

# ----------------------------- Switch block ---------------------------------

# The switch and its dummies face each other across the vflt spine at x = 0:
# the PMOS pair in a well on vbg with its own n-tap ring, the NMOS pair below,
# and the pull-down beside them. A p-tap ring on vssa closes around all of it.
set a     $switch_offset
set yn   -10.2
set ymp1 -12.2

device rc_filter_ms1 [expr {-$a}] 0
device rc_filter_ms3 $a 0
device rc_filter_ms2 [expr {-$a}] $yn
device rc_filter_ms4 $a $yn
device rc_filter_mp1 [expr {$a + 3.0}] $ymp1

rect nwell -3.4 -7.5 3.4 7.5
ring -2.9 -7.0 2.9 7.0 n vbg 3.0

# MS1 sources reach the well ring, one strip up and one down.
rect metal1 [expr {-$a - 0.595}] 5.9 [expr {-$a - 0.365}] 7.0
rect metal1 [expr {-$a + 0.365}] -7.0 [expr {-$a + 0.595}] -5.9
# MS2 drain up to the well ring
rect metal1 [expr {-$a - 0.335}] [expr {$yn + 1.9}] [expr {-$a - 0.105}] -7.0

# vflt stubs and spine
via1 [expr {-$a}] 0
via1 $a 0
wire metal2 [expr {-$a}] 0 $a 0
via1 [expr {-$a + 0.25}] $yn
via1 $a $yn
set mp1_drain [expr {$a + 3.0 - 2.145}]
wire metal2 [expr {-$a + 0.25}] $yn $mp1_drain $yn
wire metal2 $mp1_drain $yn $mp1_drain $ymp1
via1 $mp1_drain $ymp1

# gate contacts
via1 [expr {-$a + 0.24}] 6.32
via1 [expr {-$a - 0.24}] -6.32
via1 $a 6.32
via1 [expr {-$a}] [expr {$yn - 2.275}]
via1 $a [expr {$yn - 1.275}]
via1 [expr {$a + 3.0}] [expr {$ymp1 - 0.485}]

# MP1 source to the ring
set ring_x1 -4.4
set ring_x2  7.9
set ring_y1 -13.5
set ring_y2  8.3
rect metal1 [expr {$a + 3.0 + 2.03}] [expr {$ymp1 - 0.21}] $ring_x2 [expr {$ymp1 + 0.21}]
ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 p vssa $ymp1
ring_metal $ring_x1 $ring_y1 $ring_x2 $ring_y2

# -------------------------------- Drivers -----------------------------------

# Three inverters below the ring: byp to byp_inv, byp_inv to byp_late (the
# dummies' late edge), en to en_inv. Each takes its input on the left.
set yp_driver -19.9
set yn_driver -22.2
set y_ntap    -18.6
set y_ptap    -23.2
set drivers {-5.0 byp byp_inv 0.0 byp_inv byp_late 3.5 en en_inv}

foreach {x in out} $drivers {
    device rc_filter_driver_p $x $yp_driver
    device rc_filter_driver_n $x $yn_driver
    rect metal1 [expr {$x - 0.23}] [expr {$yn_driver + 0.41}] [expr {$x + 0.23}] [expr {$yp_driver - 0.705}]
    rect metal1 [expr {$x - 1.05}] [expr {($yp_driver + $yn_driver) / 2 - 0.115}] $x [expr {($yp_driver + $yn_driver) / 2 + 0.115}]
    via1 [expr {$x - 0.9}] [expr {($yp_driver + $yn_driver) / 2}]
    via1 [expr {$x + 0.395}] $yp_driver
    via1 [expr {$x + 0.395}] $yn_driver
    rect metal1 [expr {$x - 0.51}] [expr {$yp_driver + 0.4}] [expr {$x - 0.28}] $y_ntap
    rect metal1 [expr {$x - 0.51}] $y_ptap [expr {$x - 0.28}] [expr {$yn_driver - 0.2}]
}
rect nwell -6.7 -21.0 5.4 -18.1
tap_strip_metal n -6.5 4.9 $y_ntap
tap_strip_metal p -7.6 4.9 $y_ptap

# ------------------------------ Gate channel --------------------------------

# Each gate net has a metal 3 track under the ring, with metal 2 drops at
# these places to the drivers below and the switch gates above.
set channel {byp byp_inv byp_late en en_inv}
set left_edge -8.6
set drops {
    byp      {-5.9 -1.6}
    byp_inv  {-4.605 -0.9 -3.6 1.6}
    byp_late {0.395 9.0}
    en       {2.6}
    en_inv   {3.895 4.6}
}
set gate_top {
    byp      {-1.6 -12.475}
    byp_inv  {1.6 -11.475}
    byp_late {9.0 6.32}
    en_inv   {4.6 -12.685}
}
set index 0
foreach net $channel {
    set yt [expr {$ring_y1 - 0.9 - $index * $track_pitch}]
    set xs [dict get $drops $net]
    foreach x $xs {via2 $x $yt}
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$net in {byp en}} {set x1 $left_edge}
    wire metal3 $x1 $yt $x2 $yt
    set track_y($net) $yt
    if {$net ni {byp en}} {name_net $net metal3 $x1 [expr {$yt - 0.15}] [expr {$x1 + 0.3}] [expr {$yt + 0.15}]}
    incr index
}

# drops to the drivers
foreach {x in out} $drivers {
    wire metal2 [expr {$x - 0.9}] [expr {($yp_driver + $yn_driver) / 2}] [expr {$x - 0.9}] $track_y($in)
    wire metal2 [expr {$x + 0.395}] $yn_driver [expr {$x + 0.395}] $track_y($out)
}

# drops to the switch gates
dict for {net point} $gate_top {
    lassign $point x y
    wire metal2 $x $track_y($net) $x $y
}
wire metal2 -3.6 $track_y(byp_inv) -3.6 6.32
wire metal2 -3.6 6.32 [expr {-$a + 0.24}] 6.32
wire metal2 -3.6 -6.32 [expr {-$a - 0.24}] -6.32
wire metal2 9.0 6.32 $a 6.32

# ----------------------------- Resistor row ---------------------------------

# Four segments in series with two shorted dummies at each end. The chain
# starts at vbg on the bottom of R1 and ends at vflt on the bottom of R4, so
# both leave the row towards the switch block.
set res_count [expr {$res_segments + 2 * $res_dummies}]
set res_x0 [expr {-($res_dummies + $res_segments - 1) * $res_pitch}]
set res_y 53.9
set head 40.6225
set res_ring_x1 [expr {$res_x0 - 1.635}]
set res_ring_x2 [expr {$res_x0 + ($res_count - 1) * $res_pitch + 1.635}]
set res_ring_y1 [expr {$res_y - 42.9}]
set res_ring_y2 [expr {$res_y + 42.9}]
device rc_filter_res [expr {$res_x0 + ($res_count - 1) * $res_pitch / 2.0}] $res_y

proc res_x {index} {
    global res_x0 res_pitch
    return [expr {$res_x0 + $index * $res_pitch}]
}
proc link {first last side} {
    global res_y head
    set y [expr {$res_y + $side * $head}]
    rect metal1 [expr {[res_x $first] - 0.295}] [expr {$y - 1.0}] [expr {[res_x $last] + 0.295}] [expr {$y + 1.0}]
}

set first $res_dummies
for {set k 0} {$k < $res_segments - 1} {incr k} {
    set side [expr {$k % 2 ? -1 : 1}]
    link [expr {$first + $k}] [expr {$first + $k + 1}] $side
    set y [expr {$res_y + $side * $head}]
    set x [res_x [expr {$first + $k}]]
    name_net rmid[expr {$k + 1}] metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}
foreach side {-1 1} {
    link 0 [expr {$res_dummies - 1}] $side
    link [expr {$res_count - $res_dummies}] [expr {$res_count - 1}] $side
    set y [expr {$res_y + $side * $head}]
    rect metal1 $res_ring_x1 [expr {$y - 0.5}] [res_x 0] [expr {$y + 0.5}]
    rect metal1 [res_x [expr {$res_count - 1}]] [expr {$y - 0.5}] $res_ring_x2 [expr {$y + 0.5}]
}
ring $res_ring_x1 $res_ring_y1 $res_ring_x2 $res_ring_y2 p vssa 50.0
ring_metal $res_ring_x1 $res_ring_y1 $res_ring_x2 $res_ring_y2

# vbg from the well ring to R1, vflt spine from the NMOS stub to R4
set r1_x [res_x $first]
set r4_x [res_x [expr {$first + $res_segments - 1}]]
set head_y [expr {$res_y - $head}]
via1 -2.3 7.0
wire metal2 -2.3 7.0 -2.3 9.4
wire metal2 -2.3 9.4 $r1_x 9.4
wire metal2 $r1_x 9.4 $r1_x $head_y
via1 $r1_x [expr {$head_y - 0.5}]
via1 $r1_x [expr {$head_y + 0.5}]
wire metal2 $r1_x 9.4 $left_edge 9.4
wire metal2 0 $yn 0 $head_y
via1 $r4_x [expr {$head_y - 0.5}]
via1 $r4_x [expr {$head_y + 0.5}]

# vssa between the rings and the driver taps
rect metal1 [expr {$ring_x1 - 0.115}] [expr {$ring_y2 - 0.5}] [expr {$ring_x1 + 0.115}] $res_ring_y1
rect metal1 -7.6 [expr {$y_ptap - 0.115}] -7.3 [expr {$ring_y1 + 0.115}]
rect metal1 -7.6 [expr {$ring_y1 - 0.115}] $ring_x1 [expr {$ring_y1 + 0.115}]

# ------------------------------- MIM array ----------------------------------

# 4 x 4 units of 25 um inside a ring of 2 um dummy units, on one metal 3
# plate. Each unit's top plate reaches the vflt strap above it through its
# own via4.
set mim_x [expr {$ring_x2 + 3.1}]
set mim_y -13.6
set widths  [concat $mim_dummy [lrepeat $mim_columns $mim_unit] $mim_dummy]
set heights [concat $mim_dummy [lrepeat $mim_rows $mim_unit] $mim_dummy]

set left [expr {$mim_x + 0.2}]
set capm_x {}
foreach w $widths {
    lappend capm_x $left
    set left [expr {$left + $w + $mim_gap_x}]
}
set plate_x2 [expr {$left - $mim_gap_x + 1.66}]
set bottom [expr {$mim_y + 0.2}]
set capm_y {}
foreach h $heights {
    lappend capm_y $bottom
    set bottom [expr {$bottom + $h + $mim_gap_y}]
}
set plate_y2 [expr {$bottom - $mim_gap_y + 0.2}]
rect metal3 $mim_x $mim_y $plate_x2 $plate_y2

set last_row [expr {[llength $heights] - 1}]
set last_column [expr {[llength $widths] - 1}]
for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set w [lindex $widths $column]
        set h [lindex $heights $row]
        set xc [expr {[lindex $capm_x $column] + $w / 2.0}]
        set yc [expr {[lindex $capm_y $row] + $h / 2.0}]
        set edge_row [expr {$row == 0 || $row == $last_row}]
        set edge_column [expr {$column == 0 || $column == $last_column}]
        if {$edge_row && $edge_column} {
            device rc_filter_mim_corner $xc $yc
        } elseif {$edge_row} {
            device rc_filter_mim_end $xc $yc
        } elseif {$edge_column} {
            device rc_filter_mim_side $xc $yc
        } else {
            device rc_filter_mim $xc $yc
            place [expr {$xc - 0.59}] [expr {$yc - 0.59}] [expr {$xc + 0.59}] [expr {$yc + 0.59}]
            sky130::via4_draw
            continue
        }

        # dummy top plate to its own bottom plate contact
        set half [expr {min($h / 2.0 - 0.2, 1.0)}]
        set capm_right [expr {$xc + $w / 2.0}]
        rect metal4 [expr {$capm_right - 0.6}] [expr {$yc - $half}] [expr {$capm_right + 1.3}] [expr {$yc + $half}]
    }
}

# vflt strap: a metal 5 strap over each row of units and a bus over the left
# dummy column, which leaves the plate for the spine.
set bus_x [expr {[lindex $capm_x 0] + $mim_dummy / 2.0}]
set strap_y {}
for {set row 1} {$row < $last_row} {incr row} {
    set yc [expr {[lindex $capm_y $row] + $mim_unit / 2.0}]
    lappend strap_y $yc
    set x2 [expr {[lindex $capm_x $mim_columns] + $mim_unit / 2.0 + 1.0}]
    rect metal5 [expr {$bus_x - $strap_width / 2}] [expr {$yc - $strap_width / 2}] $x2 [expr {$yc + $strap_width / 2}]
}
set y_join 9.8
rect metal5 [expr {$bus_x - $strap_width / 2}] [expr {min($y_join, [lindex $strap_y 0]) - $strap_width / 2}] \
    [expr {$bus_x + $strap_width / 2}] [expr {[lindex $strap_y end] + $strap_width / 2}]
set stack_x [expr {$mim_x - 1.5}]
rect metal5 [expr {$stack_x - 1.0}] [expr {$y_join - $strap_width / 2}] $bus_x [expr {$y_join + $strap_width / 2}]
place [expr {$stack_x - 0.59}] [expr {$y_join - 0.59}] [expr {$stack_x + 0.59}] [expr {$y_join + 0.59}]
sky130::via4_draw
place [expr {$stack_x - 0.16}] [expr {$y_join - 0.16}] [expr {$stack_x + 0.16}] [expr {$y_join + 0.16}]
sky130::via3_draw
rect metal4 [expr {$stack_x - 0.71}] [expr {$y_join - 0.71}] [expr {$stack_x + 0.71}] [expr {$y_join + 0.71}]
wire metal3 0 $y_join $stack_x $y_join 0.2
via2 0 $y_join

# plate to the resistor ring
via2 [expr {$res_ring_x2 + 0.45}] 50.0
rect metal2 [expr {$res_ring_x2 - 0.2}] 49.8 [expr {$res_ring_x2 + 0.65}] 50.2
wire metal3 [expr {$res_ring_x2 + 0.4}] 50.0 $mim_x 50.0

# ---------------------------------- Ports -----------------------------------

pin vdda  metal1 -6.5 [expr {$y_ntap - 0.115}] -6.0 [expr {$y_ntap + 0.115}]
pin vssa  metal1 -7.6 -16.0 -7.3 -15.5
pin vbg   metal2 $left_edge 9.25 [expr {$left_edge + 0.5}] 9.55
pin vflt  metal3 4.0 [expr {$y_join - 0.2}] 4.5 [expr {$y_join + 0.2}]
pin byp   metal3 $left_edge [expr {$track_y(byp) - 0.15}] [expr {$left_edge + 0.5}] [expr {$track_y(byp) + 0.15}]
pin en    metal3 $left_edge [expr {$track_y(en) - 0.15}] [expr {$left_edge + 0.5}] [expr {$track_y(en) + 0.15}]

# ---------------------------------- Output ----------------------------------

write_gds rc_filter
