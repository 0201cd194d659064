#-------------------------------------------------------------------------------
# lld_dac.tcl   drawn 5-bit bias sink with replica and enable
#-------------------------------------------------------------------------------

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

proc vias {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m < $hi} {incr m} {
        set inset [expr {$m == 5 ? 0.45 : 0.1}]
        rect via$m [expr {min($x1,$x2) + $inset}] [expr {min($y1,$y2) + $inset}] \
                   [expr {max($x1,$x2) - $inset}] [expr {max($y1,$y2) - $inset}]
    }
}

proc stack {lo hi x1 y1 x2 y2} {
    for {set m $lo} {$m <= $hi} {incr m} {
        rect metal$m $x1 $y1 $x2 $y2
    }
    vias $lo $hi $x1 $y1 $x2 $y2
}

proc place {cell x y {flip 0}} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    getcell $cell child 0 0
    if {$flip} {
        sideways
    }
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box values [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
    label $name c $layer
    port make $index
}

#-------------------------------------------------------------------------------
# Devices
#-------------------------------------------------------------------------------
# A transistor is drawn with its gates joined by the top bar. Strips of even
# index are its first net (a), carried up on Metal2 to a Metal3 lane above the
# bar; odd strips (b) go down to a lane below. The gate leaves on a via stack
# to the left of the first strip. Geometry comes back as a dict.
proc fet {kind w l nf x y} {
    set key $kind/$w/$l/$nf
    if {![info exists ::fetcell($key)]} {
        set ::fetcell($key) [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf \
            guard 0 botc 0 viagate 0 conn_gates 1]
    }
    place $::fetcell($key) $x $y
    set pitch [expr {$l + 0.38}]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set bottom [expr {$y - $w / 2.0 - 0.095}]
    set top    [expr {$y + $w / 2.0 - 0.095}]
    set bar    [expr {$y + $w / 2.0 + 0.125}]
    return [dict create strips $strips bottom $bottom top $top bar $bar x $x]
}

# Strips of one parity joined to a Metal3 lane from y1 to y2
proc strip_lane {dev parity y1 y2 {x1 {}} {x2 {}}} {
    set strips [dict get $dev strips]
    if {$x1 eq ""} { set x1 [expr {[lindex $strips 0] - 0.1}] }
    if {$x2 eq ""} { set x2 [expr {[lindex $strips end] + 0.1}] }
    rect metal3 $x1 $y1 $x2 $y2
    set k 0
    foreach sx $strips {
        if {$k % 2 == $parity} {
            if {$y1 > [dict get $dev top]} {
                rect metal2 [expr {$sx - 0.1}] [expr {[dict get $dev top] - 0.2}] [expr {$sx + 0.1}] $y2
            } else {
                rect metal2 [expr {$sx - 0.1}] $y1 [expr {$sx + 0.1}] [expr {[dict get $dev bottom] + 0.2}]
            }
            rect via2 [expr {$sx - 0.1}] [expr {$y1 + 0.06}] [expr {$sx + 0.1}] [expr {$y2 - 0.06}]
        }
        incr k
    }
}

# Gate pad left of the first strip, from the bar up to metal top
proc gate_pad {dev top} {
    set sx [expr {[lindex [dict get $dev strips] 0] - 0.7}]
    set bar [dict get $dev bar]
    rect metal1 $sx [expr {$bar - 0.08}] [lindex [dict get $dev strips] 0] [expr {$bar + 0.08}]
    stack 1 $top [expr {$sx - 0.25}] [expr {$bar - 0.25}] [expr {$sx + 0.25}] [expr {$bar + 0.25}]
    return [list [expr {$sx - 0.25}] [expr {$sx + 0.25}]]
}

#-------------------------------------------------------------------------------
# Sizes
#-------------------------------------------------------------------------------
# unit and replica: cascode, mirror and switch as w l nf
set unit_fets    {{7.75 1.0 12} {7.75 2.0 8} {5.0 0.13 8}}
set replica_fets {{7.5 1.0 6} {7.5 2.0 4} {3.87 0.13 5}}

# Unit frame heights: vss band, lower diffusion edges of switch, mirror and
# cascode, cell top
set band_top   2.0
set switch_y   2.8
set mirror_y   9.9
set cascode_y  19.8
set unit_top   29.6
set unit_pitch 21.6
set lane_pitch 0.9

load lld_dac
units microns

#-------------------------------------------------------------------------------
# Unit, replica and dummy
#-------------------------------------------------------------------------------
# Lanes between the devices: mid2 (switch to mirror), mid1 (mirror to
# cascode), drain above the cascode. A dummy ties every strip and gate to its
# lanes, and its lanes to the vss band by a strap on its right.
set lanes_y {
    mid2  {8.6 9.4}
    mid1  {18.45 19.3}
    drain {28.35 29.2}
}

proc draw_unit {x y fets role} {
    global lanes_y switch_y mirror_y cascode_y band_top unit_pitch
    lassign $fets cascode mirror switch
    set devices {}
    foreach spec [list $switch $mirror $cascode] base [list $switch_y $mirror_y $cascode_y] {
        lassign $spec w l nf
        lappend devices [fet sg13_lv_nmos $w $l $nf $x [expr {$y + $base + $w / 2.0 + 0.095}]]
    }
    lassign $devices sw mi ca
    set edge [expr {$role eq "dummy" ? $x + 10.4 : ""}]
    set start [expr {$role eq "dummy" ? [lindex [dict get $mi strips] 0] - 0.1 : ""}]
    lassign [dict get $lanes_y mid2] m2lo m2hi
    lassign [dict get $lanes_y mid1] m1lo m1hi
    lassign [dict get $lanes_y drain] dlo dhi
    strip_lane $sw 0 [expr {$y + 0.3}] [expr {$y + $band_top - 0.1}]
    strip_lane $sw 1 [expr {$y + $m2lo}] [expr {$y + $m2hi}] $start $edge
    strip_lane $mi 1 [expr {$y + $m2lo}] [expr {$y + $m2hi}] $start $edge
    strip_lane $mi 0 [expr {$y + $m1lo}] [expr {$y + $m1hi}] $start $edge
    strip_lane $ca 1 [expr {$y + $m1lo}] [expr {$y + $m1hi}] $start $edge
    strip_lane $ca 0 [expr {$y + $dlo}] [expr {$y + $dhi}] $start $edge

    if {$role eq "dummy"} {
        foreach dev [list $sw $mi $ca] reach [list $m2hi $m1hi $dhi] {
            lassign [gate_pad $dev 3] x1 x2
            rect metal3 $x1 [expr {[dict get $dev bar] - 0.25}] [lindex [dict get $dev strips] 0] [expr {$y + $reach}]
        }
        rect metal3 [expr {$x + 9.9}] [expr {$y + 0.3}] [expr {$x + 10.4}] [expr {$y + $dhi}]
        return {}
    }

    # bias gates on Metal4 lines across the row, switch gate and drain on stubs
    foreach dev [list $mi $ca] {
        gate_pad $dev 4
        set bar [dict get $dev bar]
    }
    set switch_pad [gate_pad $sw 4]
    set last [lindex [dict get $ca strips] end]
    set drain_stub [list [expr {$last - 0.7}] [expr {$last - 0.2}]]
    vias 3 4 {*}[lindex $drain_stub 0] [expr {$y + $dlo}] [lindex $drain_stub 1] [expr {$y + $dhi}]
    return [list $switch_pad [dict get $sw bar] $drain_stub [dict get $mi bar] [dict get $ca bar]]
}

#-------------------------------------------------------------------------------
# Array map
#-------------------------------------------------------------------------------
# Columns -3 to 3, rows -5 to 5 from the centre; the outer ring is dummies.
# Every group but bit 0 is symmetric about both axes. Bit 0 has one unit and
# sits above the replica on the vertical axis, with a dummy below it.
set quads {
    1 1 bit3   2 1 bit4
    1 2 bit4   2 2 base
    1 3 base   2 3 bit4
    1 4 bit4   2 4 bit3
}
foreach {cx cy group} $quads {
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set slot([expr {$sx * $cx}],[expr {$sy * $cy}]) $group
        }
    }
}
foreach {cx cy group} {1 0 bit1  2 0 base  0 2 bit2  0 3 bit2  0 4 dummy  0 1 bit0} {
    set slot($cx,$cy) $group
    set slot([expr {-$cx}],[expr {-$cy}]) $group
}
set slot(0,-1) dummy
set slot(0,0) replica
for {set cx -3} {$cx <= 3} {incr cx} {
    for {set cy -5} {$cy <= 5} {incr cy} {
        if {![info exists slot($cx,$cy)]} {
            set slot($cx,$cy) dummy
        }
    }
}

# count check against the schematic: 10 base units and 2^k of bit k
foreach group {base bit0 bit1 bit2 bit3 bit4 replica} want {10 1 2 4 8 16 1} {
    set count 0
    foreach key [array names slot] {
        if {$slot($key) eq $group} { incr count }
    }
    if {$count != $want} {
        error "$group has $count units in the map, not $want"
    }
}

proc drain_net {group} {
    return [expr {$group eq "replica" ? "replica_hv" : "${group}_hv"}]
}
proc switch_net {group} {
    return [expr {$group eq "replica" ? "en" : "${group}_gate"}]
}

#===============================================================================
# Unit array
#===============================================================================
set array_x [expr {3.5 * $unit_pitch}]
# Three rows above the array, each device in two halves mirrored about the
# vertical axis, from the axis outward. Fingers are 20 um (12.1 um for the
# replica); each half holds half the fingers.
set hv_rows {
    {bit0 5 bit1 10 bit2 20 bit3 40 replica 4}
    {bit4 80}
    {base 50}
}
set hv_gap 3.0

proc hv_width {nf} {
    return [expr {$nf * 0.98 + 0.3}]
}

set trunk_edge $array_x
foreach row $hv_rows {
    set width [expr {$hv_gap / 2.0}]
    foreach {group nf} $row {
        set width [expr {$width + [hv_width $nf] + $hv_gap}]
    }
    set trunk_edge [expr {max($trunk_edge, $width)}]
}

set drain_nets  {replica_hv base_hv bit0_hv bit1_hv bit2_hv bit3_hv bit4_hv}
set switch_nets {en base_gate bit0_gate bit1_gate bit2_gate bit3_gate bit4_gate}

# Trunks beside the array on Metal4: drains on the left, switch gates, the
# bias gates and replica_top on the right, replica_top and vdd on the left.
set column 0
foreach net [concat $drain_nets {replica_top vdd vss pmos_gate}] {
    set left [expr {-$trunk_edge - 1.5 - $column * 1.2}]
    set trunk_x($net,left) [list [expr {$left - 0.6}] $left]
    incr column
}
set column 0
foreach net [concat $switch_nets {cascode_gate mirror_gate replica_top vss}] {
    set right [expr {$trunk_edge + 1.5 + $column * 1.2}]
    set trunk_x($net,right) [list $right [expr {$right + 0.6}]]
    incr column
}

# channel nets: drains of the row below and switch gates of the row above
proc row_groups {cy} {
    set groups {}
    for {set cx -3} {$cx <= 3} {incr cx} {
        set group $::slot($cx,$cy)
        if {$group ne "dummy" && $group ni $groups} {
            lappend groups $group
        }
    }
    return $groups
}

set y 0.0
set bias_bars {}
for {set cy -5} {$cy <= 5} {incr cy} {
    set row_y($cy) $y
    set nets {}
    foreach group [row_groups $cy] {
        lappend nets [drain_net $group]
    }
    if {$cy < 5} {
        foreach group [row_groups [expr {$cy + 1}]] {
            lappend nets [switch_net $group]
        }
    }
    set lane_base [expr {$y + $unit_top + 0.4}]
    set index 0
    foreach net $nets {
        set lo [expr {$lane_base + $index * $lane_pitch}]
        set channel($cy,$net) [list $lo [expr {$lo + 0.5}]]
        incr index
    }
    set y [expr {$lane_base + $index * $lane_pitch + 0.4}]
}
set array_top $y

foreach cy [lsort -integer [array names row_y]] {
    set y $row_y($cy)

    # vss band with its substrate ties, lifted to the Metal5 sheet in each unit
    stack 1 3 -$array_x $y $array_x [expr {$y + $band_top}]
    rect psd -$array_x [expr {$y + 0.4}] $array_x [expr {$y + 1.6}]
    rect psc [expr {-$array_x + 0.2}] [expr {$y + 0.55}] [expr {$array_x - 0.2}] [expr {$y + 1.45}]
    for {set cx -3} {$cx <= 3} {incr cx} {
        set x [expr {$cx * $unit_pitch}]
        stack 3 5 [expr {$x - 10.2}] [expr {$y + 0.2}] [expr {$x - 3.6}] [expr {$y + 1.8}]
        stack 3 5 [expr {$x - 1.2}]  [expr {$y + 0.2}] [expr {$x + 10.2}] [expr {$y + 1.8}]
    }

    set bars {}
    for {set cx -3} {$cx <= 3} {incr cx} {
        set x [expr {$cx * $unit_pitch}]
        set group $slot($cx,$cy)
        if {$group eq "dummy"} {
            draw_unit $x $y $unit_fets dummy
            continue
        }
        set fets [expr {$group eq "replica" ? $replica_fets : $unit_fets}]
        lassign [draw_unit $x $y $fets active] switch_pad switch_bar drain_stub mirror_bar cascode_bar
        set bars [list $mirror_bar $cascode_bar]

        # switch gate stub down to the channel below, drain stub up
        lassign $channel([expr {$cy - 1}],[switch_net $group]) lo hi
        lassign $switch_pad x1 x2
        rect metal4 $x1 $lo $x2 [expr {$switch_bar + 0.25}]
        vias 3 4 $x1 $lo $x2 $hi
        lassign $channel($cy,[drain_net $group]) lo hi
        lassign $drain_stub x1 x2
        rect metal4 $x1 [expr {$y + [lindex [dict get $lanes_y drain] 0]}] $x2 $hi
        vias 3 4 $x1 $lo $x2 $hi
    }

    # bias gate lines across the row, under the trunks on Metal3 to their own
    foreach bar $bars net [lrange {mirror_gate cascode_gate} 0 [llength $bars]-1] {
        set lo [expr {$bar - 0.25}]
        set hi [expr {$bar + 0.25}]
        lassign $trunk_x($net,right) t1 t2
        rect metal4 -$array_x $lo [expr {$array_x + 1.1}] $hi
        vias 3 4 [expr {$array_x + 0.5}] $lo [expr {$array_x + 1.1}] $hi
        rect metal3 [expr {$array_x + 0.5}] $lo $t2 $hi
        vias 3 4 $t1 $lo $t2 $hi
        lappend bias_bars [list $net $lo $hi]
    }
}

# channel lanes out to their trunks
foreach key [array names channel] {
    lassign [split $key ,] cy net
    lassign $channel($key) lo hi
    if {$net in $drain_nets} {
        lassign $trunk_x($net,left) t1 t2
        rect metal3 $t1 $lo $array_x $hi
    } else {
        lassign $trunk_x($net,right) t1 t2
        rect metal3 -$array_x $lo $t2 $hi
    }
    vias 3 4 $t1 $lo $t2 $hi
}

#===============================================================================
# hv cascodes
#===============================================================================
set y [expr {$array_top + 1.0}]
set hv_bottom $y
set hv_x 0.0
set hv_rails {}
foreach row $hv_rows {
    set nets {}
    foreach {group nf} $row {
        lappend nets [drain_net $group]
    }
    set index 0
    foreach net $nets {
        set lo [expr {$y + $index * $lane_pitch}]
        set hv_lane($net) [list $lo [expr {$lo + 0.5}]]
        lassign $trunk_x($net,left) t1 t2
        rect metal3 $t1 $lo $trunk_edge [expr {$lo + 0.5}]
        vias 3 4 $t1 $lo $t2 [expr {$lo + 0.5}]
        incr index
    }
    set rail_lo [expr {$y + $index * $lane_pitch + 0.3}]
    lappend hv_rails [list $rail_lo [expr {$rail_lo + 0.8}]]
    set source_lo [expr {$rail_lo + 1.2}]
    set source_hi [expr {$source_lo + 0.9}]
    set bottom [expr {$source_hi + 0.5}]

    set offset 0.0
    set gate_bar {}
    foreach {group nf} $row {
        set w [expr {$group eq "replica" ? 12.1 : 20.0}]
        set half [expr {[hv_width $nf] / 2.0}]
        foreach side {-1 1} {
            set x [expr {$side * ($offset + $hv_gap / 2.0 + $half)}]
            set dev [fet sg13_hv_nmos $w 0.6 $nf $x [expr {$bottom + $w / 2.0 + 0.095}]]
            set bar [dict get $dev bar]
            set strips [dict get $dev strips]
            set first [lindex $strips 0]
            set last  [lindex $strips end]
            if {$gate_bar eq ""} {
                set gate_bar $bar
            }

            # source lane and its stub down to the channel
            strip_lane $dev 1 $source_lo $source_hi
            lassign $hv_lane([drain_net $group]) lo hi
            rect metal4 [expr {$last - 0.7}] $lo [expr {$last - 0.2}] $source_hi
            vias 3 4 [expr {$last - 0.7}] $lo [expr {$last - 0.2}] $hi
            vias 3 4 [expr {$last - 0.7}] $source_lo [expr {$last - 0.2}] $source_hi

            # gate to the row's vdd line on Metal3; the replica's drain lane
            # passes under its pad, so it climbs to the line on Metal4
            if {$group eq "replica"} {
                lassign [gate_pad $dev 4] x1 x2
                rect metal4 $x1 [expr {$bar - 0.25}] $x2 [expr {$gate_bar + 0.25}]
                vias 3 4 $x1 [expr {$gate_bar - 0.25}] $x2 [expr {$gate_bar + 0.25}]
            } else {
                lassign [gate_pad $dev 3] x1 x2
                rect metal3 $x1 [expr {$bar - 0.25}] $x2 [expr {$gate_bar + 0.25}]
            }

            # drain lane: isink up to the Metal5 plate, the replica's out to
            # its replica_top trunk
            set dlo [expr {$bar + 0.55}]
            set dhi [expr {$bar + 1.45}]
            if {$group eq "replica"} {
                set side_name [expr {$side < 0 ? "left" : "right"}]
                lassign $trunk_x(replica_top,$side_name) t1 t2
                strip_lane $dev 0 $dlo $dhi [expr {min($first - 0.1, $t1)}] [expr {max($last + 0.1, $t2)}]
                vias 3 4 $t1 $dlo $t2 $dhi
                set replica_tap($side_name) [list $dlo $dhi]
            } else {
                strip_lane $dev 0 $dlo $dhi
                stack 3 5 [expr {$first - 0.1}] $dlo [expr {$last + 0.1}] $dhi
            }
        }
        set offset [expr {$offset + 2 * $half + $hv_gap}]
    }
    set row_x [expr {$offset + 1.0}]
    lassign $trunk_x(vdd,left) t1 t2
    rect metal3 $t1 [expr {$gate_bar - 0.25}] $row_x [expr {$gate_bar + 0.25}]
    vias 3 4 $t1 [expr {$gate_bar - 0.25}] $t2 [expr {$gate_bar + 0.25}]
    lappend vdd_taps [list [expr {$gate_bar - 0.25}] [expr {$gate_bar + 0.25}]]
    lappend hv_rails [list [expr {$gate_bar + 1.85}] [expr {$gate_bar + 2.65}]]
    set y [expr {$gate_bar + 3.65}]
    set hv_x [expr {max($hv_x, $row_x)}]
}
set hv_top $y

# substrate ties above and below every row, out to the vss trunk on Metal1
lassign $trunk_x(vss,left) t1 t2
foreach rail $hv_rails {
    lassign $rail lo hi
    rect metal1 $t1 $lo $hv_x $hi
    rect psd [expr {-$hv_x + 0.2}] [expr {$lo + 0.1}] [expr {$hv_x - 0.2}] [expr {$hi - 0.1}]
    rect psc [expr {-$hv_x + 0.3}] [expr {$lo + 0.2}] [expr {$hv_x - 0.3}] [expr {$hi - 0.2}]
    stack 1 4 $t1 $lo $t2 $hi
}


#===============================================================================
# Periphery
#===============================================================================
# Three rows below the array, each with a bus of Metal3 tracks above it:
# resistors, NMOS and PMOS. Every terminal rises to its track on a Metal4
# stub. Tracks of one net in several buses, and the trunks of the array, meet
# on Metal4 columns left of the rows.
set tags {base bit0 bit1 bit2 bit3 bit4}
proc code_net {tag} {
    return [expr {$tag eq "base" ? "vdd" : "code[string range $tag 3 end]"}]
}

# resistors: name, width, segment length, segments, terminal nets
set res_row {
    Rpmos         1.0  3.0   1  pmos_gate    vbd
    Rchain_bottom 1.0  13.8  2  cascode_gate mirror_gate
    Rlevel        1.0  32.0  4  level_hv     level_switch
}
foreach tag $tags {
    lappend res_row Rsoft_$tag 0.5 32.0 10 ${tag}_drive ${tag}_gate
}

# transistors: kind, w a finger, l, fingers, nets of even strips, gate, odd strips
set nmos_row {
    sg13_lv_nmos 3.0  1.0  1 mirror_gate  cascode_gate sink_mirror
    sg13_lv_nmos 2.0  2.0  1 sink_mirror  mirror_gate  sink_switch
    sg13_lv_nmos 1.29 0.13 1 sink_switch  en           vss
    sg13_lv_nmos 5.0  0.13 2 level_switch en           vss
}
set pmos_logic {}
set pmos_row {
    sg13_lv_pmos 25.0 4.0  16 vdd         pmos_gate pmos_drain
    sg13_lv_pmos 25.0 1.0  16 pmos_gate   vbd       pmos_drain
    sg13_lv_pmos 25.0 1.0  16 replica_top vbd       copy_drain
    sg13_lv_pmos 25.0 4.0  16 vdd         pmos_gate copy_drain
    sg13_lv_pmos 5.0  1.0  4  replica_top level_hv  cascode_gate
}
foreach tag $tags {
    set code [code_net $tag]
    lappend nmos_row sg13_lv_nmos 2.0 0.13 1 ${tag}_inverted $code ${tag}_stack \
                     sg13_lv_nmos 2.0 0.13 1 vss en ${tag}_stack \
                     sg13_lv_nmos 1.0 0.13 1 ${tag}_drive ${tag}_inverted vss
    lappend pmos_logic sg13_lv_pmos 2.0 0.13 1 ${tag}_inverted $code vdd \
                     sg13_lv_pmos 2.0 0.13 1 ${tag}_inverted en vdd \
                     sg13_lv_pmos 2.0 0.13 1 ${tag}_drive ${tag}_inverted vdd
}
set hv_level {sg13_hv_nmos 6.45 0.6 1 vdd vdd level_hv}

set periphery_x [expr {-$trunk_edge - 1.5 - 12 * 1.2}]
set device_gap 0.6

# One transistor from x with its lower diffusion edge at y. Returns the stubs
# as {net x1 x2 y} and the right edge.
proc periphery_fet {kind w l nf a g b x y} {
    set pitch [expr {$l + 0.38}]
    set first [expr {$x + 1.2}]
    set xc [expr {$first + $nf * $pitch / 2.0}]
    set dev [fet $kind $w $l $nf $xc [expr {$y + $w / 2.0 + 0.095}]]
    set last [lindex [dict get $dev strips] end]
    set bar [dict get $dev bar]
    set bottom [dict get $dev bottom]

    set alo [expr {$bar + 0.35}]
    set blo [expr {$bottom - 0.85}]
    strip_lane $dev 0 $alo [expr {$alo + 0.5}] {} [expr {$last + 1.0}]
    strip_lane $dev 1 $blo [expr {$blo + 0.5}] {} [expr {$last + 2.1}]
    lassign [gate_pad $dev 4] x1 x2
    set stubs [list [list $g $x1 $x2 [expr {$bar - 0.25}]]]
    lappend stubs [list $a [expr {$last + 0.5}] [expr {$last + 1.0}] $alo]
    lappend stubs [list $b [expr {$last + 1.6}] [expr {$last + 2.1}] $blo]
    vias 3 4 [expr {$last + 0.5}] $alo [expr {$last + 1.0}] [expr {$alo + 0.5}]
    vias 3 4 [expr {$last + 1.6}] $blo [expr {$last + 2.1}] [expr {$blo + 0.5}]
    return [list $stubs [expr {$last + 2.1 + $::device_gap}] [expr {$alo + 0.5}]]
}

# One resistor of series segments from x, bodies from y upward. Segments join
# head to head on Metal2, alternately below and above, so with an even count
# both terminals sit on top heads. Rpmos stays one segment, because two
# segments of 1.5 um left their middle node singular in ngspice.
proc periphery_res {name w seg count a b x y} {
    set key $w/$seg
    if {![info exists ::rescell($key)]} {
        set ::rescell($key) [magic::gencell_makecell sg13g2::rppd w $w l $seg bar 0 guard 0]
    }
    set pitch [expr {$w + 1.5}]
    set half [expr {$w / 2.0 - 0.07}]
    set yc [expr {$y + $seg / 2.0 + 0.5}]
    set top [expr {$yc + $seg / 2.0 + 0.24}]
    set low [expr {$yc - $seg / 2.0 - 0.24}]
    for {set k 0} {$k < $count} {incr k} {
        set sx [expr {$x + 0.5 + $k * $pitch}]
        place $::rescell($key) $sx $yc
        if {$k + 1 < $count} {
            set head [expr {$k % 2 == 0 ? $low : $top}]
            rect metal2 [expr {$sx - $half}] [expr {$head - 0.18}] [expr {$sx + $pitch + $half}] [expr {$head + 0.18}]
        }
    }
    set sx [expr {$x + 0.5}]
    stack 2 4 [expr {$sx - 0.25}] [expr {$top - 0.25}] [expr {$sx + 0.25}] [expr {$top + 0.25}]
    set stubs [list [list $a [expr {$sx - 0.25}] [expr {$sx + 0.25}] [expr {$top - 0.25}]]]
    if {$count == 1} {
        # lone segment: the lower head steps right and climbs beside the body
        set right [expr {$sx + $w / 2.0 + 0.9}]
        rect metal2 [expr {$sx - $half}] [expr {$low - 0.18}] $right [expr {$low + 0.18}]
        stack 2 4 [expr {$right - 0.5}] [expr {$low - 0.25}] $right [expr {$low + 0.25}]
        lappend stubs [list $b [expr {$right - 0.5}] $right [expr {$low - 0.25}]]
        return [list $stubs [expr {$right + 1.2}] [expr {$top + 0.25}]]
    }
    set sx [expr {$x + 0.5 + ($count - 1) * $pitch}]
    stack 2 4 [expr {$sx - 0.25}] [expr {$top - 0.25}] [expr {$sx + 0.25}] [expr {$top + 0.25}]
    lappend stubs [list $b [expr {$sx - 0.25}] [expr {$sx + 0.25}] [expr {$top - 0.25}]]
    return [list $stubs [expr {$sx + $w / 2.0 + 1.2}] [expr {$top + 0.25}]]
}

# Bus of one row: tracks in the order first met, stubs ended on them
proc draw_bus {stubs y extra} {
    set nets $extra
    foreach stub $stubs {
        set net [lindex $stub 0]
        if {$net ni $nets} {
            lappend nets $net
        }
    }
    set tracks {}
    set index 0
    foreach net $nets {
        set lo [expr {$y + $index * $::lane_pitch}]
        dict set tracks $net [list $lo [expr {$lo + 0.5}]]
        incr index
    }
    foreach stub $stubs {
        lassign $stub net x1 x2 from
        lassign [dict get $tracks $net] lo hi
        rect metal4 $x1 $from $x2 $hi
        vias 3 4 $x1 $lo $x2 $hi
    }
    return [list $tracks [expr {$y + $index * $::lane_pitch}]]
}

# Tie rail of one row from x1 to x2, its stub at the left end. Stubs of
# rails that share a left end stack on one column.
set rail_stubs {}
proc tie_rail {diffusion contact net x1 x2 rail} {
    lassign $rail lo hi
    rect metal1 $x1 $lo $x2 $hi
    rect $diffusion [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    rect $contact   [expr {$x1 + 0.2}] [expr {$lo + 0.2}] [expr {$x2 - 0.2}] [expr {$hi - 0.2}]
    stack 1 4 $x1 $lo [expr {$x1 + 0.6}] $hi
    lappend ::rail_stubs [list $net $x1 [expr {$x1 + 0.6}] $lo]
}

# Rows top down, each under its bus. The bus heights follow from the nets.
proc row_nets {kind row} {
    set nets {}
    set width [expr {$kind eq "res" ? 6 : 7}]
    for {set i 0} {$i < [llength $row]} {incr i $width} {
        set fields [lrange $row $i [expr {$i + $width - 1}]]
        foreach net [expr {$kind eq "res" ? [lrange $fields 4 5] : [lrange $fields 4 6]}] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    return $nets
}
set trunk_nets {vdd vss pmos_gate replica_top en base_gate bit0_gate bit1_gate bit2_gate bit3_gate bit4_gate cascode_gate mirror_gate}
set bus_nets(1) [lsort -unique [concat $trunk_nets [row_nets res $res_row]]]
set bus_nets(2) [lsort -unique [concat {vss vdd} [row_nets fet $nmos_row] [row_nets fet $hv_level] [row_nets fet $pmos_logic]]]
set bus_nets(3) [lsort -unique [concat {vdd} [row_nets fet $pmos_row]]]

# Rows start right of the left trunks, which end on the top bus.
set row_left [expr {-$trunk_edge + 0.5}]
set low_left [expr {$periphery_x + 0.5}]
set y -1.0

# resistor row
set bus_top(1) $y
set y [expr {$y - [llength $bus_nets(1)] * $lane_pitch - 1.0}]
set stubs {}
set x $row_left
set row_bottom [expr {$y - 96.0 - 2.0}]
foreach {name w seg count a b} $res_row {
    lassign [periphery_res $name $w $seg $count $a $b $x $row_bottom] found x
    set stubs [concat $stubs $found]
}
set row_end(1) $x
set bus_stubs(1) $stubs
set y [expr {$row_bottom - 2.0}]

# NMOS row, its substrate rail below
set bus_top(2) $y
set y [expr {$y - [llength $bus_nets(2)] * $lane_pitch - 1.0}]
set row_bottom [expr {$y - 6.45 - 1.5}]
set stubs {}
set x [expr {$low_left + 2.0}]
foreach {kind w l nf a g b} [concat $nmos_row $hv_level] {
    if {$kind eq "sg13_hv_nmos"} {
        set x [expr {$x + 2.0}]
    }
    lassign [periphery_fet $kind $w $l $nf $a $g $b $x $row_bottom] found x
    set stubs [concat $stubs $found]
}
set rail [list [expr {$row_bottom - 2.2}] [expr {$row_bottom - 1.4}]]
tie_rail psd psc vss $low_left $x $rail
set island [expr {$x + 3.0}]
set x [expr {$island + 2.0}]
foreach {kind w l nf a g b} $pmos_logic {
    lassign [periphery_fet $kind $w $l $nf $a $g $b $x $row_bottom] found x
    set stubs [concat $stubs $found]
}
rect nwell [expr {$island - 0.4}] [expr {[lindex $rail 0] - 0.4}] [expr {$x + 0.4}] [expr {$row_bottom + 4.0}]
tie_rail nsd nsc vdd $island $x $rail
set row_end(2) $x
set bus_stubs(2) [concat $stubs $rail_stubs]
set rail_stubs {}
set y [expr {[lindex $rail 0] - 2.0}]

# PMOS row in one nwell, its tie rail below
set bus_top(3) $y
set y [expr {$y - [llength $bus_nets(3)] * $lane_pitch - 1.0}]
set row_bottom [expr {$y - 25.0 - 3.0}]
set stubs {}
set x [expr {$low_left + 2.0}]
foreach {kind w l nf a g b} $pmos_row {
    lassign [periphery_fet $kind $w $l $nf $a $g $b $x $row_bottom] found x
    set stubs [concat $stubs $found]
}
set row_end(3) $x
set rail [list [expr {$row_bottom - 2.2}] [expr {$row_bottom - 1.4}]]

# A second tie rail above the row keeps every P+ within 20 um of a tie.
set top_rail [list [expr {$row_bottom + 26.6}] [expr {$row_bottom + 27.4}]]
rect nwell [expr {$low_left - 0.4}] [expr {[lindex $rail 0] - 0.4}] [expr {$x + 0.4}] [expr {[lindex $top_rail 1] + 0.4}]
tie_rail nsd nsc vdd $low_left $x $top_rail
tie_rail nsd nsc vdd $low_left $x $rail
set bus_stubs(3) [concat $stubs $rail_stubs]
set periphery_bottom [expr {[lindex $rail 0] - 1.0}]

# buses and the columns that join them
set track_right [lindex $trunk_x(vss,right) 1]
foreach bus {1 2 3} {
    set track_right [expr {max($track_right, $row_end($bus))}]
}
set columns {}
foreach bus {1 2 3} {
    foreach net $bus_nets($bus) {
        lappend seen($net) $bus
    }
}
set column 0
foreach net [lsort [array names seen]] {
    if {[llength $seen($net)] > 1 || $net in {vdd vss vbd en code0 code1 code2 code3 code4}} {
        set x2 [expr {$periphery_x - 0.5 - $column * 1.0}]
        set join_x($net) [list [expr {$x2 - 0.5}] $x2]
        incr column
    }
}
set track_left [expr {$periphery_x - 1.0 - $column * 1.0}]
foreach bus {1 2 3} {
    set y $bus_top($bus)
    set index 0
    foreach net $bus_nets($bus) {
        set hi [expr {$y - $index * $lane_pitch}]
        set lo [expr {$hi - 0.5}]
        set track($bus,$net) [list $lo $hi]
        rect metal3 $track_left $lo $track_right $hi
        if {[info exists join_x($net)]} {
            vias 3 4 {*}[lindex $join_x($net) 0] $lo [lindex $join_x($net) 1] $hi
            lappend join_y($net) $lo $hi
        }
        incr index
    }
    foreach stub $bus_stubs($bus) {
        lassign $stub net x1 x2 from
        lassign $track($bus,$net) lo hi
        rect metal4 $x1 $from $x2 $hi
        vias 3 4 $x1 $lo $x2 $hi
    }
}
foreach net [array names join_x] {
    lassign $join_x($net) x1 x2
    set ys [lsort -real $join_y($net)]
    rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]
}

#===============================================================================
# vss sheet, isink plate and capacitors
#===============================================================================
# Metal5 over the array is the vss sheet: strips of 28 um at a 30 um pitch
# from the left margin, where vss is labelled, to bridges over the right
# trunks. Worst source drop against the replica at code 31, at 0.103 ohm/sq
# and 20 ohm a via cut, with the strips fed at both ends:
#  - along a strip (0.0037 ohm/um): a row sinks at most 5 units, 21.6 um
#    apart, so the outer unit sits 21.6 x (0.10 + 0.29 mA) x 0.0037 = 0.03
#    mV from the centre of its row. The path from the outer units to the
#    feeds (0.13 mV at most) is common to a row, and rows of 0.87 to 0.97 mA
#    differ there by 0.01 mV.
#  - band to sheet: a unit lifts its 193.5 uA through about 126 Via3 and 126
#    Via4 cuts (0.32 ohm), 0.06 mV, and the replica its 93.75 uA through the
#    same cuts, 0.03 mV, so they differ by 0.03 mV.
# Worst unit against the replica: 0.07 mV. The plates of the MIMs join the
# strips over rows 0 to 8, which spreads the row current and lowers it.
set sheet_x1 [expr {$periphery_x + 0.5}]
set sheet_x2 94.2
#
# Plain Metal5 and TopMetal1 wider than 30 um need slits, though not over a
# MIM, so the sheet and the isink plate are strips of 28 um.
set strip_pitch 30.0
lassign $trunk_x(vss,left) l1 l2
lassign $trunk_x(vss,right) r1 r2
set mim_pitch 32.0
set decap_x [expr {-$array_x - 12.0}]
set decap_y [expr {9.5 * $mim_pitch}]
for {set lo -0.5} {$lo < $array_top - 2.0} {set lo [expr {$lo + $strip_pitch}]} {
    set hi [expr {min($lo + 28.0, $array_top)}]

    # the strips beside the turnaround decoupling start right of its plate
    if {$hi > $decap_y - 11.5 && $lo < $decap_y + 11.5} {
        rect metal5 [expr {-$array_x - 0.8}] $lo $sheet_x2 $hi
    } else {
        rect metal5 $sheet_x1 $lo $sheet_x2 $hi
        vias 4 5 $l1 [expr {$lo + 1.0}] $l2 [expr {$hi - 1.0}]
    }

    # bridge over the right trunks, below the soft start islands
    set bridge [list [expr {$lo + 2.0}] [expr {$lo + 10.0}]]
    rect metal5 $sheet_x2 [lindex $bridge 0] $r2 [lindex $bridge 1]
    vias 4 5 $r1 [lindex $bridge 0] $r2 [lindex $bridge 1]
    lappend trunk_y(vss,right) {*}$bridge
}
set hv_strips {}
for {set lo [expr {$hv_bottom + 0.5}]} {$lo < $hv_top - 2.0} {set lo [expr {$lo + $strip_pitch}]} {
    set hi [expr {min($lo + 28.0, $hv_top)}]
    rect metal5 [expr {-$hv_x}] $lo $hv_x $hi
    lappend hv_strips [list $lo $hi]
}

# MIM grid over the array: soft starts in rows 0 to 5, columns 2 to 5, one
# row each; the bypass fills the rest of rows 0 to 8
set grid_x -98.0
set bypass_cell [magic::gencell_makecell sg13g2::cap_cmim w 30 l 30]
set soft_cell   [magic::gencell_makecell sg13g2::cap_cmim w 26 l 26]
set bypass 0
for {set row 0} {$row < 9} {incr row} {
    set yc [expr {($row + 0.5) * $mim_pitch}]
    for {set col 0} {$col < 6} {incr col} {
        set xc [expr {$grid_x + ($col + 0.5) * $mim_pitch}]
        if {$row < 6 && $col >= 2} {
            place $soft_cell $xc $yc
        } elseif {$bypass < 30} {
            place $bypass_cell $xc $yc
            incr bypass
        }
    }
}

# soft start plates joined on TopMetal1 and out to the trunk of their gate
foreach tag $tags row {0 1 2 3 4 5} {
    set yc [expr {($row + 0.5) * $mim_pitch}]
    lassign $trunk_x(${tag}_gate,right) t1 t2
    rect metal6 [expr {$grid_x + 2 * $mim_pitch + 3.0}] [expr {$yc - 13.0}] [expr {$grid_x + 6 * $mim_pitch - 3.0}] [expr {$yc + 13.0}]
    rect metal6 [expr {$grid_x + 6 * $mim_pitch - 4.0}] [expr {$yc - 1.5}] [expr {$t2 + 0.7}] [expr {$yc + 1.5}]
    rect metal5 [expr {$t1 - 0.7}] [expr {$yc - 1.5}] [expr {$t2 + 0.7}] [expr {$yc + 1.5}]
    vias 5 6 [expr {$t1 - 0.7}] [expr {$yc - 1.5}] [expr {$t2 + 0.7}] [expr {$yc + 1.5}]
    vias 4 5 $t1 [expr {$yc - 1.5}] $t2 [expr {$yc + 1.5}]
}

# bypass plates on one TopMetal1 sheet, which takes isink from the hv plate
rect metal6 [expr {$grid_x + 1.0}] 1.0 [expr {$grid_x + 2 * $mim_pitch - 1.0}] [expr {6 * $mim_pitch - 1.0}]
rect metal6 [expr {$grid_x + 1.0}] [expr {6 * $mim_pitch + 1.0}] [expr {$grid_x + 6 * $mim_pitch - 1.0}] [expr {9 * $mim_pitch - 1.0}]
rect metal6 [expr {$grid_x + 1.0}] [expr {6 * $mim_pitch - 1.0}] [expr {$grid_x + 2 * $mim_pitch - 1.0}] [expr {6 * $mim_pitch + 1.0}]
for {set col 1} {$col < 6} {incr col} {
    set xc [expr {$grid_x + ($col + 0.5) * $mim_pitch}]
    rect metal6 [expr {$xc - 10.0}] [expr {9 * $mim_pitch - 1.0}] [expr {$xc + 10.0}] $hv_top
    foreach strip $hv_strips {
        lassign $strip lo hi
        vias 5 6 [expr {$xc - 9.0}] [expr {$lo + 0.5}] [expr {$xc + 9.0}] [expr {$hi - 0.5}]
    }
}
# turnaround decoupling left of the array: its lower plate (pmos_gate) and
# its upper plate (vdd) reach their trunks on Metal5 and TopMetal1
place [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20] $decap_x $decap_y
rect metal6 [expr {$decap_x - 9.5}] [expr {$decap_y - 9.5}] [expr {$decap_x + 9.5}] [expr {$decap_y + 9.5}]
lassign $trunk_x(pmos_gate,left) t1 t2
rect metal5 [expr {$t1 - 0.7}] [expr {$decap_y - 1.5}] [expr {$decap_x - 10.0}] [expr {$decap_y + 1.5}]
vias 4 5 $t1 [expr {$decap_y - 1.5}] $t2 [expr {$decap_y + 1.5}]
lappend trunk_y(pmos_gate,left) [expr {$decap_y - 1.5}] [expr {$decap_y + 1.5}]
lassign $trunk_x(vdd,left) t1 t2
set lo [expr {$decap_y + 5.5}]
set hi [expr {$decap_y + 8.5}]
rect metal5 [expr {$t1 - 0.7}] $lo [expr {$t2 + 0.7}] $hi
vias 4 5 $t1 $lo $t2 $hi
vias 5 6 [expr {$t1 - 0.7}] $lo [expr {$t2 + 0.7}] $hi
rect metal6 [expr {$t1 - 0.7}] $lo $decap_x $hi
lappend trunk_y(vdd,left) $lo $hi

port_label isink metal6 -5.0 [expr {$hv_top - 4.0}] 5.0 [expr {$hv_top - 1.0}] 3

#===============================================================================
# Trunks
#===============================================================================
# Each trunk runs from its lowest to its highest tap. Those that reach the
# periphery end on the top bus.
foreach key [array names channel] {
    lassign [split $key ,] cy net
    set side [expr {$net in $drain_nets ? "left" : "right"}]
    lappend trunk_y($net,$side) {*}$channel($key)
}
foreach net [array names hv_lane] {
    lappend trunk_y($net,left) {*}$hv_lane($net)
}
foreach side {left right} {
    lappend trunk_y(replica_top,$side) {*}$replica_tap($side)
}
foreach tap $vdd_taps {
    lappend trunk_y(vdd,left) {*}$tap
}
foreach rail $hv_rails {
    lappend trunk_y(vss,left) {*}$rail
}
foreach bar $bias_bars {
    lassign $bar net lo hi
    lappend trunk_y($net,right) $lo $hi
}
foreach key [array names trunk_y] {
    lassign [split $key ,] net side
    lassign $trunk_x($net,$side) x1 x2
    if {[info exists track(1,$net)]} {
        lassign $track(1,$net) lo hi
        lappend trunk_y($key) $lo $hi
        vias 3 4 $x1 $lo $x2 $hi
    }
    set ys [lsort -real $trunk_y($key)]
    rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]
}

#===============================================================================
# Ports
#===============================================================================
set index 1
foreach net {vdd vss isink vbd en code4 code3 code2 code1 code0} {
    if {$net eq "vss"} {
        port_label vss metal5 $sheet_x1 0.0 [expr {$sheet_x1 + 3.0}] 27.0 $index
        lassign $trunk_x(vss,right) t1 t2
        box values [on_grid $t1] 1.5 [on_grid $t2] 9.5
        label vss c metal5
    } elseif {$net ne "isink"} {
        lassign $join_x($net) x1 x2
        set ys [lsort -real $join_y($net)]
        port_label $net metal4 $x1 [lindex $ys 0] $x2 [expr {[lindex $ys 0] + 0.5}] $index
    }
    incr index
}

#-------------------------------------------------------------------------------
# Output
#-------------------------------------------------------------------------------
select top cell
puts "lld_dac bbox [box values]"
file mkdir build/layout
gds write build/layout/lld_dac.gds
quit -noprompt
