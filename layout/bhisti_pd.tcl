# bhisti_pd period detector: devices from the kit's generators, routed over one bus

# Every device sits in one row with its top at y = 0. Each terminal rises on a metal2 stub
# (caps: metal4, falling) to its net's metal3 track in the bus, and a track spans only
# the stubs that it serves, so the plates stay short.

cellname create bhisti_pd
load bhisti_pd
units microns
snap internal
box 0um 0um 1um 1um

# bus
set bus_y 2.0
set track_pitch 0.9
set track_w 0.4
# The legs float on their far ends from the end of detect to the end of transfer, so every charge
# coupled into a leg then reaches the integrator as part of the sample. Their tracks therefore keep
# away from xfer and xfer_b and from the tracks of the other leg: fa and the A leg's nodes lie beside
# tp, fb and the B leg's nodes beside tn, which the crossing switches hold at the integrator inputs.
set tracks {VSS pp VDD pn outp outn tp fa a1 a2 a3 tn fb b1 b2 b3
            up dp un dn rst rst_b xfer_b xfer gpa gna gpb gnb pol pol_b det det_b}
set ports {VDD VSS det det_b rst rst_b xfer xfer_b pol pol_b outp outn}
set labelled {pp pn fa fb}

# Rref segment and Cref unit
source [file join [file dirname [file normalize [info script]]] mim_unit.tcl]
set res_l 47.12
set cap_side 15.6
set cap_footprint [mim_footprint $cap_side]
set device_gap 2.2
set res_pitch 4.84
set cap_gap 8.5
set cap_row_gap 8.5

set stubs {}
set x_next 0.0

proc rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

proc track_y {net} {
    global tracks bus_y track_pitch
    set k [lsearch -exact $tracks $net]
    if {$k < 0} {error "no track for $net"}
    return [expr {$bus_y + $k * $track_pitch}]
}

# metal2 stub from a via1 at (x, y) up to the track of net
proc stub_up {net x y {via 1}} {
    global stubs
    if {$via} {
        rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    }
    set ty [track_y $net]
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.22}] [expr {$x + 0.14}] [expr {$ty + 0.2}]
    rect via2 [expr {$x - 0.14}] [expr {$ty - 0.185}] [expr {$x + 0.14}] [expr {$ty + 0.185}]
    lappend stubs [list $net $x]
}

# metal4 stub from y down to the track of net
proc stub_down {net x1 x2 y} {
    global stubs
    set ty [track_y $net]
    rect m4 $x1 [expr {$ty - 0.2}] $x2 $y
    set xc [expr {($x1 + $x2) / 2.0}]
    rect via3 [expr {$xc - 0.16}] [expr {$ty - 0.16}] [expr {$xc + 0.16}] [expr {$ty + 0.16}]
    lappend stubs [list $net $x1] [list $net $x2]
}

# place a generated cell with its left edge at x_left and its top (or bottom) at y; returns the bbox
proc place {name gencell x_left y align params} {
    box position 0um 0um
    magic::gencell sky130::$gencell $name {*}$params
    select cell $name
    lassign [box values] x1 y1 x2 y2
    if {$align eq "top"} {
        set y [expr {$y - ($y2 - $y1)}]
    }
    move to [format %.3fum $x_left] [format %.3fum $y]
    select cell $name
    set bb [box values]
    select clear
    return $bb
}

# one MOS, gate contacted on top (and, with fingers, on the bottom too), wired drain,
# gate, source, body; fingers alternate source and drain from the left
proc mos {name model w l d g s b {nf 1}} {
    global x_next device_gap
    set params [list w $w l $l nf $nf guard 1 full_metal 1 topc 1]
    if {$nf == 1} {lappend params botc 0}
    set bb [place $name sky130_fd_pr__$model [expr {$x_next + 0.75}] 0.0 top $params]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set hw [expr {($x2 - $x1) / 2.0}]
    set pmos [string match p* $model]
    set xg [expr {$x2 + 0.6}]

    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
        set yv [expr {$cy - 0.155}]
        set yg [list [expr {$cy + $w / 2.0 + ($pmos ? 0.14 : 0.12)}]]
        set xpad [expr {$cx - 0.145}]
    } else {
        set pitch [expr {$l < 0.2 ? 0.48 : 0.54}]
        set yv $cy
        set dy [expr {$w / 2.0 + ($pmos ? 0.32 : 0.275)}]
        set yg [list [expr {$cy + $dy}] [expr {$cy - $dy}]]
        set xpad [expr {$cx - $nf * $pitch / 2.0}]
    }

    # diffusion strips
    for {set k 0} {$k <= $nf} {incr k} {
        set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
        set net [expr {$k % 2 ? $d : $s}]
        rect m1 [expr {$x - 0.13}] [expr {$yv - 0.2}] [expr {$x + 0.13}] [expr {$yv + 0.2}]
        stub_up $net $x $yv
    }

    # gate bars out to the right, joined there
    foreach y $yg {
        rect m1 $xpad [expr {$y - 0.115}] [expr {$xg + 0.13}] [expr {$y + 0.115}]
    }
    set ytop [lindex $yg 0]
    set ybot [lindex $yg end]
    rect m1 [expr {$xg - 0.13}] [expr {$ybot - 0.2}] [expr {$xg + 0.13}] [expr {$ytop + 0.2}]
    stub_up $g $xg $ytop

    # body tap from the left side of the guard ring
    set ring [expr {$hw - ($pmos ? 0.265 : 0.21)}]
    set xr [expr {$cx - $ring}]
    set xb [expr {$x1 - 0.6}]
    rect mcon [expr {$xr - 0.085}] [expr {$cy - 0.5}] [expr {$xr + 0.085}] [expr {$cy + 0.5}]
    rect m1 [expr {$xb - 0.13}] [expr {$cy - 0.5}] [expr {$xr + 0.145}] [expr {$cy + 0.5}]
    stub_up $b $xb $cy

    set x_next [expr {$x2 + $device_gap - 0.75}]
}

# one Rref segment, vertical, between net top and net bottom
proc segment {name top bottom} {
    global x_next res_l res_pitch
    set bb [place $name sky130_fd_pr__res_high_po_0p69 $x_next 0.0 top [list l $res_l guard 1]]
    lassign $bb x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set yh [expr {$res_l / 2.0 + 1.0}]

    stub_up $top $cx [expr {$cy + $yh}]

    # bottom head jogs right on metal2 before it rises
    set yb [expr {$cy - $yh}]
    set xj [expr {$x2 + 0.6}]
    rect via1 [expr {$cx - 0.13}] [expr {$yb - 0.13}] [expr {$cx + 0.13}] [expr {$yb + 0.13}]
    rect m2 [expr {$cx - 0.22}] [expr {$yb - 0.22}] [expr {$xj + 0.14}] [expr {$yb + 0.14}]
    stub_up $bottom $xj $yb 0

    # substrate from the left side of the guard ring
    set xr [expr {$x1 + 0.21}]
    set xb [expr {$x1 - 0.6}]
    rect mcon [expr {$xr - 0.085}] [expr {$cy - 0.5}] [expr {$xr + 0.085}] [expr {$cy + 0.5}]
    rect m1 [expr {$xb - 0.13}] [expr {$cy - 0.5}] [expr {$xr + 0.145}] [expr {$cy + 0.5}]
    stub_up VSS $xb $cy

    set x_next [expr {$x1 + $res_pitch}]
}

# one Cref unit at column col, row 0 (next to the bus) or 1

# Each unit has one top plate contact and no other metal4 over it, because extraction counts metal4
# over a unit as plate coupling that silicon does not have. Magic also couples edges up to 8 um apart,
# so a vertical of one plate keeps 8 um from the other plate's verticals and metal3 wherever they run
# side by side. Row 0 drops straight to the bus. Row 1 goes round the outside of its column, with the
# top plate next to the row 0 unit of the same net and the bottom plate 9 um further out.
proc unit {col row top bottom} {
    global cap_side cap_gap cap_row_gap cap_x0 cap_y0 cap_footprint
    set x1 [expr {$cap_x0 + $col * ($cap_footprint + $cap_gap)}]
    set y1 [expr {$cap_y0 + $row * ($cap_footprint + $cap_row_gap)}]
    set near [expr {$cap_footprint - 1.0}]

    if {$row == 0} {
        set strap_along [expr {$col ? 1.0 : $near}]
        set tab_along [expr {$col ? $near : 1.0}]
        mim_unit $x1 $y1 $cap_side bottom $strap_along 0.0
        plate_drop $top [expr {$x1 + $strap_along}] $y1
        mim_tab $x1 $y1 $cap_side bottom $tab_along 0.6
        plate_drop $bottom [expr {$x1 + $tab_along}] $y1
        return
    }

    set edge [expr {$col ? "right" : "left"}]
    set out [expr {$col ? 1.0 : -1.0}]
    set x_edge [expr {$col ? $x1 + $cap_footprint : $x1}]
    set x_near [expr {$x_edge + $out * 1.5}]
    set x_far [expr {$x_near + $out * 9.0}]

    lassign [mim_unit $x1 $y1 $cap_side $edge 1.0 1.7] sx1 sy1 sx2 sy2
    plate_drop $top $x_near $sy2

    lassign [mim_tab $x1 $y1 $cap_side $edge $near 0.6] px1 py1 px2 py2
    rect m4 [expr {min($px1, $x_far)}] $py1 [expr {max($px2, $x_far)}] $py2
    plate_drop $bottom $x_far $py2
}

# narrow metal4 drop from y to the plate's track, centred on x, because each one crosses the other
# plate's track
proc plate_drop {net x y} {
    stub_down $net [expr {$x - 0.17}] [expr {$x + 0.17}] $y
}

# left half: plate p and leg A
set x_next 0.0
mos MSPAN nfet_01v8 1 0.15 gpa pol_b det_b VSS
mos MSPAP pfet_01v8 2 0.15 gpa pol det_b VDD
mos MKPA pfet_01v8 1 0.15 gpa pol_b VDD VDD
mos MSNAN nfet_01v8 1 0.15 gna pol det VSS
mos MSNAP pfet_01v8 2 0.15 gna pol_b det VDD
mos MKNA nfet_01v8 1 0.15 gna pol_b VSS VSS
mos MPA pfet_01v8 16 0.25 fa gpa VDD VDD 4
mos MNA nfet_01v8 7 0.15 fa gna VSS VSS 2
mos MTA nfet_01v8 3 0.15 fa VSS fa VSS 1
mos MPRP1 pfet_01v8 8 0.25 up pol_b VDD VDD
mos MPRP2 pfet_01v8 8 0.25 pp rst_b up VDD
mos MNRP1 nfet_01v8 2 0.15 dp pol_b VSS VSS
mos MNRP2 nfet_01v8 2 0.15 pp rst dp VSS
mos MDXP nfet_01v8_lvt 12 0.15 pp xfer_b pp VSS
mos MXP nfet_01v8_lvt 16 0.15 pp xfer tp VSS
mos MCPP nfet_01v8_lvt 16 0.15 tp pol_b outp VSS
mos MCPN nfet_01v8_lvt 16 0.15 tp pol outn VSS

# Rref: dummy, A B B A A B B A, dummy; leg A starts at fa on the left, leg B ends at fb
set res_x0 [expr {$x_next + 0.8}]
set x_next $res_x0
segment RDL VSS VSS
segment RA4 a3 fa
segment RB1 pn b1
segment RB2 b1 b2
segment RA3 a2 a3
segment RA2 a1 a2
segment RB3 b2 b3
segment RB4 b3 fb
segment RA1 pp a1
segment RDR VSS VSS
set res_x1 $x_next
set x_next [expr {$x_next + 0.8}]

# right half mirrors the left: plate n and leg B
mos MCNP nfet_01v8_lvt 16 0.15 tn pol outp VSS
mos MCNN nfet_01v8_lvt 16 0.15 tn pol_b outn VSS
mos MXN nfet_01v8_lvt 16 0.15 pn xfer tn VSS
mos MDXN nfet_01v8_lvt 12 0.15 pn xfer_b pn VSS
mos MNRN2 nfet_01v8 2 0.15 pn rst dn VSS
mos MNRN1 nfet_01v8 2 0.15 dn pol VSS VSS
mos MPRN2 pfet_01v8 8 0.25 pn rst_b un VDD
mos MPRN1 pfet_01v8 8 0.25 un pol VDD VDD
mos MTB nfet_01v8 3 0.15 fb VSS fb VSS 1
mos MNB nfet_01v8 7 0.15 fb gnb VSS VSS 2
mos MPB pfet_01v8 16 0.25 fb gpb VDD VDD 4
mos MKNB nfet_01v8 1 0.15 gnb pol VSS VSS
mos MSNBP pfet_01v8 2 0.15 gnb pol det VDD
mos MSNBN nfet_01v8 1 0.15 gnb pol_b det VSS
mos MKPB pfet_01v8 1 0.15 gpb pol VDD VDD
mos MSPBP pfet_01v8 2 0.15 gpb pol_b det_b VDD
mos MSPBN nfet_01v8 1 0.15 gpb pol det_b VSS
set x_end $x_next

# Cref: A top on pp, B top on pn; BA under AB, centred on the resistors
set cap_w [expr {2 * $cap_footprint + $cap_gap}]
set cap_x0 [expr {($res_x0 + $res_x1) / 2.0 - $cap_w / 2.0}]
set cap_y0 [expr {[track_y [lindex $tracks end]] + 1.5}]
foreach {name col row half} {
    CB0 0 0 B  CA0 1 0 A
    CA1 0 1 A  CB1 1 1 B
} {
    if {$half eq "A"} {
        unit $col $row pp pn
    } else {
        unit $col $row pn pp
    }
}

# tracks over the span of their stubs, ports and plates labelled
foreach net $tracks {
    set xs {}
    foreach s $stubs {
        if {[lindex $s 0] eq $net} {lappend xs [lindex $s 1]}
    }
    if {[llength $xs] == 0} {error "track $net serves nothing"}
    set xs [lsort -real $xs]
    set ty [track_y $net]
    set xl [expr {[lindex $xs 0] - 0.3}]
    set xh [expr {[lindex $xs end] + 0.3}]
    if {[lsearch -exact $ports $net] >= 0} {
        set xl [expr {min($xl, -1.0)}]
    }
    rect m3 $xl [expr {$ty - $track_w / 2.0}] $xh [expr {$ty + $track_w / 2.0}]
    if {[lsearch -exact $ports $net] >= 0 || [lsearch -exact $labelled $net] >= 0} {
        box [format %.3fum [expr {$xl + 0.1}]] [format %.3fum [expr {$ty - 0.1}]] \
            [format %.3fum [expr {$xl + 0.3}]] [format %.3fum [expr {$ty + 0.1}]]
        label $net FreeSans 0.3 0 0 0 c metal3
        set index [lsearch -exact $ports $net]
        if {$index >= 0} {
            select area label
            port make [expr {$index + 1}]
            select clear
        }
    }
}

select top cell
puts "bhisti_pd bounding box [box values]"
save bhisti_pd
gds write bhisti_pd.gds
quit -noprompt
