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
set via_size    [tech drc width via2]
set m2_width    [tech drc width m2]
set m4_width    [tech drc width m4]
set m4_space    [tech drc spacing m4 m4]
set via5_size   [tech drc width via5]

# ------------------------------------------------------------------------------
# Drawn values (um) and the rule each comes from
# ------------------------------------------------------------------------------
set via_end     0.05   ;# metal end beyond a via (M2.c1, M3.c1, M4.c1)
set track_width [expr {$via_size + 2.0 * $via_end}]
set track_half  [expr {$track_width / 2.0}]
set track_pitch 1.20   ;# track plus 0.90 space, which keeps wire to wire coupling down
set riser_pitch 2.00   ;# M4 risers of a cell, spaced out to keep their coupling down
set strap_pitch [expr {$m4_width + 2.0 * $m4_space}]
set leg_pitch   1.20   ;# legs of the clock hop loops
set port_leg_pitch 0.60 ;# legs of the port hop loop, M4 plus space above M4.b 0.21
set port_depth_p 1.1   ;# port hop loops, tuned on extraction with the input stub
set port_depth_n 2.6
set ring_space  0.30   ;# guard ring to ring, above Act.b 0.21
set group_space 1.20   ;# pmos NWell to nmos ring, above NW.e1 0.31 with the implant
set well_margin 0.31   ;# NWell beyond a pmos ring (NW.c1), overlapped between neighbours
set well_strip  0.62   ;# NWell bar joining a run of pmos, NW.a 0.62
set mag_unit    0.005  ;# internal unit of the generated .mag files
set channel_gap 1.00   ;# device NWell or ring to the first track
set edge_margin 0.50   ;# pin track end to cell edge, half of the 1.0 gap between cells
set body_offset 0.51   ;# body via on the ring column beside the source, stub width plus M2.b 0.21
set body_lift   0.45   ;# body via above the lower ring centre, on the ring column
set gate_via_lift 0.35 ;# gate via1 above the ring centre, ring half width plus M1.b 0.18
set track_min   1.00   ;# shortest track, so a one-via track keeps M3.d area
set narrow_width 0.45  ;# fingers below this get more contact metal (M1.d 0.09)
set narrow_reach 0.22  ;# extra contact metal outward, M1.b 0.18 short of the ring
set contact_half 0.08  ;# half of Cnt.a 0.16
set strip_half  0.13   ;# the kit's poly contact metal, half width
set pad_half    0.15   ;# via1 pad, via half plus the 0.05 end rule (V1.c1)
set pad_side    0.11   ;# via1 pad across, via half plus M1.c 0.01
set pad_side2   0.105  ;# via1 pad across on M2, via half plus M2.c 0.005
set gate_pad    0.30   ;# lower poly contact metal, half length for M1.d 0.09
set row_gap     6.00   ;# rows of tap cells to the flop row
set cell_gap    6.00   ;# clock half cells, room for the four legs of a hop loop
set loop_depth_p 31.4  ;# hop loops below the clock row, tuned on extraction
set loop_depth_n 36.5
set dummy_offset 1.00  ;# dummy cell edge to flop cell edge
set tap_trim    32.0   ;# data tap jog run on past its column to match the flop clk net, tuned on extraction
set cap_units   2      ;# vbn decoupling, cap_cmim w = l = 25u
set cap_side    25.0
set cap_space   8.00   ;# MIM unit to unit and to the rows, room for the top plate tab
set tab_width   2.00   ;# top plate tab on TopMetal1, above TM1.a 1.64
set tab_reach   3.40   ;# tab end beyond the Metal5 plate, for its own Metal5 island
set island_half 0.70   ;# Metal5 island under the tab via, TV1 enclosure with margin
set island_drop 1.50   ;# via4 below the tab via on the island
set plate_via   5.00   ;# bottom plate via4 above the plate centre, in the margin past the MIM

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

proc via {layer x y} {
    set half [expr {$::via_size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# vertical M2 from a device terminal to an M3 track
proc stub {x y1 y2 {start_end 0}} {
    set half [expr {$::m2_width / 2.0}]
    set end  [expr {$::via_size / 2.0 + $::via_end}]
    set sign [expr {$y2 > $y1 ? 1 : -1}]
    rect m2 [expr {$x - $half}] [expr {$y1 - $sign * $start_end}] [expr {$x + $half}] [expr {$y2 + $sign * $end}]
    via via2 $x $y2
}

# vertical M4 with via3 at each listed track
proc column {x y1 y2 {taps {}}} {
    set half [expr {$::m4_width / 2.0}]
    set end  [expr {$::via_size / 2.0 + $::via_end}]
    rect m4 [expr {$x - $half}] [expr {min($y1, $y2) - $end}] [expr {$x + $half}] [expr {max($y1, $y2) + $end}]
    foreach y $taps { via via3 $x $y }
}

proc track {y x1 x2} {
    set half [expr {$::track_width / 2.0}]
    if {$x2 - $x1 < $::track_min} { set x2 [expr {$x1 + $::track_min}] }
    rect m3 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# port label on a piece of its wire, long along the wire for the area rule
proc mark {layer x y name} {
    if {$layer eq "m4"} { lassign {0.1 0.5} half_x half_y } else { lassign {0.5 0.15} half_x half_y }
    rect $layer [expr {$x - $half_x}] [expr {$y - $half_y}] [expr {$x + $half_x}] [expr {$y + $half_y}]
    label $name c $layer
    port make
}

# ------------------------------------------------------------------------------
# Devices from the kit generators
# ------------------------------------------------------------------------------
# One definition is made for every distinct size. Its terminal labels are read
# from the saved .mag and then erased, because the flat extraction would see
# every D, S, G and B label of the window as one name.
array set device_defs {}

proc device_def {model w l} {
    set key "$model/$w/$l"
    if {[info exists ::device_defs($key)]} { return $::device_defs($key) }
    set parent $::current_cell
    box 0 0 0 0
    magic::gencell sg13g2::$model generated w $w l $l nf 1 m 1 \
        topc 1 botc 1 viagate 0 guard 1 gtc 0 full_metal 0 doports 1
    set def [instance list celldef generated]
    select cell generated
    delete

    load $def
    save $def
    set pins [dict create]
    set handle [open $def.mag]
    set layer ""
    foreach line [split [read $handle] "\n"] {
        regexp {^<< (\w+) >>} $line -> layer
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\w+)} $line -> x y name]} {
            dict set pins $name [list [expr {$x * $::mag_unit}] [expr {$y * $::mag_unit}]]
        }
        if {$layer eq "polycont" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            set gx [expr {($x1 + $x2) * $::mag_unit / 2.0}]
            set gy [expr {($y1 + $y2) * $::mag_unit / 2.0}]
            if {![dict exists $pins G] || $gy > [lindex [dict get $pins G] 1]} {
                dict set pins G [list $gx $gy]
            }
            if {![dict exists $pins GB] || $gy < [lindex [dict get $pins GB] 1]} {
                dict set pins GB [list $gx $gy]
            }
        }
    }
    close $handle
    select top cell
    set bbox [box values]
    erase labels
    save $def
    open_cell $parent

    set ::device_defs($key) [list $def $pins $bbox]
    return $::device_defs($key)
}

# ------------------------------------------------------------------------------
# Row of devices with a gate channel above and a diffusion channel below
# ------------------------------------------------------------------------------
# Each device is {name model w l gate sd1 sd2 body}. Gates come up on M2 to the
# upper tracks, diffusions and bodies go down on M2 to the lower tracks, and
# every net found in both channels gets an M4 riser.
proc device_row {devices upper lower risers columns} {
    set x 0.0
    set previous ""
    set terminals {}
    set nwell_groups {}

    # placement
    foreach device $devices {
        lassign $device name model w l gate sd1 sd2 body
        lassign [device_def $model $w $l] def pins bbox
        lassign $bbox bx1 by1 bx2 by2
        set kind [expr {[string match *pmos* $model] ? "p" : "n"}]
        if {$previous eq ""} {
            set x [expr {-$bx1}]
        } elseif {$previous ne $kind} {
            set x [expr {$x + $previous_right + $::group_space - $bx1}]
        } elseif {$kind eq "p"} {
            set x [expr {$x + $previous_right - $bx1 - 2.0 * $::well_margin + $::ring_space}]
        } else {
            set x [expr {$x + $previous_right - $bx1 + $::ring_space}]
        }
        getcell $def child 0 0 parent [um $x] [um 0]
        identify $name
        select clear
        if {$kind eq "p"} {
            if {$previous ne "p"} { lappend nwell_groups {} }
            set group [lindex $nwell_groups end]
            lappend group [list [expr {$x + $bx1}] $by1 [expr {$x + $bx2}] $by2]
            lset nwell_groups end $group
        }
        set previous $kind
        set previous_right $bx2

        lassign [dict get $pins G] gx gy
        lassign [dict get $pins D] dx dy
        lassign [dict get $pins S] sx sy
        lassign [dict get $pins B] cx cy
        lassign [dict get $pins GB] bgx bgy
        lappend terminals [list $gate up [expr {$x + $gx}] $gy [expr {-$cy + $::gate_via_lift}]]
        lappend terminals [list $gate pad [expr {$x + $bgx}] $bgy]
        set body_y [expr {$cy + $::body_lift}]
        if {$w < $::narrow_width} {
            # The kit's contact metal of a 0.4 um finger is under the M1 area rule
            # (M1.d), so it is widened outward and the body via moves above it.
            rect m1 [expr {$x + $dx - $::narrow_reach}] [expr {$dy - $::strip_half}] \
                [expr {$x + $dx + $::pad_half}] [expr {$dy + $::strip_half}]
            rect m1 [expr {$x + $sx - $::pad_half}] [expr {$sy - $::strip_half}] \
                [expr {$x + $sx + $::narrow_reach}] [expr {$sy + $::strip_half}]
            set body_y [expr {$sy + $::body_lift}]
        }
        lappend terminals [list $sd1 down [expr {$x + $dx}] $dy]
        lappend terminals [list $sd2 down [expr {$x + $sx}] $sy]
        lappend terminals [list $body body [expr {$x + $sx + $::body_offset}] $body_y]
    }
    set device_right [expr {$x + $previous_right}]

    # one NWell over each run of pmos
    foreach group $nwell_groups {
        set x1 [lindex $group 0 0]
        set x2 [lindex $group end 2]
        set y2 [lindex $group 0 3]
        foreach item $group {
            rect nwell [lindex $item 0] [lindex $item 1] [lindex $item 2] $y2
        }
        rect nwell $x1 [expr {$y2 - $::well_strip}] $x2 $y2
    }

    # channel positions
    set top 0.0
    set bottom 0.0
    foreach def_entry [array names ::device_defs] {
        lassign [lindex $::device_defs($def_entry) 2] bx1 by1 bx2 by2
        set top    [expr {max($top, $by2)}]
        set bottom [expr {min($bottom, $by1)}]
    }
    set upper_base [expr {$top + $::channel_gap}]
    set lower_base [expr {$bottom - $::channel_gap}]
    set y [dict create]
    set index [expr {[llength $upper] - 1}]
    foreach net $upper {
        dict set y up/$net [expr {$upper_base + $index * $::track_pitch}]
        incr index -1
    }
    set index 0
    foreach net $lower {
        dict set y down/$net [expr {$lower_base - $index * $::track_pitch}]
        incr index
    }

    # riser and column positions: each at the middle of its net's terminals,
    # pushed right until it clears the one before
    set wanted {}
    foreach net [concat $risers $columns] {
        set xs {}
        foreach terminal $terminals {
            if {[lindex $terminal 0] eq $net} { lappend xs [lindex $terminal 2] }
        }
        lappend wanted [list $net [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]]
    }
    set x_of [dict create]
    set xr -1e9
    set right $device_right
    foreach item [lsort -real -index 1 $wanted] {
        lassign $item net xw
        set xr [expr {max($xw, $xr + $::riser_pitch, 1.0)}]
        dict set x_of $net $xr
        set right [expr {max($right, $xr)}]
    }
    set width [expr {$right + 1.0}]

    # stubs
    set spans [dict create]
    foreach terminal $terminals {
        lassign $terminal net side tx ty lift
        if {$side eq "up"} {
            # The gate leaves on M1 over the open top side of the guard ring,
            # because a via1 on the poly contact would sit 0.2 from the drain
            # and source vias (V1.b).
            rect m1 [expr {$tx - $::strip_half}] [expr {$ty - $::contact_half}] [expr {$tx + $::strip_half}] $lift
            rect m1 [expr {$tx - $::pad_half}] [expr {$lift - $::pad_side}] [expr {$tx + $::pad_half}] [expr {$lift + $::pad_side}]
            rect m2 [expr {$tx - $::pad_half}] [expr {$lift - $::pad_side2}] [expr {$tx + $::pad_half}] [expr {$lift + $::pad_side2}]
            via via1 $tx $lift
            set ty_track [dict get $y up/$net]
            stub $tx $lift $ty_track
            dict lappend spans up/$net $tx
        } elseif {$side eq "pad"} {
            # the lower poly contact alone is under the M1 area rule (M1.d)
            rect m1 [expr {$tx - $::gate_pad}] [expr {$ty - $::contact_half}] [expr {$tx + $::gate_pad}] [expr {$ty + $::contact_half}]
        } elseif {$side eq "down"} {
            set ty_track [dict get $y down/$net]
            stub $tx $ty $ty_track
            dict lappend spans down/$net $tx
        } else {
            # body: via1 on the ring with an M1 pad for its enclosure
            rect m1 [expr {$tx - $::pad_half}] [expr {$ty - $::pad_side}] [expr {$tx + $::pad_half}] [expr {$ty + $::pad_side}]
            via via1 $tx $ty
            stub $tx $ty [dict get $y down/$net] [expr {$::via_size / 2.0 + $::via_end}]
            dict lappend spans down/$net $tx
        }
    }

    # risers
    foreach net $risers {
        set xr [dict get $x_of $net]
        dict lappend spans up/$net $xr
        dict lappend spans down/$net $xr
    }

    set result [dict create y $y x $x_of spans $spans width $width \
        top [expr {$upper_base + [llength $upper] * $::track_pitch}] \
        bottom [expr {$lower_base - [llength $lower] * $::track_pitch}]]
    return $result
}

# nearest x from start that clears every taken column by a riser pitch
proc free_column {start taken direction} {
    set x $start
    for {set step 0} {$step < 100} {incr step} {
        set clear 1
        foreach other $taken {
            if {abs($other - $x) < $::riser_pitch - 1e-6} { set clear 0 }
        }
        if {$clear} { return $x }
        set x [expr {$x + $direction * 0.2}]
    }
    error "no free column near $start"
}

proc add_span {row_name key x} {
    upvar $row_name row
    set spans [dict get $row spans]
    dict lappend spans $key $x
    dict set row spans $spans
}

proc draw_tracks {row {full {}} {extend {}}} {
    set y [dict get $row y]
    set width [dict get $row width]
    dict for {key xs} [dict get $row spans] {
        set net [lindex [split $key /] 1]
        set x1 [expr {[tcl::mathfunc::min {*}$xs] - $::track_width / 2.0}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + $::track_width / 2.0}]
        if {$net in $full} { set x1 0.0; set x2 $width }
        if {[dict exists $extend $key]} {
            lassign [dict get $extend $key] e1 e2
            set x1 [expr {min($x1, $e1)}]
            set x2 [expr {max($x2, $e2)}]
        }
        track [dict get $y $key] $x1 $x2
    }
}

proc draw_risers {row risers} {
    set y [dict get $row y]
    foreach net $risers {
        set xr [dict get $row x $net]
        set taps [list [dict get $y down/$net] [dict get $y up/$net]]
        column $xr [dict get $y down/$net] [dict get $y up/$net] $taps
    }
}

# ------------------------------------------------------------------------------
# Tap cell
# ------------------------------------------------------------------------------
proc tap_cell {} {
    open_cell tap_cell
    set devices {
        {MPWp  sg13_lv_pmos 3   0.13 inp  vdd  rp   vdd}
        {MPWn  sg13_lv_pmos 3   0.13 inn  vdd  rn   vdd}
        {MNWp  sg13_lv_nmos 2   0.13 inp  rp   vp   vss}
        {MNWn  sg13_lv_nmos 2   0.13 inn  rn   vn   vss}
        {MNSp1 sg13_lv_nmos 2   0.5  vbn  vp   vss  vss}
        {MNSp2 sg13_lv_nmos 2   0.5  vbn  vp   vss  vss}
        {MNSn1 sg13_lv_nmos 2   0.5  vbn  vn   vss  vss}
        {MNSn2 sg13_lv_nmos 2   0.5  vbn  vn   vss  vss}
        {MNLRp sg13_lv_nmos 1   0.13 rp   lp   yp   vss}
        {MNLRn sg13_lv_nmos 1   0.13 rn   ln   yn   vss}
        {MNRp  sg13_lv_nmos 2   0.13 rp   outp xp   vss}
        {MNRn  sg13_lv_nmos 2   0.13 rn   outn xn   vss}
        {MPLRp sg13_lv_pmos 2.5 0.13 rp   vdd  lp   vdd}
        {MPLRn sg13_lv_pmos 2.5 0.13 rn   vdd  ln   vdd}
        {MPRp  sg13_lv_pmos 5   0.13 rp   vdd  outp vdd}
        {MPRn  sg13_lv_pmos 5   0.13 rn   vdd  outn vdd}
        {MPOp  sg13_lv_pmos 1   0.13 outn vdd  outp vdd}
        {MPOn  sg13_lv_pmos 1   0.13 outp vdd  outn vdd}
        {MNOp  sg13_lv_nmos 3   0.13 outn xp   vss  vss}
        {MNOn  sg13_lv_nmos 3   0.13 outp xn   vss  vss}
        {MNLOp sg13_lv_nmos 1.5 0.13 ln   yp   vss  vss}
        {MNLOn sg13_lv_nmos 1.5 0.13 lp   yn   vss  vss}
        {MNTp  sg13_lv_nmos 0.5 0.13 ln   tp   vss  vss}
        {MNTn  sg13_lv_nmos 0.5 0.13 lp   tn   vss  vss}
        {MPLOp sg13_lv_pmos 0.5 0.13 ln   vdd  lp   vdd}
        {MPLOn sg13_lv_pmos 0.5 0.13 lp   vdd  ln   vdd}
        {MPTp  sg13_lv_pmos 2   0.13 ln   vdd  tp   vdd}
        {MPTn  sg13_lv_pmos 2   0.13 lp   vdd  tn   vdd}
    }
    set upper  {pinp pinn rp rn outp outn lp ln inp inn vbn}
    set lower  {tp rp rn outp outn lp ln vdd vp vn xp xn yp yn vss tn}
    set risers {rp rn outp outn lp ln}
    set row [device_row $devices $upper $lower $risers {tp}]
    set y [dict get $row y]
    set width [dict get $row width]
    set top [dict get $row top]
    set bottom [dict get $row bottom]

    # chain pins: inputs on the two top tracks at the left, outputs at the right
    set in_end [expr {[tcl::mathfunc::max {*}[dict get $row spans up/inp]] + 0.5}]
    set xo [dict get $row x outp]
    set xn [dict get $row x outn]
    track [dict get $y up/pinp] $::edge_margin $in_end
    track [dict get $y up/pinn] $::edge_margin $in_end
    track [dict get $y up/pinp] [expr {$xo - $::track_half}] [expr {$width - $::edge_margin}]
    track [dict get $y up/pinn] [expr {$xn - $::track_half}] [expr {$width - $::edge_margin}]
    column $xo [dict get $y up/pinp] [dict get $y up/outp] [list [dict get $y up/pinp]]
    column $xn [dict get $y up/pinn] [dict get $y up/outn] [list [dict get $y up/pinn]]

    # inputs reach their gates through a short M4 link between pin and gate track
    set xi [free_column [expr {$in_end - $::track_half}] [dict values [dict get $row x]] -1]
    set xj [free_column [expr {$xi - $::riser_pitch}] [concat [dict values [dict get $row x]] $xi] -1]
    if {$in_end > min($xo, $xn) - 1.0} { error "tap_cell: input pins reach the output risers" }
    column $xi [dict get $y up/inp] [dict get $y up/pinp] [list [dict get $y up/inp] [dict get $y up/pinp]]
    column $xj [dict get $y up/inn] [dict get $y up/pinn] [list [dict get $y up/inn] [dict get $y up/pinn]]
    add_span row up/inp $xi
    add_span row up/inn $xj

    # tracks, risers, tap column
    set spans [dict get $row spans]
    dict unset spans up/pinp
    dict unset spans up/pinn
    dict set row spans $spans
    draw_tracks $row {vdd vss vbn}
    draw_risers $row {rp rn outp outn lp ln}
    set xt [dict get $row x tp]
    column $xt $bottom $top [list [dict get $y down/tp]]
    add_span row down/tp $xt
    track [dict get $y down/tp] [tcl::mathfunc::min {*}[dict get $row spans down/tp]] [expr {$xt + $::track_half}]

    save tap_cell
    return [dict create width $width top $top bottom $bottom \
        pinp [dict get $y up/pinp] pinn [dict get $y up/pinn] \
        vbn [dict get $y up/vbn] vdd [dict get $y down/vdd] vss [dict get $y down/vss] tp $xt]
}

# ------------------------------------------------------------------------------
# TSPC flop
# ------------------------------------------------------------------------------
proc tspc_flop {} {
    open_cell tspc_flop
    set devices {
        {MP1  sg13_lv_pmos 2.5  0.13 d   vdd a   vdd}
        {MP2  sg13_lv_pmos 2.5  0.13 clk a   x   vdd}
        {MP4  sg13_lv_pmos 0.45 0.13 clk vdd y   vdd}
        {MP7  sg13_lv_pmos 2    0.13 y   vdd z   vdd}
        {MP10 sg13_lv_pmos 2    0.13 z   vdd q   vdd}
        {MN3  sg13_lv_nmos 0.4  0.6  d   x   vss vss}
        {MN5  sg13_lv_nmos 1    0.13 x   y   b   vss}
        {MN6  sg13_lv_nmos 3    0.13 clk b   vss vss}
        {MN8  sg13_lv_nmos 1.2  0.13 clk z   c   vss}
        {MN9  sg13_lv_nmos 1.2  0.13 y   c   vss vss}
        {MN11 sg13_lv_nmos 1.6  0.13 z   q   vss vss}
    }
    set upper  {x y z clk d}
    set lower  {vdd a x y b z c q vss}
    set risers {x y z}
    set row [device_row $devices $upper $lower $risers {}]
    set y [dict get $row y]
    set width [expr {[dict get $row width] + 2.0}]
    set top [dict get $row top]
    set bottom [dict get $row bottom]
    dict set row width $width

    # pin columns: d at the left edge, clk at the right edge, tracks of equal length
    set xd 0.5
    set xc [expr {$width - 0.5}]
    set clk_left [expr {[tcl::mathfunc::min {*}[dict get $row spans up/clk]] - $::track_half}]
    set clk_length [expr {$xc + $::track_half - $clk_left}]
    dict set row spans up/d [list $xd [expr {$xd + $clk_length - $::track_width}]]
    add_span row up/clk $xc
    draw_tracks $row {vdd vss} [dict create down/q [list 0 $width]]
    draw_risers $row $risers
    column $xd $bottom $top [list [dict get $y up/d]]
    column $xc $bottom $top [list [dict get $y up/clk]]

    save tspc_flop
    return [dict create width $width top $top bottom $bottom d $xd clk $xc \
        q [dict get $y down/q] vdd [dict get $y down/vdd] vss [dict get $y down/vss]]
}

# ------------------------------------------------------------------------------
# Flop input dummies
# ------------------------------------------------------------------------------
proc dummy {name wp wn ln} {
    open_cell $name
    set devices [list \
        [list XP sg13_lv_pmos $wp 0.13 a vdd y vdd] \
        [list XN sg13_lv_nmos $wn $ln  a y vss vss]]
    set row [device_row $devices {u1 u2 u3 u4 a} {vdd y n2 n3 n4 n5 n6 n7 vss} {} {a}]
    set y [dict get $row y]
    set width [dict get $row width]
    set xa [dict get $row x a]
    add_span row up/a $xa
    draw_tracks $row {vdd vss}
    column $xa [dict get $row bottom] [dict get $row top] [list [dict get $y up/a]]
    save $name
    return [dict create width $width top [dict get $row top] bottom [dict get $row bottom] \
        a $xa vdd [dict get $y down/vdd] vss [dict get $y down/vss]]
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
    set bbox [box values]
    delete
    load $def
    save $def
    set pins [dict create]
    set handle [open $def.mag]
    foreach line [split [read $handle] "\n"] {
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\w+)} $line -> x y name]} {
            dict set pins $name [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    close $handle
    select top cell
    set cbox [box values]
    erase labels
    save $def
    open_cell vbn_cap
    lassign $cbox bx1 by1 bx2 by2
    set pitch [expr {$bx2 - $bx1 + $::cap_space}]
    set via5 $::via5_size
    set plate [expr {($bx2 - $bx1) / 2.0}]
    set top_x [expr {-$plate - $::tab_reach + 1.0}]
    for {set unit 0} {$unit < $::cap_units} {incr unit} {
        set xc [expr {$unit * $pitch - $bx1}]
        set yc [expr {-$by1}]
        getcell $def child 0 0 parent [um $xc] [um $yc]
        identify unit$unit
        select clear

        # top plate: tab on TopMetal1, down to Metal4 beside the plate
        set x_tab [expr {$xc + $top_x}]
        rect m6 [expr {$x_tab - 1.0}] [expr {$yc - $::tab_width / 2.0}] [expr {$xc - $plate + 1.5}] [expr {$yc + $::tab_width / 2.0}]
        set y_drop [expr {$yc - $::island_drop}]
        rect m5 [expr {$x_tab - $::island_half}] [expr {$y_drop - $::island_half + 0.2}] \
            [expr {$x_tab + $::island_half}] [expr {$yc + $::island_half}]
        rect via5 [expr {$x_tab - $via5 / 2.0}] [expr {$yc - $via5 / 2.0}] [expr {$x_tab + $via5 / 2.0}] [expr {$yc + $via5 / 2.0}]
        rect m4 [expr {$x_tab - $::track_width}] [expr {$y_drop - $::track_width}] \
            [expr {$x_tab + $::track_width}] [expr {$y_drop + $::track_width}]
        via via4 $x_tab $y_drop
        dict lappend taps top [list $x_tab $y_drop]

        # bottom plate: via4 in the plate margin outside the MIM
        set x_bottom [expr {$xc + $plate - $::track_width}]
        set y_bottom [expr {$yc + $::plate_via}]
        rect m4 [expr {$x_bottom - $::track_half}] [expr {$y_bottom - $::track_width}] \
            [expr {$x_bottom + $::track_half}] [expr {$y_bottom + $::track_width}]
        via via4 $x_bottom $y_bottom
        dict lappend taps bottom [list $x_bottom $y_bottom]
    }
    save vbn_cap
    return [dict create taps $taps height [expr {$by2 - $by1}] \
        left [expr {$top_x - 1.0 - $bx1}]]
}

# ------------------------------------------------------------------------------
# Window
# ------------------------------------------------------------------------------
proc place {def name x y {orientation ""}} {
    getcell $def {*}$orientation child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc window {} {
    set tap [tap_cell]
    set flop [tspc_flop]
    set dummy_d [dummy flop_d_dummy 2.5 0.4 0.6]
    set dummy_k [dummy flop_clk_dummy 1.7 3.6 0.13]
    set cap [vbn_cap]

    open_cell window
    set w [dict get $tap width]
    set half [expr {$w + $::cell_gap}]
    set pitch [expr {2.0 * $half}]

    # rows: data on top, flops, clock below; y is each cell's own origin
    set y_clock 0.0
    set clock_top [expr {$y_clock + [dict get $tap top]}]
    set y_flop [expr {$clock_top + $::row_gap - [dict get $flop bottom]}]
    set flop_top [expr {$y_flop + [dict get $flop top]}]
    set y_data [expr {$flop_top + $::row_gap - [dict get $tap bottom]}]
    set data_bottom [expr {$y_data + [dict get $tap bottom]}]
    set jog_data [expr {$data_bottom - $::row_gap / 2.0}]
    set jog_clock [expr {$clock_top + $::row_gap / 2.0}]
    set window_width [expr {4.0 * $pitch}]

    # cells: the data row is shifted so that each data tap column stands over
    # its flop's d column and each clock tap column under its clk column
    set x_clock0 [expr {$::cell_gap / 2.0}]
    set x_data0 [expr {$x_clock0 + $half - [dict get $flop clk] + [dict get $flop d]}]
    set xt [dict get $tap tp]
    for {set k 0} {$k < 4} {incr k} {
        set xd [expr {$x_data0 + $k * $pitch}]
        set xa [expr {$x_clock0 + $k * $pitch}]
        set xb [expr {$xa + $half}]
        place tap_cell xd$k $xd $y_data
        place tap_cell xc${k}a $xa $y_clock
        place tap_cell xc${k}b $xb $y_clock

        # flop and dummies between the two tap columns, mirrored about their middle
        set tap_data [expr {$xd + $xt}]
        set tap_clock [expr {$xb + $xt}]
        set middle [expr {($tap_data + $tap_clock) / 2.0}]
        set xf [expr {$middle - [dict get $flop width] / 2.0}]
        place tspc_flop xf$k $xf $y_flop
        set pin_d [expr {$xf + [dict get $flop d]}]
        set pin_clk [expr {$xf + [dict get $flop clk]}]
        # the d dummy is mirrored so that both dummies lie outside their tap columns
        set reach [expr {max([dict get $dummy_k width] - [dict get $dummy_k a], [dict get $dummy_d width] - [dict get $dummy_d a])}]
        set offset [expr {$reach + $::dummy_offset + [dict get $flop d]}]
        set pin_k [expr {$tap_data - $offset}]
        set pin_e [expr {$tap_clock + $offset}]
        set xk [expr {$pin_k - [dict get $dummy_k a]}]
        set xe [expr {$pin_e + [dict get $dummy_d a]}]
        set dummy_k_y $y_flop
        set dummy_d_y $y_flop
        place flop_clk_dummy xkd$k $xk $dummy_k_y
        place flop_d_dummy xec$k $xe $dummy_d_y h
        dict set stages $k [list $xd $xa $xb $xf $xk $xe $dummy_k_y $dummy_d_y]

        # tap wires: data tap down to the flop d and the clock dummy
        set dummy_k_top [expr {$dummy_k_y + [dict get $dummy_k top]}]
        column $tap_data $jog_data $data_bottom [list $jog_data]
        column $pin_k $dummy_k_top $jog_data [list $jog_data]
        column $pin_d $flop_top $jog_data [list $jog_data]
        track $jog_data [expr {$pin_k - $::track_half - $::tap_trim}] [expr {$pin_d + $::track_half}]

        # tap wires: clock tap up to the flop clk and the d dummy
        set dummy_d_bottom [expr {$dummy_d_y + [dict get $dummy_d bottom]}]
        set flop_bottom [expr {$y_flop + [dict get $flop bottom]}]
        column $tap_clock $clock_top $jog_clock [list $jog_clock]
        column $pin_e $jog_clock $dummy_d_bottom [list $jog_clock]
        column $pin_clk $jog_clock $flop_bottom [list $jog_clock]
        track $jog_clock [expr {$pin_clk - $::track_half}] [expr {$pin_e + $::track_half}]
    }

    # data hops: straight M3 across each gap, half a gap at each window edge
    foreach pin {pinp pinn} {
        set yp [expr {$y_data + [dict get $tap $pin]}]
        for {set k 0} {$k < 3} {incr k} {
            set x1 [expr {$x_data0 + $k * $pitch + $w - $::edge_margin - $::track_width}]
            set x2 [expr {$x_data0 + ($k + 1) * $pitch + $::edge_margin + $::track_width}]
            track $yp $x1 $x2
        }
        track $yp 0.0 [expr {$x_data0 + $::edge_margin + $::track_width}]
        track $yp [expr {$window_width - $x_data0 - $::edge_margin - $::track_width}] $window_width
    }

    # clock hops: a loop of M4 below the clock row lengthens each half hop by
    # about half a stage pitch, so that it loads its cells like a data hop.
    # The p and n loops stand side by side, so each depth is trimmed alone.
    set index 0
    foreach pin {pinp pinn} depth [list $::loop_depth_p $::loop_depth_n] \
            port_depth [list $::port_depth_p $::port_depth_n] {
        set yp [expr {$y_clock + [dict get $tap $pin]}]
        for {set h 0} {$h < 8} {incr h} {
            set x_out [expr {$x_clock0 + $h * $half + $w - $::edge_margin}]
            set x_in [expr {$x_out + 2.0 * $::edge_margin + $::cell_gap}]
            if {$h == 7} { set x_in [expr {$window_width + $x_clock0 + $::edge_margin}] }
            # the loop of the port hop stays inside the window, clear of the
            # next window's rail straps, so its legs stand closer
            set legs [expr {$h < 7 ? $::leg_pitch : $::port_leg_pitch}]
            set leg_out [expr {$x_out + $::track_width + (1 + 2 * $index) * $legs}]
            set leg_in [expr {$leg_out + $legs}]
            set bottom [expr {$y_clock + [dict get $tap bottom] - ($h < 7 ? $depth : $port_depth)}]
            track $yp [expr {$x_out - $::track_width}] [expr {$leg_out + $::track_half}]
            column $leg_out $bottom [expr {$yp + 0.1 + $::via_end}] [list $yp]
            rect m4 [expr {$leg_out - 0.1}] $bottom [expr {$leg_in + 0.1}] [expr {$bottom + $::m4_width}]
            column $leg_in $bottom [expr {$yp + 0.1 + $::via_end}] [list $yp]
            if {$h < 7} {
                track $yp [expr {$leg_in - $::track_half}] [expr {$x_in + $::track_width}]
            } else {
                track $yp [expr {min($leg_in - $::track_half, $window_width - $::track_min)}] $window_width
            }
        }
        track $yp 0.0 [expr {$x_clock0 + $::edge_margin + $::track_width}]
        incr index
    }

    # rails: M3 across the gaps, M4 straps at the left edge
    set strap_x 1.0
    foreach net {vdd vss} {
        set taps {}
        foreach {y_row cell} [list $y_data tap $y_clock tap] {
            set yr [expr {$y_row + [dict get $tap $net]}]
            track $yr 0.0 $window_width
            lappend taps $yr
        }
        set yr [expr {$y_flop + [dict get $flop $net]}]
        track $yr 0.0 $window_width
        lappend taps $yr
        set yk [expr {[lindex [dict get $stages 0] 6] + [dict get $dummy_k $net]}]
        set ye [expr {[lindex [dict get $stages 0] 7] + [dict get $dummy_d $net]}]
        if {abs($yk - $yr) > 0.01 || abs($ye - $yr) > 0.01} {
            foreach yx [lsort -unique -real [list $yk $ye]] {
                if {abs($yx - $yr) > 0.01} { track $yx 0.0 $window_width; lappend taps $yx }
            }
        }
        set taps [lsort -real $taps]
        column $strap_x [lindex $taps 0] [lindex $taps end] $taps
        dict set rails $net [list $strap_x $taps]
        set strap_x [expr {$strap_x + $::strap_pitch}]
    }
    set vbn_data [expr {$y_data + [dict get $tap vbn]}]
    set vbn_clock [expr {$y_clock + [dict get $tap vbn]}]
    track $vbn_data 0.0 $window_width
    track $vbn_clock 0.0 $window_width
    column $strap_x $vbn_clock $vbn_data [list $vbn_clock $vbn_data]
    set vbn_x $strap_x

    # decoupling above the data row, joined by Metal4 to the vbn and vss straps
    set cap_y [expr {$y_data + [dict get $tap top] + $::cap_space}]
    set cap_x [expr {4.0 - [dict get $cap left]}]
    place vbn_cap xcvbn $cap_x $cap_y
    set vbn_level [expr {$cap_y + [lindex [dict get $cap taps top] 0 1]}]
    set vss_level [expr {$cap_y + [lindex [dict get $cap taps bottom] 0 1]}]
    set vbn_end [expr {$cap_x + [lindex [dict get $cap taps top] end 0]}]
    set vss_end [expr {$cap_x + [lindex [dict get $cap taps bottom] end 0]}]
    lassign [dict get $rails vss] vss_x vss_taps
    column $vbn_x $vbn_data $vbn_level
    column $vss_x [lindex $vss_taps end] $vss_level
    rect m4 [expr {$vbn_x - 0.1}] [expr {$vbn_level - 0.1}] [expr {$vbn_end + 0.1}] [expr {$vbn_level + 0.1}]
    rect m4 [expr {$vss_x - 0.1}] [expr {$vss_level - 0.1}] [expr {$vss_end + $::via_end + 0.1}] [expr {$vss_level + 0.1}]

    # ports
    set yp [expr {$y_data + [dict get $tap pinp]}]
    set yn [expr {$y_data + [dict get $tap pinn]}]
    mark m3 0.5 $yp din_p
    mark m3 0.5 $yn din_n
    mark m3 [expr {$window_width - 0.5}] $yp dout_p
    mark m3 [expr {$window_width - 0.5}] $yn dout_n
    set yp [expr {$y_clock + [dict get $tap pinp]}]
    set yn [expr {$y_clock + [dict get $tap pinn]}]
    mark m3 0.5 $yp cin_p
    mark m3 0.5 $yn cin_n
    mark m3 [expr {$window_width - 0.5}] $yp cout_p
    mark m3 [expr {$window_width - 0.5}] $yn cout_n
    set cmid_x [expr {$x_clock0 + $xt}]
    mark m4 $cmid_x [expr {$clock_top - 0.3}] cmid
    for {set k 0} {$k < 4} {incr k} {
        set xf [lindex [dict get $stages $k] 3]
        mark m3 [expr {$xf + 0.5}] [expr {$y_flop + [dict get $flop q]}] q$k
    }
    mark m4 $vbn_x $vbn_data vbn
    mark m3 0.6 [expr {$y_clock + [dict get $tap bottom] - 2.0}] vbp
    mark m4 1.0 [lindex [dict get $rails vdd] 1 0] vdd
    mark m4 [expr {1.0 + $::strap_pitch}] [lindex [dict get $rails vss] 1 0] vss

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
