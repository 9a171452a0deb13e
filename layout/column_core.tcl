# ----------------------------------------------------------------------------
# column_core.tcl: Magic drawing of the column core
# ----------------------------------------------------------------------------

# ---- device sizes (um) ------------------------------------------------------
set m1_w    20;   set m1_l    0.5;  set m1_nf  10
set m2_w    8;    set m2_l    0.35; set m2_nf  2
set mcp_w   5;    set mcp_l   1
set mcn_w   2;    set mcn_l   1
set m0_w    1;    set m0_l    0.5
set fix_w   12;   set fix_l   8
set srv_w   9;    set srv_l   8
set rcol_l  300
set cin_side 23.3
set cin_units 9

# ---- row order --------------------------------------------------------------
# One sequence places rows 1 to 16 with the calibration row in the middle; the
# line holds it and then its mirror, so that both halves of every row share
# one centroid.
set sequence {1 2 3 4 5 6 7 8 0 9 10 11 12 13 14 15 16}
set rows [llength $sequence]

# ---- grid ---------------------------------------------------------------------
set pitch      0.8
set track_w    0.4
set left_edge  -4.0
set sel_y0     1.0
set x_y0       [expr {$sel_y0 + $rows * $pitch}]
set col_y      [expr {$x_y0 + $rows * $pitch + 1.2}]
set p_y        [expr {$col_y + 2.4}]
set trunk_y    $col_y
set trunk_w    0.3
set on_y0      [expr {$p_y + $m1_w + 3.3}]
set gate_y0    [expr {$on_y0 + ($rows + 1) * $pitch}]
set gate_pitch 1.2
set vpr_y      [expr {$gate_y0 + ($rows - 1) * $gate_pitch + 2 * $pitch}]
set v1_y       [expr {$vpr_y + $pitch}]
set n_y        [expr {$v1_y + 1.6}]

proc finger_width {nf l} { expr {1.14 + $nf * ($l + 0.29)} }
set m1_cell   [finger_width $m1_nf $m1_l]
set m2_cell   [finger_width $m2_nf $m2_l]
set mcp_cell  [finger_width 1 $mcp_l]
set gap       0.6
set slot      [expr {$m1_cell + $m2_cell + $mcp_cell + 3 * $gap}]
set line_end  [expr {2 * $m1_cell + $gap + 2 * $rows * $slot}]

# ---- drawing helpers ------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y1 y2 w} {
    set h [expr {$w / 2.0}]
    rect $layer [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}

proc cut {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    cut m2 $x $y 0.16
    cut via1 $x $y 0.13
}

proc via2 {x y} {
    cut m2 $x $y 0.19
    cut m3 $x $y 0.19
    cut via2 $x $y 0.14
}

proc via3 {x y} {
    cut m3 $x $y 0.19
    cut m4 $x $y 0.17
    cut via3 $x $y 0.16
}

# A lone metal3 landing between via2 and via3 is stretched to the minimum area.
proc via23 {x y} {
    via2 $x $y
    rect m3 [expr {$x - 0.19}] [expr {$y - 0.35}] [expr {$x + 0.19}] [expr {$y + 0.35}]
    via3 $x $y
}

proc pin {name layer x y} {
    cut $layer $x $y 0.15
    box values ${x}um ${y}um ${x}um ${y}um
    label $name c $layer
}

proc device {kind name x y args} {
    set params [sky130::${kind}_defaults]
    foreach {key value} $args { dict set params $key $value }
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$kind $name {*}$params
}

# Gate on top; every source strip drops onto the guard ring, which sits on the
# VDD rail.
proc input_half {name x y dummy} {
    global m1_w m1_l m1_nf m1_cell
    device sky130_fd_pr__pfet_01v8 $name $x $y w $m1_w l $m1_l nf $m1_nf \
        botc 0 viagb 100
    set fpitch [expr {$m1_l + 0.29}]
    set top [expr {$y + $m1_w + 1.31}]
    for {set i 0} {$i <= $m1_nf} {incr i} {
        set sx [expr {$x + 0.57 + $i * $fpitch}]
        if {$dummy || $i % 2 == 0} {
            rect m1 [expr {$sx - 0.115}] [expr {$y - 0.115}] [expr {$sx + 0.115}] [expr {$y + 0.6}]
        } else {
            via1 $sx [expr {$y + 2.0}]
        }
    }
    rect m1 [expr {$x + 0.735}] [expr {$top - 0.63}] [expr {$x + $m1_cell - 0.735}] [expr {$top - 0.40}]
    if {$dummy} {
        rect m1 [expr {$x + 0.455}] [expr {$top - 1.0}] [expr {$x + $m1_cell - 0.455}] [expr {$top - 0.40}]
    }
}

# ---- layout -----------------------------------------------------------------------
load column_core -silent
box values 0 0 0 0
set gate_lane 2.0
set x_lane 5.3
set m0_x 5.0

# ---- input line: dummy, mirrored row sequence, dummy --------------------------------
set order [concat $sequence [lreverse $sequence]]
input_half dummy_left 0 $p_y 1
set slot_x {}
for {set s 0} {$s < [llength $order]} {incr s} {
    set row [lindex $order $s]
    set half [expr {$s < $rows ? "a" : "b"}]
    set x [expr {$m1_cell + $gap + $s * $slot}]
    lappend slot_x $x
    set gate_y [expr {$gate_y0 + $row * $gate_pitch}]
    set on_y   [expr {$on_y0 + $row * $pitch}]
    set xn_y   [expr {$x_y0 + $row * $pitch}]
    set sel_y  [expr {$sel_y0 + $row * $pitch}]

    # input device half and its drain bar to the x track
    input_half M1_${row}${half} $x $p_y 0
    set top [expr {$p_y + $m1_w + 1.31}]
    via1 [expr {$x + $gate_lane}] [expr {$top - 0.515}]
    vwire m2 [expr {$x + $gate_lane}] [expr {$top - 0.515}] [expr {$top + 0.44}] 0.38
    via2 [expr {$x + $gate_lane}] [expr {$top + 0.44}]
    vwire m3 [expr {$x + $gate_lane}] [expr {$top + 0.44}] $gate_y 0.38
    via2 [expr {$x + $gate_lane}] $gate_y
    rect m2 [expr {$x + 1.2}] [expr {$p_y + 1.8}] [expr {$x + $m1_cell - 0.9}] [expr {$p_y + 2.2}]
    via2 [expr {$x + $x_lane}] [expr {$p_y + 2.0}]
    vwire m3 [expr {$x + $x_lane}] [expr {$p_y + 2.0}] $xn_y 0.38
    via2 [expr {$x + $x_lane}] $xn_y

    set cx [expr {$x + $m1_cell + $gap}]
    # cancelling PMOS half: source and drain to ON, gate to the row's gate
    set kx [expr {$cx + $m2_cell + $gap}]
    set on_x [expr {$kx + $mcp_cell + 0.1}]
    set cancel_x [expr {$kx + 0.4}]
    device sky130_fd_pr__pfet_01v8 Mcp_${row}${half} $kx $p_y w $mcp_w l $mcp_l nf 1 \
        botc 0 viagb 100
    set ktop [expr {$p_y + $mcp_w + 1.31}]
    set kmid [expr {$p_y + 0.785 + $mcp_w / 2.0}]
    via1 [expr {$kx + 0.57}] $kmid
    via1 [expr {$kx + $mcp_cell - 0.57}] $kmid
    rect m2 [expr {$kx + 0.41}] [expr {$kmid - 0.2}] [expr {$on_x + 0.19}] [expr {$kmid + 0.2}]
    via2 $on_x $kmid
    via1 [expr {$kx + $mcp_cell / 2.0}] [expr {$ktop - 0.515}]
    hwire m2 [expr {$ktop - 0.515}] [expr {$kx + $mcp_cell / 2.0}] $cancel_x 0.32
    via2 $cancel_x [expr {$ktop - 0.515}]

    # cancelling NMOS half above the channel
    device sky130_fd_pr__nfet_01v8 Mcn_${row}${half} $kx $n_y w $mcn_w l $mcn_l nf 1 \
        topc 0 viagt 100
    via1 [expr {$kx + 0.57}] [expr {$n_y + 0.785 + $mcn_w / 2.0}]
    via1 [expr {$kx + $mcp_cell - 0.57}] [expr {$n_y + 0.785 + $mcn_w / 2.0}]
    rect m2 [expr {$kx + 0.41}] [expr {$n_y + 0.585 + $mcn_w / 2.0}] [expr {$on_x + 0.19}] [expr {$n_y + 0.985 + $mcn_w / 2.0}]
    via2 $on_x [expr {$n_y + 0.785 + $mcn_w / 2.0}]
    vwire m3 $on_x $kmid [expr {$n_y + 0.785 + $mcn_w / 2.0}] 0.38
    via2 $on_x $on_y
    via1 [expr {$kx + $mcp_cell / 2.0}] [expr {$n_y + 0.51}]
    hwire m2 [expr {$n_y + 0.51}] [expr {$kx + $mcp_cell / 2.0}] $cancel_x 0.32
    via2 $cancel_x [expr {$n_y + 0.51}]
    vwire m3 $cancel_x [expr {$ktop - 0.515}] [expr {$n_y + 0.51}] 0.38
    via2 $cancel_x $gate_y

    # pseudo-resistor in its own V1 well; the mirrored half holds a dummy
    set px [expr {$x + $m0_x}]
    set pcell [finger_width 1 $m0_l]
    device sky130_fd_pr__pfet_01v8_lvt M0_${row}${half} $px $n_y w $m0_w l $m0_l nf 1 \
        topc 0 viagb 100
    via1 [expr {$px + $pcell - 0.57}] [expr {$n_y + 0.835 + $m0_w / 2.0}]
    hwire m2 [expr {$n_y + 0.835 + $m0_w / 2.0}] [expr {$px + $pcell - 0.57}] [expr {$px + $pcell - 0.23}] 0.32
    via1 [expr {$px + $pcell - 0.23}] $n_y
    vwire m2 [expr {$px + $pcell - 0.23}] [expr {$n_y + 0.835 + $m0_w / 2.0}] $v1_y 0.32
    if {$half eq "a"} {
        via1 [expr {$px + 0.57}] [expr {$n_y + 0.835 + $m0_w / 2.0}]
        hwire m2 [expr {$n_y + 0.835 + $m0_w / 2.0}] [expr {$px + 0.57}] [expr {$x + $gate_lane}] 0.32
        via2 [expr {$x + $gate_lane}] [expr {$n_y + 0.835 + $m0_w / 2.0}]
        vwire m3 [expr {$x + $gate_lane}] $gate_y [expr {$n_y + 0.835 + $m0_w / 2.0}] 0.38
        via1 [expr {$px + $pcell / 2.0}] [expr {$n_y + 0.515}]
        hwire m2 [expr {$n_y + 0.515}] [expr {$px + $pcell / 2.0}] [expr {$px - 0.8}] 0.32
        via2 [expr {$px - 0.8}] [expr {$n_y + 0.515}]
        vwire m3 [expr {$px - 0.8}] [expr {$n_y + 0.515}] $vpr_y 0.38
        via2 [expr {$px - 0.8}] $vpr_y
    } else {
        rect m1 [expr {$px + 0.455}] [expr {$n_y + 0.40}] [expr {$px + $pcell - 0.455}] [expr {$n_y + 0.835 + $m0_w}]
    }
}
input_half dummy_right [expr {$line_end - $m1_cell}] $p_y 1

# ---- cascode cluster ----------------------------------------------------------------
# The cascodes sit together past the input line, so that COL is a short trunk instead
# of one that runs the length of the line. Each reaches its row's x and select tracks.
set cascode_pitch [expr {$m2_cell + $gap}]
set cluster_x     [expr {$line_end + 2.0}]
set cluster_end   [expr {$cluster_x + $rows * $cascode_pitch}]
set finger        [expr {$m2_l + 0.29}]
for {set row 0} {$row < $rows} {incr row} {
    set cx [expr {$cluster_x + $row * $cascode_pitch}]
    set xn_y   [expr {$x_y0 + $row * $pitch}]
    set sel_y  [expr {$sel_y0 + $row * $pitch}]
    device sky130_fd_pr__pfet_01v8 M2_$row $cx $p_y w $m2_w l $m2_l nf $m2_nf \
        topc 0 viagb 100 viasrc 0 viadrn 0

    # Every strip is left without metal1 and contacted once near its foot,
    # because full-length metal beside the drain couples COL into the sources.
    set drain_x [expr {$cx + 0.57 + $finger}]
    if {$row == 0} { set first_drain $drain_x }
    cut mcon $drain_x [expr {$p_y + 1.1}] 0.085
    via1 $drain_x [expr {$p_y + 1.1}]
    via2 $drain_x [expr {$p_y + 1.1}]
    vwire m3 $drain_x [expr {$p_y + 1.1}] $trunk_y 0.38
    via3 $drain_x $trunk_y

    # gate heads joined below the drain, down to the select track
    set pad_x [expr {$cx + 0.57 + $finger / 2.0}]
    set sel_x [expr {$cx + 0.2}]
    rect m1 [expr {$pad_x - 0.155}] [expr {$p_y + 0.4}] [expr {$pad_x + $finger + 0.155}] [expr {$p_y + 0.63}]
    via1 $pad_x [expr {$p_y + 0.515}]
    hwire m2 [expr {$p_y + 0.515}] $pad_x $sel_x 0.32
    via2 $sel_x [expr {$p_y + 0.515}]
    vwire m3 $sel_x [expr {$p_y + 0.515}] $sel_y 0.38
    via2 $sel_x $sel_y

    # both source strips down to the x track
    set source_x [expr {$cx + 0.57 + 2 * $finger}]
    set x_x [expr {$cx + 2.2}]
    foreach sx [list [expr {$cx + 0.57}] $source_x] {
        cut mcon $sx [expr {$p_y + 2.0}] 0.085
        via1 $sx [expr {$p_y + 2.0}]
    }
    hwire m2 [expr {$p_y + 2.0}] [expr {$cx + 0.57}] $x_x 0.32
    via2 $x_x [expr {$p_y + 2.0}]
    vwire m3 $x_x [expr {$p_y + 2.0}] $xn_y 0.38
    via2 $x_x $xn_y
}

# ---- wells and rails ----------------------------------------------------------------
rect nwell -0.3 [expr {$p_y - 0.3}] [expr {$cluster_end + 0.3}] [expr {$p_y + $m1_w + 1.6}]
rect m1 -2.0 [expr {$p_y - 0.7}] $cluster_end [expr {$p_y + 0.115}]
set rail_vss [expr {$n_y + $mcn_w + 1.26}]
set strap_x [expr {$cluster_end + 1.9}]
rect m1 -0.5 [expr {$rail_vss - 0.115}] [expr {$strap_x + 0.5}] [expr {$rail_vss + 0.6}]

# ---- tracks ---------------------------------------------------------------------------
for {set row 0} {$row < $rows} {incr row} {
    foreach y0 [list $sel_y0 $x_y0] {
        hwire m2 [expr {$y0 + $row * $pitch}] $left_edge $cluster_end $track_w
    }
    hwire m2 [expr {$on_y0 + $row * $pitch}] $left_edge $line_end $track_w
    hwire m2 [expr {$gate_y0 + $row * $gate_pitch}] $left_edge $line_end $track_w
    pin SEL$row m2 [expr {$left_edge + 0.2}] [expr {$sel_y0 + $row * $pitch}]
    pin ON$row m2 [expr {$left_edge + 0.2}] [expr {$on_y0 + $row * $pitch}]
}
hwire m2 $vpr_y $left_edge $line_end $track_w
hwire m2 $v1_y $left_edge $line_end $track_w
pin VPR m2 [expr {$left_edge + 0.2}] $vpr_y
pin V1 m2 [expr {$left_edge + 0.2}] $v1_y

# VDD shields keep the ON lines off the gate tracks, because charge coupled
# onto a gate adds to its select step.
set shields [list [expr {$on_y0 - $pitch}] [expr {$gate_y0 - $pitch}] [expr {$vpr_y - $pitch}]]
foreach y $shields {
    hwire m2 $y -1.5 $line_end $track_w
    via2 -1.5 $y
}

# A narrow VDD track between neighbouring gate tracks keeps a row's step off
# the next row's gate.
for {set row 0} {$row < $rows - 1} {incr row} {
    set y [expr {$gate_y0 + ($row + 0.5) * $gate_pitch}]
    hwire m2 $y -1.5 $line_end 0.2
    via2 -1.5 $y
}
vwire m3 -1.5 [expr {$p_y - 0.3}] [lindex $shields end] 0.38
via1 -1.5 [expr {$p_y - 0.3}]
via2 -1.5 [expr {$p_y - 0.3}]
pin VDD m1 -1.8 [expr {$p_y - 0.3}]

# ---- coupling capacitor array ----------------------------------------------------------
set unit_pitch_x [expr {$cin_side + 3.06}]
set unit_pitch_y [expr {$cin_side + 1.6}]
set plate [expr {$cin_side + 0.4}]
set strip [expr {$cin_side + 1.34}]
set cell_w [expr {$cin_side + 1.86}]
set array_y [expr {$rail_vss + 2.0}]
set array_x [expr {($line_end - ($rows + 1) * $unit_pitch_x - $cell_w) / 2.0}]
set block_y [expr {$array_y + $plate + 2.2}]
set block_top [expr {$block_y + ($cin_units - 1) * $unit_pitch_y}]
set top_y [expr {$block_top + $plate + 2.2}]

proc cap {name x y ny} {
    global cin_side
    device sky130_fd_pr__cap_mim_m3_1 $name $x $y w $cin_side l $cin_side ny $ny
}

# A dummy unit's plates are shorted on metal4 and joined on metal3.
proc short_dummy {x y} {
    global cin_side
    rect m4 [expr {$x + $cin_side}] [expr {$y + 8}] [expr {$x + $cin_side + 1.6}] [expr {$y + 12}]
}

for {set c 0} {$c <= $rows + 1} {incr c} {
    set x [expr {$array_x + $c * $unit_pitch_x}]
    set dummy [expr {$c == 0 || $c == $rows + 1}]
    cap Cd_bottom_$c $x $array_y 1
    cap Cd_top_$c $x $top_y 1
    short_dummy $x $array_y
    short_dummy $x $top_y
    if {$c > 0} {
        rect m3 [expr {$x - 3.06}] [expr {$array_y + 5}] $x [expr {$array_y + 18}]
        rect m3 [expr {$x - 3.06}] [expr {$top_y + 5}] $x [expr {$top_y + 18}]
    }
    if {$dummy} {
        cap Cd_side_$c $x $block_top $cin_units
        short_dummy $x $block_top
        rect m3 [expr {$x + 5}] [expr {$array_y + 10}] [expr {$x + 18}] [expr {$top_y + 10}]
        continue
    }
    set row [lindex $sequence [expr {$c - 1}]]
    cap Cin_$row $x $block_top $cin_units
    if {$row == 0} {
        rect m3 [expr {$x + 5}] [expr {$block_top + 10}] [expr {$x + 18}] [expr {$top_y + 10}]
    } else {
        pin IN$row m4 [expr {$x + $strip + 0.26}] [expr {$block_y + $plate / 2.0}]
    }

    # top plate down between the dummies, then over to a free lane of the channel
    set drop_x [expr {$x - 0.4}]
    set slot_index [expr {max(0, min(int(($drop_x - $m1_cell - $gap) / $slot), 2 * $rows - 1))}]
    set lane_x [expr {[lindex $slot_x $slot_index] + 9.0}]
    set gate_y [expr {$gate_y0 + $row * $gate_pitch}]
    set jog_y [expr {$vpr_y - 0.4}]
    rect m4 [expr {$x - 0.6}] [expr {$block_y - 0.6}] [expr {$x + $cin_side / 2.0 + 0.4}] [expr {$block_y - 0.1}]
    vwire m4 $drop_x $block_y $jog_y 0.4
    hwire m4 $jog_y $drop_x $lane_x 0.4
    vwire m4 $lane_x $jog_y [expr {$gate_y + 0.45}] 0.4
    via3 $lane_x [expr {$gate_y + 0.45}]
    vwire m3 $lane_x [expr {$gate_y + 0.45}] $gate_y 0.38
    via2 $lane_x $gate_y
}
set array_end [expr {$array_x + ($rows + 1) * $unit_pitch_x + $cell_w}]

# ---- legs, R_col and VSS ---------------------------------------------------------------
set leg_x [expr {$strap_x + 2.0}]
set srv_x [expr {$leg_x + [finger_width 1 $fix_l] + $gap}]
device sky130_fd_pr__nfet_01v8 Mfix $leg_x 2.0 w $fix_w l $fix_l nf 1 topc 0 \
    viagl 100 viagr 100
device sky130_fd_pr__nfet_01v8 Msrv $srv_x 2.0 w $srv_w l $srv_l nf 1 topc 0 \
    viagl 100 viagr 100
foreach {x w l port} [list $leg_x $fix_w $fix_l VBN $srv_x $srv_w $srv_l HOLD] {
    set cell [finger_width 1 $l]
    rect m1 [expr {$x + $cell - 0.685}] [expr {2.0 + 0.785}] [expr {$x + $cell + 0.115}] [expr {2.0 + 0.785 + $w}]
    via1 [expr {$x + 0.57}] [expr {2.0 + 0.785 + $w - 0.3}]
    vwire m2 [expr {$x + 0.57}] [expr {2.0 + 0.785 + $w - 0.3}] $trunk_y 0.32
    via23 [expr {$x + 0.57}] $trunk_y
    via1 [expr {$x + $cell / 2.0}] [expr {2.0 + 0.51}]
    vwire m2 [expr {$x + $cell / 2.0}] [expr {2.0 + 0.51}] 0.2 0.32
    pin $port m2 [expr {$x + $cell / 2.0}] 0.2
}
via1 $leg_x 6.0
rect m1 [expr {$srv_x - $gap - 0.115}] 7.0 [expr {$srv_x + 0.115}] 8.0
hwire m2 6.0 $leg_x $strap_x 0.38
via2 $strap_x 6.0
vwire m3 $strap_x 1.0 [expr {$array_y + 10}] 1.0
hwire m3 [expr {$array_y + 10}] [expr {$array_end - 5}] $strap_x 1.0
via1 $strap_x [expr {$rail_vss + 0.2}]
via2 $strap_x [expr {$rail_vss + 0.2}]
pin VSS m3 $strap_x 1.0

set rcol_x [expr {$srv_x + [finger_width 1 $srv_l] + 3.0}]
set rcol_y [expr {$col_y - 2.1}]
device sky130_fd_pr__res_high_po_0p35 Rcol $rcol_x $rcol_y w 0.35 l $rcol_l \
    viagb 100 viagt 100
set rcol_top [expr {$rcol_y + $rcol_l + 5.29}]
via1 [expr {$rcol_x + 0.74}] $col_y
vwire m2 [expr {$rcol_x + 0.74}] $col_y $trunk_y 0.32
via23 [expr {$rcol_x + 0.74}] $trunk_y
# COL trunk on metal4 below the VDD rail, from the cascode cluster to R_col
hwire m4 $trunk_y $first_drain [expr {$rcol_x + 0.74}] $trunk_w
pin COL m4 [expr {$first_drain + 0.5}] $trunk_y
rect m1 [expr {$rcol_x + 0.615}] [expr {$rcol_top - 2.7}] [expr {$rcol_x + 0.865}] [expr {$rcol_top + 0.115}]
rect m1 [expr {$rcol_x + 0.2}] [expr {$rcol_y - 1.6}] [expr {$rcol_x + 1.3}] [expr {$rcol_y + 0.115}]
hwire m1 [expr {$rcol_y - 1.1}] $strap_x [expr {$rcol_x + 0.75}] 1.0
via1 $strap_x [expr {$rcol_y - 1.1}]
via2 $strap_x [expr {$rcol_y - 1.1}]

# ---- output ------------------------------------------------------------------------------
select top cell
file mkdir build/layout
gds write build/layout/column_core.gds
quit -noprompt
