* bhisti_vco period jitter, an estimate from .noise

vsup vdd 0 {vdd}
vss vss 0 0

* bias stand-in, as in the vco bench
erref rtop 0 vdd 0 {0.1 / vdd}
xrref rtop rbot 0 sky130_fd_pr__res_high_po W=0.6 L=16 mult=1
vrmeas rbot 0 0
fnbias 0 nbias vrmeas 0.0935
xnbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
fpbias pbias 0 vrmeas 0.0935
xpbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
vncas ncas nbias 0.25
vpcas pbias pcas 0.25
vcm vcm 0 0.9

* control, set per run to put the ring on the reference period
vdiff diff 0 0
ectlp ctlp_s vcm diff 0 0.5
ectln ctln_s vcm diff 0 -0.5
rctlp ctlp_s ctlp 20k
rctln ctln_s ctln 20k

* running ring
xdrv vdd vss ctlp ctln nbias ncas pbias pcas vregp vregn bhisti_driver
xvco vdd vss vregp vregn ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 bhisti_vco

.subckt gates4 a vdd vss
xn y a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.6 nf=4 ad=0.377 as=0.377 pd=4.48 ps=4.48 nrd=0.11 nrs=0.11
xp y a vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16 nrd=0.07 nrs=0.07
cy y vss 2f
.ends
xl0 ph0 vdd vss gates4
xl1 ph1 vdd vss gates4
xl2 ph2 vdd vss gates4
xl3 ph3 vdd vss gates4
xl4 ph4 vdd vss gates4
xl5 ph5 vdd vss gates4
xl6 ph6 vdd vss gates4
xl7 ph7 vdd vss gates4

* latched start, every p node equal to its n node until 5 ns
.model swbench sw vt=0.5 vh=0.1 ron=100 roff=1e12
vlatch latch 0 pulse(1 0 5n 1n 1n 1 2)
vhi hi vss 1.0
vlo lo vss 0.2
sp0 xvco.rp0 hi latch 0 swbench
sn0 xvco.rn0 hi latch 0 swbench
sp1 xvco.rp1 lo latch 0 swbench
sn1 xvco.rn1 lo latch 0 swbench
sp2 xvco.rp2 hi latch 0 swbench
sn2 xvco.rn2 hi latch 0 swbench
sp3 xvco.rp3 lo latch 0 swbench
sn3 xvco.rn3 lo latch 0 swbench

* one ring node at bhisti_vco's sizes: forward and cross-coupled inverters, MIM and wire,
* gates of the next stage, the cross-coupler and the restorer
.subckt ringnode in cross out loadout vregp vregn vdd vss
xfn out in vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xfp out in vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xxn out cross vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xxp out cross vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xcap out vss sky130_fd_pr__cap_mim_m3_1 W=5.6 L=5.6 MF=1
cwire out vss 5f
xnextn loadout out vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xnextp loadout out vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xcrossn loadout out vregn vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xcrossp loadout out vregp vregp sky130_fd_pr__pfet_01v8_lvt L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xrestore vdd out vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0.036 nrs=0.036
.ends

* switching point from a self-biased copy, then the node held there by an ideal source
vrailp railp 0 0.7
vrailn railn 0 0.1
xselfbiased switchpoint switchpoint switchpoint switchpoint railp railn vdd vss ringnode
vmid mid 0 dc 0.4 ac 1
xnode mid mid node mid railp railn vdd vss ringnode

* header current noise, a driver copy against the ring's average rails
* Its control is taken ahead of the 20k resistors, so the integrator's own noise is left out.
xdrvcopy vdd vss ctlp_s ctln_s nbias ncas pbias pcas header footer bhisti_driver
vheader header header_s 0
vheaderset header_s 0 dc 0.7 ac 1
vfooter footer 0 0.1
hheader header_ua 0 vheader 1e6

* detector legs and Cref at bhisti_pd's sizes, rails swapped at 1 us
vfa fa 0 ac 1 pwl(0 0 1u 0 1.001u {vdd})
vfb fb 0 pwl(0 {vdd} 1u {vdd} 1.001u 0)
xra1 pp ra1 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xra2 ra1 ra2 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xra3 ra2 ra3 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xra4 ra3 fa vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xrb1 pn rb1 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xrb2 rb1 rb2 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xrb3 rb2 rb3 vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xrb4 rb3 fb vss sky130_fd_pr__res_high_po W=0.69 L=47.12 mult=1
xca1 pp pn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xca2 pp pn sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcb1 pn pp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1
xcb2 pn pp sky130_fd_pr__cap_mim_m3_1 W=15.6 L=15.6 MF=1

* No .option klu here, because KLU breaks .noise.
.control
set num_threads=1
echo "period jitter is an estimate from .noise of a ring node at its switching point, the header current and the detector's kT/C"
save v(ph0) v(vregp) v(vregn) v(xvco.rp1) v(pp) v(pn) v(vdd) v(switchpoint) vheader#branch

* reference period from the detector replica, then two secant steps of the control onto it
tran 1n 4u
let vref = v(pp) - v(pn)
let dref = deriv(vref)
meas tran tref when vref=0 cross=1 td=1.001u
meas tran sref find dref when vref=0 cross=1 td=1.001u
let period_ref = tref - 1.0005u
let vhalf = v(vdd)[0] / 2
set vh = "$&vhalf"
set tref = "$&period_ref"
set sref = "$&sref"
meas tran ta when v(ph0)=$vh rise=1 td=1.5u
meas tran tb when v(ph0)=$vh rise=3 td=1.5u
let f1 = 2 / (tb - ta)
let d1 = 0
let d2 = d1 + (1 / period_ref - f1) / 6e6
set f1 = "$&f1"
set d1 = "$&d1"
set d2 = "$&d2"
alter vdiff dc = $d2
tran 1n 4u
meas tran ta when v(ph0)=$vh rise=1 td=1.5u
meas tran tb when v(ph0)=$vh rise=5 td=1.5u
let f2 = 4 / (tb - ta)
let d3 = $d2 + (1 / $tref - f2) * ($d2 - $d1) / (f2 - $f1)
set d3 = "$&d3"
alter vdiff dc = $d3
tran 1n 4u
set ringplot = $curplot
meas tran ta when v(ph0)=$vh rise=1 td=1.5u
meas tran tb when v(ph0)=$vh rise=5 td=1.5u
let period = (tb - ta) / 4
set period = "$&period"
set t1 = "$&ta"
set t2 = "$&tb"
meas tran vpavg avg v(vregp) from=$t1 to=$t2
meas tran vnavg avg v(vregn) from=$t1 to=$t2
set vp = "$&vpavg"
set vn = "$&vnavg"

* switching point at the running rails
alter vrailp dc = $vp
alter vrailn dc = $vn
alter vheaderset dc = $vp
alter vfooter dc = $vn
op
let vswitch = v(switchpoint)
let iheader = vheader#branch
set vm = "$&vswitch"
set iheader = "$&iheader"
alter vmid dc = $vm

* edge slope of a ring node through the switching point
setplot $ringplot
let dnode = deriv(v(xvco.rp1))
meas tran srise find dnode when v(xvco.rp1)=$vm rise=2 td=1.5u
meas tran sfall find dnode when v(xvco.rp1)=$vm fall=2 td=1.5u
set srise = "$&srise"
set sfall = "$&sfall"

* node noise, header noise between the loop bandwidth and half the ring frequency, detector kT/C
* The save list would leave .noise with no vectors, so it is dropped first.
delete all
noise v(node) vmid dec 20 1k 10g
let vnode = onoise_total
set vnode = "$&vnode"
let fring = 1 / $period
let fhalf = 0.5 / $period
set fr = "$&fring"
set fh = "$&fhalf"
noise v(header_ua) vheaderset dec 20 50k $fh
let iheader_noise = onoise_total * 1e-6
set inoise = "$&iheader_noise"
noise v(pp,pn) vfa dec 20 1k 10g
let vdet = onoise_total
set vdet = "$&vdet"

* node noise above the ring frequency alone, for comparison, because slower noise moves a node's
* rising and falling crossings in opposite directions and mostly leaves the period alone
noise v(node) vmid dec 20 $fr 10g
let vfast = onoise_total

* sigma_T^2 = 8 (vnode / slope)^2 over rising and falling edges + (T sigma_I / I)^2 with f ~ I
* + 2 vdet^2 (Cref's kT/C, reset and sample) over the RC slope, passed once by a loop gain up to 1
let ring_var = 4 * $vnode^2 * (1 / ($srise)^2 + 1 / ($sfall)^2)
let header_var = ($period * $inoise / $iheader)^2
let detector_var = 2 * $vdet^2 / ($sref)^2
let period_jitter_pct = 100 * sqrt(ring_var + header_var + detector_var) / $period

let ring_jitter_ps = sqrt(ring_var) * 1e12
let ring_fast_jitter_ps = ring_jitter_ps * vfast / $vnode
let header_jitter_ps = sqrt(header_var) * 1e12
let detector_jitter_ps = sqrt(detector_var) * 1e12
let period_ns = $period * 1e9
let reference_ns = $tref * 1e9
let noise_uv = $vnode * 1e6
let fast_noise_uv = vfast * 1e6
let slope_v_per_ns = 0.5 * ($srise - $sfall) * 1e-9
let switching_point_v = $vm
let header_ua = $iheader * 1e6
let header_noise_na = $inoise * 1e9
let detector_noise_uv = $vdet * 1e6
let resistor_noise_ratio = $vdet / sqrt(1.380649e-23 * 300 / 2e-12)
let period_offset = abs($period / $tref - 1)
echo "reference_ns = $&reference_ns"
echo "period_ns = $&period_ns"
echo "control_v = $d3"
echo "vregp_v = $vp"
echo "vregn_v = $vn"
echo "switching_point_v = $&switching_point_v"
echo "header_ua = $&header_ua"
echo "header_noise_na = $&header_noise_na"
echo "noise_uv = $&noise_uv"
echo "fast_noise_uv = $&fast_noise_uv"
echo "slope_v_per_ns = $&slope_v_per_ns"
echo "detector_noise_uv = $&detector_noise_uv"
echo "resistor_noise_ratio = $&resistor_noise_ratio"
echo "ring_jitter_ps = $&ring_jitter_ps"
echo "ring_fast_jitter_ps = $&ring_fast_jitter_ps"
echo "header_jitter_ps = $&header_jitter_ps"
echo "detector_jitter_ps = $&detector_jitter_ps"

* no figure unless the ring sits on the reference period and the kit resistors make noise
if period_offset gt 0.05
  echo "Error: ring period $&period_ns ns is off the reference $&reference_ns ns"
else
  if resistor_noise_ratio lt 0.5
    echo "Error: res_high_po gives no thermal noise in .noise"
  else
    echo "period_jitter_pct = $&period_jitter_pct"
  end
end

* CPU time for the record
rusage everything
.endc
.end
