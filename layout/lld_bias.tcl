#-------------------------------------------------------------------------------
# lld_bias.tcl   drawn reference mirror tree with its enable
#-------------------------------------------------------------------------------

#-------------------------------------------------------------------------------
# Device sizes
#-------------------------------------------------------------------------------
# Transistors: finger width and length in um, fingers of one group.
set fets {
    MR   5.0    1.0    2
    MC   10.0   4.0    4
    MS   4.0    0.13   2
    MN   1.0    0.13   1
    MP   2.0    0.13   1
}

# Rsoft is four straight 30 um segments in series, Rshift one segment.
set soft_segments 4
set soft_l        30.0
set soft_pitch    2.0
set shift_l       6.0

#-------------------------------------------------------------------------------
# Floorplan constants
#-------------------------------------------------------------------------------
set trunk_w     1.2
set trunk_pitch 2.0
set group_gap   1.0
set band_h      0.8
set mim_pitch   24.0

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

# Every via between metals lo and hi over one box, inset so that two via
# areas of one layer never touch.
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
foreach {name w l nf} $fets {
    set fet($name) [list $w $l $nf]
    set kind [expr {$name eq "MP" ? "sg13_lv_pmos" : "sg13_lv_nmos"}]
    set cell($name) [magic::gencell_makecell sg13g2::$kind w $w l $l \
        nf $nf guard 0 botc 0 viagate 0 conn_gates 1]
}
foreach name {MR MC} {
    lassign $fet($name) w l
    set cell(D$name) [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l \
        nf 1 guard 0 botc 0 viagate 0 conn_gates 1]
}
set cell(RS) [magic::gencell_makecell sg13g2::rppd w 1.0 l $shift_l bar 0 guard 0]
set cell(RT) [magic::gencell_makecell sg13g2::rppd w 0.5 l $soft_l bar 0 guard 0]
set cell(C)  [magic::gencell_makecell sg13g2::cap_cmim w 20 l 20]

load lld_bias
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

# x of strip k of a group of nf fingers centred on xc
proc strip_x {name xc nf k} {
    return [expr {$xc + ($k - $nf / 2.0) * [pitch $name]}]
}

# Metal2 strip and Metal1 gate bar of a device centred on yc
proc strip_y {name yc} {
    lassign $::fet($name) w
    return [list [expr {$yc - $w / 2.0 - 0.065}] [expr {$yc + $w / 2.0 - 0.125}]]
}

proc bar_y {name yc} {
    lassign $::fet($name) w
    return [list [expr {$yc + $w / 2.0 + 0.045}] [expr {$yc + $w / 2.0 + 0.205}]]
}

#-------------------------------------------------------------------------------
# One row of finger groups
#-------------------------------------------------------------------------------
# groups: list of {nf source drain}, nets {} for a dummy finger; every group
# shares the gate. Lanes on Metal3 over the diffusion carry the source and
# drain nets in the order given from the bottom, the gate lane on Metal2
# lies above the gate bars and the substrate rail above it. Returns the ends
# of the row.
proc draw_row {name groups yc lanes x_left} {
    global lane_y gate_y rail_y group_gap
    lassign $::fet($name) w l
    set p [pitch $name]

    set lo [expr {$yc - $w / 2.0 + 0.05}]
    set hi [expr {$yc + $w / 2.0 - 0.17}]
    set unit [expr {($hi - $lo - 0.3 * ([llength $lanes] - 1)) / [llength $lanes]}]
    foreach net $lanes {
        set lane_y($net) [list $lo [expr {$lo + $unit}]]
        set lo [expr {$lo + $unit + 0.3}]
    }
    set gate_y [list [expr {$yc + $w / 2.0 + 0.5}] [expr {$yc + $w / 2.0 + 0.9}]]
    set rail_y [list [expr {$yc + $w / 2.0 + 1.6}] [expr {$yc + $w / 2.0 + 2.2}]]
    set bar_hi [lindex [bar_y $name $yc] 1]

    set x $x_left
    foreach g $groups {
        lassign $g nf source drain
        set gw [group_width $name $nf]
        set xc [expr {$x + $gw / 2.0}]
        if {$source eq ""} {
            # dummy: drain, source and gate tied to the rail
            place $::cell(D$name) $xc $yc
            rect metal1 [expr {$xc - $p / 2.0 - 0.15}] [expr {$yc + $w / 2.0 - 0.425}] \
                        [expr {$xc + $p / 2.0 + 0.15}] [lindex $rail_y 1]
        } else {
            place $::cell($name) $xc $yc
            for {set k 0} {$k <= $nf} {incr k} {
                set sx [strip_x $name $xc $nf $k]
                lassign $lane_y([expr {$k % 2 == 0 ? $source : $drain}]) lo hi
                rect via2 [expr {$sx - 0.1}] [expr {$lo + 0.06}] [expr {$sx + 0.1}] [expr {$hi - 0.06}]
            }
            lassign $gate_y lo hi
            rect metal1 [expr {$xc - 0.15}] [expr {$bar_hi - 0.05}] [expr {$xc + 0.15}] [expr {$hi + 0.06}]
            rect via1 [expr {$xc - 0.1}] [expr {$lo + 0.1}] [expr {$xc + 0.1}] [expr {$hi - 0.1}]
        }
        set x [expr {$x + $gw + $group_gap}]
    }
    return [list $x_left [expr {$x - $group_gap}]]
}

proc rail {x1 x2} {
    global rail_y
    lassign $rail_y lo hi
    rect metal1 $x1 $lo $x2 $hi
    rect psd    [expr {$x1 + 0.5}] [expr {$lo + 0.05}] [expr {$x2 - 0.5}] [expr {$hi - 0.05}]
    rect psc    [expr {$x1 + 0.6}] [expr {$lo + 0.12}] [expr {$x2 - 0.6}] [expr {$hi - 0.12}]
}

#-------------------------------------------------------------------------------
# Trunks
#-------------------------------------------------------------------------------
# One Metal4 column a net, left of the arrays. Lanes run out to them on
# Metal3, gate lanes on Metal2 and rails on Metal1.
set trunk_nets {vss iref reference_gate mirror_drain copy_drain vbd}
set x 0.0
foreach net $trunk_nets {
    set trunk($net) [list $x [expr {$x + $trunk_w}]]
    set x [expr {$x + $trunk_pitch}]
}
set x_array [expr {$x + 1.0}]

# Band on a metal layer from the trunk of net to x_end, with its vias onto
# the trunk. A thin band gets a pad 0.9 um tall at the trunk, or the inset
# via areas would hold no cut.
proc to_trunk {net layer lo hi x_end} {
    lassign $::trunk($net) x1 x2
    rect metal$layer $x1 $lo $x_end $hi
    set mid [expr {($lo + $hi) / 2.0}]
    set half [expr {max(($hi - $lo) / 2.0, 0.45)}]
    stack $layer 4 $x1 [expr {$mid - $half}] $x2 [expr {$mid + $half}]
}

proc row_lanes {nets span} {
    lassign $span x1 x2
    foreach net $nets {
        lassign $::lane_y($net) lo hi
        rect metal3 $x1 $lo $x2 $hi
        to_trunk $net 3 $lo $hi $x1
    }
}

proc row_gate {net span} {
    lassign $::gate_y lo hi
    to_trunk $net 2 $lo $hi [lindex $span 1]
}

proc row_rail {span} {
    lassign $::rail_y lo hi
    to_trunk vss 1 $lo $hi [lindex $span 1]
    rail {*}$span
}

#===============================================================================
# Reference and copy
#===============================================================================
# A is the reference side, B the copy. The mirrors share gate and source, so
# one row holds them as A B B A with a dummy finger at each end. The
# cascodes fill two rows, A B B A over B A A B, with dummies likewise.
set dummy {1 {} {}}
set cascode_lanes {mirror_drain copy_drain reference_gate vbd}
set cas_a {4 mirror_drain reference_gate}
set cas_b {4 copy_drain vbd}
foreach row {0 1} order [list [list $cas_a $cas_b $cas_b $cas_a] [list $cas_b $cas_a $cas_a $cas_b]] {
    set yc [expr {12.0 + 16.0 * $row}]
    set span [draw_row MC [concat [list $dummy] $order [list $dummy]] $yc $cascode_lanes $x_array]
    row_lanes $cascode_lanes $span
    row_gate iref $span
    row_rail $span
}
lassign $span x_array_left x_array_right
set y_top [lindex $rail_y 1]

set mirror_lanes {vss mirror_drain copy_drain}
set ref_a {2 vss mirror_drain}
set ref_b {2 vss copy_drain}
set groups [list $dummy $ref_a $ref_b $ref_b $ref_a $dummy]
set width [expr {-$group_gap}]
foreach g $groups {
    set width [expr {$width + [group_width MR [lindex $g 0]] + $group_gap}]
}
# The vss lane of this row is fed from its left end. Between groups it holds
# 2.9 sq of Metal3 at 0.103 ohm/sq (0.3 ohm), so the mean source of A sits
# 15 uV under that of B, 0.02 % of the copy.
set span [draw_row MR $groups 0.0 $mirror_lanes \
    [expr {($x_array_left + $x_array_right - $width) / 2.0}]]
row_lanes $mirror_lanes $span
row_gate reference_gate $span
row_rail $span

#===============================================================================
# Enable switch and inverter
#===============================================================================
# Mdisable in a row of its own below the mirrors. Its gate lane carries
# disable out to the inverter on its right.
set y_switch -9.0
set span [draw_row MS [list {2 vss reference_gate}] $y_switch {vss reference_gate} $x_array]
row_lanes {vss reference_gate} $span
set disable_y $gate_y
set switch_right [lindex $span 1]

# inverter pull-down beside it, on the same rail
set xn [expr {$switch_right + 4.0}]
place $cell(MN) $xn $y_switch
set rail_x2 [expr {$xn + 1.0}]
row_rail [list [expr {$x_array - 0.5}] $rail_x2]

# pull-up in its own well with an n tap below it
set xp [expr {$xn + 4.0}]
place $cell(MP) $xp $y_switch
rect nwell [expr {$xp - 2.0}] [expr {$y_switch - 3.6}] [expr {$xp + 2.0}] [expr {$y_switch + 1.6}]
set tap [list [expr {$xp - 1.2}] [expr {$y_switch - 3.1}] [expr {$xp + 1.2}] [expr {$y_switch - 2.3}]]
rect nsd    {*}$tap
rect nsc    [expr {$xp - 1.0}] [expr {$y_switch - 2.95}] [expr {$xp + 1.0}] [expr {$y_switch - 2.45}]
rect metal1 {*}$tap

# pull-up source onto the tap, which is vdd
set sx [strip_x MP $xp 1 0]
rect metal1 [expr {$sx - 0.15}] [expr {$y_switch - 2.4}] [expr {$sx + 0.15}] [expr {$y_switch - 0.9}]
port_label vdd metal1 {*}$tap 1

# both drains up on Metal2 to the disable lane
lassign $disable_y lo hi
rect metal2 [expr {$x_array + 0.4}] $lo [expr {[strip_x MP $xp 1 1] + 0.1}] $hi
foreach name {MN MP} xc [list $xn $xp] {
    set dx [strip_x $name $xc 1 1]
    rect metal2 [expr {$dx - 0.1}] [lindex [strip_y $name $y_switch] 1] [expr {$dx + 0.1}] $lo
}

# pull-down source down to a Metal2 bar onto the vss trunk
set vss_bar [list [expr {$y_switch - 3.0}] [expr {$y_switch - 2.6}]]
set sx [strip_x MN $xn 1 0]
rect metal2 [expr {$sx - 0.1}] [lindex $vss_bar 0] [expr {$sx + 0.1}] [lindex [strip_y MN $y_switch] 0]
lassign $trunk(vss) x1 x2
rect metal2 $x1 [expr {[lindex $vss_bar 0] - 0.2}] [expr {$sx + 0.1}] [lindex $vss_bar 1]
stack 2 4 $x1 [expr {[lindex $vss_bar 0] - 0.2}] $x2 [expr {[lindex $vss_bar 1] + 0.2}]

# gates: Metal1 stubs up from both gate bars to the en strap above them
set en_y [list [expr {$y_switch + 1.4}] [expr {$y_switch + 1.7}]]
foreach name {MN MP} xc [list $xn $xp] {
    rect metal1 [expr {$xc - 0.15}] [expr {[lindex [bar_y $name $y_switch] 1] - 0.05}] \
                [expr {$xc + 0.15}] [lindex $en_y 1]
}
rect metal1 [expr {$xn - 1.5}] [lindex $en_y 0] [expr {$xp + 0.15}] [lindex $en_y 1]
port_label en metal1 [expr {$xn - 1.5}] [lindex $en_y 0] [expr {$xn - 0.9}] [lindex $en_y 1] 6

#===============================================================================
# Rshift and Rsoft
#===============================================================================
# Both lie on their side below the mirror row. Rsoft runs from its top
# segment's right head, which meets Rshift's left head (reference_gate),
# through four segments to the right head of the bottom one (vbn). The
# reference_gate lane of Mdisable runs on to that junction.
set x_soft [expr {($x_array_left + $x_array_right) / 2.0 - 11.0}]
set soft_y {}
for {set i 0} {$i < $soft_segments} {incr i} {
    lappend soft_y [expr {-6.0 - $soft_pitch * $i}]
    box values [on_grid $x_soft] [on_grid [lindex $soft_y end]] [on_grid $x_soft] [on_grid [lindex $soft_y end]]
    getcell $cell(RT) 90 child 0 0
}
set soft_head [expr {$soft_l / 2.0 + 0.24}]
set left_head  [expr {$x_soft - $soft_head}]
set right_head [expr {$x_soft + $soft_head}]

# serpentine joins, left, right, left
for {set i 0} {$i < $soft_segments - 1} {incr i} {
    set x [expr {$i % 2 == 0 ? $left_head : $right_head}]
    rect metal2 [expr {$x - 0.185}] [expr {[lindex $soft_y [expr {$i + 1}]] - 0.18}] \
                [expr {$x + 0.185}] [expr {[lindex $soft_y $i] + 0.18}]
}

set y_shift [lindex $soft_y 0]
set x_shift [expr {$right_head + 2.0 + $shift_l / 2.0 + 0.24}]
box values [on_grid $x_shift] [on_grid $y_shift] [on_grid $x_shift] [on_grid $y_shift]
getcell $cell(RS) 90 child 0 0
set shift_head [expr {$shift_l / 2.0 + 0.24}]

# reference_gate: the two heads joined on Metal2, a stub down between the
# segment ends and the Mdisable lane carried over on Metal3
set x_junction [expr {$right_head + 1.2}]
rect metal2 [expr {$right_head - 0.185}] [expr {$y_shift - 0.18}] \
            [expr {$x_shift - $shift_head + 0.185}] [expr {$y_shift + 0.18}]
lassign $lane_y(reference_gate) lo hi
rect metal2 [expr {$x_junction - 0.2}] $lo [expr {$x_junction + 0.2}] $y_shift
rect metal3 $switch_right $lo [expr {$x_junction + 0.2}] $hi
rect via2 [expr {$x_junction - 0.1}] [expr {$lo + 0.1}] [expr {$x_junction + 0.1}] [expr {$hi - 0.1}]

# iref: Rshift's right head up onto the iref band
set x_iref_head [expr {$x_shift + $shift_head}]
set iref_band [list [expr {-4.6}] [expr {-4.6 + $band_h}]]
rect metal2 [expr {$x_iref_head - 0.43}] [expr {$y_shift - 0.18}] [expr {$x_iref_head + 0.43}] [lindex $iref_band 1]
rect via2 [expr {$x_iref_head - 0.3}] [expr {[lindex $iref_band 0] + 0.1}] \
          [expr {$x_iref_head + 0.3}] [expr {[lindex $iref_band 1] - 0.1}]

# vbn: the bottom segment's right head along Metal2 to a stack under the
# middle of Cvbn2, whose top plate the TopMetal1 riser enters. A riser
# between two plates breaks the TopMetal1 to MIM space.
set y_bottom [lindex $soft_y end]
set x_vbn [expr {$x_array + 10.6 + $mim_pitch}]
set landing [list [expr {$x_vbn - 1.2}] [expr {$y_bottom - 4.0}] \
                  [expr {$x_vbn + 1.2}] [expr {$y_bottom - 1.5}]]
rect metal2 [expr {$right_head - 0.185}] [expr {$y_bottom - 1.9}] [expr {$right_head + 0.185}] $y_bottom
rect metal2 [lindex $landing 0] [expr {$y_bottom - 1.9}] [expr {$right_head + 0.185}] [expr {$y_bottom - 1.5}]
stack 2 6 {*}$landing

#===============================================================================
# Decoupling MIMs over the arrays
#===============================================================================
# Cvbn1 to Cvbn4 over the cascodes, Ccascode over the right of the mirror
# row. Bottom plates (Metal5) are vss, joined by Metal5 straps to a Metal5
# spine over the vss trunk; top plates are on TopMetal1.
set y_cvbn 24.0
set y_ccas 0.0
set cvbn_x {}
for {set i 0} {$i < 4} {incr i} {
    lappend cvbn_x [expr {$x_array + 10.6 + $mim_pitch * $i}]
    place $cell(C) [lindex $cvbn_x end] $y_cvbn
}
set x_ccas [lindex $cvbn_x end]
place $cell(C) $x_ccas $y_ccas

# vss: spine, straps and vias onto the trunk
lassign $trunk(vss) x1 x2
rect metal5 $x1 [expr {$y_ccas - 3.0}] $x2 [expr {$y_cvbn + 1.0}]
vias 4 5 $x1 [expr {$y_ccas - 3.0}] $x2 [expr {$y_cvbn + 1.0}]
rect metal5 $x1 [expr {$y_cvbn - 1.0}] [lindex $cvbn_x end] [expr {$y_cvbn + 1.0}]
rect metal5 $x1 [expr {$y_ccas + 2.0}] $x_ccas [expr {$y_ccas + 4.0}]

# vbn: TopMetal1 up from the landing and along the Cvbn tops
lassign $landing lx1 ly1 lx2 ly2
rect metal6 $lx1 $ly1 $lx2 $y_cvbn
rect metal6 [lindex $cvbn_x 0] [expr {$y_cvbn - 1.2}] [lindex $cvbn_x end] [expr {$y_cvbn + 1.2}]
port_label vbn metal6 $lx1 $ly1 $lx2 [expr {$ly1 + 1.0}] 4

# iref: Ccascode top down a stack left of it, then Metal3 to the trunk
set x_iref [expr {$x_ccas - 10.6 - 4.0}]
lassign $iref_band lo hi
stack 3 6 [expr {$x_iref - 1.2}] $lo [expr {$x_iref + 1.2}] [expr {$lo + 2.4}]
rect metal6 [expr {$x_iref - 1.2}] $lo [expr {$x_ccas - 8.0}] [expr {$lo + 2.4}]
to_trunk iref 3 $lo $hi $x_iref

#-------------------------------------------------------------------------------
# Trunks and their ports
#-------------------------------------------------------------------------------
set reach [dict create \
    vss            [list [expr {$y_switch - 3.2}] $y_top] \
    iref           [list [lindex $iref_band 0] $y_top] \
    reference_gate [list [expr {$y_switch - 2.0}] $y_top] \
    mirror_drain   [list -3.0 $y_top] \
    copy_drain     [list -3.0 $y_top] \
    vbd            [list -3.0 $y_top]]
foreach net $trunk_nets {
    lassign $trunk($net) x1 x2
    lassign [dict get $reach $net] lo hi
    rect metal4 $x1 $lo $x2 $hi
}
foreach net {vss iref vbd} index {2 3 5} {
    lassign $trunk($net) x1 x2
    port_label $net metal4 $x1 [expr {$y_top - 1.0}] $x2 $y_top $index
}

#-------------------------------------------------------------------------------
# Output
#-------------------------------------------------------------------------------
select top cell
puts "lld_bias bbox [box values]"
file mkdir build/layout
gds write build/layout/lld_bias.gds
quit -noprompt
