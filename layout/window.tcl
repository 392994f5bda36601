# ==============================================================================
# window.tcl                four-stage sampling window, Magic layout
# ==============================================================================

# ------------------------------------------------------------------------------
# Entry state
# ------------------------------------------------------------------------------
set saved_units [lindex [units] 0]
set saved_snap  [snap]
set saved_drc   [drc status]
units microns
snap internal
drc off

set out_dir [expr {[info exists ::env(LAYOUT_DIR)] ? $::env(LAYOUT_DIR) : "build/layout"}]
set saved_dir [pwd]
file mkdir $out_dir
cd $out_dir

# ------------------------------------------------------------------------------
# Rules from the technology
# ------------------------------------------------------------------------------
set m1_width  [tech drc width m1]
set m1_space  [tech drc spacing m1 m1]
set m2_width  [tech drc width m2]
set m2_space  [tech drc spacing m2 m2]
set via_size  [tech drc width via2]
set poly_diff [tech drc spacing poly pdiff]
set well_over [tech drc surround pdiff nwell]
set via5_size [tech drc width via5]

# ------------------------------------------------------------------------------
# Drawn values (um) and the rule each comes from
# ------------------------------------------------------------------------------
set contact      0.16   ;# Cnt.a
set diff_over    0.07   ;# Activ beyond Cnt, Cnt.c
set gate_clear   0.22   ;# lane to gate edge: contact half, Cnt.c, Gat.e 0.07
set break_pitch  0.60   ;# S/D lane to S/D lane across a diffusion break, Act.b 0.21
set endcap       0.18   ;# poly beyond Activ, Gat.c
set head_half    0.15   ;# poly around a poly contact, Cnt.d 0.07
set strip_half   0.15   ;# contact metal half width, as the kit's generator draws it
set via_end      0.05   ;# metal end beyond a via, M1.c1 to M4.c1
set track_half   0.13   ;# M1 track, via1 enclosure V1.c
set track_pitch  0.52   ;# M2 stub ends of two nets in one lane stay M2.b apart
set channel_end  0.35   ;# diffusion edge to the nearest track, Cnt.f 0.14 with M1.b
set track_gap    0.30   ;# two segments on one track, M1.b 0.18
set stub_min     0.72   ;# shortest M2 or M3 piece, M2.d 0.144 um2 at 0.2 width
set rail_width   0.50
set tap_inset    0.10   ;# tap Activ inside its rail
set tap_pitch    0.50   ;# tap contacts along a rail, Cnt.b 0.18
set row_space    0.35   ;# widest device to its rail, endcap and tap spacing
set well_top     0.20   ;# NWell above the vdd rail, NW.e 0.24 past the tap Activ
set edge_margin  1.25   ;# cell edge to the first lane, room for the pin pads
set pad_inset    0.55   ;# pin via stack from the cell edge
set pad_length   0.90   ;# horizontal M3 pin pad, two via3 places on it
set mag_unit     0.005  ;# internal unit of the generated .mag files
set cell_gap     1.20   ;# tap cell to tap cell in a row, rails bridged across
set row_gap      1.00   ;# clock row vdd rail to data row vss rail
set loop_trim_p  5.30   ;# clock hop loop depths below the data hop length,
set loop_trim_n  5.00   ;# for the nets from the p pin and from the n pin
set tap_trim_p   3.47   ;# data tap plate length on a tp and on a tn tap, tuned
set tap_trim_n   4.19   ;# on extraction
set plate_clear  0.30   ;# plate to the bias track and to the stage cell
set spare_trim_d 4.25   ;# M3 up from the spare tn pad of a straight cell, in
set spare_trim_c 2.78   ;# the data row and in the clock row
set leg_p        2.85   ;# hop via3 on an M3 run inward from the p pin pad
set leg_n        1.25   ;# hop via3 on an M3 run inward from the n pin pad
set split_p      6.60   ;# data hops step apart in the cell margins, against p to n
set split_n      1.00   ;# coupling
set data_cross   10.75  ;# data hop crossing beyond the output cell edge
set cross_step   0.50   ;# M4 jog to jog in a crossing, M4.b with margin
set loop_space   0.60   ;# M4 level to level in a clock hop crossing, M4.b with margin
set strap_pitch  0.45   ;# M2 straps in a cell gap, M2.b 0.21
set order_trials 200    ;# track assignment orders tried for each cell
set order_seed   1

set mirror_trials   2000   ;# tap cell orders, searched for p and n neighbours alike
set critical_weight 4.0    ;# mirror skew beside a ramp or pin net

set cap_units    4      ;# vbn decoupling, cap_cmim w = l = 25u
set cap_side     25.0
set cap_space    8.00   ;# MIM unit to unit, room for the top plate tab
set cap_clear    2.50   ;# lowest hop loop to the MIM cell
set tab_width    2.00   ;# top plate tab on TopMetal1, above TM1.a 1.64
set tab_reach    3.40   ;# tab end beyond the Metal5 plate, for its own Metal5 island
set island_half  0.70   ;# Metal5 island under the tab via, TV1 enclosure with margin
set island_drop  1.50   ;# via4 below the tab via on the island
set plate_via    5.00   ;# bottom plate via4 above the plate centre, past the MIM

# ------------------------------------------------------------------------------
# Shapes
# ------------------------------------------------------------------------------
proc open_cell {name} {
    load $name
    select clear
    set ::current_cell $name
}

proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] \
        [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via {layer x y} { square $layer $x $y $::via_size }

proc hwire {layer y x1 x2} {
    set half [expr {$::m2_width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$::m2_width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# port label on a piece of its own wire
proc mark {layer x y name} {
    rect $layer [expr {$x - 0.36}] [expr {$y - 0.1}] [expr {$x + 0.36}] [expr {$y + 0.1}]
    label $name c $layer
    port make
}

proc option {options key default} {
    return [expr {[dict exists $options $key] ? [dict get $options $key] : $default}]
}

# ------------------------------------------------------------------------------
# Lane cell
# ------------------------------------------------------------------------------
# A cell is one list of lanes from left to right. An S/D lane is "pnet/nnet"
# ("-" where a row has no diffusion), a gate lane is {g net wp wn lp ln} and
# "|" breaks both diffusions. The pmos row sits on the channel's top edge and
# the nmos row on its bottom edge. Every gate gets its poly contact on its net's
# M1 track, and S/D contacts reach their tracks on M2 stubs in their own lane.
proc lane_cell {name lanes options} {
    open_cell $name
    set frame [option $options frame {}]

    # lane positions
    set elements {}
    set x $::edge_margin
    foreach token $lanes {
        if {$token eq "|"} {
            set x [expr {$x + $::break_pitch}]
            lappend elements [list break]
        } elseif {[lindex $token 0] eq "g"} {
            lassign $token - net wp wn lp ln
            if {$ln eq ""} { set ln $lp }
            set half [expr {max($lp, $ln) / 2.0 + $::gate_clear}]
            set gx [expr {$x + $half}]
            set x [expr {$gx + $half}]
            lappend elements [list gate $gx $net $wp $wn $lp $ln]
        } else {
            lassign [split $token /] pnet nnet
            lappend elements [list sd $x $pnet $nnet]
        }
    }
    set width [expr {$x + $::edge_margin}]

    # row heights
    set wp_max [option $frame wp 0.0]
    set wn_max [option $frame wn 0.0]
    foreach element $elements {
        if {[lindex $element 0] eq "gate"} {
            set wp_max [expr {max($wp_max, [lindex $element 3])}]
            set wn_max [expr {max($wn_max, [lindex $element 4])}]
        }
    }

    # terminals of every net
    set terminals [dict create]
    foreach element $elements {
        switch [lindex $element 0] {
            gate { dict lappend terminals [lindex $element 2] [lindex $element 1] }
            sd {
                lassign $element - sx pnet nnet
                foreach net [lsort -unique [list $pnet $nnet]] {
                    if {$net ni {- vdd vss}} { dict lappend terminals $net $sx }
                }
            }
        }
    }
    set gate_nets {}
    foreach element $elements {
        if {[lindex $element 0] eq "gate"} { lappend gate_nets [lindex $element 2] }
    }
    set left    [option $options left {}]
    set right   [option $options right {}]
    set through [option $options through {}]
    set spans [dict create]
    dict for {net xs} $terminals {
        if {[llength $xs] > 1 || $net in $gate_nets || $net in $left || $net in $right} {
            set x1 [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
            set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
            if {$net in $left}  { set x1 0.0 }
            if {$net in $right} { set x2 $width }
            dict set spans $net [list $x1 $x2]
        }
    }
    foreach net $through { dict set spans $net [list 0.0 $width] }

    # matched nets run the union of their spans, so each crosses the same lanes
    foreach group [option $options matched {}] {
        set x1 [tcl::mathfunc::min {*}[lmap net $group {lindex [dict get $spans $net] 0}]]
        set x2 [tcl::mathfunc::max {*}[lmap net $group {lindex [dict get $spans $net] 1}]]
        foreach net $group { dict set spans $net [list $x1 $x2] }
    }

    # track groups: nets that share a track, and which must lie above which
    set group_of [dict create]
    dict for {net span} $spans { dict set group_of $net $net }
    foreach pair [option $options shared {}] {
        foreach net $pair { if {[dict exists $group_of $net]} { dict set group_of $net [join $pair +] } }
    }
    set members [dict create]
    dict for {net group} $group_of { dict lappend members $group $net }
    set below [dict create]
    dict for {group nets} $members { dict set below $group {} }
    set apart [dict create]
    foreach pair [option $options above {}] {
        lassign $pair upper lower gap
        set upper [dict get $group_of $upper]
        set lower [dict get $group_of $lower]
        dict lappend below $upper $lower
        if {$gap ne ""} { dict set apart $upper/$lower $gap }
    }
    foreach element $elements {
        if {[lindex $element 0] ne "sd"} { continue }
        lassign $element - sx pnet nnet
        if {$pnet ne $nnet && [dict exists $spans $pnet] && [dict exists $spans $nnet]} {
            dict lappend below [dict get $group_of $pnet] [dict get $group_of $nnet]
        }
    }

    # track assignment: each group on the lowest free track above the groups
    # that must lie below it, tried in a bounded number of seeded orders
    set fixed [option $options fixed {}]
    set critical [option $options critical {}]
    set mirror [option $options mirror {}]
    set trials [option $options trials $::order_trials]
    set top [lsort -unique [lmap net [option $options top {}] {dict get $group_of $net}]]
    set searched [dict remove $members {*}$top]
    set order [lsort -command [list span_order $spans $searched] [dict keys $searched]]
    expr {srand($::order_seed)}
    set best {}
    for {set trial 0} {$trial < $trials} {incr trial} {
        set index_of [assign_tracks $order $searched $spans $below $apart $fixed $group_of]
        set used [expr {[tcl::mathfunc::max {*}[dict values $index_of]] + 1}]
        set side [side_run $index_of $searched $spans $critical]
        set skew [mirror_run $index_of $searched $spans $mirror $critical]
        if {$best eq "" || $used < $best_used || ($used == $best_used && $skew < $best_skew - 0.01)
                || ($used == $best_used && abs($skew - $best_skew) <= 0.01 && $side < $best_side)} {
            set best $index_of; set best_used $used; set best_side $side; set best_skew $skew
        }
        set order [lsort -command shuffle_order $order]
    }

    # nets named top go on tracks of their own above the searched ones
    foreach group $top {
        dict set best $group $best_used
        incr best_used
    }
    if {$mirror ne ""} {
        set listing [lmap group [lsort -command [list by_track $best] [dict keys $best]] {list [dict get $best $group] $group}]
        puts "$name tracks $best_used, mirror skew [format %.2f $best_skew] um: [join $listing {, }]"
    }
    set index_of $best
    set tracks [expr {max([tcl::mathfunc::max {*}[dict values $index_of]] + 1, [option $frame tracks 0])}]

    # vertical positions
    set y_nb [expr {$::rail_width + $::row_space}]
    set y_nt [expr {$y_nb + $wn_max}]
    set y_pb [expr {$y_nt + 2.0 * $::channel_end + ($tracks - 1) * $::track_pitch}]
    set y_pt [expr {$y_pb + $wp_max}]
    set y_rail [expr {$y_pt + $::row_space}]
    set height [expr {$y_rail + $::rail_width}]
    set track_y [dict create]
    dict for {net group} $group_of {
        dict set track_y $net [expr {$y_nt + $::channel_end + [dict get $index_of $group] * $::track_pitch}]
    }

    # rails, taps, well
    rect m1 0 0 $width $::rail_width
    rect m1 0 $y_rail $width $height
    set tap_x1 [expr {$::tap_inset * 2.0}]
    set tap_x2 [expr {$width - $::tap_inset * 2.0}]
    rect psubdiff $tap_x1 $::tap_inset $tap_x2 [expr {$::rail_width - $::tap_inset}]
    rect nsubdiff $tap_x1 [expr {$y_rail + $::tap_inset}] $tap_x2 [expr {$height - $::tap_inset}]
    for {set tx [expr {$tap_x1 + 0.25}]} {$tx < $tap_x2 - 0.2} {set tx [expr {$tx + $::tap_pitch}]} {
        square psubdiffcont $tx [expr {$::rail_width / 2.0}] $::contact
        square nsubdiffcont $tx [expr {$y_rail + $::rail_width / 2.0}] $::contact
    }
    rect nwell 0 [expr {$y_pb - $::well_over}] $width [expr {$height + $::well_top}]

    # diffusion under gates
    foreach element $elements {
        if {[lindex $element 0] ne "gate"} { continue }
        lassign $element - gx net wp wn lp ln
        if {$wp > 0} { rect pdiff [expr {$gx - $lp / 2.0}] $y_pb [expr {$gx + $lp / 2.0}] [expr {$y_pb + $wp}] }
        if {$wn > 0} { rect ndiff [expr {$gx - $ln / 2.0}] [expr {$y_nt - $wn}] [expr {$gx + $ln / 2.0}] $y_nt }
    }

    # S/D regions, contacts and their stubs
    set count [llength $elements]
    for {set i 0} {$i < $count} {incr i} {
        set element [lindex $elements $i]
        if {[lindex $element 0] ne "sd"} { continue }
        lassign $element - sx pnet nnet
        set left_gate  [expr {$i > 0 ? [lindex $elements [expr {$i - 1}]] : {}}]
        set right_gate [expr {$i < $count - 1 ? [lindex $elements [expr {$i + 1}]] : {}}]
        set vias [dict create]
        foreach row {p n} net [list $pnet $nnet] {
            if {$net eq "-"} { continue }
            set sign [expr {$row eq "p" ? 1 : -1}]
            set edge [expr {$row eq "p" ? $y_pb : $y_nt}]
            set column [expr {$row eq "p" ? 3 : 4}]
            set wl 0.0; set wr 0.0; set xl [expr {$sx - 0.15}]; set xr [expr {$sx + 0.15}]
            set ll 0.0; set lr 0.0
            if {[lindex $left_gate 0] eq "gate"} {
                set wl [lindex $left_gate $column]
                set ll [lindex $left_gate [expr {$column + 2}]]
                if {$wl > 0} { set xl [expr {[lindex $left_gate 1] + $ll / 2.0}] }
            }
            if {[lindex $right_gate 0] eq "gate"} {
                set wr [lindex $right_gate $column]
                set lr [lindex $right_gate [expr {$column + 2}]]
                if {$wr > 0} { set xr [expr {[lindex $right_gate 1] - $lr / 2.0}] }
            }
            if {$wl == 0 && $wr == 0} { error "$name: S/D lane $pnet/$nnet has no device" }
            set layer [expr {$row eq "p" ? "pdiff" : "ndiff"}]
            set contact_layer [expr {$row eq "p" ? "pdiffc" : "ndiffc"}]
            set low  [expr {($wl > 0 && $wr > 0) ? min($wl, $wr) : max($wl, $wr)}]
            set high [expr {max($wl, $wr)}]
            rect $layer $xl $edge $xr [expr {$edge + $sign * $low}]
            if {$high > $low} {
                # the taller part keeps Gat.e clear of the shorter gate's poly
                if {$wl > $wr} {
                    set xs [expr {$xr - $::poly_diff}]
                    rect $layer $xl $edge $xs [expr {$edge + $sign * $high}]
                } else {
                    set xs [expr {$xl + $::poly_diff}]
                    rect $layer $xs $edge $xr [expr {$edge + $sign * $high}]
                }
            }
            set c1 [expr {$edge + $sign * $::diff_over}]
            set c2 [expr {$edge + $sign * ($high - $::diff_over)}]
            rect $contact_layer [expr {$sx - $::contact / 2.0}] $c1 [expr {$sx + $::contact / 2.0}] $c2
            set supply [expr {$row eq "p" ? "vdd" : "vss"}]
            if {$net eq $supply} {
                set rail_edge [expr {$row eq "p" ? $y_rail : $::rail_width}]
                rect m1 [expr {$sx - $::strip_half}] $c1 [expr {$sx + $::strip_half}] $rail_edge
                continue
            }
            rect m1 [expr {$sx - $::strip_half}] $edge [expr {$sx + $::strip_half}] $c2
            if {[dict exists $spans $net] || $pnet eq $nnet} {
                set vy [expr {$edge + $sign * ($::diff_over + $::via_size / 2.0)}]
                via via1 $sx $vy
                dict set vias $row [list $net $vy $sign]
            }
        }
        draw_stubs $sx $vias $pnet $nnet $spans $track_y
    }

    # poly, gate contacts on their tracks
    foreach element $elements {
        if {[lindex $element 0] ne "gate"} { continue }
        lassign $element - gx net wp wn lp ln
        set ty [dict get $track_y $net]
        set top    [expr {$wp > 0 ? $y_pb + $wp + $::endcap : $ty + $::head_half}]
        set bottom [expr {$wn > 0 ? $y_nt - $wn - $::endcap : $ty - $::head_half}]
        if {$wp > 0} { rect poly [expr {$gx - $lp / 2.0}] $ty [expr {$gx + $lp / 2.0}] $top }
        if {$wn > 0} { rect poly [expr {$gx - $ln / 2.0}] $bottom [expr {$gx + $ln / 2.0}] $ty }
        set head [expr {max($::head_half, max($wp > 0 ? $lp : 0, $wn > 0 ? $ln : 0) / 2.0)}]
        rect poly [expr {$gx - $head}] [expr {$ty - $::head_half}] [expr {$gx + $head}] [expr {$ty + $::head_half}]
        square polycont $gx $ty $::contact
    }

    # tracks
    dict for {net span} $spans {
        lassign $span x1 x2
        set ty [dict get $track_y $net]
        rect m1 $x1 [expr {$ty - $::track_half}] $x2 [expr {$ty + $::track_half}]
    }

    # pin pads: via1, M2 and via2 to a horizontal M3 pad at each pin end
    foreach net [concat $left $right] side [concat [lrepeat [llength $left] l] [lrepeat [llength $right] r]] {
        set px [expr {$side eq "l" ? $::pad_inset : $width - $::pad_inset}]
        set ty [dict get $track_y $net]
        via via1 $px $ty
        hwire m2 $ty [expr {$px - $::stub_min / 2.0}] [expr {$px + $::stub_min / 2.0}]
        via via2 $px $ty
        hwire m3 $ty [expr {$px - $::pad_length / 2.0}] [expr {$px + $::pad_length / 2.0}]
    }

    save $name
    set lane_x [dict create]
    foreach element $elements {
        if {[lindex $element 0] eq "sd"} {
            lassign $element - sx pnet nnet
            dict lappend lane_x $pnet/$nnet $sx
        }
    }
    return [dict create width $width height $height track $track_y lanes $lane_x tracks $tracks \
        nwell_bottom [expr {$y_pb - $::well_over}] top [expr {$height + $::well_top}]]
}

proc assign_tracks {order members spans below apart fixed group_of} {
    set index_of [dict create]
    dict for {net index} $fixed { dict set index_of [dict get $group_of $net] $index }
    for {set pass 0} {$pass < [llength $order] + 1} {incr pass} {
        foreach group $order {
            if {[dict exists $index_of $group]} { continue }
            set floor 0
            set ready 1
            foreach other [dict get $below $group] {
                if {![dict exists $index_of $other]} { set ready 0; break }
                set gap [expr {[dict exists $apart $group/$other] ? [dict get $apart $group/$other] : 1}]
                set floor [expr {max($floor, [dict get $index_of $other] + $gap)}]
            }
            if {!$ready} { continue }
            for {set index $floor} {$index < 100} {incr index} {
                set clear 1
                dict for {other taken} $index_of {
                    if {$taken == $index && [groups_overlap $spans $members $group $other]} { set clear 0; break }
                }
                if {$clear} { break }
            }
            dict set index_of $group $index
        }
    }
    if {[dict size $index_of] != [dict size $members]} { error "track constraints form a loop" }
    return $index_of
}

# nets on neighbouring tracks with the length they run side by side, which
# is zero or less where their spans do not meet
proc beside_runs {index_of members spans} {
    set runs {}
    dict for {a ia} $index_of {
        dict for {b ib} $index_of {
            if {$ib != $ia + 1} { continue }
            foreach na [dict get $members $a] {
                lassign [dict get $spans $na] a1 a2
                foreach nb [dict get $members $b] {
                    lassign [dict get $spans $nb] b1 b2
                    lappend runs [list $na $nb [expr {min($a2, $b2) - max($a1, $b1)}]]
                }
            }
        }
    }
    return $runs
}

# length that critical nets run beside other nets on the next track
proc side_run {index_of members spans critical} {
    set total 0.0
    foreach entry [beside_runs $index_of $members $spans] {
        lassign $entry na nb run
        if {$na ni $critical && $nb ni $critical} { continue }
        set total [expr {$total + max(0.0, $run)}]
    }
    return $total
}

# Length by which the nets beside each other on neighbouring tracks differ
# from their p and n images, with runs beside a critical net weighted. Zero
# where every p to n swap maps the channel's neighbours onto neighbours of
# the same run.
proc mirror_run {index_of members spans mirror critical} {
    if {$mirror eq ""} { return 0.0 }
    set image [dict create]
    foreach pair $mirror {
        lassign $pair p n
        dict set image $p $n
        dict set image $n $p
    }
    set beside [dict create]
    foreach entry [beside_runs $index_of $members $spans] {
        lassign $entry na nb run
        if {$run <= 0} { continue }
        set key [lsort [list $na $nb]]
        dict set beside $key [expr {([dict exists $beside $key] ? [dict get $beside $key] : 0.0) + $run}]
    }
    set total 0.0
    dict for {key run} $beside {
        set twin [lsort [lmap net $key {expr {[dict exists $image $net] ? [dict get $image $net] : $net}}]]
        set other [expr {[dict exists $beside $twin] ? [dict get $beside $twin] : 0.0}]
        set weight [expr {[lindex $key 0] in $critical || [lindex $key 1] in $critical ? $::critical_weight : 1.0}]
        set total [expr {$total + $weight * abs($run - $other)}]
    }
    return $total
}

proc by_track {index_of a b} { return [expr {[dict get $index_of $a] - [dict get $index_of $b]}] }

proc shuffle_order {a b} { return [expr {rand() < 0.5 ? -1 : 1}] }

proc span_order {spans members a b} {
    set xa [tcl::mathfunc::min {*}[lmap net [dict get $members $a] {lindex [dict get $spans $net] 0}]]
    set xb [tcl::mathfunc::min {*}[lmap net [dict get $members $b] {lindex [dict get $spans $net] 0}]]
    return [expr {$xa < $xb ? -1 : ($xa > $xb ? 1 : [string compare $a $b])}]
}

proc groups_overlap {spans members a b} {
    foreach na [dict get $members $a] {
        lassign [dict get $spans $na] a1 a2
        foreach nb [dict get $members $b] {
            lassign [dict get $spans $nb] b1 b2
            if {$a1 < $b2 + $::track_gap && $b1 < $a2 + $::track_gap} { return 1 }
        }
    }
    return 0
}

# M2 from the S/D vias of one lane to their tracks
proc draw_stubs {sx vias pnet nnet spans track_y} {
    if {$pnet eq $nnet && [dict exists $vias p] && [dict exists $vias n]} {
        set y1 [lindex [dict get $vias n] 1]
        set y2 [lindex [dict get $vias p] 1]
        set end [expr {$::via_size / 2.0 + $::via_end}]
        vwire m2 $sx [expr {$y1 - $end}] [expr {$y2 + $end}]
        if {[dict exists $spans $pnet]} { via via1 $sx [dict get $track_y $pnet] }
        return
    }
    dict for {row item} $vias {
        lassign $item net vy sign
        if {![dict exists $spans $net]} { continue }
        set ty [dict get $track_y $net]
        set end [expr {$::via_size / 2.0 + $::via_end}]
        set outer [expr {$vy + $sign * $end}]
        set inner [expr {$ty - $sign * $end}]
        if {abs($outer - $inner) < $::stub_min} { set outer [expr {$inner + $sign * $::stub_min}] }
        vwire m2 $sx $inner $outer
        via via1 $sx $ty
    }
}

# ------------------------------------------------------------------------------
# Tap cell and stage cell
# ------------------------------------------------------------------------------
set frame {wp 5.0 wn 3.6}

# The n input pair is drawn mirrored, so that rp and rn face each other
# across the break. In the interleaved order the rp lane stood beside vn and
# the rn lane beside yp, both of which move against the n ramp on falling data.
# Both inputs enter from the left and the inn gate lies past the rp lane, so
# the inp track is run on to the end of the inn track and crosses the rn lane
# as the inn track crosses the rp lane. Both taps leave on the right over the
# same lanes. tn takes a track of its own above the searched ones, so that the
# clock tap wire of a crossed cell runs up from the tn pad clear of the tp pad
# and the searched tracks keep the order they have without tn.
proc tap_cell {} {
    set lanes {
        -/vss {g vbn 0 2 0.5} -/vp {g vbn 0 2 0.5} -/vss {g vbn 0 2 0.5} -/vn {g vbn 0 2 0.5} -/vss |
        vdd/vp {g inp 3 2 0.13} rp/rp | rn/rn {g inn 3 2 0.13} vdd/vn |
        vdd/yp {g rp 2.5 1 0.13} lp/lp | vdd/yn {g rn 2.5 1 0.13} ln/ln |
        vdd/xp {g rp 5 2 0.13} outp/outp | vdd/xn {g rn 5 2 0.13} outn/outn |
        vdd/vss {g outn 1 3 0.13} outp/xp | outn/xn {g outp 1 3 0.13} vdd/vss {g ln 0.5 1.5 0.13} lp/yp |
        ln/yn {g lp 0.5 1.5 0.13} vdd/vss {g ln 2 0.5 0.13} tp/tp | vdd/vss {g lp 2 0.5 0.13} tn/tn
    }
    return [lane_cell tap_cell $lanes [dict create frame $::frame \
        left {inp inn} right {outp outn tp tn} through {vbn} fixed {vbn 0} matched {{inp inn} {tp tn}} \
        critical {rp rn inp inn outp outn} shared {{inp outp} {inn outn}} above {{tp outp 2} {tp outn} {outp outn 2}} \
        top {tn} \
        mirror {{inp inn} {outp outn} {rp rn} {lp ln} {xp xn} {yp yn} {vp vn} {tp tn}} trials $::mirror_trials]]
}

# flop with its clock dummy (gate on the data tap) and its d dummy (gate on the clock tap)
proc stage_cell {tracks} {
    set lanes {
        vdd/vss {g td 1.7 3.6 0.13} yk/yk |
        vdd/vss {g td 2.5 0.4 0.13 0.6} a/x {g tc 2.5 0 0.13} x/- |
        -/y {g x 0 1 0.13} vdd/b {g tc 0.45 3 0.13} y/vss |
        vdd/vss {g y 2 1.2 0.13} z/c {g tc 0 1.2 0.13} -/z |
        ye/ye {g tc 2.5 0.4 0.13 0.6} vdd/vss {g z 2 1.6 0.13} q/q
    }
    return [lane_cell stage_cell $lanes [dict create frame [dict merge $::frame [list tracks $tracks]] \
        left {td} right {tc} through {vbn} fixed {vbn 0} above {{td vbn 2} {tc vbn 2}}]]
}

# ------------------------------------------------------------------------------
# vbn decoupling
# ------------------------------------------------------------------------------
proc vbn_cap {} {
    open_cell vbn_cap
    box 0 0 0 0
    magic::gencell sg13g2::cap_cmim unit w $::cap_side l $::cap_side doports 1
    set def [instance list celldef unit]
    select cell unit
    delete
    load $def
    save $def
    select top cell
    set cbox [box values]
    erase labels
    save $def
    open_cell vbn_cap
    lassign $cbox bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + $::cap_space}]
    set plate [expr {($bx2 - $bx1) / 2.0}]
    set top_x [expr {-$plate - $::tab_reach + 1.0}]
    set taps [dict create]
    for {set unit 0} {$unit < $::cap_units} {incr unit} {
        set xc [expr {$unit * $pitch - $bx1}]
        set yc [expr {-$by1}]
        getcell $def child 0 0 parent [um $xc] [um $yc]
        identify unit$unit
        select clear

        # top plate tab on TopMetal1, down to Metal4 beside the plate
        set x_tab [expr {$xc + $top_x}]
        rect m6 [expr {$x_tab - 1.0}] [expr {$yc - $::tab_width / 2.0}] [expr {$xc - $plate + 1.5}] [expr {$yc + $::tab_width / 2.0}]
        set y_drop [expr {$yc - $::island_drop}]
        rect m5 [expr {$x_tab - $::island_half}] [expr {$y_drop - $::island_half + 0.2}] \
            [expr {$x_tab + $::island_half}] [expr {$yc + $::island_half}]
        square via5 $x_tab $yc $::via5_size
        square m4 $x_tab $y_drop 0.6
        via via4 $x_tab $y_drop
        dict lappend taps top [list $x_tab $y_drop]

        # bottom plate via4 in the plate margin outside the MIM
        set x_bottom [expr {$xc + $plate - 0.4}]
        set y_bottom [expr {$yc + $::plate_via}]
        square m4 $x_bottom $y_bottom 0.6
        via via4 $x_bottom $y_bottom
        dict lappend taps bottom [list $x_bottom $y_bottom]
    }
    save vbn_cap
    return [dict create taps $taps height [expr {$by2 - $by1}] left [expr {$top_x - 1.0 - $bx1}]]
}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------
proc place {def name x y} {
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

# M2 up to M4 through a short M3 piece
proc riser {x y} {
    via via2 $x $y
    vwire m3 $x [expr {$y - $::stub_min / 2.0}] [expr {$y + $::stub_min / 2.0}]
    via via3 $x $y
}

# M3 from a pin pad to the hop via3 at x_via, skipped outside the window
proc pin_leg {x_pad x_via y limit} {
    if {$x_via < 0 || $x_via > $limit} { return }
    set end [expr {$::via_size / 2.0 + $::via_end}]
    hwire m3 $y [expr {min($x_pad, $x_via) - $end}] [expr {max($x_pad, $x_via) + $end}]
    via via3 $x_via $y
}

# the four pin legs of a hop, returning the via3 places p_out n_out p_in n_in
proc hop_legs {x_out x_in y_p y_n limit} {
    set p_out [expr {$x_out - $::leg_p}]
    set n_out [expr {$x_out - $::leg_n}]
    set p_in  [expr {$x_in + $::leg_p}]
    set n_in  [expr {$x_in + $::leg_n}]
    pin_leg [expr {$x_out - $::pad_inset}] $p_out $y_p $limit
    pin_leg [expr {$x_out - $::pad_inset}] $n_out $y_n $limit
    pin_leg [expr {$x_in + $::pad_inset}] $p_in $y_p $limit
    pin_leg [expr {$x_in + $::pad_inset}] $n_in $y_n $limit
    return [list $p_out $n_out $p_in $n_in]
}

# M4 through a list of x y corners, each piece clipped to the window; a
# corner that sits on a via gets the via's end, the others the wire's half
proc m4_path {points limit} {
    set end [expr {$::via_size / 2.0 + $::via_end}]
    set half [expr {$::m2_width / 2.0}]
    set last [expr {[llength $points] / 2 - 2}]
    for {set i 0} {$i <= $last} {incr i} {
        lassign [lrange $points [expr {2 * $i}] [expr {2 * $i + 3}]] xa ya xb yb
        set ea [expr {$i == 0 ? $end : $half}]
        set eb [expr {$i == $last ? $end : $half}]
        if {$ya == $yb} {
            set x1 [expr {max(min($xa, $xb) - ($xa < $xb ? $ea : $eb), 0.0)}]
            set x2 [expr {min(max($xa, $xb) + ($xa < $xb ? $eb : $ea), $limit)}]
            if {$x2 > $x1} { hwire m4 $ya $x1 $x2 }
        } elseif {$xa >= 0 && $xa <= $limit} {
            vwire m4 $xa [expr {min($ya, $yb) - ($ya < $yb ? $ea : $eb)}] [expr {max($ya, $yb) + ($ya < $yb ? $eb : $ea)}]
        }
    }
}

# M5 over a crossing between two via4 at level y
proc bridge {x1 x2 y limit} {
    if {$x1 < 0 || $x2 > $limit} { return }
    set end [expr {$::via_size / 2.0 + $::via_end}]
    via via4 $x1 $y
    via via4 $x2 $y
    hwire m5 $y [expr {$x1 - $end}] [expr {$x2 + $end}]
}

# A data hop crosses its nets data_cross beyond its output cell. The net from
# the p pin runs high to the crossing and low on to the n pin of the next
# cell; the net from the n pin runs low, bridges the other net's drop on M5,
# and runs high on to the p pin. Both then have the same length.
proc data_hop {x_out x_in y_p y_n y_high y_low limit} {
    set x1 [expr {$x_out + $::data_cross}]
    set s $::cross_step
    set y_mid [expr {($y_high + $y_low) / 2.0}]
    lassign [hop_legs $x_out $x_in $y_p $y_n $limit] p_out n_out p_in n_in
    m4_path [list $p_out $y_p $p_out $y_high $x1 $y_high $x1 $y_low $n_in $y_low $n_in $y_n] $limit
    m4_path [list $n_out $y_n $n_out $y_low [expr {$x1 - $s}] $y_low [expr {$x1 - $s}] $y_mid] $limit
    bridge [expr {$x1 - $s}] [expr {$x1 + $s}] $y_mid $limit
    m4_path [list [expr {$x1 + $s}] $y_mid [expr {$x1 + $s}] $y_high $p_in $y_high $p_in $y_p] $limit
}

# A clock half hop crosses its nets at the bottom of its loops, left of the
# cell gap centre, so the hop between windows crosses inside the left window.
# The net from the p pin goes down to y_deep_p, rises beside the n net's
# drop and runs shallow on to the n pin; the net from the n pin drops to the
# bridge level, crosses on M5 and runs at y_deep_n on to the p pin.
proc clock_hop {x_out x_in y_p y_n y_deep_p y_deep_n y_bridge y_shallow limit} {
    set s $::cross_step
    lassign [hop_legs $x_out $x_in $y_p $y_n $limit] p_out n_out p_in n_in
    set x_rise [expr {$n_out + $s}]
    set x_drop [expr {$n_out + 2.0 * $s}]
    m4_path [list $p_out $y_p $p_out $y_deep_p $x_rise $y_deep_p $x_rise $y_shallow $n_in $y_shallow $n_in $y_n] $limit
    m4_path [list $n_out $y_n $n_out $y_bridge] $limit
    bridge $n_out $x_drop $y_bridge $limit
    m4_path [list $x_drop $y_bridge $x_drop $y_deep_n $p_in $y_deep_n $p_in $y_p] $limit
}

proc window {} {
    set tap [tap_cell]
    set stage [stage_cell [dict get $tap tracks]]
    set cap [vbn_cap]
    open_cell window
    set end [expr {$::via_size / 2.0 + $::via_end}]

    set w [dict get $tap width]
    set h [dict get $tap height]
    set ws [dict get $stage width]
    set pitch [expr {$w + $::cell_gap}]
    set window_width [expr {8.0 * $pitch}]
    set x0 [expr {$::cell_gap / 2.0}]
    set y_data [expr {$h + $::row_gap}]
    set track [dict get $tap track]
    set stage_track [dict get $stage track]
    set yp [dict get $track outp]
    set yn [dict get $track outn]
    set yt [dict get $track tp]
    set ytn [dict get $track tn]
    set y_vbn [dict get $track vbn]

    # cells: clock halves abut at the cell gap, data cells sit over the first halves
    for {set k 0} {$k < 4} {incr k} {
        set xa [expr {$x0 + 2 * $k * $pitch}]
        set xb [expr {$xa + $pitch}]
        set xs [expr {$xb + $w - $ws}]
        place tap_cell xc${k}a $xa 0
        place tap_cell xc${k}b $xb 0
        place tap_cell xd$k $xa $y_data
        place stage_cell xs$k $xs $y_data
        dict set cells $k [list $xa $xb $xs]
    }

    # rails, bias track and well bridged along both rows
    foreach y_row [list 0 $y_data] {
        rect m1 0 $y_row $window_width [expr {$y_row + $::rail_width}]
        rect m1 0 [expr {$y_row + $h - $::rail_width}] $window_width [expr {$y_row + $h}]
        set yv [expr {$y_row + [dict get $track vbn]}]
        rect m1 0 [expr {$yv - $::track_half}] $window_width [expr {$yv + $::track_half}]
        rect nwell 0 [expr {$y_row + [dict get $tap nwell_bottom]}] $window_width [expr {$y_row + [dict get $tap top]}]
    }

    # data hops on M4 across each stage gap, crossed in the gap
    set y_high [expr {$y_data + $yp + $::split_p}]
    set y_low  [expr {$y_data + $yn - $::split_n}]
    for {set k -1} {$k < 4} {incr k} {
        set x_out [expr {$x0 + 2 * $k * $pitch + $w}]
        data_hop $x_out [expr {$x_out + 2.0 * $pitch - $w}] [expr {$y_data + $yp}] [expr {$y_data + $yn}] \
            $y_high $y_low $window_width
    }

    # clock half hops: M4 loops under the clock row, as long as a data hop
    set y_deep_p [expr {$yn - $pitch / 2.0 - $::split_p - $::split_n - $::loop_trim_p}]
    set y_deep_n [expr {$yn - $pitch / 2.0 - $::split_p - $::split_n - $::loop_trim_n}]
    set y_bridge [expr {max($y_deep_p, $y_deep_n) + $::loop_space}]
    set y_shallow [expr {$y_bridge + $::loop_space}]
    for {set half -1} {$half < 8} {incr half} {
        set x_out [expr {$x0 + $half * $pitch + $w}]
        clock_hop $x_out [expr {$x_out + $::cell_gap}] $yp $yn $y_deep_p $y_deep_n $y_bridge $y_shallow \
            $window_width
    }

    # tap wires on M3: data tap across to the stage cell, clock tap straight
    # up, and a crossed cell taps tn
    set y_td [expr {$y_data + [dict get $stage_track td]}]
    set y_tc [expr {$y_data + [dict get $stage_track tc]}]
    set y_shield [expr {$y_data + $y_vbn - $::track_half - $::plate_clear}]
    set y_plate [expr {$y_shield - 0.2}]
    set y_join [expr {$y_plate - $::plate_clear}]
    for {set k 0} {$k < 4} {incr k} {
        lassign [dict get $cells $k] xa xb xs
        set x_tap [expr {$xa + $w - $::pad_inset}]
        set x_td [expr {$xs + $::pad_inset}]
        set y_tap [expr {$y_data + [dict get $track [expr {$k % 2 ? "tn" : "tp"}]]}]
        hwire m3 $y_tap $x_tap [expr {$x_td + 0.1}]
        vwire m3 $x_td [expr {$y_join - $end}] [expr {max($y_tap, $y_td) + 0.1}]
        set x_tc [expr {$xb + $w - $::pad_inset}]
        vwire m3 $x_tc [expr {$ytn - 0.1}] [expr {$y_tc + 0.1}]

        # The data tap trim is an M2 plate over an M1 vss plate in the gap
        # beside the data cell, below the hops, so it loads no inner net.
        set length [expr {$k % 2 ? $::tap_trim_n : $::tap_trim_p}]
        set x_plate [expr {$x_td + $end - $length}]
        via via2 $x_td $y_join
        rect m2 $x_plate [expr {$y_data + $::rail_width / 2.0}] [expr {$x_td + $end}] $y_plate
        rect m1 [expr {$x_plate - 0.2}] [expr {$y_data + $::rail_width / 2.0}] [expr {$xs - $::plate_clear}] $y_shield
    }

    # spare tn taps of the straight cells, against the tp track's own load
    for {set k 0} {$k < 4} {incr k} {
        set x_spare [expr {[lindex [dict get $cells $k] 0] + $w - $::pad_inset}]
        vwire m3 $x_spare [expr {$ytn - 0.1}] [expr {$ytn + $::spare_trim_c}]
        if {$k % 2 == 0} {
            vwire m3 $x_spare [expr {$y_data + $ytn - 0.1}] [expr {$y_data + $ytn + $::spare_trim_d}]
        }
    }

    # supply and bias straps on M2 in the clock cell gaps
    for {set k 0} {$k < 4} {incr k} {
        lassign [dict get $cells $k] xa xb xs
        set x_vss [expr {$xb - $::cell_gap / 2.0 - $::strap_pitch}]
        set x_vbn [expr {$xb - $::cell_gap / 2.0}]
        set x_vdd [expr {$xb - $::cell_gap / 2.0 + $::strap_pitch}]
        set rail [expr {$::rail_width / 2.0}]
        vwire m2 $x_vss [expr {$rail - 0.15}] [expr {$y_data + $rail + 0.15}]
        via via1 $x_vss $rail
        via via1 $x_vss [expr {$y_data + $rail}]
        vwire m2 $x_vbn [expr {$y_vbn - 0.15}] [expr {$y_data + $y_vbn + 0.15}]
        via via1 $x_vbn $y_vbn
        via via1 $x_vbn [expr {$y_data + $y_vbn}]
        vwire m2 $x_vdd [expr {$h - $rail - 0.15}] [expr {$y_data + $h - $rail + 0.15}]
        via via1 $x_vdd [expr {$h - $rail}]
        via via1 $x_vdd [expr {$y_data + $h - $rail}]
        if {$k == 0} { set straps [list $x_vss $x_vbn] }
    }

    # decoupling below the hop loops, joined to the first vss and vbn straps
    lassign $straps x_vss x_vbn
    set cap_y [expr {min($y_deep_p, $y_deep_n) - $::cap_clear - [dict get $cap height]}]
    set cap_x [expr {2.0 - [dict get $cap left]}]
    place vbn_cap xcvbn $cap_x $cap_y
    set y_top_bus [expr {$cap_y + [lindex [dict get $cap taps top] 0 1]}]
    set y_bottom_bus [expr {$cap_y + [lindex [dict get $cap taps bottom] 0 1]}]
    set x_top_end [expr {$cap_x + [lindex [dict get $cap taps top] end 0]}]
    set x_bottom_end [expr {$cap_x + [lindex [dict get $cap taps bottom] end 0]}]
    set x_top_start [expr {$cap_x + [lindex [dict get $cap taps top] 0 0]}]
    set x_bottom_start [expr {$cap_x + [lindex [dict get $cap taps bottom] 0 0]}]
    vwire m2 $x_vbn [expr {$y_top_bus - 0.15}] $y_vbn
    vwire m2 $x_vss [expr {$y_bottom_bus - 0.15}] 0.25
    riser $x_vbn $y_top_bus
    riser $x_vss $y_bottom_bus
    hwire m4 $y_top_bus [expr {min($x_vbn, $x_top_start) - $end}] [expr {max($x_vbn, $x_top_end) + $end}]
    hwire m4 $y_bottom_bus [expr {min($x_vss, $x_bottom_start) - $end}] [expr {max($x_vss, $x_bottom_end) + $end}]

    # ports: the true p net of every hop between windows runs high on the data
    # side and deep on the clock side
    mark m4 0.4 $y_high din_p
    mark m4 0.4 $y_low din_n
    mark m4 [expr {$window_width - 0.4}] $y_high dout_p
    mark m4 [expr {$window_width - 0.4}] $y_low dout_n
    mark m4 0.4 $y_deep_n cin_p
    mark m4 0.4 $y_shallow cin_n
    mark m4 [expr {$window_width - 0.4}] $y_deep_n cout_p
    mark m4 [expr {$window_width - 0.4}] $y_shallow cout_n
    mark m3 [expr {$x0 + $w - $::pad_inset}] $yt cmid
    set q_x [lindex [dict get [dict get $stage lanes] q/q] 0]
    set q_y [expr {$y_data + ([dict get $stage_track z] + [dict get $stage_track y]) / 2.0}]
    for {set k 0} {$k < 4} {incr k} {
        set xs [lindex [dict get $cells $k] 2]
        rect m2 [expr {$xs + $q_x - 0.1}] [expr {$q_y - 0.36}] [expr {$xs + $q_x + 0.1}] [expr {$q_y + 0.36}]
        label q$k c m2
        port make
    }
    mark m1 0.5 $y_vbn vbn
    mark m1 0.5 [expr {$y_data + $h - $::rail_width / 2.0}] vdd
    mark m1 0.5 [expr {$::rail_width / 2.0}] vss
    mark m3 1.0 [expr {min($y_deep_p, $y_deep_n) - 1.0}] vbp

    save window
}

window

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
open_cell window
select top cell
puts "window bbox [box values]"
writeall force
gds write window.gds

# ------------------------------------------------------------------------------
# Exit state
# ------------------------------------------------------------------------------
snap $saved_snap
units $saved_units
if {$saved_drc} { drc on }
cd $saved_dir

if {[info exists ::env(LAYOUT_DIR)]} { quit -noprompt }
