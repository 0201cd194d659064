#-------------------------------------------------------------------------------
# lld_core.tcl   drawn two-stage degenerated NMOS core
#-------------------------------------------------------------------------------
# Strap estimates take the kit's worst sheet values (Metal1 0.135, Metal2 to
# Metal5 0.103, TopMetal1 0.021 ohm/sq) and 20 ohm for every via cut. The
# first figure lumps each strap's current at its far end. The second lets it
# enter along lanes and trunks as the fingers feed it, so a lane and the part
# of a trunk beside the rows count a third, and the far resistor half takes
# half the current.

#-------------------------------------------------------------------------------
# Device sizes
#-------------------------------------------------------------------------------
# Transistors: finger width and length in um, fingers in all, fingers of one
# group (a pair has four groups a row, a tail one group a row).
set fets {
    M1   5.0   0.3   60    15
    M2   5.0   0.3   120   10
    MT1  5.0   1.0   120   30
    MT2  5.0   1.0   480   40
}

# Resistors: kind, width and length in um (one straight segment each).
set resistors {
    RD1  rppd  4.0   2.6
    RS1  rppd  12.0  0.5
    RD2  rsil  10.0  26.0
    RD3  rppd  30.0  0.6
    RS2  rsil  10.0  5.2
}

#-------------------------------------------------------------------------------
# Floorplan constants
#-------------------------------------------------------------------------------
set row_pitch  8.8
set group_gap  1.0
set trunk_w    6.0
set gate_w     1.0
set strap_h    3.0
set res_gap    2.0
set lane_h     1.5

#-------------------------------------------------------------------------------
# Drawing helpers
#-------------------------------------------------------------------------------
proc on_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [on_grid [expr {min($x1,$x2)}]] [on_grid [expr {min($y1,$y2)}]] \
               [on_grid [expr {max($x1,$x2)}]] [on_grid [expr {max($y1,$y2)}]]
    paint $layer
}

# Every via between metals lo and hi over one box. Magic fills each via area
# with its own grid of cuts, and a large array takes a wider pitch, so two
# via areas of one layer must never touch: the inset keeps them 0.3 apart.
proc vias {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m < $hi} {incr m} {
        set inset [expr {$m == 5 ? 0.45 : 0.15}]
        rect via$m [expr {min($x1,$x2) + $inset}] [expr {min($y1,$y2) + $inset}] \
                   [expr {max($x1,$x2) - $inset}] [expr {max($y1,$y2) - $inset}]
    }
}

proc metals {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
}

proc stack {lo hi x1 y1 x2 y2} {
    metals $lo $hi $x1 $y1 $x2 $y2
    vias $lo $hi $x1 $y1 $x2 $y2
}

# Column helpers: span is {x1 x2}
proc vrect {layer span y1 y2} {
    lassign $span x1 x2
    rect $layer $x1 $y1 $x2 $y2
}

proc vstack {lo hi span y1 y2} {
    lassign $span x1 x2
    stack $lo $hi $x1 $y1 $x2 $y2
}

proc place {cell x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell child 0 0
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make $index
}

#-------------------------------------------------------------------------------
# Device cells
#-------------------------------------------------------------------------------
# A pair fills an even number of rows with two groups of each side, a tail
# fills whole rows.
foreach {name w l total group} $fets {
    set rows [expr {[string match MT* $name] ? $total / $group : $total / $group / 2}]
    if {$total % $group != 0 || (![string match MT* $name] && ($total % (2 * $group) != 0 || $rows % 2 != 0))} {
        error "$name: $total fingers do not fill whole rows of $group-finger groups"
    }
    set fet($name) [list $w $l $total $group]
    set cell($name) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l \
        nf $group guard 0 botc 0 viagate 0 conn_gates 1]
}
foreach stage {1 2} {
    lassign $fet(M$stage) w l
    set cell(D$stage) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l \
        nf 1 guard 0 botc 0 viagate 0 conn_gates 1]
}
foreach {name kind w l} $resistors {
    set res($name) [list $kind $w $l]
    set cell($name) [magic::gencell_makecell sg13g2::$kind w $w l $l \
        bar 0 guard 0]
}

# every resistor is drawn as two halves a side, in parallel
foreach name {RD1 RS1 RD2 RD3 RS2} {
    lassign $res($name) kind w l
    set cell(${name}h) [magic::gencell_makecell sg13g2::$kind w [expr {$w / 2.0}] \
        l $l bar 0 guard 0]
}

load lld_core
units microns


#-------------------------------------------------------------------------------
# Geometry of one device
#-------------------------------------------------------------------------------
proc pitch {name} {
    lassign $::fet($name) w l
    return [expr {$l + 0.38}]
}

proc group_width {name nf} {
    return [expr {$nf * [pitch $name] + 0.3}]
}

# Bar centre of a resistor terminal above (+1) or below (-1) the body
proc bar_y {name side} {
    lassign $::res($name) kind w l
    set offset [expr {$kind eq "rppd" ? 0.28 : 0.2}]
    return [expr {$side * ($l / 2.0 + $offset)}]
}

proc lane_weight {net} {
    return [expr {$net in {s1p s1n s2p s2n} ? 1.55 : 1.0}]
}

#-------------------------------------------------------------------------------
# One row of finger groups
#-------------------------------------------------------------------------------
# groups: list of {cell nf drain source gate}; a dummy has nets {}. Lanes over
# the diffusion carry drain and source nets on Metal3 to Metal5; gate lanes
# on Metal2 lie above the gate bar, and the substrate rail above them.
proc draw_row {fetname groups yc lanes gates} {
    global group_gap lane_y gate_y rail_y row_x
    lassign $::fet($fetname) w l
    set p [pitch $fetname]

    set width [expr {-$group_gap}]
    foreach g $groups {
        set width [expr {$width + [group_width $fetname [lindex $g 1]] + $group_gap}]
    }
    set x [expr {-$width / 2.0}]
    set row_x [list $x [expr {-$x}]]

    # lane bands, source lanes the taller: their cuts onto the strips are
    # counted in the degeneration
    set band_lo [expr {$yc - $w / 2.0 + 0.05}]
    set band_hi [expr {$yc + $w / 2.0 - 0.17}]
    set weights 0.0
    foreach net $lanes {
        set weights [expr {$weights + [lane_weight $net]}]
    }
    set unit [expr {($band_hi - $band_lo - 0.3 * ([llength $lanes] - 1)) / $weights}]
    set lo $band_lo
    foreach net $lanes {
        set hi [expr {$lo + $unit * [lane_weight $net]}]
        set lane_y($net) [list $lo $hi]
        set lo [expr {$hi + 0.3}]
    }
    set i 0
    foreach net $gates {
        set lo [expr {$yc + $w / 2.0 + 0.5 + $i * 0.9}]
        set gate_y($net) [list $lo [expr {$lo + 0.4}]]
        incr i
    }
    set rail_y [list [expr {$yc + $w / 2.0 + 2.3}] [expr {$yc + $w / 2.0 + 2.9}]]

    foreach g $groups {
        lassign $g gcell nf drain source gate
        set gw [group_width $fetname $nf]
        set xc [expr {$x + $gw / 2.0}]
        place $gcell $xc $yc
        set strip_lo [expr {$yc - $w / 2.0 - 0.065}]
        set strip_hi [expr {$yc + $w / 2.0 - 0.125}]
        set bar_hi   [expr {$yc + $w / 2.0 + 0.205}]

        if {$drain eq ""} {
            # dummy: drain, source and gate tied to the rail
            rect metal1 [expr {$xc - $p / 2.0 - 0.15}] [expr {$strip_hi - 0.3}] \
                        [expr {$xc + $p / 2.0 + 0.15}] [lindex $rail_y 1]
        } else {
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [expr {$xc + ($k - $nf / 2.0) * $p}]
                set net [expr {$k % 2 == 0 ? $drain : $source}]
                lassign $lane_y($net) lo hi
                rect via2 [expr {$sx - 0.1}] [expr {$lo + 0.06}] \
                          [expr {$sx + 0.1}] [expr {$hi - 0.06}]
            }
            lassign $gate_y($gate) lo hi
            rect metal1 [expr {$xc - 0.15}] [expr {$bar_hi - 0.05}] \
                        [expr {$xc + 0.15}] [expr {$hi + 0.06}]
            rect via1 [expr {$xc - 0.1}] [expr {$lo + 0.1}] \
                      [expr {$xc + 0.1}] [expr {$hi - 0.1}]
        }
        set x [expr {$x + $gw + $group_gap}]
    }
}

#-------------------------------------------------------------------------------
# Lanes, trunks and rails
#-------------------------------------------------------------------------------
# Power lane: Metal3 up to top over the row, Metal3 up to crossing out to
# x_end and all of them onto the trunk stacked_to. Past the row a lane may
# widen to the band of the lanes that stop there.
proc power_lane {net x_end stacked_to {band {}} {top 5} {crossing 3}} {
    global lane_y row_x
    lassign $lane_y($net) lo hi
    lassign $row_x left right
    stack 3 $top $left $lo $right $hi
    set edge [expr {$x_end < 0 ? $left : $right}]
    if {$band ne ""} {
        set outward [expr {$x_end < 0 ? -0.6 : 0.6}]
        stack 3 $top $edge $lo [expr {$edge + $outward}] $hi
        set edge [expr {$edge + $outward}]
        lassign $band lo hi
    }
    metals 3 $crossing $edge $lo $x_end $hi
    if {$stacked_to ne ""} {
        lassign $stacked_to inner outer
        stack 3 $top $edge $lo $inner $hi
        metals 3 $top $inner $lo $outer $hi
        vias 3 4 $inner $lo $outer $hi
    }
}

proc lane_band {first second} {
    global lane_y
    return [list [expr {min([lindex $lane_y($first) 0], [lindex $lane_y($second) 0])}] \
                 [expr {max([lindex $lane_y($first) 1], [lindex $lane_y($second) 1])}]]
}

proc gate_lane {net x_end} {
    global gate_y row_x
    lassign $gate_y($net) lo hi
    lassign $row_x left right
    set edge [expr {$x_end < 0 ? $right : $left}]
    rect metal2 $edge $lo $x_end $hi
}

proc rail {x_outer} {
    global rail_y
    lassign $rail_y lo hi
    rect metal1 [expr {-$x_outer}] $lo $x_outer $hi
    rect psd    [expr {-$x_outer + 0.5}] [expr {$lo + 0.05}] [expr {$x_outer - 0.5}] [expr {$hi - 0.05}]
    rect psc    [expr {-$x_outer + 0.6}] [expr {$lo + 0.12}] [expr {$x_outer - 0.6}] [expr {$hi - 0.12}]
}

# Via from a Metal3 lane up to a Metal4 trunk over their overlap
proc lane_tap {net x1 x2 {band {}}} {
    global lane_y
    lassign $lane_y($net) lo hi
    if {$band ne ""} {
        lassign $band lo hi
    }
    vias 3 4 $x1 $lo $x2 $hi
}

# Via stack from a Metal2 gate lane up to a Metal4 column
proc gate_tap {net x1 x2} {
    global gate_y
    lassign $gate_y($net) lo hi
    stack 2 4 $x1 [expr {$lo - 0.05}] $x2 [expr {$hi + 0.05}]
}

# The part of a lane under a trunk, as a pad for it
proc lane_part {lane span} {
    lassign $lane x1 y1 x2 y2 top
    lassign [lsort -real $span] a b
    return [list [expr {max($x1, $a)}] $y1 [expr {min($x2, $b)}] $y2 $top]
}

# Trunk on Metal4 and up from a resistor pad to y_far. Its metals cover the
# pad, its vias start past it; Via3 joins a pad that stops at Metal3.
proc trunk {span y_far top pad} {
    lassign $span x1 x2
    lassign $pad px1 py1 px2 py2 ptop
    if {$y_far < $py1} {
        metals 4 $top $x1 $y_far $x2 $py2
        vias 4 $top $x1 $y_far $x2 $py1
    } else {
        metals 4 $top $x1 $py1 $x2 $y_far
        vias 4 $top $x1 $py2 $x2 $y_far
    }
    if {$ptop < 4} {
        vias 3 4 [expr {max(min($x1,$x2), $px1)}] $py1 [expr {min(max($x1,$x2), $px2)}] $py2
    }
}

# Trunk whose Metal4 and Via4 leave gaps (list of {lo hi}) for lanes of
# another net that cross it on Metal3 and Metal4.
proc notched_trunk {span y_far top pad gaps} {
    lassign $span x1 x2
    lassign $pad px1 py1 px2 py2 ptop
    set lo [expr {min($y_far, $py1)}]
    set hi [expr {max($y_far, $py2)}]
    metals 5 $top $x1 $lo $x2 $hi
    if {$y_far < $py1} {
        vias 5 $top $x1 $y_far $x2 $py1
    } else {
        vias 5 $top $x1 $py2 $x2 $y_far
    }
    set pieces {}
    set from $lo
    foreach gap [lsort -real -index 0 $gaps] {
        lassign $gap glo ghi
        lappend pieces [list $from $glo]
        set from $ghi
    }
    lappend pieces [list $from $hi]
    foreach piece $pieces {
        lassign $piece a b
        if {$b <= $a} continue
        rect metal4 $x1 $a $x2 $b
        set va [expr {$y_far < $py1 ? $a : max($a, $py2)}]
        set vb [expr {$y_far < $py1 ? min($b, $py1) : $b}]
        if {$vb - $va > 0.6} {
            vias 4 5 $x1 $va $x2 $vb
        }
    }
    if {$ptop < 4} {
        vias 3 4 [expr {max(min($x1,$x2), $px1)}] $py1 [expr {min(max($x1,$x2), $px2)}] $py2
    }
}

#-------------------------------------------------------------------------------
# Interleaved resistor row
#-------------------------------------------------------------------------------
proc place_halves {name yc {step {}}} {
    lassign $::res($name) kind w l
    if {$step eq ""} {
        set step [expr {$w / 2.0 + $::res_gap}]
    }
    foreach k {0 1 2 3} {
        place $::cell(${name}h) [expr {($k - 1.5) * $step}] $yc
    }
}

# Halves of the P and N resistor in the order P N N P on the axis. Each bar
# reaches the lane of its net by a Metal2 stub of its own width; a side with
# two nets has the P lane next to the bars and the N lane beyond it. Lanes are
# Metal3 up to top, the P lane runs out to x_left, the N lane to x_right.
# Returns the lanes as {net {x1 y1 x2 y2 5} ...}.
proc res_row {name yc side nets x_left x_right {lane_h 1.5} {top 5} {lane_gap 1.0}} {
    global cell res_gap
    lassign $::res($name) kind w l
    set half_w [expr {$w / 2.0}]
    set bar [expr {$half_w / 2.0 - 0.07}]
    set step [expr {$half_w + $res_gap}]
    set yb [expr {$yc + [bar_y $name $side]}]
    set edge [expr {$yb + $side * 0.145}]
    lassign $nets p n
    set span [expr {1.5 * $step + $bar}]
    set span_n [expr {0.5 * $step + $bar}]

    # lanes outward from the bars
    set near_lo [expr {$edge + $side * 0.6}]
    set near_hi [expr {$near_lo + $side * $lane_h}]
    set far_lo  [expr {$near_hi + $side * $lane_gap}]
    set far_hi  [expr {$far_lo + $side * $lane_h}]
    if {$p eq $n} {
        set lanes [list $p [list $x_left $near_lo $x_right $near_hi]]
    } else {
        set lanes [list $p [list $x_left $near_lo $span $near_hi] \
                        $n [list [expr {-$span_n}] $far_lo $x_right $far_hi]]
    }
    set out {}
    foreach {net box} $lanes {
        lassign $box x1 y1 x2 y2
        stack 3 $top $x1 $y1 $x2 $y2
        lappend out $net [list [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] \
                               [expr {max($x1,$x2)}] [expr {max($y1,$y2)}] $top]
    }

    foreach k {0 1 2 3} net [list $p $n $n $p] {
        set xc [expr {($k - 1.5) * $step}]
        lassign [dict get $out $net] x1 y1 x2 y2
        set reach [expr {$side > 0 ? $y2 : $y1}]
        set inner [expr {$side > 0 ? $y1 : $y2}]
        rect metal2 [expr {$xc - $bar}] $edge [expr {$xc + $bar}] $reach
        vias 2 3 [expr {$xc - $bar}] $inner [expr {$xc + $bar}] $reach
    }
    return $out
}

#-------------------------------------------------------------------------------
# Column positions
#-------------------------------------------------------------------------------
proc half_width {fetname groups} {
    global group_gap
    set width [expr {-$group_gap}]
    foreach g $groups {
        set width [expr {$width + [group_width $fetname [lindex $g 1]] + $group_gap}]
    }
    return [expr {$width / 2.0}]
}

lassign $fet(M1) w l total group1
lassign $fet(M2) w l total group2
lassign $fet(MT1) w l tail1 tail1_row
lassign $fet(MT2) w l tail2 tail2_row
set pair1 [list {x 1} [list x $group1] [list x $group1] [list x $group1] [list x $group1] {x 1}]
set pair2 [list {x 1} [list x $group2] [list x $group2] [list x $group2] [list x $group2] {x 1}]
set half(S1) [half_width M1 $pair1]
set half(S2) [half_width M2 $pair2]
set half(T1) [half_width MT1 [list [list x $tail1_row]]]
set half(T2) [half_width MT2 [list [list x $tail2_row]]]

# Trunk columns, outward from each array: a pair has its source trunk (col2)
# inside, so the source lanes join it on three metals, and its drain trunk
# (col1) beyond; a tail has its drain trunk (col1) alone.
# Stage 2 takes the room that the wider tail 2 leaves beside it for wider
# trunks, the drain trunk the wider of the two because the drain lanes cross
# the source trunk on Metal3 alone.
set trunk_widths {S1 {6.0 6.0} S2 {9.5 12.0} T1 {6.0 6.0} T2 {6.0 6.0}}
foreach b {S1 S2 T1 T2} {
    lassign [dict get $trunk_widths $b] w_in w_out
    set inner [list [expr {$half($b) + 1.0}] [expr {$half($b) + 1.0 + $w_in}]]
    set outer [list [expr {$half($b) + 2.8 + $w_in}] [expr {$half($b) + 2.8 + $w_in + $w_out}]]
    if {[string match S* $b]} {
        set col1($b) $outer
        set col2($b) $inner
    } else {
        set col1($b) $inner
        set col2($b) $outer
    }
    set col3($b) [list [expr {[lindex $outer 1] + 1.2}] [expr {[lindex $outer 1] + 1.2 + $gate_w}]]
}
set x_block 0
foreach b {S1 S2 T1 T2} {
    set x_block [expr {max($x_block, [lindex $col3($b) 1])}]
}
set x_o1   [list [expr {$x_block + 1.5}] [expr {$x_block + 1.5 + $gate_w}]]
set x_vbn  [list [expr {$x_block + 3.0}] [expr {$x_block + 3.0 + $gate_w}]]
set x_vss  [list [expr {$x_block + 4.5}] [expr {$x_block + 4.5 + $trunk_w}]]
set x_vdd  [list [expr {$x_block + 9.0}] [expr {$x_block + 9.0 + $trunk_w}]]
set x_rail [lindex $x_vss 1]

proc mirror {span side} {
    lassign $span a b
    return [list [expr {$side * $a}] [expr {$side * $b}]]
}

#-------------------------------------------------------------------------------
# Pair array
#-------------------------------------------------------------------------------
# Rows alternate ABBA and BAAB from the top, a dummy at each end; the P nets
# leave on the left, the N nets on the right. The lanes of P and N swap places
# from row to row, so both sides see the same wiring capacitance. Stage 1
# keeps its drain lanes apart and on Metal3 alone, because their coupling
# sets the dominant pole.
proc draw_pair {stage rows y_top nets gate_spans} {
    global cell lane_y gate_y x_rail
    lassign $nets dp dn sp sn gp gn
    lassign $::fet(M$stage) w l total group
    set b S$stage
    set dummy [list $cell(D$stage) 1 {} {} {}]
    set a [list $cell(M$stage) $group $dp $sp $gp]
    set n [list $cell(M$stage) $group $dn $sn $gn]
    set tops {}
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y_top - $r * $::row_pitch}]
        if {$stage == 1} {
            set lanes [list $dp $sp $sn $dn]
        } else {
            set lanes [list $sp $sn $dp $dn]
        }
        if {$r % 2 == 0} {
            set groups [list $dummy $a $n $n $a $dummy]
            draw_row M$stage $groups $yc $lanes [list $gp $gn]
        } else {
            set groups [list $dummy $n $a $a $n $dummy]
            set swapped [string map [list $dp $dn $dn $dp $sp $sn $sn $sp] $lanes]
            draw_row M$stage $groups $yc $swapped [list $gn $gp]
        }
        rail $x_rail
        foreach span $gate_spans gate [list $gp $gn] {
            gate_lane $gate [lindex $span 1]
            gate_tap $gate {*}$span
        }
        foreach side {-1 1} drain [list $dp $dn] source [list $sp $sn] {
            set c1 [mirror $::col1($b) $side]
            set c2 [mirror $::col2($b) $side]
            power_lane $source [lindex $c2 1] $c2 [lane_band $sp $sn]
            if {$stage == 1} {
                power_lane $drain [lindex $c1 1] {} {} 3
                lane_tap $drain {*}$c1
            } else {
                # the source trunk leaves its Metal4 to the drain crossing
                lassign [lane_band $dp $dn] lo hi
                lappend ::notches($b) [list [expr {$lo - 0.3}] [expr {$hi + 0.3}]]
                power_lane $drain [lindex $c1 1] {} [lane_band $dp $dn] 5 4
                lane_tap $drain {*}$c1 [lane_band $dp $dn]
            }
        }
        lappend tops $yc
    }
    return $tops
}

#-------------------------------------------------------------------------------
# Tail array
#-------------------------------------------------------------------------------
# One group a row; the drain lane reaches the inner trunk on both sides, the
# source lane and the rail reach the substrate spines.
proc draw_tail {name rows y_top drain} {
    global cell lane_y gate_y x_rail x_vbn x_vss
    lassign $::fet($name) w l total group
    set b [expr {$name eq "MT1" ? "T1" : "T2"}]
    for {set r 0} {$r < $rows} {incr r} {
        set yc [expr {$y_top - $r * $::row_pitch}]
        draw_row $name [list [list $cell($name) $group $drain vss vbn]] $yc [list vss $drain] [list vbn]
        rail $x_rail
        foreach side {-1 1} {
            set c1 [mirror $::col1($b) $side]
            set xv [mirror $x_vbn $side]
            set xs [mirror $x_vss $side]
            power_lane $drain [lindex $c1 1] $c1
            power_lane vss [lindex $xs 1] {}
            gate_lane vbn [lindex $xv 1]
            gate_tap vbn {*}$xv
        }
    }
}

#===============================================================================
# Stage 2 loads, pair, degeneration and tail
#===============================================================================
set y 0.0
set rd2_y [expr {$y - 2.0 - [bar_y RD2 1] - 0.2}]
set rd3_y [expr {$rd2_y + [bar_y RD2 -1] - 0.145 - 5.2 - 0.145 - [bar_y RD3 1]}]
set out_lane 7.0
set rd3_low [expr {$rd3_y + [bar_y RD3 -1] - 0.145 - 0.6 - 2 * $out_lane - 2.0}]
set rows2 [expr {$total / $group2 / 2}]
lassign $fet(M2) w
set s2_top [expr {$rd3_low - 1.5 - 2.9 - $w / 2.0}]
set vdd_a  [list [expr {$rd2_y + [bar_y RD2 1]}] [expr {$rd2_y + [bar_y RD2 1] + 2.0 + $strap_h}]]

# RD2 over RD3 in four columns, P N N P. RD2 hangs from the vdd strap, and
# each column is one Metal2 strip from RD3 to RD2; the d2 lanes join the
# columns of one side.
lassign $res(RD3) kind w3
if {[lindex $res(RD2) 1] > $w3} {
    error "RD2 is wider than RD3, so its halves do not fit the columns of RD3"
}
set step3 [expr {$w3 / 2.0 + $res_gap}]
place_halves RD2 $rd2_y $step3
place_halves RD3 $rd3_y
set bar2 [expr {[lindex $res(RD2) 1] / 4.0 - 0.07}]
foreach k {0 1 2 3} {
    set xc [expr {($k - 1.5) * $step3}]
    stack 2 6 [expr {$xc - $bar2}] [expr {$rd2_y + [bar_y RD2 1] - 0.145}] \
              [expr {$xc + $bar2}] [lindex $vdd_a 1]
    rect metal2 [expr {$xc - $bar2}] [expr {$rd3_y + [bar_y RD3 1]}] \
                [expr {$xc + $bar2}] [expr {$rd2_y + [bar_y RD2 -1]}]
}
set span_p [expr {1.5 * $step3 + $w3 / 4.0 - 0.07}]
set span_n [expr {0.5 * $step3 + $w3 / 4.0 - 0.07}]
res_row RD3 $rd3_y 1 {d2p d2n} -$span_p $span_n 1.5 3

# Drain path of one side, fingers to RD3: 144 Via2 cuts on the strips
# (0.14), 864 Via1 cuts in them (0.02), 6 lanes of 47 sq on Metal3 to Metal5
# (0.27), 6 crossings of the source trunk of 6.4 sq on Metal3 and Metal4
# (0.06), 432 Via3 cuts onto the trunk (0.05), trunk of 5.8 sq on three
# metals with 949 TopVia1 cuts (0.11), resistor lane of 1.5 sq to the near
# half and 7.3 sq on to the far one on four metals (0.11), 2 stubs of 420
# Via2 cuts (0.02): 0.78 ohm, 0.51 fed along.
set lanes_out [res_row RD3 $rd3_y -1 {outp outn} -[lindex $col1(S2) 1] [lindex $col1(S2) 1] \
    $out_lane 6 2.0]
foreach side {-1 1} drain {outp outn} {
    set c1 [mirror $col1(S2) $side]
    set lane [lane_part [dict get $lanes_out $drain] $c1]
    trunk $c1 [expr {$s2_top - ($rows2 - 1) * $row_pitch - $w / 2.0}] 6 $lane
    port_label $drain metal4 [lindex $c1 0] [expr {$rd3_low - 1.0}] [lindex $c1 1] $rd3_low [expr {$side < 0 ? 5 : 6}]
}

set tops2 [draw_pair 2 $rows2 $s2_top {outp outn s2p s2n o1p o1n} \
    [list [mirror $x_o1 -1] [mirror $x_o1 1]]]
set s2_bottom [expr {[lindex $tops2 end] - $w / 2.0 - 1.0}]

# RS2 below the source trunks, t2 below RS2. Its lanes reach TopMetal1,
# which asks 1.64 um between them, and are 12 um tall for the Via2 cuts of
# the stubs.
lassign $fet(MT2) wt
set rs2_lane 12.0
set rs2_y [expr {$s2_bottom - 1.0 - 2 * $rs2_lane - 2.0 - 0.6 - 0.145 - [bar_y RS2 1]}]
set rs2_low [expr {$rs2_y + [bar_y RS2 -1] - 0.145 - 0.6 - $rs2_lane}]
set t2_top [expr {$rs2_low - 1.0 - 2.9 - $wt / 2.0}]
set rows_t2 [expr {$tail2 / $tail2_row}]
set t2_bottom [expr {$t2_top - ($rows_t2 - 1) * $row_pitch - $wt / 2.0}]

# Source path of one side (P, whose trunk passes the N lane), fingers to
# RS2: 180 Via2 cuts on the strips (0.11), 720 Via1 cuts in them (0.03), 6
# lanes of 31 sq on Metal3 to Metal5 (0.18) with 570 Via3 cuts into the
# trunk (0.04), trunk of 8.1 sq on three metals with 893 TopVia1 cuts
# (0.14), resistor lane of 1.1 sq to the near half and 1.8 sq on to the far
# one on four metals (0.04), 2 stubs of 240 Via2 cuts (0.04): 0.57 ohm,
# 0.38 fed along.
place_halves RS2 $rs2_y
set lanes_rs2 [res_row RS2 $rs2_y 1 {s2p s2n} -[lindex $col2(S2) 1] [lindex $col2(S2) 1] \
    $rs2_lane 6 2.0]

# t2 of one side: 2 stubs of 240 Via2 cuts (0.04) and 0.6 sq of the t2 lane
# on four metals to the next N half (0.01), where the signal current closes:
# 0.05 ohm. Only the tail current goes on to the t2 trunks and the tail rows.
set lanes_t2 [res_row RS2 $rs2_y -1 {t2 t2} -[lindex $col1(T2) 1] [lindex $col1(T2) 1] \
    $rs2_lane 6 2.0]

foreach side {-1 1} source {s2p s2n} {
    set c2 [mirror $col2(S2) $side]
    set ct [mirror $col1(T2) $side]
    notched_trunk $c2 [expr {$s2_top + $w / 2.0 - 0.5}] 6 [lane_part [dict get $lanes_rs2 $source] $c2] $notches(S2)
    trunk $ct $t2_bottom 6 [lane_part [dict get $lanes_t2 t2] $ct]
}
draw_tail MT2 $rows_t2 $t2_top t2

#===============================================================================
# Stage 1 loads, pair, degeneration and tail
#===============================================================================
lassign $fet(M1) w
set vdd_b_top [expr {$t2_bottom - 4.0}]
set vdd_b [list [expr {$vdd_b_top - 2.0 - $strap_h}] $vdd_b_top]
set rd1_y [expr {[lindex $vdd_b 0] - 1.0 - [bar_y RD1 1]}]
set rd1_low [expr {$rd1_y + [bar_y RD1 -1] - 0.145 - 0.6 - 2 * $lane_h - 1.0}]
set s1_top [expr {$rd1_low - 1.5 - 2.9 - $w / 2.0}]
set rows1 [expr {[lindex $fet(M1) 2] / $group1 / 2}]
set tops1 [draw_pair 1 $rows1 $s1_top {o1p o1n s1p s1n inp inn} \
    [list [mirror $col3(S1) -1] [mirror $col3(S1) 1]]]
set s1_bottom [expr {[lindex $tops1 end] - $w / 2.0 - 1.0}]

lassign $fet(MT1) wt
set rs1_y [expr {$s1_bottom - 1.0 - 2 * $lane_h - 1.0 - 0.6 - 0.145 - [bar_y RS1 1]}]
set rs1_low [expr {$rs1_y + [bar_y RS1 -1] - 0.145 - 0.6 - $lane_h}]
set t1_top [expr {$rs1_low - 1.0 - 2.9 - $wt / 2.0}]
set rows_t1 [expr {$tail1 / $tail1_row}]
set t1_bottom [expr {$t1_top - ($rows_t1 - 1) * $row_pitch - $wt / 2.0}]

# RD1 between the vdd strap and the drain lanes, whose ends take the o1
# columns and the drain trunks
set xo [lindex $x_o1 1]
place_halves RD1 $rd1_y
set lanes_rd1 [res_row RD1 $rd1_y -1 {o1p o1n} -$xo $xo $lane_h]
foreach k {0 1 2 3} {
    lassign $res(RD1) kind w l
    set xc [expr {($k - 1.5) * ($w / 2.0 + $res_gap)}]
    set top [expr {$rd1_y + [bar_y RD1 1] - 0.145}]
    stack 2 6 [expr {$xc - $w / 4.0 + 0.07}] $top [expr {$xc + $w / 4.0 - 0.07}] [lindex $vdd_b 1]
}

# RS1 between the source lanes and the t1 lane.
# Source path of one side: 96 Via2 cuts on the strips (0.21), 384 Via1 cuts
# (0.05), 2 row lanes of 42 sq on three metals (0.73), trunk of 3.2 sq on two
# metals (0.17), resistor lane of 12 sq to the near half and 14 sq on to the
# far one on three metals (0.89), 2 stubs of 33 Via2 cuts (0.30): 2.4 ohm,
# 1.5 fed along.
place_halves RS1 $rs1_y
set lanes_rs1 [res_row RS1 $rs1_y 1 {s1p s1n} -[lindex $col2(S1) 1] [lindex $col2(S1) 1] $lane_h]
# t1 of one side: 2 stubs of 33 Via2 cuts (0.30) to the t1 lane, where the
# signal current closes on the next N half.
set lanes_t1 [res_row RS1 $rs1_y -1 {t1 t1} -[lindex $col1(T1) 1] [lindex $col1(T1) 1] $lane_h]

foreach side {-1 1} drain {o1p o1n} source {s1p s1n} gate {inp inn} {
    set c1 [mirror $col1(S1) $side]
    set c2 [mirror $col2(S1) $side]
    set c3 [mirror $col3(S1) $side]
    set ct [mirror $col1(T1) $side]
    set xo [mirror $x_o1 $side]

    # drain trunk up to its lane, o1 column from there to the stage 2 rows
    set lane [lane_part [dict get $lanes_rd1 $drain] $c1]
    trunk $c1 [expr {$s1_top - ($rows1 - 1) * $row_pitch - $w / 2.0}] 5 $lane
    vrect metal4 $xo [lindex $lane 1] [expr {[lindex $tops2 0] + $w / 2.0 + 2.0}]

    # gate trunk down to the port
    vrect metal4 $c3 [expr {$s1_top + $w / 2.0 + 2.0}] [expr {$t1_bottom - 4.0}]
    port_label $gate metal4 [lindex $c3 0] [expr {$t1_bottom - 4.0}] [lindex $c3 1] [expr {$t1_bottom - 3.0}] [expr {$side < 0 ? 3 : 4}]

    # source trunk down to its lane, t1 trunk from the t1 lane to the tail
    trunk $c2 [expr {$s1_top + $w / 2.0 - 0.5}] 5 [lane_part [dict get $lanes_rs1 $source] $c2]
    trunk $ct $t1_bottom 5 [lane_part [dict get $lanes_t1 t1] $ct]
}
draw_tail MT1 $rows_t1 $t1_top t1

#===============================================================================
# Supplies and bias
#===============================================================================
# vdd straps on TopMetal1 joined by spines at both edges
set x_top [lindex $x_vdd 1]
rect metal6 -$x_top [lindex $vdd_a 0] $x_top [lindex $vdd_a 1]
rect metal6 -$x_top [lindex $vdd_b 0] $x_top [lindex $vdd_b 1]
port_label vdd metal6 -1.0 [lindex $vdd_a 0] 1.0 [lindex $vdd_a 1] 1
foreach side {-1 1} {
    set xd [mirror $x_vdd $side]
    set xs [mirror $x_vss $side]
    set xv [mirror $x_vbn $side]
    vrect metal6 $xd [lindex $vdd_a 1] [lindex $vdd_b 0]

    # vss spines: Metal1 to Metal3 from the first rail to the last
    vstack 1 3 $xs [expr {$s2_top + 6.0}] [expr {$t1_bottom - 4.0}]
    vrect metal4 $xv [expr {$t2_top + 4.0}] [expr {$t1_bottom - 4.0}]
}
lassign [mirror $x_vss -1] xa xb
port_label vss metal3 $xa [expr {$t1_bottom - 4.0}] $xb [expr {$t1_bottom - 3.0}] 2
lassign [mirror $x_vbn -1] xa xb
port_label vbn metal4 $xa [expr {$t1_bottom - 4.0}] $xb [expr {$t1_bottom - 3.0}] 7

#-------------------------------------------------------------------------------
# Output
#-------------------------------------------------------------------------------
select top cell
puts "lld_core bbox [box values]"
file mkdir build/layout
gds write build/layout/lld_core.gds
quit -noprompt
