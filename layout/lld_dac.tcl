#-------------------------------------------------------------------------------
# lld_dac.tcl   drawn unit-cell bias sink with replica and decoder
#-------------------------------------------------------------------------------

#-------------------------------------------------------------------------------
# Sizes
#-------------------------------------------------------------------------------
# Transistors as finger width, length and fingers. LVS compares totals only.
# The replica keeps the schematic's finger width, because 3.75 um fingers
# raised every unit current by 12 % through the narrow-width effect. The hv
# cascode and the turnaround take the finger widths that fit the floorplan;
# Mhv's 144 fingers of 56.95 um (8200.8 um) leave room in the array's width
# for the substrate ties between its parts.
set unit_cascode    {7.75 1.0 12}
set unit_mirror     {7.75 1.0 4}
set replica_cascode {7.5 1.0 6}
set replica_mirror  {7.5 1.0 2}
set hv_main         {56.95 0.6 144}
set hv_replica      {12.1 0.6 8}

# Periphery transistors by row: name, kind, finger width, length, fingers,
# nets of the even strips, the gate and the odd strips
set pmos_row {
    Mpmos_diode            sg13_lv_pmos  33.33  4     12  pmos_drain        pmos_gate     vdd
    Mpmos_copy             sg13_lv_pmos  33.33  4     12  copy_drain        pmos_gate     vdd
    Mswitch_copy           sg13_lv_pmos  33.33  4     3   switch_copy_drain pmos_gate     vdd
}
set cascode_row {
    Mpmos_diode_cascode    sg13_lv_pmos  33.33  1     12  pmos_gate         vbd           pmos_drain
    Mpmos_copy_cascode     sg13_lv_pmos  33.33  1     12  replica_top       vbd           copy_drain
    Mswitch_copy_cascode   sg13_lv_pmos  33.33  1     3   switch_level      vbd           switch_copy_drain
    Mlevel_shift           sg13_lv_pmos  5      1     4   cascode_gate      level_hv      replica_top
}
set sink_row {
    Msink_cascode          sg13_lv_nmos  3      1     1   mirror_gate       cascode_gate  sink_middle
    Msink_mirror           sg13_lv_nmos  1      1     1   sink_middle       mirror_gate   vss
    Mswitch_diode          sg13_lv_nmos  4      1     1   switch_diode      switch_diode  vss
    Mlevel_switch          sg13_lv_nmos  5      0.13  2   level_switch      en            vss
    Mlevel_hv              sg13_hv_nmos  6.45   0.6   1   vdd               vdd           level_hv
}
set nmos_row {
    Mnc4_n_code            sg13_lv_nmos  0.15   0.13  1   nc4               code4         nc4_stack
    Mnc4_n_en              sg13_lv_nmos  0.15   0.13  1   nc4_stack         en            vss
    Mnc3_n_code            sg13_lv_nmos  0.15   0.13  1   nc3               code3         nc3_stack
    Mnc3_n_en              sg13_lv_nmos  0.15   0.13  1   nc3_stack         en            vss
    Mnc2_n_code            sg13_lv_nmos  0.15   0.13  1   nc2               code2         nc2_stack
    Mnc2_n_en              sg13_lv_nmos  0.15   0.13  1   nc2_stack         en            vss
    Mnc1_n_code            sg13_lv_nmos  0.15   0.13  1   nc1               code1         nc1_stack
    Mnc1_n_en              sg13_lv_nmos  0.15   0.13  1   nc1_stack         en            vss
    Mnc0_n_code            sg13_lv_nmos  0.15   0.13  1   nc0               code0         nc0_stack
    Mnc0_n_en              sg13_lv_nmos  0.15   0.13  1   nc0_stack         en            vss
    Men_b_n                sg13_lv_nmos  0.15   0.13  1   en_b              en            vss
    Mdrive_n_base          sg13_lv_nmos  0.15   0.13  1   base_drive        en_b          vss
    Mdrive_n_bit0          sg13_lv_nmos  0.15   28    1   bit0_drive        nc0           vss
    Mdrive_n_bit1          sg13_lv_nmos  0.15   28    1   bit1_drive        nc1           vss
    Mdrive_n_seg4          sg13_lv_nmos  0.15   28    1   seg4_drive        nc4           vss
}
set logic_vdd {
    Mtie                   sg13_lv_pmos  1      0.13  1   hv_source         en            vdd
    Mnc4_p_code            sg13_lv_pmos  0.15   0.13  1   nc4               code4         vdd
    Mnc4_p_en              sg13_lv_pmos  0.15   0.13  1   nc4               en            vdd
    Mnc3_p_code            sg13_lv_pmos  0.15   0.13  1   nc3               code3         vdd
    Mnc3_p_en              sg13_lv_pmos  0.15   0.13  1   nc3               en            vdd
    Mnc2_p_code            sg13_lv_pmos  0.15   0.13  1   nc2               code2         vdd
    Mnc2_p_en              sg13_lv_pmos  0.15   0.13  1   nc2               en            vdd
    Mnc1_p_code            sg13_lv_pmos  0.15   0.13  1   nc1               code1         vdd
    Mnc1_p_en              sg13_lv_pmos  0.15   0.13  1   nc1               en            vdd
    Mnc0_p_code            sg13_lv_pmos  0.15   0.13  1   nc0               code0         vdd
    Mnc0_p_en              sg13_lv_pmos  0.15   0.13  1   nc0               en            vdd
    Men_b_p                sg13_lv_pmos  0.15   0.13  1   en_b              en            vdd
}
set logic_switch {
    Mdrive_p_base          sg13_lv_pmos  6      0.13  1   base_drive        en_b          switch_level
    Mdrive_p_bit0          sg13_lv_pmos  6      0.13  1   bit0_drive        nc0           switch_level
    Mdrive_p_bit1          sg13_lv_pmos  6      0.13  1   bit1_drive        nc1           switch_level
    Mdrive_p_seg4          sg13_lv_pmos  6      0.13  1   seg4_drive        nc4           switch_level
    Mdrive_p_seg1_nc4      sg13_lv_pmos  6      0.13  1   seg1_drive        nc4           switch_level
    Mdrive_p_seg1_nc3      sg13_lv_pmos  6      0.13  1   seg1_drive        nc3           switch_level
    Mdrive_p_seg1_nc2      sg13_lv_pmos  6      0.13  1   seg1_drive        nc2           switch_level
    Mdrive_p_seg2_nc4      sg13_lv_pmos  6      0.13  1   seg2_drive        nc4           switch_level
    Mdrive_p_seg2_nc3      sg13_lv_pmos  6      0.13  1   seg2_drive        nc3           switch_level
    Mdrive_p_seg3_nc4      sg13_lv_pmos  6      0.13  1   seg3_drive        nc4           switch_level
    Mdrive_p_seg3_nc3      sg13_lv_pmos  6      0.13  2   seg3_pstack       nc3           switch_level
    Mdrive_p_seg3_nc2      sg13_lv_pmos  6      0.13  2   seg3_drive        nc2           seg3_pstack
    Mdrive_p_seg5_nc4      sg13_lv_pmos  6      0.13  2   seg5_pstack       nc4           switch_level
    Mdrive_p_seg5_nc3      sg13_lv_pmos  6      0.13  2   seg5_drive        nc3           seg5_pstack
    Mdrive_p_seg5_nc2      sg13_lv_pmos  6      0.13  2   seg5_drive        nc2           seg5_pstack
    Mdrive_p_seg6_nc4      sg13_lv_pmos  6      0.13  2   seg6_pstack       nc4           switch_level
    Mdrive_p_seg6_nc3      sg13_lv_pmos  6      0.13  2   seg6_drive        nc3           seg6_pstack
    Mdrive_p_seg7_nc4      sg13_lv_pmos  6      0.13  3   seg7_pstack1      nc4           switch_level
    Mdrive_p_seg7_nc3      sg13_lv_pmos  6      0.13  3   seg7_pstack2      nc3           seg7_pstack1
    Mdrive_p_seg7_nc2      sg13_lv_pmos  6      0.13  3   seg7_drive        nc2           seg7_pstack2
}
# long pull-downs of the drive gates, in a row below their bus and one above
set long_up {
    Mdrive_n_seg1_nc4      sg13_lv_nmos  0.15   9.33  1   seg1_drive        nc4           seg1_stack1
    Mdrive_n_seg1_nc3      sg13_lv_nmos  0.15   9.33  1   seg1_stack1       nc3           seg1_stack2
    Mdrive_n_seg1_nc2      sg13_lv_nmos  0.15   9.33  1   seg1_stack2       nc2           vss
    Mdrive_n_seg2_nc4      sg13_lv_nmos  0.15   14    1   seg2_drive        nc4           seg2_stack
    Mdrive_n_seg2_nc3      sg13_lv_nmos  0.15   14    1   seg2_stack        nc3           vss
    Mdrive_n_seg7_nc4      sg13_lv_nmos  0.15   28    1   seg7_drive        nc4           vss
    Mdrive_n_seg7_nc3      sg13_lv_nmos  0.15   28    1   seg7_drive        nc3           vss
    Mdrive_n_seg7_nc2      sg13_lv_nmos  0.15   28    1   seg7_drive        nc2           vss
}
set long_down {
    Mdrive_n_seg3_nc4      sg13_lv_nmos  0.15   14    1   seg3_drive        nc4           seg3_stack
    Mdrive_n_seg3_nc3      sg13_lv_nmos  0.15   14    1   seg3_stack        nc3           vss
    Mdrive_n_seg3_nc2      sg13_lv_nmos  0.15   14    1   seg3_stack        nc2           vss
    Mdrive_n_seg5_nc4      sg13_lv_nmos  0.15   28    1   seg5_drive        nc4           vss
    Mdrive_n_seg5_nc3      sg13_lv_nmos  0.15   14    1   seg5_drive        nc3           seg5_stack
    Mdrive_n_seg5_nc2      sg13_lv_nmos  0.15   14    1   seg5_stack        nc2           vss
    Mdrive_n_seg6_nc4      sg13_lv_nmos  0.15   28    1   seg6_drive        nc4           vss
    Mdrive_n_seg6_nc3      sg13_lv_nmos  0.15   28    1   seg6_drive        nc3           vss
}

# Resistors: name, width, length, nets. Each is cut into segments of at most
# res_segment um, in an even count unless it is one segment.
set resistors {
    Rpmos                  1     3       pmos_gate        vbd
    Rchain_bottom          1     27.6    cascode_gate     mirror_gate
    Rlevel                 1     128     level_hv         level_switch
    Rswitch                1     7       switch_level     switch_diode
    Rsoft_base             0.5   224     base_drive       base_gate
    Rsoft_seg1             0.5   560     seg1_drive       seg1_gate
    Rsoft_seg2             0.5   560     seg2_drive       seg2_gate
    Rsoft_seg3             0.5   560     seg3_drive       seg3_gate
    Rsoft_seg4             0.5   560     seg4_drive       seg4_gate
    Rsoft_seg5             0.5   560     seg5_drive       seg5_gate
    Rsoft_seg6             0.5   560     seg6_drive       seg6_gate
    Rsoft_seg7             0.5   560     seg7_drive       seg7_gate
    Rsoft_bit0             0.5   560     bit0_drive       bit0_gate
    Rsoft_bit1             0.5   560     bit1_drive       bit1_gate
}
set res_segment 56.0
set res_space   1.0

# MIMs: plate side and count. The bypass lies over the array on the vss
# sheet, the others over the join columns with name, side, count and nets.
set bypass_side   30.0
set bypass_count  12
set decaps {
    Cpmos_gate             20    1    vdd              pmos_gate
    Cswitch                20    4    switch_level     vss
    Csoft_bit0             22    1    bit0_gate        vss
    Csoft_bit1             18    1    bit1_gate        vss
}

#-------------------------------------------------------------------------------
# Array groups
#-------------------------------------------------------------------------------
# Units of each group, and the places of the map: quads at (+-x, +-y), pairs
# on an axis at (+-x, 0) or (0, +-y), single places as they are.
set group_units {base 10 seg1 4 seg2 4 seg3 4 seg4 4 seg5 4 seg6 4 seg7 4 bit0 1 bit1 2}
set quads {
    1 1 seg1   2 1 seg2
    1 2 seg3   2 2 base
    1 3 base   2 3 seg4
    1 4 seg5   2 4 seg6
}
set pairs {
    2 0 seg7   0 2 seg7
    0 3 base   1 0 bit1
    0 4 dummy
}
set singles {
    0 0 replica   0 1 bit0   0 -1 dummy
}

#-------------------------------------------------------------------------------
# Floorplan constants
#-------------------------------------------------------------------------------
set unit_pitch 25.6
set lane_pitch 0.9
set band_top   2.0
set drain_lane {2.25 3.05}
set unit_base  3.55
set column_lanes 18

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
# Devices
#-------------------------------------------------------------------------------
# A transistor with its gates joined by the top bar, placed by its lower
# diffusion edge. Geometry comes back as a dict.
proc fet {kind w l nf x base} {
    set key $kind/$w/$l/$nf
    set long_narrow [expr {$w < 0.3 && $l >= 0.3}]
    if {![info exists ::fetcell($key)]} {
        set ::fetcell($key) [magic::gencell_makecell sg13g2::$kind w $w l $l nf $nf \
            guard 0 botc 0 topc [expr {!$long_narrow}] viagate 0 conn_gates 1]
    }
    set y [expr {$base + $w / 2.0 + 0.095}]
    place $::fetcell($key) $x $y
    set pitch [expr {$l + 0.38}]
    set bottom $base
    set top [expr {$base + $w}]
    set bar [expr {$base + $w + 0.22}]

    # Under 0.3 um the generator draws a dogbone: contact pads wider than the
    # channel, set further apart, and a gate contact of its own height. The
    # pads' Metal1 is under the minimum area, so it is lengthened downward.
    if {$w < 0.3} {
        set pitch [expr {$l + 0.44}]
        if {$l < 0.3} {
            lassign {-0.28 0.01 -0.24 -0.03 0.235} m2lo m2hi m1lo m1hi gate
        } else {
            lassign {-0.245 0.045 -0.205 0.005 0.205} m2lo m2hi m1lo m1hi gate
        }
        set bottom [expr {$y + $m2lo}]
        set top [expr {$y + $m2hi}]
        set bar [expr {$y + $gate}]

        # A long gate gets its contact drawn here, in the middle and clear of
        # the pads, which the generator's own contact would crowd.
        if {$long_narrow} {
            set bar [expr {$y + 0.38}]
            rect poly [expr {$x - 0.5}] [expr {$y - 0.025}] [expr {$x + 0.5}] [expr {$bar + 0.15}]
            rect polycont [expr {$x - 0.08}] [expr {$bar - 0.08}] [expr {$x + 0.08}] [expr {$bar + 0.08}]
        }
        for {set k 0} {$k <= $nf} {incr k} {
            set sx [expr {$x + ($k - $nf / 2.0) * $pitch}]
            rect metal1 [expr {$sx - 0.15}] [expr {$y + $m1lo - 0.2}] [expr {$sx + 0.15}] [expr {$y + $m1hi}]
        }
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    return [dict create strips $strips bottom $bottom top $top bar $bar x $x \
        centre_gate [expr {$w < 0.3 && $l >= 0.3}]]
}

proc first_strip {dev} { return [lindex [dict get $dev strips] 0] }
proc last_strip {dev}  { return [lindex [dict get $dev strips] end] }

# Strips of one parity joined to a Metal3 lane from y1 to y2
proc strip_lane {dev parity y1 y2 {x1 {}} {x2 {}}} {
    if {$x1 eq ""} { set x1 [expr {[first_strip $dev] - 0.1}] }
    if {$x2 eq ""} { set x2 [expr {[last_strip $dev] + 0.1}] }
    rect metal3 $x1 $y1 $x2 $y2
    set k 0
    foreach sx [dict get $dev strips] {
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

# Strips of one parity down on Metal2 to a band that ends at y
proc strip_band {dev parity y} {
    set k 0
    foreach sx [dict get $dev strips] {
        if {$k % 2 == $parity || $parity < 0} {
            rect metal2 [expr {$sx - 0.1}] [expr {$y - 0.4}] [expr {$sx + 0.1}] [expr {[dict get $dev bottom] + 0.2}]
        }
        incr k
    }
}

# Gate pad beside the first (left) or last (right) strip at the bar, up to
# metal top. Returns its x range.
proc gate_pad {dev top {side left}} {
    set bar [dict get $dev bar]
    if {[dict get $dev centre_gate]} {
        set sx [dict get $dev x]
        set edge $sx
    } elseif {$side eq "left"} {
        set edge [first_strip $dev]
        set sx [expr {$edge - 0.7}]
    } else {
        set edge [last_strip $dev]
        set sx [expr {$edge + 0.7}]
    }
    if {$edge != $sx} {
        rect metal1 $sx [expr {$bar - 0.08}] $edge [expr {$bar + 0.08}]
    }
    stack 1 $top [expr {$sx - 0.25}] [expr {$bar - 0.25}] [expr {$sx + 0.25}] [expr {$bar + 0.25}]
    return [list [expr {$sx - 0.25}] [expr {$sx + 0.25}]]
}

#-------------------------------------------------------------------------------
# Unit
#-------------------------------------------------------------------------------
# Mirror on the left, cascode on the right, over the vss band of the row.
# The mirror's sources fall to the band on Metal2, the drains of the cascode
# to a lane below it, and both middles rise to a lane above. The gates cross
# the cascode on Metal3 lines, which the column lanes on Metal4 tap.
proc unit_x {cx} {
    return [expr {($cx - 0.5) * $::unit_pitch}]
}

proc lane_x {cx index} {
    set x [expr {[unit_x $cx] + 8.42 + 0.25 + $index * $::lane_pitch}]
    return [list $x [expr {$x + 0.5}]]
}

proc draw_unit {cx y role} {
    global unit_base band_top drain_lane
    set ux [unit_x $cx]
    if {$role eq "replica"} {
        set specs [list $::replica_mirror $::replica_cascode]
    } else {
        set specs [list $::unit_mirror $::unit_cascode]
    }
    lassign [lindex $specs 0] w l nf
    set mirror [fet sg13_lv_nmos $w $l $nf [expr {$ux + 0.6 + $nf * ($l + 0.38) / 2.0}] [expr {$y + $unit_base}]]
    lassign [lindex $specs 1] w l nf
    set cascode [fet sg13_lv_nmos $w $l $nf [expr {$ux + 8.42 + $nf * ($l + 0.38) / 2.0}] [expr {$y + $unit_base}]]
    set band [expr {$y + $band_top}]

    if {$role eq "dummy"} {
        strip_band $mirror -1 $band
        strip_band $cascode -1 $band
        foreach dev [list $mirror $cascode] side {right left} {
            lassign [gate_pad $dev 3 $side] x1 x2
            rect metal3 $x1 [expr {$band - 0.4}] $x2 [expr {[dict get $dev bar] + 0.25}]
        }
        return {}
    }

    strip_band $mirror 0 $band
    lassign $drain_lane lo hi
    strip_lane $cascode 0 [expr {$y + $lo}] [expr {$y + $hi}]
    set bar [dict get $cascode bar]
    set middle_lo [expr {$bar + 0.5}]
    set middle_hi [expr {$bar + 1.3}]
    strip_lane $mirror 1 $middle_lo $middle_hi [expr {[first_strip $mirror] - 0.1}] [expr {[last_strip $cascode] + 0.1}]
    strip_lane $cascode 1 $middle_lo $middle_hi [expr {[first_strip $mirror] - 0.1}] [expr {[last_strip $cascode] + 0.1}]

    # cascode gate line at the bar, mirror gate line through the cascode
    set right [expr {[last_strip $cascode] + 0.1}]
    lassign [gate_pad $cascode 3 left] x1 x2
    rect metal3 $x1 [expr {$bar - 0.25}] $right [expr {$bar + 0.25}]
    set mid [expr {([dict get $cascode bottom] + [dict get $cascode top]) / 2.0}]
    lassign [gate_pad $mirror 3 right] x1 x2
    rect metal3 $x1 [expr {$mid - 0.25}] $x2 [expr {[dict get $mirror bar] + 0.25}]
    rect metal3 $x1 [expr {$mid - 0.25}] $right [expr {$mid + 0.25}]

    return [dict create drain [list [expr {$y + $lo}] [expr {$y + $hi}]] \
        gate [list [expr {$bar - 0.25}] [expr {$bar + 0.25}]] \
        mirror_gate [list [expr {$mid - 0.25}] [expr {$mid + 0.25}]] \
        middle [list $middle_lo $middle_hi]]
}

#-------------------------------------------------------------------------------
# Array map
#-------------------------------------------------------------------------------
# Columns -3 to 3 and rows -5 to 5 from the centre, the outer ring dummies
foreach {cx cy group} $quads {
    foreach sx {-1 1} {
        foreach sy {-1 1} {
            set slot([expr {$sx * $cx}],[expr {$sy * $cy}]) $group
        }
    }
}
foreach {cx cy group} $pairs {
    set slot($cx,$cy) $group
    set slot([expr {-$cx}],[expr {-$cy}]) $group
}
foreach {cx cy group} $singles {
    set slot($cx,$cy) $group
}
for {set cx -3} {$cx <= 3} {incr cx} {
    for {set cy -5} {$cy <= 5} {incr cy} {
        if {![info exists slot($cx,$cy)]} {
            set slot($cx,$cy) dummy
        }
    }
}

# count check against the groups of the schematic
foreach {group want} [concat $group_units {replica 1}] {
    set count 0
    foreach key [array names slot] {
        if {$slot($key) eq $group} { incr count }
    }
    if {$count != $want} {
        error "$group has $count units in the map, not $want"
    }
}

# Nets of a unit by terminal. Middles of one-unit groups stay in the unit.
proc unit_nets {group} {
    if {$group eq "replica"} {
        return {drain replica_hv gate switch_level mirror_gate mirror_gate}
    }
    set nets [list drain hv_source gate ${group}_gate mirror_gate mirror_gate]
    if {[dict get $::group_units $group] > 1} {
        lappend nets middle ${group}_middle
    }
    return $nets
}

# Column lanes: each net of a column gets one Metal4 lane. Middles and the
# drains rise to the channel above the array, every other net falls to the
# first bus. hv_source also falls in column 0 for the tie, and replica_top
# runs down column 0 from the replica's hv device.
for {set cx -2} {$cx <= 2} {incr cx} {
    set nets [expr {$cx == 0 ? {replica_hv replica_top} : {}}]
    for {set cy -4} {$cy <= 4} {incr cy} {
        if {$slot($cx,$cy) eq "dummy"} { continue }
        foreach {terminal net} [unit_nets $slot($cx,$cy)] {
            if {$net ni $nets} { lappend nets $net }
        }
    }
    if {[llength $nets] > $column_lanes} {
        error "column $cx needs [llength $nets] lanes"
    }
    set index 0
    foreach net $nets {
        set lane($cx,$net) [lane_x $cx $index]
        incr index
    }
}
proc lane_down {cx net} {
    return [expr {![string match *_middle $net] && $net ni {hv_source replica_hv} ||
                  ($cx == 0 && $net eq "hv_source")}]
}

#-------------------------------------------------------------------------------
# Periphery helpers
#-------------------------------------------------------------------------------
# One transistor from x with its lower diffusion edge at y. Even strips rise
# to a lane above, odd strips fall to a lane below, and every terminal
# reaches a bus on a stub: up on Metal4 to the bus above, or down on Metal2
# to the bus below. Returns the stubs as {net x1 x2 y layer} and the right
# edge.
proc periphery_fet {kind w l nf a g b x y {way up}} {
    set pitch [expr {$l + ($w < 0.3 ? 0.44 : 0.38)}]
    set first [expr {$x + 1.2}]
    set xc [expr {$first + $nf * $pitch / 2.0}]
    set dev [fet $kind $w $l $nf $xc $y]
    set last [last_strip $dev]
    set bar [dict get $dev bar]
    set bottom [dict get $dev bottom]

    set alo [expr {$bar + ([dict get $dev centre_gate] ? 0.5 : 0.35)}]
    set blo [expr {$bottom - 0.85}]
    strip_lane $dev 0 $alo [expr {$alo + 0.5}] {} [expr {$last + 1.0}]
    strip_lane $dev 1 $blo [expr {$blo + 0.5}] {} [expr {$last + 2.1}]
    set layer [expr {$way eq "up" ? 4 : 2}]
    set lo [expr {$way eq "up" ? 3 : 2}]
    lassign [gate_pad $dev $layer] x1 x2
    set stubs {}
    foreach net [list $g $a $b] x1 [list $x1 [expr {$last + 0.5}] [expr {$last + 1.6}]] \
            lane [list [expr {$bar - 0.25}] $alo $blo] pad {1 0 0} {
        set x2 [expr {$x1 + 0.5}]
        lappend stubs [list $net $x1 $x2 [expr {$way eq "up" ? $lane : $lane + 0.5}] $layer]
        if {!$pad} {
            vias $lo [expr {$lo + 1}] $x1 $lane $x2 [expr {$lane + 0.5}]
        }
    }
    return [list $stubs [expr {$last + 2.1 + 0.6}]]
}

# One resistor of series segments from x, bodies from y upward. Segments join
# head to head on Metal2, alternately below and above, so with an even count
# both terminals sit on top heads and rise on Metal2.
proc periphery_res {w length a b x y} {
    set count [expr {int(ceil($length / $::res_segment - 1e-9))}]
    if {$count > 1 && $count % 2} { incr count }
    set seg [on_grid [expr {$length / $count}]]
    set key $w/$seg
    if {![info exists ::rescell($key)]} {
        set ::rescell($key) [magic::gencell_makecell sg13g2::rppd w $w l $seg bar 0 guard 0]
    }
    set pitch [expr {$w + $::res_space}]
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
    set stubs [list [list $a [expr {$sx - 0.25}] [expr {$sx + 0.25}] [expr {$top - 0.18}] 2]]
    if {$count == 1} {
        # lone segment: the lower head steps right and climbs beside the body
        set right [expr {$sx + $w / 2.0 + 0.9}]
        rect metal2 [expr {$sx - $half}] [expr {$low - 0.18}] $right [expr {$low + 0.18}]
        lappend stubs [list $b [expr {$right - 0.5}] $right [expr {$low - 0.18}] 2]
        return [list $stubs [expr {$right + 1.2}]]
    }
    set sx [expr {$x + 0.5 + ($count - 1) * $pitch}]
    lappend stubs [list $b [expr {$sx - 0.25}] [expr {$sx + 0.25}] [expr {$top - 0.18}] 2]
    return [list $stubs [expr {$sx + $w / 2.0 + 1.2}]]
}

# Tie rail from x1 to x2 on Metal1, with its stub at the left end
proc tie_rail {diffusion contact net x1 x2 lo hi {way up}} {
    rect metal1 $x1 $lo $x2 $hi
    rect $diffusion [expr {$x1 + 0.1}] [expr {$lo + 0.1}] [expr {$x2 - 0.1}] [expr {$hi - 0.1}]
    rect $contact   [expr {$x1 + 0.2}] [expr {$lo + 0.2}] [expr {$x2 - 0.2}] [expr {$hi - 0.2}]
    if {$way eq "up"} {
        stack 1 4 $x1 $lo [expr {$x1 + 0.6}] $hi
        return [list $net $x1 [expr {$x1 + 0.6}] $lo 4]
    }
    stack 1 2 $x1 $lo [expr {$x1 + 0.6}] $hi
    return [list $net $x1 [expr {$x1 + 0.6}] $hi 2]
}

# Tracks of one bus, packed: a net's track runs from its leftmost to its
# rightmost stub (from its join column where it has one), and nets whose
# spans do not meet share a track. Returns net -> {lo hi} and the height.
proc pack_bus {stubs y_top} {
    set span [dict create]
    foreach stub $stubs {
        lassign $stub net x1 x2
        if {[info exists ::join_x($net)]} {
            set x1 [lindex $::join_x($net) 0]
        }
        if {[dict exists $span $net]} {
            lassign [dict get $span $net] a b
            set x1 [expr {min($a, $x1)}]
            set x2 [expr {max($b, $x2)}]
        }
        dict set span $net [list $x1 $x2]
    }
    set order [lsort -real -index 1 [lmap net [dict keys $span] {list $net [lindex [dict get $span $net] 0]}]]
    set ends {}
    set tracks [dict create]
    foreach item $order {
        set net [lindex $item 0]
        lassign [dict get $span $net] x1 x2
        set index -1
        for {set k 0} {$k < [llength $ends]} {incr k} {
            if {[lindex $ends $k] + 1.0 < $x1} {
                set index $k
                break
            }
        }
        if {$index < 0} {
            set index [llength $ends]
            lappend ends $x2
        } else {
            lset ends $index $x2
        }
        set hi [expr {$y_top - $index * $::lane_pitch}]
        dict set tracks $net [list [expr {$hi - 0.5}] $hi [expr {$x1 - 0.25}] [expr {$x2 + 0.25}]]
    }
    return [list $tracks [expr {[llength $ends] * $::lane_pitch}]]
}

# Draw the tracks and end the stubs from below on them
proc draw_bus {tracks stubs} {
    dict for {net track} $tracks {
        lassign $track lo hi x1 x2
        rect metal3 $x1 $lo $x2 $hi
        if {[info exists ::join_x($net)]} {
            lassign $::join_x($net) j1 j2
            vias 3 4 $j1 $lo $j2 $hi
            lappend ::join_y($net) $lo $hi
        }
    }
    foreach stub $stubs {
        lassign $stub net x1 x2 from layer
        lassign [dict get $tracks $net] lo hi
        if {$from > $hi} {
            rect metal$layer $x1 $lo $x2 $from
        } else {
            rect metal$layer $x1 $from $x2 $hi
        }
        if {$layer == 2} {
            vias 2 3 $x1 $lo $x2 $hi
        } else {
            vias 3 4 $x1 $lo $x2 $hi
        }
    }
}

load lld_dac
units microns

#===============================================================================
# Periphery rows, placed from the bottom up
#===============================================================================
# Rows from the bottom: the PMOS of the turnaround in one well, the logic
# PMOS in a vdd well and a switch_level well, the NMOS, the resistors. Each
# row has a bus of Metal3 tracks above it. Join columns on Metal4 left of
# the rows carry the nets of several buses, the ports, and vdd and vss up to
# the hv row.
proc row_nets {rows} {
    set nets {}
    foreach row $rows {
        foreach {name kind w l nf a g b} $row {
            foreach net [list $a $g $b] {
                if {$net ni $nets} { lappend nets $net }
            }
        }
    }
    return $nets
}
set res_nets {}
foreach {name w length a b} $resistors {
    lappend res_nets $a $b
}
set array_down {}
foreach key [array names lane] {
    lassign [split $key ,] cx net
    if {[lane_down $cx $net] && $net ni $array_down} { lappend array_down $net }
}
set bus_nets(pmos)  [concat [row_nets [list $pmos_row $cascode_row $sink_row]] vdd vss]
set bus_nets(logic) [concat [row_nets [list $nmos_row $logic_vdd $logic_switch]] vdd vss switch_level]
set bus_nets(long)  [concat [row_nets [list $long_up $long_down]] vss]
set bus_nets(res)   [concat $res_nets $array_down]
foreach bus {pmos logic long res} {
    foreach net [lsort -unique $bus_nets($bus)] {
        lappend seen($net) $bus
    }
}
set forced {vdd vss vbd en code0 code1 code2 code3 code4}
foreach {name side count top bottom} $decaps {
    lappend forced $top $bottom
}
set join_nets {vdd vss}
foreach net [lsort [array names seen]] {
    if {$net in $join_nets} { continue }
    if {[llength $seen($net)] > 1 || $net in $forced} {
        lappend join_nets $net
    }
}
set left_edge [expr {[unit_x -3] - 2.5}]
set column 0
foreach net $join_nets {
    set x1 [expr {$left_edge + 0.5 + $column * 0.9 + ($column > 1 ? 2.0 : 0.0)}]
    set join_x($net) [list $x1 [expr {$x1 + 0.5}]]
    incr column
}
set row_left [expr {$left_edge + [llength $join_nets] * 0.9 + 3.0}]
if {$row_left > [lindex [lane_x -2 0] 0] - 1.0} {
    error "[llength $join_nets] join columns reach the column lanes"
}

# Transistors of one row from x, their lower diffusion edges at y. Returns
# the stubs, the right edge and the tallest finger.
proc fet_row {devices x y {way up}} {
    set stubs {}
    set tallest 0.0
    foreach {name kind w l nf a g b} $devices {
        if {$kind eq "sg13_hv_nmos"} {
            set x [expr {$x + 2.0}]
        }
        lassign [periphery_fet $kind $w $l $nf $a $g $b $x $y $way] found x
        set stubs [concat $stubs $found]
        set tallest [expr {max($tallest, $w)}]
    }
    return [list $stubs $x $tallest]
}

# A row whose stubs fall to the bus below it, in segments of one well (or
# the substrate) each with its tie rail below. With draw 0 only the stubs
# are found, where periphery_fet would put them, to size the bus first.
proc down_row {segments x rail_lo draw} {
    set stubs {}
    set tallest 0.0
    foreach {devices net} $segments {
        set island $x
        if {$draw} {
            lassign [fet_row $devices [expr {$island + 1.2}] [expr {$rail_lo + 1.6}] down] found x high
            set stubs [concat $stubs $found]
            set tallest [expr {max($tallest, $high)}]
            if {$net eq "vss"} {
                lappend stubs [tie_rail psd psc $net $island $x $rail_lo [expr {$rail_lo + 0.8}] down]
            } else {
                lappend stubs [tie_rail nsd nsc $net $island $x $rail_lo [expr {$rail_lo + 0.8}] down]
                # a second rail above keeps every P+ within 20 um of a tie
                set top [expr {$rail_lo + 1.6 + $high + 1.2}]
                if {$high > 18.0} {
                    rect metal1 $island $rail_lo [expr {$island + 0.6}] [expr {$top + 0.8}]
                    tie_rail nsd nsc $net $island $x $top [expr {$top + 0.8}] down
                }
                rect nwell [expr {$island - 0.4}] [expr {$rail_lo - 0.4}] [expr {$x + 0.4}] [expr {$top + 1.2}]
            }
        } else {
            set x [expr {$x + 1.2}]
            foreach {name kind w l nf a g b} $devices {
                if {$kind eq "sg13_hv_nmos"} {
                    set x [expr {$x + 2.0}]
                }
                set first [expr {$x + 1.2}]
                set last [expr {$first + $nf * ($l + ($w < 0.3 ? 0.44 : 0.38))}]
                if {$w < 0.3 && $l >= 0.3} {
                    set centre [expr {($first + $last) / 2.0}]
                    lappend stubs [list $g [expr {$centre - 0.25}] [expr {$centre + 0.25}]]
                } else {
                    lappend stubs [list $g [expr {$first - 0.95}] [expr {$first - 0.45}]]
                }
                lappend stubs [list $a [expr {$last + 0.5}] [expr {$last + 1.0}]]
                lappend stubs [list $b [expr {$last + 1.6}] [expr {$last + 2.1}]]
                set x [expr {$last + 2.7}]
                set tallest [expr {max($tallest, $w)}]
            }
            lappend stubs [list $net $island [expr {$island + 0.6}]]
        }
        set x [expr {$x + 2.0}]
    }
    return [list $stubs $x $tallest]
}

# An up row below, its bus, and a down row above the bus. Returns the top.
proc row_pair {up_stubs bus_bottom segments} {
    lassign [down_row $segments $::row_left 0.0 0] guess
    lassign [pack_bus [concat $up_stubs $guess] 1000.0] tracks height
    set rail_lo [expr {$bus_bottom + $height + 1.2}]
    lassign [down_row $segments $::row_left $rail_lo 1] stubs right tallest
    lassign [pack_bus [concat $up_stubs $stubs] [expr {$bus_bottom + $height}]] tracks drawn
    if {$drawn > $height} {
        error "bus needs $drawn um, $height reserved"
    }
    draw_bus $tracks [concat $up_stubs $stubs]
    return [list [expr {$rail_lo + 1.6 + $tallest + 3.0}] $right]
}

# turnaround PMOS of length 4 in one well with tie rails below and above,
# their cascodes and the sink NMOS above their bus
set y 0.0
set row_bottom [expr {$y + 2.2}]
lassign [fet_row $pmos_row [expr {$row_left + 1.2}] $row_bottom] stubs x tallest
set row_right(pmos) $x
set top_rail [expr {$row_bottom + $tallest + 1.6}]
lappend stubs [tie_rail nsd nsc vdd $row_left $x $y [expr {$y + 0.8}]]
lappend stubs [tie_rail nsd nsc vdd $row_left $x $top_rail [expr {$top_rail + 0.8}]]
rect nwell [expr {$row_left - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$top_rail + 1.2}]
lassign [row_pair $stubs [expr {$top_rail + 2.0}] [list $cascode_row vdd $sink_row vss]] y row_right(cascode)

# logic NMOS with a substrate rail below, the logic PMOS above their bus
set rail_lo $y
set row_bottom [expr {$y + 2.2}]
lassign [fet_row $nmos_row [expr {$row_left + 1.2}] $row_bottom] stubs x tallest
set row_right(nmos) $x
lappend stubs [tie_rail psd psc vss $row_left $x $rail_lo [expr {$rail_lo + 0.8}]]
lassign [row_pair $stubs [expr {$row_bottom + $tallest + 1.6}] [list $logic_vdd vdd $logic_switch switch_level]] y row_right(logic)

# long pull-downs below and above their bus
set rail_lo $y
set row_bottom [expr {$y + 2.2}]
lassign [fet_row $long_up [expr {$row_left + 1.2}] $row_bottom] stubs x tallest
set row_right(long) $x
lappend stubs [tie_rail psd psc vss $row_left $x $rail_lo [expr {$rail_lo + 0.8}]]
lassign [row_pair $stubs [expr {$row_bottom + $tallest + 1.6}] [list $long_down vss]] y row_right(long_down)

# resistors
set stubs {}
set x $row_left
foreach {name w length a b} $resistors {
    lassign [periphery_res $w $length $a $b $x $y] found x
    set stubs [concat $stubs $found]
}
set row_right(res) $x
set y [expr {$y + $res_segment + 2.5}]

# first bus: the resistors from below, the column lanes from above
set above {}
foreach key [array names lane] {
    lassign [split $key ,] cx net
    if {[lane_down $cx $net]} {
        lappend above [list $net {*}$lane($key) 0 0]
    }
}
lassign [pack_bus [concat $stubs $above] [expr {$y + 1000.0}]] tracks height
lassign [pack_bus [concat $stubs $above] [expr {$y + $height}]] tracks height
draw_bus $tracks $stubs
foreach item $above {
    lassign $item net x1 x2
    lassign [dict get $tracks $net] lo hi
    vias 3 4 $x1 $lo $x2 $hi
}
set bus1 $tracks
set y [expr {$y + $height + 1.0}]

#===============================================================================
# Unit array
#===============================================================================
set array_bottom $y
set row_pitch [expr {$unit_base + [lindex $unit_cascode 0] + 0.22 + 1.3 + 0.3}]
for {set cy -5} {$cy <= 5} {incr cy} {
    set row_y [expr {$array_bottom + ($cy + 5) * $row_pitch}]

    # vss band with its substrate ties, lifted to Metal5 beside each cascode
    set x1 [unit_x -3]
    set x2 [unit_x 4]
    stack 1 3 $x1 $row_y $x2 [expr {$row_y + $band_top}]
    rect psd $x1 [expr {$row_y + 0.4}] $x2 [expr {$row_y + 1.6}]
    rect psc [expr {$x1 + 0.2}] [expr {$row_y + 0.55}] [expr {$x2 - 0.2}] [expr {$row_y + 1.45}]
    for {set cx -3} {$cx <= 3} {incr cx} {
        set ux [unit_x $cx]
        stack 3 5 [expr {$ux + 0.2}] [expr {$row_y + 0.1}] [expr {$ux + 8.2}] [expr {$row_y + 1.9}]
    }

    for {set cx -3} {$cx <= 3} {incr cx} {
        set group $slot($cx,$cy)
        if {$group eq "dummy"} {
            draw_unit $cx $row_y dummy
            continue
        }
        set taps [draw_unit $cx $row_y [expr {$group eq "replica" ? "replica" : "active"}]]
        foreach {terminal net} [unit_nets $group] {
            lassign $lane($cx,$net) x1 x2
            lassign [dict get $taps $terminal] lo hi
            vias 3 4 $x1 $lo $x2 $hi
            lappend lane_y($cx,$net) $lo $hi
        }
    }
}
set array_top [expr {$array_bottom + 11 * $row_pitch}]

#===============================================================================
# Channel above the array and hv row
#===============================================================================
# The middles and hv_source meet on Metal3 tracks above the array.
set channel_nets {hv_source}
foreach key [array names lane] {
    lassign [split $key ,] cx net
    if {[string match *_middle $net] && $net ni $channel_nets} {
        lappend channel_nets $net
    }
}
set y [expr {$array_top + 0.5}]
foreach net $channel_nets {
    set xs {}
    for {set cx -2} {$cx <= 2} {incr cx} {
        if {[info exists lane($cx,$net)]} {
            lappend xs {*}$lane($cx,$net)
            vias 3 4 {*}[lindex $lane($cx,$net) 0] $y {*}[lindex $lane($cx,$net) 1] [expr {$y + 0.5}]
            lappend lane_y($cx,$net) $y [expr {$y + 0.5}]
        }
    }
    set xs [lsort -real $xs]
    rect metal3 [lindex $xs 0] $y [lindex $xs end] [expr {$y + 0.5}]
    set y [expr {$y + $lane_pitch}]
}

# hv devices in one row, each in halves mirrored about the vertical axis:
# the replica's on the axis, the main cascode outside it. Sources fall to a
# lane below the row, drains rise to a lane above, and the gates take vdd
# lines on Metal3 at their bars. A half of the main cascode is drawn as the
# parts of hv_split, from the axis outward, with a substrate tie from rail
# to rail in each gap between parts: the rails alone are 30 um from the
# middle of its fingers, and no part of N+ Activ may lie more than 20 um
# from a tie (LU.b). The end parts are narrower, as they have a tie on one
# side only; the farthest part of them lies 18 um from a tie (make latchup).
set hv_gap 3.0
set hv_split {{4} {16 20 20 16}}
set hv_rail_lo [expr {$y + 0.3}]
set source_lo [expr {$hv_rail_lo + 1.2}]
set source_hi [expr {$source_lo + 0.9}]
set hv_base [expr {$source_hi + 0.5}]
set offset 0.0
set hv_parts {}
foreach {spec split source drain} [list $hv_replica [lindex $hv_split 0] replica_hv replica_top \
                                         $hv_main [lindex $hv_split 1] hv_source isink] {
    lassign $spec w l nf
    if {2 * [tcl::mathop::+ {*}$split] != $nf} {
        error "hv parts $split do not make half of $nf fingers"
    }
    set start $offset
    foreach side {-1 1} {
        set offset $start
        set devs {}
        foreach fingers $split {
            set width [expr {$fingers * ($l + 0.38) + 0.3}]
            set x [expr {$side * ($offset + $hv_gap / 2.0 + $width / 2.0)}]
            lappend devs [fet sg13_hv_nmos $w $l $fingers $x $hv_base]
            set offset [expr {$offset + $width + $hv_gap}]
        }
        if {$side < 0} { set devs [lreverse $devs] }
        lappend hv_parts [list $devs $source $drain]
    }
}
set hv_x [expr {$offset + 1.0}]

# Each half's lanes run across its gaps. A tie sits 1.25 um right of the
# last strip of the part on its left, 0.7 um clear of that strip's Metal1
# and of the gate pad of the part on its right.
set gate_lines {}
set hv_ties {}
foreach part $hv_parts {
    lassign $part devs source drain
    set x1 [expr {[first_strip [lindex $devs 0]] - 0.1}]
    set x2 [expr {[last_strip [lindex $devs end]] + 0.1}]
    set bar [dict get [lindex $devs 0] bar]
    foreach dev $devs {
        strip_lane $dev 1 $source_lo $source_hi $x1 $x2
        gate_pad $dev 3
        strip_lane $dev 0 [expr {$bar + 0.55}] [expr {$bar + 1.45}] $x1 $x2
    }
    foreach dev [lrange $devs 0 end-1] {
        lappend hv_ties [expr {[last_strip $dev] + 1.25}]
    }
    set source_span($source,[expr {$x1 < 0}]) [list $x1 $x2]
    lappend gate_lines $bar
    lappend hv_drain($drain) [list $x1 [expr {$bar + 0.55}] $x2 [expr {$bar + 1.45}]]
}
set hv_top [expr {[tcl::mathfunc::max {*}$gate_lines] + 3.0}]

# vdd lines across the row at each bar height, to the vdd join column
lassign $join_x(vdd) j1 j2
foreach bar [lsort -unique -real $gate_lines] {
    rect metal3 $j1 [expr {$bar - 0.25}] $hv_x [expr {$bar + 0.25}]
    vias 3 4 $j1 [expr {$bar - 0.25}] $j2 [expr {$bar + 0.25}]
    lappend join_y(vdd) [expr {$bar - 0.25}] [expr {$bar + 0.25}]
}

# source lanes meet the column lanes
foreach key [array names source_span] {
    lassign [split $key ,] net side
    lassign $source_span($key) s1 s2
    for {set cx -2} {$cx <= 2} {incr cx} {
        if {![info exists lane($cx,$net)]} { continue }
        lassign $lane($cx,$net) x1 x2
        if {$x1 > $s1 && $x2 < $s2} {
            vias 3 4 $x1 $source_lo $x2 $source_hi
            lappend lane_y($cx,$net) $source_lo $source_hi
        }
    }
}

# the replica's drain falls down column 0
foreach box $hv_drain(replica_top) {
    lassign $box d1 dlo d2 dhi
    lassign $lane(0,replica_top) x1 x2
    if {$x1 > $d1 && $x2 < $d2} {
        vias 3 4 $x1 $dlo $x2 $dhi
        lappend lane_y(0,replica_top) $dlo $dhi
    }
}
lassign $hv_drain(replica_top) left right
rect metal3 [lindex $left 0] [lindex $left 1] [lindex $right 2] [lindex $left 3]
rect metal3 [lindex $source_span(replica_hv,1) 0] $source_lo [lindex $source_span(replica_hv,0) 1] $source_hi

# isink: drain lanes lifted to Metal5, which rises over the row in strips
# of 20 um under the TopMetal1 straps of the bypass
foreach box $hv_drain(isink) {
    lassign $box d1 dlo d2 dhi
    stack 3 5 $d1 $dlo $d2 $dhi
}

# substrate rails below and above the row, to the vss join column, and the
# ties between them
lassign $join_x(vss) j1 j2
foreach lo [list $hv_rail_lo [expr {$hv_top - 1.2}]] {
    set hi [expr {$lo + 0.8}]
    rect metal1 $j1 $lo $hv_x $hi
    rect psd [expr {-$hv_x + 0.2}] [expr {$lo + 0.1}] [expr {$hv_x - 0.2}] [expr {$hi - 0.1}]
    rect psc [expr {-$hv_x + 0.3}] [expr {$lo + 0.2}] [expr {$hv_x - 0.3}] [expr {$hi - 0.2}]
    stack 1 4 $j1 $lo $j2 $hi
    lappend join_y(vss) $lo $hi
}
set rail_top [expr {$hv_top - 0.4}]
foreach x $hv_ties {
    rect metal1 [expr {$x - 0.4}] $hv_rail_lo [expr {$x + 0.4}] $rail_top
    rect psd [expr {$x - 0.3}] [expr {$hv_rail_lo + 0.1}] [expr {$x + 0.3}] [expr {$rail_top - 0.1}]
    rect psc [expr {$x - 0.2}] [expr {$hv_rail_lo + 0.2}] [expr {$x + 0.2}] [expr {$rail_top - 0.2}]
}

#===============================================================================
# Lanes and join columns
#===============================================================================
foreach key [array names lane] {
    lassign [split $key ,] cx net
    lassign $lane($key) x1 x2
    set ys $lane_y($key)
    if {[lane_down $cx $net]} {
        lappend ys {*}[lrange [dict get $bus1 $net] 0 1]
    }
    set ys [lsort -real $ys]
    rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]
}
foreach net [array names join_x] {
    lassign $join_x($net) x1 x2
    set ys [lsort -real $join_y($net)]
    rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]
}

#===============================================================================
# vss sheet and capacitors
#===============================================================================
# Metal5 over the array is the vss sheet: a strip over every two rows, split
# in the middle of a row, from the vss join column to the right edge and
# labelled at both ends, so that the top level feeds it from both sides. The
# bypass plates lie on it.
#
# Source drop at code 31, at the kit's worst sheet values and 20 ohm a cut,
# solved as a ladder of each strip pair of rows:
#   Metal5 strip   24.2 um high, 0.103 ohm/sq        0.0043 ohm/um
#   band           Metal1 to Metal3 stacked, 2 um    0.019 ohm/um
#   lift           48 Via3 and 48 Via4 a unit        0.83 ohm
#   mirror sources three Metal2 strips to the band   0.31 ohm
# With 193.5 uA a unit and 93.6 uA in the replica, the unit sources sit
# 0.21 to 0.37 mV above the feeds and the replica's 0.28 mV, so the worst
# unit differs from the replica by 0.09 mV.
set right_edge [expr {max($hv_x, [unit_x 4]) + 1.0}]
foreach {row right} [array get row_right] {
    set right_edge [expr {max($right_edge, $right + 1.0)}]
}
lassign $join_x(vss) j1 j2
set strips {}
for {set row 0} {$row < 11} {incr row 2} {
    set lo [expr {max($array_bottom, $array_bottom + ($row - 0.5) * $row_pitch + 1.0)}]
    set hi [expr {min($array_top, $array_bottom + ($row + 1.5) * $row_pitch - 1.0)}]
    rect metal5 [expr {$j1 - 0.5}] $lo $right_edge $hi
    vias 4 5 $j1 [expr {$lo + 0.5}] $j2 [expr {$hi - 0.5}]
    lappend join_y(vss) [expr {$lo + 0.5}] [expr {$hi - 0.5}]
    lappend strips [list $lo $hi]
}
lassign $join_x(vss) x1 x2
set ys [lsort -real $join_y(vss)]
rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]

# bypass plates over the array, their upper plates joined on TopMetal1 and
# carried up to the isink plates of the hv row
set bypass_cell [magic::gencell_makecell sg13g2::cap_cmim w $bypass_side l $bypass_side]
set mim_pitch [expr {$bypass_side + 2.0}]
set columns [expr {int(([unit_x 4] - [unit_x -3]) / $mim_pitch)}]
set grid_x [expr {-$columns * $mim_pitch / 2.0}]
set placed 0
for {set row 0} {$placed < $bypass_count} {incr row} {
    for {set col 0} {$col < $columns && $placed < $bypass_count} {incr col} {
        set xc [expr {$grid_x + ($col + 0.5) * $mim_pitch}]
        set yc [expr {$array_top - ($row + 0.5) * $mim_pitch}]
        place $bypass_cell $xc $yc
        incr placed
    }
}
# TopMetal1 wider than 30 um needs slits where no plate lies under it, so
# the sheet of a part-filled last row ends over its last plate.
set full_rows [expr {$bypass_count / $columns}]
set last_row [expr {$bypass_count % $columns}]
set plate_bottom [expr {$array_top - $full_rows * $mim_pitch}]
rect metal6 [expr {$grid_x + 1.0}] [expr {$plate_bottom + 1.0}] [expr {-$grid_x - 1.0}] [expr {$array_top - 1.0}]
if {$last_row} {
    rect metal6 [expr {$grid_x + 1.0}] [expr {$plate_bottom - $mim_pitch + 1.0}] \
                [expr {$grid_x + $last_row * $mim_pitch - 1.0}] [expr {$plate_bottom + 1.0}]
}
for {set col 0} {$col < $columns} {incr col} {
    set xc [expr {$grid_x + ($col + 0.5) * $mim_pitch}]
    rect metal6 [expr {$xc - 10.0}] [expr {$array_top - 2.0}] [expr {$xc + 10.0}] $hv_top
    foreach box $hv_drain(isink) {
        lassign $box d1 dlo d2 dhi
        if {$d1 < $xc - 10.0 && $d2 > $xc + 10.0} {
            rect metal5 [expr {$xc - 10.0}] $hv_base [expr {$xc + 10.0}] $hv_top
            vias 5 6 [expr {$xc - 10.0}] $hv_base [expr {$xc + 10.0}] $hv_top
        }
    }
}
port_label isink metal6 -5.0 [expr {$hv_top - 4.0}] 5.0 [expr {$hv_top - 1.0}] 3

# decouplings over the join columns: the lower plate reaches its column on
# Metal5, the upper plate a Metal5 island on TopMetal1 over its own column
set y [expr {$array_bottom - 6.0}]
set plates {}
foreach {name side count top bottom} $decaps {
    lappend plates {*}[lrepeat $count [list $side $top $bottom]]
}
foreach plate $plates {
    lassign $plate side top bottom
    set cell [magic::gencell_makecell sg13g2::cap_cmim w $side l $side]
    set xc [expr {$left_edge + $side / 2.0 + 0.5}]
    set yc [expr {$y - $side / 2.0}]
    place $cell $xc $yc
    lassign $join_x($bottom) x1 x2
    rect metal5 [expr {min($x1 - 0.7, $xc)}] [expr {$yc - 1.5}] [expr {max($x2 + 0.7, $xc)}] [expr {$yc + 1.5}]
    vias 4 5 $x1 [expr {$yc - 1.5}] $x2 [expr {$yc + 1.5}]
    lappend join_y($bottom) [expr {$yc - 1.5}] [expr {$yc + 1.5}]
    lassign $join_x($top) x1 x2
    set lo [expr {$yc + $side / 2.0 + 1.5}]
    set hi [expr {$lo + 3.0}]
    rect metal5 [expr {$x1 - 0.7}] $lo [expr {$x2 + 0.7}] $hi
    vias 4 5 $x1 $lo $x2 $hi
    vias 5 6 [expr {$x1 - 0.7}] $lo [expr {$x2 + 0.7}] $hi
    rect metal6 [expr {$xc - $side / 2.0 + 0.5}] [expr {$yc - $side / 2.0 + 0.5}] [expr {$xc + $side / 2.0 - 0.5}] $hi
    rect metal6 [expr {min($x1 - 0.7, $xc)}] $lo [expr {max($x2 + 0.7, $xc)}] $hi
    lappend join_y($top) $lo $hi
    set y [expr {$y - $side - 6.0}]
}
if {$y < -6.0} {
    error "decouplings reach [expr {$y + 6.0}] um, below the periphery"
}
foreach net [array names join_x] {
    lassign $join_x($net) x1 x2
    set ys [lsort -real $join_y($net)]
    rect metal4 $x1 [lindex $ys 0] $x2 [lindex $ys end]
}

#===============================================================================
# Ports
#===============================================================================
set index 1
foreach net {vdd vss isink vbd en code4 code3 code2 code1 code0} {
    if {$net eq "vss"} {
        lassign [lindex $strips 0] lo hi
        port_label vss metal5 [expr {$j1 - 0.5}] $lo [expr {$j1 + 2.5}] $hi $index
        box values [on_grid [expr {$right_edge - 3.0}]] [on_grid $lo] [on_grid $right_edge] [on_grid $hi]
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
puts "lld_dac bbox [box values] array $array_bottom $array_top hv $hv_base $hv_top"
file mkdir build/layout
gds write build/layout/lld_dac.gds
quit -noprompt
