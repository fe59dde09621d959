# MIM capacitor unit with the least metal4 over the plates
#
# Magic extracts metal4 over a MIM as metal4-to-metal3 capacitance that the capm plate hides in
# silicon, so the top plate takes one contact near its upper edge and a narrow metal4 strap
# that leaves the unit straight up. The cell's origin is the lower left corner of the metal3
# bottom plate, whose side is the MIM's side plus 0.28 um. The strap ends on the plate's upper
# edge at x = (side + 0.28) / 2, for the caller to continue.

proc draw_mim_unit {name side} {
    set parent [cellname list self]
    load $name
    set outer [expr {$side + 0.28}]
    set middle [expr {$outer / 2.0}]
    set edge [expr {$side + 0.14}]

    # bottom plate, then the MIM inset 0.14 um
    box 0um 0um ${outer}um ${outer}um
    paint metal3
    box 0.14um 0.14um ${edge}um ${edge}um
    paint mimcap

    # one contact 0.08 um inside the MIM's upper edge
    set contact_top [expr {$edge - 0.08}]
    set contact_bottom [expr {$contact_top - 0.4}]
    box [expr {$middle - 0.2}]um ${contact_bottom}um [expr {$middle + 0.2}]um ${contact_top}um
    paint mimcapcontact

    # strap
    box [expr {$middle - 0.3}]um [expr {$contact_bottom - 0.1}]um [expr {$middle + 0.3}]um ${outer}um
    paint metal4

    save $name
    load $parent
}
