# bhisti_ota layout, from the kit's device generators and the MIM unit of mim_unit.tcl
#
# Source and drain contacts go down to metal2 tracks in the lower channel and gates up to
# tracks in the upper channel, on metal1 stubs with a via at the net's own track. Every
# capacitor plate reaches the lower channel on metal3 or metal4.

source [file join [file dirname [info script]] mim_unit.tcl]
set cell bhisti_ota
drc off
snap internal
load $cell

box 0 0 0 0

# geometry helpers, in um
proc um {v} { return [format %.3fum $v] }
proc paint_box {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# generated cell, saved and read back so that its terminals can be found
proc device_cell {gen params} {
    global cell shapes
    set name [magic::gencell_makecell sky130::$gen {*}$params]
    if {![info exists shapes($name)]} {
        load $name
        save $name
        load $cell
        set file [open $name.mag r]
        set layer ""
        set scale 0.01
        set list {}
        while {[gets $file line] >= 0} {
            if {[regexp {^magscale (\d+) (\d+)} $line -> num den]} {
                set scale [expr {0.01 * $num / double($den)}]
            } elseif {[regexp {^<< (\S+) >>} $line -> layer]} {
            } elseif {[regexp {^rect (\S+) (\S+) (\S+) (\S+)} $line -> x1 y1 x2 y2]} {
                if {$layer ne "checkpaint"} {
                    lappend list $layer [expr {$x1 * $scale}] [expr {$y1 * $scale}] \
                        [expr {$x2 * $scale}] [expr {$y2 * $scale}]
                }
            }
        }
        close $file
        set shapes($name) $list
    }
    return $name
}

proc rects {name layers} {
    global shapes
    set out {}
    foreach {layer x1 y1 x2 y2} $shapes($name) {
        if {[lsearch -exact $layers $layer] >= 0} { lappend out [list $x1 $y1 $x2 $y2] }
    }
    return $out
}

proc bounds {list} {
    set xl 1e9; set yb 1e9; set xr -1e9; set yt -1e9
    foreach r $list {
        lassign $r x1 y1 x2 y2
        set xl [expr {min($xl, $x1)}]; set yb [expr {min($yb, $y1)}]
        set xr [expr {max($xr, $x2)}]; set yt [expr {max($yt, $y2)}]
    }
    return [list $xl $yb $xr $yt]
}

proc place {name x y} {
    box 0 0 0 0
    getcell $name child 0 0 parent [um $x] [um $y]
}

# connection lists: net -> {x ...} in each channel
array set lower {}
array set upper {}
set links {}

proc connect_lower {net x} { global lower; lappend lower($net) $x }
proc connect_upper {net x} { global upper; lappend upper($net) $x }

# --------------------------------------------------------------------------------------
# transistor row: one line a unit, split devices are parallel units of the same device
# unit  generator  w_finger  l  nf  drain  gate  source  body
set row {
    MSVNP  nfet_01v8_lvt  0.42 0.15 1  ap    cm1    vcm    VSS
    MSVPP  pfet_01v8      0.42 0.15 1  ap    cm1_b  vcm    VDD
    MSBP   nfet_01v8_lvt  0.42 0.15 1  bp    cm1    nbias  VSS
    MSONP  nfet_01v8_lvt  0.42 0.15 1  ap    cm2    outp   VSS
    MSOPP  pfet_01v8      0.42 0.15 1  outp  cm2_b  ap     VDD
    MSCP   nfet_01v8_lvt  0.42 0.15 1  bp    cm2    vctl   VSS
    MR1P   pfet_01v8      0.42 2    1  inp   xp     xp     xp
    MR2P   pfet_01v8      0.42 2    1  vcmi  xp     xp     xp
    MP1a   pfet_01v8      6    2    6  f1    pbias  VDD    VDD
    MP2a   pfet_01v8      6    2    6  f2    pbias  VDD    VDD
    MP2b   pfet_01v8      6    2    6  f2    pbias  VDD    VDD
    MP1b   pfet_01v8      6    2    6  f1    pbias  VDD    VDD
    MPC1a  pfet_01v8      7    1    2  outn  pcas   f1     VDD
    MPC2a  pfet_01v8      7    1    2  outp  pcas   f2     VDD
    MPC2b  pfet_01v8      7    1    2  outp  pcas   f2     VDD
    MPC1b  pfet_01v8      7    1    2  outn  pcas   f1     VDD
    DL     nfet_01v8_lvt  7.5  1    2  VSS   VSS    VSS    VSS
    M1a    nfet_01v8_lvt  7.5  1    2  f1    inp    tail   VSS
    M2a    nfet_01v8_lvt  7.5  1    2  f2    inn    tail   VSS
    M2b    nfet_01v8_lvt  7.5  1    2  f2    inn    tail   VSS
    M1b    nfet_01v8_lvt  7.5  1    2  f1    inp    tail   VSS
    M1c    nfet_01v8_lvt  7.5  1    2  f1    inp    tail   VSS
    M2c    nfet_01v8_lvt  7.5  1    2  f2    inn    tail   VSS
    M2d    nfet_01v8_lvt  7.5  1    2  f2    inn    tail   VSS
    M1d    nfet_01v8_lvt  7.5  1    2  f1    inp    tail   VSS
    DR     nfet_01v8_lvt  7.5  1    2  VSS   VSS    VSS    VSS
    MT     nfet_01v8      6    2    4  tail  nbias  VSS    VSS
    MNC1a  nfet_01v8      7    1    1  outn  ncas   s1     VSS
    MNC2a  nfet_01v8      7    1    1  outp  ncas   s2     VSS
    MNC2b  nfet_01v8      7    1    1  outp  ncas   s2     VSS
    MNC1b  nfet_01v8      7    1    1  outn  ncas   s1     VSS
    MN1a   nfet_01v8      7    2    1  s1    vctl   VSS    VSS
    MN2a   nfet_01v8      7    2    1  s2    vctl   VSS    VSS
    MN2b   nfet_01v8      7    2    1  s2    vctl   VSS    VSS
    MN1b   nfet_01v8      7    2    1  s1    vctl   VSS    VSS
    MR2N   pfet_01v8      0.42 2    1  vcmi  xn     xn     xn
    MR1N   pfet_01v8      0.42 2    1  inn   xn     xn     xn
    MSCN   nfet_01v8_lvt  0.42 0.15 1  bn    cm2    vctl   VSS
    MSOPN  pfet_01v8      0.42 0.15 1  outn  cm2_b  an     VDD
    MSONN  nfet_01v8_lvt  0.42 0.15 1  an    cm2    outn   VSS
    MSBN   nfet_01v8_lvt  0.42 0.15 1  bn    cm1    nbias  VSS
    MSVPN  pfet_01v8      0.42 0.15 1  an    cm1_b  vcm    VDD
    MSVNN  nfet_01v8_lvt  0.42 0.15 1  an    cm1    vcm    VSS
    MRB    nfet_01v8      3    2    1  rt    nbias  VSS    VSS
    MRT    nfet_01v8_lvt  7.5  1    2  VDD   vcmi   rt     VSS
    MAT    pfet_01v8      5.4  2    2  sa    pbias  VDD    VDD
    MA1    pfet_01v8_lvt  5    1    2  da    tail   sa     sa
    MA2    pfet_01v8_lvt  5    1    2  db    rt     sa     sa
    MM1    nfet_01v8      2    2    1  da    da     VSS    VSS
    MM2    nfet_01v8      2    2    1  cg    da     VSS    VSS
    MM3    nfet_01v8      2.2  2    1  cp    da     VSS    VSS
    MM4    nfet_01v8      2    2    1  db    db     VSS    VSS
    MM5    nfet_01v8      2    2    1  dp    db     VSS    VSS
    MP5    pfet_01v8      4    2    1  dp    dp     VDD    VDD
    MP6    pfet_01v8      4.4  2    1  cg    dp     VDD    VDD
    MP7    pfet_01v8      4    2    1  cp    dp     VDD    VDD
    MD     nfet_01v8      2.5  5    1  cg    cg     VSS    VSS
    MPD    pfet_01v8      5    5    1  cp    cp     VDD    VDD
    MKP    nfet_01v8      2    20   1  inp   cg     VSS    VSS
    MKN    nfet_01v8      2    20   1  inn   cg     VSS    VSS
    MQP    pfet_01v8      4    20   1  inp   cp     VDD    VDD
    MQN    pfet_01v8      4    20   1  inn   cp     VDD    VDD
}

set gap 2.0
set x 0.0
set placed {}
foreach {unit gen w l nf drain gate source body} $row {
    # a long device takes a tap column on its right as well, for latch-up spacing
    set right [expr {$l > 10 ? 1 : 0}]
    set name [device_cell sky130_fd_pr__$gen \
        [list w $w l $l nf $nf guard 1 glc 1 grc $right gtc 0 gbc 0 topc 1 botc 0]]
    set ring [bounds [rects $name {psubdiff nsubdiff psubdiffcont nsubdiffcont}]]
    set outline [bounds [rects $name {psubdiff nsubdiff nwell}]]
    set dx [expr {$x - [lindex $outline 0]}]
    set dy [expr {-[lindex $ring 1]}]
    place $name $dx $dy
    lappend placed $unit $name $dx $dy $drain $gate $source $body
    set x [expr {$x + [lindex $outline 2] - [lindex $outline 0] + $gap}]
}
set row_end $x

# height of the row
set row_top 0.0
foreach {unit name dx dy drain gate source body} $placed {
    set top [lindex [bounds [rects $name {psubdiff nsubdiff}]] 3]
    set row_top [expr {max($row_top, $top + $dy)}]
}

# terminals of each unit
set stubs_lower {}
set stubs_upper {}
foreach {unit name dx dy drain gate source body} $placed {
    # source and drain contacts alternate from the left, source first
    set contacts [lsort -real -index 0 [rects $name {ndiffc pdiffc}]]
    set k 0
    foreach c $contacts {
        lassign $c x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2 + $dx}]
        set net [expr {$k % 2 == 0 ? $source : $drain}]
        lappend stubs_lower $net $xc [expr {$y1 + $dy - 0.06}]
        incr k
    }

    # gate pads joined by a bar, one stub up
    set pads [lsort -real -index 0 [rects $name {polycont}]]
    lassign [bounds $pads] px1 py1 px2 py2
    paint_box metal1 [expr {$px1 + $dx - 0.012}] [expr {$py1 + $dy - 0.03}] \
        [expr {$px2 + $dx + 0.012}] [expr {$py2 + $dy + 0.03}]
    lassign [lindex $pads 0] gx1 gy1 gx2 gy2
    lappend stubs_upper $gate [expr {($gx1 + $gx2) / 2 + $dx}] [expr {$py2 + $dy + 0.03}]

    # tap on the left side of the guard ring
    set taps [lsort -real -index 0 [rects $name {psubdiffcont nsubdiffcont}]]
    lassign [lindex $taps 0] tx1 ty1 tx2 ty2
    paint_box mcon [expr {$tx1 + $dx}] [expr {$ty1 + $dy}] [expr {$tx2 + $dx}] [expr {$ty2 + $dy}]
    paint_box metal1 [expr {$tx1 + $dx - 0.045}] [expr {$ty1 + $dy - 0.06}] \
        [expr {$tx2 + $dx + 0.045}] [expr {$ty2 + $dy + 0.06}]
    lappend stubs_lower $body [expr {($tx1 + $tx2) / 2 + $dx}] [expr {$ty2 + $dy + 0.06}]
}

# --------------------------------------------------------------------------------------
# track order in each channel, nearest the row first
set lower_nets {VSS VDD tail f1 f2 outp outn s1 s2 inp inn xp xn vcmi ap an bp bn vcm nbias vctl rt sa da db dp cg cp}
set upper_nets {VSS inp inn nbias pbias pcas ncas vctl cm1 cm1_b cm2 cm2_b xp xn vcmi tail rt da db dp cg cp}
set pitch 0.8
set k 0
foreach net $lower_nets { set track_lower($net) [expr {-1.6 - $k * $pitch}]; incr k }
set lower_bottom [expr {-1.6 - $k * $pitch}]
set k 0
foreach net $upper_nets { set track_upper($net) [expr {$row_top + 1.6 + $k * $pitch}]; incr k }

proc via1_at {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    paint_box metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    paint_box via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

foreach {net xc ytop} $stubs_lower {
    set ty $track_lower($net)
    paint_box metal1 [expr {$xc - 0.13}] [expr {$ty - 0.16}] [expr {$xc + 0.13}] $ytop
    via1_at $xc $ty
    connect_lower $net $xc
}
foreach {net xc ybot} $stubs_upper {
    set ty $track_upper($net)
    paint_box metal1 [expr {$xc - 0.13}] $ybot [expr {$xc + 0.13}] [expr {$ty + 0.16}]
    via1_at $xc $ty
    connect_upper $net $xc
}

# nets in both channels are joined beyond the row's end
set xl [expr {$row_end + 1.0}]
foreach net $upper_nets {
    if {[info exists lower($net)] && [info exists upper($net)]} {
        set y1 $track_lower($net)
        set y2 $track_upper($net)
        paint_box metal1 [expr {$xl - 0.13}] [expr {$y1 - 0.16}] [expr {$xl + 0.13}] [expr {$y2 + 0.16}]
        via1_at $xl $y1
        via1_at $xl $y2
        connect_lower $net $xl
        connect_upper $net $xl
        set xl [expr {$xl + 0.8}]
    }
}

# --------------------------------------------------------------------------------------
# capacitors: the Cint array under the lower channel, single units in a column beside it
proc cap_cell {w} {
    set name bhisti_ota_mim[string map {. p} $w]
    if {[lsearch -exact [cellname list allcells] $name] < 0} { draw_mim_unit $name $w }
    return $name
}

# bottom plate and the x of the top plate's strap, in the unit's own um
proc cap_geometry {w} {
    set outer [expr {$w + 0.28}]
    return [list [list 0 0 $outer $outer] [expr {$outer / 2.0}]]
}

# A unit placed upside down has its strap on the lower edge.
proc place_unit {name x y flip} {
    place $name $x $y
    if {$flip} { upsidedown }
}

# strap from a capacitor up to its track: metal3 ends in via2, metal4 in via3 and via2
proc strap_up {layer net x y0} {
    global track_lower
    set ty $track_lower($net)
    if {$layer eq "metal3"} {
        paint_box metal3 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$ty + 0.25}]
    } else {
        paint_box metal4 [expr {$x - 0.5}] $y0 [expr {$x + 0.5}] [expr {$ty + 1.0}]
        paint_box metal3 [expr {$x - 0.3}] [expr {$ty - 0.25}] [expr {$x + 0.3}] [expr {$ty + 1.0}]
        paint_box via3 [expr {$x - 0.2}] [expr {$ty + 0.5}] [expr {$x + 0.2}] [expr {$ty + 0.9}]
    }
    paint_box via2 [expr {$x - 0.2}] [expr {$ty - 0.2}] [expr {$x + 0.2}] [expr {$ty + 0.2}]
    connect_lower $net $x
}

# single capacitors: unit  width  top  bottom
set singles {
    CV1  30 vcmi VSS
    CCP  7  vctl outp
    CSP  5  bp   ap
    CSN  5  bn   an
    CCN  7  vctl outn
    CV2  30 vcmi VSS
}
set cap_pitch 34.0
set cols 5
set rows 4
set array_left 10.0

# Cint array, ten units a side. Rows 0 and 3 hold the p side in the even columns, rows 1 and 2
# in the odd ones, so both sides share one centroid. A unit whose top plate
# is inp reaches the metal4 inp bus above its row and the metal3 outn bus below it; an inn
# unit the reverse, so no strap crosses a bus of the other net. Only the 0.6 um top plate
# strap crosses the unit's edge on metal4.
set unit [cap_cell 30]
lassign [cap_geometry 30] bplate strap_x
set cell_h [expr {[lindex $bplate 3] - [lindex $bplate 1]}]
set row_pitch [expr {$cell_h + 8.0}]
set array_top [expr {$lower_bottom - 6.0}]
for {set r 0} {$r < $rows} {incr r} {
    set ytop [expr {$array_top - $r * $row_pitch}]
    for {set c 0} {$c < $cols} {incr c} {
        set x [expr {$array_left + $c * $cap_pitch}]
        set y [expr {$ytop - $cell_h}]
        set flip [expr {$r == 1 || $r == 2}]
        set up [expr {($c + $flip) % 2 == 0}]
        place_unit $unit $x $y [expr {!$up}]
        set xm [expr {$x + $strap_x}]
        set b_top $ytop
        set b_bot $y
        if {$up} {
            # inp up on metal4, outn down on metal3
            paint_box metal4 [expr {$xm - 0.3}] [expr {$b_top - 0.1}] [expr {$xm + 0.3}] [expr {$b_top + 3.1}]
            paint_box metal3 [expr {$xm - 2}] [expr {$b_bot - 3.1}] [expr {$xm + 2}] [expr {$b_bot + 0.1}]
        } else {
            paint_box metal4 [expr {$xm - 0.3}] [expr {$b_bot - 3.1}] [expr {$xm + 0.3}] [expr {$b_bot + 0.1}]
            paint_box metal3 [expr {$xm - 2}] [expr {$b_top - 0.1}] [expr {$xm + 2}] [expr {$b_top + 3.1}]
        }
    }
}

# buses above and below each row; inp and outp leave on the left, inn and outn on the right
set bus_left_m4 [expr {$array_left - 3.0}]
set bus_left_m3 [expr {$array_left - 6.0}]
set array_right [expr {$array_left + ($cols - 1) * $cap_pitch + $cell_h}]
set bus_right_m4 [expr {$array_right + 3.0}]
set bus_right_m3 [expr {$array_right + 6.0}]
set first_top [expr {$array_top}]
set last_bottom [expr {$array_top - ($rows - 1) * $row_pitch - $cell_h}]
for {set r 0} {$r <= $rows} {incr r} {
    # above row r (lower bus of the gap): inp on metal4, outp on metal3
    if {$r < $rows} {
        set yb [expr {$array_top - $r * $row_pitch + 1.6}]
        paint_box metal4 [expr {$bus_left_m4 - 0.75}] $yb [expr {$array_right - 1.0}] [expr {$yb + 1.5}]
        paint_box metal3 [expr {$bus_left_m3 - 0.75}] $yb [expr {$array_right - 1.0}] [expr {$yb + 1.5}]
    }
    # below row r - 1 (upper bus of the gap): inn on metal4, outn on metal3
    if {$r > 0} {
        set yt [expr {$array_top - ($r - 1) * $row_pitch - $cell_h - 1.6}]
        paint_box metal4 [expr {$array_left + 1.0}] [expr {$yt - 1.5}] [expr {$bus_right_m4 + 0.75}] $yt
        paint_box metal3 [expr {$array_left + 1.0}] [expr {$yt - 1.5}] [expr {$bus_right_m3 + 0.75}] $yt
    }
}

# vertical buses up to the lower channel
set y_first_bus [expr {$array_top - $cell_h - 1.6}]
paint_box metal4 [expr {$bus_right_m4 - 0.75}] [expr {$last_bottom - 3.1}] [expr {$bus_right_m4 + 0.75}] $y_first_bus
paint_box metal3 [expr {$bus_right_m3 - 0.75}] [expr {$last_bottom - 3.1}] [expr {$bus_right_m3 + 0.75}] $y_first_bus
paint_box metal4 [expr {$bus_left_m4 - 0.75}] [expr {$last_bottom}] [expr {$bus_left_m4 + 0.75}] [expr {$first_top + 3.1}]
paint_box metal3 [expr {$bus_left_m3 - 0.75}] [expr {$last_bottom}] [expr {$bus_left_m3 + 0.75}] [expr {$first_top + 3.1}]
strap_up metal4 inp $bus_left_m4 [expr {$first_top + 2.0}]
strap_up metal3 outp $bus_left_m3 [expr {$first_top + 2.0}]
strap_up metal4 inn $bus_right_m4 [expr {$y_first_bus - 0.5}]
strap_up metal3 outn $bus_right_m3 [expr {$y_first_bus - 0.5}]

# Single units in a column right of the array, each on its own pair of columns to the lower
# channel. A lower unit takes columns further out, so no strap crosses another on its layer.
set x [expr {$bus_right_m3 + 4.0}]
set y [expr {$lower_bottom - 4.0}]
set widest 0.0
foreach {unit w top bottom} $singles {
    set widest [expr {max($widest, $w + 0.28)}]
}
set bundle [expr {$x + $widest + 2.5}]
set k 0
foreach {unit w top bottom} $singles {
    set name [cap_cell $w]
    lassign [cap_geometry $w] bplate strap_x
    set side [lindex $bplate 2]
    place_unit $name $x [expr {$y - $side}] 0
    set x4 [expr {$bundle + 5.0 * $k}]
    set x3 [expr {$x4 + 2.5}]

    # top plate strap up into the gap above, then across on metal4
    set xt [expr {$x + $strap_x}]
    set gy [expr {$y + 1.5}]
    paint_box metal4 [expr {$xt - 0.3}] [expr {$y - 0.1}] [expr {$xt + 0.3}] [expr {$gy + 0.5}]
    paint_box metal4 [expr {$xt - 0.3}] [expr {$gy - 0.5}] [expr {$x4 + 0.5}] [expr {$gy + 0.5}]
    strap_up metal4 $top $x4 [expr {$gy - 0.5}]

    # bottom plate across on metal3 at mid-height
    set my [expr {$y - $side / 2.0}]
    paint_box metal3 [expr {$x + $side - 0.1}] [expr {$my - 0.5}] [expr {$x3 + 0.5}] [expr {$my + 0.5}]
    strap_up metal3 $bottom $x3 [expr {$my - 0.5}]

    set y [expr {$y - $side - 3.0}]
    incr k
}

# --------------------------------------------------------------------------------------
# metal2 tracks over the span of their connections
foreach net [array names lower] {
    set xs [lsort -real $lower($net)]
    set ty $track_lower($net)
    paint_box metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
}
foreach net [array names upper] {
    set xs [lsort -real $upper($net)]
    set ty $track_upper($net)
    paint_box metal2 [expr {[lindex $xs 0] - 0.3}] [expr {$ty - 0.2}] [expr {[lindex $xs end] + 0.3}] [expr {$ty + 0.2}]
}

# ports, labelled on their tracks
set index 1
foreach port {VDD VSS inp inn outp outn nbias ncas pbias pcas vcm vcmi cm1 cm1_b cm2 cm2_b} {
    if {[info exists lower($port)]} {
        set x [lindex [lsort -real $lower($port)] 0]
        set ty $track_lower($port)
    } else {
        set x [lindex [lsort -real $upper($port)] 0]
        set ty $track_upper($port)
    }
    box [um [expr {$x - 0.1}]] [um [expr {$ty - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$ty + 0.1}]]
    label $port c metal2
    port make $index
    incr index
}

select top cell
expand
writeall force
gds write $cell.gds
quit -noprompt
