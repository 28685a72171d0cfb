# ----------------------------------------------------------------------------
# bgr_core.tcl: common-centroid layout of the bandgap core
# ----------------------------------------------------------------------------

# ------------------------------- Unit counts --------------------------------

set leg_a_units      96
set leg_b_units      96
set leg_out_units    72
set mirror_columns   22
set cascode_columns  88
set pnp_array         5
set q3_units          6
set r1_units          1
set r1_parallel       3
set r1_groups         2
set ra_units         12
set ra_parallel       0
set rb_units         60
set rb_tap            6
set res_dummies       2

set leg_units  [list a $leg_a_units b $leg_b_units o $leg_out_units]
set leg_node   {a a_x b b_x o o_x}
set leg_output {a va b vb o vbg}

# ------------------------------- Unit shapes --------------------------------

set mirror_w      2.5
set mirror_l      8.0
set cascode_l     1.0
set res_w         1.0
set res_l         5.3
set res_pitch     2.0
set pnp_pitch     6.7
set track_pitch   0.56

set spine_nets {vdda vssa vbp vbpc a_x b_x o_x va vb vbg e2 e3 vbg09}
set port_nets  {vdda vssa vbp vbpc va vb vbg vbg09}

source [file join [file dirname [info script]] common.tcl]

# Tracks of spine nets are drawn last, once the spines are placed.
proc track {net y x1 x2} {
    global spine_nets tracks
    if {$net in $spine_nets} {
        lappend tracks [list $net $y $x1]
    } else {
        rect metal2 [expr {$x1 - 0.18}] [expr {$y - 0.18}] [expr {$x2 + 0.18}] [expr {$y + 0.18}]
    }
}

# ------------------------------- Unit cells ---------------------------------

begin_layout
unit_cell bgr_core_pmirror sky130_fd_pr__pfet_01v8 \
    [list w $mirror_w l $mirror_l nf 1 guard 0 topc 1 botc 0]
unit_cell bgr_core_pcascode sky130_fd_pr__pfet_01v8 \
    [list w $mirror_w l $cascode_l nf 1 guard 0 topc 1 botc 0]
unit_cell bgr_core_res sky130_fd_pr__res_high_po_0p69 \
    [list w $res_w l $res_l nx 1 guard 0]
set pnp_cell sky130_fd_pr__rf_pnp_05v5_W3p40L3p40

load bgr_core -silent
set tracks {}
set right 0

# ------------------------------- PMOS arrays --------------------------------

# The generator centres a unit on its channel. Offsets below are those of a
# W = 2.5 um unit with the gate contact on top.
set diff_bottom -1.43
set gate_y       1.39

proc mos_block {cell gate_length columns source_of drain_of gate x0 ytop} {
    global leg_units diff_bottom gate_y track_pitch right
    set pitch [expr {$gate_length + 1.0}]
    set strip [expr {$gate_length / 2 + 0.145}]
    set total 0
    foreach {leg n} $leg_units {incr total $n}
    set rows [expr {($total + $columns - 1) / $columns}]
    set grid [centroid_grid $rows $columns $leg_units]

    # channel nets
    set channel [list vdda]
    foreach {leg n} $leg_units {
        foreach net [list [dict get $source_of $leg] [dict get $drain_of $leg]] {
            if {$net ni $channel} {lappend channel $net}
        }
    }
    set row_pitch [expr {4.3 + ([llength $channel] - 1) * $track_pitch}]

    set y [expr {$ytop - $gate_y - 0.5}]
    set xlast [expr {$x0 + ($columns + 1) * $pitch}]
    set dummy_row [lrepeat [expr {$columns + 2}] dummy]
    for {set row -1} {$row <= $rows} {incr row} {
        if {$row < 0 || $row == $rows} {
            set legs $dummy_row
        } else {
            set legs [concat dummy [lrange $grid [expr {$row * $columns}] [expr {($row + 1) * $columns - 1}]] dummy]
        }
        set used {}
        set column 0
        foreach leg $legs {
            set x [expr {$x0 + $column * $pitch}]
            instance $cell $x $y
            if {$leg eq "dummy"} {
                set pins [list vdda vdda]
                rect metal1 [expr {$x - $strip - 0.115}] [expr {$y + 1.0}] \
                    [expr {$x - $gate_length / 2 + 0.1}] [expr {$y + $gate_y + 0.115}]
            } else {
                set pins [list [dict get $source_of $leg] [dict get $drain_of $leg]]
                via1 $x [expr {$y + $gate_y}]
            }

            # source and drain down to their tracks
            lappend used {*}$pins
            foreach net $pins side {-1 1} {
                set xs [expr {$x + $side * $strip}]
                set yt [expr {$y + $diff_bottom - 0.55 - [lsearch $channel $net] * $track_pitch}]
                rect metal1 [expr {$xs - 0.115}] $yt [expr {$xs + 0.115}] [expr {$y + $diff_bottom + 0.1}]
                via1 $xs $yt
            }
            incr column
        }
        if {[lsearch -exact -not $legs dummy] >= 0} {
            track $gate [expr {$y + $gate_y}] [expr {$x0 + $pitch}] $xlast
        }

        # Latch-up rules want an n-tap within 15 um of every p-diff, so each
        # channel carries a tap row under its tracks.
        set ytap [expr {$y + $diff_bottom - 1.15}]
        place [expr {$x0 - $strip}] [expr {$ytap - 0.085}] [expr {$xlast + $strip}] [expr {$ytap + 0.085}]
        paint li
        paint nsubdiff
        place [expr {$x0 - $strip + 0.3}] [expr {$ytap - 0.085}] [expr {$xlast + $strip - 0.3}] [expr {$ytap + 0.085}]
        paint nsc

        # channel tracks below the row
        foreach net $channel {
            set yt [expr {$y + $diff_bottom - 0.55 - [lsearch $channel $net] * $track_pitch}]
            if {$net in $used} {track $net $yt [expr {$x0 - $strip}] $xlast}
        }
        set ybottom [expr {$yt - 0.18}]
        set y [expr {$y - $row_pitch}]
    }

    # well and tap ring
    set xa [expr {$x0 - $pitch / 2 - 1.2}]
    set xb [expr {$xlast + $pitch / 2 + 1.2}]
    set ya [expr {$ybottom - 1.2}]
    set yb [expr {$ytop + 0.7}]
    rect nwell [expr {$xa - 0.5}] [expr {$ya - 0.5}] [expr {$xb + 0.5}] [expr {$yb + 0.5}]
    ring $xa $ya $xb $yb n vdda [expr {$ytop - $gate_y - 0.5}]
    set right [expr {max($right, $xb)}]
    return [expr {$ya - 0.5}]
}

set x0 6.0
set y [mos_block bgr_core_pmirror $mirror_l $mirror_columns \
    [dict create a vdda b vdda o vdda] $leg_node vbp $x0 0.0]
set y [mos_block bgr_core_pcascode $cascode_l $cascode_columns \
    $leg_node $leg_output vbpc $x0 [expr {$y - 3.0}]]

# ------------------------------ Resistor row --------------------------------

# The row interleaves R1 and Ra (each a series chain and parallel groups) and
# Rb. Each chain runs left to right and turns at alternate ends, so links of
# one chain on one side never overlap and share a lane. A parallel group takes
# its input on the side where the part before it ends.
set lane {r1 0 ra 1 rb 2 vbg 3 ra_end 4 e3 5 vb 6 e2 7 vssa 8 vbg09 9}
for {set group 0} {$group < $r1_groups} {incr group} {
    dict set lane r1_p$group [dict size $lane]
}
set res_pad   4.70
set res_lane0 0.6

proc res_pin {position side net group} {
    global lane res_x res_y res_pad res_lane0 track_pitch pins
    set index [expr {[dict exists $lane $net] ? [dict get $lane $net] : [dict get $lane $group]}]
    set sign [expr {$side ? -1 : 1}]
    set x [expr {$res_x + $position * $::res_pitch}]
    set yl [expr {$res_y + $sign * ($res_pad + $res_lane0 + $index * $track_pitch)}]
    set yp [expr {$res_y + $sign * ($res_pad - 0.2)}]
    rect metal1 [expr {$x - 0.2}] [expr {min($yl, $yp)}] [expr {$x + 0.2}] [expr {max($yl, $yp)}]
    via1 $x $yl
    dict lappend pins [list $net $yl] $x
}

# A tap names the node after that many units of the chain.
proc chain {positions first last group {taps {}}} {
    set n [llength $positions]
    for {set k 0} {$k < $n} {incr k} {
        set in  [expr {$k == 0 ? $first : "${group}_$k"}]
        set out [expr {$k == $n - 1 ? $last : "${group}_[expr {$k + 1}]"}]
        if {[dict exists $taps $k]} {set in [dict get $taps $k]}
        if {[dict exists $taps [expr {$k + 1}]]} {set out [dict get $taps [expr {$k + 1}]]}
        res_pin [lindex $positions $k] [expr {($k + 1) % 2}] $in $group
        res_pin [lindex $positions $k] [expr {$k % 2}] $out $group
    }
}

proc parallel {positions side first last group} {
    foreach position $positions {
        res_pin $position $side $first $group
        res_pin $position [expr {1 - $side}] $last $group
    }
}

set r1_shunt [expr {$r1_parallel * $r1_groups}]
set res_units [expr {$r1_units + $r1_shunt + $ra_units + $ra_parallel + $rb_units}]
set order [centroid_grid 1 $res_units \
    [list r1 $r1_units r1p $r1_shunt ra $ra_units rp $ra_parallel rb $rb_units]]
set order [concat [lrepeat $res_dummies dummy] $order [lrepeat $res_dummies dummy]]
foreach group {r1 r1p ra rp rb dummy} {set at($group) {}}
set position 0
foreach group $order {
    lappend at($group) $position
    incr position
}

# The groups of R1 take alternate units of its shunt set.
for {set group 0} {$group < $r1_groups} {incr group} {set shunt($group) {}}
set index 0
foreach position $at(r1p) {
    lappend shunt([expr {$index % $r1_groups}]) $position
    incr index
}

set res_x [expr {$x0 + 1.0}]
set lane_span [expr {$res_pad + $res_lane0 + ([dict size $lane] - 1) * $track_pitch + 0.2}]
set res_y [expr {$y - 2.5 - $lane_span}]
set pins {}
for {set i 0} {$i < [llength $order]} {incr i} {
    instance bgr_core_res [expr {$res_x + $i * $res_pitch}] $res_y
}

# chains and links
set r1_end [expr {$r1_groups ? "r1_p0" : "e2"}]
chain $at(r1) vb $r1_end r1
set side [expr {$r1_units % 2 ? 0 : 1}]
for {set group 0} {$group < $r1_groups} {incr group} {
    set first [expr {$group == 0 && $r1_units == 0 ? "vb" : "r1_p$group"}]
    set last  [expr {$group == $r1_groups - 1 ? "e2" : "r1_p[expr {$group + 1}]"}]
    parallel $shunt($group) $side $first $last r1p
    set side [expr {1 - $side}]
}

set ra_side [expr {($ra_units - 1) % 2}]
chain $at(ra) vbg [expr {$ra_parallel ? "ra_end" : "e3"}] ra
parallel $at(rp) $ra_side ra_end e3 rp
# vbg09 sits rb_tap units below vbg, at nine tenths of Rb from vssa.
chain $at(rb) vbg vssa rb [dict create $rb_tap vbg09]
foreach p $at(dummy) {
    res_pin $p 0 vssa dummy
    res_pin $p 1 vssa dummy
}
dict for {key xs} $pins {
    lassign $key net yl
    track $net $yl [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

set xa [expr {$res_x - 2.0}]
set xb [expr {$res_x + ([llength $order] - 1) * $res_pitch + 2.0}]
ring $xa [expr {$res_y - $lane_span - 1.2}] $xb [expr {$res_y + $lane_span + 1.2}] p vssa $res_y
set right [expr {max($right, $xb)}]
set y [expr {$res_y - $lane_span - 1.2 - 3.0}]

# -------------------------------- PNP array ---------------------------------

# Q1 sits at the centre of the square array and Q2 takes the rest of it.
# Q3 fills columns on the right, with dummies (emitter at vssa) left over.
set q3_columns [expr {($q3_units + $pnp_array - 1) / $pnp_array}]
set q3_grid [centroid_grid $pnp_array $q3_columns [list q3 $q3_units]]
set emitter_net {q1 va q2 e2 q3 e3 dummy vssa}
set emitter_track {e2 2.2 va 2.9 e3 3.6 vssa 4.3}
set centre [expr {$pnp_array / 2}]
set columns [expr {$pnp_array + $q3_columns}]
set pnp_x [expr {$x0 + 1.0}]
set pnp_height [expr {$pnp_array * $pnp_pitch}]
set pnp_y [expr {$y - 2.0 - $pnp_height}]
set pnp_right [expr {$pnp_x + $columns * $pnp_pitch}]

for {set row 0} {$row < $pnp_array} {incr row} {
    set yr [expr {$pnp_y + $row * $pnp_pitch}]
    set nets {vssa}
    for {set column 0} {$column < $columns} {incr column} {
        set xc [expr {$pnp_x + $column * $pnp_pitch}]
        if {$column >= $pnp_array} {
            set kind [lindex $q3_grid [expr {$row * $q3_columns + $column - $pnp_array}]]
        } elseif {$row == $centre && $column == $centre} {
            set kind q1
        } else {
            set kind q2
        }
        instance $pnp_cell $xc $yr
        set net [dict get $emitter_net $kind]
        if {$net ni $nets} {lappend nets $net}
        via1 [expr {$xc + 3.35}] [expr {$yr + [dict get $emitter_track $net]}]

        # base to collector ring
        rect li [expr {$xc + 5.70}] [expr {$yr + 3.1}] [expr {$xc + 6.12}] [expr {$yr + 3.6}]
    }

    # The collector current leaves through metal at every column boundary.
    # Carried along the rings' local interconnect it would lift the bases
    # of the units by different amounts and shift the VEB difference.
    for {set column 0} {$column <= $columns} {incr column} {
        set xg [expr {$pnp_x + $column * $pnp_pitch}]
        foreach side {-1 1} {
            if {$column == ($side < 0 ? 0 : $columns)} continue
            set xm [expr {$xg + $side * 0.38}]
            place [expr {$xm - 0.085}] [expr {$yr + 1.0}] [expr {$xm + 0.085}] [expr {$yr + 5.7}]
            sky130::mcon_draw
        }
        rect metal1 [expr {$xg - 0.5}] [expr {$yr + 0.9}] [expr {$xg + 0.5}] [expr {$yr + 5.8}]
        via1 $xg [expr {$yr + [dict get $emitter_track vssa]}]
    }
    foreach net $nets {
        track $net [expr {$yr + [dict get $emitter_track $net]}] $pnp_x $pnp_right
    }
}

# Collector rings of neighbouring units sit 0.26 um apart, below the tap
# spacing, so the gaps are filled with tap.
for {set column 1} {$column < $columns} {incr column} {
    set xg [expr {$pnp_x + $column * $pnp_pitch}]
    rect psubdiff [expr {$xg - 0.13}] [expr {$pnp_y + 0.13}] [expr {$xg + 0.13}] [expr {$pnp_y + $pnp_height - 0.13}]
}
for {set row 1} {$row < $pnp_array} {incr row} {
    set yg [expr {$pnp_y + $row * $pnp_pitch}]
    rect psubdiff [expr {$pnp_x + 0.13}] [expr {$yg - 0.13}] [expr {$pnp_right - 0.13}] [expr {$yg + 0.13}]
}

ring [expr {$pnp_x - 1.5}] [expr {$pnp_y - 1.5}] [expr {$pnp_right + 1.5}] [expr {$pnp_y + $pnp_height + 1.5}] \
    p vssa [expr {$pnp_y + 1.0}]
set right [expr {max($right, $pnp_right + 1.5)}]

# --------------------------------- Spines -----------------------------------

spines $spine_nets $port_nets $tracks [expr {$right + 2.0}] 0.9

# ---------------------------------- Output ----------------------------------

write_gds bgr_core
