* bhisti_pd plate and far-end capacitance, every switch open

vdd vdd 0 {vdd}
vss vss 0 0

* controls, every switch open, polarity 0
vdet det 0 0
vdetb det_b 0 {vdd}
vrst rst 0 0
vrstb rst_b 0 {vdd}
vxfer xfer 0 0
vxferb xfer_b 0 {vdd}
vpol pol 0 0
vpolb pol_b 0 {vdd}

* integrator inputs held at VDD/2
voutp outp 0 {vdd/2}
voutn outn 0 {vdd/2}

xpd vdd vss det det_b rst rst_b xfer xfer_b pol pol_b outp outn bhisti_pd

* plates and far ends driven together at VDD/2, so Cref and the legs carry no current
vpp xpd.pp 0 dc {vdd/2} ac 1
vpn xpd.pn 0 dc {vdd/2} ac 1
vfa xpd.fa 0 dc {vdd/2} ac 1
vfb xpd.fb 0 dc {vdd/2} ac 1

* the kit's Cref alone, four units at the drawn size with mult raised against mismatch; what the
* detector shows beyond it between the plates is coupling that extraction adds (wiring, the legs,
* metal4 over each unit's contact), kept out of the net term
vkit kit 0 dc 0 ac 1
xkit1 kit 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 mult=10000
xkit2 kit 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 mult=10000
xkit3 kit 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 mult=10000
xkit4 kit 0 sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1 mult=10000

.control
set num_threads=1
save i(vpp) i(vpn) i(vfa) i(vfb) i(vkit)

* common drive: capacitance to ground
ac lin 1 100meg 100meg
let w = 2*pi*100e6
let cpp = abs(imag(i(vpp)))/w
let cpn = abs(imag(i(vpn)))/w
let cfa = abs(imag(i(vfa)))/w
let cfb = abs(imag(i(vfb)))/w
let ckit = abs(imag(i(vkit)))/w

* plate p alone: Cref is the current that it drives into plate n
alter vpn acmag=0
alter vfa acmag=0
alter vfb acmag=0
ac lin 1 100meg 100meg
let cref = abs(imag(i(vpn)))/ac1.w

let plate = (ac1.cpp + ac1.cpn)/2
let far = (ac1.cfa + ac1.cfb)/2
let plate_ff = plate*1e15
let farend_ff = far*1e15
let cref_pf = cref*1e12
let ckit_pf = ac1.ckit*1e12
let coupling_ff = (cref - ac1.ckit)*1e15
let plate_term_pct = 100*plate/(2*cref)
let farend_term_pct = -72*far/cref
let net_term_pct = plate_term_pct + farend_term_pct
let coupling_term_pct = 100*(cref - ac1.ckit)/ac1.ckit
echo "plate_ff = $&plate_ff"
echo "farend_ff = $&farend_ff"
echo "cref_pf = $&cref_pf"
echo "ckit_pf = $&ckit_pf"
echo "plate_term_pct = $&plate_term_pct"
echo "farend_term_pct = $&farend_term_pct"
echo "net_term_pct = $&net_term_pct"
echo "coupling_ff = $&coupling_ff"
echo "coupling_term_pct = $&coupling_term_pct"

* CPU time for the record
rusage everything
.endc
.end
