# One 15.6 um cap_mim_m3_1 unit, as the kit's PCell at ccov 5 and as the drawn unit of
# layout/mim_unit.tcl, each flattened, written to GDS, read back and extracted as signoff
# extracts (capacitance only). Writes mim_unit.txt in the current folder.

source [file join [file dirname [file normalize [info script]]] .. layout mim_unit.tcl]

set side 15.6
set report [open mim_unit.txt w]
units microns
snap internal
drc style drc(full)

# PCell at ccov 5, its bounding box from the origin
proc draw_pcell {side} {
    box 0um 0um 1um 1um
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit w $side l $side ccov 5
    select clear
    set middle [expr {0.2 + $side / 2.0}]
    box [format %.3fum $middle] [format %.3fum $middle] [format %.3fum [expr {$middle + 0.2}]] \
        [format %.3fum [expr {$middle + 0.2}]]
    label top FreeSans 0.3 0 0 0 c metal4
    box 0.05um [format %.3fum $middle] 0.15um [format %.3fum [expr {$middle + 0.2}]]
    label bottom FreeSans 0.3 0 0 0 c metal3
}

# drawn unit with its strap 1 um out of the bottom edge and a bottom plate tab
proc draw_drawn {side} {
    set size [mim_footprint $side]
    set strap [mim_unit 0.0 0.0 $side bottom [expr {$size / 2.0}] 1.0]
    mim_tab 0.0 0.0 $side bottom [expr {$size - 0.6}] 0.6
    lassign $strap x1 y1 x2 y2
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum [expr {$y1 + 0.2}]]
    label top FreeSans 0.3 0 0 0 c metal4
    box 0.05um 5um 0.1um 5.2um
    label bottom FreeSans 0.3 0 0 0 c metal3
}

# femtofarads from an ext2spice value such as 3.07f or 2.1e-16
proc femtofarads {value} {
    set scale {a 1e-3 f 1.0 p 1e3 n 1e6}
    set suffix [string index $value end]
    if {[dict exists $scale $suffix]} {
        return [expr {[string range $value 0 end-1] * [dict get $scale $suffix]}]
    }
    return [expr {$value * 1e15}]
}

foreach variant {pcell drawn} {
    cellname create $variant
    load $variant
    draw_$variant $side

    # flatten and round-trip through GDS, as signoff reads the layout
    select top cell
    expand
    flatten ${variant}_flat
    load ${variant}_flat
    drc check
    drc catchup
    set drc_errors [drc list count total]
    gds write ${variant}.gds
    load $variant
    cellname delete ${variant}_flat
    gds read ${variant}.gds
    load ${variant}_flat
    select top cell
    expand

    extract do local
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    extract no resistance
    extract do aliases
    extract all
    ext2spice -o ${variant}.spice

    # plate-to-plate capacitance beyond the device
    set devices 0
    set coupling 0.0
    set netlist [open ${variant}.spice]
    foreach line [split [read $netlist] \n] {
        if {[string match X* $line] && [string match *cap_mim_m3_1* $line]} {
            incr devices
            puts $report "$variant device: $line"
        }
        if {[string match C* $line] && [llength $line] >= 4} {
            set nodes [lsort [lrange $line 1 2]]
            if {$nodes eq {bottom top}} {
                set coupling [expr {$coupling + [femtofarads [lindex $line 3]]}]
            }
        }
    }
    close $netlist
    puts $report "$variant magic_drc_errors = $drc_errors"
    puts $report "$variant devices = $devices"
    puts $report [format "%s plate_coupling_ff = %.3f" $variant $coupling]
}

close $report
quit -noprompt
