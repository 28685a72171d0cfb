# ----------------------------------------------------------------------------
# ptat_trim.tcl: binary PTAT trim legs and their steering
# ----------------------------------------------------------------------------

# ------------------------------- Unit counts --------------------------------

set lsb_units      1
set bit1_units     2
set bit2_units     4
set msb_units      8
set leg_dummies    1

set leg_units [list t3 $msb_units t2 $bit2_units t1 $bit1_units t0 $lsb_units]
set leg_index {t0 0 t1 1 t2 2 t3 3}

# Steering switch units of W = 4 (leg t0) and 8 um, one for each finger of
# the schematic's switch
set switch_units {0 {4 1} 1 {8 1} 2 {8 2} 3 {8 4}}

# ------------------------------- Unit shapes --------------------------------

set mirror_l       9.5
set cascode_l      1.0
set unit_w         2.5
set track_pitch    0.56
set spine_pitch    0.9

# Channel tracks under the mirror row and under the lower band, and gate
# tracks above the lower band, in order from the row outwards
set mirror_channel {vdda mid0 mid1 mid2 mid3}
set band_channel   {vdda vbg vssa steer0 steer1 steer2 steer3 mid0 mid1 mid2 mid3 t0_inv t1_inv t2_inv t3_inv}
set band_gates     {vbpc t0_inv t1_inv t2_inv t3_inv t0 t1 t2 t3}

set spine_nets {vdda vssa vbp vbpc vbg t0 t1 t2 t3 mid0 mid1 mid2 mid3 t0_inv t1_inv t2_inv t3_inv}
set port_nets  {vdda vssa vbp vbpc vbg t0 t1 t2 t3}

source [file join [file dirname [info script]] common.tcl]

# Tracks of spine nets are drawn last, once the spines are placed.
proc track {net y x1 x2} {
    global spine_nets tracks
    if {$net in $spine_nets} {
        lappend tracks [list $net $y [expr {min($x1, $x2)}]]
    } else {
        rect metal2 [expr {min($x1, $x2) - 0.18}] [expr {$y - 0.18}] [expr {max($x1, $x2) + 0.18}] [expr {$y + 0.18}]
    }
}

# ------------------------------- Unit cells ---------------------------------

begin_layout
foreach {name draw w l} [list \
        mirror    sky130_fd_pr__pfet_01v8 $unit_w $mirror_l \
        cascode   sky130_fd_pr__pfet_01v8 $unit_w $cascode_l \
        switch4   sky130_fd_pr__pfet_01v8 4       0.15 \
        switch8   sky130_fd_pr__pfet_01v8 8       0.15 \
        dump      sky130_fd_pr__nfet_01v8 0.42    1.0 \
        inverter_n sky130_fd_pr__nfet_01v8 0.5    0.5 \
        inverter_p sky130_fd_pr__pfet_01v8 1.0    0.5] {
    unit_cell ptat_trim_$name $draw [list w $w l $l nf 1 guard 0 topc 1 botc 0]
}

load ptat_trim -silent
set tracks {}

# ------------------------------- Unit rows ----------------------------------

# A row of single-finger units whose diffusions start at y_bottom. Each unit
# is {source drain gate}. Source and drain drop on metal 1 to their tracks in
# the channel below. A gate reaches its track above through a riser, or with
# gate_level set, through a via on its own contact to a track at that level.
# A unit whose gate is its source is a dummy and has its gate tied to it.
proc row {cell type l w pitch x_first units y_bottom channel {gate_level 0}} {
    global track_pitch gate_track
    set strip [expr {$l / 2 + 0.145}]
    set offset [expr {$type eq "p" ? 0.18 : 0.155}]
    set pad_y [expr {$y_bottom + $w + ($type eq "p" ? 0.32 : 0.275)}]
    set x $x_first
    foreach unit $units {
        lassign $unit source drain gate
        instance $cell $x [expr {$y_bottom + $w / 2 + $offset}]
        foreach net [list $source $drain] side {-1 1} {
            set xs [expr {$x + $side * $strip}]
            set yt [expr {$y_bottom - 0.55 - [lsearch $channel $net] * $track_pitch}]
            rect metal1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] [expr {$y_bottom + 0.1}]
            via1 $xs $yt
            channel_use $net $yt $xs
        }
        if {$gate eq $source} {
            rect metal1 [expr {$x - $strip - 0.115}] [expr {$y_bottom + $w - 0.07}] \
                [expr {$x - $l / 2 + 0.1}] [expr {$pad_y + 0.115}]
        } elseif {$gate_level} {
            via1 $x $pad_y
            channel_use $gate $pad_y $x
        } else {
            set yg [dict get $gate_track $gate]
            rect metal1 [expr {$x - 0.115}] $pad_y [expr {$x + 0.115}] $yg
            via1 $x $yg
            channel_use $gate $yg $x
        }
        set x [expr {$x + $pitch}]
    }
    return [expr {$x - $pitch / 2}]
}

# Every track spans the places that use it.
proc channel_use {net y x} {
    global used
    set key [list $net $y]
    if {[dict exists $used $key]} {
        lassign [dict get $used $key] low high
        dict set used $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set used $key [list $x $x]
    }
}
set used {}

# A tap strip under a row, tied by metal at its left end to its net's track.
proc tap_row {tap net x1 x2 y channel y_bottom} {
    global track_pitch
    tap_strip $tap $x1 $x2 $y
    set xc [expr {$x1 + 0.3}]
    place [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
    sky130::mcon_draw
    set yt [expr {$y_bottom - 0.55 - [lsearch $channel $net] * $track_pitch}]
    rect metal1 [expr {$xc - 0.115}] [expr {min($y, $yt)}] [expr {$xc + 0.115}] [expr {max($y, $yt)}]
    via1 $xc $yt
    channel_use $net $yt $xc
}

# ------------------------------ Leg sequence --------------------------------

# The unit legs share one centroid, with the odd units in the middle, and a
# dummy at each end. The cascode row repeats the mirror row's order.
set legs 0
foreach {leg n} $leg_units {incr legs $n}
set order [concat [lrepeat $leg_dummies dummy] [centroid_grid 1 $legs $leg_units] [lrepeat $leg_dummies dummy]]
set mirror_units {}
set cascode_units {}
foreach leg $order {
    if {$leg eq "dummy"} {
        lappend mirror_units  {vdda vdda vdda}
        lappend cascode_units {vdda vdda vdda}
    } else {
        set k [dict get $leg_index $leg]
        lappend mirror_units  [list vdda mid$k vbp]
        lappend cascode_units [list mid$k steer$k vbpc]
    }
}

# ------------------------------- Lower band ---------------------------------

# Cascodes, steering switches (well on vbg), dump switches and inverters side
# by side, all starting at y = 0 over one channel.
set gate_track {}
set index 0
foreach net $band_gates {
    dict set gate_track $net [expr {9.0 + $index * $track_pitch}]
    incr index
}
set tap_y -1.15

set x 2.2
set right [row ptat_trim_cascode p $cascode_l $unit_w 2.0 $x $cascode_units 0 $band_channel]
tap_row n vdda [expr {$x - 1.9}] $right $tap_y $band_channel 0
rect nwell 0 -1.55 [expr {$right + 0.3}] 3.3
set cascode_right [expr {$right + 0.3}]

set x [expr {$cascode_right + 3.5}]
set left [expr {$x - 1.2}]
foreach k {0 1 2 3} {
    lassign [dict get $switch_units $k] w count
    set units [lrepeat $count [list steer$k vbg t${k}_inv]]
    set right [row ptat_trim_switch$w p 0.15 $w 1.15 $x $units 0 $band_channel]
    set x [expr {$right + 0.575}]
}
tap_row n vbg [expr {$left - 0.6}] $right $tap_y $band_channel 0
rect nwell [expr {$left - 0.9}] -1.55 [expr {$right + 0.3}] 8.75
set switch_right [expr {$right + 0.3}]

set x [expr {$switch_right + 2.6}]
set left [expr {$x - 1.0}]
set units {}
foreach k {0 1 2 3} {lappend units [list vssa steer$k t${k}_inv]}
set right [row ptat_trim_dump n 1.0 0.42 2.0 $x $units 0 $band_channel]
set units {}
foreach k {0 1 2 3} {lappend units [list vssa t${k}_inv t$k]}
set right [row ptat_trim_inverter_n n 0.5 0.5 1.5 [expr {$right + 0.75}] $units 0 $band_channel]
tap_row p vssa [expr {$left - 0.6}] $right $tap_y $band_channel 0

set x [expr {$right + 2.3}]
set left [expr {$x - 0.75}]
set units {}
foreach k {0 1 2 3} {lappend units [list vdda t${k}_inv t$k]}
set right [row ptat_trim_inverter_p p 0.5 1.0 1.5 $x $units 0 $band_channel]
tap_row n vdda [expr {$left - 0.6}] $right $tap_y $band_channel 0
rect nwell [expr {$left - 0.9}] -1.55 [expr {$right + 0.3}] 1.8
set band_right [expr {$right + 0.3}]

# -------------------------------- Mirror row --------------------------------

# The mirror row lies on top, its gate track on its upper edge, so that it
# can face the core's mirror.
set mirror_bottom 17.0
set x 6.45
set right [row ptat_trim_mirror p $mirror_l $unit_w 10.5 $x $mirror_units $mirror_bottom $mirror_channel 1]
tap_row n vdda [expr {$x - 5.25 - 0.9}] $right [expr {$mirror_bottom + $tap_y}] $mirror_channel $mirror_bottom
rect nwell 0 [expr {$mirror_bottom - 1.55}] [expr {$right + 0.3}] [expr {$mirror_bottom + $unit_w + 0.75}]
set mirror_right [expr {$right + 0.3}]

# ---------------------------------- Tracks ----------------------------------

dict for {key span} $used {
    lassign $key net y
    lassign $span low high
    track $net $y $low $high
}

# --------------------------------- Spines -----------------------------------

spines $spine_nets $port_nets $tracks [expr {max($mirror_right, $band_right) + 2.0}] $spine_pitch

# ---------------------------------- Output ----------------------------------

write_gds ptat_trim
