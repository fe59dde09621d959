# One Cref unit at two contact coverages

Magic's sky130A tech orders the capm plane after metal4, so extraction counts metal4 over a cap_mim_m3_1 unit as coupling between its plates, which the capm plate screens in silicon. This record shows how much of that term one 15.6 x 15.6 um unit carries in two drawings: the kit's PCell at ccov 5, and the unit of layout/mim_unit.tcl (metal3 15.88 um square, capm inset 0.14 um, one 0.32 um mimcc 0.08 um inside the capm's edge, a 0.34 um metal4 strap leaving the unit straight from it, and a metal3 tab with a via3 for the bottom plate).

`make mim_unit` runs tools/mim_unit.tcl in Magic and writes mim_unit.txt here. Each unit is flattened, written to GDS, read back and extracted as signoff extracts (capacitance only, no threshold). The file gives the device that Magic finds, the count of Magic's full DRC rules on the unit, and the capacitance between the two plates beyond the device. It was made on 2026-12-24.

| Unit | Plate-to-plate term | Device |
|---|---|---|
| kit PCell, ccov 5 | 3.066 fF | one cap_mim_m3_1, l = w = 15.6 |
| drawn, one contact | 0.129 fF | one cap_mim_m3_1, l = w = 15.6 |

Both units are clean in Magic's DRC. The KLayout deck was not run on the lone unit; it runs on the detector, which contains four of the drawn units, in `signoff run signoff/bhisti_pd.toml`.
