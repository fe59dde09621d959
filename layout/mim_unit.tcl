# cap_mim_m3_1 unit with one contact, shared by the drawn blocks

# Magic's sky130A tech orders the capm plane after metal4, so extraction counts any metal4 over a
# unit as coupling between its plates (about 84 aF/um2 and 70 aF/um of edge) that the capm plate
# screens in silicon. The kit's PCell puts 3.07 fF of it on a 15.6 um unit at ccov 5. This unit has
# one minimum contact (a single via3 cut) at the edge of the capm and a strap that leaves it
# straight, 0.13 fF of that term.

set mim_enclosure 0.14
set mim_contact 0.32
set mim_contact_inset 0.08
set mim_strap_width 0.34
set mim_strap_overlap 0.005
set mim_tab_width 0.6

proc mim_paint {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Footprint of a unit of capm side "side": its metal3 (the bottom plate), side + 0.28 square.
proc mim_footprint {side} {
    global mim_enclosure
    return [expr {$side + 2 * $mim_enclosure}]
}

# Unit with the lower left corner of its metal3 at (x, y). The top plate's contact sits on edge
# (bottom, top, left or right) with its centre "along" um from the footprint's lower or left
# corner, and its metal4 strap runs "strap" um out beyond the metal3. Returns the strap's box.
proc mim_unit {x y side edge along strap} {
    global mim_enclosure mim_contact mim_contact_inset mim_strap_width mim_strap_overlap
    set size [mim_footprint $side]
    mim_paint m3 $x $y [expr {$x + $size}] [expr {$y + $size}]
    set cx1 [expr {$x + $mim_enclosure}]
    set cy1 [expr {$y + $mim_enclosure}]
    mim_paint mimcap $cx1 $cy1 [expr {$cx1 + $side}] [expr {$cy1 + $side}]

    # contact and strap, in the frame of a bottom edge: u along the edge, v inward
    set u1 [expr {$along - $mim_contact / 2.0}]
    set u2 [expr {$along + $mim_contact / 2.0}]
    set v1 [expr {$mim_enclosure + $mim_contact_inset}]
    set v2 [expr {$v1 + $mim_contact}]
    set s1 [expr {$along - $mim_strap_width / 2.0}]
    set s2 [expr {$along + $mim_strap_width / 2.0}]
    set contact [mim_frame $x $y $size $edge $u1 $v1 $u2 $v2]
    set strap_box [mim_frame $x $y $size $edge $s1 [expr {-$strap}] $s2 [expr {$v2 + $mim_strap_overlap}]]
    mim_paint m4 {*}$strap_box
    mim_paint mimcc {*}$contact
    return $strap_box
}

# Bottom plate tab: metal3 from the footprint's edge out by "length", with a via3 and a metal4 pad
# at its end. Returns the pad's box.
proc mim_tab {x y side edge along length} {
    global mim_tab_width
    set size [mim_footprint $side]
    set u1 [expr {$along - $mim_tab_width / 2.0}]
    set u2 [expr {$along + $mim_tab_width / 2.0}]
    set v1 [expr {-$length}]
    set v2 [expr {$v1 + $mim_tab_width}]
    mim_paint m3 {*}[mim_frame $x $y $size $edge $u1 $v1 $u2 0.0]
    set pad [mim_frame $x $y $size $edge $u1 $v1 $u2 $v2]
    mim_paint m4 {*}$pad
    set via [mim_frame $x $y $size $edge [expr {$along - 0.16}] [expr {$v1 + 0.14}] \
        [expr {$along + 0.16}] [expr {$v1 + 0.46}]]
    mim_paint via3 {*}$via
    return $pad
}

# box given along the edge (u) and inward from it (v), in layout coordinates
proc mim_frame {x y size edge u1 v1 u2 v2} {
    switch -- $edge {
        bottom {return [list [expr {$x + $u1}] [expr {$y + $v1}] [expr {$x + $u2}] [expr {$y + $v2}]]}
        top {return [list [expr {$x + $u1}] [expr {$y + $size - $v2}] [expr {$x + $u2}] [expr {$y + $size - $v1}]]}
        left {return [list [expr {$x + $v1}] [expr {$y + $u1}] [expr {$x + $v2}] [expr {$y + $u2}]]}
        right {return [list [expr {$x + $size - $v2}] [expr {$y + $u1}] [expr {$x + $size - $v1}] [expr {$y + $u2}]]}
        default {error "mim_unit: no edge $edge"}
    }
}

# The unit as a cell of its own, with the contact and strap on its upper edge at the middle, so
# that the strap ends on the metal3 edge at x = (side + 0.28) / 2 for the caller to continue.
proc draw_mim_unit {name side} {
    set parent [cellname list self]
    load $name
    mim_unit 0 0 $side top [expr {[mim_footprint $side] / 2.0}] 0.0
    save $name
    load $parent
}
