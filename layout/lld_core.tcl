#-------------------------------------------------------------------------------
# lld_core.tcl   drawn two-stage degenerated NMOS core
#-------------------------------------------------------------------------------
# Strap estimates take the kit's worst sheet values (Metal1 0.135, Metal2 to
# Metal5 0.103, TopMetal1 0.021 ohm/sq) and 20 ohm for every via cut. The
# first figure lumps each strap's current at its far end. The second lets it
# enter along lanes and trunks as the fingers feed it, so a lane and the part
# of a trunk beside the rows count a third, and the far resistor half takes
# half the current. The metals of a stack count in parallel, and every array
# where the current changes layer counts in series, the one row of Via1 cuts
# in each resistor bar among them. The Metal1 and Metal2 of a stub count in
# full up to its lane and a third within it.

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

# Lane heights of stage 2 from the bottom of the band, and how much lower the
# band starts, in the gap below the row, for the source strips carried down
# to it. Each strip widens to two Via2 columns inside its own lane: 4 rows on
# a source lane, 3 on a drain lane.
set lane_plan {
    M2 {1.75 {1.655 1.655 1.16 1.16}}
}

#-------------------------------------------------------------------------------
# One row of finger groups
#-------------------------------------------------------------------------------
# groups: list of {cell nf drain source gate}; a dummy has nets {}. Lanes over
# the diffusion carry drain and source nets on Metal3 to Metal5; gate lanes
# on Metal2 lie above the gate bar, and the substrate rail above them.
proc draw_row {fetname groups yc lanes gates} {
    global group_gap lane_y gate_y rail_y row_x lane_plan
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
    if {[dict exists $lane_plan $fetname]} {
        lassign [dict get $lane_plan $fetname] reach heights
        set lo [expr {$band_lo - $reach}]
        foreach net $lanes height $heights {
            set lane_y($net) [list $lo [expr {$lo + $height}]]
            set lo [expr {$lo + $height + 0.3}]
        }
        if {$lo - 0.3 > $band_hi + 1e-6} {
            error "$fetname: lanes of $heights do not fit the band"
        }
        set strip_half 0.315
    } else {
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
        set strip_half 0.0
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
                if {$strip_half > 0} {
                    # widened strip, carried down from the diffusion where
                    # the lane lies below it
                    rect metal2 [expr {$sx - $strip_half}] $lo \
                                [expr {$sx + $strip_half}] [expr {max($hi, $strip_lo)}]
                    rect via2 [expr {$sx - $strip_half + 0.005}] [expr {$lo + 0.06}] \
                              [expr {$sx + $strip_half - 0.005}] [expr {$hi - 0.06}]
                } else {
                    rect via2 [expr {$sx - 0.1}] [expr {$lo + 0.06}] \
                              [expr {$sx + 0.1}] [expr {$hi - 0.06}]
                }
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
# Power lane: Metal3 up to top over the row, Metal3 out to x_end and all of
# them onto the trunk stacked_to. Past the row a lane may widen to the band of
# the lanes that stop there.
proc power_lane {net x_end stacked_to {band {}} {top 5}} {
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
    rect metal3 $edge $lo $x_end $hi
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
proc lane_tap {net x1 x2} {
    global lane_y
    lassign $lane_y($net) lo hi
    vias 3 4 $x1 $lo $x2 $hi
}

# Lane on Metal3 to Metal5 over a row. Its via boxes keep 0.15 um off the
# row ends but only 0.06 um off the lane edges, and a lane taller than 1.5 um
# takes two boxes of two rows: one box of 1.43 um or more would switch Magic
# to the wider pitch of large arrays.
proc row_lane {x1 y1 x2 y2} {
    metals 3 5 $x1 $y1 $x2 $y2
    if {$y2 - $y1 > 1.5} {
        set boxes [list [list [expr {$y1 + 0.06}] [expr {$y1 + 0.67}]] \
                        [list [expr {$y2 - 0.67}] [expr {$y2 - 0.06}]]]
    } else {
        set boxes [list [list [expr {$y1 + 0.06}] [expr {$y2 - 0.06}]]]
    }
    foreach box $boxes {
        lassign $box lo hi
        foreach layer {via3 via4} {
            rect $layer [expr {$x1 + 0.15}] $lo [expr {$x2 - 0.15}] $hi
        }
    }
}

# Stage 2 lanes of one side out to its column (inner edge first). Past the row
# the drain lane runs on Metal3 and Metal4 into the drain trunk, and the
# source lane on Metal5 alone into the source trunk above it.
proc column_lanes {source drain column source_band drain_band} {
    global lane_y row_x
    lassign $row_x left right
    set inner [lindex $column 0]
    set edge [expr {$inner < 0 ? $left : $right}]
    set step [expr {$inner < 0 ? -0.6 : 0.6}]
    foreach net [list $drain $source] lo_layer {3 5} hi_layer {4 5} band [list $drain_band $source_band] {
        lassign $lane_y($net) lo hi
        row_lane $left $lo $right $hi
        metals $lo_layer $hi_layer $edge $lo [expr {$edge + $step}] $hi
        lassign $band lo hi
        stack $lo_layer $hi_layer [expr {$edge + $step}] $lo $inner $hi
    }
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

# Stage 2 column of one side: the drain trunk on Metal3 and Metal4 from
# drain_low up to its output lane at drain_end, the source trunk on Metal5 and
# TopMetal1 from source_top down to its RS2 lane at source_end. Past the rows
# each takes every metal, and where the two meet they keep the space of wide
# metal (0.6 um, 1.64 um on TopMetal1).
proc stage2_column {column drain_low drain_end source_top source_end gate_bands} {
    lassign $column x1 x2

    # drain trunk. Metal3 is left out over each band of gate lanes to keep
    # drain-to-gate coupling off o1.
    rect metal4 $x1 $drain_low $x2 $drain_end
    set from $drain_low
    foreach band [concat [lsort -real -index 0 $gate_bands] [list [list $drain_end $drain_end]]] {
        lassign $band lo hi
        if {$lo > $from} {
            stack 3 4 $x1 $from $x2 $lo
        }
        set from $hi
    }
    metals 5 5 $x1 [expr {$source_top + 0.6}] $x2 $drain_end
    vias 4 5 $x1 [expr {$source_top + 0.6}] $x2 $drain_end
    metals 6 6 $x1 [expr {$source_top + 1.64}] $x2 $drain_end
    vias 5 6 $x1 [expr {$source_top + 1.64}] $x2 $drain_end

    # source trunk
    stack 5 6 $x1 $source_end $x2 $source_top
    stack 3 5 $x1 $source_end $x2 [expr {$drain_low - 0.6}]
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
proc res_row {name yc side nets x_left x_right {lane_h 1.5} {top 5} {lane_gap 1.0} {heads 0}} {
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

    # lanes outward from the bars, lane_h either one height or near and far
    lassign [concat $lane_h $lane_h] near_h far_h
    set near_lo [expr {$edge + $side * 0.6}]
    set near_hi [expr {$near_lo + $side * $near_h}]
    set far_lo  [expr {$near_hi + $side * $lane_gap}]
    set far_hi  [expr {$far_lo + $side * $far_h}]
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
        if {$heads} {
            # The bar holds one row of Via1 cuts, so a Metal1 stub under the
            # Metal2 one takes an array of its own, kept 0.4 um off that row.
            rect metal1 [expr {$xc - $bar}] [expr {$edge - $side * 0.1}] [expr {$xc + $bar}] $reach
            vias 1 2 [expr {$xc - $bar}] [expr {$edge + $side * 0.2}] [expr {$xc + $bar}] $reach
        }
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

# Trunk columns, outward from each array: stage 1 has its source trunk (col2)
# inside, so the source lanes join it on three metals, and its drain trunk
# (col1) beyond; a tail has its drain trunk (col1) alone.
set trunk_widths {S1 {6.0 6.0} T1 {6.0 6.0} T2 {6.0 6.0}}
foreach b {S1 T1 T2} {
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
foreach b {S1 T1 T2} {
    set x_block [expr {max($x_block, [lindex $col3($b) 1])}]
}
set x_o1   [list [expr {$x_block + 1.5}] [expr {$x_block + 1.5 + $gate_w}]]
set x_vbn  [list [expr {$x_block + 3.0}] [expr {$x_block + 3.0 + $gate_w}]]
set x_vss  [list [expr {$x_block + 4.5}] [expr {$x_block + 4.5 + $trunk_w}]]
set x_vdd  [list [expr {$x_block + 9.0}] [expr {$x_block + 9.0 + $trunk_w}]]
set x_rail [lindex $x_vss 1]

# Stage 2 has one column a side, from the array to 4.2 um short of the o1
# column, with the drain trunk on Metal3 and Metal4 and the source trunk on
# Metal5 and TopMetal1 above it. The gap keeps the drain trunk's coupling to
# the o1 column low.
set col_s2 [list [expr {$half(S2) + 1.0}] [expr {[lindex $x_o1 0] - 4.2}]]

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
            if {$stage == 1} {
                set c1 [mirror $::col1($b) $side]
                set c2 [mirror $::col2($b) $side]
                power_lane $source [lindex $c2 1] $c2 [lane_band $sp $sn]
                power_lane $drain [lindex $c1 1] {} {} 3
                lane_tap $drain {*}$c1
            } else {
                column_lanes $source $drain [mirror $::col_s2 $side] \
                    [lane_band $sp $sn] [lane_band $dp $dn]
            }
        }
        lappend ::bands($stage) [list [lane_band $sp $sn] [lane_band $dp $dn]]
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

# Drain path of one side (P, whose lane runs on to the far half), fingers to
# RD3: 864 Via1 cuts in the strips (0.02), 432 Via2 cuts on them (0.05), 6
# lanes of 30 sq on Metal3 to Metal5 (0.17) with 1548 Via4 cuts that bring
# their Metal5 share down (0.01) and 1 um on Metal3 and Metal4 past the row
# (0.01), trunk of 2.0 sq on Metal3 and Metal4 beside the rows, Metal4 alone
# over the gate lanes (0.12), and 0.6 sq on four metals above them (0.01),
# resistor lane of 5.3 sq on four metals to the far half (0.07), 2 heads of
# 486 Via1 and 420 Via2 cuts with their Metal1 and Metal2 (0.05): 0.51 ohm,
# 0.28 fed along. The N side reads 0.48 ohm, 0.27 fed along.
set lanes_out [res_row RD3 $rd3_y -1 {outp outn} -[lindex $col_s2 1] [lindex $col_s2 1] \
    $out_lane 6 2.0 1]

set tops2 [draw_pair 2 $rows2 $s2_top {outp outn s2p s2n o1p o1n} \
    [list [mirror $x_o1 -1] [mirror $x_o1 1]]]
set s2_bottom [expr {[lindex $tops2 end] - $w / 2.0 - [lindex [dict get $lane_plan M2] 0] - 1.0}]

# RS2 below the source trunks, t2 below RS2. Its lanes reach TopMetal1,
# which asks 1.64 um between them. The near lane (s2p) is only 8 um tall,
# because the stubs of the N halves pass under it on Metal1 and Metal2 alone.
lassign $fet(MT2) wt
set rs2_lane 12.0
set rs2_near 8.0
set rs2_y [expr {$s2_bottom - 1.0 - $rs2_lane - $rs2_near - 2.0 - 0.6 - 0.145 - [bar_y RS2 1]}]
set rs2_low [expr {$rs2_y + [bar_y RS2 -1] - 0.145 - 0.6 - $rs2_lane}]
set t2_top [expr {$rs2_low - 1.0 - 2.9 - $wt / 2.0}]
set rows_t2 [expr {$tail2 / $tail2_row}]
set t2_bottom [expr {$t2_top - ($rows_t2 - 1) * $row_pitch - $wt / 2.0}]

# Source path of one side (P, whose trunk passes the N lane), fingers to
# RS2: 720 Via1 cuts in the strips (0.03), 480 Via2 cuts on them (0.04), 6
# lanes of 21 sq on Metal3 to Metal5 (0.12) with 2064 Via3 and 2064 Via4
# cuts that lift them to Metal5 (0.02), 1 um on Metal5 past the row (0.01),
# 1998 TopVia1 cuts into the trunk (0.01), trunk of 2.0 sq on Metal5 and
# TopMetal1 beside the rows (0.04) and 0.7 sq on four metals below them
# (0.01), resistor lane of 0.7 sq to the near half and 2.6 sq on to the far
# one on four metals (0.04), 2 heads of 182 Via1 and 160 Via2 cuts with
# their Metal1 and Metal2 (0.14): 0.45 ohm, 0.33 fed along. The N side,
# whose stubs pass under the s2p lane, reads 0.44 ohm, 0.33 fed along.
place_halves RS2 $rs2_y
set lanes_rs2 [res_row RS2 $rs2_y 1 {s2p s2n} -[lindex $col_s2 1] [lindex $col_s2 1] \
    [list $rs2_near $rs2_lane] 6 2.0 1]

# t2 of one side: 2 heads of 262 Via1 and 240 Via2 cuts with their Metal1
# and Metal2 (0.11) and 0.6 sq of the t2 lane on four metals to the next N
# half (0.01), where the signal current closes: 0.12 ohm. Only the tail
# current goes on to the t2 trunks and the tail rows.
set lanes_t2 [res_row RS2 $rs2_y -1 {t2 t2} -[lindex $col1(T2) 1] [lindex $col1(T2) 1] \
    $rs2_lane 6 2.0 1]

# Columns beside the pair. The source trunk starts at the first row's source
# lanes and the drain trunk at the last row's drain lanes.
set source_top [lindex $bands(2) 0 0 1]
set drain_low  [lindex $bands(2) end 1 0]
set gate_bands {}
foreach yc $tops2 {
    lappend gate_bands [list [expr {$yc + $w / 2.0 + 0.2}] [expr {$yc + $w / 2.0 + 2.1}]]
}
foreach side {-1 1} source {s2p s2n} drain {outp outn} {
    set column [mirror $col_s2 $side]
    set source_end [lindex [dict get $lanes_rs2 $source] 3]
    set drain_end  [lindex [dict get $lanes_out $drain] 1]
    stage2_column $column $drain_low $drain_end $source_top $source_end $gate_bands
    port_label $drain metal4 [lindex $column 0] [expr {$rd3_low - 1.0}] [lindex $column 1] $rd3_low \
        [expr {$side < 0 ? 5 : 6}]

    set ct [mirror $col1(T2) $side]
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
# far one on three metals (0.89), 2 heads of 50 Via1 and 42 Via2 cuts
# (0.44): 2.5 ohm, 1.7 fed along.
place_halves RS1 $rs1_y
set lanes_rs1 [res_row RS1 $rs1_y 1 {s1p s1n} -[lindex $col2(S1) 1] [lindex $col2(S1) 1] $lane_h 5 1.0 1]
# t1 of one side: 2 heads of 50 Via1 and 42 Via2 cuts (0.44) to the t1
# lane, where the signal current closes on the next N half.
set lanes_t1 [res_row RS1 $rs1_y -1 {t1 t1} -[lindex $col1(T1) 1] [lindex $col1(T1) 1] $lane_h 5 1.0 1]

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
